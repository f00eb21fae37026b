ariblockerfront TIA open-loop gain at the IF
* The feedback ports reach the outputs through a large inductor, so the DC point is the closed loop's
* while the AC gain is the op-amp's own, with R_F and C_F loading its output.

vsupply vdd 0 {vdd}
ibench vdd ibias 50u
xbias ibias pbias vmid vcmbb vdd 0 bias

xtia inp inn outp outn fbp fbn cm cm c1 c1 vcmbb ibias vdd 0 tia
lbreakp outp fbp 1e6
lbreakn outn fbn 1e6
cgroundp fbp 0 1
cgroundn fbn 0 1
cloadp outp 0 2p
cloadn outn 0 2p

* INPUTS AT THE BASEBAND COMMON MODE
ecm cmref 0 vcmbb 0 1
vinp inp cmref dc 0 ac 0.5
vinn inn cmref dc 0 ac -0.5
.save v(outp) v(outn) v(inp) v(inn)

.control
set num_threads=1
ac dec 20 100k 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
meas ac gain_5m_db find vdb(gain) at=5e6
meas ac gain_dc_db find vdb(gain) at=100e3
meas ac phase_5m_rad find vp(gain) at=5e6
let phase_5m_deg = phase_5m_rad*180/pi
print gain_5m_db gain_dc_db phase_5m_deg
.endc
.end
