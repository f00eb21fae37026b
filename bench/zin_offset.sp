ariblockerfront zin_offset: single-ended input impedance at offsets around the LO
.include ../spice/frontend.spice
.include board.spice

* BLOCKS AROUND THE LNA
.include ../build/xschem/bias.spice
.include ../build/xschem/lna_cmfb.spice
.include ../build/xschem/mixer.spice
.include ../build/xschem/lo_driver.spice
.include ../build/xschem/tia.spice

xdut rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd 0 frontend

* TONES
* Nineteen equal tones share the -55 dBm of the tones bench. Offsets above the LO are odd multiples of
* 5 MHz and those below are even ones, so no tone sits on another's image about the LO, where the
* N-path would add its own reflection. At a 0.85 GHz LO no tone lies on a multiple of 200 MHz, because
* the common-mode LO harmonics at multiples of 4 LO alias there on the 50 ps grid. The 164th harmonic
* landed on LO-250 MHz and moved each side's reading there by 1.5 ohm.
.param ptotal=-55 ntones=19
.param tonepeak={sqrt(800*pwr(10,(ptotal-10*log10(ntones)-30)/10))}
.csparam flo={flo}
vm300 emf t1 sin(0 {tonepeak} {flo-300e6})
vm240 t1 t2 sin(0 {tonepeak} {flo-240e6})
vm200 t2 t3 sin(0 {tonepeak} {flo-200e6})
vm150 t3 t4 sin(0 {tonepeak} {flo-150e6})
vm100 t4 t5 sin(0 {tonepeak} {flo-100e6})
vm60 t5 t6 sin(0 {tonepeak} {flo-60e6})
vm40 t6 t7 sin(0 {tonepeak} {flo-40e6})
vm20 t7 t8 sin(0 {tonepeak} {flo-20e6})
vm10 t8 t9 sin(0 {tonepeak} {flo-10e6})
vp5 t9 t10 sin(0 {tonepeak} {flo+5e6})
vp15 t10 t11 sin(0 {tonepeak} {flo+15e6})
vp25 t11 t12 sin(0 {tonepeak} {flo+25e6})
vp45 t12 t13 sin(0 {tonepeak} {flo+45e6})
vp65 t13 t14 sin(0 {tonepeak} {flo+65e6})
vp105 t14 t15 sin(0 {tonepeak} {flo+105e6})
vp155 t15 t16 sin(0 {tonepeak} {flo+155e6})
vp205 t16 t17 sin(0 {tonepeak} {flo+205e6})
vp255 t17 t18 sin(0 {tonepeak} {flo+255e6})
vp305 t18 0 sin(0 {tonepeak} {flo+305e6})

.save v(srcp) v(srcn) v(rfp) v(rfn)
.tran 50p 500n 0 20p

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata zin_offset.dat v(srcp) v(srcn) v(rfp) v(rfn)
print flo > zin_offset.par
.endc
.end
