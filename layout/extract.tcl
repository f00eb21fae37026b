# Extraction of the GDS that core.tcl wrote, one device a finger
cd build/layout
gds read lna.gds
load lna
select top cell
extract path .
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o lna_fingers.spice

# hierarchical copy for the wiring capacitance by net (layout/wirecap.tcl)
ext2spice hierarchy on
ext2spice -o lna_hierarchy.spice
quit -noprompt
