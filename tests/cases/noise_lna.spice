* lna with numbered devices, as the merged extraction writes it
.subckt lna_cmfb vcms vmid vcg nbias vdd vss
X1 vcg gcp rfp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
.ends

.subckt lna rfp rfn outp outn trim0 trim1 trim2 trim3 vcg
+ vcms nbias vdd vss
X40 outp gcp rfp vss sky130_fd_pr__nfet_01v8 ad=1.296 pd=9.3184 as=1.131 ps=8.2524 w=5 l=0.25 m=50
X96 rfn gcn outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=50
X173 cdp csp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
+ m=20
X214 vss csn cdn vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=20
X313 outp vcasc cdp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10
X323 srcp pload outp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=40
XM3N outn pload srcn vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'
X148 srcp vdd vss sky130_fd_pr__res_high_po_5p73 l=1.5
X155 vdd srcn vss sky130_fd_pr__res_high_po_5p73 l=1.5
X11 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=8
X41 outp gcn rfp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=2
X152 outp gcp sky130_fd_pr__cap_mim_m3_1 l=13.1 w=13.1
C53 srcp outp 25.82989f
C304 srcp vss 12.14377f $ **FLOATING
.ends
