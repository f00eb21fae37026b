ariblockerfront tones: equal tones at LO+5 MHz and LO+100 MHz
.include ../spice/frontend.spice
.include board.spice

* BLOCKS AROUND THE LNA
* A configuration that lists a block drops its copy here, so these serve only where the LNA is judged alone.
.include ../build/xschem/bias.spice
.include ../build/xschem/lna_cmfb.spice
.include ../build/xschem/mixer.spice
.include ../build/xschem/lo_driver.spice
.include ../build/xschem/tia.spice

* FRONT END
* Its loops are closed as in frontend, and the LNA output current is sensed into the mixer.
xdut rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd 0
+ vcg vcg bbip bbin bbqp bbqn cmi cmi cmq cmq c1i c1i c1q c1q lnap lnan mixp mixn frontend_open
vsensep lnap mixp 0
vsensen lnan mixn 0

.param prf=-55
.param emfpeak={sqrt(800*pwr(10,(prf-30)/10))}
.csparam flo={flo}

* TONES
vdesired emf emfmid sin(0 {emfpeak} {flo+5e6})
vblocker emfmid 0 sin(0 {emfpeak} {flo+100e6})

.save v(vdd) i(vsupply) v(srcp) v(srcn) v(rfp) v(rfn) v(lnap) v(lnan) i(vsensep) i(vsensen)
+ v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.tip) v(xdut.tin)
.tran 50p 500n 0 20p

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata tones.dat v(vdd) i(vsupply) v(srcp) v(srcn) v(rfp) v(rfn) v(lnap) v(lnan) i(vsensep) i(vsensen) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.tip) v(xdut.tin)
print flo > tones.par
.endc
.end
