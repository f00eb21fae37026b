TIA block bench: operating point, open-loop gain, input impedance and noise, loop gains, swing and start-up
* Run from the project root: make build/xschem/tia.spice, then ngspice -b bench/tia_block.sp
* Other corners: replace the three lines below (ss 1.62 V -20 C, ff 1.98 V 85 C).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 27

.include build/xschem/tia.spice
.param vcm={0.5*vsup/1.8} csrc=26p rsrc=1k cload=2p
.option method=gear

* SUPPLY AND BIAS
vdd vdd 0 {vsup}
vcmbb vcmbb 0 {vcm}
ibias vdd nbias 50u
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* OPEN-LOOP GAIN AND INPUT IMPEDANCE (inputs forced)
vap ap 0 dc {vcm} ac 0.5
van an 0 dc {vcm} ac -0.5
xa ap an aop aon aop aon acm acm ac1 ac1 vcmbb nbias vdd 0 tia
cal1 aop 0 {cload}
cal2 aon 0 {cload}

* CLOSED LOOP FROM A BASEBAND SOURCE
vbp bsp 0 dc {vcm} ac 0.5
vbn bsn 0 dc {vcm} ac -0.5
rbp bsp bp {rsrc}
rbn bsn bn {rsrc}
cbp bp vcmbb {csrc}
cbn bn vcmbb {csrc}
xb bp bn bop bon bop bon bcm bcm bc1 bc1 vcmbb nbias vdd 0 tia
cbl1 bop 0 {cload}
cbl2 bon 0 {cload}

* DIFFERENTIAL LOOP, MIDDLEBROOK DOUBLE INJECTION AT FBP/FBN
vdp dfp dop dc 0 ac 0
vdn dfn don dc 0 ac 0
idp 0 dfp dc 0 ac 0
idn 0 dfn dc 0 ac 0
rdp dsp dp {rsrc}
rdn dsn dn {rsrc}
vdsp dsp 0 {vcm}
vdsn dsn 0 {vcm}
cdp dp vcmbb {csrc}
cdn dn vcmbb {csrc}
xd dp dn dop don dfp dfn dcm dcm dc1 dc1 vcmbb nbias vdd 0 tia
cdl1 dop 0 {cload}
cdl2 don 0 {cload}

* COMMON-MODE LOOP, MIDDLEBROOK DOUBLE INJECTION AT CMO/CMI
vcj ccmi ccmo dc 0 ac 0
icj 0 ccmi dc 0 ac 0
rcp csp cp {rsrc}
rcn csn cn {rsrc}
vcsp csp 0 {vcm}
vcsn csn 0 {vcm}
ccp cp vcmbb {csrc}
ccn cn vcmbb {csrc}
xc cp cn cop con cop con ccmo ccmi cc1 cc1 vcmbb nbias vdd 0 tia
ccl1 cop 0 {cload}
ccl2 con 0 {cload}

* OUTPUT SWING, 5 MHZ TONE FROM THE SOURCE
vwp wsp 0 dc {vcm} sin({vcm} 0 5meg)
vwn wsn 0 dc {vcm} sin({vcm} 0 5meg 0 0 180)
rwp wsp wp {rsrc}
rwn wsn wn {rsrc}
cwp wp vcmbb {csrc}
cwn wn vcmbb {csrc}
xw wp wn wop won wop won wcm wcm wc1 wc1 vcmbb nbias vdd 0 tia
cwl1 wop 0 {cload}
cwl2 won 0 {cload}

* START-UP WITH THE INPUTS, OUTPUTS, BOTH LOOPS AND THE FIRST STAGE AT VDD
* The inputs have no DC path but R_F, as behind the mixer, so only the TIA itself can pull them down.
csp sp vcmbb {csrc}
csn sn vcmbb {csrc}
xs sp sn sop son sop son scm scm sc1 sc1 vcmbb nbias vdd 0 tia
csl1 sop 0 {cload}
csl2 son 0 {cload}
.ic v(sp)={vsup} v(sn)={vsup} v(sop)={vsup} v(son)={vsup} v(sc1)={vsup} v(scm)={vsup}
.ic v(xs.x1p)={vsup} v(xs.x1n)={vsup} v(xs.x1cm)={vsup} v(xs.gf)={vsup} v(xs.vref1)={vsup} v(xs.ad1)={vsup} v(xs.atail)={vsup} v(xs.pb)={vsup} v(xs.tail)={vsup} v(xs.cms)={vsup}

* START-UP ON A SUPPLY RAMP (1 us here, 1 ms in the second run)
vrdd rdd 0 pwl(0 0 1u {vsup})
ercm rcmbb 0 rdd 0 {0.5/1.8}
irbias rdd rnbias 50u
xmrref rnbias rnbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
crp rp rcmbb {csrc}
crn rn rcmbb {csrc}
xr rp rn rop ron rop ron rcm rcm rc1 rc1 rcmbb rnbias rdd 0 tia
crl1 rop 0 {cload}
crl2 ron 0 {cload}

.control
set num_threads=1
set noaskquit
set wr_singlescale
shell mkdir -p build/tia_block
echo
echo "OPERATING POINT"
op
let ivdd = -i(vdd)
print v(aop) v(aon) v(ap) v(bop) v(bp) v(xa.cms) v(acm) ivdd
let vcm0 = v(vcmbb)
set vcmstr = "$&vcm0"
let vsup0 = v(vdd)
set vsupstr = "$&vsup0"
echo "one TIA (A, W), seven fixtures share the supply:"
let itia = ivdd/7
let ptia = itia*v(vdd)
print itia ptia
show all > build/tia_block/tia_block.op
print all > build/tia_block/tia_block.nodes

echo
echo "OPEN-LOOP GAIN, INPUT IMPEDANCE, CLOSED LOOP"
ac dec 40 10k 2g
let a_ol = (v(aop)-v(aon))/(v(ap)-v(an))
let zin = v(ap)/(-i(vap))
let a_cl = (v(bop)-v(bon))/(v(bp)-v(bn))
let a_src = (v(bop)-v(bon))/(v(bsp)-v(bsn))
let zt = (v(bop)-v(bon))/(-i(vbp)+i(vbn))
let a_db = db(a_ol)
let a_deg = 180/pi*cph(a_ol)
let zin_mag = mag(zin)
let zin_deg = 180/pi*cph(zin)
let acl_db = db(a_cl)
let acl_deg = 180/pi*cph(a_cl)
let asrc_db = db(a_src)
let zt_mag = mag(zt)
meas ac a_db_5m find a_db at=5e6
meas ac a_deg_5m find a_deg at=5e6
meas ac a_db_dc find a_db at=1e5
meas ac zin_5m find zin_mag at=5e6
meas ac zin_deg_5m find zin_deg at=5e6
meas ac acl_db_5m find acl_db at=5e6
meas ac acl_deg_5m find acl_deg at=5e6
meas ac asrc_db_5m find asrc_db at=5e6
meas ac zt_5m find zt_mag at=5e6
let amp = 0.3/10^(asrc_db_5m/20)
set ampstr = "$&amp"
let a_ref = a_db_dc - 3
meas ac f_3db when a_db=a_ref fall=1
let gbw = f_3db*10^(a_db_dc/20)
print gbw
wrdata build/tia_block/tia_ac.txt a_db a_deg zin_mag zin_deg acl_db

echo
echo "INPUT-REFERRED NOISE OF THE OPEN-LOOP AMPLIFIER"
noise v(aop,aon) vap lin 3 4meg 6meg
print noise1.inoise_spectrum noise1.onoise_spectrum
setplot ac1

* voltage injection
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
alter @vcj[acmag] = 1
ac dec 40 10k 2g
let tv_d = -(v(dop)-v(don))/(v(dfp)-v(dfn))
let tv_c = -v(ccmo)/v(ccmi)
* current injection
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vcj[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
alter @idn[acphase] = 180
alter @icj[acmag] = 1
ac dec 40 10k 2g
let ti_d = (i(vdp)-i(vdn))/(1 - i(vdp) + i(vdn))
let ti_c = i(vcj)/(1 - i(vcj))
let tv_d = ac2.tv_d
let tv_c = ac2.tv_c
let t_d = (tv_d*ti_d - 1)/(tv_d + ti_d + 2)
let t_c = (tv_c*ti_c - 1)/(tv_c + ti_c + 2)
let td_db = db(t_d)
let td_deg = 180/pi*cph(t_d)
let tc_db = db(t_c)
let tc_deg = 180/pi*cph(t_c)
meas ac td_dc find td_db at=1e5
meas ac tc_dc find tc_db at=1e5
meas ac f_ud when td_db=0 fall=1
meas ac pm_d_raw find td_deg when td_db=0 fall=1
meas ac f_uc when tc_db=0 fall=1
meas ac pm_c_raw find tc_deg when tc_db=0 fall=1
let pm_d = 180 + pm_d_raw
let pm_c = 180 + pm_c_raw
print pm_d pm_c
wrdata build/tia_block/tia_loops.txt td_db td_deg tc_db tc_deg

echo
echo "SWING AND START-UP, 1 us RAMP"
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @icj[acmag] = 0
alter @vwp[sin] = [ $vcmstr $ampstr 5meg 0 0 0 ]
alter @vwn[sin] = [ $vcmstr $ampstr 5meg 0 0 180 ]
tran 2n 6u
let cm_s = (v(sop)+v(son))/2
let cm_r = (v(rop)+v(ron))/2
meas tran cm_s_end find cm_s at=6u
meas tran cm_r_end find cm_r at=6u
meas tran rcmbb_end find v(rcmbb) at=6u
* Settled means within 100 mV of vcmbb, the margin of the start row. A fixed level missed the
* 0.55 V vcmbb of 1.98 V.
let settle_level = $vcmstr + 0.1
set settlestr = "$&settle_level"
meas tran t_s_settle when cm_s=$settlestr fall=last
let err_r = cm_r - v(rcmbb)
meas tran err_r_max max err_r from=3u to=6u
meas tran err_r_min min err_r from=3u to=6u
wrdata build/tia_block/tia_startup_1u.txt cm_s cm_r v(sp) v(rp)
let wd = v(wop)-v(won)
let wcmv = (v(wop)+v(won))/2
meas tran wop_max max v(wop) from=4u to=6u
meas tran wop_min min v(wop) from=4u to=6u
fourier 5meg v(wop) wd

echo
echo "SWING AT 0.15, 0.45 AND 0.6 V PEAK A SIDE, SCALED FROM THE SMALL-SIGNAL GAIN"
foreach level 0.5 1.5 2
  let ampl = $level*$ampstr
  set amplstr = "$&ampl"
  alter @vwp[sin] = [ $vcmstr $amplstr 5meg 0 0 0 ]
  alter @vwn[sin] = [ $vcmstr $amplstr 5meg 0 0 180 ]
  tran 2n 4u
  let wd = v(wop)-v(won)
  meas tran wop_max max v(wop) from=3u to=4u
  meas tran wop_min min v(wop) from=3u to=4u
  fourier 5meg wd
end

echo
echo "START-UP, 1 ms RAMP"
alter @vwp[sin] = [ $vcmstr 0 5meg 0 0 0 ]
alter @vwn[sin] = [ $vcmstr 0 5meg 0 0 180 ]
alter @vrdd[pwl] = [ 0 0 1m $vsupstr ]
tran 1u 1.2m 0 1u
let cm_r = (v(rop)+v(ron))/2
let err_r = cm_r - v(rcmbb)
meas tran cm_r_end find cm_r at=1.2m
meas tran rcmbb_end find v(rcmbb) at=1.2m
meas tran err_max max err_r from=0.9m to=1.2m
meas tran err_min min err_r from=0.9m to=1.2m
wrdata build/tia_block/tia_startup_1m.txt cm_r v(rcmbb) v(rp)
.endc
.end
