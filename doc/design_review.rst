Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand.
They worked concrete cases through it and kept only the faults that they could show. A second reading
of the plan against the specification added three more cases (R1 to R3). Each entry names its failing
case, how bad it is, the fix now in the design or the reason there is none, and the run or test that
covers it. A figure here names the run that made it. The first two tables come from the schematic with
estimated wire loads. The review of the first cut (V1 to V12) was answered on the reworked design, with
the LNA simulated from its extracted layout unless a figure says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The gain budget stopped at the TIA input. The op-amp adds 20 to 30 dB at 5 MHz, so a model built
       from the LNA and mixer equations alone misses by as much, and -40 dBm tones drive the outputs far
       out of their swing.
     - model agreement, tones bench
     - Gain is read at the TIA outputs. The tones run at -55 dBm and print the peak swing beside the
       gain (20 mV at tt, 0.85 GHz, against 33 dB of gain). The model takes A_TIA, the gain from the
       N-path node to the output, from the mixer block run, and is compared with transistors at the pin:
       0.27, 0.58 and 0.08 dB apart at tt, ss and ff (``signoff sim ... model``, LNA extracted).
     - tones bench (gain_db, swing_mv); model_agreement row at every corner; the crossed Q feedback fault
   * - F2
     - The -8 dBm blocker reached the TIA input pair at about 0.15 V, costing 2 to 6 dB of desired gain.
     - function_tt, bcp
     - A series res_high_po (43 ohm) and a capacitor ahead of each TIA input form a second pole. With
       11 pF differential, chosen later for the TIA loop margin, the function bench reads 44.5 mV of
       blocker at the TIA input at tt (48.5 mV at ff) and a 0.54 dB drop of the desired output at tt.
     - function bench (tia_blocker_mv, compression_db); the -5 dBm run in doc/notes.rst
   * - F3
     - The load was budgeted as a real number. C_NP and C_out pull the N-path peak below the LO, and
       rejection falls to 12 to 14 dB.
     - rejection
     - Z_L is read on the real LNA output with the real mixer and TIAs, through two 0 V sources in the
       tones bench. R_C (3.5 kohm with a 3.6 pF lead) keeps Z_L within 9 degrees of real at LO+5 MHz at
       tt. Rejection still reads 10.5 to 15.1 dB, because the LNA output loads the N-path and at ss the
       N-path load itself has a ratio near 6. Open, listed.
     - tones bench (zl5_ohm, zl5_deg, zl100_ohm, rejection_db)
   * - F4
     - With a complex Z_L, Re(Zin) peaks inside the code range and the search runs to an end code.
     - S11 rows
     - The search has defined ends, compares only neighbours inside the range, and exits non-zero on a
       failed step. With the first 30 nH choke about 3 pF of pin capacitance stayed unresonated, and a
       12 nH choke resonates it. After the TIA change of the first cut Re(Zin) stayed below 50 ohm at
       every code and the trim ran to code 15 at every corner (V4). On the reworked design the bank of
       51 fF bits over 0.35 pF crosses 50 ohm inside the range, and the trim settles on codes 8, 11 and 6
       at tt, ss and ff with S11 of -35.6, -30.4 and -34.4 dB at 0.85 GHz (signoff sim, extracted core).
       The faster TIA of K12 moved the ss crossing to code 15, and a 0.47 pF fixed C1 (B8) puts the
       codes at 10, 12 and 5 (clean-clone CI run).
     - trim bench at every corner; row trim_inside; tcltest cases all-low, all-high, peak, failed step,
       garbled output
   * - F5
     - The C1 bank switches sat at the CG gate potential and stayed off.
     - trim function
     - Each bit is two series MIM caps with the switch between inner nodes tied to vss through
       100 kohm. The switches see Vgs = vdd and Vds = 0 at every corner in the LNA block bench.
     - LNA block bench operating point; trim bench
   * - F6
     - A CG replica through a sense resistor over-drove the CG stage.
     - DC point
     - The loads and the CS pair are mirrors, and the common-mode loop drives the CG gates. The CG
       current moves by 0.02 % for a choke DC resistance of 0, 10 and 20 ohm in the LNA block bench.
     - LNA block bench
   * - F7
     - The PMOS load noise was missing from the budget.
     - nf
     - The loads are lvt PMOS with a 39 ohm source resistor. The noise bench prints each group's share of
       the noise factor. The LNA carries about half of the 7.2 to 8.2 dB estimate, the CS pair first. Open,
       listed.
     - noise bench (share_*_pct)
   * - F8
     - The noise estimate had a wrong known answer and loaded the LNA with the N-path impedance at DC.
     - nf
     - Harmonics 1 to 7 come from .noise with the tail held at the 7 f_LO value. The LNA is loaded by a
       series R, L, C equal to Z_L at LO+5 MHz read in the same corner's tones run.
     - tcltest known answers 0.91 dB and 0.69 dB
   * - F9
     - A drawn LNA with per-finger devices would slow every bench past its limit.
     - CI time
     - The schematic front end runs 500 ns in 125 CPU-s at tt and 123 CPU-s at ss with the stock
       ngspice. The drawn core comes later with merged fingers. The trim chain is at most five runs in sequence.
     - run times in the README
   * - F10
     - Adjacent 25 % phases overlap at ff.
     - rejection at ff
     - The driver chain is skewed so that a gate falls before the next one rises. Adjacent gates are
       never both above 0.9 V at ff, 1.0 GHz (10 ps gap), and each switch conducts 23.6 % of a period at
       ss, 0.7 GHz.
     - LO driver block bench

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Compression referred to the pin voltage hides the desired signal lost when Zin falls under the
       blocker, so the function row and a model fitted to it could pass while the main figure is missed.
     - function_tt, bcp
     - The function bench takes compression as the drop of the baseband output at a constant source EMF,
       and prints the pin-referred figure beside it (0.54 dB and 0.70 dB at tt). The gain rows keep the
       pin reference. The model is fitted to the EMF-referred drop, read against a run without blocker
       in the same window.
     - function bench; tcltest case where the two figures differ (2.50 dB against 0.56 dB)
   * - R2
     - The TIA could latch with its inputs and outputs at vdd, with the PMOS input pair off.
     - every row
     - Each TIA output has a 50 uA sink that pulls it down whatever the pair does. Start-up from every
       node at vdd, with 1 us and 1 ms supply ramps, settles at tt, ss and ff in the TIA block bench.
     - TIA block bench; rows powerup_settle (1 us and 1 ms ramps) and tia_start_high of the project's
       own configuration, at every corner
   * - R3
     - A TIA whose input impedance comes from 1/(2 pi GBW C_F) lags by 90 degrees, so R_C adds conductance
       and cannot re-centre the N-path.
     - rejection
     - The Miller op-amp keeps a flat gain (28.3 dB and -11.2 degrees at 5 MHz at tt, -12.0 degrees
       at ss, tia_gain bench), with its Miller capacitors small enough to leave the pole at 33 MHz. Its
       input impedance at 5 MHz is about 680 ohm at +1.5 degrees in the TIA block bench, and R_C is
       sized against its gain in the front end.
     - row tia_flat_gain of the project's own configuration (phase within 20 degrees at 5 MHz, every
       corner); Z_L angle in the tones bench

Review of the first cut
-----------------------

The first cut was run at every corner and read again against the plan, and the plan was then worked by
hand from eqs. 9, 13, 16 and 20 of the reference. The faults below came out. Figures are from
``signoff sim`` runs on the reworked design unless named; the README gives those of the last CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Rejection at the LNA output read 10.5 dB at ss, 1.0 GHz against 15 dB, with an N-path ratio of
       128/29.8 ohm there.
     - rejection row
     - Z_L(LO+100) was floored by the LO driver's 25 ps dead time at ss, not by C_NP. A wider driver
       (5.8 ps at ss, a 3 ps gap at ff), W=150 switches and R_C at the N-path nodes bring the N-path
       ratio to 141/19.5 ohm (17.2 dB) at ss, 1.0 GHz. With the TIA loop margin held at 51 degrees or
       more, rejection reads 12.8 dB at ss, 1.0 GHz and at most 14.5 dB (ff, 0.7 GHz) in the last CI
       run. A narrower N-path gives up to 17 dB but takes pm_tia below 45 degrees (doc/notes.rst, M1
       to M12 and J1 to J5). Open, listed.
     - rejection row at every corner and band end; zl5_ohm and zl100_ohm of the tones bench
   * - V2
     - A -8 dBm blocker cost the desired output 0.92 dB at ff, leaving the main figure 0.08 dB of margin.
     - main figure
     - The 260 ohm second pole and the wider switches hold the blocker at the TIA input to 11.9, 8.8
       and 15.9 mV at tt, ss and ff, and compression falls to 0.24, 0.39 and 0.24 dB (function bench,
       last CI run; 0.35 and 0.26 dB at ss in the two before). The model puts the 1 dB point at -2.0,
       -4.1 and -2.3 dBm at tt, ss and ff in the last CI run (-4.3 and -2.4 dBm at ss in the two before).
     - function bench (compression_db, tia_blocker_mv); bcp row on the model at every corner
   * - V3
     - The noise estimate read 7.16 to 8.24 dB against 7 dB.
     - nf row
     - Not fixed. The rework raises it to 9.50 to 10.71 dB in the last CI run (9.44 dB at tt, 0.85 GHz
       on the schematic),
       mostly through the blocker filter ahead of the TIA (the second-pole capacitor's noise gain and
       the series resistor) and the TIA's own first-stage loads, not through the complex feedback (see
       W6). Open, listed.
     - nf row with its per-group shares
   * - V4
     - After the TIA change Re(Zin) stayed below 50 ohm at every code and the trim ran to code 15.
     - trim function
     - The bank was re-sized on the joined design (F4): codes 8, 11 and 6 at tt, ss and ff.
     - row trim_inside (codes 1 to 14) at every corner; the code sweeps in doc/notes.rst
   * - V5
     - The TIA had no Miller capacitor, which the specification names.
     - specification
     - Each TIA is a two-stage Miller op-amp with 0.2 pF Miller capacitors and 3.5 kohm nulling
       resistors, flat to -11.2 degrees at 5 MHz at tt. The I-Q loop still needs the 3.6 pF lead
       across R_C (V12).
     - rows tia_flat_gain and pm_tia at every corner
   * - V6
     - Z_L(LO+100) read 7.1 ohm at ff, 0.7 GHz against 17.7 ohm at 1.0 GHz.
     - model input
     - The load was read on the p side, and the 50 ps sample grid folds the 56th LO harmonic (a
       common-mode product) onto 800 MHz. Read differentially on a 50 ps and a 20 ps grid, and with the
       mixer block bench's own drive, it is 19.9, 19.9 and 18.9 ohm. The tones bench now reads the load
       differentially, and so does the model's mixer block run (18.1, 19.2 and 18.9 ohm at tt, ss and
       ff for Z_NP alone, 0.85 GHz, last CI run).
     - tcltest case with a common-mode product at LO+100 MHz; the runs in doc/notes.rst; the model bench
   * - V7
     - The crossings had not run on the final design.
     - corners
     - Every block bench ran at ss cold, ff hot at 1.62 V, and both passive-against-transistor
       crossings (make crossings), and the tones, stability and function benches at the three
       crossings outside the corners. The TIA block bench's own loop-gain measure finds no unity
       crossing at the two ff crossings. Listed.
     - make crossings; doc/notes.rst, Crossings
   * - V8
     - The rejection budget counted the input attenuation twice.
     - plan
     - Rejection is budgeted as one ratio of the whole load, and the work went into the N-path (V1).
     - rejection row; zl5_ohm and zl100_ohm
   * - V9
     - A wider CG would move the match out of the bank.
     - trim
     - The CG stays as it was. The bank was sized from a map of Re(Zin) against C1 drawn at ss first,
       then in the joined front end (doc/notes.rst, B4 to B7).
     - row trim_inside; code sweeps
   * - V10
     - gm1 does not reduce the blocker past the pins.
     - main figure
     - The blocker at the TIA input is held by Z_L(LO+100) and the second pole: 11.9 mV at tt at
       -8 dBm against a 20 mV budget.
     - function bench (tia_blocker_mv) at every corner
   * - V11
     - Noise had to be budgeted term by term.
     - nf row
     - The noise bench splits the LNA into CG, CS, cascode and load terms. On the schematic at tt,
       0.85 GHz: TIA 36 %, mixer and baseband network 18 %, CS 18 %, loads 11 %, CG 4 % of the noise
       factor. The extracted netlist numbers its devices, so there the LNA shows as one group.
     - noise bench (share_*_pct); tcltest case of the split
   * - V12
     - A Miller pole near 14 MHz would leave the I-Q loop unstable.
     - pm_tia
     - The Miller pole sits at 33 MHz. A Miller branch adds only lag below its poles, so its zero cannot
       supply the lead, and the 3.6 pF lead across R_C stays. R_C of 5.1 kohm gives 52, 53 and 51
       degrees at tt, ss and ff, and 50 to 56 degrees at the crossings.
     - pm_tia and tia_flat_gain at every corner

Review of the rework
--------------------

The corners-and-core work and the model were read from a clean-clone CI run, its netlists, the tones
post logs at every corner, the mismatch samples, the noise procedure, the layout picture and the design
notes. W1 to W6 came out of that reading. They were answered on one written budget for noise and
rejection (doc/notes.rst, Noise and rejection budget), with the attempts K1 to K12 recorded there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The rework traded noise for rejection: 9.5 to 10.7 dB of noise against 7.2 to 8.2 dB before, for
       12.8 dB of rejection at ss, 1.0 GHz instead of 10.5 dB.
     - nf, rejection
     - One budget for both rows, written before any change. It shows that 7 dB of noise needs the
       baseband's part of the noise factor at 1.2 against 7.7, and the rejection row a lean of about
       +30 degrees of Z_NP at LO+5 MHz at ss, which the I-Q loop margin bounds. K12 keeps 2.1 dB less
       noise for 0.4 dB less rejection at ss (single runs at tt and ss, 1.0 GHz). In the clean-clone CI
       run at 449b30a the noise reads 8.17 to 8.93 dB and the rejection 12.23 to 13.84 dB, with pm_tia
       48.9 degrees and the model's compression point -4.0 dBm at ss. Both rows stay open with their
       best figures.
     - nf and rejection rows at every corner; the budget tables
   * - W2
     - The I-Q loop margin caps the narrowing of the N-path.
     - rejection
     - Worked in the budget. A TIA with more gain at 5 MHz (K5 to K10) needs R_C scaled with it, and at
       ss its margin rises only slowly with R_C (40 to 44 degrees for 6.0 to 7.6 kohm in K8 and K9). K12
       keeps 48.9 degrees at ss. Not fixed.
     - pm_tia and rejection at every corner
   * - W3
     - The LNA's gain into the N-path node is small (Z_L(LO+5) 121 to 157 ohm, R_OLNA about 640 ohm a
       side).
     - noise, rejection
     - The budget puts the LNA terms at 2.7 to 2.9 of the noise factor whatever Z_L, since each depends on
       the transconductances alone, and eq. 16 gives R_OLNA of 308 to 328 ohm at 1.0 GHz. The in-band
       load contends with the noise through the TIA's input impedance (K5, K8). Not changed.
     - tones bench (zl5_ohm, zl100_ohm); nf row
   * - W4
     - The offset sigma more than doubled unexamined (4.4 to 10.4 mV).
     - reported row
     - Found with paired mismatch runs. The TIAs' own input offset through the DC gain of the coupled I-Q
       loop reproduces the row (10.34 against 10.40 mV). The rework raised that gain from 8.8 to 12.4
       and the op-amp's offset from 0.59 to 0.65 mV sigma, which predicts 8.0 mV; the rest is the draw.
       The merged LNA devices share one draw with a single finger's sigma, which C_AC keeps off the
       baseband. Written in the notes and in the datasheet's offset row.
     - offset row; doc/notes.rst, Baseband offset
   * - W5
     - The noise split was schematic only.
     - budget
     - The noise bench maps each LNA device to its role from its nets, so the split holds on the
       extracted core: CG 1.9 %, CS 13.4 %, loads 8.1 % at tt, 1.0 GHz before the changes of K1 to K12,
       against 2.5, 15.4 and 9.4 % on the schematic.
     - noise bench (share_lna_*_pct); tcltest cases roles-1 to roles-10
   * - W6
     - The noise was attributed to the complex feedback's low impedance at the image.
     - the nf row's levers
     - Corrected in the notes and the pending list. The budget splits the baseband by device: the
       series resistor, the TIA's first-stage loads and its input pair carry 2.4, 2.7 and 1.8 of the
       noise factor of 11.6 at tt, 1.0 GHz, and R_C 0.17. Halving the second-pole capacitor (K1) took
       1.0 dB off.
     - noise bench; the budget tables

Review of the noise and rejection budget
----------------------------------------

The budget work was read against the TIA, mixer and LNA schematics, the top level, the wire-load file,
the kit's MIM and MOS model cards, the function bench's waveforms and eqs. 9 and 14 to 21 of the
reference. Neither row was shown out of reach, and X1 to X7 came out of that reading. X1 and X4 to X7
are answered on the LNA's output load (doc/notes.rst, Estimated plates and the baseline, LNA output
load, N-path ratio budget, Merged netlist, Settled compression). X2 and X3 are answered on the TIA's
first stage (doc/notes.rst, TIA first stage, R_C, its lead and C_NP on the new TIA, Noise split on the
final design). Figures are single ``signoff sim`` runs with the LNA extracted unless a
CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - The noise row's out-of-reach reason compared the allowance with the baseband's 7.7 of the noise
       factor from before K1.
     - nf row called out of reach on stale figures
     - The split was rerun on the baseline with the plate estimates: the baseband is 4.35 of 8.19 at
       tt, 1.0 GHz and 3.88 of 8.38 at ff, 0.7 GHz, against an allowance of 1.17 for 7 dB. No term
       exceeds the allowance by more than 1.2 times. The pending reason is rewritten from the new split,
       and the row is not called out of reach.
     - noise bench shares at tt, 1.0 GHz and ff, 0.7 GHz; the notes' split table
   * - X2
     - The TIA's first-stage loads make noise as the sum of their transconductances.
     - nf row
     - Closed. The loads are nfet_01v8 sinks with 300 ohm of degeneration for 90 % of the pair current,
       with small common-mode sinks driven by a first-stage common-mode loop that holds x1 at a
       replica of the second stage's Vgs. The loads carry 0.29 of the noise factor at tt, 1.0 GHz in
       the CI run at 02c9ed8, against about 0.51 on the baseline with the LNA load changes; the
       undegenerated common-mode sinks are a third of that. The loop's margin is a row (pm_tia_c1,
       87 to 112 degrees) and the start from vdd is in the TIA block bench at every crossing.
     - pm_tia_c1 row; nf shares; TIA block bench at the corners and crossings
   * - X3
     - The TIA pair was scaled alone, and its gate loads the TIA input like the second-pole capacitor.
     - nf row
     - Closed. The pair keeps its width at L=0.5 with the bulk at vdd, at 1.67 times the old current
       (2.0 mA of tail, which the power row allows with the stacked C_AC: 49.4 mW at tt). Its term is
       0.23 of the noise factor at tt, 1.0 GHz against about 0.42. The second-pole capacitor was not
       topped up; the blocker at the TIA input rose 1 to 2 mV (21.9, 16.4, 28.4 mV) and the model's
       compression point stays at -4.5 to -5.7 dBm. The noise row is still missed (7.53 to 8.17 dB,
       signoff/pending).
     - nf row; power; function bench's blocker at the TIA; bcp; offset sigma (11.4 mV)
   * - X4
     - C_out was held fixed, and it sets both rows.
     - rejection, nf
     - C_out itemised by device (LNA 889 fF extracted, of which the C1-C2 path 646 fF, plus 309 fF of
       C_AC plate and wire and 308 fF of switches a side). C1, the bank and C2 scaled down at the same
       beta with a 51 fF bank unit, the core redrawn (DRC 0 in both decks, LVS match). The LNA's C_out
       fell by 354 fF, and rejection at ss, 1.0 GHz rose from 11.80 to 12.36 dB (12.17 predicted).
     - rejection and nf rows; trim_inside; zin_blocker; the notes' C_out table
   * - X5
     - gm2 was held fixed, and raising it costs no power.
     - rejection, nf
     - The CS widened to W=180 with a W=100 cascode on the same mirror, 1.9 mA a side (gm2 Rs near 0.9,
       0.88 at ss and ff), the fixed C1 re-centred at 44 fF. With X4, rejection rose 1.3 to 1.65 dB at
       every corner and band end and the noise fell 0.96 dB at tt, 1.0 GHz and 0.69 dB at ff, 0.7 GHz,
       at the same power (single runs). In the CI run at 1dedbfc the rejection reads 13.10 to 15.03 dB
       and the noise 7.78 to 8.55 dB, 0.49 to 0.96 dB under the plate baseline at each point, with the
       trimmed codes 8, 10 and 6 and the power unchanged at 42.6 mW. The trim bound beta gm2 \|Z_L\| at
       code 15 reads 0.40 and 0.45 at ss and ff on the load that eq. 12 takes.
     - rejection, nf, function, bcp and trim rows
   * - X6
     - The mixer's RF side and the baseband MIMs carried no plate estimate.
     - rows read optimistic
     - Every MIM plate of the mixer and TIAs and the LNA-to-mixer wiring are estimated from the metal-3
       capacitance of the kit's Magic tech file (309 fF a side at the LNA output). On the same design
       they cost 0.4 to 0.7 dB of rejection and 0.3 to 0.6 dB of noise, and moved the trim at ss to
       code 15, which X5's fixed C1 repaired.
     - every row of the front end; the model's mixer run includes the estimate
   * - X7
     - The main figure was read on a window that had not settled, and builds gave other figures.
     - main figure not repeatable
     - The merged netlist is written in a fixed order (four builds byte-identical). The blocker is ramped
       in over 200 ns, the windows are 200 ns (whole periods of the IF and the blocker's image) before
       the blocker and 100 ns after its ramp, and the step is 5 ps, which removes the numerical noise
       under the blocker. On a netlist with its capacitances shuffled, the function bench repeats to the
       fifth digit (0.29658 and 0.29700 dB on I and Q) and the model's compression point to the printed
       digits at ss. The CI run at 1dedbfc reads 0.30, 0.38 and 0.43 dB of compression at tt, ss
       and ff and a model compression point of -2.9, -4.0 and -4.6 dBm.
     - function and bcp rows at every corner; the recorded reordered run in the notes

Review of the supply and temperature crossings
----------------------------------------------

The rows hold over 1.62 to 1.98 V and -20 to 85 C at every corner, and CI's corners cover two of
those crossings. These cases came from crossing runs of the function, tones and trim benches. Each is
now a row of the project's configurations (doc/notes.rst, Crossings of the supply and temperature
ranges).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Y1
     - A -8 dBm blocker compressed 1.7 to 2.0 dB at ff (1.62 V, 85 C; 1.98 V, -20 C) and ss low R, C.
     - main figure missed
     - TIA second stage widened; output CMFB given gain at DC.
     - three compression crossing rows
   * - Y2
     - Rejection under 15 dB: ss, 1.0 GHz, 1.62 V from 0 C, 1.8 V hot; tt, 1.62 V, 85 C; ss low R, C.
     - binding row missed
     - Open, pending: A to K cost noise; L1 to L3 compression.
     - rejection_hot_low, crossings
   * - Y3
     - At ff, 1.98 V, -20 C the trim ends at code 15; S11 at 0.7 GHz misses.
     - binding row missed
     - Open: the TIA's temperature drift leans the load; attempts P1 to P8. Pending.
     - trim_inside_ff_cold, s11 ff_cold rows
   * - Y4
     - On the new TIA the model stopped at ss (pole past the axis) and ff (no 1 dB point).
     - model rows unjudged
     - Real pole from the gain ratio; compression fitted at -8 and -2 dBm.
     - model rows; model_sv fit-2 to fit-4
