* lna cut off before its end
.subckt lna rfp rfn outp outn trim0 trim1 trim2 trim3 vcg vcms nbias vdd vss
X40 outp gcp rfp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=50
