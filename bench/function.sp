ariblockerfront function: desired tone before and after a -8 dBm blocker is ramped in
.include ../spice/frontend.spice
.include board.spice
xdut rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd 0 frontend

.param pdesired=-50 pblocker=-8
.param desiredpeak={sqrt(800*pwr(10,(pdesired-30)/10))}
.param blockerpeak={sqrt(800*pwr(10,(pblocker-30)/10))}
.param blockerfreq={flo+100e6}
.csparam flo={flo}

* WINDOWS
* One IF period holds whole periods of every grid tone, the blocker's image at baseband among them.
* The front end's start-up reads the gain 0.008 dB low at 300 ns at ff, and the blocker's ramp has
* settled to 0.003 dB 100 ns after its end.
.param window=200n before=300n ramp=200n settle=100n
.param rampstart={before+window} after={rampstart+ramp+settle}
.csparam before={before}
.csparam after={after}
.csparam window={window}

* TONES
* The blocker rises on a raised cosine, because a step rings the complex baseband pole near the IF.
vdesired emf emfmid sin(0 {desiredpeak} {flo+5e6})
bblocker emfmid 0 v={blockerpeak}*sin(2*3.14159265358979*{blockerfreq}*time)*0.5*(1-cos(3.14159265358979*min(max((time-{rampstart})/{ramp},0),1)))

* At a 20 ps maximum step the blocked baseband at ss carries 0.1 to 0.4 mV of numerical noise, which
* moved the compression by 0.1 dB from one window or card order to the next. At 10 ps the ff reading
* still differed from 5 ps by 0.03 dB on Q, so the step is 5 ps.
.save v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xcore.tip) v(xdut.xcore.tin)
.tran 50p {after+window} 0 5p

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata function.dat v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xcore.tip) v(xdut.xcore.tin)
print flo > function.par
print before >> function.par
print after >> function.par
print window >> function.par
.endc
.end
