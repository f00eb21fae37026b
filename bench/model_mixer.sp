ariblockerfront model: mixer, baseband network and TIAs behind a Norton LNA
.include board.spice
.include ../spice/plates.spice

* The LNA stands as a Norton source with its measured output resistance and capacitance, so the N-path
* sees the LNA's impedance at the LO harmonics. The balun and chokes of the board stay idle.
.param rout=1k cout=0.5p
.param idesired=0.2m iblocker=1m
vemf emf 0 0

* CELLS
xbias ibias pbias vmid vcmbb vdd 0 bias
xlo0 lo0 g0 vdd 0 lo_driver
xlo90 lo90 g90 vdd 0 lo_driver
xlo180 lo180 g180 vdd 0 lo_driver
xlo270 lo270 g270 vdd 0 lo_driver
xmixer mixp mixn g0 g90 g180 g270 tip tin tqp tqn bbip bbin bbqp bbqn 0 mixer
xtiai tip tin bbip bbin bbip bbin cmi cmi c1i c1i vcmbb ibias vdd 0 tia
xtiaq tqp tqn bbqp bbqn bbqp bbqn cmq cmq c1q c1q vcmbb ibias vdd 0 tia

* NORTON LNA
vnorton nortonmid 0 {vdd/2}
rnortonp lnap nortonmid {rout}
rnortonn lnan nortonmid {rout}
cnortonp lnap 0 {cout}
cnortonn lnan 0 {cout}
idesiredp nortonmid lnap dc 0 sin(0 {idesired/2} {flo+5e6})
idesiredn lnan nortonmid dc 0 sin(0 {idesired/2} {flo+5e6})
iblockerp nortonmid lnap dc 0 sin(0 {iblocker/2} {flo+100e6})
iblockern lnan nortonmid dc 0 sin(0 {iblocker/2} {flo+100e6})
iblocker2p nortonmid lnap dc 0 sin(0 {iblocker/2} {flo+195e6})
iblocker2n lnan nortonmid dc 0 sin(0 {iblocker/2} {flo+195e6})
vsensep lnap mixp 0
vsensen lnan mixn 0

.save v(lnap) v(lnan) i(vsensep) i(vsensen) v(xmixer.bb_ip) v(xmixer.bb_in) v(bbip) v(bbin)
.tran 50p 500n 0 20p
.end
