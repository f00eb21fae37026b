+ w=5 l=0.25
* a continuation with no card above it
.subckt lna outp gcp vss
X0 outp gcp rfp vss sky130_fd_pr__nfet_01v8
.ends
