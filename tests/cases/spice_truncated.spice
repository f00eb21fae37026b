* a netlist cut off inside its cell
.subckt lna outp gcp vss
X0 outp gcp rfp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
+ ad=1
