Design notes
============

These notes keep each design failure met while building the front end, with its cause and its fix, and
the attempts made on rows that are still missed. Figures come from the schematic with estimated wire
loads. Each one names the run that made it: a block bench (``bench/*_block.sp``, run by hand at the
corner named), ``signoff run`` or ``signoff sim`` on ``signoff/frontend.toml``.

LNA
---

- The pfet_01v8 loads could not carry 7 mA at ss. A W=420 L=0.35 device needed its gate at -0.1 V. The
  loads and their references are pfet_01v8_lvt now, and the gate sits at 0.23 V at ss (LNA block bench,
  ss).
- Devices of L=0.15 gave too little output resistance (360 ohm for the CG, 1.3 kohm for the CS). The CG
  moved to L=0.25 and the CS got a cascode. gm1 stays at 49 mS or more at every corner (LNA block bench,
  tt, ss, ff).
- An uncascoded CS (L=0.5, W=160) loaded the opposite pin with about 1.1 pF through its Miller
  capacitance, and Re(Zin) peaked at 50 ohm. A shorter cascoded CS and a 1.8 pF coupling capacitor lifted
  the peak to about 59 ohm with a fixed C1 (LNA block bench, tt).
- Re(Zin) still flattens near its peak. The LNA's own C_out (0.8 to 1.2 pF over the codes) makes the
  output lag, and the C1 feedback turns that into input capacitance. With a 167 ohm stand-in load the
  peak is 51.6 ohm at tt and 49.2 ohm at ss, and beta has to be about 0.2 instead of 0.1, which costs
  gain (10.3 dB from the pins to the outputs against a 16 dB budget). Open: see S11 below.
- R_OLNA is about 0.64 kohm a side against the 1.5 kohm budget, set by the 7 mA PMOS loads. Open: see
  rejection below.

LO driver and mixer
-------------------

- The first inverter chain conducted only 15 to 19 % of a period. Its weak early stages drove a large
  last stage and multiplied the skew. A larger, nearly balanced chain with a small skew in stages 1 and 3
  conducts 23.6 % at ss, 0.7 GHz and leaves a 10 ps gap between adjacent gates at ff, 1.0 GHz (LO driver
  block bench).
- nfet_01v8 of L=0.15 and W=6 or 7 with nf=2 stops the ff, 85 C run with a fatal model error (u0 < 0).
  Those widths are not used.
- The first R_C wiring (I+ output to Q+ input) moved the N-path the wrong way (53 ohm at -61 degrees).
  The cross wiring (I+ to Q-, Q+ to I+) fixed it.
- R_C tuned in the mixer block bench (750 ohm) over-corrected in the whole front end, where the real
  LNA drives the mixer. Z_L read 108 ohm at +22 degrees at LO+5 MHz and the gain fell to 25 dB. A sweep in
  the front end (tt, 0.85 GHz) chose 2.1 kohm, with Z_L at 198 ohm and -7 degrees and the gain at 32 dB.
  Attempt Q3 below later set it to 3.5 kohm with a lead capacitor.

  ======  =========  =========  ===========  =========
  R_C     Z_L(+5)    angle      rejection    pm_tia
  ======  =========  =========  ===========  =========
  0.75 k  108 ohm    +22 deg    12.2 dB      11 deg
  1.4 k   158 ohm    +10 deg    13.4 dB      13 deg
  2.1 k   198 ohm    -7 deg     13.4 dB      17 deg
  2.8 k   207 ohm    -25 deg    12.9 dB      21 deg
  4.2 k   170 ohm    -46 deg    11.8 dB      30 deg
  ======  =========  =========  ===========  =========

Baseband network rework
~~~~~~~~~~~~~~~~~~~~~~~

The rejection row and the blocker at the TIA input were worked in the mixer and its baseband network,
since eq. 9 caps rejection at the N-path's own ratio (128/29.8 ohm at ss, 1.0 GHz before this work).
Each change was first predicted from eq. 7 and the parameters measured at the corner. R_SW at DC, full
gate, source at 0.5 V: 10.2, 12.8 and 9.4 ohm at tt, ss and ff for W=120 (6.8, 8.5 and 6.3 ohm for
W=180). Mixer block bench figures are the whole load with its 1.5 kohm and 0.6 pF stand-in, and front-end
figures are ``signoff sim ... tones`` at ss, 1.0 GHz unless named.

- M1, kept until M10: C_NP from 33 to 66 pF differential. Eq. 7 gives 2(2/pi^2) Z_CNP(100 MHz) of 9.8 ohm
  before and 4.9 ohm after, so Z_L(LO+100) was predicted about 3 to 5 ohm lower and the 100 MHz blocker
  at the TIA input about 0.5 times. Block bench: 28.4 to 27.7 ohm and 51 to 32 mV. The floor was not C_NP.
- M2, probe: the lo_driver cells replaced by ideal buffers with 40 ps edges in the block bench. Z_L(LO+100)
  fell from 28.4 to 17.7 ohm at -39 degrees, whose real part (13.8 ohm) is R_SW at ss. The driver's
  dead time between adjacent gates (25 ps at the 0.9 V level at ss, 1.0 GHz, LO driver block bench)
  leaves the LNA output open for a tenth of each period, and that, not C_NP, set the floor.
- M3, undone: the last two driver stages 1.5 times wider, predicted to sharpen the edges. Block bench
  31.0 ohm, because the larger third stage slowed the second and the dead time at ss grew to 43 ps.
- M4, undone: the third-stage pull-down from W=8 to 12 and 10 (W=9 kept for M5 to M7). At 12 the
  gates overlap by 8 ps at ff; at 10 the dead time at ss is 9.4 ps (block bench 23.7 ohm) with no gap
  left at ff; at 9 it is 16 ps with a 4.6 ps gap at ff.
- M5, undone: a 130 ohm second-pole resistor with R_C at the TIA inputs, R_C from 2.0 to 2.8 kohm,
  driver as M4 at 9. Predicted that R_C near 2.8 kohm re-centres the doubled C_NP (A/R_C from 8.9 to
  11 mS). Measured 9.35 to 9.39 dB with Z_L(LO+5) at 101 to 103 ohm and -36 to -41 degrees whatever
  R_C: behind a series R2 the TIA side can present at most 1/(2 R2) = 3.8 mS of inductive susceptance at
  the N-path node, less than the 4.1 mS of C_NP at 5 MHz.
- M6, kept: R_C and the lead moved to the N-path nodes, ahead of the second pole. 12.33, 13.20 and
  13.94 dB for R_C of 3.5, 2.8 and 2.35 kohm, with Z_L(LO+5) at 219 ohm and +4 degrees for 2.35 kohm.
  R_C of 2.0 kohm gave 14.55 dB, and the third-stage pull-down at 10 with 2.35 kohm gave 14.62 dB
  (Z_L(LO+100) 22.6 ohm), close to the 15.2 dB predicted for the two together.
- M7, undone: C_NP of 99 pF with R_C at 1.75 kohm. 13.58 dB, Z_L(LO+100) 25.3 ohm. More C_NP does not
  lower the floor.
- M8, kept: every driver stage 1.5 times wider, with the third-stage pull-down at W=15 (2.6 times weaker
  than its pull-up instead of 3.25). Dead time 5.8 ps at ss, 1.0 GHz and a 4.0 ps gap at ff, 1.0 GHz
  (LO driver block bench). Predicted between the 23.7 ohm of M4 at 9.4 ps and the 17.7 ohm of the ideal
  drive. Measured 16.29 and 16.68 dB for R_C of 2.0 and 1.75 kohm, with Z_L(LO+100) at 20.4 ohm.
- M9, kept: switches from W=120 to 150. Predicted R_SW 12.8 to 10.2 ohm at ss and Z_L(LO+100) 2.6 ohm
  lower. Measured 20.4 to 17.9 ohm and 16.92 dB with R_C at 1.9 kohm. With the 150 um load the driver
  leaves a 3.1 ps gap at ff, 1.0 GHz and 6.8 ps of dead time at ss, 1.0 GHz, and conducts 24.7 % at ss,
  0.7 GHz. It draws 9.6 mW at tt, 0.9 GHz.
- M10, kept: the noise estimate after M9 read 11.06 dB at tt, 0.85 GHz (TIA 52 %, mixer 16 %) against
  7.7 dB before. As in Q3, the impedance that the TIA input sees to ground at the IF sets the op-amp's
  noise gain, and M1 with the 130 ohm R2 had taken the magnitude of R2 + Z_CNP at 5 MHz from 484 to
  274 ohm. Predicted near the old figure with C_NP back at 33 pF, and 7.23 dB was read with nothing else
  changed. R2 then went to 260 ohm (548 ohm for R2 + Z_CNP), so that the smaller C_NP still keeps the
  100 MHz blocker under 20 mV at the TIA input. R_C of 2.8 kohm gave 15.64 dB with 8.06 dB of noise
  estimate, and 2.35 kohm gave 16.00 dB with 7.59 dB (LNA 54 %, TIA 17 %, mixer 9 %).
- M11, undone: C_NP of 44 pF with R_C at 2.13 kohm on top of M10. 17.01 dB, but 8.56 dB of noise
  estimate and 4.8 degrees of TIA loop margin at tt.
- M12, kept: R_C from 2.35 to 3.27 kohm. With 2.35 kohm, Z_L(LO+5) leaned inductive by +27 to +35
  degrees at 0.7 GHz, because the susceptance of C_out that R_C also cancels grows with the LO. S11 at
  code 8 read -7.2 to -8.1 dB at 0.7 GHz, and the trim at tt ran to code 15 with s11_700 at -6.98 dB,
  a missed row (``signoff sim ... trim --corner tt``). Predicted from the R_C sweep at ss, 1.0 GHz
  (+29, +19, +10 and +3 degrees for 2.35, 2.8, 3.27 and 3.7 kohm) that 3.27 kohm takes about 19
  degrees off the lean, to near +16 degrees at tt, 0.7 GHz. Measured +17.0 degrees and -9.66 dB at tt, 0.7 GHz (3.7 kohm gave
  +10.0 degrees and -10.7 dB), at a cost of 0.74 dB of rejection at ss, 1.0 GHz (15.26 dB). The TIA
  loop margin rose from 6.9 to 25.4 degrees at tt, and the noise estimate from 7.59 to 8.49 dB.

The state after M12 (C_NP 33 pF, second pole 260 ohm and 11 pF, R_C 3.27 kohm and the 3.6 pF lead at
the N-path nodes, switches W=150, driver of M8) reads as follows. Rejection, loads, gain, S11 and power
are from the tones bench at code 8, and the blocker and compression from the function bench at 0.85 GHz.

  ======  ===  =========  =========  ===========  =======  ========  =======
  corner  LO   rejection  Z_L(LO+5)  Z_L(LO+100)  gain     S11       power
  ======  ===  =========  =========  ===========  =======  ========  =======
  ss      0.7  15.74 dB   162 ohm    19.3 ohm     35.8 dB  -10.8 dB  32.4 mW
  ss      1.0  15.26 dB   174 ohm    19.8 ohm     35.1 dB  -23.1 dB  34.5 mW
  tt      0.7  16.32 dB   166 ohm    18.5 ohm     34.8 dB  -9.7 dB   40.0 mW
  tt      0.9  16.37 dB   160 ohm    18.9 ohm     34.4 dB  -16.6 dB  42.1 mW
  tt      1.0  15.99 dB   155 ohm    19.6 ohm     34.1 dB  -23.4 dB  43.3 mW
  ff      0.7  16.71 dB   200 ohm    19.5 ohm     32.5 dB  -10.2 dB  46.9 mW
  ff      1.0  16.72 dB   201 ohm    18.7 ohm     31.8 dB  -25.2 dB  51.0 mW
  ======  ===  =========  =========  ===========  =======  ========  =======

  ======  ==================  ===========  =====================
  corner  blocker at the TIA  compression  pm_tia with / without
          input (-8 dBm)                   the 3.6 pF lead
  ======  ==================  ===========  =====================
  tt      12.2 mV             0.16 dB      25.4 / -1.9 deg
  ss      9.1 mV              0.35 dB      26.6 / -4.6 deg
  ff      16.3 mV             0.35 dB      26.9 / 6.9 deg
  ======  ==================  ===========  =====================

The noise estimate at tt, 0.85 GHz is 8.49 dB (LNA 43 %, TIA 28 %, mixer 13 %). The trim at tt
(``signoff sim ... trim --corner tt``) still runs to code 15, where Re(Zin) at 0.85 GHz is 48.8 ohm,
and gives -9.42, -14.57 and -26.27 dB at 0.7, 0.85 and 1.0 GHz. The trim has not been run at ss or ff
on this state, nor the noise estimate at other corners.

The I-Q loop pays for the narrow N-path. With the N-path centred on +5 MHz the baseband nodes form a
lightly damped complex resonance there, and with today's TIA the differential loop margin (stability
bench) is far below 45 degrees. R_C and the lead trade margin against rejection as below (margin at tt,
rejection at ss, 1.0 GHz; the first six rows are on the M9 network, the rest on M10 and M12).

  =================================================  ==========  =========
  network, R_C and lead                              pm_tia      rejection
  =================================================  ==========  =========
  M9, 1.9 kohm, 3.6 pF at the N-path nodes           10.1 deg    16.92 dB
  M9, 2.8 kohm, 3.6 pF at the N-path nodes           25.5 deg    15.39 dB
  M9, 3.5 kohm, 3.6 pF at the N-path nodes           35.0 deg    14.56 dB
  M9, 1.9 kohm, 7.2 pF at the N-path nodes           20.0 deg
  M9, 1.9 kohm, 14.4 pF at the N-path nodes          22.4 deg
  M9, 1.9 kohm, 7.2 pF at the TIA inputs             41.5 deg    14.04 dB
  M10, 2.35 kohm, 3.6 pF at the N-path nodes         6.9 deg     16.00 dB
  M10, 2.35 kohm, no lead                            -16.3 deg   17.53 dB
  M10, 2.8 kohm, 3.6 pF at the N-path nodes          16.7 deg    15.64 dB
  M12, 3.27 kohm, 3.6 pF at the N-path nodes         25.4 deg    15.26 dB
  M12, 3.27 kohm, no lead                            -1.9 deg    16.50 dB
  =================================================  ==========  =========

A lead of 5.4 pF at the TIA inputs on M9 gave 14.65 dB. The second pole sits inside the I-Q loop. From
C2 alone it lags about 6 degrees a pass at the crossover (5 to 8 MHz) with 130 ohm and 15 degrees with
260 ohm, more with the TIA pair's capacitance, so a lead taken at the TIA inputs, past R2, buys more
margin than one at the N-path nodes. No state here meets the 45 degree row with today's TIA. The margin comes from a bench with the LO frozen, where the Q nodes see no LNA
conductance. With the LO running, the 500 ns tones runs show a normal output swing at every point run
(43 to 48 mV with the lead on M12, 29 to 31 mV without it on M9 and M10), but none was run long enough
to show whether the loop rings.

TIA
---

- With L=0.35 the input pair ran at Vds 0.23 V and the first stage gave only about 2.8. L=0.75, W=240 and
  lvt NMOS loads fixed it.
- A diode-plus-bleed first-stage load set its current as a small difference of two mirrors, and the
  output common mode sat at 0.58 to 0.62 V. A diode against a cross-coupled pair makes every current a
  width ratio.
- A W=2 CMFB pair pushed its tail node to 1.56 V, into triode. The pair is W=8 now.
- A bench parameter named ``ln`` is read by ngspice as the logarithm and gives a formula error. It was
  renamed.
- The first cut had no Miller capacitor, which the specification names. Each half of the second stage
  now has a 0.2 pF cap_mim_m3_1 in series with a 3.5 kohm res_high_po nulling resistor, from the output
  back to the first-stage node that drives it (M6 below).
- A Miller branch cannot give the op-amp a net lead below its poles. For a two-stage op-amp with node
  resistances R1, R2, node capacitances C1, C2 and the branch C_c, R_z, the phase at low frequency is
  -omega (R1 C1 + R2 C2 + C_c (R1 + R2 + gm2 R1 R2 + 1/gm2)). R_z drops out, because its zero at
  1/(C_c (R_z - 1/gm2)) takes back exactly the time constant that R_z adds to the poles. The nulling
  resistor only keeps the zero out of the right half plane.

TIA differential loop with a Miller op-amp, at tt unless named. We worked the budget on paper from the
first cut's operating point (TIA block bench, tt): gm1 7.7 mS, R1 0.89 kohm and C1 about 1.2 pF at the
first-stage node, gm2 2.0 mS, R2 2.0 kohm and C2 about 2.1 pF with the 2 pF board load. R1 C1 + R2 C2 is
5.0 ns, which gives a 36 MHz pole (35.5 MHz in the bench) and 16.5 degrees of lag at 9 MHz. Each 0.1 pF
of C_c adds 0.68 ns, or 2.2 degrees at 9 MHz. A Miller pole at 50 MHz needs the whole sum below 3.2 ns,
but the gain fixes R1 R2, so at these transconductances the sum cannot fall below
2 sqrt(R1 R2 C1 C2) = 4.3 ns, reached with R1 C1 = R2 C2. It would take more second-stage current or less
load.

The I-Q loop was worked the same way. Taking I and Q together, each TIA input node obeys
Y + 1/R_C + (1 + A)/R_F -+ j A/R_C = 0, with Y the admittance of the network behind it. When A lags by
phi, the cross term becomes a negative conductance (A/R_C) sin phi against G = 1/R_C + (1 + A)/R_F. At
tt G is about 2.0 mS and A/R_C about 7.7 mS, so about 15 degrees of lag uses up all of the damping. The
lead capacitor C_L across R_C adds a conductance A omega C_L, about 5.5 mS at 9 MHz, which the TIA's own
phase cannot replace. The first cut gave pm_tia 56.7 degrees with that lead and 25.6, 27.6 and 26.9
degrees without it at tt, ss and ff (stability bench, lead capacitors removed from a local copy of the
mixer).

The runs below were ``signoff sim`` on the schematic (stability bench with and without the lead,
tia_gain, tones at 1.0 GHz) and the TIA block bench, at tt unless named. Each bullet gives the runs it
made.

- M1, undone: C_c 0.2 pF (W=L=10) and R_z 3.5 kohm (L=13), nothing else changed. Predicted 4.1 degrees
  more lag at 9 MHz. pm_tia 51.2 degrees with the lead and 20.7 without it, tia_gain phase -13.5 degrees
  (stability, tia_gain and block bench, tt).
- M2, undone: M1 with more of the gain in the first stage (cross-coupled pair W=32 to 38) and a lower
  second-stage load (RL L=10 to 6, 2.8 to 1.9 kohm), so that R1 C1 comes near R2 C2. Predicted -17.9
  degrees at 9 MHz against -20.6 for M1, measured -20.2. pm_tia 56.4, 64.2 and 49.1 degrees at tt, ss
  and ff with the lead, 17.4, 18.8 and 20.5 without it. Rejection at 1.0 GHz fell from 13.12 to 12.30 dB
  at tt and from 15.03 to 14.35 dB at ff (tones bench), with Z_L(LO+5) from 132 to 116 ohm at tt. The
  lower output resistance loses less gain into R_C and the lead, so R_C saw a larger gain in the front
  end than the block bench showed.
- M3, undone: C_c 0.1 pF (W=L=7) with the first cut's gain split. pm_tia 53.9 and 23.1 degrees, tia_gain
  phase -12.1 degrees (stability and tia_gain, tt).
- M4, undone: M2 with the second-stage devices from W=34 to 40 for more output current. 30.0 dB and Zin
  518 ohm, no higher output peak (0.785 V), 1.67 mA a TIA (block bench only).
- M5, undone: M2 with the cross-coupled pair at W=37. Rejection 12.64 dB at tt, 1.0 GHz (tones only).
- M6, kept: the cross-coupled pair at W=36, aimed at the first cut's gain in the front end rather than in
  the block bench. Conversion gain 14.24 against 14.22 and rejection 12.92 against 13.12 dB at tt,
  1.0 GHz; 14.84 against 15.03 dB at ff, where Z_L(LO+100) rose from 17.7 to 18.7 ohm. With R_C and its
  lead into 600 ohm as an extra load on each output (a local copy of the block bench), the gain and
  input impedance at 5 MHz are within 0.2 dB and 2 % of the first cut at tt, ss and ff. Noise estimate
  7.34 dB at tt, 0.85 GHz, against 7.39 dB on the same bench for the first cut (TIA share 21.1 against
  22.1 %). Op-amp input noise 3.13 nV/sqrt(Hz) at 5 MHz (3.20 before), 1.61 mA a TIA at tt (1.63
  before). At a drive scaled for 0.3 V peak a side the output reaches 0.287 V a side with 3.5 % THD
  (0.289 V and 2.6 % before). Gain row 31.97 dB at ff, 1.0 GHz. The -8 dBm blocker compresses the
  desired output by 0.49 dB at tt (0.54 dB in the CI run before) and by 1.01 dB at ff against 0.92 dB
  for the first cut on the same bench (function bench; the row is judged at tt). powerup_settle 1.14 us at ss (1 us ramp), tia_start_high
  27.8 mV at ff.
- M7, undone: M6 with C_c 0.1 pF. Rejection 12.87 dB at tt and 14.79 dB at ff, 1.0 GHz, so C_c is not
  what costs rejection in M6 (tones only).

M6 at each corner (stability, tia_gain and block bench):

======  ===============  ===============  ===================  ====================  ===============
corner  pm_tia lead      pm_tia no lead   pm_tia_cm lead/no    tia_gain 5 MHz        Zin block 5 MHz
======  ===============  ===============  ===================  ====================  ===============
tt      57.6 deg         22.0 deg         75.1 / 77.7 deg      28.3 dB, -11.2 deg    683 ohm
ss      66.2 deg         23.2 deg         73.8 / 76.8 deg      30.1 dB, -12.0 deg    607 ohm
ff      49.9 deg         24.7 deg         81.3 / 83.9 deg      24.5 dB, -9.7 deg     935 ohm
======  ===============  ===============  ===================  ====================  ===============

The Miller pole of M6 is at 33 MHz (block bench, tt), not the 50 MHz that was aimed at, and no sizing
reached 45 degrees without the lead. So the lead across R_C stays until the crossover moves well above
the IF. The block bench loads the TIA with 2 pF and R_F only. M6 loses less gain than the first cut to
the load in the front end, so the block bench reads its gain about 1 dB lower while the front end sees
the same gain, and reads its input impedance at ff as 935 ohm against 815 ohm for the first cut. The output
common mode sits up to 28 mV from vcmbb at ff (12 mV before), because the lower RL also lowers the
common-mode loop gain.

Benches and measurement code
----------------------------

- The stability bench first broke the TIA loop at R_F alone. R_C kept the I-to-Q-to-I path closed, and
  the measured loop gain was 0.005. R_C now takes the TIA outputs from the feedback side of the break, so
  the broken loop holds all of its feedback.
- The current injection of the loop-gain measurement had the wrong sign, which read the LNA
  common-mode margin as 259 degrees. The measured current is the one into the driver side, and a test
  now builds the two injections from a known circuit with finite impedances on both sides.
- The function bench read the blocker at the TIA input at the RF frequency instead of 100 MHz, and
  printed 0 mV. The tcltest case now puts the 100 MHz tone and some RF feedthrough on that node.
- tcltest skips files that match ``l.*.test`` by default, so the loop-gain tests did not run at first.
  The runner clears that pattern and fails on a run that counts no test.
- The test cases' simulator logs were caught by the ``*.log`` ignore rule and would have been missing
  from a clean clone.
- The power-up bench first ran with the LO switching, which took 900,000 time points for 9 us. The board
  model can now hold the LO (phase 0 high, the others low) with no breakpoints.

- The first crossings test wrote an empty ``build/xschem/lna.spice`` for its deck to include. In a clean
  clone the unit tests run first, so make took that file as an up-to-date netlist, and the first CI run
  of the drawn core failed LVS on an empty schematic. The test now keeps its file in its own folder.

Datasheet and recorded sweeps
-----------------------------

``make datasheet`` draws the plots from the records in ``doc/data`` (``doc/plots.py``) and writes
``doc/datasheet.md`` from the tables of the last ``signoff run`` (``tcl/datasheet.tcl``). CI runs it as
``make datasheet DOC=build/doc``, so it proves the generator on its own run and leaves ``doc/`` alone.
The records come from ``make s11-codes``, ``make compression-transistor``, ``make zin-sweep`` and
``make compression-model``, which run outside CI.

- ``values.csv`` marks every front-end row ``schematic``, because a configuration of kind models calls a
  row so as soon as one block of its bench has no layout, even with the LNA extracted. The generator
  reads the LNA's header in the bench's ``cells.spice`` (``lna, extracted by the project``) instead.
- ``table.md`` names a row by its description, not by its name. The two files are joined by order, and
  every join is checked on the least and greatest figures.
- ``report.json`` carries no date, so the datasheet gives the time at which that file was written.
- ``signoff sim`` exits 1 on a missed row as well as on a failed run. ``make sim`` now runs one tones run
  (``FLO``, default 0.85 GHz), lists the rows with their status, and fails only when a row has no
  figure, which is what a failed run leaves, or when ``signoff sim`` cannot start.
- A post script's output goes to ``post.log`` in each run's folder, not to ``run.log``. The first record
  script read ``run.log`` alone and found no ``s11_db`` in the first runs of the S11 sweep. It reads both
  now, and a test case has the figures split between them.
- The Zin sweep needs the corner's models and the extracted LNA, which only ``signoff sim`` supplies, and
  that takes benches from a configuration. The ``zin_offset`` bench therefore stands in
  ``signoff/frontend.toml`` with no row, since ``signoff run`` leaves out a bench that no row reads. Its
  nineteen tones share the -55 dBm of the tones bench. Offsets above the LO are odd multiples of 5 MHz
  and those below are even ones, so that no tone lies on another's image about the LO, where the N-path
  reflects it.

- ``make s11-codes`` and ``make compression-transistor`` started as two make commands at once both ran
  the phony ``core`` target, so two Magic runs wrote ``build/layout`` together. Both were stopped and
  ``make core`` ran once before the sweeps. Run the recorded sweeps from one make command (``make
  s11-codes compression-transistor zin-sweep``), which builds ``core`` once. The targets still depend on
  the phony ``core``.

Recorded sweeps: predictions and figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each prediction was written before its run. All runs are ``signoff sim`` on ``signoff/frontend.toml``
with the extracted LNA and the other blocks as schematics, at a 0.85 GHz LO.

- S11 against code (tones bench, tt and ss, codes 0 to 15, ``make s11-codes``). From Re(Zin) of B7
  (38.9, 49.96 and 57.1 ohm at codes 0, 8 and 15 at tt), the tt minimum was expected at code 8 near
  -30 dB and about -23 dB at code 15, and the ss minimum near code 11, where the trim bench stops.
  Measured: -17.6 dB at code 0, -35.6 dB at code 8 and -23.6 dB at code 15 at tt, and -16.2 dB at code 0,
  -30.9 dB at code 10 (-30.4 dB at code 11) and -25.2 dB at code 15 at ss. Every code holds S11 below
  -16 dB at both corners at this LO. The sweep was not run at 0.7 or 1.0 GHz, nor at ff.
- Compression by a blocker at LO+100 MHz (function bench, tt, ``make compression-transistor``). With the
  0.24 dB read at -8 dBm taken as third order, the drop should scale with the blocker power, 0.24 dB x
  10^((P + 8)/10): 0.015, 0.06, 0.15, 0.38, 0.60 and 0.96 dB at -20, -14, -10, -6, -4 and -2 dBm.
  Measured: 0.014, 0.048, 0.135, 0.382, 0.584 and 1.061 dB, with 0.237 dB at -8 dBm. The drop grows
  faster than third order only at the top, and the 1 dB point on transistors lies near -2.2 dBm. The
  blocker at the pins rises from 8.2 to 219 mV (differential) over the sweep, and at the TIA input from
  0.95 to 23 mV, which shows that the level set by ``--at pblocker`` reaches the deck.
- Single-ended \|Zin\| against offset (zin_offset bench, tt, code 8, ``make zin-sweep``). Expected: about
  50 ohm at LO+5 MHz (Re(Zin) 49.96 ohm at code 8 in the S11 sweep), 20.4 ohm at LO+100 MHz (the tones
  bench's zin_blocker there), and about 1/gm1, 20 ohm with gm1 of 49 mS, further out. The first run
  gave 50.1 ohm at LO+5 MHz, 35.3 ohm at LO+15 MHz, 27.4 ohm at LO-10 MHz, 20.4 ohm at LO+105 MHz and
  18.9 to 20.3 ohm at the far offsets, on both sides within 0.2 ohm, except at LO-250 MHz, where rfp read
  17.7 ohm and rfn 20.7 ohm. The differential reading there was 19.18 ohm, in line with its neighbours,
  and the pins carried 3.3 uV of common mode at exactly 600 MHz against about 0.1 uV at the other tones.
  Moving the lowest tone from -300 to -290 MHz did not change it (second run, 17.7 and 20.7 ohm), nor did
  removing the -250 MHz tone (3.3 uV), while a 25 ps output grid cut it to 1.0 uV. It is therefore an
  alias on the 50 ps grid: the common-mode LO harmonics lie at multiples of 4 LO, which alias onto
  multiples of 200 MHz at a 0.85 GHz LO, and the 164th harmonic lands on 600 MHz. The third run, which
  is the record, moves that tone to -240 MHz and puts the lowest back at -300 MHz. It reads 19.30 and
  19.18 ohm at LO-240 MHz, and the other offsets within 0.01 ohm of the first run. The match is narrow:
  \|Zin\| is 50.1 ohm at LO+5 MHz but 27.4 ohm at LO-10 MHz and 35.3 ohm at LO+15 MHz.

The three sweeps were recorded again on K12 with the 0.47 pF fixed C1 (B8), and the records in
``doc/data`` now hold those runs. Predictions, written before the runs:

- S11 against code: from the trim bench's Re(Zin) at 0.85 GHz (48.9, 50.8 and 52.7 ohm at codes 8, 10
  and 12 at tt, 46.9, 49.5 and 50.4 ohm at codes 8, 11 and 12 at ss), the minimum near code 10 at tt
  and near code 12 at ss, where the trim stops.
- Compression: taking the 0.29 dB at -8 dBm of the CI run as third order, 0.018, 0.073, 0.18, 0.46,
  0.73 and 1.15 dB at -20, -14, -10, -6, -4 and -2 dBm, so a 1 dB point on transistors near -2.6 dBm
  (the model's is -2.8 dBm at tt).
- \|Zin\| against offset: about 49 ohm at LO+5 MHz at code 8, 20.7 ohm at LO+100 MHz (zin_blocker of the
  CI run), and about 1/gm1 further out.

Measured: S11 at its minimum at code 10 at tt (-21.2 dB) and code 12 at ss (-29.7 dB), and -16.5 dB at
code 0 at both corners. The drop at -20, -14, -10, -8, -6, -4 and -2 dBm was 0.018, 0.058, 0.124, 0.286,
0.503, 0.581 and 1.168 dB, so the 1 dB point on transistors lies near -2.6 dBm, and the model bench
run at tt for the model curve put it at -2.77 dBm. \|Zin\| read 49.7 ohm at LO+5 MHz, 20.6 ohm at LO+105
MHz and 19.1 ohm at LO-300 MHz. The match is wider than before the rework of K1 to K12 (45.7 ohm at
LO+15 MHz against 35.3 ohm), since the in-band load is flatter with the faster TIA.

The four records were made again on the lighter LNA load (X4, X5), the plate estimates, the fixed-order
merge and the settled function bench, all on one build. Predictions, written as the runs started:

- S11 against code: the minimum at code 8 at tt and code 10 at ss, where the trim stops, with about
  1.8 ohm of Re(Zin) a code, so about 35 ohm (-15 dB) at code 0 and 62 ohm (-19 dB) at code 15.
- Compression: 0.28 dB at -8 dBm (the settled bench read 0.235 dB at tt on the old load, and the gain
  ahead of the TIA rose about 1.2 times), and a 1 dB point on transistors near -3 dBm.
- \|Zin\| against offset: about 50 ohm at LO+5 MHz and 22.5 ohm at LO+100 MHz (zin_blocker of the
  single tones runs on this load).

Measured: S11 at its minimum at code 8 at tt (-21.3 dB, 49.6 ohm) and code 10 at ss (-28.2 dB), -13.7
and -12.8 dB at code 0 (34.0 and 31.9 ohm) and -17.1 and -21.0 dB at code 15 (61.9 and 59.2 ohm) at tt
and ss. The slope is 1.7 to 1.9 ohm a code. The drop at -20, -14, -10, -8, -6, -4 and -2 dBm was
0.017, 0.071, 0.183, 0.297, 0.492, 0.844 and 1.540 dB, so the 1 dB point on transistors lies near
-3.5 dBm, and the gain without blocker reads 34.78 dB in every run. The model bench run at tt for the
model curve (``make model CORNER=tt``) put the model's 1 dB point at -2.94 dBm, with 0.41 dB of gain
error. \|Zin\| read 50.5 ohm at LO+5 MHz,
44.2 ohm at LO+15 MHz, 22.7 ohm at LO+105 MHz and 20.7 ohm at LO-300 MHz.

Board
-----

- The first 30 nH choke left about 3 pF of pin capacitance unresonated at 0.85 GHz. Zin read 44 - j31 ohm
  at code 8 at tt, Re(Zin) stayed below 50 ohm over every code (39 to 44 ohm at tt, 33 to 35 ohm at ss),
  the search ran to code 15, and the trim left S11 worse than the mid code (-9.8 dB before, -8.1 dB
  after at tt). A sweep of the choke at tt (12, 15 and 18 nH at codes 0, 8 and 15) chose 12 nH, which
  brings the imaginary part within 12 ohm over the codes. The S11 rows are met at every corner since
  (signoff run).

Layout
------

The LNA core is drawn by ``layout/core.tcl`` in Magic from the kit's device generators, and ``make
core`` checks it with Magic's full DRC, extracts the GDS one finger at a time, merges the fingers
(``layout/merge.tcl``) and matches the result against the schematic with ``signoff extract``.
``doc/lna_layout.png`` shows the metal and MIM layers.

Every transistor and resistor stands in one row with the tops of their rings on one line, and the MIM
capacitors stand in a second row of columns above a channel of met3 tracks. The two pairs are in the
middle (the CG pair, then M4P, the CS pair and M4N), and each side's load, C1 bank and gate feeds form a
cluster beside them, the N side mirroring the P side. From the outside in, a cluster holds the load's
source resistors, the load, the four bank bits (each as its two inner-node resistors around its switch)
and the gate, common-mode sense and CS bias resistors. The bank columns stand over their switches and
C2, C1 and the coupling caps over their own devices, so the RF nets span only their own cluster and
the pairs. The bias references and the decoupling caps are at the right-hand end.

The channel holds 25 rows at a 1.2 um pitch, and nets of the two sides share a row where their tracks
lie apart. The static lines that reach only transistor gates and resistor bottoms (trim0 to trim3,
vcg, vcms, nbias) run in six rows under the transistors, so the channel that every RF stub crosses
stays low. Each RF pair (cdp/cdn, csp/csn, rfp/rfn, outp/outn, gcp/gcn) lies between a row with a P
side bank or source net below and a row with its mirrored N side net above, so both nets of the pair
see the same neighbours. The devices in the right half of each pair, on the N side and M4P are drawn
mirrored (source and gate stubs on the other side), which keeps the stubs of the two sides alike.
Each transistor has its sources strapped on met2 over the lower 0.7 um of its fingers and its drains
over the upper 0.7 um, and every terminal rises or falls on met2 to its own track. The load and
cascode devices have their drain contacts and metal only over the upper 30 % of each finger, under the
strap. This leaves about 10 ohm of local interconnect in series with each load drain and 18 ohm with
each cascode drain, which the capacitance-only extraction does not see and which is negligible beside
the output resistance of either device.
Each capacitor column is a stack of units whose plates the generator joins with met4 straps, and both
straps come down on met4 to their tracks. The cell is 542 by 209 um (113,000 um2, against 122,000 um2
for the first floorplan).

- Matching: the CG pair (M1P, M1N) and the CS pair (M2P, M2N) are each drawn as four units in an ABBA
  row with a two-finger dummy at each end (25 fingers a unit for the CG, 10 for the CS). The dummies
  have gate, source, drain and ring on vss, and LVS drops them. The loads, cascodes and bias devices
  are single devices.
- C1 bank: unit MIM squares of 4.86 um (about 51 fF by the generator's 2 fF/um2 and 0.19 fF/um).
  Bit k is a column of 2^k units on each side of its switch, which gives 25.5, 50.9, 101.9 and
  203.7 fF bits against 25.9, 50.5, 100.7 and 201.3 fF before. The unit size, the unit counts and the
  fixed C1 are variables at the top of the script. The schematic's bank caps are now MF units of the
  same square. The LNA block bench at tt did not move beyond the fourth digit (UGF 13.79 to 13.78 MHz,
  phase margin 68.83 to 68.85 degrees, noise figure 6.2514 to 6.2513 dB, currents and gm unchanged).
  The bank was later re-sized to 6.96 um units (102 fF) over a 0.35 pF fixed C1 (B7 under Trim range).
- Extraction: Magic's netlist keeps every finger (264 transistors against 22 in the schematic).
  ``layout/merge.tcl`` joins parallel fingers into one device with M fingers, with the junction areas
  and perimeters summed by net and shared out again, since Magic's own merge keeps the areas of a single
  finger or of a whole net. The merged netlist (23 transistors, 70 MIM units, 33 resistors, 338 wiring
  capacitors) is the cell's ``extracted`` netlist in ``signoff/core.toml`` and
  ``signoff/frontend.toml``. signoff checks that it matches the schematic and holds Magic's capacitance
  (2.28 pF of wiring in all, 2.83 pF on the first floorplan). Junction areas stay right by net, but on
  a net shared by several devices of one type Magic gives all of the area to one of them.
- The estimated wire loads of rfp, rfn, outp and outn were taken out of ``spice/wires.spice``, so the
  extraction alone loads these nets.

Capacitance of the RF nets
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first floorplan had one met3 track a net across the whole cell (43 tracks at a 1.6 um pitch) and
put about 260 fF on each output. The table gives, for each net, the sum of the capacitors that touch it
in the merged netlist (total), split by ``layout/wirecap.tcl`` into what the top cell adds (wiring) and
what lies inside the kit's own device cells (own). The split comes from a second, hierarchical netlist
that ``layout/extract.tcl`` writes, and ``make core`` prints the wiring and own columns. The own part is
mostly the MIM plates' edge capacitance (about 80 fF between the plates of each 30 um square, 3 fF on
each plate of a bank unit) and the coupling between the generator's finger stripes (20.5 fF from drain
to source in each CG unit, 44 fF in each load). A floorplan cannot remove it.

=====  ==================  ==================  ==================  ===================
net    first total (fF)    first wiring (fF)   clustered total     clustered wiring
=====  ==================  ==================  ==================  ===================
rfp    165.7               42.7                146.2               23.2
rfn    143.7               20.7                144.7               21.6
outp   261.1               99.8                202.4               55.1
outn   257.1               95.8                207.5               60.2
gcp    241.1               81.7                203.7               44.3
gcn    246.4               87.0                203.7               44.3
csp    155.2               50.0                135.9               30.7
csn    159.2               53.9                133.9               28.7
cdp    64.8                39.3                36.9                14.5
cdn    53.6                28.0                36.2                13.8
=====  ==================  ==================  ==================  ===================

The own part is 123 fF on rfp and rfn, 159 fF on gcp and gcn, 105 fF on csp and csn, and on outp and
outn 161 fF before and 147 fF after, since the shorter drain contacts took the load's stripe coupling
on the output from 55 to 44 fF. The outputs stay 5 fF (9 % of the wiring, 2.5 % of the total) apart,
because outn crosses M4P and the CS pair on its way to the N cluster while outp ends at M4P. With
ABBA rows in one line, one side's output must pass the other's devices. Against the targets of at
most 120 fF on each output and CG gate and 80 fF on each input, the wiring column of the first
floorplan was already below them (but for the sides of rfp and rfn, 43 against 21 fF), and the total
column cannot reach them on either floorplan, since the devices' own part alone is above them.

Attempts, each measured with ``make core`` (wiring on outp/outn, gcp/gcn and rfp/rfn, fF):

- Clusters beside the pairs, one channel with all nets and a 1.6 um gap around every RF row:
  83.2/88.9, 65.1/67.1, 29.5/30.3.
- Static lines (trims, vcg, vcms, nbias) moved under the transistors, the gaps removed and the pitch
  cut to 1.2 um, which lowered every RF stub by half: 62.8/71.5, 52.6/41.7, 22.5/22.6. The sides
  differed because each P net had a long full-width bias line beside it and each N net a short one.
- Each RF pair set between mirrored P and N rows, the bias block and decoupling caps moved to the
  right-hand end so that the P bank columns stand over their switches: 59.5/65.1, 46.3/48.0,
  23.1/22.9.
- N side and right-hand pair units mirrored, straps cut from 1.0 to 0.7 um: 56.1/61.3, 44.3/44.3,
  23.2/21.6.
- Drain contacts of the load and cascode devices only under the strap: 55.1/60.2 with the own part
  on the outputs 14 fF lower. The same change on the CG units failed LVS, so they keep full
  contacts.

The tones bench at 0.85 GHz and tt (``signoff sim signoff/frontend.toml tones --corner tt --at
flo=0.85e9 --samples 0``), on the first floorplan (rebuilt from its script) and on the clustered one:

==============  ===============  =================
figure          first floorplan  clustered
==============  ===============  =================
gain_db         33.854           33.956
rejection_db    13.018           13.107
zl5_ohm         121.96           117.32
zl5_deg         3.04             -1.44
re_zin_ohm      35.953           36.905
s11_db          -15.206          -15.455
==============  ===============  =================

Gain, rejection, Re(Zin) and S11 moved the expected way, by little. Scaling the drop from the
schematic to the first drawn state (125.7 to 116.7 ohm for 291 fF on an output) gives about +2 ohm
of Z_L for the 50 to 59 fF taken off the outputs. It fell by 4.6 ohm instead, and its phase changed
sign. Z_L is read on the mixer side of the sense sources, so the LNA's own output capacitance is not
part of it, and it can move only through what the N-path folds back from the LNA's output. To check,
we added capacitors to vss in copies of the clustered netlist and ran the same bench once each:

==============================  ========  ==============  ================  ===========
added                           gain_db   rejection_db    zl5_ohm           zl5_deg
==============================  ========  ==============  ================  ===========
none                            33.956    13.107          117.32            -1.44
59 fF on outp and outn          33.872    13.052          118.52            0.67
37 fF on gcp and gcn            34.010    13.116          115.51            -1.45
both (50 fF on outn)            33.931    13.064          124.75            1.76
==============================  ========  ==============  ================  ===========

The changes of Z_L do not add up (-1.8 and +1.2 ohm apart, +7.4 ohm together), so Z_L in this bench
moves by several ohm with small changes of the netlist, and a few ohm between two layouts say little
about their capacitance. Gain and rejection behave smoothly: output capacitance costs about 0.08 dB of
gain and 0.05 dB of rejection for 59 fF, and CG gate capacitance adds about 0.05 dB of gain, as the
lower feedback factor predicts.

``signoff run signoff/core.toml`` (one row, the gain at 0.85 GHz on the extracted LNA, other blocks as
schematics) ends in SIGNOFF PASS, with zero DRC errors in the kit's deck and Magic's, and an LVS
match. It took 409 s of wall time and 410 CPU-s with one job, the planted fault included (265 s with
two jobs on the first floorplan). Its runs read a rejection of 13.11, 11.08 and 14.66 dB and a
Re(Zin) of 36.9, 35.8 and 41.0 ohm at tt, ss and ff. The tones bench across LO (0.7 to 1.0 GHz) was
not run again on the clustered floorplan.

======  ===============================  ===============================
corner  first floorplan, gain (dB)       clustered, gain (dB)
======  ===============================  ===============================
tt      33.87                            33.96
ss      34.46                            34.52
ff      31.83                            32.02
======  ===============================  ===============================

The frontend's tones bench was run across LO only on the first floorplan:

=========  =========  ==============  ==================  ===============
LO         gain (dB)  rejection (dB)  zin_blocker (ohm)   Re(Zin) (ohm)
=========  =========  ==============  ==================  ===============
0.7 GHz    34.21      13.40           20.35               33.21
0.9 GHz    33.75      13.13           20.14               36.18
1.0 GHz    33.52      12.82           20.28               35.79
=========  =========  ==============  ==================  ===============

On the first drawn state, whose straps covered half of each finger, single runs at 0.85 GHz read
33.85 dB, 13.17 dB and Re(Zin) 35.99 ohm at tt and 34.44 dB, 11.33 dB and 34.75 ohm at ss, against
34.15 dB, 13.37 dB and 37.69 ohm at tt and 34.67 dB, 11.32 dB and 37.13 ohm at ss on the schematic
(no wire loads on the four LNA nets).

CPU time of one 500 ns tones run at 0.85 GHz on that first state, in user seconds under
``/usr/bin/time``. The first pair is the whole ``signoff sim signoff/frontend.toml tones --samples 0``
(with ``--schematic`` for the schematic), the second is ngspice alone on the deck that it left. The
extracted LNA costs about 12 % in ngspice, and signoff adds about 25 s a run to read the extraction and
compare it with Magic's. On the clustered floorplan the whole run at tt took 130 s.

==========  =================  =================  ==================  ==================
corner      signoff schematic  signoff extracted  ngspice schematic   ngspice extracted
==========  =================  =================  ==================  ==================
tt          103 s              132 s              90 s                101 s
ss          88 s               115 s              81 s                91 s
==========  =================  =================  ==================  ==================

The planted fault ``tests/faults/cs_gates_swapped.patch`` swaps the gate tracks of the two inner units
of the CS pair's ABBA row, so half of each CS device is driven from the wrong input. LVS catches it.

Failures met while drawing:

- A second ``magic::gencell`` with the same parameters sometimes lost its selection and stopped the
  script. A repeated device is now a new use of the cell made first.
- The script loaded the previous run's ``lna.mag`` and drew over it. It now deletes the old cells in
  ``build/layout`` first.
- Magic wants the metals 0.03 to 0.045 um beyond a via in one direction. Every via is drawn with both
  metals 0.06 um beyond it, except on finger stripes, where the metal grows only along the stripe,
  because widening it brings stripes at a 0.44 um pitch within 0.14 um.
- A met2 strap over 10 um fingers is wider than 3 um and needs 0.28 um to other met2. The source and
  drain straps were set 0.3 um apart. They then covered only 1 um at each end of the fingers, which
  took the output's capacitance from 291 to 261 fF (load drain to source 61 to 43 fF), and 0.7 um in
  the clustered floorplan.
- A met3 bar that joined the bottom plates of a row of units counted as unrelated metal3 within 1.34
  um of the MIM layer. The units are now stacked in columns, so that the generator's own straps join
  them.
- LVS first found res_generic_po where the schematic has res_high_po. The GDS had no RPM layer, since it
  was written after the full DRC style had been loaded, which changes Magic's output style. The GDS is
  now written first. Magic does not extract these resistors from its own cells either, so the
  extraction reads the GDS.
- The generator's partial drain contacts are anchored by the sign of their coverage, and -30 put
  them at the lower ends of the fingers, away from the drain strap, so LVS found every drain stripe
  of the load and cascode open. +30 puts them at the upper ends.
- With partial drain contacts LVS failed on the CG units (25 fingers, an odd count). We did not find
  which stripes lost their contact, and the CG units keep contacts over the whole finger.

Joining the rework
------------------

The reworked mixer (state M12), the Miller TIA (M6) and the clustered drawn LNA were joined and run with
``signoff sim`` on the extracted core, the other blocks as schematics. Margins are from the stability
bench and rejection from the tones bench at ss, 1.0 GHz and code 8, unless named.

- J1, the blocks as handed over (R_C 3.27 kohm and the 3.6 pF lead at the N-path nodes): pm_tia 25.9
  degrees at tt, rejection 14.69 dB, Z_L(LO+5) 159 ohm at +12 degrees. The drawn core and the new TIA
  cost about 0.6 dB against the block-by-block figures (15.26 dB in M12).
- J2, undone: the TIA's second stage 1.5 and 2 times wider with its load resistors scaled down, so that
  the output pole moves from 33 to 50 and 66 MHz at the same gain. Predicted about 10 degrees less lag at
  the 8.5 MHz crossover. Measured 27.5 and 27.4 degrees at tt (28.1 at ff), while pm_tia_cm fell from 75
  to 58 and 46 degrees. The op-amp's output pole is not what lags at the crossover; the second pole
  (260 ohm into 11 pF, 28 MHz) and the complex resonance are.
- J3, undone: the lead moved to the TIA inputs, past the second pole. The margin rises as expected
  (R_C 3.27 kohm: 58.0, 76.8 and 42.8 degrees at tt, ss and ff), but rejection falls to 13.25 dB and the
  gain by 4 dB, because the lead no longer cancels C_out at the N-path node (Z_L(LO+5) at -22 degrees).

  ==========================================  ===========  ===========  ==========
  R_C, lead, second-pole resistor             pm_tia tt    pm_tia ff    rejection
  ==========================================  ===========  ===========  ==========
  3.27 k, 3.6 pF at the N-path nodes, 260     25.9 deg     26.9 deg     14.69 dB
  3.27 k, 3.6 pF at the TIA inputs, 260       58.0 deg     42.8 deg     13.25 dB
  3.7 k, 3.6 pF at the TIA inputs, 260        65.3 deg     49.2 deg     12.96 dB
  2.8 k, 7.2 pF at the TIA inputs, 130        75.2 deg     63.3 deg     12.60 dB
  2.8 k, 5.4 pF at the TIA inputs, 130                     48.8 deg     13.12 dB
  4.7 k, 3.6 pF at the N-path nodes, 260      47.4 deg     46.5 deg     13.76 dB
  5.1 k, 3.6 pF at the N-path nodes, 260      52.9 deg     51.5 deg     13.53 dB
  ==========================================  ===========  ===========  ==========

- J4, kept: R_C 5.1 kohm (L=88) with the lead at the N-path nodes. The paper analysis of the TIA notes
  gives the negative conductance of the lagging gain as (A/R_C) sin(phi), so a 1.56 times larger R_C was
  predicted to take about a third of it away, for 45 to 50 degrees at ff from the trend of the sweep.
  Measured 52.9, 54.0 and 51.5 degrees at tt, ss and ff, and rejection of 13.53 and 14.50 dB at ss at
  1.0 and 0.7 GHz, 14.49 and 15.24 dB at tt, and 15.49 dB at ff, 0.7 GHz. R_C of 4.7 kohm would give
  0.23 dB more at ss with only 1.5 degrees to spare at ff, so 5.1 kohm was kept.

- J5, undone: C_NP from 33 to 22 pF (noise bench at tt, 0.85 GHz, extracted core). Predicted a lower
  noise gain for the op-amp at the image. The noise estimate fell from 9.77 to 8.13 dB (49 pF gave
  11.02 dB), and a second-pole resistor of 130 or 87 ohm instead of 260 gave 8.93 and 8.67 dB. But with
  22 pF rejection at ss, 1.0 GHz fell to 11.6 to 12.1 dB for R_C of 5.1 to 7 kohm (Z_L(LO+100) from 19.7
  to 22.1 ohm), and R_C had to rise to 6 kohm to hold 48 degrees at ss. Blocker resilience is the
  product's main figure, so C_NP stayed at 33 pF and both rows stay missed.

The rejection row therefore stays missed on this network at ss and at tt, 1.0 GHz. The N-path ratio at
ss, 1.0 GHz is 150/19.7 ohm (17.6 dB), and eq. 9 takes 4 dB off it through C_out (C1 C2/(C1 + C2) of 0.33 pF at
code 8 before the bank change below and 0.53 pF after it, the device drains and the 55 to 60 fF of drawn
wiring) and R_fb. Narrowing the N-path
further raises the ratio but, as the tables show, costs the TIA loop margin, which is a row that was
met and must hold.

The noise estimate on this state reads 9.77 dB at tt, 0.85 GHz on the extracted core and 9.44 dB on the
schematic (``signoff sim ... noise --schematic``), against 7.39 dB before the rework. The schematic run
splits it term by term: TIA 36 %, mixer and baseband network 18 %, CS pair 18 %, loads 11 %, CG 4 %, and
the source 11 %. The baseband side now carries 4.8 of the noise factor of 8.8, against 1.4 before.
This was first put down to the complex feedback leaving the TIA input a low impedance at the image.
Single-change probes at tt, 1.0 GHz and the budget below show otherwise: removing R_C and its lead takes
only 0.4 dB off the noise, while the second-pole capacitor (1.7 dB) and the 260 ohm series resistor
(1.4 dB) carry most of the rise, together with the TIA's own first-stage loads. R_C of 3.27 kohm with
the new bank gave 9.10 dB, and 5.1 kohm with the old bank 9.13 dB, so J4 and the bank change below cost
about 0.7 dB together. The split by device group now works on the extracted core too, since the noise
bench maps each LNA device to its role from its nets.

Runs outside CI
---------------

These were run once with ``signoff sim`` or a block bench, and are kept here.

- Blocker at -5 dBm (F2): the desired output drops 1.69 dB, and the TIA input carries 60.8 mV of
  100 MHz blocker (function bench, tt, ``--at pblocker=-5``). At -8 dBm it is 0.54 dB and 44.5 mV, so
  the 1 dB point on transistors at tt lies between -8 and -5 dBm. Before Q3 shrank the second-pole
  capacitor the same run gave 0.56 dB and 23.7 mV at -5 dBm.
- Re(Zin) and S11 at 0.85 GHz over all 16 codes (F4, F5), tones bench. Re(Zin) rises at every step, by
  at most 0.9 ohm, but stays below 50 ohm at tt and ss, so the trim runs to code 15 (see Trim range).
  The bank switches see Vgs = vdd and Vds = 0 at every corner, and the MSB switch conducts 63.6 mS at tt
  (LNA block bench, first bank).

  ====  ==================  ==========  ==================  ==========
  code  Zin tt (ohm)        S11 tt      Zin ss (ohm)        S11 ss
  ====  ==================  ==========  ==================  ==========
  0     31.1 + j8.4         -11.9 dB    30.2 + j5.9         -11.8 dB
  4     34.5 + j9.3         -13.4 dB    33.7 + j6.2         -13.6 dB
  8     37.7 + j10.0        -14.9 dB    36.9 + j6.4         -15.5 dB
  12    40.6 + j10.7        -16.2 dB    39.8 + j6.5         -17.4 dB
  15    42.6 + j11.2        -16.9 dB    41.9 + j6.6         -18.9 dB
  ====  ==================  ==========  ==================  ==========

  Before the A and Q changes the same sweep crossed 50 ohm between codes 2 and 3 at tt (49.5 - j2.0 ohm
  and -33.9 dB at code 2) and between codes 4 and 5 at ss.
- CG current against the choke's DC resistance (F6): 5.864, 5.863 and 5.863 mA for 0, 10 and 20 ohm at
  tt, and within 0.02 % at ss and ff (LNA block bench).
- LO timing (F10): adjacent gates are never both above 0.9 V at ff, 1.0 GHz (10.3 ps gap), and each
  switch conducts 23.6 % of a period at ss, 0.7 GHz (LO driver block bench).
- CPU time (F9): one 500 ns tones run takes 125 CPU-s at tt and 123 CPU-s at ss with the stock ngspice
  45 that CI runs (the decks of a ``.ci/run`` run under ``/usr/bin/time``).
- Z_L at LO+100 MHz at ff, 0.7 GHz (V6), on the design before the baseband network rework. The tones
  bench read 7.1 ohm at -62 degrees, below R_SW, while the differential rejection (15.1 dB) was sound.
  The load was read on the p side alone, and the 50 ps sample grid of the tones deck (20 GHz) folds the
  56th LO harmonic (39.2 GHz) onto exactly 800 MHz. That harmonic is a multiple of 4 f_LO, so it is
  common mode: with the blocker removed the same run still carried 148 uV and 19.3 uA at 800 MHz on
  each side, in phase, against 27 nV of differential LNA output. No low multiple of 4 f_LO folds onto
  LO+100 MHz at 0.85, 0.9 or 1.0 GHz, which is why only 0.7 GHz disagreed, and the alias also split
  zin_blocker into 19.3 and 22.6 ohm. A second reading on a 20 ps grid (the deck with ``.tran 20p``)
  gave 16.6 ohm on the p side and 19.9 and 21.9 ohm for the two zin sides. The differential load
  (differential voltage over differential current) reads 19.9 ohm at -48 degrees on both grids, and
  the mixer block bench, with its own Norton drive at LO+100 MHz on a 10 ps grid, gives 18.9 ohm at
  -50 degrees for its whole stand-in load. The differential 19.9 ohm is the right reading: it cancels
  every common-mode product, and with it the N-path ratio at ff, 0.7 GHz is 17.9 dB against 15.1 dB of
  rejection, as eq. 9 requires (the single-ended reading gave 26.9 dB). ``tones::lna_load`` now reads
  the load differentially, and a tcltest case with a common-mode product at LO+100 MHz failed before
  that change. zin_blocker stays single-ended, as its row defines it, so at 0.7 GHz it still carries
  the alias (0.65 ohm high at ff). A 20 ps step in the tones deck would move the first folding
  harmonic of 4 f_LO at 0.7 GHz to the 144th.

Attempts on missed rows
-----------------------

Each attempt below was one change, run with ``signoff sim`` at the corners named, on the schematic.

Rejection (LNA output, LO+5 MHz over LO+100 MHz), at 1.0 GHz and code 8, tt / ss. The start was
12.76 / 10.12 dB.

- A1, kept: the fixed C1 went from 0.3 to 0.2 pF and the bank was halved (25 to 200 fF bits). The bank
  was oversized, so code 8 carried beta near 0.28, and the trim now settles mid-range. 13.42 / 10.57 dB.
- A2, undone: mixer switches W=120 to 180. Z_L at LO+100 MHz fell only 2.5 ohm at ss, the switch
  capacitance cut Z_L at LO+5 MHz, and power rose to 38.2 mW. 13.15 / 10.06 dB.
- A3, kept: PMOS loads from L=1 W=800 to L=0.5 W=400 and CS cascodes from W=100 to 50. The LNA output
  capacitance fell from 0.69 to 0.52 pF at code 0. 13.64 / 10.84 dB.
- With A1, A3 and the TIA change N1 below: 14.40 / 12.00 dB, and 15.61 dB at ff.

An LNA-only probe (its own output impedance and open-circuit voltage, combined with the N-path load from
the tones bench, within 0.4 dB of the tones bench) shows the limit at ss. With an ideal LNA output the
rejection at ss, 1.0 GHz would reach only about 16.7 dB, because the N-path load there is 230 ohm against
38 ohm, a ratio near 6. The LO drive and R_SW at 1.62 V set that.

Noise figure estimate, at tt, 0.85 GHz unless named. The start was 18.8 dB, with 93 % from the TIAs.

- N1, kept: TIA tail from 0.3 to 1.2 mA, two lvt pair devices a side (W=960 L=1 each), loads at L=1 and
  a lower gm/Id. Pair gm went from 1.7 to 7.7 mS and the op-amp input noise from 7.5 to 3.2 nV/sqrt(Hz).
  12.0 dB with 67 % from the TIAs; 11.4 dB at tt and 11.6 dB at ss at 1.0 GHz; 40 mW at tt.
- N2, undone: three pair devices a side and a 1.8 mA tail. 12.4 dB, because the pair's capacitance at the
  TIA input raised the noise gain.

With a noiseless TIA the LNA, mixer and the rest would still give about 8 dB at tt, so the row also
needs LNA gain.

The noise bench first counted the thermal noise of the series R that stands in for the N-path load.
That noise is already in the baseband run (switches, R_F, op-amps), so it was counted twice and added
about 0.4 dB. The stand-in resistor is noiseless now. After that and the TIA change Q3 below, the LNA
carries 52 to 57 % of the estimate, at 7.7 dB at tt and 8.2 dB at ff, 0.7 GHz. In these models the
channel noise of nfet_01v8 at 0.7 GHz is about twice 4kT gm at every length from 0.15 to 1 um, against
about 1.7 times for nfet_01v8_lvt and 0.9 times for pfet_01v8_lvt (a hand deck at tt), which is why the
CS pair leads.

- B1, kept under B2: CS from W=100 to 160 and the load current from 7 to 8 mA, so the CG keeps 6 mA and
  gm2 rises from 12.3 to 20.6 mS, aiming at gm2 Rs near 1 to cancel the CG noise. 7.66 dB at tt. The CG
  term fell by only 30 % while the CS term rose 1.6 times.
- B2, undone after a full run: the CS pair and its reference diode as nfet_01v8_lvt. 7.31 dB at tt and
  7.80 dB at ff, 0.7 GHz, with 43.5 mW at tt, and two of the six noise points met. But the -8 dBm blocker
  then compressed the desired output by 0.76, 1.00 and 1.20 dB at tt, ss and ff (0.54, 0.61 and 0.92 dB
  before), with 53 mV of blocker at the TIA input at ff. The compression point is the product's main
  figure, so the CS went back to nfet_01v8, at 7.16 to 8.24 dB over the six points.
- B3, undone: the PMOS load gates driven from the opposite pin through 3.6 pF, so the loads add signal
  current. 6.20 dB at tt and 6.54 dB at ff, but compression rose to 1.20 dB at tt (1.10 dB with a 1.8 pF
  coupling capacitor), because the loads turn the pin blocker into output current.

TIA differential loop margin at tt, on top of N1, which gave 13.6 degrees.

- P1, undone: C_F from 35 fF to 0.2, 0.5 and 1 pF. 13.2 to 11.8 degrees, with more lag in the I-Q loop.
- P2, undone: a lead capacitor across R_C, 3.6 to 16 pF. 27.9 to 44.3 degrees, but at 5 MHz it
  strengthens the I-Q feedback, so Z_L at LO+5 MHz falls to 96 ohm and rejection by 3 dB.
- P3, undone: R_C 2.8 kohm with a 7.2 pF lead. 48.4 degrees (53.1 at ss), with 2.1 dB less rejection.
- Q1, undone: the second-pole capacitor from 47 to 11 pF differential (MF 26 to 6) alone. 17.9 to 20.8
  degrees. The crossover follows the node capacitance (5.7 MHz at MF=26, 9.7 MHz at MF=6), so its phase
  barely moves, and Z_L at LO+5 MHz fell from 207 to 129 ohm.
- Q2, undone: a lead of 5.4 pF in series with 170 ohm across the 2.1 kohm R_C, to keep the zero above
  the IF. 39 to 41 degrees, 11.7 dB of rejection. The series R weakened the lead more than it spared
  the IF.
- Q3, kept: the 11 pF second-pole capacitor, a plain 3.6 pF lead across each R_C, and R_C raised to
  3.5 kohm to re-centre Z_L. 56.7, 65.1 and 48.6 degrees at tt, ss and ff. Rejection at 1.0 GHz fell
  from 14.4 to 13.1 dB at tt and from 12.0 to 10.5 dB at ss, and the -8 dBm blocker at the TIA input
  rose from 16 to 44.5 mV at tt. The noise estimate fell from 11.4 to 7.7 dB at tt, 1.0 GHz, because the
  smaller capacitance at the TIA input lowers the op-amp's noise gain at the IF (TIA share 67 to 21 %).

The margin and the rejection trade against each other here. The I-Q loop crosses where the complex
feedback susceptance A/R_C meets the node capacitance, so the margin is the phase of A/R_C there, and a
lead that raises it also adds conductance at the LO+5 MHz sideband. The frozen-LO bench does not show
the LNA's C_out, which cancels that susceptance with the LO running. We kept Q3, because the loop margin
is a binding row that it meets at every corner and it brings the noise estimate near its limit, while
rejection is missed either way.

Crossings
---------

``make crossings`` runs every block bench (LNA, LO driver, mixer, TIA) at ss with 1.62 V and -20 C
(high R and C), at ff with 1.62 V and 85 C (low R and C), and with the passives against the
transistors (ss with low R and C at 1.62 V and -20 C, ff with high R and C at 1.98 V and 85 C), logs in
``build/crossings``. It ran once on the final design. The tones (1.0 GHz), stability and function benches
of the front end ran at the last three with those corners added to a copy of the configuration
(``signoff sim``, extracted core), outside CI.

- LO driver: no overlap at any crossing, conduction at least 23.5 %, dead time 4 to 7 ps except
  15 ps at ff with 1.62 V.
- LNA: CM loop margin 74 to 77 degrees, settling 1.3 to 2.2 us, CG current 5.4 to 6.1 mA.
- TIA: open-loop gain at 5 MHz 17.4 dB at ff with 1.62 V (26 to 29 dB at the others). Its block
  bench's own loop-gain measure finds no unity crossing at the two ff crossings, where that fixture's
  loop gain is -6.3 and -0.1 dB at DC, so the bench gives no margin there. Listed in
  ``signoff/pending``.
- Front end:

  ==============================  =======  =========  ===========  ========  ===========
  crossing                        gain     rejection  zin_blocker  pm_tia    compression
  ==============================  =======  =========  ===========  ========  ===========
  ff, 1.62 V, 85 C, low R and C   24.2 dB  12.1 dB    23.0 ohm     56.2 deg  0.12 dB
  ss, 1.62 V, -20 C, low R and C  31.6 dB  12.8 dB    20.9 ohm     50.1 deg
  ff, 1.98 V, 85 C, high R and C  31.0 dB  14.4 dB    20.7 ohm     55.2 deg
  ==============================  =======  =========  ===========  ========  ===========

  Every block works at every crossing. The gain at ff with 1.62 V falls with the TIA's gain but stays
  12 dB above its row, and rejection is missed there as it is at the corners. These crossings are not
  rows of the configuration.
- After K12 the TIA and mixer block benches ran again at the four crossings (``make crossings``, those
  two benches). The TIA's open-loop gain at 5 MHz is 31.2, 19.4, 29.0 and 27.9 dB at ss cold, ff hot at
  1.62 V, ss with low R and C and ff with high R and C. Its own loop-gain measure still finds no unity
  crossing at ff hot with 1.62 V, and now finds one at ff with high R and C. The mixer block's load
  ratio Z_L(LO+5)/Z_L(LO+100) is 6.1, 6.1, 6.1 and 7.6. The front-end benches were not run at the
  crossings on K12.
- On the lighter LNA load (X4, X5, with the plate estimates) every block bench ran again at the four
  crossings (``make -k crossings``). The LNA's CG current is 4.6 to 5.2 mA and its CS current 1.66 to
  1.94 mA, with its common-mode loop settled in 1.2 to 1.5 us. The LO driver shows no overlap, at least
  23.4 % of conduction and 4.1 to 15.4 ps of dead time. The mixer block's load ratio is 6.1, 6.1, 6.1
  and 7.6. The TIA's gain at 5 MHz is 31.2, 19.4, 29.0 and 27.9 dB, and its block bench again finds no
  unity crossing of its own fixture's loop gain at ff hot with 1.62 V. The front end's stability bench
  gives the TIA loop 57.6 degrees there, and the front-end tones and stability benches at the three
  crossings that differ from the corners are in the table of R_C on the new load. Every block works at
  every crossing, and only the rejection row, already open, misses there.

Trim range
----------

After Q3 the N-path load at LO+5 MHz fell to about 130 ohm, Re(Zin) at 0.85 GHz stayed below 50 ohm at
every code, and the trim ran to code 15 at every corner. One attempt (T1, on the B2 state) raised the
fixed C1 from 0.2 to 0.3 pF and moved the crossing only to about code 13 at tt. The bank was then
re-sized on the joined design (J4), from eq. 12 and a map of Re(Zin) against C1 drawn at ss first.

- B4, map: the LNA with its CM loop and the board, a fixed C1 swept with the bank off, and the N-path
  replaced by 40 pF in series with R_L (a block deck outside the project, ngspice, 0.85 GHz). Re(Zin)
  rises with C1 at every corner, without a peak up to 0.8 pF.

  =======  ===========  ===========  ===========  ===========
  C1       ss, 130 ohm  ss, 170 ohm  ss, 220 ohm  tt, 170 ohm
  =======  ===========  ===========  ===========  ===========
  0.2 pF   29.9 ohm     33.7 ohm     38.2 ohm     34.8 ohm
  0.4 pF   38.0 ohm     44.5 ohm     52.2 ohm     45.6 ohm
  0.6 pF   45.5 ohm     54.6 ohm     65.7 ohm     55.9 ohm
  0.8 pF   52.4 ohm     64.2 ohm     78.9 ohm     65.6 ohm
  =======  ===========  ===========  ===========  ===========

  Eq. 12 with the measured gm1 (53.8 mS and 11.7 mS of body gm at ss), gm2 (12.8 mS), ro_CG (1.06
  kohm), Cgs of 0.29 pF and the itemised C_out of 0.52 pF predicts beta of 0.18 and 0.24 at 0.4 and
  0.6 pF, and a Re(Zin) that flattens at 40 to 44 ohm. The map rises through 50 ohm instead, so the
  hand model's C_out is too large for this load, and the bank was sized from simulation.
- B5, the joined design at codes 0 and 15 (tones bench, 0.85 GHz): 33.5 to 44.2 ohm at tt, 31.7 to
  42.0 ohm at ss and 36.3 to 47.3 ohm at ff, 0.7 ohm a code. No crossing. From the slope, 0.4 pF more
  fixed C1 was predicted to put the tt crossing at code 8.
- B6, undone: a fixed C1 of 0.6 pF. 49.4, 51.6 and 53.6 ohm at codes 4, 8 and 12 at tt, 48.6 ohm at
  code 8 at ss, and 51.2 ohm at code 0 at ff. The slope fell to 0.5 ohm a code against a spread of 6 ohm
  between ss and ff, so ff would trim to code 0.
- B7, kept: bits of 51 fF (unit squares of 6.96 um, 102 fF, 1, 2, 4 and 8 a side) over a fixed C1 of
  0.35 pF. Predicted crossings near code 7.5 at tt, 10 to 11 at ss and 3 at ff. Measured 38.9, 49.96
  and 57.1 ohm at codes 0, 8 and 15 at tt, 47.0 and 53.5 ohm at codes 8 and 15 at ss, and 42.1 ohm at
  code 0 at ff. At code 15, beta gm2 times the magnitude of Z_L is about 0.35 x 12.8 mS x 128 ohm = 0.57. The trim bench then
  chose codes 8, 11 and 6 at tt, ss and ff (``signoff sim ... trim``, 13.3, 10.5 and 12.9 minutes of
  wall time with four other runs on the machine), with S11 after trim of -15.6, -35.6 and -19.5 dB at
  tt, -17.8, -30.4 and -16.6 dB at ss and -15.9, -34.4 and -21.6 dB at ff, at 0.7, 0.85 and 1.0 GHz.
  More C1 loads the output, so rejection falls with the code (15.08 dB at code 0 and 13.67 dB at
  code 15 at tt, 0.85 GHz).
- B8, kept: after K12 the TIA's lower input impedance lowered Z_L at LO+5 MHz, and Re(Zin) at 0.85 GHz
  with it. The first clean-clone CI run of K12 trimmed to codes 12, 15 and 8 at tt, ss and ff, with ss
  crossing 50 ohm between codes 14 (49.89 ohm) and 15 (50.69 ohm), so trim_inside missed. The fixed C1
  went from 0.35 to 0.47 pF (a 15.2 um square in the schematic and the layout). From the slope of about
  0.9 ohm a code, 0.12 pF (2.4 codes of the bank) was predicted to move the crossings to about 9.5, 11.5
  and 5. The trim bench then chose codes 10, 12 and 5 (``signoff sim ... trim --corner tt,ss,ff``), with
  S11 after trim of -12.5, -21.2 and -27.2 dB at tt, -14.5, -29.6 and -20.7 dB at ss and -12.2, -19.8
  and -41.1 dB at ff, at 0.7, 0.85 and 1.0 GHz. Magic's DRC stayed at zero.

Baseband model
--------------

The model (``model/frontend_bb.sv``) follows Section 5 of the reference. Each tone offset gets Z_L from
eqs. 7 and 11, Z_IN from eq. 12 with the choke beside it, the LNA gain of eqs. 4 and 5 referred to the
pin, and the mixer of eq. 10. The gain A_TIA runs from the N-path node to the output. One odd
nonlinearity at the LNA output carries the compression, and one complex pole carries the baseband
roll-off. The model bench (``tcl/model_bench.tcl``) takes every parameter at the corner:

- LNA two-port (``bench/model_lna.sp``): two AC drives give the differential-mode admittances at LO+5,
  +100 and +195 MHz and the CG gate over the output, mapped onto gm1, ro_CG, gm2, ro_CS, C_in, C_out
  and beta (``model::two_port``).
- Mixer block (``bench/model_mixer.sp``): mixer, LO drivers and TIAs behind a Norton LNA with the
  measured output admittance. Z_NP is read differentially over the sensed current (V6), and A_TIA from
  the N-path node to the output. R_SW is 1/gds of a conducting switch at the operating point.
- Noise: the noise bench's two .noise runs with this Z_NP and conversion gain.
- Compression: three runs of ``bench/function.sp`` (no blocker, -20 dBm and -8 dBm), read in the same
  settled window (800 to 1000 ns, after the blocker's ramp, see Settled compression below).

Figures of ``signoff sim signoff/frontend.toml model`` at 0.85 GHz, LNA extracted:

=============================  ==========  ==========  ==========
figure                         tt          ss          ff
=============================  ==========  ==========  ==========
gm1 / gm2 (mS)                 58.7/10.1   60.4/9.6    55.5/9.8
C_in / C_out (pF)              0.67/1.07   0.69/1.15   0.64/0.97
beta                           0.256       0.261       0.252
R_SW (ohm)                     6.4         7.7         5.8
\|Z_NP\| at +5 / +100 MHz      127/18.1    129/19.2    137/18.9
model gain (dB)                32.52       33.68       30.16
transistor gain (dB)           32.25       33.11       30.08
gain_error_db                  0.27        0.58        0.08
drop at -20 / -8 dBm (dB)      0.018/0.24  0.133/0.33  0.030/0.25
bcp_dbm                        -2.06       -3.41       -2.17
oob_iip3_dbm                   18.3        16.3        18.4
=============================  ==========  ==========  ==========

The table is the state before the settled windows. The ss column comes from the same runs with the
fit and the model run again by hand, after the fit change below. Three clean-clone CI runs of the same model sources gave bcp -4.32, -2.43 and -4.12 dBm at ss (the
first two read 0.066 and 0.414 dB, then 0.061 and 0.266 dB at -20 and -8 dBm), -2.06, -2.01 and
-2.03 dBm at tt, and -2.32, -2.39 and -2.26 dBm at ff. model_agreement stayed within 0.57 to 0.58 dB
at ss. Each build extracts the core afresh, and the
capacitor lines of ``lna_merged.spice`` come out in another order, which moves the other figures of the
run in their fourth digit. The drop at ss moved far more than that, because the step-on of the blocker
and numerical noise under it were read as compression. Both are gone since the merged netlist is
written in a fixed order and the benches settle (Settled compression below). The last CI run is the
one in the README and the datasheet.

- ro_CG comes out negative (-1136 ohm at tt). The CG body effect adds to y11 but not to y12, and the
  paper's model has no gmb, so gm1 takes gmb/(1 - beta) and ro_CG the rest. Eqs. 4 and 12 depend on
  gm1 + 1/ro_CG and beta gm1 + 1/ro_CG only, so they stay exact.
- Eq. 10 prints pi/(2 sqrt 2) for the mixer. The sampler's 2 sqrt 2/pi put the model 1.55 dB under the
  transistors at tt (30.70 against 32.25 dB). The mixer block reads the ratio of the N-path voltage to
  the RF voltage, over Z_BBtot/Z_NP, as 1.046 at tt, 1.023 at ss and 1.053 at ff, nearer the printed
  factor (1.111), because R_SW is small and the RF node carries the staircase of the baseband voltages.
  The model keeps eq. 10 as printed, which reads 0.3 to 0.6 dB high.
- The first transistor drops came from the before and after windows of one function run, as in the
  function bench. At ss a -20 dBm blocker then read 0.129 dB. A run without blocker, read in the same
  window, gave 0.133 dB for I but 0.058 dB for Q. The blocker's switch-on rings the complex baseband
  pole (1.7 - 6.5j MHz at ss) close to the IF, and the 500 to 700 ns window reads the I output 1.9 dB
  high. A raised-cosine ramp of the blocker over 300 ns read 0.06 and 0.08 dB at -20 dBm, and 0.19 and
  0.48 dB at -8 dBm for I and Q (400 to 600 ns), so the drop at ss keeps moving after the blocker
  arrives. The bench then kept the step and the 700 to 900 ns window, so that it read what the
  function bench read. Both benches now ramp the blocker in and read a settled window (Settled
  compression).
- A fit of k3 and k5 through both levels at ss gave k5 = +13.5/V^4, whose curve turns back up at
  -10 dBm after a 0.66 dB dip, and the model run stopped with no 1 dB point. A compressing stage does
  not turn back up, so a positive k5 now leaves k3 alone, fitted at -8 dBm, and the -20 dBm point stays
  as a residual (0.015 dB fitted against 0.018 dB measured at tt, 0.021 against 0.133 dB at ss). All
  three corners took this branch.
- The planted fault ``tests/faults/q_feedback_crossed.patch`` crosses the Q feedback pair at the top
  level. The model's mixer block wires its own cells, so the model keeps 32.52 dB while the transistors
  read 35.24 and 36.05 dB (I and Q) at tt, and gain_error_db reads 3.53 dB (``signoff sim`` on a
  patched copy). The noise estimate of that copy falls to 7.56 dB. Its conversion gain is about 3 dB
  higher, so the baseband's noise is referred to the input through more gain (see the budget below).
- Icarus Verilog 13 took some workarounds. It has no unpacked structs, no queues in classes and no
  output arguments on functions, so a complex number is kept as the bit patterns of two reals
  (``model/measure.sv``). It reads ``"\r"`` as a plain ``r``, which ate the first letter of ``ro_CG``
  when a line was trimmed, so the parameter reader compares character codes. Arrays inside an automatic
  function kept their values between calls and gave a false "repeated name", so the reader clears them.
  A function call costs about ten times an inline expression, so the per-sample path is plain real
  arithmetic (67 s down to 6 s for one run of the measurement top).
- One model bench run takes about 9 minutes of wall time at tt: 3 minutes for the mixer block and 8 for
  the three function runs side by side, then 10 s of Icarus.

Baseband offset
---------------

The untrimmed offset sigma over the eight samples at tt, 0.85 GHz rose from 4.4 mV on the first cut to
10.4 mV after the rework. The cause was found with the tones bench's mismatch runs (``signoff sim
signoff/frontend.toml tones --corner tt --at flo=0.85e9 --samples 8``) and with the same decks rerun in
ngspice with one block's mismatch switched off (``.param MC_MM_SWITCH=0`` inside that subcircuit, which
leaves every other draw as it was), on the design before K1.

==================================  ===============================================  =======  =======
run                                 offset_mv of samples 1 to 8                      sigma I  sigma Q
==================================  ===============================================  =======  =======
LNA extracted (as in CI)            -15.1 -3.0 -5.8 3.5 4.7 13.9 -2.7 -17.7           10.40    9.44
every block schematic               -4.9 -11.7 10.2 -3.0 3.4 -7.6 -9.8 -1.6            7.21     7.87
LNA mismatch off                    -15.1 -3.0 -5.8 3.5 4.7 13.9 -2.7 -17.7           10.41    9.42
TIA mismatch alone                  -14.8 -2.3 -6.2 3.1 5.3 14.3 -1.3 -16.9           10.34    9.20
==================================  ===============================================  =======  =======

The TIAs alone reproduce the row. A 1 mV source in series with one TIA's input (nominal run) gives
9.7 mV at its own output and 7.7 mV at the other TIA's output, 12.4 mV in magnitude, against 8.8 mV on
the first cut. The N-path nodes are not open at DC: the switches and the LNA output behind C_AC show
about 267 ohm differential, so R_C couples a few percent of each TIA's output into the other's input,
and that coupled I-Q loop sets the DC gain. Moving R_C to the N-path nodes weakened the coupling (1.13
times more offset), the TIA rework lowered the op-amp's DC gain (1.25 times) and raised its input offset
from 0.59 to 0.65 mV sigma (1.10 times, 300 copies of the op-amp alone). That predicts 8.0 mV against
5.1 mV. The rest is the draw: 10.4 mV sits at the 90th percentile of an eight-sample sigma of an
8.0 mV population, and the schematic run with other draws gives 7.2 mV.

The merged extracted netlist gives each group of fingers one instance with M fingers, and the kit's
mismatch scales with the instance's own w, l and mult, not with M. So each merged LNA device draws the
sigma of a single finger: 7.1 times the whole device's for the CG pair (M=50), 6.3 for the loads, 4.5
for the CS pair, 3.2 for the cascodes (a deck of 40 diodes per variant: 3.34 mV for w=5 M=50 against
0.62 mV for W=250 nf=50). The LNA's output DC imbalance then reads 79 mV sigma against 19 mV on the
schematic, but C_AC blocks it, and switching the LNA's mismatch off moves no sample by more than
0.05 mV. The offset and I/Q rows are therefore right, and the RF rows of the mismatch run (gain over
samples, Re(Zin)) saw a wider LNA spread than the drawn fingers would have. The merge now writes
``mult`` beside ``M`` (Merged netlist below), and the LNA's devices draw the sigma of their whole area.

Noise and rejection budget
--------------------------

Both missed rows were worked on one budget before any circuit change, at tt and ff, 1.0 GHz, with ss
added for the rejection, where it is worst. The figures come from these runs, each ``signoff sim
signoff/frontend.toml`` once, the LNA extracted unless named:

- the noise bench at tt and ff, 1.0 GHz, on the extracted core and with ``--schematic``;
- the tones bench at tt, ss and ff, 1.0 GHz, for Z_NP at LO+5 and LO+100 MHz and the rejection;
- the model bench's LNA two-port and mixer block runs alone at tt, ss and ff, 1.0 GHz, for gm1, gm2,
  ro_CG, ro_CS, beta, C_out and R_SW (a throwaway configuration that calls the same procedures).

Noise
~~~~~

We refer every source to the LNA output as a noise current in parallel with Z_L, and compare it with
the current that the source makes there, G v_s with G = (gm1 + gm2)/(1 + gm1 Rs). Eq. 20 then reduces
to

    F = 1 + [gamma gm1 (1 - gm2 Rs)^2 + gamma gm2 (1 + gm1 Rs)^2 + gamma_p gm_p (1 + gm1 Rs)^2 + i_bb^2/4kT (1 + gm1 Rs)^2] / (Rs (gm1 + gm2)^2)

where i_bb is the baseband's noise (switches, series resistor, R_C, op-amp, R_F) referred to the LNA
output through the conversion gain, as the noise bench refers it. The LNA terms depend only on the
transconductances. With gm1 = 58.7 mS and gm2 = 10.0 mS at tt (55.5 and 9.7 mS at ff) and gamma = 2,
eq. 20 gives 0.12 for the CG and 1.32 for the CS (0.14 and 1.30 at ff), against 0.25 and 1.55 from the
bench. The baseband terms come from the noise bench's baseband run, split by device.

==========================  =========  =========  =========  =========  ==========  ==========
term (noise factor)         tt sch     tt ext     ff sch     ff ext     for 7 dB    for 6.5 dB
==========================  =========  =========  =========  =========  ==========  ==========
source                      1          1          1          1          1           1
source and choke at 3-7 LO  0.09       0.08       0.09       0.08
CG pair                     0.25       0.22       0.29
CS pair                     1.55       1.55       1.64
cascodes                    0.02       0.02       0.01
PMOS loads                  0.94       0.94       0.98
LNA, sum                    2.77       2.74       2.93       2.90       (held)      (held)
series resistor (260 ohm)   1.95       2.42       1.61       1.94
R_C                         0.13       0.17       0.16       0.19
switches                    0.00       0.01       0.00       0.00
TIA input pair              1.47       1.83       1.57       1.90
TIA first-stage loads       2.16       2.69       2.42       2.92
TIA second stage            0.35       0.44       0.51       0.62
R_F                         0.11       0.14       0.13       0.16
baseband, sum               6.22       7.74       6.45       7.79       1.2         0.65
total F                     10.08      11.56      10.48      11.77      5.01        4.47
noise figure                10.03 dB   10.63 dB   10.20 dB   10.71 dB   7.0 dB      6.5 dB
==========================  =========  =========  =========  =========  ==========  ==========

The shares today, on the extracted core at tt: LNA 24 %, series resistor 21 %, TIA loads 23 %, TIA
pair 16 %, TIA second stage 4 %, source 9 %. The extracted core costs 0.6 dB against the schematic,
almost all of it in the baseband terms, since its wiring lowers the N-path load at LO+5 MHz (109 against
120 ohm of real part) and with it the gain ahead of the baseband. The switches' own noise and the
harmonic shunt (the LNA's noise at 3, 5 and 7 times the LO, inside the LNA rows) are small.

The second-pole capacitor is no noise source, but it multiplies two of them. The TIA's loop gain at
5 MHz is only about 25, so its input is no virtual ground (R_F/(1 + A), about 640 ohm). At 5 MHz the
10.8 pF capacitor there takes part of the signal current that R2 delivers, and C_NP (66 pF a side,
482 ohm) takes part of it before R2. Both raise the op-amp's noise gain by the same admittance. The
probe that removed the capacitor took 1.7 dB off (10.63 to 8.89 dB, design review W6).

With the LNA as it is (2.74 to 2.90 of F), 7 dB needs the baseband at 1.2 and 6.5 dB needs it at 0.65,
a sixth and a twelfth of today's 7.7. Every baseband term must fall by that factor, and the largest
three each exceed the whole allowance alone:

- The op-amp input pair (1.83) falls as 1/gm of the pair times the square of the admittance it sees.
  Within the 7.8 mW left under the 50 mW row, the pair's current can rise 2.8 times at most, and the
  larger pair adds input capacitance, so the term stays near 1.
- The first-stage loads (2.69) fall with their transconductance, which also sets the stage gain.
- The series resistor (2.42) falls with its value, but it and the second-pole capacitor set the blocker
  at the TIA pair, and the model's compression point may fall only to -6 dBm at the worst corner.
- All of the op-amp terms scale with the admittance of C_NP at 5 MHz, and C_NP sets Z_L at LO+100 MHz
  and so the rejection row.

So the noise row cannot reach 7 dB on this architecture within the power row while rejection and the
main figure hold. The levers that the budget points to are the second-pole capacitor (spending
compression margin), the TIA's gain at 5 MHz (less of the signal current lost to C_NP and the
capacitor), and quieter first-stage loads. The attempts below show that the second of these costs
rejection and that the third costs gain.

Rejection
~~~~~~~~~

Eq. 9 gives the rejection as the ratio of \|Z_L || R_fb\| at LO+5 and LO+100 MHz, where Z_L is Z_NP in
parallel with C_out and ro_CS, and R_fb = (1 + gm1 Rs)/(beta gm1 (1 - gm2 Rs)) as in eq. 16.

==========================  =================  =================  =================
1.0 GHz                     tt                 ss                 ff
==========================  =================  =================  =================
Z_NP at LO+5 MHz            121 ohm, -26 deg   141 ohm, -5 deg    150 ohm, -23 deg
Z_NP at LO+100 MHz          19.0 ohm, -48 deg  19.5 ohm, -40 deg  18.6 ohm, -56 deg
N-path ratio                16.1 dB            17.2 dB            18.1 dB
C_out                       1.06 pF            1.15 pF            0.97 pF
ro_CS                       784 ohm            754 ohm            821 ohm
R_OLNA (eq. 16)             323 ohm            308 ohm            328 ohm
R_fb                        525 ohm            490 ohm            527 ohm
\|Z_L || R_fb\| +5 / +100   68 / 16.6 ohm      76 / 16.9 ohm      79 / 16.4 ohm
rejection, eq. 9            12.2 dB            13.1 dB            13.6 dB
rejection, tones bench      13.7 dB            12.8 dB            14.1 dB
==========================  =================  =================  =================

C_out is -j149 ohm at LO+5 MHz, so it halves \|Z_L\| when Z_NP is real or capacitive, and it takes
4 dB off the N-path ratio. At ss, with \|Z_NP\| held at 141 ohm, eq. 9 gives 13.1, 14.5, 15.3 and 16.2 dB
for Z_NP leaning -5, +20, +30 and +40 degrees, because an inductive Z_NP cancels C_out. Making R_fb
infinite (gm2 Rs = 1) gives 14.0 dB, and halving C_out 14.4 dB. The 15 dB row therefore needs Z_NP to
lean about +30 degrees at LO+5 MHz at ss, 1.0 GHz. The lean comes from the complex feedback, and
the I-Q loop margin bounds it (the R_C tables above), so the TIA's gain at 5 MHz and the loop margin
are part of this budget. A lean that suits 1.0 GHz leans too far at 0.7 GHz, where C_out's susceptance
is 30 % smaller (M12).

Blocker at the TIA input
~~~~~~~~~~~~~~~~~~~~~~~~

The function bench at -8 dBm in the last CI run read 11.9, 8.8 and 15.9 mV at the TIA input at tt, ss
and ff, with compression of 0.24, 0.39 and 0.24 dB, and the model put the 1 dB point at -2.0, -4.1 and
-2.3 dBm. With the cubic fit of the model bench, a compression point of -6 dBm corresponds to a drop
of 0.62 dB at -8 dBm, which is the compression margin that the noise may spend.

Attempts on this budget
~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was predicted from the tables above before its run. Every run is ``signoff sim`` once on a
copy of the project: the noise bench at tt, 1.0 GHz (extracted core), the tones bench at ss, 1.0 GHz,
the stability bench at tt, ss and ff, and where named the function bench at ss (0.85 GHz), the power-up
and tia_gain benches, or the model bench at ss. The start is 10.63 dB of noise, 12.80 dB of rejection
and 50.8 degrees of pm_tia (ff).

- K1, kept: the second-pole capacitor from 10.8 to 5.4 pF. Predicted from the W6 probe about half of
  its 1.7 dB, rejection unchanged, compression at ss from 0.4 to about 0.55 dB, and more loop margin,
  since the second pole lags the I-Q loop (J2). Measured 9.67 dB, 12.64 dB, pm_tia 56.0 degrees (ff),
  and 0.57 dB of compression at ss with 14.3 mV of blocker at the TIA input.
- K2, undone for K10: K1 with R_C from 5.1 to 4.3 kohm, spending the margin. Predicted +0.3 dB of
  rejection and -8 degrees from J4's trend. Measured 12.96 dB, 47.1 degrees (ff) and 9.51 dB. The model
  bench at ss put the 1 dB point at -2.5 dBm (0.27 dB at -8 dBm).
- K3, undone: K1 with the TIA's first-stage loads and its second stage at half width, so that the loads
  (a third of the baseband noise) make less noise. Predicted -0.35 dB. Measured +1.05 dB (10.72 dB).
  The second stage lost gain with its width, the conversion gain fell from 14.0 to 10.95, and the
  higher TIA input impedance left C_NP more of the signal current. The TIA's gain at 5 MHz is a lever
  in its own right, and it goes the other way.
- K5, undone: K1 with the second stage 1.5 times wider (245 to 370 uA a side) and R_C 1.5 times higher
  (7.6 kohm) to hold A/R_C. Predicted -0.9 dB, since the path into the TIA (R2 and the TIA input,
  1.11 mS) grows to about 1.45 mS against C_NP's 2.07 mS at 5 MHz, and -0.6 dB of rejection, since the
  in-band load falls with the TIA input impedance. Measured 8.99 dB, 12.53 dB, Z_NP(LO+5) 98 ohm against
  131. The TIA output common mode sat 110 mV below vcmbb at ss, because the output stage's PMOS loads
  could not carry the extra current, and tia_start_high read 106 to 157 mV.
- K6, undone: the second stage twice as wide, R_C 10.2 kohm. Predicted another -0.5 dB. Measured
  10.66 dB, Z_NP(LO+5) 87 ohm at -35 degrees, and the stability bench found no loop gain above 1 at
  tt. Not examined further.
- K7, undone: K5 with R_C 6.0 kohm. 8.97 dB, 12.87 dB, 48.1 degrees (ss), with K5's fault of the
  output common mode.
- K8, undone: K7 with the output-stage loads 1.5 times wider (W=60 to 90), which put the common mode
  back (tia_start_high 43 mV). 8.22 dB, but 11.79 dB of rejection and 40.4 degrees at ss: with its
  common mode right the TIA has more gain, the in-band load fell to 105 ohm, and R_C was too strong.
- K9, undone: K8 with R_C 7.0 and 7.6 kohm. 42.6 and 43.5 degrees at ss, 8.42 dB and 11.47 dB
  (7.6 kohm). The margin at ss rises slowly with R_C at this gain.
- K11, undone: K8 with the lead across R_C from 3.6 to 4.8 pF. Predicted more margin. Measured 15.2
  degrees at ss and 11.21 dB, so a larger lead at this gain lags the loop further.
- K10, undone for K12: K1 with the second stage and its loads 1.25 times wider (310 uA a side), R_C
  5.7 kohm. 8.73 dB, 12.18 dB, 53.0 degrees (ss), tia_start_high 33 mV, powerup_settle 1.46 us,
  tia_flat_gain -12.4 degrees at ss.
- K12, kept: K10 with R_C 5.0 kohm. Predicted +0.3 dB of rejection and -8 degrees from K2. Measured
  8.56 dB, 12.39 dB and 48.9 degrees (ss).

Rejection and noise trade through the TIA's input impedance at 5 MHz. A lower one delivers more of the
signal current into the TIA rather than C_NP, which lowers the noise, but it also lowers Z_NP at LO+5
MHz, and with it the in-band side of the rejection ratio, while Z_NP at LO+100 MHz stays at the floor
of R_SW, the dead time and C_NP. K12 gives 2.1 dB of noise for 0.4 dB of rejection at ss against the
start. The rejection bound of the table (a lean of about +30 degrees at ss) is not reached by any
state that holds the loop margin.

K12 with the 0.47 pF fixed C1 of B8, in the clean-clone CI run (LNA extracted):

======  ===  =========  ==========  ===========  ========  ==============  ============  =======
corner  LO   noise      rejection   Z_NP(LO+5)   pm_tia    blocker at TIA  compression   bcp
======  ===  =========  ==========  ===========  ========  ==============  ============  =======
tt      0.7  8.41 dB    13.40 dB    114 ohm
tt      1.0  8.69 dB    13.23 dB    108 ohm      53.0 deg  18.5 mV         0.29 dB       -2.8 dBm
ss      0.7  8.33 dB    12.75 dB    110 ohm
ss      1.0  8.17 dB    12.23 dB    114 ohm      48.9 deg  14.3 mV         0.39 dB       -4.0 dBm
ff      0.7  8.93 dB    13.78 dB    133 ohm
ff      1.0  8.85 dB    13.84 dB    136 ohm      53.8 deg  23.8 mV         0.32 dB       -3.3 dBm
======  ===  =========  ==========  ===========  ========  ==============  ============  =======

The blocker and compression columns come from the function bench at 0.85 GHz and the compression
point from the model. The model's worst compression point (-4.0 dBm at ss) stays above the -6 dBm
that the noise may spend, so more of the second-pole capacitor could go, but the series resistor and
the TIA loads would still hold the noise above 7 dB. The larger fixed C1 took 0.15 dB off the rejection
at ss, 1.0 GHz (12.39 to 12.23 dB) and added 0.1 dB of noise at tt.

Estimated plates and the baseline
---------------------------------

The mixer and the TIAs are simulated as schematics, and the kit's MIM model has no plate-to-substrate
term, so the bottom plates of their capacitors were in no figure (design review X6). ``spice/plates.spice``
now puts each array's met3 plate on the node where it sits, from the nominal ngspice extraction style
of the kit's Magic tech file (12.37 aF/um2 over the field and 40.99 aF/um of edge), for arrays of
30 um units at 0.84 um spacing with a 0.14 um surround. The file is included by the front end and by
the model's mixer run.

=====================================  ===============  ====================
capacitor                              plate node       estimate a side
=====================================  ===============  ====================
C_AC, 2 x 11 units                     switch side      289 fF, plus 6 fF of wire
C_NP, 2 x 9 units                      bb_in, bb_qn     237 fF
second pole, 1 x 3 units               tin, tqn         44 fF
leads across R_C, 1 x 2 units          N-path nodes     30 fF each
TIA C_F (4 um) and Miller (10 um)      input, x1        0.9 and 3 fF
LNA pins to the C_AC top plates        mixp, mixn       14 fF (150 um of met3)
=====================================  ===============  ====================

So about 309 fF a side now loads the LNA output through C_AC, against the 270 fF of the review's
probe. The C_NP plates sit on one node of each pair, which the differential N-path does not see at
5 MHz (237 fF against 33 pF).

The baseline for this work is main with the plates, the LNA extracted and the other blocks as
schematics, one ``signoff sim signoff/frontend.toml`` run each of the tones and noise benches at tt,
ss and ff, 0.7 and 1.0 GHz, and of the trim bench at tt and ss. The last CI run before the plates is
given for comparison.

======  ====  ============  ============  =============  ==============  =========  =============
corner  LO    rejection     noise         zl5 (ohm)      Re(Zin) code 8  gain       CI before
======  ====  ============  ============  =============  ==============  =========  =============
tt      0.7   13.11 dB      8.61 dB       109, -4 deg    43.1 ohm        32.79 dB   13.40 / 8.41
tt      1.0   12.72 dB      9.14 dB       98, -23 deg    42.8 ohm        32.04 dB   13.23 / 8.69
ss      0.7   12.54 dB      8.53 dB       106, -6 deg    42.5 ohm        33.48 dB   12.75 / 8.33
ss      1.0   11.80 dB      8.62 dB       107, -10 deg   39.7 ohm        32.77 dB   12.23 / 8.17
ff      0.7   13.38 dB      9.23 dB       124, -8 deg    46.7 ohm        30.91 dB   13.78 / 8.93
ff      1.0   13.10 dB      9.43 dB       118, -17 deg   46.1 ohm        30.14 dB   13.84 / 8.85
======  ====  ============  ============  =============  ==============  =========  =============

The plates cost 0.4 to 0.7 dB of rejection and 0.3 to 0.6 dB of noise, as the review's probe said
(0.4 dB and 0.43 dB at tt, 1.0 GHz for 270 fF). They also lower Re(Zin): the trim search now ends at
code 13 at tt and at code 15 at ss (48.9 ohm at code 15, 0.73 ohm a code), so the trimmed-code row
misses on the baseline, and S11 after trim still reads -14.6 to -33.4 dB. \|Zin\| at LO+100 MHz stays at
20.4 to 21.3 ohm, and the stability bench reads pm_tia 53.2, 49.1 and 53.8 degrees at tt, ss
and ff (48.9 degrees at ss in the last CI run).

Noise split on the baseline
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench's shares on the baseline, at tt, 1.0 GHz and at ff, 0.7 GHz (the worst point of the
last CI run), as parts of the noise factor. The baseband groups are split further by device from the
bench's baseband .noise listing: the mixer's share is divided among the series resistors, R_C and the
switches, and the TIA's share among its devices, each in proportion to their output noise at 5 MHz.

==========================  =============  =============  ==========  ==========
term (noise factor)         tt, 1.0 GHz    ff, 0.7 GHz    for 7 dB    for 6.5 dB
==========================  =============  =============  ==========  ==========
source                      1              1              1           1
source and choke, 3-7 LO    0.09           0.15
CG pair                     0.22           0.50
CS pair                     1.55           1.80
PMOS loads                  0.94           1.03
cascodes and the rest       0.04           0.03
LNA, sum                    2.76           3.36           (held)      (held)
series resistor (260 ohm)   1.34           0.95
R_C                         0.32           0.28
switches                    0.03           0.02
TIA input pair              0.85           0.80
TIA first-stage loads       1.03           0.99
TIA second stage            0.43           0.47
R_F                         0.21           0.20
TIA common-mode loop        0.14           0.16
baseband, sum               4.35           3.88           1.17        0.63
total F                     8.19           8.38           5.01        4.47
noise figure                9.14 dB        9.23 dB        7.0 dB      6.5 dB
==========================  =============  =============  ==========  ==========

The allowance columns hold the LNA and source terms of tt, 1.0 GHz. At ff, 0.7 GHz the LNA and
source alone come to 4.50, so 7 dB there leaves the baseband 0.51 and 6.5 dB leaves it nothing: the
LNA's own terms must fall as well, which is what the CS/CG split (X5) does. The baseband's part is
4.35 at tt, 1.0 GHz, against the 7.7 that the earlier out-of-reach reason used (design review X1). It
is 3.7 times the allowance for 7 dB, and no single term is larger than the allowance by more than 1.2
times, so the row is not shown out of reach by this split. The levers, in the order of the design
review, are C_out and gm2 (they raise the gain ahead of every baseband term and lower the CS's own
term), then the TIA's first-stage loads and its pair.

LNA output load
---------------

The two changes below act on the LNA's own output load, which sets both the rejection (eq. 9) and the
referral of the baseband noise. The first takes capacitance off the output by scaling the C1-C2 path
down at the same beta, and the second moves current from the CG to the CS at the same power, so that
R_fb of eq. 16 grows and the CG's noise is cancelled further. Every figure names its run. "Extracted"
means the LNA from ``make core`` (merged fingers), with the other blocks as schematics and the plate and
wire estimates of the mixer and TIAs. The baseline is the plates commit with the extracted LNA (tones,
noise and trim runs of that commit, one ``signoff sim`` each).

C_out by device
~~~~~~~~~~~~~~~

C_out was itemised at tt, 1.0 GHz, code 8, with an LNA-only probe deck outside the project: bias, lna
and lna_cmfb, the board's 50 ohm source and 12 nH chokes (Q 15) on the inputs, and the outputs driven
differentially through 1 F so that the common-mode loop keeps its operating point. C_out is
Im(Y_out)/omega of one side. The current of the C1-C2 path was sensed with a 0 V source in series with
the fixed C1 and the bit 3 columns. The off bits were taken out one group at a time by moving their
output plates to ground, and the same with every bank column and C1 gives the devices' line. The drain
terms are the operating-point capacitances that ngspice prints for each BSIM4 device (junction capbd,
overlap cgdo and intrinsic cdd). The mixer side comes from the plate estimates and from the operating
point of one off switch (W=150, drain and source at 0.5 V).

======================================================  ==============  ==============
part (one side, tt, 1.0 GHz, code 8)                    schematic (fF)  extracted (fF)
======================================================  ==============  ==============
C1-C2 path: fixed C1 0.47 pF and bit 3 (0.41 pF) into   629             646
C2 and the CG gate (sensed)
off bank bits 0 to 2 (removed)                          29              25
CG feedback through the source and chokes (remainder)   -286            -277
PMOS load M3P drain (capbd 96, cgdo 8, cdd 3)           107
CG M1P drain (capbd 70, cgdo 62)                        131
cascode M4P drain (capbd 14, cgdo 12)                   26
CM sense resistor and remainder                         21
devices, sum (bank and C1 to ground)                    285             495
  of which extracted capacitors at outp                                 210 of 252
LNA, total                                              657             889
C_AC bottom plate and its wire to the switches          295             295
LNA-to-mixer wire                                       14              14
four switches, overlap and RF-side junction (4 x 77)    308             308
side total                                              1274            1506
======================================================  ==============  ==============

The CG's own gate (cgg 342 fF) sits on gcp and is part of the C1-C2 line. By hand, that line is
C1 (1 - beta) = 0.878 pF x 0.694 = 609 fF, against 629 fF sensed. The 252 fF of extracted capacitors
at outp (55.9 fF wiring and 196.4 fF inside the device cells, ``make core``) are 78 fF to the bank's
inner nodes, 38.5 fF to rfp, 33 fF to gcp, 29.5 fF to vss, 25.8 fF to srcp, 20.3 fF to pload and
26 fF to other nets. Only 210 fF of them show at the output, since the ones to rfp and gcp move with
it.

The negative line needs a word. The CG's feedback current beta gm1 v_out flows through the input
network, whose source impedance with the choke is -34 - j22 ohm seen from the pin at 1.0 GHz, and
it comes back at the output with a phase lead that cancels about 280 fF. It follows the choke, so the
apparent C_out of the LNA is strongly frequency dependent: 562, 703, 893 and 948 fF at 0.705, 0.8,
1.005 and 1.1 GHz (extracted, tt). Eq. 9 below therefore takes the LNA's output admittance from the
probe at each sideband rather than one capacitance.

The C1-C2 path is 96 % of the LNA's net C_out and about half of the side total, so halving it at
the same beta was predicted to take about 315 fF off a side (half of 629 fF), with the off bits'
share falling in proportion.

Scaling the C1-C2 path (X4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fixed C1, the bank unit and C2 were scaled down together, and C2 was then set on the probe so
that beta at code 8 stays where it was (0.306 on the schematic, 0.302 extracted). C2 must shrink
by a little more than half, because the CG gate and the wiring on gcp do not scale.

=====================  ========================  ========================
part                   before                    X4
=====================  ========================  ========================
C2                     30 um square, 1.82 pF     20.5 um square, 0.86 pF
fixed C1               15.2 um, 0.47 pF          10.65 um, 0.24 pF
bank unit              6.96 um, 102 fF           4.86 um, 51 fF
bits (series pairs)    51 to 408 fF              25 to 204 fF
bank switches (W)      3, 6, 12, 25              2, 3, 6, 12.5
beta at code 8         0.306 / 0.302             0.309 / 0.302
=====================  ========================  ========================

The bit 0 switch is W=2 and not 1.5, because the 0.7 um source and drain straps of a 1.5 um finger
come within 0.1 um of each other (met2.2 in Magic, eight errors on the first draw).

Predicted from the probe: the LNA's C_out falls by about 315 fF (half of the sensed C1 path) plus
about 15 fF of off bits. Measured on the probe: 657 to 334 fF on the schematic (-323 fF) and 889 to
535 fF extracted (-354 fF), at tt, 1.0 GHz. ``make core`` gives 55.0 and 59.7 fF of wiring and 148.6
fF of own capacitance on outp and outn (196.4 fF before), 44.5 and 118.5 fF on gcp (46.4 and 210.7
fF before), with zero Magic DRC errors and an LVS match.

For eq. 9 we take Z_NP at LO+5 and LO+100 MHz from the baseline tones runs, put it in parallel with
the LNA's output admittance from the probe at the same two frequencies, and add the change of the
ratio to the baseline figure. On the baseline itself this reproduces the tones bench within 0.14 dB
at 0.7 GHz and within 0.8 dB at 1.0 GHz. The noise prediction scales the baseband's share of the
noise factor by the square of the ratio of \|Z_L\| at LO+5 MHz, and leaves the LNA's own terms as
they are.

=========  ============  ============  ==============  =============
point      baseline      predicted     measured        change
=========  ============  ============  ==============  =============
ss, 1.0    11.80 dB      12.17 dB      12.36 dB        +0.56 dB
tt, 1.0    12.72 dB      13.16 dB      13.30 dB        +0.57 dB
=========  ============  ============  ==============  =============

Rejection from ``signoff sim signoff/frontend.toml tones --corner ss --at flo=1e9 --samples 0`` and
the same at tt, extracted. \|Zin\| at LO+100 MHz read 22.4 and 22.2 ohm (20.8 and 20.5 ohm on the
baseline), Re(Zin) at code 8 and 1.0 GHz rose from 39.7 to 48.4 ohm at ss and from 42.8 to 51.5 ohm
at tt, and the in-band load Z_NP at LO+5 MHz from 107.5 to 112.4 ohm at ss. The noise of X4 alone
was not run; its prediction is 8.77 dB at tt, 1.0 GHz (9.14 dB on the baseline) and 9.12 dB at ff,
0.7 GHz (9.23 dB). At 0.7 GHz eq. 9 predicts nothing from X4, because the apparent C_out there is
small already (562 fF before and 215 fF after, extracted at tt), so the ratio barely moves.
The trim was not run on X4 alone, since X5 moves the crossing again.

Moving current to the CS (X5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CS is widened on the same mirror (MB4 W=6.25), so its current rises with its width, and
lna_cmfb takes the difference off the CG, since it holds the output common mode against a fixed
PMOS load current. gm1 and gm2 below are the effective transconductances that eqs. 12 and 16 use:
the probe drives the inputs differentially from the 50 ohm source and holds the outputs at AC
ground, gm2 is the current into the cascode drain over the opposite pin's voltage (so it includes
the coupling capacitor's divider at the CS gate), and gm1 is the rest of the output current over
the pin voltage. The operating-point gm of each device is given beside them (schematic, 1.0 GHz,
code 8).

=================  ======  =========  =========  =========  ===========  ==========
CS / cascode W     corner  I_CS (mA)  I_CG (mA)  gm1 (mS)   gm2 (mS)     Vds of CS
=================  ======  =========  =========  =========  ===========  ==========
100 / 50 (before)  tt      1.10       5.90       52.1       10.7 (12.8)  0.24 V
100 / 50           ss      0.99       5.48       54.0       10.4 (12.8)  0.18 V
100 / 50           ff      1.15       6.08       50.0       10.5 (12.5)  0.31 V
170 / 50           tt      1.80       5.19       49.3       15.3 (20.8)  0.20 V
170 / 50           ss      1.60       4.87       51.2       13.9 (20.1)  0.14 V
170 / 100          tt      1.88       5.11       48.9       17.2 (22.0)  0.26 V
170 / 100          ss      1.70       4.77       50.7       16.9 (22.1)  0.19 V
170 / 100          ff      1.97       5.26       46.9       16.8 (21.4)  0.32 V
200 / 100          tt      2.19       4.80       47.5       19.4 (25.7)  0.24 V
200 / 100          ss      1.98       4.49       49.3       18.8 (25.6)  0.18 V
210 / 100          tt      2.29       4.70       47.0       20.0 (26.9)  0.24 V
=================  ======  =========  =========  =========  ===========  ==========

With the cascode left at W=50 the wider CS falls into triode at ss (0.14 V across it) and loses a
tenth of its gm2, because the cascode's own Vgs rises with the current. The cascode was therefore
doubled with the CS. The current that gives gm2 Rs = 0.9 is about 1.9 mA a side and not 2.3 mA: at
2.2 to 2.3 mA gm2 Rs reaches 0.97 to 1.0. We took the CS at W=180 (36 fingers of 5 um, 1.9 mA at tt,
gm2 Rs about 0.90 at tt and 0.88 at ss and ff by interpolation) and the cascode at W=100. The load
current, and with it the power, does not change.

The first tones runs of this state at 0.85 GHz (``signoff sim ... tones --corner ss --at
flo=0.85e9 --at code=8 --samples 0`` and at code 2, and the same at ff, extracted, fixed C1 still
0.24 pF) read Re(Zin) of 62.0 and 51.0 ohm at ss and 71.8 and 59.5 ohm at ff at codes 8 and 2, so
the trim would have gone to code 1 at ss and below code 0 at ff. This was expected from eq. 12: with
Zin = (1 + x gm1)/(gm1 (1 - x gm2)) and x = beta Z_L, the match needs x of about 20 ohm with the
old transconductances and about 16 ohm with the new ones, while X4 and the larger R_fb both raise
Z_L. Beta at the crossing must fall from about 0.3 to about 0.2.

To place the crossing again we mapped Re(Zin) at 0.855 GHz against the code on the probe, with the
N-path replaced by the tones bench's Z_NP at LO+5 MHz as a series R and C (105.7 ohm and 9.3 pF at
ss, 121.4 ohm and 7.24 pF at ff) and the choke in parallel with the pin. The map reads 51.6 and 64.5
ohm at ss and 59.9 and 76.0 ohm at ff at codes 2 and 8, 0.5 to 4 ohm above the tones bench.

==========  =======================================================  ========================
fixed C1    Re(Zin) at codes 0, 3, 6, 9, 12, 15 (ohm)                predicted crossing
==========  =======================================================  ========================
4.5 um, ss  30.5, 36.6, 43.1, 49.5, 56.0, 62.2                       9.2
4.5 um, ff  34.6, 41.9, 49.8, 57.7, 65.8, 73.6                       6.1
6.0 um, ss  33.4, 39.5, 46.0, 52.4, 58.9, 65.1                       7.8
6.0 um, ff  38.0, 45.4, 53.3, 61.2, 69.4, 77.1                       4.9
==========  =======================================================  ========================

We took the 4.5 um square (44 fF), which puts the mean of the ss and ff crossings at 7.7 and
predicts codes near 9.5 at ss and 6.5 to 7.5 at ff once the map's offset is allowed for. Beta at
code 8 is now 0.212 (extracted, tt), and at code 15 about 0.28. The probe reads the LNA's C_out
at 552 fF (extracted, tt, 1.0 GHz, code 8) against 889 fF before. That is 17 fF above X4 alone,
because the larger R_fb leaves less of the negative feedback line and the wider cascode adds its
drain, while the smaller fixed C1 takes some of the C1 path off.

Trim on the final state, from ``signoff sim signoff/frontend.toml trim --corner C --samples 0``
(extracted, one run a corner, ss and ff side by side, then tt):

======  =========  ==========================  ====================================
corner  code       Re(Zin) at 0.85 GHz (ohm)   S11 after trim at 0.7 / 0.85 / 1.0 GHz
======  =========  ==========================  ====================================
tt      8          49.64 (code 9: 51.22)       -12.50 / -21.33 / -27.52 dB
ss      10         50.65 (code 9: 48.78)       -14.13 / -28.24 / -21.24 dB
ff      6          49.56 (code 7: 51.27)       -12.62 / -21.01 / -31.75 dB
======  =========  ==========================  ====================================

The baseline on the plates trimmed to code 13 at tt and ran out of the bank at ss (code 15, so
trim_inside was missed there), with S11 of -14.61 / -30.91 / -20.14 dB at tt and -17.01 / -33.41 /
-16.73 dB at ss. The predicted codes were 9.5 at ss and 6.5 to 7.5 at ff. The slope is now 1.7 to
1.9 ohm a code at 0.85 GHz, about twice the old one, because the same step of beta moves Zin more
when gm2 Rs is near 1 (the denominator of eq. 12). S11 at 0.7 GHz after trim is the smallest margin,
-12.5 dB at tt against -14.6 dB on the baseline.

Figures of the final state
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is one ``signoff sim signoff/frontend.toml BENCH --corner C [--at flo=F]
--samples 0`` on the final state (X4, X5 and the 44 fF fixed C1), with the LNA extracted. Tones and
noise run at code 8, function and stability at their default 0.85 GHz LO. The predictions come from
eq. 9 on the probe's output admittance (the same method as X4) and from the noise referral, with the
transconductances that the probe measured (gm1 47.4, 49.2 and 45.4 mS, gm2 18.0, 17.6 and 17.6 mS
at tt, ss and ff, so gm2 Rs is 0.90, 0.88 and 0.88, with 1.98, 1.80 and 2.08 mA in the CS).

=========  ==========  ==========  ==========  =========  ===============  ==========
point      baseline    predicted   measured    change     \|Zin\| LO+100   Z_NP(LO+5)
=========  ==========  ==========  ==========  =========  ===============  ==========
ss, 1.0    11.80 dB    12.96 dB    13.10 dB    +1.30 dB   22.98 ohm        113.2 ohm
ss, 0.7    12.54 dB    13.50 dB    13.83 dB    +1.30 dB   22.46 ohm        113.1 ohm
tt, 1.0    12.72 dB    13.82 dB    14.18 dB    +1.46 dB   22.93 ohm        106.8 ohm
tt, 0.7    13.11 dB    14.12 dB    14.62 dB    +1.50 dB   22.48 ohm        118.5 ohm
ff, 1.0    13.10 dB    14.38 dB    14.75 dB    +1.65 dB   23.78 ohm        125.7 ohm
ff, 0.7    13.38 dB    14.50 dB    15.03 dB    +1.65 dB   23.49 ohm        136.6 ohm
=========  ==========  ==========  ==========  =========  ===============  ==========

The rejection rose by 1.3 to 1.65 dB at every point, and the worst corner (ss, 1.0 GHz) is 1.30 dB
above its baseline. Eq. 9 with the probe's admittance predicted 0.14 to 0.5 dB less than was
measured, at every point. ff at 0.7 GHz now meets the 15 dB row, and the other five points still
miss it. \|Zin\| at LO+100 MHz rose by about 2.5 ohm (from 20.4 to 21.3 ohm on the baseline), since the
lower beta leaves less of the load's selectivity at the CG gate, and stays 11 ohm inside its limit.
Gain at code 8 rose by 1.6 to 2.4 dB (34.4 dB at tt, 35.1 dB at ss, 32.5 dB at ff, 1.0 GHz).

=========  ==========  ==========  ==========  =========
point      baseline    predicted   measured    change
=========  ==========  ==========  ==========  =========
tt, 1.0    9.14 dB     8.10 dB     8.18 dB     -0.96 dB
ff, 0.7    9.23 dB     8.25 dB     8.55 dB     -0.69 dB
=========  ==========  ==========  ==========  =========

The noise terms against their predictions (noise factor, from the noise bench's shares):

==================  =================  =================  =================  =================
term                tt 1.0 predicted   tt 1.0 measured    ff 0.7 predicted   ff 0.7 measured
==================  =================  =================  =================  =================
CG pair             0.01               0.10               0.03               0.32
CS pair             2.10               2.36               2.43               2.78
loads and cascodes  0.78               0.85               0.85               0.94
mixer and TIAs      2.49               2.16               2.23               1.95
total F             6.46               6.57               6.69               7.16
==================  =================  =================  =================  =================

The CG's noise is cancelled less than eq. 20 says with real transconductances, most at 0.7 GHz, where
the coupling capacitor and the CS gate add phase between the two paths. The CS term rose 1.5 times
against 1.35 predicted. The baseband terms fell to 0.50 of their baseline at both points, against 0.57 and 0.58
predicted, since the in-band load (Z_NP at LO+5 MHz) rose with the LNA's output impedance as well.

Blocker, loop margins and power, on the final state:

==============================  ============  ============  ============  ==========================
figure                          tt            ss            ff            before (CI run at 449b30a)
==============================  ============  ============  ============  ==========================
compression by -8 dBm blocker   0.29 dB       0.37 dB       0.41 dB       0.29, 0.39, 0.32 dB
blocker at the TIA input        20.7 mV       16.0 mV       26.3 mV       18.5, 14.3, 23.8 mV
gain with the blocker           34.45 dB      35.03 dB      32.44 dB
pm_lna_cm                                     64.4 deg      57.9 deg      76.5 deg worst (ff)
pm_tia                                        48.3 deg      54.5 deg      48.9 deg (ss)
pm_tia_cm                                     66.3 deg      73.2 deg      65.3 deg (ss)
power, 0.9 GHz LO               42.64 mW                                  42.6 mW
==============================  ============  ============  ============  ==========================

Function runs are ``signoff sim signoff/frontend.toml function --corner C --samples 0`` and stability
runs the same with ``stability``, at ss and ff. The plates baseline had no function or stability
run, so the last column is the CI run before the plates. The blocker at the TIA input rises with
the gain ahead of it (G rises about 1.2 times), and the compression at ff rises from 0.32 to 0.41 dB,
inside the 0.6 dB that the compression point may spend. The LNA's common-mode loop lost about 19
degrees at ff, because the CMFB now steers a CG of 5.1 mA instead of 6.1 mA, and keeps 13 degrees
over its row. Power at tt, 0.9 GHz is 42.64 mW (``tones --corner tt --at flo=0.9e9``), unchanged, since
the load current is.

The model bench at ss (``make model CORNER=ss``, once, at the end) puts the blocker's 1 dB
compression point at -3.91 dBm (-4.0 dBm in the CI run at 449b30a), the out-of-band IIP3 at +15.9
dBm and the model agreement at 0.77 dB (0.68 dB before), with 0.38 dB of drop at -8 dBm on
transistors. The review expected the compression point to fall to about -5.2 dBm, and it did not
move. The model's own two-port reads gm1 50.5 mS, gm2 16.3 mS (gm2 Rs 0.82), C_out 0.75 pF and
beta 0.19 at ss.

The trim bound beta gm2 \|Z_L\| at code 15 (probe at 0.855 GHz, extracted, beta 0.279 at ss and 0.282
at ff) depends on which gm2 and Z_L are meant:

==================================================================  ========  ========
reading                                                             ss        ff
==================================================================  ========  ========
effective gm2, Z_NP at LO+5 MHz in parallel with the LNA's output   0.40      0.45
effective gm2, \|Z_NP\| alone (107.6 and 124.1 ohm)                 0.53      0.62
operating-point gm2 (23.3 and 22.6 mS), \|Z_NP\| alone              0.70      0.79
from eq. 12, inverted at the probe's Re(Zin) of code 15             0.35      0.40
==================================================================  ========  ========

The old figure (0.57, in the notes' trim range) was the third reading. The bound protects the
denominator of eq. 12, so we read it on what eq. 12 takes: the effective gm2 and the whole load at the
LNA output. On that reading it holds, at 0.40 and 0.45 (0.35 and 0.40 from eq. 12 itself), and Re(Zin)
at code 15 stays at 62 and 74 ohm on the probe map with a steady slope of about 2 ohm a code, so
nothing runs away inside the bank. On the third reading it is broken at both corners (0.70 and 0.79).
Bringing that reading to 0.6 at gm2 Rs = 0.9 would need beta at code 15 near 0.21, below the crossing
at ss, so it and X5 cannot both hold. The trim's own rows (the trimmed code off both end codes, S11 at
three frequencies) are what guard the premise, and they hold at every corner.

Drawn core
~~~~~~~~~~

``make core`` on the final state: zero Magic DRC errors and an LVS match (74 devices and 13 ports).
``signoff run signoff/core.toml -j 1`` ended in SIGNOFF PASS: the kit's KLayout deck found no
violation, LVS matched, the gain at 0.85 GHz on the extracted LNA read 34.78, 35.42 and 32.90 dB at
tt, ss and ff (32.8, 33.4 and 31.0 dB before), and the rebased planted fault was caught by LVS (19
nfet_01v8 in the layout against 17 in the schematic, csp and csn unmatched). The cell is 118,700 um2
(113,000 before), since the CS and cascode rows are longer. The wiring of the RF nets (wiring and
own, fF):

=====  ================  ================
net    before            final
=====  ================  ================
outp   55.9 / 196.4      56.4 / 145.4
outn   62.3 / 196.4      64.0 / 145.4
gcp    46.4 / 210.7      44.3 / 107.4
gcn    46.0 / 210.7      46.7 / 107.4
csp    29.7 / 105.2      36.1 / 111.0
csn    25.7 / 105.2      35.4 / 111.0
cdp    14.5 / 22.3       19.4 / 40.8
cdn    13.8 / 22.3       18.4 / 40.8
=====  ================  ================

The matching of the pairs is drawn as before (ABBA rows of the CG and CS between dummies). The CS
units now have 18 fingers and the cascodes 20, both of 5 um.

New sizes (one side)
~~~~~~~~~~~~~~~~~~~~

=============  ==================================  ==================================
device         before                              final
=============  ==================================  ==================================
C2             MIM 30 um square, 1.82 pF           MIM 20.5 um square, 0.86 pF
fixed C1       MIM 15.2 um square, 0.47 pF         MIM 4.5 um square, 44 fF
bank unit      MIM 6.96 um square, 102 fF          MIM 4.86 um square, 51 fF
bank switches  W = 3, 6, 12, 25 (L=0.15)           W = 2, 3, 6, 12.5 (L=0.15)
CS (M2)        W=100, 20 fingers, 1.1 mA           W=180, 36 fingers, 1.98 mA
cascode (M4)   W=50, 10 fingers                    W=100, 20 fingers
CG (M1)        W=250, 5.9 mA                       W=250, 5.0 mA (set by lna_cmfb)
=============  ==================================  ==================================

The bias and lna_cmfb were not changed. The CS current follows the CS width on the unchanged MB4
mirror (W=6.25).

Failures and attempts
~~~~~~~~~~~~~~~~~~~~~

- Bit 0 switch at W=1.5: eight met2.2 errors in Magic, since its source and drain straps come
  within 0.1 um. Drawn at W=2 instead.
- CS at W=170 with the W=50 cascode (probe): the CS sat at 0.14 V at ss, in triode, and gm2 fell
  from 15.3 to 13.9 mS between tt and ss. The cascode was doubled with the CS.
- CS at W=200 and 210 (probe): gm2 Rs 0.97 and 1.0 at tt, at 2.2 and 2.3 mA. Too close to 1, so
  the current that gives gm2 Rs = 0.9 (about 1.9 mA) was taken rather than the 2.3 mA first planned.
- X5 with the 0.24 pF fixed C1 of X4: Re(Zin) at 0.85 GHz of 51 to 72 ohm over codes 2 to 8, so
  the trim would have gone to code 1 at ss and under code 0 at ff. Fixed by a 44 fF fixed C1, chosen
  from the probe's map.
- C2 first at 20 um: beta 0.317 at code 8 on the schematic against 0.306. Set to 20.5 um (0.309).

N-path ratio budget
-------------------

The rejection row is the ratio of the magnitude of Z_L || R_fb at LO+5 and LO+100 MHz (eq. 9 of the
reference), and Z_L holds the N-path's own impedance Z_NP, which the tones bench reads on the mixer side of the LNA
output sense sources (zl5, zl100). We worked Z_NP term by term at ss, 1.0 GHz from eqs. 3, 7, 10 and 11
of "A Common-Gate Common-Source Low Noise Amplifier Based RF Front-End With Selective Input-Impedance
Matching for Blocker Resilient Receivers" (Section 5.1), then moved one term a run. Every figure is on
the design of commit 98c3287 (LNA extracted, the other blocks as schematics, the plate and wire
estimates of ``spice/plates.spice``). The changes to the LNA output load (X4, X5) are not in these
figures.

Unless named, a figure comes from ``signoff sim signoff/frontend.toml tones --corner ss --at flo=1e9
--samples 0`` on a scratch copy of the tree with the one change. The other rows come from the noise
bench at tt, 1.0 GHz, the stability bench at ss and tt, 1.0 GHz (pm_tia) and the function bench at ss,
0.85 GHz (``--at flo=0.85e9``), each run once. The baseline tones run at ss, 1.0 GHz repeats the one in
the main tree's baseline to the last digit (rejection 11.801 dB), and the baseline noise figure (9.135
dB at tt, 1.0 GHz) is taken from that baseline run of the same commit.

Parameters at ss, 1.0 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~

=================================  =====================  ==============================================
parameter                          value                  source
=================================  =====================  ==============================================
R_SW, W=150 (W=225)                9.40 ohm (6.20 ohm)    DC operating point of one switch, gate at
                                                          1.62 V, source at vcmbb (0.454 V), ss, -20 C
switch capacitance on an RF node   82 fF a switch off,    AC at 1 GHz on the same deck (three off and
                                   323 fF channel on      half of one on, about 0.41 pF a node)
dead time between adjacent gates   7.1 ps (ff: 4.4 ps)    LO driver block bench at the ss_cold crossing,
                                                          0.9 V level (ff_high_rc for ff)
MIM unit (30 x 30 um)              2.04 pF                AC at ss, high C
C_NP                               36.7 pF a pair         18 units
R2, second-pole capacitor          289 ohm, 6.1 pF        DC at ss, high R, -20 C; 3 units
R_C, lead                          5.50 kohm, 4.1 pF      DC at ss; 2 units
C_AC                               44.9 pF a side         22 units, in series between the sense point
                                                          and the switches
TIA open-loop gain at 5 MHz        31.2 dB, -11.9 deg     TIA block bench, ss_cold crossing
TIA input impedance at 5 MHz       500 ohm, +5.1 deg      same run (2 pF and R_F load only)
C_out of the LNA                   1.2 pF                 not measured here: the budget table's 1.15 pF
                                                          at ss plus the larger fixed C1
=================================  =====================  ==============================================

Terms
~~~~~

Each baseband node (differential mode, I and Q taken together) sees C_NP as 2 C_NP to ground, the
series resistor into the second-pole capacitor and the TIA input, and R_C with its lead to the other
channel's output. With the gain G from the N-path node to the TIA output, the R_C path gives the
admittance (1/R_C + j w C_L)(1 - j G), whose -j G/R_C part leans Z_NP inductive and whose w C_L G part
is a conductance. Eq. 7 scales the node impedance by 2 zeta = 4/pi^2 and adds R_SW. Eq. 3 gives the
harmonic shunt Z_SH from the impedance at 3, 5, 7 LO and up on the RF side of the switches (C_out, the
C_AC bottom plates and the switches' own capacitance, 1.9 pF together, with R_SW in each loop). On the
RF side the plates and switch capacitance also shunt Z_NP at the LO, and C_AC adds its -j3.2 ohm in
series.

The table builds Z_NP up one term at a time. The paper column uses the parameters above as they are
(DC R_SW, the full G, eq. 3 up to the 41st harmonic with 40 ps edges, the dead time as an open node for
its share of the period). The fitted column takes four factors from eight tones runs (the baseline and
the first seven probes below): an effective R_SW of 15.4 ohm (1.14 R_SW + 4.7 ohm, the gate edges), 0.76 of G,
0.75 of Z_SH's admittance, and no separate dead-time term (the open-node term had the wrong sign
against the dead-time probe). With these the model repeats the probes to 4 % rms in the magnitude of Z_NP.

==========================================  ==============  =========  ==============  =========  =======  =======
Z_NP at ss, 1.0 GHz, adding one term a row  paper +5 MHz    paper      fitted +5 MHz   fitted     paper    fitted
                                                            +100 MHz                   +100 MHz   ratio    ratio
==========================================  ==============  =========  ==============  =========  =======  =======
R_SW and C_NP                               173 ohm -87deg  14.1 ohm   176 ohm -85deg  17.7 ohm   21.8 dB  20.0 dB
+ series resistor, second pole, TIA input   156 ohm -58deg  14.2 ohm   161 ohm -56deg  18.1 ohm   20.8 dB  19.0 dB
+ R_C and its lead                          104 ohm +28deg  13.7 ohm   143 ohm +18deg  17.3 ohm   17.6 dB  18.3 dB
+ harmonic shunt (eq. 3)                    74 ohm +27deg   14.1 ohm   103 ohm +19deg  17.6 ohm   14.4 dB  15.4 dB
+ plates and switches at the LO             82 ohm +7deg    13.3 ohm   108 ohm -9deg   16.8 ohm   15.8 dB  16.1 dB
+ C_AC in series (whole Z_NP)               82 ohm +5deg    16.0 ohm   108 ohm -11deg  18.8 ohm   14.1 dB  15.2 dB
measured (tones bench)                                                 107 ohm -10deg  18.6 ohm            15.24 dB
==========================================  ==============  =========  ==============  =========  =======  =======

The ratio is lost in three places:

- In band, the harmonic shunt takes Z_NP at LO+5 MHz from 143 to 103 ohm (2.9 dB). Its conductance
  scales with the capacitance on the RF side of the switches, of which C_out is about 60 %.
- In band, R_C and its lead take another 0.7 dB, most of it the lead's conductance w C_L G.
- At LO+100 MHz, Z_NP is 13.7 ohm of real part (R_SW with its edges) and -j12.6 ohm of reactance, of
  which C_NP gives about -j8 and C_AC -j3.2.

The dead time is no longer a term at ss: at 7.1 ps it costs 0.02 dB of ratio (probe drv16 below, whose
driver leaves 3.2 ps at ss and 1.0 ps at ff, 1.0 GHz on the LO driver block bench, run as ``tclsh
tcl/crossings.tcl ss_cold lo_block`` and ``ff_high_rc lo_block`` on the probe's copy).

Probes at ss, 1.0 GHz
~~~~~~~~~~~~~~~~~~~~~

Each prediction was written before its run. Those for sw225 to noplate came from the paper model
calibrated on the baseline alone (R_SW 15.9 ohm, no C_AC), and those for leadhalf, cac2, cac2plate,
cout03 and the combinations from the fitted model, with the change applied to the measured baseline. The rejection prediction adds eq. 9's change (C_out 1.2 pF, ro_CS
754 ohm, R_fb 490 ohm) to the measured 11.80 dB. Plate estimates were scaled with the array they
belong to.

==========  ===========================================  =================  =====================  ============  =========  =========
probe       change                                       predicted ratio,   measured Z_NP(+5)      Z_NP(+100)    ratio      rejection
                                                         rejection
==========  ===========================================  =================  =====================  ============  =========  =========
base        none                                                            107.4 ohm -9.6 deg     18.58 ohm     15.24 dB   11.80 dB
sw225       switches W=150 to 225 (dead time 10.7 ps)    16.37, 12.98 dB    99.6 ohm -18.2 deg     17.04 ohm     15.33 dB   12.01 dB
drv16       driver pull-down W=15 to 16 (3.2 ps dead)    15.42, 11.96 dB    104.7 ohm -10.0 deg    18.09 ohm     15.26 dB   11.93 dB
cnp23       C_NP 18 to 23 units (x1.28)                  15.50, 11.74 dB    109.0 ohm -16.3 deg    17.74 ohm     15.77 dB   11.95 dB
cnp14       C_NP 18 to 14 units (x0.78)                  14.66, 11.62 dB    104.9 ohm -4.7 deg     19.82 ohm     14.47 dB   11.43 dB
r2half      series resistor halved, second pole x2       14.24, 11.49 dB    105.0 ohm -6.4 deg     18.78 ohm     14.95 dB   11.72 dB
rc08        R_C x0.8 (4.0 kohm), lead x1.25 (4.5 pF)     14.47, 11.81 dB    100.5 ohm -1.6 deg     18.51 ohm     14.70 dB   11.83 dB
noplate     RF-side plate and wire estimates removed     15.39, 12.31 dB    113.6 ohm +3.6 deg     19.11 ohm     15.48 dB   12.26 dB
leadhalf    lead 2 to 1 unit (1.8 pF)                    17.22, 12.62 dB    133.5 ohm -13.0 deg    18.85 ohm     17.01 dB   12.51 dB
cac2        C_AC x2, plate held (stacked MIM)            15.72, 12.23 dB    107.0 ohm -8.7 deg     17.44 ohm     15.76 dB   12.26 dB
cac2plate   C_AC x2 in m3_1 units, plate 585 fF          15.14, 11.59 dB    98.5 ohm -18.9 deg     16.93 ohm     15.29 dB   11.82 dB
cout03      0.3 pF more on outp and outn (LNA side)      14.89, 11.22 dB    104.2 ohm -8.9 deg     18.36 ohm     15.08 dB   11.37 dB
==========  ===========================================  =================  =====================  ============  =========  =========

noplate and cout03 are measurements of the harmonic shunt, not design changes. cout03 puts its
capacitor on the LNA side of the sense sources, so Z_NP falls only through eq. 3 (3.2 ohm at LO+5 MHz)
and the rejection through both eq. 3 and eq. 9 (-0.43 dB for 0.3 pF). The N-path's own ratio therefore
rises with every femtofarad that the LNA-load work takes off C_out.

The other rows for every probe that moved the ratio by 0.3 dB or more, and for the combinations below:

==========  ================  ===================  =====================
probe       noise, tt 1.0     pm_tia ss / tt       compression, blocker
                                                   at the TIA (ss, 0.85)
==========  ================  ===================  =====================
base        9.135 dB          49.1 / 53.2 deg      0.46 dB, 14.1 mV
cnp23       10.67 dB          61.1 / 59.1 deg      0.39 dB, 11.3 mV
cnp14       8.02 dB           33.3 / 42.7 deg      0.44 dB, 17.4 mV
r2half      8.88 dB           43.7 / 47.3 deg      0.29 dB, 12.9 mV
rc08        8.32 dB           30.0 / 38.0 deg      0.46 dB, 14.0 mV
leadhalf    10.70 dB          48.3 / 43.0 deg      not run
cac2        not run           63.5 deg (ss)        not run
combo2      9.26 dB           63.5 / 64.4 deg      0.30 dB, 14.2 mV
combo2b     9.21 dB           63.5 / 64.4 deg      0.41 dB, 14.2 mV
combo3      10.87 dB          57.0 / 51.0 deg      not run
combo4      not run           27.9 / 26.9 deg      not run
==========  ================  ===================  =====================

Predictions against these figures:

- Noise: cnp14 was predicted at 8.0 dB (8.02), r2half at 8.3 dB (8.88), rc08 at 9.5 dB (8.32, the
  wrong sign), leadhalf at 9.6 dB (10.70), combo2 at 9.4 dB (9.26) and combo3 at 10.8 dB (10.87). No
  prediction was written for cnp23. Every change that narrows the in-band load or leans it further
  (more C_NP, less lead) raises the DSB noise estimate by 1 to 1.6 dB, and every change that widens it
  lowers the estimate, independent of the admittance that the TIA input sees.
- pm_tia: C_NP was predicted to cost margin as it grows and went the other way (+12 and -16 degrees at
  ss). The halved series resistor was predicted neutral and cost 5 degrees at ss (43.7, a missed row).
  rc08 was predicted near 41 degrees at ss and read 30.0. The halved lead was predicted near 37 degrees
  at ss and read 48.3 at ss and 43.0 at tt.
- The larger C_AC alone raises pm_tia at ss from 49.1 to 63.5 degrees. The stability bench freezes the
  LO, so the on switch ties the LNA output conductance to the I nodes through C_AC, and at the loop's
  crossover (10 MHz) 89 pF ties it twice as hard as 45 pF. A running LO shares that conductance among
  four nodes, so this margin is the bench's and should not be spent until a running-LO check confirms it.
- Compression: cnp23 and cnp14 were predicted at 11 and 18 mV of blocker (11.3 and 17.4 mV).

Combinations
~~~~~~~~~~~~

==========  ======================================================  ================  ==========  ===========
name        change                                                  predicted         rejection   Z_NP +5 / +100
==========  ======================================================  ================  ==========  ===========
combo1      cac2 and drv16                                          12.36 dB          12.41 dB    103.9 ohm -9.0 deg / 16.92 ohm
combo2      cac2, switches W=225, driver last stage x1.5 (M7 180,   12.63 dB          13.06 dB    85.8 ohm -26.0 deg / 14.43 ohm
            M8 90; dead time 5.8 ps at ss 1.0, 5.3 ps at ff 1.0)
combo2b     combo2 with driver M6 W=14.5 (no overlap at any point)  12.93 dB          12.98 dB    87.2 ohm -28.3 deg / 14.79 ohm
combo3      combo2 with the lead halved                             13.76 dB          13.66 dB    98.6 ohm -33.9 deg / 14.75 ohm
combo4      combo2 with the lead removed                            14.6 dB           13.77 dB    110.6 ohm -43.3 deg / 15.56 ohm
==========  ======================================================  ================  ==========  ===========

combo2 at the other points: 14.08 dB at ss, 0.7 GHz, 13.87 dB at tt, 1.0 GHz and 13.89 dB at ff,
1.0 GHz (predicted 13.5, 13.9 and 14.3 dB), against 12.54, 12.72 and 13.10 dB on the baseline. Its
power at tt, 0.9 GHz is 46.4 mW (tones bench at tt, ``--at flo=0.9e9``), 3.8 mW over the 42.6 mW of
the baseline, and 58.0 mW at ff, 1.0 GHz, where no row applies. S11 at ss, 1.0 GHz is -15.0 dB and the
gain 32.65 dB. The driver of combo2 overlaps adjacent gates by 0.7 ps at ss, 0.7 GHz (LO driver block
bench), so combo2b backs the third-stage pull-down off to W=14.5 (9.9 ps of dead time at ss, 1.0 GHz,
3.1 ps at ss, 0.7 GHz, 7.0 ps at ff, 1.0 GHz, no overlap). combo2b reads 12.98 dB at ss, 1.0 GHz and
14.05 dB at ss, 0.7 GHz (predicted 12.93 and 14.0 dB), 14.18 dB and 46.4 mW at tt, 0.9 GHz. Its noise
estimate and margins were predicted equal to combo2's and came out so, but for the compression (0.41
against 0.30 dB, within the spread that the function bench shows between builds).

combo2 wins 1.26 dB of rejection with only 0.24 dB more N-path ratio, because it acts at LO+100 MHz,
where Z_L is nearly Z_NP alone, while at LO+5 MHz C_out and R_fb dilute Z_NP's fall. The lead, which
holds most of the in-band ratio, buys less: removing it entirely gave 13.77 dB, since the lead also
provides much of the inductive lean, and Z_NP at LO+5 MHz swung to -43 degrees.

Failures met
~~~~~~~~~~~~

- The first switch deck put a 0 V source across the switch, so R_SW read zero, and its AC analysis
  replaced the operating-point vectors before they were printed. The source was removed and the value
  printed right after the operating point.
- The MIM unit was probed with a source that had no AC magnitude and read 0 pF. An AC magnitude of 1
  was added.
- The first model left out C_AC, which puts -j3.2 ohm in series with Z_NP, and so credited all of the
  LO+100 MHz floor to R_SW. It predicted 1.0 dB of ratio for the wider switches, and 0.09 dB was
  measured, because the driver's dead time grew from 7.1 to 10.7 ps and the larger switches add
  capacitance to the harmonic shunt. C_AC was added and the model refitted on all the tones runs.
- The dead-time term as an open node for 4 x 7.1 ps a period predicts that less dead time raises Z_NP
  at LO+5 MHz. The drv16 probe lowered it by 2.7 ohm, so the fit leaves that term out.
- The pull-down W=18 in the driver (tried on the LO driver block bench before drv16) overlapped
  adjacent gates by 3 ps at ss and 4.6 ps at ff, 1.0 GHz, and was not run in the front end.

Conclusion
~~~~~~~~~~

No single term of the mixer and baseband network gives the 2 dB. The N-path's own ratio at ss, 1.0 GHz
is held in band by the harmonic shunt (2.9 dB) and by the lead across R_C (about 1.8 dB, probe
leadhalf), and at LO+100 MHz by R_SW with its edges, C_NP and C_AC. The lead cannot be traded: halving
it gave the ratio 1.8 dB but the rejection only 0.7 dB, cost 1.6 dB of noise estimate and took pm_tia
at tt to 43.0 degrees. More C_NP gives 0.5 dB of ratio and 0.15 dB of rejection for 1.5 dB of noise.

The best combination found is combo2b: C_AC doubled in the same footprint as stacked MIM (m3_1 under
m3_2, so that the metal-3 bottom plate stays at 295 fF), switches 1.5 times wider (W=225, nf=45), the
driver's last stage 1.5 times wider (M7 W=180, M8 W=90, nf=9) and its third-stage pull-down at W=14.5.
It gives 12.98 dB of rejection at ss, 1.0 GHz (+1.18 dB) and 14.05 dB at ss, 0.7 GHz, costs 0.08 dB of
noise estimate (9.21 dB) and 3.8 mW at tt, 0.9 GHz (46.4 mW), keeps pm_tia at 63.5 and 64.4 degrees at
ss and tt (the bench's figure, see above), and reads 0.41 dB of compression with 14.2 mV of blocker at
the TIA at ss, 0.85 GHz. With the 0.75 dB expected from the LNA load, the row would read about 13.7 dB
at ss, 1.0 GHz, short of 15 dB by about 1.3 dB. The rest lies in
the harmonic shunt, whose capacitance is mostly C_out, so a C_out reduction pays twice (eq. 3 on Z_NP
and eq. 9 on Z_L: 0.43 dB of rejection for each 0.3 pF, probe cout03), and in the lean at LO+5 MHz,
which the I-Q loop margin bounds. A faster TIA (design review X3) that restores the margin would allow
the lead to shrink, at the noise cost measured above unless the TIA work lowers it.

Not run: the noise and function benches for sw225, drv16, cac2, cac2plate, combo1, combo3 (function) and
combo4; pm_tia with a running LO; the trim at any point; combo2 and combo2b at tt and ff, 0.7 GHz and
combo2b at ff; every probe on the LNA of the X4 and X5 changes. The stacked C_AC is a schematic
stand-in (44 m3_1 units with the plate of 22). The kit has ``sky130_fd_pr__cap_mim_m3_2`` with the same
area capacitance in its ngspice model, but Magic's rule cap2m.8 keeps via3 off the second MIM, so the
contacts of the lower capacitor's top plate must sit outside the upper one, and the footprint, the DRC
and the plate of the stack have not been checked.

R_C on the new load
~~~~~~~~~~~~~~~~~~~

With the LNA's output load changed (X4, X5), R_C and its lead were checked again on the merged design
(LNA extracted), by the tones bench at ss and the stability bench at tt, ss and ff, one ``signoff sim``
run each. The lead stays at 3.6 pF, since halving it (probe leadhalf above) gave 0.7 dB of rejection for
1.6 dB of noise and 43 degrees at tt. The predictions came from the trend of K2 and K12, about +0.1 dB
of rejection and -2 degrees at ss for 6 % less R_C.

==========  ========================  ==============  =========================  ===============
R_C         rejection, ss 1.0 GHz     ss 0.7 GHz      pm_tia tt / ss / ff        noise tt 1.0 /
                                                                                 ff 0.7 GHz
==========  ========================  ==============  =========================  ===============
4.7 kohm    13.23 dB (pred. 13.22)    13.91 dB        50.0 / 46.1 / 51.0 deg     8.09 / 8.49 dB
                                                      (pred. 50 / 46 / 52)
5.0 kohm    13.10 dB                  13.83 dB        53.2 / 48.3 / 54.5 deg     8.18 / 8.55 dB
5.5 kohm    12.92 dB (pred. 12.95)    13.71 dB        57.7 / 51.2 / 59.7 deg
                                                      (pred. 55 / 51 / 57)
==========  ========================  ==============  =========================  ===============

The optimum under the margin row has not moved with the load. 4.7 kohm buys 0.13 dB of rejection and
0.06 to 0.09 dB of noise for 2.2 degrees at ss, which leaves 1.1 degrees over the row, so R_C stays at
5.0 kohm. The TIA's first stage is rebuilt next, and R_C is re-centred on it then.

The front end's stability and tones (1.0 GHz) benches ran at the three crossings that differ from the
corners (``signoff sim`` on a copy of the configuration with those corners added, LNA extracted). The
predictions were 46, 55 and 54 degrees of pm_tia and about 26 dB of gain at ff with 1.62 V.

==============================  =======  =========  ===========  ========  =========
crossing                        gain     rejection  zin_blocker  pm_tia    pm_lna_cm
==============================  =======  =========  ===========  ========  =========
ff, 1.62 V, 85 C, low R and C   27.6 dB  12.87 dB   25.7 ohm     57.6 deg  65.5 deg
ss, 1.62 V, -20 C, low R and C  33.9 dB  13.11 dB   23.2 ohm     51.2 deg  64.2 deg
ff, 1.98 V, 85 C, high R and C  33.8 dB  15.08 dB   23.2 ohm     59.6 deg  56.1 deg
==============================  =======  =========  ===========  ========  =========

Every loop keeps its margin at the crossings, and ss with high R and C (the ss corner, 48.3 degrees)
stays the worst point for pm_tia. Low R and C at ss gives 2.9 degrees more, where we had predicted
about 2 degrees less from the runs before K1. Rejection misses at the crossings as it does at the
corners.

Merged netlist
--------------

Order
~~~~~

Magic writes the cards of ``lna_fingers.spice`` in another order from build to build. Two ``make core``
runs of the same sources gave fingers files that first differ at line 371 (the capacitances, under other
names), and the old merge kept that order and took each merged transistor's name and orientation from its
first finger. ``layout/merge.tcl`` now writes the merged transistors, then the other devices (MIM units,
the poly resistor), then the capacitances, each group sorted by model, nodes and parameters and numbered
again from X0 and C0 in that order. A capacitance is written with its two nodes sorted. A merged
transistor takes as its drain the end that most of its fingers call drain, and the first by name on a tie,
and its junction areas are summed in sorted order, so that the last digit cannot follow the finger order.

Checks:

- four ``make core`` runs (the last inside ``make model``) gave byte-identical
  ``build/layout/lna_merged.spice``, while their fingers files differed;
- a copy of the fingers file with its 711 body cards shuffled (Python ``random.seed(7)``), every card
  renamed and every second capacitance written with its nodes swapped merged to the same bytes;
- ``signoff extract signoff/core.toml lna`` (in ``make core``) still matches the schematic with the new
  names and the ``mult`` parameter;
- ``tests/merge.test``: the same small netlist in two orders, with other names, a capacitance reversed and
  two fingers drawn one each way, gives the same text (merge-8), and each group is sorted and numbered
  (merge-9).

The orientation of six merged devices changed against the old file (the cascodes now read
``cdp vcasc outp``, the loads ``outp pload srcp``, and the two MSB switches). The areas follow the nets,
and the nominal tones run at tt reads the same gain_db (32.411) and offset_mv (-1.67) with either file
(see the mismatch table below).

Mismatch
~~~~~~~~

The kit's ``nfet_01v8`` and ``pfet_01v8_lvt`` (the only MOS types in the LNA) use ``mult`` in one place,
the threshold mismatch term ``.../sqrt(l*w*mult)`` (``models_fet.spice`` in the kit's continuous models;
the oxide term that also names it is commented out), while the instance's ``M`` multiplies the device and
shares one draw. The merged card now carries ``mult=M`` beside ``M``, so that a group of 50 fingers draws
the sigma of its whole area.

We predicted the sigma of the gate-source voltage of a diode at 2 mA from the kit's coefficients. For
``nfet_01v8`` the draw is 3.356 mV um/sqrt(l w mult), scaled by the threshold's own geometry factor
(1.32 at w=5, l=0.25, 1.21 at w=250), which gives 3.96 mV for w=5 M=50, 0.56 mV with mult=50 and 0.51 mV
for w=250 nf=50. For ``pfet_01v8_lvt`` the draw is 10.89 mV um/sqrt(l w mult) with no geometry factor,
4.87 mV for w=10 l=0.5 M=40 and 0.77 mV with mult=40 or for w=400 nf=40.

The check is a plain ngspice deck outside the project (``.lib`` of the kit's ``tt_mm``, 40 diodes per
variant, each fed 2 mA, ``.option seed=11``, then seeds 12 to 14 for the spread of the estimate).

===============================  ==========  =========  ==============  ================
variant                          predicted   seed 11    seeds 12 to 14  mean Vgs, seed 11
===============================  ==========  =========  ==============  ================
nfet w=5 l=0.25 M=50 (old card)  3.96 mV     3.48 mV    3.59 4.02 3.78  0.7764 V
nfet w=5 l=0.25 mult=50 M=50     0.56 mV     0.61 mV    0.52 0.45 0.57  0.7765 V
nfet w=250 l=0.25 nf=50          0.51 mV     0.52 mV    0.54 0.45 0.46  0.7728 V
pfet_lvt w=10 l=0.5 M=40 (old)   4.87 mV     4.02 mV    3.62 4.44 3.28  1.0960 V
pfet_lvt w=10 mult=40 M=40       0.77 mV     0.48 mV    0.50 0.50 0.59  1.0951 V
pfet_lvt w=400 l=0.5 nf=40       0.77 mV     0.63 mV    0.48 0.64 0.55  1.0949 V
===============================  ==========  =========  ==============  ================

The new card draws the whole device's sigma, within the spread of a 40-sample estimate (about 11 %), and
its mean gate voltage equals the old card's to 0.1 mV, so ``mult`` does not multiply the current. The
PMOS figures sit about 30 % under the coefficient's value for all three variants. We did not look into
this, since only the ratio between the variants matters here. The earlier figures (3.34 mV against
0.62 mV) fall inside the spread of these draws.

Gain over mismatch
~~~~~~~~~~~~~~~~~~

Prediction before the run: the offset and I/Q rows come from the TIAs (Baseband offset), so their sigmas
stay near the CI run's 11.7 mV and 0.06 dB, and the LNA's share of the gain spread shrinks by the 3 to 7
times of the table above, so the lowest gain of the eight samples moves toward the nominal gain, within
about 0.05 dB of it.

Both merges on the same build, ``signoff sim signoff/frontend.toml tones --corner tt --at flo=0.85e9
--samples 8 -j 2`` (the old one on a copy of 98c3287 with this build's old merged netlist). The nominal
run reads the same with either card (gain_db 32.411, offset_mv -1.67):

=======================================  ===================  ===================
figure over 8 samples                    old card (M only)    new card (mult=M)
=======================================  ===================  ===================
gain_db, lowest (gain_mismatch row)      32.264 dB            32.289 dB
gain_db, range and sigma                 32.264 to 32.469,    32.289 to 32.472,
                                         0.075 dB             0.059 dB
gain_q_db, sigma                         0.081 dB             0.084 dB
offset_mv, sigma (offset row)            12.50 mV             12.51 mV
iq_mismatch_db, sigma                    0.071 dB             0.070 dB
re_zin_ohm, sigma                        0.375 ohm            0.254 ohm
zin_blocker_ohm, sigma                   0.198 ohm            0.121 ohm
CPU (user, 9 runs)                       708 s                734 s
=======================================  ===================  ===================

The offset and I/Q rows did not move, as predicted. The lowest gain sits 0.12 dB under the nominal gain
with the new card, not within the 0.05 dB we predicted: the gain spread is set mostly outside the LNA
(Q's sigma did not fall at all), and the LNA's own part shows in the input impedance, whose spread fell
by 1.5 times. The CI run at 449b30a read 32.6 dB lowest, 11.7 mV and 0.06 dB on the design before the
mixer plate estimate.

Settled compression
-------------------

Function bench
~~~~~~~~~~~~~~

The old bench stepped the blocker on at 500 ns and read 300 to 500 ns against 700 to 900 ns. Its figures,
each from ``signoff sim signoff/frontend.toml function --corner C --at flo=0.85e9 --samples 0`` on the
extracted LNA (old merge, this build's card order):

======  ==============  ===============  ==============  ===================  ========
corner  compression_db  blocked_gain_db  tia_blocker_mv  drift, 700-900 ns    CPU
======  ==============  ===============  ==============  ===================  ========
tt      0.229           32.15            18.22           1.9 (60.0) mV/us     146 s
ss      0.389           32.74            14.05           15.2 (27.6) mV/us    123 s
ff      0.357           30.12            23.33           4.0 (73.7) mV/us     138 s
======  ==============  ===============  ==============  ===================  ========

The drift is the slope of a least-squares fit of a constant, a line and the tones at the IF and at the
blocker's image (100 MHz) over the window, the steeper of I and Q. The figure in parentheses fits the IF
alone, as the review did, and the 100 MHz ripple then leans the line. The CI run at 449b30a read 0.29,
0.39 and 0.32 dB on other card orders, so tt and ff moved between builds too.

Two separate faults were found, one in the bench and one in the simulation.

- The step kicks the baseband. At ss the I output falls to -462 mV at 521 ns (Q to -398 mV) and rings
  on the complex baseband pole, so that 600 to 800 ns still holds 24 and 50 mV/us of drift on I and Q.
- Under the blocker at ss the baseband carries broadband numerical noise. After removing the mean, a
  line and the grid tones up to 105 MHz, a 200 ns window holds 0.1 to 0.4 mV rms of residual (10 ns
  average) that does not decay from 600 ns to 2.2 us, against 0.00 mV before the blocker and 0.05 to
  0.09 mV at ff. A run of 2.2 us with the blocker ramped in read the ss compression between 0.19 and
  0.39 dB from one 200 ns window to the next. A different card order draws other noise, which is why the
  ss figure moved between builds. The same deck with ``.options reltol=1e-4`` cut the residual to
  0.02 mV (448 s of CPU for 1.4 us), and with a 5 ps maximum step in place of 20 ps to 0.01 mV (278 s).
  The compression then settles to 0.2954 and 0.2936 dB (I and Q) and holds to 0.0003 dB from 700 ns to
  1.4 us.

The bench now starts the desired tone at 0 s as before, reads it over 300 to 500 ns, raises the blocker on
a raised cosine from 500 to 700 ns and reads again over 800 to 1000 ns, with a 5 ps maximum step. The deck
prints its windows into ``function.par`` beside the LO, and ``tcl/function_post.tcl`` and the model bench
read them from there. The post also prints ``drift_mv_us``, the steeper of the I and Q slopes in the
second window by the fit above (known answers in ``tests/function.test``: 50, 50 and 100 mV/us for
slopes of 50 and -20, 20 and -50, -20 and 100 mV/us with 10 mV of 100 MHz ripple, and 0 for a settled
run).

The lengths come from long runs at 0.85 GHz (``--at settle=...`` and ``--at before=...`` on the new deck):

- Start-up. A run without blocker at ff (``--at pblocker=-300 --at before=300n --at settle=500n``, 5 ps)
  reads the gain of a 200 ns window starting at 200, 300 and 400 ns 0.021, 0.008 and 0.002 dB under
  its value at 1.2 us. It is the front end settling after the LO starts, not the tone: a raised-cosine
  rise of the desired tone over 100 or 200 ns left the same figures from 250 ns on. At ss and tt the
  windows starting at 150 and 200 ns differ by under 0.003 dB, against 0.016 dB at ff. The first window
  therefore starts at 300 ns.
- Blocker. With the ramp, a window starting 100 ns after its end reads within 0.0002 to 0.0007 dB of the
  value at 1.2 us at ss and within 0.0023 dB at ff. Starting 50 ns after its end leaves 0.004 dB at ff.
- Run length 1.0 us against 0.9 us before.

Before the run that fixed the step size, a first prediction at ss (5 ps, windows as above) put the
compression at 0.296 dB, the blocked gain at 32.82 dB and the blocker at the TIA input unchanged at
14.1 mV. The run read 0.297 dB, 32.816 dB and 14.08 mV with 0.02 mV/us of drift (221 s of CPU).

Attempts and failures on the way:

- ``.options reltol=1e-4`` at a 20 ps step cut the noise but took 448 s of CPU for 1.4 us. Not kept.
- A 10 ps step took 156 s at ss and read 0.2923 dB against 0.2970 dB at 5 ps, but at ff it read 0.3375
  and 0.3148 dB (I and Q) against 0.3429 and 0.3443 dB at 5 ps in the same window. Not kept.
- A raised-cosine rise of the desired tone written as ``sin(2*pi*{flo+5e6}*time)`` in a B source gave
  no tone at all (a 0.3 mV residue near DC at the pins). ngspice 45 reads a sum in braces inside a B
  source expression wrongly, while a parameter of its own (``{blockerfreq}``) works. The rise was
  dropped, since it did not help, and the desired tone stays a plain sine source.

Repeat on a reordered netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new bench was run at ss, 0.85 GHz on the merged netlist and on a copy whose 344 capacitance cards
were shuffled in place (Python ``random.seed(2024)``, names kept, so the order no longer follows the
names), through a configuration equal to ``signoff/frontend.toml`` but for the ``[[cell]]`` extracted
key (not committed):

- ``signoff sim signoff/frontend.toml function --corner ss --at flo=0.85e9 --samples 0``
- ``signoff sim signoff/frontend_shuffled.toml function --corner ss --at flo=0.85e9 --samples 0``

We predicted a difference under 0.005 dB from the 0.01 mV of residual left at a 5 ps step. Both read
compression_db 0.297 (I 0.29658 dB, Q 0.29700 dB from the saved waveforms, the same to five digits),
blocked_gain_db 32.816, tia_blocker_mv 14.079 and drift_mv_us 0.021.

Figures of the new bench, each from ``signoff sim signoff/frontend.toml function --corner C --at
flo=0.85e9 --samples 0`` (extracted LNA, new merge, 5 ps), with the predictions made from the long runs
before each final run:

======  ====================  ================  ===============  ==============  ============  ========
corner  compression_db        predicted         blocked_gain_db  tia_blocker_mv  drift_mv_us   CPU
======  ====================  ================  ===============  ==============  ============  ========
tt      0.2354 (old 0.229)    0.235 +- 0.01     32.155 (32.15)   18.24 (18.22)   0.21 (1.9)    214 s
ss      0.2970 (old 0.389)    0.296             32.816 (32.74)   14.08 (14.05)   0.02 (15.2)   218 s
ff      0.3443 (old 0.357)    0.344             30.146 (30.12)   23.36 (23.33)   0.33 (4.0)    215 s
======  ====================  ================  ===============  ==============  ============  ========

The old figures in parentheses are from the old bench on this build (table above). The drift is in the
800 to 1000 ns window for the new bench and in 700 to 900 ns for the old. One function run now takes
about 215 s of CPU at every corner against 123 to 146 s, about 1.6 times. Of that, 100 ns of run length
is about 11 % and the 5 ps step the rest (a 10 ps step took 156 s at ss).

Model bench
~~~~~~~~~~~

The model bench composes ``bench/function.sp`` for its three transistor runs, so they take the ramp, the
windows and the 5 ps step, and ``model::bench::outputs`` now reads the second window from each run's
``function.par`` (known answers in ``tests/model_fit.test``, outputs-1 to outputs-3). Each drop is still
read against the run without blocker in the same window.

Before the run we predicted from the function bench at ss (0.297 dB at -8 dBm) a drop of about 0.30 dB
at -8 dBm, 0.019 dB at -20 dBm if the drop scales with the blocker's power, and with the cubic fit
(1 + k3 E^2 = 10^(-0.30/20) at -8 dBm, 10^(-1/20) at the 1 dB point) a compression point near
-2.9 dBm.

``make model CORNER=ss`` (new merge and bench) read:

=============================  ==========
figure                         ss
=============================  ==========
transistor drop at -20 dBm     0.0207 dB
transistor drop at -8 dBm      0.2988 dB
fitted drop at -20 dBm         0.0186 dB
bcp_dbm                        -2.926
oob_iip3_dbm                   16.26
gain_error_db                  0.763
model / transistor gain        33.88 / 33.12 dB
CPU (user)                     680 s, 3 min 55 s of wall time
=============================  ==========

k5 came out positive, so the fit took k3 alone through -8 dBm, and the -20 dBm point stays as a residual
(0.0186 fitted against 0.0207 measured, where the old bench read 0.021 against 0.133 dB at ss). The
drops now scale with the blocker's power, as a cubic stage should. The gain error is 0.76 dB against
0.68 dB in the CI run at 449b30a, which had no mixer plate estimate.

The old bench and merge on the same build (``signoff sim signoff/frontend.toml model --corner ss
--samples 0`` on a copy of 98c3287 with this build's old merged netlist) read bcp_dbm -4.043, drops of
0.0856 and 0.3881 dB at -20 and -8 dBm (fitted 0.024 dB at -20 dBm), oob_iip3_dbm 15.14 and
gain_error_db 0.766, in 414 s of CPU (2 min 16 s of wall time). The CI run at 449b30a read -4.0 dBm and
a clean clone -1.2 dBm. The new model bench takes 1.65 times the CPU (680 s against 414 s), almost all
of it in the three function runs.

The same model bench on the shuffled netlist (``signoff sim`` with the copied configuration, ``model
--corner ss --samples 0``, 682 s) read every figure the same to the printed digits: bcp_dbm -2.926,
drops 0.0207 and 0.2988 dB, gain_error_db 0.7626.

TIA first stage
---------------

The first stage of each TIA was rebuilt for noise (design review X2 and X3). The pair runs at a
higher current with half the gate, and the diode and cross-coupled loads gave way to degenerated
current sinks with a common-mode loop of their own. The second stage, the output common-mode loop,
R_F, C_F and the nulling resistor are unchanged.

==============  ==========================================  ===========  =============================================
device          size                                        current      purpose
==============  ==========================================  ===========  =============================================
MT              pfet_01v8 W=800 L=1                         2.0 mA       tail, 40 times the 50 uA of MPB
M1P, M1P2       pfet_01v8_lvt W=960 L=0.5 (two a side)      1.0 mA       pair, bulk at vdd
M1N, M1N2
MFP, MFN        nfet_01v8 W=180 L=1, 300 ohm (RDP, RDN)     0.88 mA      fixed sinks, about 90 % of the pair current
MFR, RDR        nfet_01v8 W=7.5 L=1, 7.2 kohm               37 uA        master of the fixed sinks, 1/24
MPF             pfet_01v8 W=15.4 L=1                        37 uA        master current from pb
MTP, MTN        nfet_01v8 W=12 L=1                          60-80 uA     common-mode sinks, gates on c1i
MDP, MDN        nfet_01v8_lvt W=3 L=1, diode                10 uA        hold x1's common mode with the loop open
RSP, RSN        res_high_po 9.3 kohm                                     sense of x1's common mode (x1cm)
MPR, MR2        pfet_01v8 W=15.5 / nfet_01v8_lvt W=8 L=1    37.5 uA      replica of M2N at 1/8 (vref1)
MAT             pfet_01v8 W=23 L=1                          57 uA        amplifier tail
MA1, MA2        pfet_01v8_lvt W=40 L=1                      28 uA        amplifier pair, x1cm against vref1
MAD1, MM1       nfet_01v8 W=4 L=1                           28 uA        mirror of MA1's current out of c1o
MPO             pfet_01v8 W=11.2 L=1                        28 uA        standing current into c1o
MAD2            nfet_01v8 W=4 L=1                           28 uA        output diode at c1o
M2P, M2N        nfet_01v8_lvt W=64 L=1                      270-300 uA   second stage, gate on x1
CCP, CCN        cap_mim_m3_1 W=L=7.75                                    C_c 0.12 pF (was 0.2 pF)
==============  ==========================================  ===========  =============================================

The common-mode loop compares the midpoint of the two sense resistors with vref1, the gate voltage of
a replica of the second-stage device at 1/8 of its width and current. It holds x1 at the level where
M2P and M2N draw 8 times the replica's 37.5 uA, so the second stage's current is a width ratio, as
it was with the diode loads. The amplifier's output c1o carries MPO's standing current plus the
difference of MA2's and MA1's currents, so a change of its tail current does not reach the loop.
The loop drives the small sinks alone, and the fixed sinks take a fixed share of the pair current
set by width ratios of pb's mirrors. That share stays within 0.3 % between tt, ss, ff and the ff
crossing at 1.62 V (block bench), so the loop only trims a few percent.

The stage's gain now comes from its node resistance, which is mostly the pair's own output
resistance (about 1.4 kohm a side at L=0.5). The first-stage gain rose from about 7 to about 15.

The loop leaves the cell through the ports c1o and c1i, and ``frontend`` ties them as it does the
other loops, so the stability bench breaks it and reports its margin as ``pm_tia_c1`` (a project row,
45 degrees or more).

The TIA block bench starts one TIA with its inputs, outputs, x1 nodes, sense midpoint, replica,
amplifier nodes, tail, pb and both loops' nodes at vdd (``.ic``). It settles to within 100 mV of
vcmbb in 0.95, 1.61 and 1.13 us at tt, ss and ff (``ngspice -b`` on copies of ``bench/tia_block.sp``
with the corner's ``.lib``, supply and temperature). At the crossings, run before the first stage and
the loops were added to the ``.ic`` (inputs and outputs at vdd only), it settled in 0.81 to 1.65 us. The
pair keeps 0.27 V of Vsd over 0.13 V of Vdsat at ff, 85 C, 1.62 V and 0.40 over 0.12 V at ff, 85 C,
1.98 V (Crossings on the rebuilt TIA).

Predictions
~~~~~~~~~~~

Written before the first front-end run, from the budget table and the block bench's operating point
(tt):

- Loads: the diode and cross-coupled pair gave 4kT gamma (gm_d + gm_x), about 4.4 mS at 0.6 mA a side,
  and would give about 9 mS at twice the current. Sinks with 300 ohm give about 3 to 4 mS at 1.2 mA,
  near 4kT/R. Referred to the input through a pair gm of about 13.7 mS against 6.85 mS, the loads'
  term falls to about 0.2 of today's, and the pair's own term to about 0.5.
- Noise at tt, 1.0 GHz: the baseband from 2.16 to about 1.6 of the noise factor, 8.18 to about 7.8 dB.
  At ff, 0.7 GHz the LNA's terms alone are near 7.4 dB, so that point stays above 7 dB.
- The TIA's gain at 5 MHz rises with the first-stage gain, by about 6 dB, and its input impedance
  falls by about half. With R_C held, A/R_C doubles and the I-Q loop loses its damping, so R_C must
  scale with A (about 10 kohm) and the lead inversely (about 1.8 pF).
- Power +4.3 mW at 2.4 mA of tail current, from the review.
- Offset (stated before the mismatch run of CI): the pair's Vth mismatch rises by the square root of 2
  with half the gate area, and the degenerated sinks mismatch less than the diode loads did, so the
  untrimmed offset's sigma rises from 12.2 mV to about 13 to 14 mV.

Block figures
~~~~~~~~~~~~~

TIA block bench, tt (``ngspice -b bench/tia_block.sp``), schematic:

=========================  ===================  =============================  ========================
figure                     old first stage      first cut (2.4 mA, no diodes)  final (2.0 mA)
=========================  ===================  =============================  ========================
open-loop gain, 5 MHz      29.4 dB, -11.0 deg   36.2 dB, -9.7 deg              34.6 dB, -8.7 deg
input impedance, 5 MHz     552 ohm              256 ohm                        305 ohm
differential loop margin   113 deg              79 deg                         87 deg
output CM loop margin      61 deg               69 deg                         62 deg
output common mode         0.521 V              0.525 V                        0.539 V
current of one TIA         1.72 mA              2.81 mA                        2.47 mA
=========================  ===================  =============================  ========================

The front-end figures of the final design are in the tables of the next section and in Rows still
missed. Against the predictions:

- The TIA's gain at 5 MHz rose by 5 to 7 dB and its input impedance fell by 45 to 55 %, as predicted.
  The first front-end run with R_C and the lead unchanged gave pm_tia 0.9 degrees at tt (T1 below).
- With R_C 10.5 kohm and a 1.8 pF lead, the noise estimate at tt, 1.0 GHz was 7.50 dB against the
  7.8 dB predicted, on the old mixer. The final design reads 7.53 dB there, after the lean and the
  larger C_NP that the rejection row needed.
- The split by device (next section) puts the TIA's first-stage loads at 0.29 and its pair at 0.23 of
  the noise factor at tt, 1.0 GHz. On the baseline with the LNA load changes (scaled from the plate
  baseline) they were about 0.51 and 0.42, so the loads fell to 0.55 of their term, not 0.2. The
  common-mode sinks MTP and MTN, undegenerated, make as much noise as the fixed sinks with their
  resistors (0.09 against 0.16).
- Offset: the CI mismatch run gave a sigma of 11.4 mV against 12.2 mV before, so the predicted rise
  did not appear. Which device sets the offset now was not examined.
- The second-pole capacitor was not topped up for the smaller gate (X3). The blocker at the TIA input
  in the CI run is 21.9, 16.4 and 28.4 mV at tt, ss and ff against 20.7, 16.0 and 26.4 mV before, and
  the compression 0.33, 0.39 and 0.45 dB against 0.30, 0.38 and 0.43 dB (function bench, 0.85 GHz).
  The model's compression point is -4.5, -4.8 and -5.7 dBm against -2.9, -4.0 and -4.6 dBm, still above
  the -6 dBm that the budget allows the noise to spend.
- Power: the 2.4 mA tail gave 50.80 mW at tt, 0.9 GHz with the stacked C_AC and the wider switches,
  over the 50 mW row, so the tail is 2.0 mA (1.67 times the old current). The final design reads
  49.43 mW there.

Failures met
~~~~~~~~~~~~

- First plan, loads with their gates on the sensed common mode and no amplifier: x1 then sits at the
  load's Vgs plus the 0.24 to 0.36 V across the degeneration, 0.86 to 0.99 V, and the pair at L=0.5
  (bulk at its source) went into triode at every corner, with Vsd 0.05 to 0.15 V (block bench). The
  amplifier and the replica fix x1 at the second stage's Vgs, about 0.65 V, which the degeneration
  no longer adds to.
- At ff, 85 C and 1.62 V the pair's Vsg falls to 0.36 V and its Vsd to 0.09 V. The pair's bulk was
  moved to vdd, which raised its Vsg there by 0.13 V.
- With fixed sinks at 85 % by plain width ratios, the common-mode amplifier had to carry a 5 %
  error of the sinks' drain voltage and sat 35 to 56 mV off balance. The second stage then drew 385 to
  440 uA instead of 310 uA and the output common mode fell 50 to 130 mV below vcmbb. MPF was widened
  for the sinks' drain voltage, which put the share within 0.3 % at every corner.
- The stability bench read the first-stage loop at ss as positive feedback ("the loop gain starts at
  -180 degrees"), while tt and ff were normal. A DC sweep with the loop opened at c1 found a second
  equilibrium with the TIA outputs near ground: with the loop open, x1's common mode had only the
  sinks' and pair's output resistance (about 33 kohm), and the tail's output conductance with R_F
  closed a positive loop through the input common mode. Making the amplifier's output the difference
  of its two halves (MM1, MPO) did not change this, and a tail at L=2 made the output common-mode
  loop read the same way at ss, so it was undone. The small diodes MDP and MDN (10 uA) hold x1's
  common mode to a few kohm when the loop is opened, and every corner then reads normally.
- The diodes were first drawn on top of the output stage's sink, so outn was shorted to vss. xschem
  reported the short and exited with status 10, but the netlist was written, and runs made while
  the exit status was not read used it. Those runs (T11) are void. The Makefile now deletes a netlist
  whose xschem run failed (``.DELETE_ON_ERROR``).
- After the tail went to 2.0 mA the first-stage loop crossed at 110 to 124 MHz with 43 to 55 degrees at
  ss, against the pole at c1o. The common-mode sinks now take 3 times MAD2's current instead of 6
  times, which halves the loop gain, and the loop crosses at 56 MHz with 87 to 92 degrees.
- A planted fault with the two Miller capacitors crossed to the other half's first-stage node was
  meant to replace the lead's fault while the design had no lead. It is not caught: pm_tia rose to
  59.5 degrees at tt and 51.2 at ff, tia_flat_gain read -7.2 degrees and the power-up rows did not
  move, because the crossed capacitors bootstrap the second stage instead of closing a positive loop.
  It stays in the configuration as a listed miss (``signoff/pending``).

R_C, its lead and C_NP on the new TIA
-------------------------------------

The TIA's higher gain changes A/R_C, so R_C, its lead and then the N-path levers of the N-path ratio
budget were worked again. Each attempt is one ``signoff sim signoff/frontend.toml`` run per figure
(tones at ss, 1.0 GHz for the rejection, noise at tt, 1.0 GHz, stability at the corner named), LNA
extracted, the other blocks as schematics with the plate and wire estimates. From T12 on, the mixer
carries the stacked C_AC and the wider switches. Before the grid, only the direction was written
down: less R_C and less lead lean Z_NP further, which raises the rejection and costs loop margin.

=====  ==========================================================  ==========  ===========  =====================
run    change                                                      rejection   noise tt     pm_tia (corner)
=====  ==========================================================  ==========  ===========  =====================
T1     2.4 mA first cut, R_C 5.0 kohm, lead 3.6 pF (as before)     14.67 dB                 0.9 deg (tt)
T2     R_C 10.5 kohm, lead 1.8 pF                                  12.29 dB    7.50 dB      66.3 deg (tt)
T3     R_C 7.6 kohm, lead 1.8 pF                                   12.66 dB                 62.0 deg (tt)
T4     R_C 5.0 kohm, lead 1.8 pF                                   12.91 dB                 46.6 deg (tt)
T5     R_C 10.5 kohm, no lead                                      13.53 dB                 75.6 deg (tt)
T6     R_C 7.6 kohm, no lead                                       14.19 dB                 50.0 deg (tt)
T7     R_C 5.5 kohm, no lead                                       14.63 dB                 21.8 deg (tt)
T8     R_C 9.0 kohm, no lead                                       13.82 dB                 63.7 (tt), ss void
T12    T8 with the diodes and the stacked C_AC                     14.01 dB    8.23 dB      73.7 / 81.4 / 67.7
T13a   2.0 mA tail, R_C 9.0 kohm, no lead                          13.42 dB    8.41 dB      77.0 deg (ss)
T13b   2.0 mA, R_C 10.5 kohm, lead 1.8 pF                          12.64 dB    7.65 dB      78.2 deg (ss)
T13c   2.0 mA, R_C 7.5 kohm, lead 0.9 pF                           13.67 dB    7.73 dB      86.6 deg (ss)
T14d   first-stage loop gain halved, R_C 6.0 kohm, lead 0.9 pF     14.14 dB    7.41 dB      71.3 deg (ss)
T14e   R_C 6.0 kohm, no lead                                       14.40 dB    7.59 dB      45.8 deg (ss)
T15f   R_C 5.0 kohm, lead 0.9 pF                                   14.93 dB    7.08 dB      58.2 / 50.8 / 44.7
T15g   R_C 5.0 kohm, lead 1.35 pF                                  14.57 dB    7.10 dB      63.8 deg (ss)
T15h   R_C 4.2 kohm, lead 0.9 pF                                   15.07 dB    7.04 dB      42.6 deg (ss)
T16i   T15f with C_c 0.12 pF                                       14.89 dB                 53.7 (tt), 46.9 (ff)
T16j   R_C 4.6 kohm, lead 1.35 pF                                  14.67 dB                 52.2 (tt), 46.0 (ff)
T16k   T16i with R_C 4.6 kohm                                      14.98 dB                 46.5 (tt), 40.6 (ff)
T17l   T16i with C_NP 23 units (from 18)                           15.17 dB    7.53 dB      54.8 / 63.7 / 47.7
T17m   T17l with R_C 4.2 kohm                                      15.45 dB                 35.8 deg (ff)
T17n   T16i with C_NP 21 units and R_C 4.6 kohm                    15.23 dB                 41.3 deg (ff)
=====  ==========================================================  ==========  ===========  =====================

Three margins are tt / ss / ff. T11 (the diodes while outn was shorted) is left out, and T9 and T10
are the failures above. T17l is the design. Its noise estimate at ff, 0.7 GHz is 8.11 dB against 8.03
dB for T15f, and T13b gave the lowest noise at the worst rejection.

- The lead damps the I-Q loop at ff and costs rejection at ss. Without the TIA's phase to spare,
  the faster TIA bought it back: the loop now holds 47.7 degrees at ff with a quarter of the old
  lead.
- The margin at ff and the rejection at ss, 1.0 GHz trade almost one for one through R_C: T15f, T16k
  and T17m stand 0.1 to 0.3 dB from 15 dB or 2 to 9 degrees from 45.
- More C_NP (T17l) moved the rejection at ss, 1.0 GHz by 0.28 dB and added 0.45 dB of noise at tt,
  1.0 GHz, as the N-path budget found on the old design (cnp23). It also held the margin at ff.
- The smaller Miller capacitor (T16i) gave 2 to 3 degrees at tt and ff, and its block-bench margin
  stays near 86 degrees.

Stacked C_AC and the wider switches
-----------------------------------

The combination combo2b of the N-path ratio budget is now in the mixer: C_AC doubled in the same
footprint as stacked MIM, the eight switches 1.5 times wider (W=225, nf=45), the LO driver's last
stage 1.5 times wider (M7 W=180, M8 W=90, nf=9) and its third-stage pull-down at W=14.5. Every front-end figure in this section is on the old TIA, with R_C 5.0 kohm, its 3.6 pF lead and
C_NP of 18 units. The TIA's first stage and those three were changed afterwards (TIA first stage,
and R_C, its lead and C_NP on the new TIA).

Each side of C_AC is 22 ``sky130_fd_pr__cap_mim_m3_1`` units with 22 ``sky130_fd_pr__cap_mim_m3_2``
units stacked over them. The kit gives both devices the same model in the combined library (2.0 fF/um2
nominal, 2.23 fF/um2 at high C, ``sw_cap_mim_ca`` with the same width bias), and the same symbol
(pins c0 and c1). In Magic's extraction c0 is the device layer (capm or cap2m, the top plate, reached
through via3 to met4 or via4 to met5) and c1 the bottom plate (met3 or met4). The stack is therefore
wired as follows:

- met4 is the top plate of the lower unit and the bottom plate of the upper one, and is the LNA side
  (``inp``, ``inn``);
- met3 (bottom of the lower unit) and met5 (top of the upper unit) are tied together on the switch
  side (``rfp``, ``rfn``).

So the met3 plate stays on the switch side, as the schematic had it, and the met4 between the two is
shielded from the substrate by the met3 beneath it. ``spice/plates.spice`` keeps its met3 estimate on
``xmixer.rfp`` and ``xmixer.rfn``, now 298 fF a side, since the wire along the switch row grows from 60
to 90 um with the wider switches (6 to 9 fF). The LNA side gets no plate term.

The stack was not drawn, and the kit's generators do not draw it as they stand. Each generator brings
both of its plates up to its own top metal, the bottom plate through a strap of vias beside the
plate (via3 to met4 for ``sky130_fd_pr__cap_mim_m3_1``, via4 to met5 for
``sky130_fd_pr__cap_mim_m3_2``). One unit of each, w=30 l=30, placed at the same origin and
flattened in Magic, has zero errors in Magic's full DRC style, with the two contact areas overlapping
in plan, but it extracts as the upper unit alone: the lower unit's two terminals land on one net,
because the upper unit's met4 plate covers the lower unit's met4 strap. The upper unit flipped
sideways in place still shorts the lower one and adds eight DRC errors (cap2m.8 against the via3
strap, via4 width). A stacked unit therefore needs its own drawing, with the lower unit's bottom-plate
strap kept clear of the upper unit's met4, and its footprint is somewhat larger than the 31.9 um of
met3 of one m3_1 unit. The plate estimate assumes the met3 outline of the present array.

Predictions
~~~~~~~~~~~

Written before the runs, from the previous design's CI figures at 1dedbfc (LNA extracted):

- Rejection. On the old LNA, combo2b moved Z_NP(+100) by -1.98 dB and the N-path ratio by +0.17 dB,
  and the rejection by +1.18 dB at ss 1.0 (+1.51 ss 0.7, combo2 +1.15 tt 1.0, +0.79 ff 1.0). The part
  above the ratio's own change scales with how much the LNA output dilutes Z_NP at LO+5 MHz, which
  fell from 3.44 dB (15.24 - 11.80) to 2.4 dB (15.5 - 13.10) with X4 and X5. Scaled by 0.70:
  ss 1.0 13.98 dB, ss 0.7 14.8 dB, tt 1.0 15.0 dB, ff 1.0 15.35 dB, ff 0.7 15.7 dB.
  A plain eq. 9 with a fixed C_out and the measured Z_NP of the old probe gives only +0.1 to +0.3 dB
  (it gave +0.11 dB on the old LNA against 1.18 measured), so that is the low bound.
- Power at tt 0.9: 46.4 mW (driver and switches only, +3.8 mW as on the old LNA).
- Noise: +0.05 to +0.1 dB, tt 1.0 8.25 dB, ff 0.7 8.62 dB.
- pm_tia (frozen LO): +11 to +14 deg, tt 64, ss 62, ff 65 deg. pm_tia_cm and pm_lna_cm within 3 deg
  of previous (ss 66.3 / ff 73.2, and pm_lna_cm 57.6 worst at tt).
- Function ss 0.85: compression falls with \|Z_L(+100)\|, 0.38 to about 0.27 dB; blocker at the TIA
  input unchanged at 16 mV.
- Gain within 0.3 dB of the previous design, Re(Zin) at code 8 down 1 to 3 ohm, so S11 at code 8 a little worse
  at 1.0 GHz.
- LO block: 9.9 / 3.1 ps dead at ss cold 1.0 / 0.7 GHz, 7.0 ps at ff high RC 1.0 GHz, no overlap
  (the combo2b probe's figures). Mixer block ratio: 6.1 to 6.5 at ss cold and about 7.8 at ff high RC
  (previous design 6.1 and 7.6), written after that run had started and before it was read.

LO driver and mixer block benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tclsh tcl/crossings.tcl POINT lo_block`` at the four crossings, on the new driver and switches
(schematic):

============  ======  =========  ============  ==============  ==========
crossing      LO      dead time  overlap       conduction min  power
============  ======  =========  ============  ==============  ==========
ss_cold       0.7     3.07 ps    0             24.78 %         8.33 mW
ss_cold       0.9     6.30 ps    0             24.41 %         10.65 mW
ss_cold       1.0     9.90 ps    0             24.00 %         11.73 mW
ff_high_rc    0.7     6.21 ps    0             24.55 %         14.53 mW
ff_high_rc    0.9     6.53 ps    0             24.39 %         18.66 mW
ff_high_rc    1.0     7.00 ps    0             24.30 %         20.70 mW
ss_low_rc     0.7     2.68 ps    0             24.81 %         8.29 mW
ss_low_rc     1.0     9.47 ps    0             24.04 %         11.68 mW
ff_hot_low    0.7     16.86 ps   0             23.81 %         8.92 mW
ff_hot_low    1.0     19.67 ps   0             23.03 %         12.65 mW
============  ======  =========  ============  ==============  ==========

Predicted from the combo2b probe: 9.9 and 3.1 ps at ss_cold, 1.0 and 0.7 GHz, 7.0 ps at ff_high_rc,
1.0 GHz, no overlap. Measured the same. The smallest gap is 2.68 ps at ss_low_rc, 0.7 GHz. The previous
driver gave 7.1 ps at ss_cold and 4.4 ps at ff_high_rc, 1.0 GHz.

``tclsh tcl/crossings.tcl POINT mixer_block`` (0.85 GHz LO, the bench's 1.5 kohm and 0.6 pF stand-in
for the LNA, no plate estimates, the old TIA):

============  ==============  ===============  ========  ================  =========  ===============
crossing      zl5             zl100            ratio     znp5 / znp100     gain I     blocker at TIA
============  ==============  ===============  ========  ================  =========  ===============
ss_cold       100.5 ohm -31   13.71 ohm -50    7.33      123.6 / 14.34     -2.53 dB   44.1 mV
ff_high_rc    94.5 ohm -54    11.86 ohm -60    7.97      130.0 / 12.36     -0.91 dB   45.6 mV
============  ==============  ===============  ========  ================  =========  ===============

The previous design read ratios of 6.1 and 7.6 at these crossings. The prediction (6.1 to 6.5, about 7.8) was
low at ss_cold by 1.0 dB.

Front-end figures
~~~~~~~~~~~~~~~~~

Every figure below is one ``signoff sim signoff/frontend.toml BENCH --corner C [--at flo=F] --samples
0`` on commit d6ea82a (LNA extracted from ``make core``, the other blocks as schematics with the wire
and plate estimates, the old TIA). The previous design's figures are from the clean-clone CI run at 1dedbfc and the
final-state tables of the LNA output load notes. Tones run at code 8.

=========  ==========  ==========  ==========  =========  ===============  ================  ================
point      rejection   predicted   before      change     zl5              zl100             \|Zin\| LO+100
=========  ==========  ==========  ==========  =========  ===============  ================  ================
ss, 1.0    14.16 dB    13.98 dB    13.10 dB    +1.06 dB   92.8 ohm -28     15.39 ohm -45     22.05 (22.98) ohm
ss, 0.7    15.37 dB    14.8 dB     13.83 dB    +1.54 dB   103.4 ohm -10    14.35 ohm -51     21.43 (22.46) ohm
tt, 1.0    15.35 dB    15.0 dB     14.18 dB    +1.17 dB   103.9 ohm -13    13.41 ohm -57     22.03 (22.93) ohm
ff, 1.0    15.39 dB    15.35 dB    14.75 dB    +0.64 dB   105.0 ohm -3     13.86 ohm -60     23.18 (23.78) ohm
ff, 0.7    16.35 dB    15.7 dB     15.03 dB    +1.32 dB   126.0 ohm -12    14.97 ohm -64     23.45 (23.49) ohm
tt, 0.9    15.69 dB                                       102.1 ohm -14    13.52 ohm -56     21.93 ohm
=========  ==========  ==========  ==========  =========  ===============  ================  ================

\|Zin\| at LO+100 MHz on the previous design is given in parentheses. The previous design's Z_NP at LO+5 MHz was 113.2, 113.1, 106.8, 125.7 and 136.6 ohm at the five points, in the
order of the table.

=========  ============================  =================  ================  ==============
point      gain (before)                 Re(Zin), Im(Zin)   S11 at code 8     power
=========  ============================  =================  ================  ==============
ss, 1.0    34.87 dB (35.1)               40.4, -6.6 ohm     -17.85 dB         38.46 mW
ss, 0.7    35.65 dB                      41.2, +14.1 ohm    -14.87 dB         35.04 mW
tt, 1.0    34.13 dB (34.4)               44.0, -3.3 ohm     -22.79 dB         47.48 mW
ff, 1.0    32.15 dB (32.5)               46.9, -4.7 ohm     -24.76 dB         58.00 mW
ff, 0.7    33.05 dB                      46.3, +20.5 ohm    -13.49 dB         51.82 mW
tt, 0.9    34.41 dB                      46.1, +2.2 ohm     -26.67 dB         46.39 mW
=========  ============================  =================  ================  ==============

The power row (tt, 0.9 GHz, 50 mW) reads 46.39 mW against 42.64 mW on the previous design, as predicted (46.4 mW).
The 58.0 mW at ff, 1.0 GHz is no row, though ``signoff sim`` applies the limit at every corner it is
asked for and so exits 1 there.

(prediction for tt 0.7 GHz, written as its run started: about +1.4 dB from the ss and ff changes at
0.7 GHz, 16.0 dB against the previous design's 14.61 dB. Trim at ss, written before its run: Re(Zin) at 0.85 GHz
falls 2 to 4 ohm with Z_L at LO+5 MHz, about 1.8 ohm a code, so code 11 or 12 against the previous design's 10, inside
the 1 to 14 row, and S11 after trim within 1 dB of the previous design's -14.1 / -28.2 / -21.2 dB.)

tt, 0.7 GHz (``tones --corner tt --at flo=0.7e9``): 16.05 dB of rejection against 14.61 dB on the previous design
(+1.44 dB, predicted 16.0 dB), zl5 109.9 ohm -8, zl100 14.06 ohm -59, gain 34.99 dB, Re(Zin) 42.3 ohm,
S11 at code 8 -13.49 dB, \|Zin\| at LO+100 MHz 21.62 ohm.

So the rejection row is met at five of its six points, and ss, 1.0 GHz misses by 0.84 dB.

Noise, ``noise --corner C --at flo=F``:

=========  ==========  ==========  ==========  ==================  ===============================
point      nf          predicted   before      in-band load        shares: CS, load, mixer, TIA
=========  ==========  ==========  ==========  ==================  ===============================
tt, 1.0    8.20 dB     8.25 dB     8.18 dB     101.2 - j23.4 ohm   35.9, 12.2, 13.1, 20.0 %
ff, 0.7    8.81 dB     8.62 dB     8.55 dB     123.1 - j26.8 ohm   36.7, 11.7, 10.3, 21.0 %
=========  ==========  ==========  ==========  ==================  ===============================

The noise is unchanged at tt, 1.0 GHz, but rose 0.26 dB at ff, 0.7 GHz, the row's worst point. There
the in-band load fell from 136.6 to about 126 ohm and turned capacitive, so the baseband terms are
referred through a smaller load.

Loop margins, ``stability --corner C`` (LO frozen, phase 0 conducting):

======  ===================  ===================  ===================
corner  pm_tia (before)       pm_tia_cm (before)   pm_lna_cm (before)
======  ===================  ===================  ===================
tt      63.8 deg (53.2)      67.9 deg             57.5 deg (57.6)
ss      60.3 deg (48.3)      66.8 deg (66.3)      64.3 deg (64.4)
ff      61.9 deg (54.5)      73.5 deg (73.2)      57.7 deg (57.9)
======  ===================  ===================  ===================

Predicted: pm_tia 64, 62 and 65 degrees, the others within 3 degrees of the previous design. The frozen LO ties
the LNA's output conductance to the I nodes through C_AC, and the doubled C_AC ties it twice as hard
at the loop's crossover (7 to 11 MHz), which is where the 7 to 12 degrees come from. A running LO
shares that conductance among four nodes, so this margin is the bench's until a running-LO check
confirms it, and it must not be spent on R_C or the lead before then.

Function, ``function --corner ss --at flo=0.85e9``: compression 0.356 dB (predicted 0.27 dB, previous
0.37 dB in the final-state table, 0.38 dB in CI), 16.04 mV of blocker at the TIA input (predicted 16 mV, previous 16.0 mV), blocked gain 34.83
dB (previous design 35.03 dB), drift 0.11 mV/us. The compression fell less than \|Z_L(+100)\| predicted, so the
LNA output's own nonlinearity at the blocker is not the whole term.

The previous design at ss, 1.0 GHz was run once more beside these (``tones --corner ss --at flo=1e9`` on a
plain copy of 1dedbfc's sources with this build's extracted LNA) for the figures the CI tables do not
give. It repeats the CI rejection (13.104 dB) and reads zl5 113.2 ohm -11, zl100 18.92 ohm -42, gain
35.07 dB, Re(Zin) 44.3 ohm, S11 at code 8 -21.07 dB and 34.95 mW at ss. Against it, combo2b takes
3.9 ohm off Re(Zin) at code 8 (40.4 ohm) and 3.2 dB off S11 at code 8 (-17.85 dB), and lowers
\|Z_NP\| by 1.73 dB at LO+5 MHz and by 1.81 dB at LO+100 MHz, so the N-path's own ratio moved only
0.08 dB. The rejection gained 1.06 dB because the LNA output still dilutes Z_NP at LO+5 MHz and much
less at LO+100 MHz (eq. 9 of the reference, Section 5.1).

Probe at LO+100 MHz
~~~~~~~~~~~~~~~~~~~

One probe on a scratch copy of d6ea82a (not committed): the switches 2 times the previous design's width (W=300,
nf=60) with the driver scaled to match. The driver needed its stages 2 and 3 scaled too. The LO
driver block bench (``tclsh tcl/crossings.tcl POINT lo_block`` on the copy) gave, at ss_cold and
0.7 / 1.0 GHz, then ff_high_rc at 0.7 / 1.0 GHz:

======================================================  ====================  ====================
driver (switches W=300)                                 ss_cold 0.7 / 1.0     ff_high_rc 0.7 / 1.0
======================================================  ====================  ====================
M7 240, M8 120, stage 3 as combo2b (M5 39, M6 14.5)     1.29 ps overlap /     7.0 / 9.6 ps dead
                                                        15.4 ps dead
stage 3 x4/3 (M5 52, M6 19.33, nf=4)                    14.0 / 26.0 ps dead   9.2 / 10.7 ps dead
stage 2 x4/3 too (M3 16, M4 8)                          3.0 ps overlap /      5.8 / 6.4 ps dead
                                                        4.8 ps dead
and M6 18 (kept)                                        3.5 / 11.7 ps dead    8.6 / 9.4 ps dead
======================================================  ====================  ====================

The kept driver also leaves 3.1 / 11.2 ps at ss_low_rc and 18.6 / 21.5 ps at ff_hot_low, with no
overlap anywhere.

Prediction, written before its front-end runs. The probe sw300 has the switches W=300 nf=60, driver M7
W=240 and M8 W=120 (nf=12), stage 3 M5 W=52 and M6 W=18 (nf=4), stage 2 M3 W=16 and M4 W=8. Predicted
from the budget's fitted R_SW (1.14 R_SW + 4.7 ohm, R_SW 4.7 ohm at W=300 against 6.2 ohm): the real
part of Z_NP(+100) falls 1.7 ohm (10.9 to 9.2 ohm), \|Z_NP(+100)\| by 0.66 dB, and about a third of that
is lost in band to the larger harmonic shunt, so rejection at ss 1.0 GHz +0.45 dB, 14.6 dB. Power at tt
0.9 GHz about 50.3 mW (the LO block's +3.3 mW at ss_cold, 0.9 GHz, scaled to 1.8 V), so the power row is
expected to miss by a few tenths of a mW.

Front-end figures of the probe (``tones``, LNA extracted):

====================  =================  ==================  ======================
figure                combo2b            sw300, predicted    sw300, measured
====================  =================  ==================  ======================
rejection, ss 1.0     14.16 dB           14.6 dB             14.55 dB
zl5 / zl100, ss 1.0   92.8 / 15.39 ohm                       87.3 / 13.04 ohm
power, tt 0.9         46.39 mW           about 50.3 mW       50.43 mW (row missed)
rejection, tt 0.9     15.69 dB                               15.43 dB
====================  =================  ==================  ======================

The wider switches buy 0.39 dB at ss, 1.0 GHz, short of the 0.84 dB the row needs, and miss the power
row by 0.43 mW. They also cost 0.26 dB of rejection at tt, 0.9 GHz, where Z_NP at LO+5 MHz fell by 8 %
with the larger harmonic shunt. The probe was not kept. A switch width between the two (about 1.75
times the previous design's) would fit under 50 mW by about 1.6 mW for about 0.2 dB, but the TIA rebuild is likely
to need that power, so it was not run. No other mixer-side lever at LO+100 MHz is left that costs
neither power nor noise: the kit has only two MIM layers, so C_AC cannot grow again in the same
footprint, and C_AC in a larger footprint brings its met3 plate into the harmonic shunt (probe
cac2plate of the N-path ratio budget).

(prediction for function at ff, 0.85 GHz, written before its run: compression 0.41 dB against the previous design's
0.43 dB, as at ss, and the blocker at the TIA input unchanged at 26.4 mV)

Function at ff, 0.85 GHz (``function --corner ff --at flo=0.85e9``): compression 0.375 dB (predicted
0.41 dB, previous 0.41 dB in the final-state table, 0.43 dB in CI), 26.39 mV of blocker at the TIA input
(predicted 26.4 mV, previous 26.3 and 26.4 mV), blocked gain 32.15 dB, drift 0.21 mV/us.

Trim at ss (``signoff sim signoff/frontend.toml trim --corner ss --samples 0``):

=======  =========  ==========================  ====================================
state    code       Re(Zin) at 0.85 GHz (ohm)   S11 after trim at 0.7 / 0.85 / 1.0 GHz
=======  =========  ==========================  ====================================
before   10         50.65                       -14.13 / -28.24 / -21.24 dB
combo2b  12         49.67 (code 13: 50.96)      -15.04 / -34.85 / -18.62 dB
=======  =========  ==========================  ====================================

The code moved by 2 as predicted and stays inside the 1 to 14 row with two codes to spare. S11 after
trim is 2.6 dB worse than previous at 1.0 GHz and better at 0.7 and 0.85 GHz, so the prediction of
"within 1 dB" held only at 0.7 GHz. Every S11 row keeps at least 7 dB of margin at ss. The slope is
about 1.4 ohm a code between codes 12 and 14 (1.7 to 1.9 ohm on the previous design), since Z_L at LO+5 MHz is lower.

Summary against the previous design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Rejection +0.64 to +1.54 dB at the six row points. The row is met at five of them and misses at ss,
  1.0 GHz (14.16 dB, 0.84 dB short). It was 13.10 dB there on the previous design.
- Power 46.39 mW at tt, 0.9 GHz (+3.75 mW), 3.6 mW under the row.
- Noise estimate unchanged at tt, 1.0 GHz (8.20 dB) and 0.26 dB worse at ff, 0.7 GHz (8.81 dB), the
  row's worst point. The noise row was missed on the previous design too.
- Loop margins: pm_tia up 7 to 12 degrees on the frozen-LO bench, the common-mode loops unchanged.
- Compression and the blocker at the TIA input unchanged or slightly better at ss and ff.
- Trim code at ss 12 against 10, S11 at 1.0 GHz after trim -18.6 dB against -21.2 dB.

The rejection gained a little less at ss, 1.0 GHz (+1.06 dB) than on the old LNA (+1.18 dB) and about
the same at ss, 0.7 GHz (+1.54 against +1.51 dB). The predictions, which scaled the old probe's gain by
the in-band dilution, came out 0.04 to 0.65 dB low at every point.

Failures met
~~~~~~~~~~~~

- The first driver for the sw300 probe (M7 W=240, M8 W=120, earlier stages as combo2b) overlapped
  adjacent gates by 1.29 ps at ss_cold, 0.7 GHz, and left 15.4 ps of dead time at 1.0 GHz, because
  its third stage now drove a third more gate. Scaling the third stage alone by 4/3 left 14 to 26 ps
  of dead time at ss_cold, since the second stage then slowed. Scaling the second and third stages
  together overlapped by 3.0 ps at ss_cold, 0.7 GHz. Backing the third-stage pull-down from W=19.33 to
  W=18 gave 3.5 to 11.7 ps at ss_cold and no overlap at any crossing. Each step was one pair of LO
  block runs on the probe's copy.
- The kit's two MIM generators overlaid at one origin pass Magic's DRC but short the lower unit (see
  the stack above), so Magic's DRC alone does not show that a stack is right. The extraction did.
- The sw300 probe missed the power row (50.43 mW) and was not kept.
- A plain eq. 9 with a fixed C_out and the old probe's measured Z_NP predicted +0.11 dB of rejection
  for combo2b on the old LNA, against 1.18 dB measured, because a fixed capacitive C_out adds to the
  capacitive swing of Z_NP at LO+5 MHz. The predictions above scaled the old probe's measured change
  with the in-band dilution instead.
- The trim bench at ss took 352 s of CPU in 293 s of wall time, so its points overlapped for part of
  the run, while the function run at ff was going too.

Not run
~~~~~~~

- pm_tia with a running LO. Every margin above is the frozen-LO bench's.
- Trim at tt and ff, noise at ss and at tt and ss, 0.7 GHz, function at tt, the stability, noise and
  function benches at the crossings, and the model bench (model_agreement and the compression point).
- The mixer block bench at the corners and at ss_low_rc and ff_hot_low, and the TIA and LNA block
  benches.
- A second probe (switches about 1.75 times the previous design's width, about 0.2 dB for about 2 mW).
- The stacked unit and array in layout (see the stack above: the kit's two generators overlaid short
  the lower unit).
- Every figure is on the old TIA, with R_C 5.0 kohm and its 3.6 pF lead.
- ``spice/wires.spice`` keeps 10 fF on each switch gate line, although the gate
  row is 1.5 times longer.

Crossings on the rebuilt TIA
----------------------------

Every block bench ran again at the four crossings on the final design (commit 02c9ed8,
``make netlist core`` then ``make -k crossings``, one ngspice run at a time, logs in
``build/crossings``). The block benches simulate schematics, and the mixer and LO driver benches
carry their own estimated plates. Fifteen of the sixteen runs passed at first. The TIA block bench at
ff with high R and C failed on its start-up measure (see Start-up below), which was mended in the
bench and run again.

LNA, LO driver and mixer
~~~~~~~~~~~~~~~~~~~~~~~~

All from ``make -k crossings`` (schematic block benches).

===========================  ==========  ===========  ==========  ==========
figure                       ss, 1.62 V  ff, 1.62 V   ss, 1.62 V  ff, 1.98 V
                             -20 C       85 C         -20 C       85 C
                             high R, C   low R, C     low R, C    high R, C
===========================  ==========  ===========  ==========  ==========
LNA CG current               4.64 mA     5.01 mA      4.86 mA     5.25 mA
LNA CS current               1.66 mA     1.80 mA      1.74 mA     1.94 mA
LNA CM loop margin           68.2 deg    68.4 deg     66.2 deg    69.2 deg
LNA CM settling              1.47 us     1.22 us      1.39 us     1.20 us
LO overlap, 0.7 to 1.0 GHz   0           0            0           0
LO conduction, least         24.0 %      23.1 %       24.1 %      24.3 %
LO dead time, 0.7 / 1.0 GHz  2.6 / 9.7   16.2 / 19.0  2.1 / 9.3   6.0 / 7.0
                             ps          ps           ps          ps
LO driver power, 1.0 GHz     11.8 mW     12.7 mW      11.7 mW     20.7 mW
mixer Z_L(LO+5 MHz)          109.1 ohm   119.4 ohm    116.5 ohm   106.8 ohm
mixer Z_L(LO+100 MHz)        12.4 ohm    15.1 ohm     14.1 ohm    10.6 ohm
mixer load ratio             8.77        7.91         8.27        10.12
===========================  ==========  ===========  ==========  ==========

The LO driver never overlaps, and its dead time is longest at ff with 1.62 V, as before. The mixer
block's load ratio is 7.9 to 10.1, against 6.1 to 7.6 on the earlier mixer, with the stacked C_AC and
the W=225 switches.

TIA block bench
~~~~~~~~~~~~~~~

Figures from ``make -k crossings`` (schematic), the last row from the direct run. The bench loads the
TIA with 2 pF and R_F only. At every crossing its own loop-gain fixture now finds
a unity crossing (fixture loop gain 5.8 to 11.0 dB at DC), so the old gap at ff with 1.62 V is closed.

============================  ========  ========  =======  =========  ========  ===================
crossing                      A, 5 MHz  phase     Zin      pm_d       pm_c      start-up, 1 us ramp
============================  ========  ========  =======  =========  ========  ===================
ss, 1.62 V, -20 C, high R, C  36.6 dB   -9.8 deg  268 ohm  81.0 deg   62.1 deg  1.65 us
ff, 1.62 V, 85 C, low R, C    29.6 dB   -7.3 deg  475 ohm  109.3 deg  76.2 deg  0.81 us
ss, 1.62 V, -20 C, low R, C   34.1 dB   -7.6 deg  268 ohm  84.2 deg   60.5 deg  1.32 us
ff, 1.98 V, 85 C, high R, C   34.1 dB   -9.9 deg  383 ohm  95.3 deg   66.3 deg  measure failed
============================  ========  ========  =======  =========  ========  ===================

Operating point
~~~~~~~~~~~~~~~

``ngspice -b bench/tia_block.sp`` on copies of the deck in ``build/tb`` with the ``.lib`` section,
``vsup`` and ``.temp`` replaced (schematic, instance xa, from the ``show all`` of the operating point).
Note that the ``.lib`` sections keep R and C typical. The last column is the crossing run above.

====================================  =========  ==========  ==========  ==========  ==========
figure                                tt, 1.8 V  ss, 1.62 V  ff, 1.98 V  ff, 1.62 V  ff, 1.98 V
                                      27 C       -20 C       85 C        85 C        85 C, high
                                                                                     R and C
====================================  =========  ==========  ==========  ==========  ==========
x1p / vref1 (V)                       0.649 /    0.679 /     0.612 /     0.614 /     0.614 /
                                      0.658      0.688       0.624       0.618       0.624
x1p - vref1                           -8.3 mV    -8.6 mV     -11.3 mV    -4.1 mV     -9.7 mV
pair Vsd / Vdsat (V)                  0.458 /    0.507 /     0.401 /     0.268 /     0.399 /
                                      0.097      0.077       0.122       0.127       0.122
fixed sink Vds / Vdsat (V)            0.380 /    0.433 /     0.325 /     0.342 /     0.288 /
                                      0.183      0.153       0.216       0.210       0.217
fixed sink share of the pair current  90.6 %     90.6 %      90.8 %      90.2 %      90.7 %
CM sink (MTP) current                 78.9 uA    74.2 uA     79.8 uA     80.5 uA     80.9 uA
diode (MDP) current                   11.8 uA    10.5 uA     12.4 uA     12.6 uA     12.6 uA
second stage (M2P) current            273 uA     251 uA      279 uA      280 uA      283 uA
output CM / vcmbb (V)                 0.539 /    0.477 /     0.610 /     0.486 /     0.607 /
                                      0.500      0.450       0.550       0.450       0.550
output CM - vcmbb                     +38.7 mV   +26.8 mV    +60.4 mV    +35.6 mV    +56.9 mV
tail current                          1.93 mA    1.81 mA     2.00 mA     1.91 mA     2.00 mA
a_db_5m                               34.6 dB    35.6 dB     33.1 dB     30.8 dB     34.1 dB
a_deg_5m                              -8.7 deg   -8.8 deg    -8.8 deg    -8.3 deg    -9.9 deg
zin_5m                                305 ohm    264 ohm     375 ohm     488 ohm     383 ohm
pm_d                                  87.3 deg   81.6 deg    95.8 deg    109.0 deg   95.3 deg
pm_c                                  62.4 deg   61.1 deg    65.7 deg    76.1 deg    66.3 deg
cm_s_end (start from vdd)             0.544 V    0.482 V     0.619 V     0.493 V     0.615 V
t_s_settle                            0.99 us    1.51 us     failed      0.90 us     failed
err_r, 1 us ramp, 3 to 6 us           43.8 to    31.3 to     68.7 to     42.6 to     64.0 to
                                      44.2 mV    32.1 mV     69.2 mV     43.8 mV     64.7 mV
err_max, 1 ms ramp                    44.2 mV    32.1 mV     69.2 mV     43.8 mV     64.7 mV
====================================  =========  ==========  ==========  ==========  ==========

The CM loop of the first stage holds x1 4 to 11 mV below the replica, so the second stage runs at 251
to 283 uA rather than eight times MR2 (282 to 310 uA). The pair keeps at least 0.14 V over Vdsat
(ff with 1.62 V) and the fixed sink at least 71 mV (ff with 1.98 V and high R and C).

Start-up
~~~~~~~~

The output common mode of the block bench settles 27 to 69 mV above vcmbb, largest at 1.98 V. The
start-up measure ``t_s_settle`` waited for a fall through a fixed 0.6 V, and at 1.98 V the output
settles at 0.615 to 0.619 V (vcmbb 0.55 V), so the measure found no crossing and ngspice failed the
run at ff with high R and C (and the ff corner run of the deck). The start itself completed (the 1 us
ramp's error stays flat within 0.7 mV from 3 to 6 us). The bench now measures the settling against
vcmbb plus 100 mV, the margin of the tia_start_high row, which is the old 0.6 V at 1.8 V. Run again
(``tclsh tcl/crossings.tcl ff_high_rc tia_block``), the TIA settles in 1.21 us to 0.615 V there.

Front end at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` with a configuration under ``build/xcfg`` that includes ``signoff/frontend.toml`` and
adds the three crossings as corners (``ss_low_rc``, ``ff_hot_low``, ``ff_high_rc``), for example
``signoff sim build/xcfg/frontend_crossings.toml stability --corner ss_low_rc --samples 0 --out
build/fe_ss_low_rc_stab`` and the same for ``tones --at flo=1.0e9``. The LNA is extracted, the other
blocks are schematics with estimated plates and wires.

===========================  ========  =========  =========  =========  =======  =========  =========  ===========  =======
crossing                     pm_tia    pm_tia_cm  pm_tia_c1  pm_lna_cm  gain     rejection  zin_block  zl5 / zl100  power
===========================  ========  =========  =========  =========  =======  =========  =========  ===========  =======
ss, 1.62 V, -20 C, low R, C  50.6 deg  71.2 deg   85.0 deg   64.1 deg   37.1 dB  14.65 dB   22.5 ohm   104 / 16.3   42.0 mW
ff, 1.62 V, 85 C, low R, C   47.2 deg  89.1 deg   112.0 deg  65.6 deg   34.6 dB  14.59 dB   25.0 ohm   122 / 16.4   43.9 mW
ff, 1.98 V, 85 C, high R, C  56.2 deg  75.9 deg   130.6 deg  55.9 deg   38.0 dB  17.15 dB   22.7 ohm   105 / 11.2   61.1 mW
===========================  ========  =========  =========  =========  =======  =========  =========  ===========  =======

Every loop keeps its margin, and ff with 1.62 V is now the lowest point for pm_tia (47.2 degrees,
crossing at 7.0 MHz), 2.2 degrees over the row. Rejection misses by about 0.4 dB at both 1.62 V
crossings and is met at 1.98 V.

The rejection misses 15 dB by about 0.4 dB at the two crossings with the kit's low R and C models at
1.62 V. The cause was not examined. These are single runs outside CI, and the misses stand in
``signoff/pending`` under ``crossings``.

The power row is judged at tt with a 0.9 GHz LO only, as the specification states it. For reference,
``signoff sim signoff/frontend.toml tones --corner ff --at flo=0.9e9 --samples 0`` reads 59.2 mW at
ff (1.98 V, 85 C) and the tt run 49.4 mW. At 1.98 V the LO drivers take about 19 mW at 0.9 GHz (LO
block bench, ff with high R and C), the LNA about 29 mW and the two TIAs about 10 mW.

Noise split on the final design
-------------------------------

The noise bench's shares in the clean-clone CI run of the final design (see Rows still missed), as
parts of the noise factor, at tt, 1.0 GHz, at ss, 1.0 GHz (the row's worst point) and at ff, 0.7 GHz
(the worst point of the previous design). The baseband groups are split further by device from the
bench's baseband .noise listing in proportion to each device's output noise at 5 MHz, as on the
baseline.

===============================  =============  =============  =============
term (noise factor)              tt, 1.0 GHz    ss, 1.0 GHz    ff, 0.7 GHz
===============================  =============  =============  =============
source                           1              1              1
source and choke, 3-7 LO         0.09           0.09           0.22
CG pair                          0.10           0.10           0.34
CS pair                          2.36           2.11           2.91
PMOS loads                       0.80           0.77           0.95
cascodes and the rest            0.05           0.06           0.06
LNA, sum                         3.29           3.03           4.26
series resistor (260 ohm)        0.41           0.87           0.28
R_C                              0.08           0.13           0.07
switches                         0.01           0.02           0.01
TIA input pair                   0.23           0.42           0.18
TIA first-stage loads            0.29           0.54           0.22
of which common-mode sinks       0.09           0.18           0.06
TIA second stage                 0.09           0.16           0.07
R_F                              0.07           0.13           0.06
TIA first-stage CM loop          0.05           0.09           0.05
TIA output CM loop and tail      0.05           0.08           0.05
baseband, sum                    1.28           2.44           0.98
total F                          5.66           6.57           6.46
noise figure                     7.53 dB        8.17 dB        8.11 dB
baseband allowed for 7 dB        0.63           0.89           none
===============================  =============  =============  =============

- At ff, 0.7 GHz the source and the LNA alone come to 5.48 (7.4 dB), so no baseband change reaches
  7 dB there. The CS pair's term (2.91) is largest at that point.
- At ss, 1.0 GHz the baseband carries 2.44, nearly twice its share at tt. The lean of R_C and the
  larger C_NP that take the rejection there to 15 dB narrow the in-band load (98.8 - j41.9 ohm), so
  every baseband term is referred through less gain. The series resistor is the largest term.
- The TIA's first stage (pair, loads and its CM loop) went from about 1.0 of the noise factor at
  tt, 1.0 GHz on the baseline with the LNA load changes to 0.57. The undegenerated common-mode sinks
  are a third of the loads' term and the next lever in the TIA.
- The TIA's common-mode parts (first-stage loop, output loop, tail) still show 0.10 to 0.17. Their
  noise is common to both halves of a TIA, so this was not expected, and its cause was not examined.

Recorded sweeps on the final design
-----------------------------------

The four records behind the datasheet's plots were made again on commit 60e7cdc (``make s11-codes``,
``make zin-sweep``, ``make compression-transistor``, ``make model CORNER=tt`` then ``make
compression-model``), LNA extracted, the other blocks as schematics, 0.85 GHz LO. The predictions were
written before the runs.

- S11 against code, tt and ss. Predicted: Re(Zin) crosses 50 ohm between codes 8 and 10 at both
  corners, best S11 near -18 dB at tt and -25 dB at ss at code 9, about 1.5 ohm a code. Measured: the
  crossing lies between codes 9 and 10 at both (49.59 and 51.38 ohm at tt, 49.86 and 51.81 ohm at ss),
  -25.5 dB at code 9 at ss, -18.4 dB at code 8 and -18.3 dB at code 9 at tt, where Im(Zin) of 11.8 to
  12.2 ohm holds S11 up, and 1.6 to 1.9 ohm a code. Every code keeps S11 below -12.9 dB at this LO.
- \|Zin\| against offset, tt, code 8. Predicted about 22 ohm at LO+100 MHz and near 45 ohm of Re(Zin)
  at LO+5 MHz. Measured 22.1 and 21.8 ohm at LO+105 MHz, 49.7 and 49.4 ohm of \|Zin\| at LO+5 MHz, and
  19.9 to 22.3 ohm from 45 MHz out on both sides.
- Compression on transistors, tt. Predicted 0.33 dB at -8 dBm and the 1 dB point between -5 and -3
  dBm. Measured 0.33 dB at -8 dBm, 0.71 dB at -6 dBm and 1.88 dB at -4 dBm, so the 1 dB point lies near
  -5.4 dBm, against about -2.2 dBm before. The drop grows faster than third order above -8 dBm.
- Compression on the model, tt. Predicted a 1 dB point near -4.5 dBm. Measured -4.49 dBm, the CI
  figure. The model's cubic fit is 0.9 dB optimistic against the transistor sweep at its 1 dB point,
  because the fit uses the -20 and -8 dBm runs only. Both lie above the -8 dBm of the row, which is
  judged on the model.

SPICE card reader
-----------------

The noise bench, the finger merge and the wiring capacitance list read netlists through one reader,
``tcl/spice.tcl`` (namespace ``spice``). Each script sources it by a path taken from its own location, so it
works from any working folder. The reader handles text, and
``spice::read`` is the only part that opens a file.

=====================================  =====================================================================
Procedure                              Returns
=====================================  =====================================================================
``spice::read PATH``                   the file's text, or an error ``no netlist PATH``
``spice::lines TEXT ?SOURCE?``         every line as {number text}, continuations joined, comments kept
``spice::cards TEXT ?SOURCE?``         the cards alone, trimmed, as {number text}
``spice::subckts TEXT ?SOURCE?``       a dict by lower-case name with ports, line and cards
``spice::subckt TEXT CELL ?SOURCE?``   the cards of one subcircuit
``spice::instance CARD``               a dict with name, nets, model, values and parameters
=====================================  =====================================================================

A continuation line is added to the last card above it as one space and the text after its ``+``,
past any comment or blank line between them. That is the rule the noise bench already used, and
for Magic's netlists, which put ``+`` in the first column and no comment before a continuation, it
gives exactly the text of the old ``"\n+"`` replacement in the merge and the wiring list. Comment and
blank lines stay in place, because the merge writes the netlist's own header out again.

Every instance card is split the way the noise bench split it. Text after ``$`` or ``;`` is a
comment, spaces around ``=`` are dropped, and quoted or braced expressions stay whole. A subcircuit
call ends in its model, a MOS card has four nets and a model, and other cards take two nets and keep
the rest as values. Parameter names come back in lower case and everything else as written.

We checked that nothing changed on the real inputs:

- ``make core`` writes a merged netlist byte-identical to the one built before the reader, and
  ``layout/merge.tcl`` on the saved finger netlist of that build gives the same bytes.
- ``layout/wirecap.tcl`` prints the same table for the ten RF nets and for every net.
- The noise bench's LNA roles are unchanged for the merged netlist, ``build/extracted/lna.spice``,
  the schematic netlist, the test netlists and the nine ``cells.spice`` of the noise and model runs
  of the last clean-clone CI run.
- ``make unit`` passes all 212 earlier tests with their expectations unchanged, and 20 new ones.

The reader is stricter than the old copies on input that Magic and signoff never write, and each of
these now fails with an error:

- a continuation line with no card above it,
- a subcircuit opened inside another, an ``.ends`` with no subcircuit open, or one name defined twice,
- a positional word after the parameters of an instance, or a parameter without a value,
- a capacitor without a value in the wiring list (it was skipped before),
- a transistor call in the merge with other than four nets (it was kept as a plain device before).

A ``+`` line with spaces in front of it is now a continuation, and a continuation after a comment
now continues the card rather than the comment. Subcircuit names and the models of calls are
matched without regard to case, as SPICE does.

The reader's tests (``tests/spice.test``) read a known netlist with two cells, a continuation on a
``.subckt`` card, a comment between a card and its continuation, an indented card, a quoted
expression, spaces around ``=`` and an inline comment, and compare every card and every split
exactly. A truncated netlist, a continuation with no card, a nested cell, a second ``.ends``, a name
defined twice, a missing cell, an empty text, a missing file and four kinds of garbled instance
card must each fail with their own message.

Merged netlist as a make target
-------------------------------

``build/layout/lna_merged.spice`` is a file target. Its prerequisites are the layout scripts
(``layout/core.tcl``, ``layout/extract.tcl``, ``layout/merge.tcl``), the card reader and the LNA's
schematic netlist (``build/xschem/lna.spice``). The recorded sweeps (``s11-codes``, ``zin-sweep``,
``compression-transistor``), ``model`` and ``sim`` with the extracted view depend on that file, since
they need the core only for the netlist that signoff simulates. A second sweep after a build no
longer draws the core again, and a change to a layout script or to the LNA schematic does.

``make core`` stays phony and runs the same recipe every time: draw, Magic's DRC, extraction, merge,
the wiring capacitance list and LVS through ``signoff extract``. ``make test`` is unchanged. The recipe
now removes the old merged netlist first, so that a draw that fails leaves no netlist behind for a
sweep to simulate. The GDS is written by the same recipe but is not a target of its own.

We checked with ``make -n`` that ``s11-codes`` right after a build runs no Magic, that
``zin-sweep``, ``compression-transistor``, ``model`` and ``sim`` run none either, that
``-W layout/core.tcl``, ``-W tcl/spice.tcl`` and ``-W xschem/lna.sch`` each bring the draw back, that
``-W xschem/tia.sch`` only renews the TIA netlist, and that ``make -n test`` still draws once. The
file target was also built for real, and gave the same merged netlist.

Note that ``make -j core s11-codes`` on a stale netlist can start two draws in one folder. The two
commands should be given one after the other.

CI wall times
-------------

The clean-clone CI run with the crossing rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``.ci/run`` at d9854ca took 4162 s (69 minutes) on 8 cores, against the
30-minute aim. The core's configuration took about 4 minutes, then the front end's spec check
3329 s and its faults 598 s, with the ss_low_rc configuration (1094 s) beside the spec check. Wall
times of single runs, from the first to the last file of each folder, under a load of 10 to 17:

=========================================  ==================  =====
run                                        seconds             start
=========================================  ==================  =====
tones, tt, 0.7 GHz                         378                 02:20
tones, 0.85 GHz, mismatch sample 1         325                 02:48
noise, ff, 1.0 GHz                         498                 02:30
trim, tt / ss / ff                         1811 / 1573 / 1770  02:20
trim, ff, 1.98 V, -20 C                    1340                02:53
model, tt / ss / ff                        1027 / 984 / 985    02:31
function, tt                               875                 02:39
function, ff, 1.98 V, -20 C, 1.0 GHz       781                 02:57
function, ss, low R and C, 1.0 GHz         1056                02:20
=========================================  ==================  =====

The trim search is the longest chain: five tones runs one after another, each 4 to 7 minutes under
this load. The crossing rows added a fourth trim search, six function runs and six tones runs, and
the ss_low_rc configuration three function runs.
The fault on the crossed Q feedback now runs six tones runs instead of three model benches.

The clean-clone run at 44440c1 took 4072 s (68 minutes): spec check 3280 s, faults 579 s, ss_low_rc
908 s. Its values.csv of both configurations equals that of the run at d9854ca, and its verdicts are
the same. The run at 43f2ef9, which changed documents only, took 4785 s (80 minutes): spec check
3801 s, faults 670 s, ss_low_rc 1237 s, with the same verdicts and the same printed figures.

The final design's clean-clone CI run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``.ci/run`` at b1b020e took 1809 s (30.2 minutes) on 8 cores, with the machine
idle at its start (load average 0.01) and nothing else running beside it. The front end's spec check
took 1017 s, its three faults 560 s and the core's configuration about 190 s, one after the other.
Each run's wall time below is the span from the first to the last file written in its folder, as
before. The spec check ran up to 17 simulators at once on the 8 cores (the model bench runs four),
so these are times under load.

=====================================  =======  =======  =======
Bench and point (front end)            tt       ss       ff
=====================================  =======  =======  =======
tones, 0.7 GHz                         96.9     84.3     93.6
tones, 1.0 GHz                         113.2    90.9     122.8
tones, 0.9 GHz (power)                 253.9
tones, 0.85 GHz, 8 mismatch samples    943.0
noise, 0.7 GHz                         93.2     80.1     116.0
noise, 1.0 GHz                         115.7    92.6     244.2
trim                                   837.6    631.6    860.2
model                                  580.4    579.2    579.2
function                               457.7    424.3    358.0
stability                              2.2      2.3      1.9
powerup, three runs                    12.9     12.9     14.0
tia_gain                               0.3      0.3      0.3
=====================================  =======  =======  =======

The eight mismatch samples took 99 to 122 s each. The faults took 9.4 s (lead_polarity), 10.8 s
(miller_crossed) and 558.4 s (q_feedback_crossed, the model bench at three corners). The trim bench at ff is the longest run and ended 944 s into the check,
and the last mismatch samples ended at 1013 s. Against the previous run (731 s for the spec check),
every tones-type run is 30 to 50 % longer with the larger TIA and mixer netlists, and the model
bench's three function-bench transients at 5 ps take about 550 s each.

The core's configuration uses three simulators for most of its 190 s, so ``make signoff`` was changed
to start it beside the front end's. The clean-clone run at aa87b21 then took 2070 s: the front end's
spec check took 1319 s and its faults 694 s, since the spec check is bound by the 8 cores and not by
its longest run. That change was undone. ``make test`` now runs the unit tests (about 40 s on one
core) beside the sign-off instead, and the closing clean-clone run gives the effect of that.

The previous design's clean-clone CI run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


The run is the clean-clone CI run at fd84f08 (1140 s in all). signoff logs no time for a single
run, so each run's wall time below is the span from the first to the last file written in its own
folder (``build/signoff/CONFIG/spec/BENCH/RUN`` of that clone), which holds the deck, the simulator's
log, its data and the post script's output. The check totals are the ones signoff printed in the CI
log. The runs shared 8 cores with ``-j 8``, and the model bench runs four simulators at once and
the trim bench two in its last stage, so these are times under load, not the time of a run alone.

Front end (``signoff run signoff/frontend.toml``), in seconds:

=====================================  =======  =======  =======  =======
Bench and point                        tt       ss       ff       sum
=====================================  =======  =======  =======  =======
tones, 0.7 GHz                         63.7     57.6     63.3     184.6
tones, 1.0 GHz                         83.3     65.9     82.1     231.3
tones, 0.9 GHz (power)                 157.7    --       --       157.7
tones, 0.85 GHz, 8 mismatch samples    661.7    --       --       661.7
noise, 0.7 GHz                         68.0     62.9     83.7     214.6
noise, 1.0 GHz                         105.6    87.0     173.5    366.1
trim                                   609.6    486.7    605.5    1701.8
model                                  407.2    403.0    392.3    1202.5
function                               345.1    324.3    239.9    909.3
stability                              1.8      2.7      2.6      7.1
powerup, three ramps                   8.9      8.9      9.0      26.8
tia_gain                               0.2      0.2      0.3      0.7
all runs                               2512.8   1499.2   1652.2   5664.2
=====================================  =======  =======  =======  =======

The eight mismatch samples took 74.9 to 91.9 s each, and the three power-up runs 2.8 to 3.2 s
each. The runs fill 5664 s of simulator time in a window of 727 s (01:37:17 to 01:49:24), which the
CI log gives as 731 s for the spec check.

Other checks of the same run, in seconds:

==============================================  =====  =====  =====  ======  ====================
Check                                           tt     ss     ff     all     source
==============================================  =====  =====  =====  ======  ====================
core, tones at 0.85 GHz                         75.4   62.3   73.9   211.6   run folders
core, spec check                                                     80      CI log
core, DRC                                                            9       CI log
core, LVS                                                            4       CI log
core, extraction                                                     4       CI log
core, fault cs_gates_swapped                                         18      CI log
front end, fault lead_polarity (stability)      1.8    2.7    1.8    6.3     run folders
front end, fault q_feedback_crossed (model)     250.1  246.6  245.2  741.9   run folders
front end, faults check                                              255     CI log
unit tests (01:34:40 to 01:35:20)                                    40      CI log
whole CI run                                                         1140    CI log
==============================================  =====  =====  =====  ======  ====================

The trim bench is the longest single run (609.6 s at tt). Its four search steps run one after
another, as they must, and its last stage already runs its points side by side
(``trim::bench::measure`` passes every point of a stage to ``decks::run``, which starts them all and
waits). In the CI run the two band-end points started together at every corner (01:45:16 at tt,
01:43:11 at ss and 01:46:42 at ff). When a neighbour of the crossing was not yet run at 0.85 GHz,
that point goes in the same stage beside the band ends.

Several transistor runs were repeated in the one CI run. Each pair below gave byte-identical data
files, so they are the same deck at the same corner with the same parameters:

- The noise bench's own tones run at code 8 (``noise/*/tones``) repeats the tones bench's run at the
  same corner and LO, at all six points (567 s of the noise bench's 581 s).
- The model bench's run with the -8 dBm blocker (``model/*/blocker_8``) repeats the function bench at
  the same corner (378.8 to 387.4 s each, about 1148 s in all).
- The trim bench's first step (code 8 at 0.85 GHz) repeats the core configuration's tones run at the
  same corner (60.3 to 78.9 s each). This pair spans two configurations.
- At tt the trim settled on code 8, so its band-end points repeat the tones bench at 0.7 and 1.0 GHz
  (104.7 and 129.5 s). This holds only while the trimmed code is 8.
- The baseband ``.noise`` run of the noise bench gives the same print at both LOs of a corner and in
  the model bench, but its deck carries another ``flo`` and it takes under a second.

Together the repeats above hold about 1950 s of the 5664 s of simulator time in the front end's spec
check, and 213 s more against the core's. Because signoff shares no results between benches, a
repeat can only be removed by changing what a bench runs, and none was changed here.

TIA under a blocker
-------------------

A -8 dBm blocker at LO+100 MHz compressed the desired output by more than 1 dB at three crossings of
the supply and temperature ranges (1.73 dB at ff, 1.62 V, 85 C, 0.85 GHz). We traced the loss to the
TIA's output common-mode loop and to the first stage's headroom, and mended both inside the TIA.

Cause as measured
~~~~~~~~~~~~~~~~~

We copied the run folder of ``signoff sim signoff/frontend.toml function --corner ff --at vdd=1.62
--at code=8`` (0.85 GHz, 85 C, commit 4c22cbb, LNA extracted, other blocks schematic) and saved the
I TIA's internal nodes and drain currents as well. The copy read 1.69 dB. Before and after the blocker
is ramped in:

=====================================  ===============  ====================
node or device                         before           after
=====================================  ===============  ====================
output common mode                     0.490 V          0.455 V
tail                                   0.911 V          0.892 V
x1p, 100 MHz amplitude                 0                101 mV
M2P drain current, mean (min to max)   280 uA           308 uA (63 to 634)
MLP drain current, mean                328 uA           353 uA
pair current M1P, min to max           453 to 503 uA    409 to 545 uA
=====================================  ===============  ====================

The chain is this:

- The 100 MHz residue swings x1 by about 0.1 V a side. M2P and M2N are convex, so their mean current
  rises by about 30 uA a side.
- The output common-mode loop had 18.7 dB of gain at DC (stability bench, ff). To raise the loads by
  30 uA it let the output common mode fall by 35 mV, and the inputs and the tail followed through R_F.
- The pair (L=0.5) then ran with less Vsd while x1 swung toward the tail, and its output conductance
  rose by about 40 % on average. The first stage's gain, which comes from that node, fell by about
  2 dB. Averaged over the blocker's cycle, the pair gave 0.36 mS of the 0.40 mS added at x1 (fixture
  below, same point).
- At ss with the low R and C models (1.62 V, -20 C) the pair keeps 0.53 V of Vsd, and the loss is in
  the second stage instead. On the fixture the outputs fell by 88 mV and M2N's troughs reached
  triode, where its average output conductance rose from 37 to 377 uS.

For quick comparisons we used a block fixture outside CI: both TIAs with the mixer's baseband network
(C_NP, second pole, R_C and lead), the plate and wire estimates, 2 pF loads, and the downconverted
tones as Norton currents into the N-path nodes with 150 ohm across each pair. Its blocker current
was set for the TIA-input blocker of the front end (28 to 33 mV). It ran in 7 s and read 1.86, 1.64
and 2.0 dB at ff 1.62 V 85 C, ff 1.98 V -20 C and ss low R and C, against 1.69, 1.07 (0.85 GHz,
code 15) and 1.94 dB in the front end. It ranks changes but does not replace the function bench.

Budget
~~~~~~

Written before the front-end runs, from hand figures and the fixture:

- The output common-mode error is the mean current step over the loop's transconductance,
  dI R_cm / (1 + T). With T = 8.6 and dI = 30 uA a side this gives the 35 to 44 mV seen. Holding it
  needs T near 300 at DC (R_cm about 13 kohm), while the crossing near 40 MHz must stay where it
  is. A mirror-loaded amplifier gives the gain at DC, and a series RC at its output (4 kohm, 4 pF,
  zero at 10 MHz) gives back the diode's impedance above the zero, at the cost of some phase at the
  crossing.
- With the common mode held, the fixture predicts 1.10, 0.56 and 0.85 dB at the three crossings.
- Between the tail and the sinks' sources the first stage has 0.68 V at ff, 1.62 V, 85 C. It must
  hold the pair's Vdsat (0.13 V), the sinks' Vdsat (0.21 V) and 0.24 V peak to peak of x1. Sinks twice as wide take their
  Vdsat to about 0.16 V, and M2 1.5 times as wide puts x1 about 30 mV lower (the replica MR2 scales
  with it). The wider M2 adds about 1.4 dB of gain, which a smaller output load (RL 1.3 kohm) takes
  back, so the op-amp's gain and phase at 5 MHz, and with them the I-Q loop, stay where they were.
- Expected in the front end: about 0.8 dB at ff, 1.62 V, 85 C, 1.0 GHz and below 1 dB elsewhere.
  Power does not change, since the replica keeps M2 at eight times its current.
- A class-AB output was weighed and tried on the fixture. It halves the common-mode step, but it
  raises the op-amp's gain at 100 MHz, so the residue at the outputs nearly doubles (788 mV at ff,
  1.98 V, -20 C), and x1 swings as before.

Attempts
~~~~~~~~

Fixture figures are at the three crossings in the order above. Front-end figures are ``signoff sim``
runs, function bench, LNA extracted, other blocks schematic.

====  ==================================================  ==================  ====================================  ==========
run   change                                              prediction          figure                                kept
====  ==================================================  ==================  ====================================  ==========
B1    class-AB loads, 1 pF from x1 and 20 kohm from cmi   CM step halved      fixture 1.20 / 1.31 / latched         undone
B2    sinks W=360 alone                                   Vdsat 0.16 V        fixture 1.55 / 1.52 / 1.90            in B5
B3    mirror-loaded CM amplifier with 4 kohm and 4 pF     fixture near the    fixture 1.35 / 0.82 / 1.22, output    changed
                                                          ideal hold          common mode 40 mV lower               in B4
B4    B3 with MC1 W=10 against MC2 W=8                    same common mode    fixture 1.05 / 0.64 / 0.97; front     yes
                                                          as before           end 1.01 dB (ff, 1.62 V, 85 C,
                                                                              0.85 GHz) and 0.82 dB (ss low R and
                                                                              C, 1.0 GHz), copies of run folders
B5    B4 with M2 W=96, MR2 W=12, RL 1.3 kohm, sinks       about 0.8 dB at     0.65 dB at ff, 1.62 V, 85 C, 1.0      yes
      W=360 and MFR W=15                                  the worst point     GHz; every crossing below
====  ==================================================  ==================  ====================================  ==========

B4 was run on copies of the function run folders with the TIA edited in ``cells.spice``. B5 is the
committed design, and every figure below comes from it.

Design failures met
~~~~~~~~~~~~~~~~~~~

- The class-AB loads (B1) latched at ss with the low R and C models, with both outputs at 1.42 V. The
  AC-coupled gates start at cmi, and with the first stage slow to come up, the loads hold the outputs
  high. It was not pursued because the residue at the outputs also nearly doubled.
- A standard-threshold pair (pfet_01v8) was tried on the fixture for more tail voltage. Its threshold
  at ff, 85 C, L=0.5 is 0.88 V, and the first stage never started. The pair stays lvt.
- The mirror-loaded amplifier (B3) held the output common mode at vcmbb, 40 mV lower than the
  diode-loaded one, which had a systematic offset. The first stage lost that much headroom and gave
  back half of the gain. MC1 at W=10 against W=8 restores the old level within 5 mV at the three
  crossings, which also keeps the N-path DC level and the switch drive where the rejection row was
  set.
- Longer CMFB diodes (L=2, W=1, for gain) made the fixture worse at every crossing (4.7 dB at ff,
  1.62 V, 85 C). The output common mode moved by 90 mV before the blocker. The cause was not examined
  and the change was dropped in favour of B3.

Figures after the change
~~~~~~~~~~~~~~~~~~~~~~~~

Function bench (``signoff sim``, LNA extracted, other blocks schematic) at the crossings. The earlier
figures are from the same commands at 4c22cbb, except ff, 1.62 V, 85 C at 0.7 GHz, which was
not run before.

===========================  ====  ====  ==================  ===========  =================
point                        LO    code  compression before  compression  TIA-input blocker
===========================  ====  ====  ==================  ===========  =================
ff, 1.62 V, 85 C             0.7   8     not run             0.49 dB      27.0 mV
ff, 1.62 V, 85 C             0.85  8     1.73 dB             0.58 dB      26.9 mV
ff, 1.62 V, 85 C             1.0   8     1.81 dB             0.65 dB      26.7 mV
ff, 1.98 V, -20 C            0.7   15    0.69 dB             -0.04 dB     33.6 mV
ff, 1.98 V, -20 C            0.85  15    1.07 dB             0.13 dB      33.4 mV
ff, 1.98 V, -20 C            1.0   15    1.40 dB             0.29 dB      33.1 mV
ss, low R, C, 1.62 V, -20 C  0.7   9     1.31 dB             0.16 dB      30.6 mV
ss, low R, C, 1.62 V, -20 C  0.85  9     1.76 dB             0.37 dB      30.5 mV
ss, low R, C, 1.62 V, -20 C  1.0   9     1.94 dB             0.56 dB      30.2 mV
===========================  ====  ====  ==================  ===========  =================

At the main corners, with the same benches and configuration (tones and noise at the LO named,
function at 0.85 GHz, power at 0.9 GHz), against the clean-clone CI figures of the previous design:

===============================  =====================  =====================
row                              tt / ss / ff           before
===============================  =====================  =====================
gain 0.7 / 1.0 GHz (dB)          39.02 / 39.81 / 37.56  38.8 / 39.6 / 37.3
                                 38.19 / 39.02 / 36.74  38.0 / 38.8 / 36.5
Zin at LO+100 MHz 0.7 GHz (ohm)  21.8 / 21.5 / 23.7     21.8 / 21.5 / 23.7
Zin at LO+100 MHz 1.0 GHz (ohm)  22.1 / 22.4 / 23.2     22.1 / 22.3 / 23.4
rejection 0.7 GHz (dB)           17.03 / 16.44 / 16.88  17.21 / 16.65 / 17.04
rejection 1.0 GHz (dB)           16.54 / 15.07 / 16.48  16.57 / 15.17 / 16.49
noise estimate 0.7 GHz (dB)      7.95 / 7.90 / not run  7.98 / 8.01 / 8.11
noise estimate 1.0 GHz (dB)      7.41 / 7.96 / not run  7.53 / 8.17 / 7.92
power at 0.9 GHz, tt (mW)        49.48                  49.43
blocked gain (dB)                38.39 / 39.10 / 37.01  37.95 / 38.78 / 36.31
compression (dB)                 0.06 / 0.21 / -0.08    0.33 / 0.39 / 0.45
pm_tia (deg)                     56.6 / 66.4 / 48.5     54.8 / 63.7 / 47.7
pm_tia_cm (deg)                  64.3 / 61.2 / 67.9     72.7 / 71.0 / 77.5
pm_lna_cm (deg)                  57.5 / 64.6 / 57.7     57.4 / 64.5 / 57.6
pm_tia_c1 (deg)                  95.7 / 87.3 / 122.8    91.5 / 87.1 / 111.9
powerup settle (us)              0.17 / 0.51 / 0.09     0.79 / 1.25 / 0.62
TIA start from vdd (mV)          33.3 / 27.7 / 42.9     44.0 / 29.0 / 67.1
TIA gain phase at 5 MHz (deg)    -8.8 / -9.8 / -7.8     -9.2 / -10.3 / -8.1
===============================  =====================  =====================

- The output common-mode loop gives up 9 to 10 degrees, as the zero at 10 MHz costs, and keeps 61
  degrees at ss. Its gain at DC is 52, 58 and 44 dB at tt, ss and ff, against 21, 25 and 19 dB.
- The rejection fell by 0.03 to 0.21 dB, and ss at 1.0 GHz now stands 0.07 dB over 15 dB. The op-amp's
  gain at 5 MHz moved by less than 0.2 dB and its phase by 0.4 degrees, so the N-path centring hardly
  changed. We did not separate the remaining part, which may be the output common mode at ss.
- The noise estimate fell by 0.03 to 0.21 dB at tt and ss. The ff noise run was not made.
- Power rose by 0.05 mW. The replica keeps the second stage at eight times its current, and the
  wider sinks keep their share of the pair current.
- S11 after trim, the trimmed code, the model rows and the mismatch rows were not run on this change
  alone. The clean-clone CI run at d9854ca ran every row on it (Crossings of the supply and
  temperature ranges, Model on the new TIA, Rows still missed).

TIA block bench at the crossings (``tclsh tcl/crossings.tcl POINT tia_block``, schematic), against
Crossings on the rebuilt TIA:

============================  ========  =========  =======  =========  ========  ===================
crossing                      A, 5 MHz  phase      Zin      pm_d       pm_c      start-up, 1 us ramp
============================  ========  =========  =======  =========  ========  ===================
ss, 1.62 V, -20 C, high R, C  36.8 dB   -9.5 deg   262 ohm  80.5 deg   55.2 deg  0.35 us
ff, 1.62 V, 85 C, low R, C    30.6 dB   -7.2 deg   424 ohm  104.0 deg  65.9 deg  0.39 us
ss, 1.62 V, -20 C, low R, C   34.3 dB   -7.5 deg   261 ohm  83.4 deg   55.7 deg  0.46 us
ff, 1.98 V, 85 C, high R, C   34.6 dB   -9.8 deg   362 ohm  93.1 deg   60.9 deg  0.21 us
============================  ========  =========  =======  =========  ========  ===================

The block's common-mode margin (pm_c) fell by 6 to 10 degrees, as in the front end, and start-up is
now two to four times faster because the loop no longer waits on the diode-loaded amplifier.

Trim at ff, 1.98 V, -20 C
-------------------------

At ff with 1.98 V and -20 C the trim finds no crossing. Re(Zin) at 0.85 GHz stays below 50 ohm at
every code, the search ends at code 15, and S11 at 0.7 GHz misses -8 dB there. Every point on this
page is from the extracted LNA with the other blocks as schematics. The trim figures are from
``signoff sim signoff/frontend.toml trim --corner ff --at temp=-20 --samples 0``:

====  =======  ===========  ===========
code  LO       Re(Zin)      S11
====  =======  ===========  ===========
8     0.85     36.38 ohm    -11.51 dB
12    0.85     39.74 ohm    -11.33 dB
14    0.85     41.22 ohm    -11.13 dB
15    0.85     41.83 ohm    -11.01 dB
15    0.7      28.84 ohm    -7.29 dB
15    1.0      50.51 ohm    -16.49 dB
====  =======  ===========  ===========

Between codes 8 and 15 Re(Zin) rises by only 0.78 ohm a code, against 1.8 ohm at tt, ss and ff.

We measured the spread of gm1 first and then split the miss between the LNA and its load.

Measured cause
~~~~~~~~~~~~~~

Two sources of data were used. The tones bench at code 8 and 0.85 GHz (``signoff sim
signoff/frontend.toml tones --corner C [--at vdd=V] [--at temp=T] --at flo=0.85e9 --at code=8
--samples 0``, and ``signoff/crossings.toml`` for ss with the low R and C models) gives Re(Zin) at
the port and the load Z_L at LO+5 MHz. An LNA probe outside the project gives the rest. It runs the
model bench's LNA deck (``bench/model_lna.sp``) through ``signoff sim`` with the corner's models, takes
the four differential y-parameters at LO+5 MHz from its two drives, and closes them with the tones
bench's Z_L and the board's choke. The probe agrees with the tones bench to about 1 ohm at 0.7 and
0.85 GHz (36.8 + j18.8 against 36.4 + j19.2 ohm at ff, -20 C, code 8, and 29.5 + j29.6 against
28.8 + j29.6 ohm at 0.7 GHz, code 15). At 1.0 GHz it reads 4 to 10 ohm above the tones bench, which
was not examined, so the conclusions below use 0.7 and 0.85 GHz only.

==========================  ============  =========  ===============  ========  ==========  ==========
point                       gm1 / gm2     I_CG       Z_L(LO+5)        Re(Zin)   own LNA,    tt LNA,
                            (mS)          (mA)       (ohm, deg)       (ohm)     tt Z_L      own Z_L
==========================  ============  =========  ===============  ========  ==========  ==========
tt, 1.8 V, 27 C             48.7 / 16.9   5.17       109.5, -1.9      48.1      48.2        48.2
ss, 1.62 V, -20 C           50.5 / 16.3   4.72       112.3, -9.3      48.2      47.5        49.2
ff, 1.98 V, 85 C            45.8 / 16.2   5.33       112.6, +0.1      48.4      47.9        49.1
ff, 1.98 V, -20 C           54.9 / 19.2   5.34       85.7, +14.8      36.4      49.0        38.3
ss, 1.62 V, 85 C            41.7 / 14.1   4.67       138.5, -27.2     50.7      46.6        53.2
ff, 1.62 V, 85 C            44.1 / 15.2   5.03       132.5, -14.6     50.4      44.9        54.7
ss, low R and C             49.6 / 16.1   4.94       102.7, +2.4      43.9      46.3        45.7
==========================  ============  =========  ===============  ========  ==========  ==========

gm1 and gm2 are the probe's effective transconductances (model bench definitions) and I_CG the CG
current of one side, all at code 8. Re(Zin) is the tones bench's. The last two columns are the probe's
Re(Zin) with one part exchanged: the point's own LNA with the Z_L of tt, and the LNA of tt with the
point's own Z_L.

- gm1 spreads from 41.7 mS (ss, 1.62 V, 85 C, the lowest point) to 54.9 mS (ff, 1.98 V, -20 C), but
  gm2 moves with it, so the LNA's own parameters move Re(Zin) by -3.3 to +0.8 ohm against tt. At the
  cold fast point they raise it by 0.8 ohm.
- The load moves it by -9.9 to +6.5 ohm. At ff, 1.98 V, -20 C, Z_L at LO+5 MHz is 22 % smaller than at
  tt and leans inductive by +14.8 degrees at 0.85 GHz and +20.3 degrees at 0.7 GHz (86.4 ohm, code 15).
  With the cold fast LNA the probe reads 49.0 ohm at code 8 on the Z_L of tt, 40.6 ohm with its
  magnitude cut to 85.7 ohm, and 36.8 ohm with the phase then turned to +14.8 degrees, so the
  magnitude costs about 8 ohm and the lean 4 ohm.
- The TIA block bench (``bench/tia_block.sp``, ff with low R and C) puts the TIA input at 249 ohm at 5
  MHz at 1.98 V, -20 C against 363 ohm at 85 C and 305 ohm at tt, with 34.9 dB of gain at 5 MHz against
  32.0 dB at 85 C. The complex feedback acts through that gain (M12), and P5 below shows the lean
  following R_C.

Paper budget
~~~~~~~~~~~~

Eq. 13 of the reference gives Zin = (1/gm1 + x) / (1 - x gm2) with x = beta Z_L. With the tt figures
(1/gm1 = 20.5 ohm, gm2 = 16.9 mS) Zin reaches 50 ohm at x = 16 ohm, where dZin/d(1/gm1) = 1/(1 - x
gm2) = 1.37 and dZin/dgm2 = x Zin/(1 - x gm2) is 1.1 ohm a mS. From tt to the cold fast point 1/gm1
falls by 2.3 ohm, which takes 3.2 ohm off the core, and gm2 rises by 2.3 mS, which puts 2.5 ohm back.
The LNA's own spread is therefore -0.7 ohm on the core,
and at the port the choke and the CG's input capacitance take most of a core change back (P2 below
reads +2.8 ohm on the core and +0.2 ohm at the port). A 22 % smaller Z_L at the same beta takes x from
16 to 12.5 ohm and the core from 50 to about 42 ohm. The bank must therefore cover the load, not gm1.

The range it needs comes from the probe with an ideal capacitor added across each C1 at code 0 (ideal
in the probe only). On that scale the present bank reads as 167 fF at code 8 and 305 fF at code 15 at
ff, 1.98 V, -20 C.

===============================  ==================  ===============  ========================
point                            added C1 for 50     today's code     S11 at 0.7 / 0.85 GHz
                                 ohm at 0.85 GHz                      at that C1
===============================  ==================  ===============  ========================
tt, 1.8 V, 27 C                  211 fF              9 (CI)           -10.8 / -18.3 dB (CI)
ss, 1.62 V, 85 C                 200 fF              8 (trim)         -15.9 / -42.9 dB (trim)
ff, 1.98 V, -20 C                537 fF              none             -5.70 / -8.30 dB
===============================  ==================  ===============  ========================

A binary bank brackets 200 and 537 fF inside codes 1 to 14 only if code 8 sits at 300 to 380 fF on
this scale, against 167 fF today, and at 300 fF each step is about 3.2 ohm at tt. Rejection at tt, 1.0
GHz falls by about 0.03 dB a code (16.57 dB at code 8 in CI, 16.54 dB at code 9 from ``signoff sim
signoff/frontend.toml tones --corner tt --at flo=1.0e9 --at code=9``), so that move would cost 0.2 to
0.3 dB at code 8, where the rejection is read. No bank meets S11 at 0.7 GHz at the cold fast point.
Along the whole sweep (0 to 700 fF) the best S11 there is -8.24 dB, at 100 fF, where Re(Zin) at 0.85
GHz is only 33.5 ohm, because the inductive load turns the port impedance upwards as C1 grows (50.0 +
j41.6 ohm at the 0.85 GHz crossing).

Predicted codes on the present bank, from Re(Zin) at codes 0, 8 and 15 on the probe:

===============================  ==============  ===============
point                            crossing        predicted code
===============================  ==============  ===============
tt, ss and ff                    near 9          9
ss, 1.62 V, 85 C                 7.8             8
ff, 1.62 V, 85 C                 7.7             8
ss, low R and C                  12.5            12 or 13
ff, 1.98 V, -20 C                none            15
===============================  ==============  ===============

The far end of the spread confirms the prediction. ``signoff sim signoff/frontend.toml trim --corner ss
--at temp=85 --samples 0`` (ss, 1.62 V, 85 C, the lowest gm1) read 43.24, 46.64, 48.20 and 50.72 ohm
at codes 4, 6, 7 and 8 and chose code 8, with S11 after trim of -15.86, -42.91 and -17.99 dB at 0.7,
0.85 and 1.0 GHz. ``signoff sim signoff/crossings.toml trim --corner ss_low_rc --samples 0`` read
49.30 and 50.40 ohm at codes 12 and 13 and chose code 12, with -9.82, -15.93 and -32.33 dB.

Attempts
~~~~~~~~

Each attempt is a probe at ff, 1.98 V, -20 C (two-port with the tones bench's Z_L, or a copy of a tones
run with one netlist line changed). None was kept, so the LNA schematic and layout are unchanged.

====  ==========================  ==========================  ==============================  ==========
#     change                      prediction                  figure                          outcome
====  ==========================  ==========================  ==============================  ==========
P1    C1 range: 0 to 700 fF       crossing near 500 fF with   crossing at 537 fF, S11 -5.70   undone
      added across C1, code 0     Im(Zin) near +40 ohm, S11   / -8.30 dB at 0.7 / 0.85 GHz;
                                  near -8.7 dB at 0.85 GHz    best S11 at 0.7 GHz -8.24 dB
                                                              at 100 fF (Re 33.5 ohm)
P2    gm1 spread removed: CG      eq. 13: +3 ohm, still no    core +2.8 ohm; port 37.0 ohm    undone
      at 38 of 50 fingers, gm1    crossing                    at code 8 (36.8 before), 42.5
      54.9 to 49.3 mS                                         at code 15 (43.0); S11 at
                                                              0.7 GHz -7.09 dB at code 15
P3    input capacitance, 100 to   lower Im(Zin) at the port   S11 at 0.7 GHz at the 0.85      undone
      400 fF a side (ideal),      (no figure worked out)      GHz crossing -6.30 to -7.64 dB
      C1 matched again
P4    gm2 at cold: CS at 30 of    less gain in 1 - x gm2,     Re(Zin) at code 15 40.6 ohm     undone
      36 fingers, gm2 19.2 to     Re(Zin) lower at every      (43.0); S11 at 0.7 GHz -7.75
      16.6 mS                     code                        dB at code 15
P5    R_C of the mixer 20 %       lean about 10 degrees       lean +4.9 / +10.5 degrees at    outside
      higher (L 86 to 103 um),    less, crossing near code    0.85 / 0.7 GHz, \|Z_L\| 89.9 /  the LNA
      code 13                     13, S11 at 0.7 GHz near     93.9 ohm; Re(Zin) 46.3 + j19.5
                                  -8.5 dB                     ohm, S11 -13.9 / -8.91 dB at
                                                              0.85 / 0.7 GHz; probe: 49.5
                                                              ohm at code 15
====  ==========================  ==========================  ==============================  ==========

P2 and P4 are the gm1 and gm2 levers inside the LNA, and neither moves the crossing, since the port
reading follows the load. P5 is a probe on a copy of a tones run (``signoff sim ... tones --corner ff
--at temp=-20``, codes and LO changed in the copy, ngspice and ``tcl/tones_post.tcl`` by hand). It is
the only lever that turns the port impedance back, and it belongs to the mixer, where R_C also sets the
rejection at ss, 1.62 V, 85 C (R_C from 2.35 to 3.27 kohm cost 0.74 dB there, M12).

Lever outside the LNA
~~~~~~~~~~~~~~~~~~~~~

The probe at ff, 1.98 V, -20 C with Z_L scaled and turned from its measured value, C1 swept as in P1:

=================  ======================  =================================
Z_L change         added C1 at crossing    S11 at 0.7 / 0.85 GHz
=================  ======================  =================================
none               537 fF                  -5.70 / -8.30 dB
-10 degrees        339 fF                  -8.53 / -13.01 dB
-20 degrees        286 fF                  -10.88 / -17.70 dB
+10 %, -10 deg     271 fF                  -8.71 / -13.35 dB
+20 %, 0 deg       317 fF                  -6.35 / -9.38 dB
=================  ======================  =================================

A larger Z_L alone does not mend S11 at 0.7 GHz. About 10 degrees less inductive lean at LO+5 MHz
at the cold fast point meets S11 at 0.7 and 0.85 GHz, but the crossing then needs about 340 fF against
the 305 fF of code 15, and P5 (10 degrees less lean and 5 % more \|Z_L\|) reads 49.5 ohm at code 15
on the probe. With 10 % more \|Z_L\| as well the crossing falls near code 13. The LNA's share would
then be margin at the top of the bank: folding the 44 fF fixed C1 into the bank (bits about 22 %
larger) keeps code 8 where it is and adds about 30 fF at code 15 on the probe's scale. That change was
not made, because it does not bring the trim inside the bank on today's load (P1). The lean must fall
at the cold fast point without leaning the other corners further capacitive, since ss at 1.62 V and
85 C already leans -27 degrees.

Split by block at the cold fast point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Probes on copies of the trim points of the clean-clone CI run at f7dba43 (code 15, ff with the low
R and C models, 1.98 V, -20 C; ngspice and ``tcl/tones_post.tcl`` by hand). One group of blocks at a
time acts as at 85 C. Its transistors get a copy of their models with TNOM at -58.9 C, which puts
T/TNOM at its 85 C value. One lvt device at 0.1 V and a gate of 1.1 V then reads 553 uA at -20 C,
against 557 uA at 85 C on the real models. Resistors and capacitors stay at -20 C. No prediction was
written for the split.

===========================  ==============  ==============  ================
blocks as at 85 C            Re(Zin), 0.85   S11, 0.7 GHz    zl5, 0.85 GHz
===========================  ==============  ==============  ================
none (CI trim point)         39.92 ohm       -7.21 dB        81.0 ohm, +15.9
TIA                          50.18 ohm       -7.86 dB        96.0 ohm, +7.4
mixer and LO drivers         42.93 ohm       -7.47 dB        85.5 ohm, +13.6
LNA, its CMFB and the bias   41.30 ohm       -7.56 dB        81.5 ohm, +15.5
all of them                  52.22 ohm       -8.16 dB        100.5 ohm, +5.6
===========================  ==============  ==============  ================

With the TIA as at 85 C, code 8 reads 42.27 ohm at 0.85 GHz (34.996 in CI), so the crossing falls
near code 15. The TIA's drift is thus most of the cause: it carries 10.3 of the 12.3 ohm. Yet even
that TIA leaves S11 at 0.7 GHz at -7.86 dB. Only the whole chain as at 85 C meets -8 dB, and only
just.

Attempts on the TIA's drift
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Probes on the same copies, each changing one netlist line. In the table, "ss hot" is ss with 1.62 V
and 85 C at 1.0 GHz, the worst point of the rejection row (12.48 dB in CI).

====  ===============================  ============================  =================================  =======
#     change                           prediction                    figure                             outcome
====  ===============================  ============================  =================================  =======
P6    TIA tail and fixed sinks         A -16 %, Zin of the TIA       code 15: 44.24 ohm at 0.85 GHz,    undone
      scaled by T/300 K (MT 675, MPF   +19 %; S11 at 0.7 GHz near    S11 -7.49 dB at 0.7 GHz, zl5
      12.99 um at -20 C), as a         -7.6 dB, Re(Zin) near 42      88.1 ohm +12.2; code 8: 38.18
      PTAT first stage would           ohm; ss hot +0.2 dB           ohm; ss hot at 85 C scaling:
                                                                     12.46 dB (-0.02)
P7    N-path level about 40 mV         none                          code 15: 40.23 ohm, S11 -7.26 dB   undone
      higher at 1.98 V (MC1 14 um)                                   at 0.7 GHz; noise ff 0.7 GHz
                                                                     8.08 dB (8.12 in CI)
P8    every TIA current scaled by      none                          code 15: 43.99 ohm, -7.48 dB       undone
      T/300 K (MB1 3.37 um)
====  ===============================  ============================  =================================  =======

P6 met its prediction at the port and missed it at ss hot. A TIA bias that tracks T (P6, P8) buys
about 4 of the 10.3 ohm of the TIA's share. The rest of that share is not in the TIA's currents, and
was not split further. A bias of that kind needs a PTAT or constant-gm source, with its own start-up,
inside the front end. It was not built, because on these probes it brings neither the code nor S11
at 0.7 GHz inside their limits.

Failures met
~~~~~~~~~~~~

- P5 was predicted to cross near code 13, with the bank taken at its nominal 25.5 fF a code, and read
  46.3 ohm there. Against the probe's ideal capacitor the bank adds about 20 fF a code (167 fF at code
  8 and 305 fF at code 15), so every added-C1 figure above is ideal capacitance, and today's codes are
  placed on that scale by their measured Re(Zin).

Rejection at the low supply and 85 C
------------------------------------

At 1.62 V and 85 C the N-path floor at LO+100 MHz rises far more than at -20 C, and the rejection at
the LNA output misses 15 dB at ss and tt. Every figure in this section is at code 8, with the LNA
extracted (``make core``) and the other blocks as schematics with the wire and plate estimates. Unless
named otherwise a figure comes from ``signoff sim signoff/frontend.toml tones --corner C --at flo=F
[--at vdd=1.62 --at temp=85] --samples 0``.

==============================  ==========  ===============  ================
point, 1.0 GHz                  rejection   zl5              zl100
==============================  ==========  ===============  ================
ss, 1.62 V, -20 C (CI corner)   15.17 dB    107.4 ohm -23    15.22 ohm -38
ss, 1.62 V, 85 C                12.42 dB    137.5 ohm -40    22.46 ohm -30
tt, 1.62 V, 85 C                13.83 dB    130.5 ohm -28    17.92 ohm -36
==============================  ==========  ===============  ================

Between -20 and 85 C at ss the real part of zl100 grows from 11.9 to 19.5 ohm and its reactance from
-9.4 to -11.2 ohm. zl5 grows too, but leans further capacitive.

Budget at ss, 1.0 GHz
~~~~~~~~~~~~~~~~~~~~~

The terms of eq. 7 of "A Common-Gate Common-Source Low Noise Amplifier Based RF Front-End With
Selective Input-Impedance Matching for Blocker Resilient Receivers" (Section 5.1), worked per side at
LO+100 MHz:

==========================================  ==============  ==============  =================================
term                                        -20 C           85 C            source
==========================================  ==============  ==============  =================================
R_SW, one switch at its operating point     5.9 ohm         8.7 ohm         DC on one W=225 switch, gate at
                                                                            1.62 V, baseband node at 0.479
                                                                            and 0.496 V (operating point of
                                                                            the tones deck)
dead time at 0.9 V between adjacent gates   9.9 ps          27.5 ps         LO driver block bench at
                                                                            ss_cold and at ss, 1.62 V, 85 C
gate rise time, 10 to 90 %                  83 ps           86 ps           our driver bench (below)
C_NP through 2 zeta                         -j6.9 ohm       -j6.9 ohm       46.9 pF differential
C_AC in series                              -j1.6 ohm       -j1.6 ohm       89.8 pF a side
TIA input through R2, at 100 MHz            0.3 ohm         0.3 ohm         R2 289 ohm, C5 10.8 pF a node
==========================================  ==============  ==============  =================================

With the fitted 1.14 R_SW of the N-path ratio budget the switches would explain 3.2 of the 7.5 ohm
that the real part grows, and the switch probe below moves it by 1.9 ohm. The rest comes with the dead time, which takes all four switches off for
11 % of the period at 85 C against 4 % at -20 C. The harmonic shunt and C_NP hardly move with
temperature, so they set the floor at both ends but not its rise.

We split the rise by probes on copies of the hot run folder, making one block cold at a time. ngspice
has no ``dtemp`` for BSIM4, so each probe gives the block's devices a copy of their model with TNOM
moved to 155.7 C, which puts T/TNOM at its -20 C value. One switch reads 5.549 ohm that way at 85 C
against 5.545 ohm at -20 C.

=============================  ==========  ================  ================  ========
block made cold (ss, 85 C)     rejection   zl5               zl100             change
=============================  ==========  ================  ================  ========
none                           12.42 dB    137.5 ohm -40     22.46 ohm -30
switches                       13.14 dB    136.3 ohm -41     20.66 ohm -32     +0.72
LO drivers                     13.48 dB    118.3 ohm -39     18.14 ohm -34     +1.06
switches and LO drivers        14.44 dB    117.4 ohm -36     15.81 ohm -37     +2.02
TIAs                           12.68 dB    130.5 ohm -29     21.25 ohm -31     +0.26
LNA, its CMFB and the bias     12.88 dB    136.2 ohm -39     22.42 ohm -30     +0.46
=============================  ==========  ================  ================  ========

So the drivers carry the largest share and the switches the next, and the TIA's share is the lean of
zl5 that its lower gain leaves. Even a mixer and driver that behave as at -20 C leave ss, 85 C at
14.44 dB.

The driver's dead time grows at 85 C because its rising output passes two NMOS pull-downs (stages 1
and 3), which slow down at 85 C, while the falling output passes two PMOS pull-ups, which speed up at
85 C. On top of that the 0.9 V level sits above mid-supply at 1.62 V and below it at 1.98 V. Any
skew that keeps the gates apart at 1.98 V therefore opens a wide gap at 1.62 V and 85 C. On a driver
bench of our own (four drivers into the eight switches, both sides of each switch at 0.5 V), the
dead time at ss, 1.62 V, 85 C, 1.0 GHz stood at least 16 ps above the smallest one over the corners
(ff, 1.98 V, -20 C or 85 C, 0.7 GHz) for every resizing of a single stage that we tried. An lvt
pull-down in stage 2 brought that spread to 10 ps (attempt H, below).

Levers by rejection per mW
~~~~~~~~~~~~~~~~~~~~~~~~~~

Rejection at ss, 1.62 V, 85 C, 1.0 GHz, power change at tt, 0.9 GHz (the driver bench for the drivers
alone, the tones bench where the body tie is in):

- Output stage of the driver smaller (pull-down 60 or 50 um instead of 90): +0.5 to +1.0 dB and about
  -1.4 mW, but the in-band load falls at tt as well, which the noise estimate pays for (below).
- Body-tied switches: +0.40 dB at ss, 85 C and +0.26 dB at tt, 85 C for about +0.2 mW.
- Wider switches (225 to 250 um): +0.05 dB for about 1.2 mW. 260 um with the driver scaled: -0.05 dB
  for 1.8 mW, since the dead time grew to 31 ps.
- Faster driver edges (stages 2 and 3 by 1.25 to 1.5): -0.05 dB for 0.7 mW. Stages 3 and 4 by 1.25:
  -0.17 dB for 1.75 mW, again through the dead time.

The dead time is the lever. Width and edge speed pay only when the skew is held.

Attempts
~~~~~~~~

Every attempt below is one probe on a copy of a run folder (``cells.spice`` edited, ``ngspice -b
run.sp`` and ``tcl/tones_post.tcl``), except H and K, which are ``signoff sim`` runs on commits of
this branch. "ss hot" and "tt hot" are 1.62 V and 85 C at 1.0 GHz. A prediction was written before
its run, or the column says that none was.

===  ================================================  ==================  =====================================  ==========
run  change                                            prediction          figure                                 kept
===  ================================================  ==================  =====================================  ==========
A    body tie (switch body to its baseband node)       ss hot +0.2 dB      ss hot 12.82 dB (+0.40), tt hot        into H
                                                                           14.08 (+0.26), ff 1.0 16.39 (-0.10)
B    driver M7 140, M8 70, M5 45, M6 17                none                ss hot 12.26 dB (-0.16)                undone
C    switches 260 um, M7 208, M8 104                   about +0.1 dB       ss hot 12.37 dB (-0.05)                undone
D    driver stages 3 and 4 by 1.25                     none                ss hot 12.25 dB (-0.17)                undone
E    driver M7 150, M8 60                              ss hot about +1 dB  ss hot 12.90 dB, ff 1.0 16.57          into F
F    A and E                                           none                ss hot 13.39 dB, ff 1.0 16.52          undone
G    A and M7 150, M8 50                               none                ss hot 13.79, tt hot 14.57, ss 1.0     undone
                                                                           16.09, ff 1.0 16.45, ff -20 C 16.67
G2   G with switches 250 um                            none                ss hot 13.44 dB                        undone
G3   G with stages 2 and 3 by 1.25 to 1.5              none                ss hot 13.74, tt hot 14.61             undone
G4   A and M7 150, M8 40                               none                ss hot 14.17, tt hot 14.72, ff 1.0     undone
                                                                           16.31, ff -20 C 16.58
H    G with stage 2 pull-down an lvt of 4 um           ss hot about +0.3   probe: ss hot 14.50, tt hot 14.84,     undone
                                                                           ff 1.0 16.26, ff -20 C 16.25
                                                                           commit f922179: see below
H2   H with the lvt pull-down at 3.5 um                none                ss hot 14.69, tt hot 14.92, ff 1.0     undone
                                                                           15.93, ff -20 C 15.62
K    M7 150, M8 75 alone                               ss hot +0.2 dB,     ss hot 12.35 (-0.07), tt hot 13.87     undone
                                                       tt noise within     (+0.05), ss 1.0 14.91 (row missed),
                                                       0.1 dB              commit 1278c85
===  ================================================  ==================  =====================================  ==========

H (commit f922179) met the rejection row at tt, 85 C at every LO and raised every other rejection
figure at 1.62 V, but the noise estimate rose at tt, which the pending noise row does not allow:

=================================  ==================  ==================
figure                             before              H
=================================  ==================  ==================
rejection, ss hot 0.7 / 0.85 GHz   not run             16.14 / 15.47 dB
rejection, ss hot 1.0 GHz          12.42 dB            14.69 dB
rejection, tt hot 0.7 / 0.85 GHz   not run             16.28 / 15.84 dB
rejection, tt hot 1.0 GHz          13.83 dB            15.06 dB
rejection, ss 0.7 / 1.0 GHz        16.65 / 15.17 dB    17.30 / 16.45 dB
rejection, tt 0.7 / 1.0 GHz        17.21 / 16.57 dB    17.33 / 16.86 dB
rejection, ff 0.7 / 1.0 GHz        17.04 / 16.49 dB    16.86 / 16.49 dB
rejection, ss_low_rc 1.0 GHz       14.65 dB            15.53 dB
rejection, ff, 1.62 V, 85 C        14.59 dB            15.48 dB
power, tt 0.9 GHz                  49.43 mW            48.09 mW
noise, tt 0.7 / 1.0 GHz            7.98 / 7.53 dB      8.17 / 8.02 dB
noise, ss 0.7 / 1.0 GHz            8.01 / 8.17 dB      8.19 / 8.21 dB
compression, tt / ff 0.85 GHz      0.33 / 0.45 dB      0.39 / 0.60 dB
pm_tia, tt / ss / ff               54.8 / 63.7 / 47.7  54.8 / 63.6 / 47.7
=================================  ==================  ==================

The before column is the clean-clone CI run, or for the crossings the single runs of Crossings on the
rebuilt TIA, and for the hot points runs of the unchanged sources. Gain fell by at most 0.4 dB, and
\|Zin\| at LO+100 MHz, the other loop margins and the blocked gain stayed within 1.5 ohm, 1.4 degrees
and 0.4 dB of their rows' figures.

The noise estimate replaces the N-path by its in-band load (zl5 from a tones run at tt) and refers the
baseband through the conversion gain, so every change that lowers zl5 at tt raises it. Probes in
copies of the tree (``noise --corner tt --at flo=1.0e9``) sorted the causes:

=====================================================  ====================  ==================
variant                                                noise tt 0.7 / 1.0    load at tt 1.0
=====================================================  ====================  ==================
before                                                 7.98 / 7.53 dB
body tie alone                                         8.01 / 7.66 dB        106.6 - j10.0 ohm
body tie with M7 150, M8 60                            8.05 / 7.79 dB        100.5 - j30.1 ohm
body tie, M7 150, M8 50, lvt pull-down 8 um            not run / 7.79 dB     102.2 - j36.3 ohm
H                                                      8.17 / 8.02 dB        87.9 - j26.1 ohm
M7 150, M8 75 (K)                                      not run / 7.59 dB     114.4 - j23.6 ohm
=====================================================  ====================  ==================

The body tie costs noise by itself, likely because the RF-side junction of each switch then sits at
zero bias and adds to the harmonic shunt. K keeps the gap between the gates about as it was and takes
only the power. On commit 1278c85 it read 48.48 mW at tt, 0.9 GHz (-0.95 mW), noise 7.97 / 7.59 dB at
tt and 8.00 / 8.06 dB at ss (0.7 / 1.0 GHz), rejection 17.17 and 16.51 dB at tt, 0.7 and 1.0 GHz, but
14.91 dB at ss, 1.0 GHz, where the slower gate edges cost 0.26 dB. That misses a row, so K was undone
as well, and the mixer, the LO drivers and their plate estimates stay as they were.

N-path level
~~~~~~~~~~~~

Probes on copies of the tones runs of the clean-clone CI run at f7dba43 (ngspice and
``tcl/tones_post.tcl`` by hand). The TIA's output CMFB holds the output common mode, and with it the
switches' channel, about 40 mV over vcmbb, because MC1 is 10 um against 8 um for MC2. A narrower MC1
lowers that level and gives each switch more gate drive at 1.62 V. For L1 the paper figure was
+0.3 to +0.5 dB at ss hot. It comes from about 0.4 ohm less R_SW (+0.09 dB at the 0.23 dB an ohm of
the switch probe) and about 5 ps less dead time (+0.3 dB at the 0.06 dB a ps of the driver probe).
The level column is the mean of the TIA output over 300 to 500 ns.

====  =====  ============  ========================  ========================  ================  ==========================
#     MC1    level, ss     ss hot 0.7 / 0.85 / 1.0   tt hot 1.0 / ss cold 1.0  noise tt 0.7/1.0  compression at 1.0 GHz,
             hot                                                                                 ff 1.62 V 85 C / ss low RC
====  =====  ============  ========================  ========================  ================  ==========================
CI    10 um  0.486 V       14.87 / 13.86 / 12.48     13.82 / 15.07 dB          7.95 / 7.41 dB    0.65 / 0.62 dB
L1    8 um   0.450 V       12.92 dB at 1.0 GHz       14.18 / 15.48 dB          7.97 / 7.47 dB    1.03 / 0.93 dB
L2    6 um   0.401 V       15.77 / 14.87 / 13.50     14.69 dB / not run        8.01 / 7.56 dB    1.79 / 1.49 dB
L3    4 um   0.313 V       14.28 dB at 1.0 GHz       15.15 dB / not run        not run           not run
====  =====  ============  ========================  ========================  ================  ==========================

Predictions were L1 +0.3 to +0.5 dB at ss hot (figure +0.44) and L2 13.36 and 14.5 dB at ss and
tt hot (figures 13.50 and 14.69). L3 had none. The noise runs are ``tcl/noise_bench.tcl`` on copies;
an unchanged copy read 7.43 dB at tt, 1.0 GHz, 0.02 dB over CI. At L3 the gain at tt hot fell by 2.9
dB; its cause was not probed.

Each step buys 1.0 to 1.2 dB of rejection at ss hot per 100 mV. But the compression row at ff with
1.62 V and 85 C misses from the first step on. The likely cause, not probed, is the input pair's
Vsd: 0.27 V there, 0.13 V over Vdsat (Crossings on the rebuilt TIA), and a lower input level takes
from it while the second stage holds x1. The specification's main figure thus keeps the level where
it is. Even at 0.31 V (L3) ss hot stays at 14.28 dB. None was kept.

Failures met
~~~~~~~~~~~~

- ngspice refuses ``dtemp`` on the BSIM4 card ("unknown parameter"), so a block cannot be given its
  own temperature. The probes moved TNOM in a copy of the model instead (above).
- Our first driver bench held the switches' RF side at half the supply and their baseband side at
  0.5 V, so DC flowed through the on switch and the gate saw the wrong channel charge. Its dead times
  were 5 ps off the LO driver block bench until both sides were put at 0.5 V.
- The "no overlap at 0.9 V" rule of the driver turned out to cost rejection at 1.62 V and 85 C without
  protecting anything at 1.98 V: 10 to 24 ps of overlap (H) moved ff, 1.0 GHz by 0.0 dB and ff at
  -20 C by -0.6 dB. The row that stops it is the noise estimate at tt, not the overlap.
- The probe of H read 14.50 and 14.84 dB at ss hot and tt hot, and the commit 14.69 and 15.06 dB. The
  only difference is the 250 fF well estimate on each baseband node, so capacitance from the baseband
  nodes to ground moved the rejection by 0.2 dB. This was not followed up.
- H and K each met their own target and missed another row (noise at tt for H, rejection at ss,
  1.0 GHz for K). Both were found only by the full set of runs after the commit, since the probes ran
  the tones bench at the hot points alone.

Still short
~~~~~~~~~~~

Both crossings stay short at 1.0 GHz: 12.42 dB at ss and 13.83 dB at tt with 1.62 V and 85 C (the
ss figure from the run of the main tree, the tt figure from this branch). The best figures found
were those of H, 14.69 and 15.06 dB, at a noise cost of up to 0.49 dB at tt, 1.0 GHz. The split
shows why the mixer side alone cannot close ss:

- A mixer and driver that behave at 85 C as at -20 C give 14.44 dB, so the switches and the driver
  alone would not reach 15 dB even if their whole temperature drift were removed.
- Removing the driver's dead time at 85 C also removes some at 1.8 V and 27 C, which lowers zl5 at
  tt, and the noise estimate at tt follows zl5.
- Width, whether in the switches or in the driver, buys at most 0.05 dB per mW at this point.

The levers outside the mixer and the drivers are small. The TIA's loss of gain at 85 C is worth
0.26 dB at ss (the lean of zl5 returns from -40 to -29 degrees), and a TIA bias that tracks T gave
-0.02 dB (P6 of Trim at ff, 1.98 V, -20 C). The LNA's own drift is worth 0.46 dB. The N-path level
is worth 1.0 to 1.2 dB per 100 mV, but the compression row at ff, 1.62 V, 85 C misses once it falls
by 36 mV (N-path level). Two things keep the row short. The noise estimate follows the in-band load
at tt, which closes the driver lever, and the TIA first stage's headroom at 1.62 V closes the level
lever. Each lever that is left trades one of them.

Crossings of the supply and temperature ranges
----------------------------------------------

The specification's rows hold over 1.62 to 1.98 V and -20 to 85 C at every corner. CI's three corners
hold two of those crossings (ss cold at 1.62 V, ff hot at 1.98 V), so the crossings where a row was
seen to miss are rows of the project's own configurations, run in every CI run:

==================================  ======================  ==============================  ====  ====================================
row                                 configuration           point                           code  section
==================================  ======================  ==============================  ====  ====================================
compression_ff_hot_low              signoff/frontend.toml   ff, 1.62 V, 85 C, 3 LOs         8     TIA under a blocker
compression_ff_cold                 signoff/frontend.toml   ff, 1.98 V, -20 C, 3 LOs        15    TIA under a blocker
compression_trimmed                 signoff/ss_low_rc.toml  ss, low R and C, 1.62 V, -20 C  14    TIA under a blocker
rejection_hot_low                   signoff/frontend.toml   tt and ss, 1.62 V, 85 C, 3 LOs  8     Rejection at the low supply and 85 C
trim_inside_ff_cold, s11_*_ff_cold  signoff/frontend.toml   ff, 1.98 V, -20 C               trim  Trim at ff, 1.98 V, -20 C
==================================  ======================  ==============================  ====  ====================================

Each compression row takes the code that the trim takes at its point: 8 at ff, 1.62 V, 85 C, 15 at
ff, 1.98 V, -20 C, and 14 at ss with the low R and C models on the current TIA (9 on the TIA before
its output-loop change; ``signoff sim signoff/ss_low_rc.toml trim`` by the same procedure). The
ss crossing with the low R and C models needs its own corner, so it has its own configuration, run
beside the front end's by ``make signoff``.

In the clean-clone CI run at d9854ca the compression rows read 0.49, 0.58 and 0.65 dB at ff, 1.62 V,
85 C, -0.04, 0.13 and 0.29 dB at ff, 1.98 V, -20 C, and 0.23, 0.44 and 0.62 dB at ss with the low R
and C models (0.7, 0.85 and 1.0 GHz), all met. The rejection row reads 12.48 to 15.41 dB and misses
at five of its six points, and at ff, 1.98 V, -20 C the trim ends at code 15 with S11 at -7.21,
-10.73 and -15.83 dB, so the code row and the 0.7 GHz row miss.

Failures met
~~~~~~~~~~~~

- The first CI run with these rows (e588a53) failed after 101 minutes. The model bench stopped at ss
  and ff (Model on the new TIA) and ran past its 30 minutes at tt. The three ss_low_rc function runs
  ran past their 15 minutes, and one mismatch tones sample past its 10. Eleven items ran at once on
  8 cores, with four simulators in each model bench and more in each trim search, and every run took
  two to three times as long as in the CI run at b1b020e (tones 5 to 6 minutes against 1.5 to 2, a
  crossing function run 13 to 14 minutes). The time-outs were set to tones 25, function 40, noise
  30, trim 45 and model 60 minutes. They only bound a hung run, and the work done is unchanged. The
  clean-clone run at d9854ca ended in 69 minutes with no time-out (CI wall times).
- A later CI run at 55202d9 failed the front end's spec check after 5306 s. The part of its output
  that was kept does not name the failed row. The ss_low_rc spec check beside it took 1682 s against
  1237 s in the clean-clone run at the same commit here, 36% longer, while the front end's faults
  took 638 s against 670 s. In that run here the trim search took 33.2 minutes at tt and 32.5 at ff,
  74% of its 45-minute time-out, the tightest of the benches (function 42%, model 34%, noise 29%,
  tones 28%); 36% longer, it reaches 45.2 minutes. Cause taken: the trim at tt or ff timed out. Fix:
  the trim's time-out is 90 minutes in both configurations, as the others stood at 2.3 times their
  longest run or more in that run. The run count of the search is unchanged (four runs, then two to
  six side by side). The CI run at 9232494 here (5071 s, the machine's own environment and HOME)
  ended with exit 0, the same verdicts and the same values.csv in all three configurations; its trim
  took 36.2 minutes at tt and 38.0 at ff, and the function runs up to 18.5 minutes in the front
  end's check and 22.7 in the ss_low_rc one, against their 40.
- ``make compression-transistor`` also ran the blocker levels at code 15 and -20 C at tt, because
  ``signoff sim`` keeps a row's own values (here compression_ff_cold's) for every name that the
  command line leaves out, and the sweep would have read both sets as one curve. The target now names
  the code, the supply and the temperature, and runs the eight tt points alone.
- ``make s11-codes`` met the same, with the rejection row's tt and ss points at 1.62 V and 85 C added
  to every code. Its two corners have different supplies and temperatures, so one command cannot
  name them, and the sweep now fails when the runs of a corner differ in more than the swept
  parameter (test collect-5). It was stopped, and ``doc/data/s11_codes.csv`` is still the record made
  at 4c22cbb, on the TIA before its output-loop change. Open: the target needs one command a corner.
- The function and stability decks ran without ``set num_threads=1`` of their own. Under signoff its
  own init file sets it, but a deck run by hand took all the cores. Both decks now set it.

Model on the new TIA
--------------------

The model bench stopped at two corners on the TIA of TIA under a blocker (CI run at e588a53, repeated
from the run folders of a clean-clone run at the same commit):

- ss: the pole from K(f_b1)/K(f_if) = (p + j w_if)/(p + j w_b1) came out at Re(p) = -6.8e3 1/s, and
  the model stops on a pole that is not in the left half plane. The op-amp and the N-path turn K by
  about 180 degrees between 5 and 100 MHz (A_TIA -171 degrees at 100 MHz against -10 at 5 MHz at ss), more than
  one pole can, and the complex pole that matched the phase slid onto the imaginary axis. At tt it
  sat at 1.54 - 21.3j MHz.
- ff: the desired gain rose by 0.077 dB under a -8 dBm blocker and by 0.001 dB under -20 dBm. Both
  points read expansion, so the fit took k3 = +0.070 alone and the model found no 1 dB point up to
  +30 dBm.

Fixes:

- The pole is real and comes from the gain ratio alone, p^2 = (r^2 w_b1^2 - w_if^2)/(1 - r^2) with
  r = \|K(f_b1)/K(f_if)\|. I and Q are real filters, and the phase at 100 MHz carries the op-amp's and
  the N-path's feedthrough, which no figure of the model reads. g still makes the gain at f_if exact.
  On the same parameters the tt figures did not move (gain 39.0185 dB, bcp 2.4648 dBm, IIP3 25.5374
  dBm), and the poles are 20.6, 14.6 and 27.4 MHz at tt, ss and ff. A roll-off steeper than one pole
  (r at most f_if/f_b1) now stops the model. The tests fit-2 to fit-4 of the model check the
  known 20 MHz pole, the same pole with the phase turned by 90 degrees, and the steep case.
- The compression is fitted at -8 and -2 dBm instead of -20 and -8 dBm. Prediction: the -2 dBm run
  lies past the 1 dB point at every corner, so the fit interpolates. From -20 and -8 dBm it had put
  tt at +2.5 dBm, 5.7 dB above a level at which the transistors are already 1.9 dB down.

Transistor runs at -2 and 0 dBm (copies of the CI run's function decks, one thread each), and the
model's point from each pair of levels on the same block parameters:

======  ========  ========  ========  ===============  ==============  =============
corner  -8 dBm    -2 dBm    0 dBm     bcp, -20 and -8  bcp, -8 and -2  bcp, -8 and 0
======  ========  ========  ========  ===============  ==============  =============
tt      0.064 dB  1.930 dB  5.061 dB  +2.46 dBm        -3.22 dBm       -2.91 dBm
ss      0.222 dB  1.677 dB  4.192 dB  -2.92 dBm        -3.36 dBm       -3.41 dBm
ff      -0.077    2.925 dB  7.058 dB  none             -3.57 dBm       -2.83 dBm
======  ========  ========  ========  ===============  ==============  =============

The model bench on the change (``signoff sim signoff/frontend.toml model --corner tt,ss,ff``, LNA
extracted), against 1 dB of agreement and -8 dBm:

======  ==============  ========  =========  ===========  =========  =========
corner  gain agreement  bcp, dBm  IIP3, dBm  -2 dBm drop  k3_emf     k5_emf
======  ==============  ========  =========  ===========  =========  =========
tt      0.43 dB         -3.27     +25.6      1.986 dB     +0.058     -0.917
ss      0.73 dB         -3.48     +20.7      1.786 dB     -0.142     -0.448
ff      0.23 dB         -3.59     +18.7      2.970 dB     +0.286     -1.704
======  ==============  ========  =========  ===========  =========  =========

The -2 dBm drops read 0.02 to 0.06 dB above the hand-run copies, which ran without the sign-off's
init file. The compression point reads 1.2 to 2.1 dB above the CI run at b1b020e (-4.5, -4.8 and -5.7 dBm at
tt, ss and ff), which had the TIA before its output-loop change and the fit at -20 and -8 dBm.

One run a level
~~~~~~~~~~~~~~~

The model bench read each level against a run without blocker in the same window. Since the benches
ramp the blocker in and read settled windows, each blocked run holds its own reference in the window
before the blocker, which is how the function bench reads its row. The model bench now runs two
function decks a corner instead of three. On the model runs of the clean-clone CI run at ecd007c
(stopped during its crossing runs when this change was made), the two readings compare so:

======  ====================  ====================  ====================  ==============
corner  -8 dBm drop, old/new  -2 dBm drop, old/new  gain I, old/new (dB)  bcp, old/new
======  ====================  ====================  ====================  ==============
tt      0.0643 / 0.0554 dB    1.9856 / 1.9770 dB    38.591 / 38.588       -3.27 / -3.24
ss      0.2217 / 0.2115 dB    1.7855 / 1.7743 dB    39.390 / 39.392       -3.48 / -3.44
ff      -0.0770 / -0.0831 dB  2.9698 / 2.9641 dB    37.126 / 37.123       -3.59 / -3.58
======  ====================  ====================  ====================  ==============

The new readings are those of the function bench's own row (0.0554, 0.2115 and -0.0831 dB in the same
run). The clean-clone CI run at d9854ca, with this change, reads bcp -3.24, -3.44 and -3.58 dBm,
agreement 0.43, 0.73 and 0.24 dB and IIP3 +24.8, +21.1 and +18.6 dBm at tt, ss and ff.

The fitted polynomial holds only near its two levels. At tt, 1 + k3 E^2 + k5 E^4 falls to zero near
+1.3 dBm, and the curve of ``make compression-model`` reads 18.4 dB at +1 dBm and turns negative
from +3 dBm. The compression point search stops at the first level 1 dB down (-3.24 dBm), so no row
reads that region, and the datasheet's plot draws the model only up to -2 dBm, the highest level of
the transistor sweep. Tests outputs-4 to outputs-7 of the model fit check the window before the blocker, the drop
between the two windows, and a window that is unknown or missing.

Crossed Q feedback
~~~~~~~~~~~~~~~~~~

The planted fault ``tests/faults/q_feedback_crossed.patch`` was caught by model_agreement, which ran the
whole model bench at three corners, twelve simulators for about twenty minutes after the spec check.
On a patched copy (``signoff sim signoff/frontend.toml tones --corner tt,ss --at flo=1.0e9``) the
rejection at 1.0 GHz reads 14.87 and 12.54 dB at tt and ss, against 16.54 and 15.07 dB unpatched,
and the load at LO+5 MHz turns to -101 degrees (tt, 1.62 V, 85 C). The fault now names the
rejection row, which the spec check runs in six tones runs. No planted fault stands on
model_agreement any more.

Rows still missed
-----------------

Each item below stands in ``signoff/pending`` with its figure. Figures are from the clean-clone run of
``.ci/run`` at d9854ca (``signoff run signoff/frontend.toml`` at tt, ss and ff and at the crossings
that the rows name, LNA extracted, the other blocks as schematics with the wire and plate estimates),
against the one at b1b020e, before the TIA's output-loop change.

======  ====  ==========  ==========  =========  =========
corner  LO    rejection   before      noise      before
======  ====  ==========  ==========  =========  =========
tt      0.7   17.03 dB    17.21 dB    7.95 dB    7.98 dB
tt      1.0   16.54 dB    16.57 dB    7.41 dB    7.53 dB
ss      0.7   16.44 dB    16.65 dB    7.90 dB    8.01 dB
ss      1.0   15.07 dB    15.17 dB    7.96 dB    8.17 dB
ff      0.7   16.87 dB    17.04 dB    8.12 dB    8.11 dB
ff      1.0   16.48 dB    16.49 dB    7.88 dB    7.92 dB
======  ====  ==========  ==========  =========  =========

- Noise figure estimate: 7.41 to 8.12 dB, worst at ff, 0.7 GHz. The attempts on the levers of the
  design review are recorded above: the TIA's first stage (X2, X3), R_C, its lead, C_NP and C_c
  (T1 to T17), and before them C_out and gm2 (X4, X5). On the split before the TIA's output-loop
  change, the baseband needs to fall from 2.44 to 0.89 of the noise factor at ss, 1.0 GHz, where the
  lean that meets the rejection row narrows the in-band load, and at ff, 0.7 GHz the source and LNA
  terms alone come to 7.4 dB. The levers left are the LNA's own terms (the CS/CG split and bias) and
  the TIA's undegenerated common-mode sinks. The row is not called out of reach.
- Rejection at 1.62 V and 85 C: 14.87, 13.86 and 12.48 dB at ss and 15.41, 14.78 and 13.82 dB at tt
  (0.7, 0.85 and 1.0 GHz), against 15 dB. Attempts A to K on the mixer and drivers and L1 to L3 on
  the N-path level are recorded (Rejection at the low supply and 85 C). Each lever left costs noise
  at tt or compression at ff, 1.62 V, 85 C. Not called out of reach. In single runs outside CI, at ss
  the row also misses at 1.0 GHz at 1.62 V from 0 C up and at 1.8 V when hot.
- Trim at ff, 1.98 V, -20 C: the search ends at code 15, and S11 reads -7.21, -10.73 and -15.83 dB at
  0.7, 0.85 and 1.0 GHz. With the blocks made to act as at 85 C, the whole chain adds 12.3 ohm to Re(Zin)
  at 0.85 GHz and the TIA alone 10.3 ohm, and attempts P1 to P8 are recorded (Trim at ff, 1.98 V, -20 C).
  Not called out of reach.
- The crossed-Miller fault is not caught by any row (TIA first stage, Failures met). In the fault run
  at d9854ca pm_tia reads 61.9, 73.6 and 52.2 degrees at tt, ss and ff.
- The rejection misses 15 dB by about 0.5 dB at the two crossings with the low R and C models at
  1.62 V, in single runs outside CI (14.54 and 14.48 dB at 1.0 GHz); at ss with those models it misses
  at every LO.
