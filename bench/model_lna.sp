ariblockerfront model: LNA two-port at the desired tone and the blockers
* The LNA input is driven from the board source and its output through a large capacitor; currents
* are sensed at both ports, and the two drives give the four differential-mode admittances.

.param code=8 lchoke=12n rchoke={2*3.14159265*0.85e9*lchoke/15}
.param drivein=1 driveout=0

* SUPPLY, BIAS AND TRIM PINS
vsupply vdd 0 {vdd}
ibench vdd ibias 50u
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}

* SOURCE AND CHOKES
vsrcp srcp 0 dc 0 ac {drivein/2}
vsrcn srcn 0 dc 0 ac {-drivein/2}
rsrcp srcp pinp 50
rsrcn srcn pinn 50
lchokep pinp chokep {lchoke}
rchokep chokep 0 {rchoke}
lchoken pinn choken {lchoke}
rchoken choken 0 {rchoke}
vinp pinp rfp 0
vinn pinn rfn 0

* CELLS
xbias ibias pbias vmid vcmbb vdd 0 bias
xlna rfp rfn outp outn trim0 trim1 trim2 trim3 vcg vcms ibias vdd 0 lna
xcmfb vcms vmid vcg ibias vdd 0 lna_cmfb

* OUTPUT PORT
* 1 F holds no DC, so the common-mode loop keeps its operating point.
voutp outp outholdp 0
voutn outn outholdn 0
coutp outholdp outdrvp 1
coutn outholdn outdrvn 1
vdrvp outdrvp 0 dc 0 ac {driveout/2}
vdrvn outdrvn 0 dc 0 ac {-driveout/2}

.save v(rfp) v(outp) v(xlna.gcp) i(vinp) i(voutp)
.end
