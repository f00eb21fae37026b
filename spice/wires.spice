* ESTIMATED WIRE LOADS
* One capacitor a net, to vss. These go inside frontend_open.

* rfp, rfn and the LNA side of outp and outn carry no estimate, since the extracted LNA holds their wiring.

.include plates.spice

* SWITCH GATES
* driver to two switches, about 100 um each
cwire_g0 g0 vss 10f
cwire_g90 g90 vss 10f
cwire_g180 g180 vss 10f
cwire_g270 g270 vss 10f

* TIA INPUTS
* about 100 um each
cwire_tip tip vss 10f
cwire_tin tin vss 10f
cwire_tqp tqp vss 10f
cwire_tqn tqn vss 10f

* BASEBAND OUTPUTS
* to the R_C resistors and the pads, about 200 um each
cwire_bbip bbip vss 20f
cwire_bbin bbin vss 20f
cwire_bbqp bbqp vss 20f
cwire_bbqn bbqn vss 20f

* BIAS LINES
* across the die, about 500 um each
cwire_ibias ibias vss 50f
cwire_vcmbb vcmbb vss 50f
cwire_vmid vmid vss 20f
cwire_vcg vcgi vss 20f
