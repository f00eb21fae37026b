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
- Single-ended |Zin| against offset (zin_offset bench, tt, code 8, ``make zin-sweep``). Expected: about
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
  |Zin| is 50.1 ohm at LO+5 MHz but 27.4 ohm at LO-10 MHz and 35.3 ohm at LO+15 MHz.

The three sweeps were recorded again on K12 with the 0.47 pF fixed C1 (B8), and the records in
``doc/data`` now hold those runs. Predictions, written before the runs:

- S11 against code: from the trim bench's Re(Zin) at 0.85 GHz (48.9, 50.8 and 52.7 ohm at codes 8, 10
  and 12 at tt, 46.9, 49.5 and 50.4 ohm at codes 8, 11 and 12 at ss), the minimum near code 10 at tt
  and near code 12 at ss, where the trim stops.
- Compression: taking the 0.29 dB at -8 dBm of the CI run as third order, 0.018, 0.073, 0.18, 0.46,
  0.73 and 1.15 dB at -20, -14, -10, -6, -4 and -2 dBm, so a 1 dB point on transistors near -2.6 dBm
  (the model's is -2.8 dBm at tt).
- |Zin| against offset: about 49 ohm at LO+5 MHz at code 8, 20.7 ohm at LO+100 MHz (zin_blocker of the
  CI run), and about 1/gm1 further out.

Measured: S11 at its minimum at code 10 at tt (-21.2 dB) and code 12 at ss (-29.7 dB), and -16.5 dB at
code 0 at both corners. The drop at -20, -14, -10, -8, -6, -4 and -2 dBm was 0.018, 0.058, 0.124, 0.286,
0.503, 0.581 and 1.168 dB, so the 1 dB point on transistors lies near -2.6 dBm, and the model bench
run at tt for the model curve put it at -2.77 dBm. |Zin| read 49.7 ohm at LO+5 MHz, 20.6 ohm at LO+105
MHz and 19.1 ohm at LO-300 MHz. The match is wider than before the rework of K1 to K12 (45.7 ohm at
LO+15 MHz against 35.3 ohm), since the in-band load is flatter with the faster TIA.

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
  window (700 to 900 ns).

Figures of ``signoff sim signoff/frontend.toml model`` at 0.85 GHz, LNA extracted:

=============================  =========  =========  =========
figure                         tt         ss         ff
=============================  =========  =========  =========
gm1 / gm2 (mS)                 58.7/10.1  60.4/9.6   55.5/9.8
C_in / C_out (pF)              0.67/1.07  0.69/1.15  0.64/0.97
beta                           0.256      0.261      0.252
R_SW (ohm)                     6.4        7.7        5.8
\|Z_NP\| at +5 / +100 MHz       127/18.1   129/19.2   137/18.9
model gain (dB)                32.52      33.68      30.16
transistor gain (dB)           32.25      33.11      30.08
gain_error_db                  0.27       0.58       0.08
drop at -20 / -8 dBm (dB)      0.018/0.24 0.133/0.33 0.030/0.25
bcp_dbm                        -2.06      -3.41      -2.17
oob_iip3_dbm                   18.3       16.3       18.4
=============================  =========  =========  =========

The ss column comes from the same runs with the fit and the model run again by hand, after the fit
change below. Three clean-clone CI runs of the same model sources gave bcp -4.32, -2.43 and -4.12 dBm at ss (the
first two read 0.066 and 0.414 dB, then 0.061 and 0.266 dB at -20 and -8 dBm), -2.06, -2.01 and
-2.03 dBm at tt, and -2.32, -2.39 and -2.26 dBm at ff. model_agreement stayed within 0.57 to 0.58 dB
at ss. Each build extracts the core afresh, and the
capacitor lines of ``lna_merged.spice`` come out in another order, which moves the other figures of the
run in their fourth digit. The drop at ss moves far more than that, so it is the least certain figure
of the model (see below). The last CI run is the one in the README and the datasheet.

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
  arrives. The bench keeps the step and the 700 to 900 ns window, so that it reads what the function
  bench reads.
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
samples, Re(Zin)) see a wider LNA spread than the drawn fingers would have. The merge is not changed.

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

Eq. 9 gives the rejection as the ratio of |Z_L || R_fb| at LO+5 and LO+100 MHz, where Z_L is Z_NP in
parallel with C_out and ro_CS, and R_fb = (1 + gm1 Rs)/(beta gm1 (1 - gm2 Rs)) as in eq. 16.

==========================  ==============  ==============  ==============
1.0 GHz                     tt              ss              ff
==========================  ==============  ==============  ==============
Z_NP at LO+5 MHz            121 ohm, -26 deg   141 ohm, -5 deg    150 ohm, -23 deg
Z_NP at LO+100 MHz          19.0 ohm, -48 deg  19.5 ohm, -40 deg  18.6 ohm, -56 deg
N-path ratio                16.1 dB         17.2 dB         18.1 dB
C_out                       1.06 pF         1.15 pF         0.97 pF
ro_CS                       784 ohm         754 ohm         821 ohm
R_OLNA (eq. 16)             323 ohm         308 ohm         328 ohm
R_fb                        525 ohm         490 ohm         527 ohm
|Z_L || R_fb| at +5 / +100  68 / 16.6 ohm   76 / 16.9 ohm   79 / 16.4 ohm
rejection, eq. 9            12.2 dB         13.1 dB         13.6 dB
rejection, tones bench      13.7 dB         12.8 dB         14.1 dB
==========================  ==============  ==============  ==============

C_out is -j149 ohm at LO+5 MHz, so it halves |Z_L| when Z_NP is real or capacitive, and it takes
4 dB off the N-path ratio. At ss, with |Z_NP| held at 141 ohm, eq. 9 gives 13.1, 14.5, 15.3 and 16.2 dB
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

Rows still missed
-----------------

Each row below stands in ``signoff/pending`` with its figure. Figures are from the clean-clone run of
``.ci/run`` on K12 with the 0.47 pF fixed C1 (``signoff run signoff/frontend.toml`` at tt, ss and ff,
LNA extracted, the other blocks as schematics).

- Rejection: 12.23 dB at ss, 1.0 GHz, 12.75 dB at ss, 0.7 GHz, 13.40 and 13.23 dB at tt, 13.78 and
  13.84 dB at ff (0.7 and 1.0 GHz), against 12.80 to 14.53 dB before K1. The budget bounds it: eq. 9
  needs Z_NP at LO+5 MHz to lean about +30 degrees at ss, 1.0 GHz, and the I-Q loop margin (48.9
  degrees at ss now) bounds the lean. The attempts are K1 to K12 on this budget, M1 to M12, J1 to J5
  and B6 to B8 on the rework, and A1 to A3 and Q3 on the first cut.
- Noise figure estimate: 8.17 to 8.93 dB, worst at ff, 0.7 GHz, against 9.50 to 10.71 dB before K1.
  7 dB needs the baseband's part of the noise factor at about 1.2, and each of its three largest
  terms exceeds that alone within the power, compression and rejection rows. The attempts are K1 to
  K12 on this budget, M10, M11 and J5 on the rework, and N1, N2 and B1 to B3 on the first cut.
