ariblockerfront stability: loop gains by double injection, LO frozen with phase 0 conducting
.include ../spice/frontend.spice
.include board.spice

xdut rfp rfn lo0 lo90 lo180 lo270 trim0 trim1 trim2 trim3 ibias bbip bbin bbqp bbqn vdd 0
+ vcgo vcgi fbip fbin fbqp fbqn cmio cmii cmqo cmqi c1io c1ii c1qo c1qi outp outn outp outn frontend_open
vemf emf 0 0

* INJECTION AT EACH BREAK
* Voltage in series from the driver (y) to the forward input (x), current into x.
* Each loop stays closed at DC because every source is 0 V or 0 A there.
vinjlna vcgi vcgo dc 0 ac 0
iinjlna 0 vcgi dc 0 ac 0
vinjtiap fbip bbip dc 0 ac 0
vinjtian fbin bbin dc 0 ac 0
iinjtiap 0 fbip dc 0 ac 0
iinjtian 0 fbin dc 0 ac 0
vinjcm cmii cmio dc 0 ac 0
iinjcm 0 cmii dc 0 ac 0
vinjc1 c1ii c1io dc 0 ac 0
iinjc1 0 c1ii dc 0 ac 0
vcloseq1 fbqp bbqp 0
vcloseq2 fbqn bbqn 0
vcloseq3 cmqi cmqo 0
vcloseq4 c1qi c1qo 0

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames

* LNA COMMON-MODE LOOP
alter vinjlna ac = 1
ac dec 40 1k 10g
let vx = v(vcgi)
let vy = v(vcgo)
alter vinjlna ac = 0
alter iinjlna ac = 1
ac dec 40 1k 10g
let iy = i(vinjlna)
alter iinjlna ac = 0
wrdata stability_lna.dat ac1.vx ac1.vy iy

* TIA DIFFERENTIAL LOOP
* Antiphase injection on both sides excites the differential half circuit alone.
alter vinjtiap ac = 1
alter vinjtian ac = -1
ac dec 40 1k 10g
let vx = v(fbip) - v(fbin)
let vy = v(bbip) - v(bbin)
alter vinjtiap ac = 0
alter vinjtian ac = 0
alter iinjtiap ac = 1
alter iinjtian ac = -1
ac dec 40 1k 10g
let iy = (i(vinjtiap) - i(vinjtian))/2
alter iinjtiap ac = 0
alter iinjtian ac = 0
wrdata stability_tia.dat ac3.vx ac3.vy iy

* TIA COMMON-MODE LOOP
alter vinjcm ac = 1
ac dec 40 1k 10g
let vx = v(cmii)
let vy = v(cmio)
alter vinjcm ac = 0
alter iinjcm ac = 1
ac dec 40 1k 10g
let iy = i(vinjcm)
alter iinjcm ac = 0
wrdata stability_cm.dat ac5.vx ac5.vy iy

* TIA FIRST-STAGE COMMON-MODE LOOP
alter vinjc1 ac = 1
ac dec 40 1k 10g
let vx = v(c1ii)
let vy = v(c1io)
alter vinjc1 ac = 0
alter iinjc1 ac = 1
ac dec 40 1k 10g
let iy = i(vinjc1)
wrdata stability_c1.dat ac7.vx ac7.vy iy
.endc
.end
