v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=g0}
C {ipin.sym} -800 -510 0 0 {name=p4 lab=g90}
C {ipin.sym} -800 -480 0 0 {name=p5 lab=g180}
C {ipin.sym} -800 -450 0 0 {name=p6 lab=g270}
C {opin.sym} -600 -600 0 0 {name=p7 lab=tip}
C {opin.sym} -600 -570 0 0 {name=p8 lab=tin}
C {opin.sym} -600 -540 0 0 {name=p9 lab=tqp}
C {opin.sym} -600 -510 0 0 {name=p10 lab=tqn}
C {ipin.sym} -800 -420 0 0 {name=p11 lab=bip}
C {ipin.sym} -800 -390 0 0 {name=p12 lab=bin}
C {ipin.sym} -800 -360 0 0 {name=p13 lab=bqp}
C {ipin.sym} -800 -330 0 0 {name=p14 lab=bqn}
C {iopin.sym} -800 -300 0 1 {name=p15 lab=vss}

T {AC coupling, 80 pF a side, m3_2 stacked on m3_1} -820 -240 0 0 0.2 0.2 {}
T {met3 and met5 on the switch side, met4 between on the LNA side} -820 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} -700 -180 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -700 -120 0 0 {name=l2 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_2.sym} -650 -150 0 0 {name=C11 model=cap_mim_m3_2 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} -650 -180 0 0 {name=l208 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -650 -120 0 0 {name=l209 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -150 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} -600 -180 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} -600 -120 0 0 {name=l4 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_2.sym} -550 -150 0 0 {name=C12 model=cap_mim_m3_2 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} -550 -180 0 0 {name=l210 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -550 -120 0 0 {name=l211 sig_type=std_logic lab=inn}

T {switches, 5.4 ohm at tt, 6.2 ohm at ss} -400 -240 0 0 0.2 0.2 {}
T {floor of Z_L at LO+100 MHz} -400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -150 0 0 {name=M1 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l5 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -420 -150 0 0 {name=l6 sig_type=std_logic lab=g0}
C {lab_pin.sym} -380 -120 0 1 {name=l7 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} -380 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M2 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l9 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -420 0 0 0 {name=l10 sig_type=std_logic lab=g0}
C {lab_pin.sym} -380 30 0 1 {name=l11 sig_type=std_logic lab=bb_in}
C {lab_pin.sym} -380 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -250 -150 0 0 {name=M3 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -180 0 1 {name=l13 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -270 -150 0 0 {name=l14 sig_type=std_logic lab=g90}
C {lab_pin.sym} -230 -120 0 1 {name=l15 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} -230 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -250 0 0 0 {name=M4 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -30 0 1 {name=l17 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -270 0 0 0 {name=l18 sig_type=std_logic lab=g90}
C {lab_pin.sym} -230 30 0 1 {name=l19 sig_type=std_logic lab=bb_qn}
C {lab_pin.sym} -230 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -150 0 0 {name=M5 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l21 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -120 -150 0 0 {name=l22 sig_type=std_logic lab=g180}
C {lab_pin.sym} -80 -120 0 1 {name=l23 sig_type=std_logic lab=bb_in}
C {lab_pin.sym} -80 -150 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M6 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l25 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -120 0 0 0 {name=l26 sig_type=std_logic lab=g180}
C {lab_pin.sym} -80 30 0 1 {name=l27 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} -80 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 -150 0 0 {name=M7 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 70 -180 0 1 {name=l29 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 30 -150 0 0 {name=l30 sig_type=std_logic lab=g270}
C {lab_pin.sym} 70 -120 0 1 {name=l31 sig_type=std_logic lab=bb_qn}
C {lab_pin.sym} 70 -150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 0 0 0 {name=M8 L=0.15 W=225 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 70 -30 0 1 {name=l33 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 30 0 0 0 {name=l34 sig_type=std_logic lab=g270}
C {lab_pin.sym} 70 30 0 1 {name=l35 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} 70 0 0 1 {name=l36 sig_type=std_logic lab=vss}

T {N-path capacitors, 42 pF differential} 200 -240 0 0 0.2 0.2 {}
T {more raises the N-path ratio and the I-Q loop margin, and the TIA noise gain} 200 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -150 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=23 spiceprefix=X}
C {lab_pin.sym} 250 -180 0 0 {name=l37 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} 250 -120 0 0 {name=l38 sig_type=std_logic lab=bb_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=23 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l39 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} 250 30 0 0 {name=l40 sig_type=std_logic lab=bb_qn}

T {second pole, 260 ohm and 5.4 pF differential} 400 -240 0 0 0.2 0.2 {}
T {Holds the blocker at the TIA pair. More capacitance steals signal current from the TIA at 5 MHz and raises the op-amp noise gain.} 400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=R1 W=5.73 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -180 0 0 {name=l41 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} 400 -120 0 0 {name=l42 sig_type=std_logic lab=tip}
C {lab_pin.sym} 380 -150 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -150 0 0 {name=R2 W=5.73 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -180 0 0 {name=l44 sig_type=std_logic lab=bb_in}
C {lab_pin.sym} 480 -120 0 0 {name=l45 sig_type=std_logic lab=tin}
C {lab_pin.sym} 460 -150 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=5.73 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l47 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} 400 30 0 0 {name=l48 sig_type=std_logic lab=tqp}
C {lab_pin.sym} 380 0 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R4 W=5.73 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l50 sig_type=std_logic lab=bb_qn}
C {lab_pin.sym} 480 30 0 0 {name=l51 sig_type=std_logic lab=tqn}
C {lab_pin.sym} 460 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -150 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 580 -180 0 0 {name=l53 sig_type=std_logic lab=tip}
C {lab_pin.sym} 580 -120 0 0 {name=l54 sig_type=std_logic lab=tin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l55 sig_type=std_logic lab=tqp}
C {lab_pin.sym} 580 30 0 0 {name=l56 sig_type=std_logic lab=tqn}

T {complex feedback, I to Q inverted, 5.0 kohm} 700 -240 0 0 0.2 0.2 {}
T {Into the N-path nodes, ahead of the second pole, so that it cancels C_NP and C_out at LO+5 MHz. Scaled with the TIA gain at 5 MHz. Less R_C leans Z_L inductive at 0.7 GHz and takes the TIA loop margin below 45 degrees at ss.} 700 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -150 0 0 {name=R5 W=5.73 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -180 0 0 {name=l57 sig_type=std_logic lab=bip}
C {lab_pin.sym} 700 -120 0 0 {name=l58 sig_type=std_logic lab=bb_qn}
C {lab_pin.sym} 680 -150 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 -150 0 0 {name=R6 W=5.73 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -180 0 0 {name=l60 sig_type=std_logic lab=bin}
C {lab_pin.sym} 780 -120 0 0 {name=l61 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} 760 -150 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R7 W=5.73 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l63 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 700 30 0 0 {name=l64 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} 680 0 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=R8 W=5.73 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l66 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 780 30 0 0 {name=l67 sig_type=std_logic lab=bb_in}
C {lab_pin.sym} 760 0 0 0 {name=l68 sig_type=std_logic lab=vss}

T {lead across R_C, 0.9 pF} 900 -240 0 0 0.2 0.2 {}
T {Damps the I-Q loop at ff. A larger cap costs rejection, a smaller one noise.} 900 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=C7 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l200 sig_type=std_logic lab=bip}
C {lab_pin.sym} 900 -120 0 0 {name=l201 sig_type=std_logic lab=bb_qn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -150 0 0 {name=C8 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -180 0 0 {name=l202 sig_type=std_logic lab=bin}
C {lab_pin.sym} 980 -120 0 0 {name=l203 sig_type=std_logic lab=bb_qp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -150 0 0 {name=C9 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 0 {name=l204 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 1060 -120 0 0 {name=l205 sig_type=std_logic lab=bb_ip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -150 0 0 {name=C10 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -180 0 0 {name=l206 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 1140 -120 0 0 {name=l207 sig_type=std_logic lab=bb_in}
