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
- The TIA has no Miller capacitor. The loop is stable without one, and one would pull the op-amp pole
  down and add phase at 5 MHz.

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

Board
-----

- The first 30 nH choke left about 3 pF of pin capacitance unresonated at 0.85 GHz. Zin read 44 - j31 ohm
  at code 8 at tt, Re(Zin) stayed below 50 ohm over every code (39 to 44 ohm at tt, 33 to 35 ohm at ss),
  the search ran to code 15, and the trim left S11 worse than the mid code (-9.8 dB before, -8.1 dB
  after at tt). A sweep of the choke at tt (12, 15 and 18 nH at codes 0, 8 and 15) chose 12 nH, which
  brings the imaginary part within 12 ohm over the codes. The S11 rows are met at every corner since
  (signoff run).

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

The tones, function, stability and power-up benches ran once at ff with 1.62 V and 85 C, at ss with low
R and C, and at ff with high R and C, before the Q3 and B changes (``signoff sim`` with those corners
added, outside CI). Every block worked. Compression stayed at or below 0.42 dB and the gain at or above
26.5 dB, rejection read 10.1 to 13.0 dB at 1.0 GHz, pm_tia 16 to 20 degrees (since raised by Q3), and both
common-mode loops settled within 1.1 us. These crossings are not rows of the configuration.

Trim range
----------

After Q3 the N-path load at LO+5 MHz fell to about 130 ohm, and Re(Zin) at 0.85 GHz stays below 50 ohm
at every code. The trim runs to code 15 at every corner, where S11 is still -16.9 to -18.9 dB, so the S11
rows are met, but there is no code left above the match. One attempt (T1, on the B2 state) raised the fixed C1 from 0.2
to 0.3 pF: the crossing moved only to about code 13 at tt, because at this load one LSB moves Re(Zin) by
about 1 ohm, and rejection fell by 0.1 dB. Undone. A stronger lever on Re(Zin), such as gm1 or the load
drive of B3, is needed.

Rows still missed
-----------------

The first cut was not polished. Each row below stands in ``signoff/pending`` with its figure. Figures
are from ``signoff run signoff/frontend.toml`` at tt, ss and ff on the schematic.

- Rejection: see the attempts above. The LNA output (375 ohm in parallel with 0.85 pF a side at 1 GHz
  before A3) loads the N-path, and at ss the N-path load itself has a ratio near 6.
- Noise figure estimate: the TIA op-amp noise appears at the output multiplied by its open-loop gain,
  while the signal reaches the TIA input with only about 10 dB of LNA gain. After N1 the TIAs still carry
  two thirds of the estimate.

