Mixer block bench, LNA Norton source into the mixer and baseband network
* Other corners: replace the .lib section and the two lines under CORNER (ss 1.62 V -20 C, ff 1.98 V 85 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/lo_driver.spice
.include ../build/xschem/mixer.spice
.include ../build/xschem/tia.spice

* CORNER
.param vsup=1.8
.option temp=27
.param flo=0.85e9
.param period={1/flo}
.csparam flo={flo}

* TONES
.param idesired=0.2m
.param iblocker=1m

* SUPPLIES
vdd vdd 0 {vsup}
vmid vmid 0 {vsup/2}
vcm vcmbb 0 0.5

* LO PHASES
vlo0 src0 0 pulse(0 {vsup} {1n} 40p 40p {period/4-40p} {period})
vlo90 src90 0 pulse(0 {vsup} {1n+period/4} 40p 40p {period/4-40p} {period})
vlo180 src180 0 pulse(0 {vsup} {1n+period/2} 40p 40p {period/4-40p} {period})
vlo270 src270 0 pulse(0 {vsup} {1n+3*period/4} 40p 40p {period/4-40p} {period})
rlo0 src0 lo0 50
rlo90 src90 lo90 50
rlo180 src180 lo180 50
rlo270 src270 lo270 50
xd0 lo0 g0 vdd 0 lo_driver
xd90 lo90 g90 vdd 0 lo_driver
xd180 lo180 g180 vdd 0 lo_driver
xd270 lo270 g270 vdd 0 lo_driver

* LNA NORTON MODEL
isp1 vmid inp dc 0 sin(0 {idesired} {flo+5meg})
isp2 vmid inp dc 0 sin(0 {iblocker} {flo+100meg})
isn1 inn vmid dc 0 sin(0 {idesired} {flo+5meg})
isn2 inn vmid dc 0 sin(0 {iblocker} {flo+100meg})
rolp inp vmid 1.5k
roln inn vmid 1.5k
colp inp 0 0.6p
coln inn 0 0.6p

* The N-path branch alone is read through the sense sources, as in the tones bench.
vsensep inp mixp 0
vsensen inn mixn 0
xmix mixp mixn g0 g90 g180 g270 tip tin tqp tqn bip bin bqp bqn 0 mixer

* TIA PAIR
ibias vdd nbias 50u
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtiai tip tin bip bin bip bin cmi cmi c1i c1i vcmbb nbias vdd 0 tia
xtiaq tqp tqn bqp bqn bqp bqn cmq cmq c1q c1q vcmbb nbias vdd 0 tia
clip bip 0 2p
clin bin 0 2p
clqp bqp 0 2p
clqn bqn 0 2p

.control
set num_threads=1
save v(inp) v(inn) v(tip) v(tin) v(tqp) v(tqn) i(vsensep) i(vsensen)
tran 10p 500n 0
linearize v(inp) v(inn) v(tip) v(tin) v(tqp) v(tqn) i(vsensep) i(vsensen)

* WINDOW 300 TO 500 NS
let t = time[30000,49999]
let vrf = v(inp)[30000,49999] - v(inn)[30000,49999]
let vti = v(tip)[30000,49999] - v(tin)[30000,49999]
let vtq = v(tqp)[30000,49999] - v(tqn)[30000,49999]
let isense = i(vsensep)[30000,49999] - i(vsensen)[30000,49999]
let idesired = 0.2e-3
let iblocker = 1e-3
let frf5 = flo + 5e6
let frf100 = flo + 100e6

* RF AMPLITUDES
let rf5s = 2*mean(vrf*sin(2*pi*frf5*t))
let rf5c = 2*mean(vrf*cos(2*pi*frf5*t))
let rf100s = 2*mean(vrf*sin(2*pi*frf100*t))
let rf100c = 2*mean(vrf*cos(2*pi*frf100*t))
let rf5 = sqrt(rf5s^2 + rf5c^2)
let rf100 = sqrt(rf100s^2 + rf100c^2)

* LOAD IMPEDANCE PER SIDE
let zl5 = sqrt(rf5s^2 + rf5c^2)/(2*idesired)
let zl100 = sqrt(rf100s^2 + rf100c^2)/(2*iblocker)
let zl5_deg = 180/pi*atan(rf5c/rf5s)
let zl100_deg = 180/pi*atan(rf100c/rf100s)
let zl_ratio = zl5/zl100

* N-PATH BRANCH PER SIDE
let in5 = sqrt((2*mean(isense*sin(2*pi*frf5*t)))^2 + (2*mean(isense*cos(2*pi*frf5*t)))^2)
let in100 = sqrt((2*mean(isense*sin(2*pi*frf100*t)))^2 + (2*mean(isense*cos(2*pi*frf100*t)))^2)
let znp5 = rf5/in5
let znp100 = rf100/in100

* BASEBAND AMPLITUDES AT THE TIA INPUTS
let ti5 = sqrt((2*mean(vti*sin(2*pi*5e6*t)))^2 + (2*mean(vti*cos(2*pi*5e6*t)))^2)
let tq5 = sqrt((2*mean(vtq*sin(2*pi*5e6*t)))^2 + (2*mean(vtq*cos(2*pi*5e6*t)))^2)
let ti100 = sqrt((2*mean(vti*sin(2*pi*100e6*t)))^2 + (2*mean(vti*cos(2*pi*100e6*t)))^2)
let tq100 = sqrt((2*mean(vtq*sin(2*pi*100e6*t)))^2 + (2*mean(vtq*cos(2*pi*100e6*t)))^2)
let gain_i_db = 20*log10(ti5/rf5)
let gain_q_db = 20*log10(tq5/rf5)

* -8 dBm blocker is 0.12 V peak a side at the LNA output, so 0.24 V differential.
let blocker_tia_mv = 1e3*0.24*ti100/rf100
let blocker_tia_q_mv = 1e3*0.24*tq100/rf100

echo "zl5_ohm $&zl5 zl5_deg $&zl5_deg zl100_ohm $&zl100 zl100_deg $&zl100_deg zl_ratio $&zl_ratio"
echo "znp5_ohm $&znp5 znp100_ohm $&znp100"
echo "gain_i_db $&gain_i_db gain_q_db $&gain_q_db blocker_tia_i_mv $&blocker_tia_mv blocker_tia_q_mv $&blocker_tia_q_mv"
.endc
.end
