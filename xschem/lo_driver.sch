v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} 700 -300 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -220 0 1 {name=p4 lab=vss}

T {stage 1: weak pull-down} -260 -400 0 0 0.2 0.2 {}
T {stage 3: pull-up 2.7 times pull-down} 160 -400 0 0 0.2 0.2 {}
T {7 ps gap at ff, 1.0 GHz, 3 to 10 ps dead time at ss} 160 -360 0 0 0.2 0.2 {}
T {output rise lags fall, no phase overlap} -260 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M1 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 -70 0 1 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -180 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 50 0 0 {name=M2 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 20 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -220 50 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 50 0 1 {name=l8 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} -20 50 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 80 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l16 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M5 L=0.15 W=39 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 220 -70 0 1 {name=l19 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 220 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M6 L=0.15 W=14.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 180 50 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 220 80 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 50 0 1 {name=l24 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7 L=0.15 W=180 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l26 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 420 -70 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M8 L=0.15 W=90 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 50 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 420 80 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives two 225 um switch gates} 460 -20 0 0 0.2 0.2 {}
