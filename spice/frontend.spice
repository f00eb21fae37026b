* ariblockerfront top level

* FRONT END WITH ITS LOOPS OPEN
* Each feedback loop, and the LNA output, leaves through a pair of ports (driver side first), so a bench
* can break or sense it at the same place where frontend closes it.
.subckt frontend_open rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd vss
+ vcgo vcgi fbip fbin fbqp fbqn cmio cmii cmqo cmqi c1io c1ii c1qo c1qi outp outn mixp mixn

* BIAS
xbias ibias pbias vmid vcmbb vdd vss bias

* LNA AND ITS COMMON-MODE LOOP
xlna rfp rfn outp outn trim0 trim1 trim2 trim3 vcgi vcms ibias vdd vss lna
xcmfb vcms vmid vcgo ibias vdd vss lna_cmfb

* LO DRIVERS
xlo0 lo0 g0 vdd vss lo_driver
xlo90 lo90 g90 vdd vss lo_driver
xlo180 lo180 g180 vdd vss lo_driver
xlo270 lo270 g270 vdd vss lo_driver

* MIXER AND BASEBAND NETWORK
* R_C takes the TIA outputs on the feedback side of the break, so a broken loop holds all its feedback.
xmixer mixp mixn g0 g90 g180 g270 tip tin tqp tqn fbip fbin fbqp fbqn vss mixer

* TRANSIMPEDANCE AMPLIFIERS
xtiai tip tin bbip bbin fbip fbin cmio cmii c1io c1ii vcmbb ibias vdd vss tia
xtiaq tqp tqn bbqp bbqn fbqp fbqn cmqo cmqi c1qo c1qi vcmbb ibias vdd vss tia

.include wires.spice
.ends frontend_open

* FRONT END
.subckt frontend rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd vss
xcore rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd vss
+ vcg vcg bbip bbin bbqp bbqn cmi cmi cmq cmq c1i c1i c1q c1q outp outn outp outn frontend_open
.ends frontend
