* lna with an unterminated expression
.subckt lna rfp rfn outp outn trim0 trim1 trim2 trim3 vcg vcms nbias vdd vss
XM1P outp gcp rfp vss sky130_fd_pr__nfet_01v8 L=0.25 W=250 nf=50 ad='int((nf+1)/2) * W/nf * 0.29
.ends
