* ESTIMATED WIRE LOADS
* One capacitor a net, about 0.1 fF/um of met2/met3 over substrate. These go inside frontend.

* rfp, rfn, outp and outn carry no estimate, since the extracted LNA holds their wiring.

* switch gates, driver to two switches (about 100 um each)
cwire_g0 g0 vss 10f
cwire_g90 g90 vss 10f
cwire_g180 g180 vss 10f
cwire_g270 g270 vss 10f

* TIA inputs (about 100 um each)
cwire_tip tip vss 10f
cwire_tin tin vss 10f
cwire_tqp tqp vss 10f
cwire_tqn tqn vss 10f

* baseband outputs to the R_C resistors and the pads (about 200 um each)
cwire_bbip bbip vss 20f
cwire_bbin bbin vss 20f
cwire_bbqp bbqp vss 20f
cwire_bbqn bbqn vss 20f

* bias lines run across the die (about 500 um each)
cwire_ibias ibias vss 50f
cwire_vcmbb vcmbb vss 50f
cwire_vmid vmid vss 20f
cwire_vcg vcgi vss 20f
