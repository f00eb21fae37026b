* two cells with continuation lines and comments
.subckt unit a b
+ VSUBS
C0 a b 10f
.ends

.subckt lna outp gcp vss
+ vdd
* the CG finger
X0 outp gcp rfp vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10
* a comment between a card and its continuation
+ as=2 ps=20
+   w=5 L=0.25
X1 outp gcp unit
C2 outp vss 1.5f $ **FLOATING
  XM3 outp pload srcp vdd sky130_fd_pr__pfet_01v8_lvt L = 0.5 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'
R4 srcp vdd 39
.ends lna
