ariblockerfront noise, RF side: the LNA into the N-path load read at LO+5 MHz, LO frozen
.include ../spice/frontend.spice
.include board.spice

* FRONT END
* The LNA drives a series R, L, C that equals the N-path load at LO+5 MHz. The mixer inputs are only held.
xdut rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd 0
+ vcg vcg bbip bbin bbqp bbqn cmi cmi cmq cmq c1i c1i c1q c1q lnap lnan mixp mixn frontend_open
rholdp mixp 0 1g
rholdn mixn 0 1g

* N-PATH LOAD
* The resistor makes no noise, because the switches and the baseband that give the N-path its real part
* are counted in the baseband run.
.param loadr=200 loadl=1f loadc=1
rloadp lnap loadmidp {loadr} noisy=0
lloadp loadmidp loadendp {loadl}
cloadp loadendp 0 {loadc}
rloadn lnan loadmidn {loadr} noisy=0
lloadn loadmidn loadendn {loadl}
cloadn loadendn 0 {loadc}

vemf emf 0 dc 0 ac 1
.end
