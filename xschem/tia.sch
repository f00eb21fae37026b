v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -660 0 0 {name=p2 lab=inn}
C {opin.sym} -1340 -620 0 0 {name=p3 lab=outp}
C {opin.sym} -1340 -580 0 0 {name=p4 lab=outn}
C {ipin.sym} -1400 -540 0 0 {name=p5 lab=fbp}
C {ipin.sym} -1400 -500 0 0 {name=p6 lab=fbn}
C {opin.sym} -1340 -460 0 0 {name=p7 lab=cmo}
C {ipin.sym} -1400 -420 0 0 {name=p8 lab=cmi}
C {opin.sym} -1340 -400 0 0 {name=p13 lab=c1o}
C {ipin.sym} -1400 -390 0 0 {name=p14 lab=c1i}
C {ipin.sym} -1400 -380 0 0 {name=p9 lab=vcmbb}
C {ipin.sym} -1400 -340 0 0 {name=p10 lab=nbias}
C {iopin.sym} -1400 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1400 -260 0 0 {name=p12 lab=vss}

T {PMOS BIAS} -1000 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 200 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 170 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -920 200 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} -880 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -880 200 0 1 {name=l4 lab=vss}
T {50 uA} -860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -60 0 0 {name=MPB L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -920 -60 0 0 {name=l6 lab=pb}
C {lab_pin.sym} -880 -30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} -880 -60 0 1 {name=l8 lab=vdd}
T {own diode, wide for headroom} -860 -20 0 0 0.2 0.2 {}

T {INPUT STAGE} -500 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -660 0 0 {name=MT L=1 W=800 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -690 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -420 -660 0 0 {name=l202 lab=pb}
C {lab_pin.sym} -380 -630 0 1 {name=l203 lab=tail}
C {lab_pin.sym} -380 -660 0 1 {name=l204 lab=vdd}
T {tail 2.0 mA} -360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -460 0 0 {name=M1P L=0.5 W=960 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -490 0 1 {name=l205 lab=tail}
C {lab_pin.sym} -520 -460 0 0 {name=l206 lab=inp}
C {lab_pin.sym} -480 -430 0 1 {name=l207 lab=x1n}
C {lab_pin.sym} -480 -460 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -460 0 0 {name=M1N L=0.5 W=960 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -490 0 1 {name=l209 lab=tail}
C {lab_pin.sym} -220 -460 0 0 {name=l210 lab=inn}
C {lab_pin.sym} -180 -430 0 1 {name=l211 lab=x1p}
C {lab_pin.sym} -180 -460 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -300 0 0 {name=M1P2 L=0.5 W=960 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l213 lab=tail}
C {lab_pin.sym} -520 -300 0 0 {name=l214 lab=inp}
C {lab_pin.sym} -480 -270 0 1 {name=l215 lab=x1n}
C {lab_pin.sym} -480 -300 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=M1N2 L=0.5 W=960 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l217 lab=tail}
C {lab_pin.sym} -220 -300 0 0 {name=l218 lab=inn}
C {lab_pin.sym} -180 -270 0 1 {name=l219 lab=x1p}
C {lab_pin.sym} -180 -300 0 1 {name=l220 lab=vdd}
T {lvt, two a side, L=0.5 at 2.0 mA: near the density of L=1 at 1.2 mA, half the gate} -500 -140 0 0 0.2 0.2 {}
T {Bulk at vdd lifts the tail node by the body effect, for drain headroom at ff, 85 C, 1.62 V.} -500 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 40 0 0 {name=MFP L=1 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 10 0 1 {name=l221 lab=x1p}
C {lab_pin.sym} -620 40 0 0 {name=l222 lab=gf}
C {lab_pin.sym} -580 70 0 1 {name=l223 lab=sfp}
C {lab_pin.sym} -580 40 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 40 0 0 {name=MFN L=1 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 10 0 1 {name=l225 lab=x1n}
C {lab_pin.sym} -320 40 0 0 {name=l226 lab=gf}
C {lab_pin.sym} -280 70 0 1 {name=l227 lab=sfn}
C {lab_pin.sym} -280 40 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -580 160 0 0 {name=RDP W=5.73 L=4.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -580 130 0 1 {name=l229 lab=sfp}
C {lab_pin.sym} -580 190 0 1 {name=l230 lab=vss}
C {lab_pin.sym} -600 160 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -280 160 0 0 {name=RDN W=5.73 L=4.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 130 0 1 {name=l232 lab=sfn}
C {lab_pin.sym} -280 190 0 1 {name=l233 lab=vss}
C {lab_pin.sym} -300 160 0 0 {name=l234 lab=vss}
T {fixed sinks, 90 % of the pair current} -600 220 0 0 0.2 0.2 {}
T {W 360 for a low Vdsat, so x1 can swing down under the 100 MHz residue} -600 270 0 0 0.2 0.2 {}
T {300 ohm degeneration: noise near 4kT/R, not 4kT gamma gm} -600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 40 0 0 {name=MFR L=1 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 10 0 1 {name=l235 lab=gf}
C {lab_pin.sym} -920 40 0 0 {name=l236 lab=gf}
C {lab_pin.sym} -880 70 0 1 {name=l237 lab=sfr}
C {lab_pin.sym} -880 40 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -880 160 0 0 {name=RDR W=1.41 L=30.73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -880 130 0 1 {name=l239 lab=sfr}
C {lab_pin.sym} -880 190 0 1 {name=l240 lab=vss}
C {lab_pin.sym} -900 160 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -900 -160 0 0 {name=MPF L=1 W=15.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -190 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} -920 -160 0 0 {name=l243 lab=pb}
C {lab_pin.sym} -880 -130 0 1 {name=l244 lab=gf}
C {lab_pin.sym} -880 -160 0 1 {name=l245 lab=vdd}
T {master 1/24, 7.2 kohm} -1000 220 0 0 0.2 0.2 {}
T {W 15.4: 3 % over 1/24 for the drain voltage of the sinks} -1000 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MTP L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l246 lab=x1p}
C {lab_pin.sym} -20 40 0 0 {name=l247 lab=c1i}
C {lab_pin.sym} 20 70 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MTN L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l250 lab=x1n}
C {lab_pin.sym} 180 40 0 0 {name=l251 lab=c1i}
C {lab_pin.sym} 220 70 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l253 lab=vss}
T {CM sinks, 3x MAD2} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MDP L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l254 lab=x1p}
C {lab_pin.sym} 280 500 0 0 {name=l255 lab=x1p}
C {lab_pin.sym} 320 530 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l257 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 500 0 0 {name=MDN L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l258 lab=x1n}
C {lab_pin.sym} 480 500 0 0 {name=l259 lab=x1n}
C {lab_pin.sym} 520 530 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l261 lab=vss}
T {small diodes, about 10 uA: they hold the x1 common mode to a few kohm} 300 560 0 0 0.2 0.2 {}
T {when the CM loop is opened, so the opened TIA cannot latch through R_F.} 300 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RSP W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l262 lab=x1p}
C {lab_pin.sym} 0 330 0 1 {name=l263 lab=x1cm}
C {lab_pin.sym} -20 300 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RSN W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l265 lab=x1n}
C {lab_pin.sym} 200 330 0 1 {name=l266 lab=x1cm}
C {lab_pin.sym} 180 300 0 0 {name=l267 lab=vss}
T {CM sense, 9.3 kohm, well above the pair ro} 0 360 0 0 0.2 0.2 {}
T {FIRST-STAGE COMMON-MODE FEEDBACK} -1000 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 1000 0 0 {name=MPR L=1 W=15.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 970 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} -920 1000 0 0 {name=l269 lab=pb}
C {lab_pin.sym} -880 1030 0 1 {name=l270 lab=vref1}
C {lab_pin.sym} -880 1000 0 1 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 1200 0 0 {name=MR2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 1170 0 1 {name=l272 lab=vref1}
C {lab_pin.sym} -920 1200 0 0 {name=l273 lab=vref1}
C {lab_pin.sym} -880 1230 0 1 {name=l274 lab=vss}
C {lab_pin.sym} -880 1200 0 1 {name=l275 lab=vss}
T {replica of M2N at 1/8: x1 sits where M2 draws about 300 uA} -1000 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1000 0 0 {name=MAT L=1 W=23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 970 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} -420 1000 0 0 {name=l277 lab=pb}
C {lab_pin.sym} -380 1030 0 1 {name=l278 lab=atail}
C {lab_pin.sym} -380 1000 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 1120 0 0 {name=MA1 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 1090 0 1 {name=l280 lab=atail}
C {lab_pin.sym} -520 1120 0 0 {name=l281 lab=x1cm}
C {lab_pin.sym} -480 1150 0 1 {name=l282 lab=ad1}
C {lab_pin.sym} -480 1120 0 1 {name=l283 lab=atail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 1120 0 0 {name=MA2 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 1090 0 1 {name=l284 lab=atail}
C {lab_pin.sym} -320 1120 0 0 {name=l285 lab=vref1}
C {lab_pin.sym} -280 1150 0 1 {name=l286 lab=c1o}
C {lab_pin.sym} -280 1120 0 1 {name=l287 lab=atail}
C {sky130_fd_pr/nfet_01v8.sym} -500 1300 0 0 {name=MAD1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1270 0 1 {name=l288 lab=ad1}
C {lab_pin.sym} -520 1300 0 0 {name=l289 lab=ad1}
C {lab_pin.sym} -480 1330 0 1 {name=l290 lab=vss}
C {lab_pin.sym} -480 1300 0 1 {name=l291 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1300 0 0 {name=MAD2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1270 0 1 {name=l292 lab=c1o}
C {lab_pin.sym} -320 1300 0 0 {name=l293 lab=c1o}
C {lab_pin.sym} -280 1330 0 1 {name=l294 lab=vss}
C {lab_pin.sym} -280 1300 0 1 {name=l295 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 1300 0 0 {name=MM1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1270 0 1 {name=l296 lab=c1o}
C {lab_pin.sym} -120 1300 0 0 {name=l297 lab=ad1}
C {lab_pin.sym} -80 1330 0 1 {name=l298 lab=vss}
C {lab_pin.sym} -80 1300 0 1 {name=l299 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 1000 0 0 {name=MPO L=1 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 970 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} -120 1000 0 0 {name=l301 lab=pb}
C {lab_pin.sym} -80 1030 0 1 {name=l302 lab=c1o}
C {lab_pin.sym} -80 1000 0 1 {name=l303 lab=vdd}
T {MAD2 carries 28 uA from MPO plus I(MA2) - I(MA1), so the tail drops out} -500 1410 0 0 0.2 0.2 {}
T {of the loop when it leaves saturation at ss, 1.62 V, -20 C.} -500 1435 0 0 0.2 0.2 {}
T {wide lvt pair for headroom at ss, 1.62 V} -500 1360 0 0 0.2 0.2 {}
T {Low loop gain on purpose: the x1 nodes carry the dominant pole.} -500 1385 0 0 0.2 0.2 {}

T {OUTPUT STAGE} 300 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MLP L=0.5 W=75 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 -460 0 0 {name=l38 lab=cmi}
C {lab_pin.sym} 320 -430 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 320 -460 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 0 0 {name=MLN L=0.5 W=75 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -460 0 0 {name=l42 lab=cmi}
C {lab_pin.sym} 620 -430 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 620 -460 0 1 {name=l44 lab=vdd}
T {loads set by the CMFB, 6.25x its diode, sized with the second stage} 300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=M2P L=1 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 280 -160 0 0 {name=l46 lab=x1n}
C {lab_pin.sym} 320 -130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -160 0 0 {name=M2N L=1 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 580 -160 0 0 {name=l50 lab=x1p}
C {lab_pin.sym} 620 -130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l52 lab=vss}
T {250 to 285 uA, held by the first-stage CM loop} 300 -100 0 0 0.2 0.2 {}
T {Wide for gain at 5 MHz and a low x1 level. A lower TIA input impedance leaves C_NP less of the signal current.} 300 -75 0 0 0.2 0.2 {}
T {W 96 keeps x1 low, which leaves the pair Vsd for the 100 MHz residue.} 300 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MSP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 320 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MSN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 580 100 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 620 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l60 lab=vss}
T {Fixed 50 uA sinks pull the outputs down when the input pair is off.} 300 160 0 0 0.2 0.2 {}
T {The CMFB then shuts the loads off, so the TIA cannot latch at vdd.} 300 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=RLP W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -330 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 900 -270 0 1 {name=l62 lab=cms}
C {lab_pin.sym} 880 -300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=RLN W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -330 0 1 {name=l64 lab=outn}
C {lab_pin.sym} 1100 -270 0 1 {name=l65 lab=cms}
C {lab_pin.sym} 1080 -300 0 0 {name=l66 lab=vss}
T {CM sense, also the load} 900 -240 0 0 0.2 0.2 {}
T {1.3 kohm, which keeps the gain at 5 MHz with the wider M2P and M2N} 900 -215 0 0 0.2 0.2 {}

T {COMMON-MODE FEEDBACK} 1400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -660 0 0 {name=MCT L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -690 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1480 -660 0 0 {name=l68 lab=pb}
C {lab_pin.sym} 1520 -630 0 1 {name=l69 lab=ctail}
C {lab_pin.sym} 1520 -660 0 1 {name=l70 lab=vdd}
T {40 uA} 1540 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -460 0 0 {name=MC1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -490 0 1 {name=l71 lab=ctail}
C {lab_pin.sym} 1380 -460 0 0 {name=l72 lab=cms}
C {lab_pin.sym} 1420 -430 0 1 {name=l73 lab=cd1}
C {lab_pin.sym} 1420 -460 0 1 {name=l74 lab=ctail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -460 0 0 {name=MC2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -490 0 1 {name=l75 lab=ctail}
C {lab_pin.sym} 1680 -460 0 0 {name=l76 lab=vcmbb}
C {lab_pin.sym} 1720 -430 0 1 {name=l77 lab=cd2}
C {lab_pin.sym} 1720 -460 0 1 {name=l78 lab=ctail}
T {MC1 is 10 against 8, which holds the output common mode about 40 mV over vcmbb.} 1400 -400 0 0 0.2 0.2 {}
T {The N-path level and the first stage's headroom were set there.} 1400 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MCD1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l79 lab=cd1}
C {lab_pin.sym} 1380 -160 0 0 {name=l80 lab=cd2}
C {lab_pin.sym} 1420 -130 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1420 -160 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 0 {name=MCD2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -190 0 1 {name=l83 lab=cd2}
C {lab_pin.sym} 1680 -160 0 0 {name=l84 lab=cd2}
C {lab_pin.sym} 1720 -130 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1720 -160 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MCM L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l87 lab=cmo}
C {lab_pin.sym} 1380 100 0 0 {name=l88 lab=cd1}
C {lab_pin.sym} 1420 130 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l90 lab=vss}
T {x3} 1440 140 0 0 0.2 0.2 {}
T {MCD1 mirrors MCD2, so cd1 is a high-gain node. RZC and CZC give it a diode's 4 kohm} 1400 200 0 0 0.2 0.2 {}
T {above 10 MHz, so the loop keeps its crossing. The gain at DC holds the} 1400 225 0 0 0.2 0.2 {}
T {output common mode when the 100 MHz residue raises the mean current of M2P and M2N.} 1400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RZC W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l123 lab=cd1}
C {lab_pin.sym} 2000 430 0 1 {name=l124 lab=cdz}
C {lab_pin.sym} 1980 400 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 560 0 0 {name=CZC model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 530 0 1 {name=l126 lab=cdz}
C {lab_pin.sym} 2000 590 0 1 {name=l127 lab=vss}
T {bottom plate on vss} 2040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MCP L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l92 lab=cmo}
C {lab_pin.sym} 1720 130 0 1 {name=l93 lab=cmo}
C {lab_pin.sym} 1720 100 0 1 {name=l94 lab=vdd}
T {diode, low impedance output} 1740 140 0 0 0.2 0.2 {}

T {FEEDBACK} -1000 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -900 560 0 0 {name=RFP W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 530 0 1 {name=l95 lab=fbn}
C {lab_pin.sym} -900 590 0 1 {name=l96 lab=inp}
C {lab_pin.sym} -920 560 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 560 0 0 {name=CFP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 530 0 1 {name=l98 lab=fbn}
C {lab_pin.sym} -700 590 0 1 {name=l99 lab=inp}
C {sky130_fd_pr/res_high_po.sym} -500 560 0 0 {name=RFN W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 530 0 1 {name=l100 lab=fbp}
C {lab_pin.sym} -500 590 0 1 {name=l101 lab=inn}
C {lab_pin.sym} -520 560 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 560 0 0 {name=CFN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 530 0 1 {name=l103 lab=fbp}
C {lab_pin.sym} -300 590 0 1 {name=l104 lab=inn}
T {R_F about 17 kohm, Z_in = R_F/(1+A)} -900 630 0 0 0.2 0.2 {}
T {C_F about 35 fF, trims only above 100 MHz} -900 655 0 0 0.2 0.2 {}

T {MILLER COMPENSATION} 900 400 0 0 0.3 0.3 {}
T {C_c 0.12 pF, R_z 3.5 kohm} 1000 770 0 0 0.2 0.2 {}
T {R_z above 1/gm2 puts the zero in the left half plane.} 1000 795 0 0 0.2 0.2 {}
T {C_c is kept small because every fF of it lags the I-Q loop near 10 MHz.} 1000 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 560 0 0 {name=RZP W=1.41 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 530 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 1000 590 0 1 {name=l114 lab=mzp}
C {lab_pin.sym} 980 560 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CCP model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l116 lab=mzp}
C {lab_pin.sym} 1000 730 0 1 {name=l117 lab=x1n}
C {sky130_fd_pr/res_high_po.sym} 1300 560 0 0 {name=RZN W=1.41 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 530 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 1300 590 0 1 {name=l119 lab=mzn}
C {lab_pin.sym} 1280 560 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 700 0 0 {name=CCN model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 1 {name=l121 lab=mzn}
C {lab_pin.sym} 1300 730 0 1 {name=l122 lab=x1p}
