# Run as: klayout -zz -r layout/png.py (from the project root)
import pya

view = pya.LayoutView()
view.load_layout("build/layout/lna.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# metal and MIM layers only, so the floorplan reads at this size
shown = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image("doc/lna_layout.png", 1400, 700)
