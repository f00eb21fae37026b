Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand.
They worked concrete cases through it and kept only the faults that they could show. A second reading
of the plan against the specification added three more cases (R1 to R3). Each entry names its failing
case, how bad it is, the fix now in the design or the reason there is none, and the run or test that
covers it. A figure here names the run that made it. All of them come from the schematic with
estimated wire loads.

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
       gain (20 mV at tt, 0.85 GHz, against 33 dB of gain). The model takes the TIA gain from a block
       run once it exists.
     - tones bench (gain_db, swing_mv); model_agreement row, pending with the model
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
       failed step. With the first 30 nH choke about 3 pF of pin capacitance stayed unresonated, Re(Zin)
       never reached 50 ohm at tt or ss, and the search ran to code 15. A 12 nH choke resonates it, Re(Zin)
       rises over the codes, and the trim settles on codes 2, 4 and 1 at tt, ss and ff with S11 of -33.9,
       -18.4 and -35.3 dB at 0.85 GHz (signoff run).
     - trim bench at every corner; tcltest cases all-low, all-high, peak, failed step, garbled output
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
       pin reference. The model, not built yet, is to be fitted to the EMF-referred drop.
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
