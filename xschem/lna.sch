v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1300 0 0 {name=p1 lab=rfp}
C {ipin.sym} -600 -1260 0 0 {name=p2 lab=rfn}
C {opin.sym} -400 -1300 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -1260 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -1220 0 0 {name=p5 lab=trim0}
C {ipin.sym} -600 -1180 0 0 {name=p6 lab=trim1}
C {ipin.sym} -600 -1140 0 0 {name=p7 lab=trim2}
C {ipin.sym} -600 -1100 0 0 {name=p8 lab=trim3}
C {ipin.sym} -600 -1060 0 0 {name=p9 lab=vcg}
C {opin.sym} -400 -1220 0 0 {name=p10 lab=vcms}
C {ipin.sym} -600 -1020 0 0 {name=p11 lab=nbias}
C {iopin.sym} -600 -980 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -940 0 0 {name=p13 lab=vss}

T {LOAD AND CS REFERENCES} -20 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MB1 L=1 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=pload}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vss}
T {87.5 uA sink} -20 -750 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1000 0 0 {name=MB2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 1 {name=l5 lab=refsrc}
C {lab_pin.sym} 280 -1000 0 0 {name=l6 lab=pload}
C {lab_pin.sym} 320 -970 0 1 {name=l7 lab=pload}
C {lab_pin.sym} 320 -1000 0 1 {name=l8 lab=vdd}
T {load diode, 1/80} 280 -940 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 -1000 0 0 {name=RB2 W=1.41 L=12.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1030 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 600 -970 0 1 {name=l10 lab=refsrc}
C {lab_pin.sym} 580 -1000 0 0 {name=l11 lab=vss}
T {80 x load resistor} 620 -1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1000 0 0 {name=MB3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 1 {name=l12 lab=cssrc}
C {lab_pin.sym} 880 -1000 0 0 {name=l13 lab=pload}
C {lab_pin.sym} 920 -970 0 1 {name=l14 lab=csbias}
C {lab_pin.sym} 920 -1000 0 1 {name=l15 lab=vdd}
T {CS reference feed} 880 -940 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 -1000 0 0 {name=RB3 W=1.41 L=12.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -1030 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1200 -970 0 1 {name=l17 lab=cssrc}
C {lab_pin.sym} 1180 -1000 0 0 {name=l18 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MB4 L=0.25 W=6.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l19 lab=csbias}
C {lab_pin.sym} 880 -800 0 0 {name=l20 lab=csbias}
C {lab_pin.sym} 920 -770 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 920 -800 0 1 {name=l22 lab=vss}
T {CS diode, 1/29} 880 -750 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1000 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1500 -1030 0 1 {name=l23 lab=pload}
C {lab_pin.sym} 1500 -970 0 1 {name=l24 lab=vdd}
T {pload decap} 1520 -1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -1000 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -1030 0 1 {name=l25 lab=csbias}
C {lab_pin.sym} 1700 -970 0 1 {name=l26 lab=vss}
T {csbias decap} 1720 -1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1000 0 0 {name=MB5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -1030 0 1 {name=l310 lab=casrc}
C {lab_pin.sym} 1880 -1000 0 0 {name=l311 lab=pload}
C {lab_pin.sym} 1920 -970 0 1 {name=l312 lab=vcasc}
C {lab_pin.sym} 1920 -1000 0 1 {name=l313 lab=vdd}
T {cascode bias feed} 1880 -940 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2200 -1000 0 0 {name=RB5 W=1.41 L=12.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -1030 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 2200 -970 0 1 {name=l315 lab=casrc}
C {lab_pin.sym} 2180 -1000 0 0 {name=l316 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -800 0 0 {name=MB6 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 1 {name=l317 lab=vcasc}
C {lab_pin.sym} 1880 -800 0 0 {name=l318 lab=vcasc}
C {lab_pin.sym} 1920 -770 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1920 -800 0 1 {name=l320 lab=vss}
T {vcasc near 1.1 V} 1880 -750 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1000 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -1030 0 1 {name=l321 lab=vcasc}
C {lab_pin.sym} 2400 -970 0 1 {name=l322 lab=vss}
T {vcasc decap} 2420 -1010 0 0 0.2 0.2 {}

T {Loads are lvt. A pfet_01v8 needs a gate below 0 V for 7 mA at ss. The loads are short, so their drain and overlap capacitance stays small next to the N-path load.} -20 -1250 0 0 0.2 0.2 {}

T {P SIDE} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M3P L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l27 lab=srcp}
C {lab_pin.sym} 280 -250 0 0 {name=l28 lab=pload}
C {lab_pin.sym} 320 -220 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 320 -250 0 1 {name=l30 lab=vdd}
T {load 7 mA, L=0.5 for less C_out} 340 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 -250 0 0 {name=R3P W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 600 -280 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 600 -220 0 1 {name=l32 lab=srcp}
C {lab_pin.sym} 580 -250 0 0 {name=l33 lab=vss}
T {39 ohm degeneration} 620 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1P L=0.25 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l34 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=gcp}
C {lab_pin.sym} 20 30 0 1 {name=l36 lab=rfp}
C {lab_pin.sym} 20 0 0 1 {name=l37 lab=vss}
T {CG, L=0.25 for ro} -20 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2P L=0.25 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l38 lab=cdp}
C {lab_pin.sym} 280 0 0 0 {name=l39 lab=csp}
C {lab_pin.sym} 320 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l41 lab=vss}
T {CS, 1.9 mA, gm2 Rs near 0.9} 280 50 0 0 0.2 0.2 {}
T {Cascoded, so the CS gate carries no Miller load onto the opposite pin.} 280 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 -120 0 0 {name=M4P L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l300 lab=outp}
C {lab_pin.sym} 480 -120 0 0 {name=l301 lab=vcasc}
C {lab_pin.sym} 520 -90 0 1 {name=l302 lab=cdp}
C {lab_pin.sym} 520 -120 0 1 {name=l303 lab=vss}
T {CS cascode, keeps the CS out of triode at ss} 540 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2P model=cap_mim_m3_1 W=20.5 L=20.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l42 lab=gcp}
C {lab_pin.sym} 800 30 0 1 {name=l43 lab=vss}
T {C2, 0.86 pF, scaled with C1 for less C_out} 820 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1P model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l44 lab=outp}
C {lab_pin.sym} 1000 30 0 1 {name=l45 lab=gcp}
T {fixed C1, 44 fF, centres the trim at gm2 Rs near 0.9} 1020 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RGP W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l46 lab=vcg}
C {lab_pin.sym} 1200 30 0 1 {name=l47 lab=gcp}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=vss}
T {gate feed 50k} 1220 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l49 lab=rfn}
C {lab_pin.sym} 1400 30 0 1 {name=l50 lab=csp}
T {cross coupling} 1420 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RCP W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l51 lab=csbias}
C {lab_pin.sym} 1600 30 0 1 {name=l52 lab=csp}
C {lab_pin.sym} 1580 0 0 0 {name=l53 lab=vss}
T {CS gate feed 50k} 1620 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RSP W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l54 lab=outp}
C {lab_pin.sym} 1800 30 0 1 {name=l55 lab=vcms}
C {lab_pin.sym} 1780 0 0 0 {name=l56 lab=vss}
T {CM sense 50k} 1820 -10 0 0 0.2 0.2 {}

T {P SIDE C1 BANK} 2000 -100 0 0 0.3 0.3 {}
T {Every bank cap is MF units of one 4.86 um MIM square (about 51 fF), as drawn. Bits of 25 fF, with switches at about half width, keep the old step of beta per code.} 2000 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CA0P model=cap_mim_m3_1 W=4.86 L=4.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 2000 30 0 1 {name=l58 lab=bpa0}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MS0P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l59 lab=bpa0}
C {lab_pin.sym} 2180 0 0 0 {name=l60 lab=trim0}
C {lab_pin.sym} 2220 30 0 1 {name=l61 lab=bpb0}
C {lab_pin.sym} 2220 0 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CB0P model=cap_mim_m3_1 W=4.86 L=4.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l63 lab=gcp}
C {lab_pin.sym} 2400 30 0 1 {name=l64 lab=bpb0}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RA0P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l65 lab=bpa0}
C {lab_pin.sym} 2000 230 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RB0P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 1 {name=l68 lab=bpb0}
C {lab_pin.sym} 2400 230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l70 lab=vss}
T {bit 0, 25 fF} 2180 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CA1P model=cap_mim_m3_1 W=4.86 L=4.86 MF=2 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 2600 30 0 1 {name=l72 lab=bpa1}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MS1P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l73 lab=bpa1}
C {lab_pin.sym} 2780 0 0 0 {name=l74 lab=trim1}
C {lab_pin.sym} 2820 30 0 1 {name=l75 lab=bpb1}
C {lab_pin.sym} 2820 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CB1P model=cap_mim_m3_1 W=4.86 L=4.86 MF=2 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l77 lab=gcp}
C {lab_pin.sym} 3000 30 0 1 {name=l78 lab=bpb1}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RA1P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 1 {name=l79 lab=bpa1}
C {lab_pin.sym} 2600 230 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2580 200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=RB1P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l82 lab=bpb1}
C {lab_pin.sym} 3000 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=l84 lab=vss}
T {bit 1, 50 fF} 2780 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CA2P model=cap_mim_m3_1 W=4.86 L=4.86 MF=4 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 3200 30 0 1 {name=l86 lab=bpa2}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MS2P L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l87 lab=bpa2}
C {lab_pin.sym} 3380 0 0 0 {name=l88 lab=trim2}
C {lab_pin.sym} 3420 30 0 1 {name=l89 lab=bpb2}
C {lab_pin.sym} 3420 0 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=CB2P model=cap_mim_m3_1 W=4.86 L=4.86 MF=4 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l91 lab=gcp}
C {lab_pin.sym} 3600 30 0 1 {name=l92 lab=bpb2}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=RA2P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 170 0 1 {name=l93 lab=bpa2}
C {lab_pin.sym} 3200 230 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3180 200 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 200 0 0 {name=RB2P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 170 0 1 {name=l96 lab=bpb2}
C {lab_pin.sym} 3600 230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 3580 200 0 0 {name=l98 lab=vss}
T {bit 2, 100 fF} 3380 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 0 0 0 {name=CA3P model=cap_mim_m3_1 W=4.86 L=4.86 MF=8 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 3800 30 0 1 {name=l100 lab=bpa3}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MS3P L=0.15 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l101 lab=bpa3}
C {lab_pin.sym} 3980 0 0 0 {name=l102 lab=trim3}
C {lab_pin.sym} 4020 30 0 1 {name=l103 lab=bpb3}
C {lab_pin.sym} 4020 0 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=CB3P model=cap_mim_m3_1 W=4.86 L=4.86 MF=8 spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l105 lab=gcp}
C {lab_pin.sym} 4200 30 0 1 {name=l106 lab=bpb3}
C {sky130_fd_pr/res_high_po.sym} 3800 200 0 0 {name=RA3P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 170 0 1 {name=l107 lab=bpa3}
C {lab_pin.sym} 3800 230 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 3780 200 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 200 0 0 {name=RB3P W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 170 0 1 {name=l110 lab=bpb3}
C {lab_pin.sym} 4200 230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4180 200 0 0 {name=l112 lab=vss}
T {bit 3, 200 fF} 3980 60 0 0 0.2 0.2 {}
T {Inner nodes sit at vss through 100k, so each switch sees Vgs = vdd.} 2000 280 0 0 0.2 0.2 {}

T {N SIDE} -20 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 550 0 0 {name=M3N L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l127 lab=srcn}
C {lab_pin.sym} 280 550 0 0 {name=l128 lab=pload}
C {lab_pin.sym} 320 580 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 320 550 0 1 {name=l130 lab=vdd}

C {sky130_fd_pr/res_high_po.sym} 600 550 0 0 {name=R3N W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 600 520 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 600 580 0 1 {name=l132 lab=srcn}
C {lab_pin.sym} 580 550 0 0 {name=l133 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M1N L=0.25 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l134 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l135 lab=gcn}
C {lab_pin.sym} 20 830 0 1 {name=l136 lab=rfn}
C {lab_pin.sym} 20 800 0 1 {name=l137 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M2N L=0.25 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l138 lab=cdn}
C {lab_pin.sym} 280 800 0 0 {name=l139 lab=csn}
C {lab_pin.sym} 320 830 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l141 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 500 680 0 0 {name=M4N L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 650 0 1 {name=l304 lab=outn}
C {lab_pin.sym} 480 680 0 0 {name=l305 lab=vcasc}
C {lab_pin.sym} 520 710 0 1 {name=l306 lab=cdn}
C {lab_pin.sym} 520 680 0 1 {name=l307 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C2N model=cap_mim_m3_1 W=20.5 L=20.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l142 lab=gcn}
C {lab_pin.sym} 800 830 0 1 {name=l143 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C1N model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l144 lab=outn}
C {lab_pin.sym} 1000 830 0 1 {name=l145 lab=gcn}

C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=RGN W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 1 {name=l146 lab=vcg}
C {lab_pin.sym} 1200 830 0 1 {name=l147 lab=gcn}
C {lab_pin.sym} 1180 800 0 0 {name=l148 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 1 {name=l149 lab=rfp}
C {lab_pin.sym} 1400 830 0 1 {name=l150 lab=csn}

C {sky130_fd_pr/res_high_po.sym} 1600 800 0 0 {name=RCN W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 0 1 {name=l151 lab=csbias}
C {lab_pin.sym} 1600 830 0 1 {name=l152 lab=csn}
C {lab_pin.sym} 1580 800 0 0 {name=l153 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=RSN W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=l154 lab=outn}
C {lab_pin.sym} 1800 830 0 1 {name=l155 lab=vcms}
C {lab_pin.sym} 1780 800 0 0 {name=l156 lab=vss}

T {N SIDE C1 BANK} 2000 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CA0N model=cap_mim_m3_1 W=4.86 L=4.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 2000 830 0 1 {name=l158 lab=bna0}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MS0N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l159 lab=bna0}
C {lab_pin.sym} 2180 800 0 0 {name=l160 lab=trim0}
C {lab_pin.sym} 2220 830 0 1 {name=l161 lab=bnb0}
C {lab_pin.sym} 2220 800 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=CB0N model=cap_mim_m3_1 W=4.86 L=4.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l163 lab=gcn}
C {lab_pin.sym} 2400 830 0 1 {name=l164 lab=bnb0}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=RA0N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 1 {name=l165 lab=bna0}
C {lab_pin.sym} 2000 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1000 0 0 {name=RB0N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 970 0 1 {name=l168 lab=bnb0}
C {lab_pin.sym} 2400 1030 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2380 1000 0 0 {name=l170 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 800 0 0 {name=CA1N model=cap_mim_m3_1 W=4.86 L=4.86 MF=2 spiceprefix=X}
C {lab_pin.sym} 2600 770 0 1 {name=l171 lab=outn}
C {lab_pin.sym} 2600 830 0 1 {name=l172 lab=bna1}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MS1N L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l173 lab=bna1}
C {lab_pin.sym} 2780 800 0 0 {name=l174 lab=trim1}
C {lab_pin.sym} 2820 830 0 1 {name=l175 lab=bnb1}
C {lab_pin.sym} 2820 800 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=CB1N model=cap_mim_m3_1 W=4.86 L=4.86 MF=2 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 1 {name=l177 lab=gcn}
C {lab_pin.sym} 3000 830 0 1 {name=l178 lab=bnb1}
C {sky130_fd_pr/res_high_po.sym} 2600 1000 0 0 {name=RA1N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 970 0 1 {name=l179 lab=bna1}
C {lab_pin.sym} 2600 1030 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 2580 1000 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1000 0 0 {name=RB1N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 970 0 1 {name=l182 lab=bnb1}
C {lab_pin.sym} 3000 1030 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2980 1000 0 0 {name=l184 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 800 0 0 {name=CA2N model=cap_mim_m3_1 W=4.86 L=4.86 MF=4 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 1 {name=l185 lab=outn}
C {lab_pin.sym} 3200 830 0 1 {name=l186 lab=bna2}
C {sky130_fd_pr/nfet_01v8.sym} 3400 800 0 0 {name=MS2N L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 770 0 1 {name=l187 lab=bna2}
C {lab_pin.sym} 3380 800 0 0 {name=l188 lab=trim2}
C {lab_pin.sym} 3420 830 0 1 {name=l189 lab=bnb2}
C {lab_pin.sym} 3420 800 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 800 0 0 {name=CB2N model=cap_mim_m3_1 W=4.86 L=4.86 MF=4 spiceprefix=X}
C {lab_pin.sym} 3600 770 0 1 {name=l191 lab=gcn}
C {lab_pin.sym} 3600 830 0 1 {name=l192 lab=bnb2}
C {sky130_fd_pr/res_high_po.sym} 3200 1000 0 0 {name=RA2N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 970 0 1 {name=l193 lab=bna2}
C {lab_pin.sym} 3200 1030 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 3180 1000 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 1000 0 0 {name=RB2N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 970 0 1 {name=l196 lab=bnb2}
C {lab_pin.sym} 3600 1030 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 3580 1000 0 0 {name=l198 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 800 0 0 {name=CA3N model=cap_mim_m3_1 W=4.86 L=4.86 MF=8 spiceprefix=X}
C {lab_pin.sym} 3800 770 0 1 {name=l199 lab=outn}
C {lab_pin.sym} 3800 830 0 1 {name=l200 lab=bna3}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=MS3N L=0.15 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 1 {name=l201 lab=bna3}
C {lab_pin.sym} 3980 800 0 0 {name=l202 lab=trim3}
C {lab_pin.sym} 4020 830 0 1 {name=l203 lab=bnb3}
C {lab_pin.sym} 4020 800 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 800 0 0 {name=CB3N model=cap_mim_m3_1 W=4.86 L=4.86 MF=8 spiceprefix=X}
C {lab_pin.sym} 4200 770 0 1 {name=l205 lab=gcn}
C {lab_pin.sym} 4200 830 0 1 {name=l206 lab=bnb3}
C {sky130_fd_pr/res_high_po.sym} 3800 1000 0 0 {name=RA3N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 970 0 1 {name=l207 lab=bna3}
C {lab_pin.sym} 3800 1030 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 3780 1000 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 1000 0 0 {name=RB3N W=0.35 L=101.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 970 0 1 {name=l210 lab=bnb3}
C {lab_pin.sym} 4200 1030 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 4180 1000 0 0 {name=l212 lab=vss}
