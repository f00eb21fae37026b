# ariblockerfront

ariblockerfront is a blocker-resilient receive front end for 0.7 to 1.0 GHz on SKY130. A
capacitive-feedback CG-CS LNA drives a four-phase passive mixer whose N-path capacitors make the LNA load
selective. The feedback capacitors C1 and C2 carry that selectivity back to the CG gates, so each input
matches 50 ohm near the LO and falls toward 1/gm1 at blocker offsets, and blockers are attenuated at the
input as well as at the LNA output. The match is centred on the desired channel at LO+5 MHz. At the LO
frequency itself it is poorer, and S11 at 0.7 GHz misses -8 dB there. A 4-bit C1 bank trims the match,
with its code on pins. Two
transimpedance amplifiers deliver I and Q at baseband. The design follows the CG-CS front end of Ul Haq
et al., "A Common-Gate Common-Source Low Noise Amplifier Based RF Front-End With Selective
Input-Impedance Matching for Blocker Resilient Receivers" (Sections 4 to 7).

```
 100 ohm port -> balun --+--> rfp/rfn --> lna ==outp/outn==> C_AC --> 8 switches --> C_NP --> R2,C2 --> tia I --> bbip/bbin
 chokes 12 nH, Q 15 -----+        ^   |                                  ^              ^   R_C (I<->Q)    tia Q --> bbqp/bbqn
 lo0..lo270 (25 %) ------+--------|---|--> lo_driver x4 ----------------+              |
 trim[3:0] --------------+--------+   +--> lna_cmfb --> CG gates                        |
 ibias 50 uA ------------+--> bias --> vmid, vcmbb, mirror gates ------------------------+
```

## Blocks

| Cell | Kind | Contents |
|---|---|---|
| `lna` | xschem, drawn in Magic | CG pair (nfet_01v8 W=250 L=0.25, 5.0 mA), CS pair (W=180, 1.9 mA, gm2 Rs near 0.9) with W=100 cascodes, lvt PMOS loads (W=400 L=0.5) with 39 ohm source resistors, C2 0.86 pF, C1 fixed 44 fF and 4-bit bank (25 to 204 fF bits of 51 fF MIM units, switches between series MIM pairs), CM sense |
| `lna_cmfb` | xschem | lvt NMOS error amplifier from the output common mode to the CG gate bias |
| `bias` | xschem | 50 uA NMOS diode at `ibias`, PMOS diode, vmid = vdd/2 and vcmbb = 0.28 vdd from one res_high_po divider |
| `lo_driver` | xschem | four skewed inverters from one LO phase to two switch gates, last stage W=180/90, 9.9 ps dead time at ss and 7.0 ps at ff (1.0 GHz), no overlap at any crossing |
| `mixer` | xschem | C_AC 80 pF a side (cap_mim_m3_2 stacked on cap_mim_m3_1), eight nfet_01v8_lvt switches (W=225, 5.4 ohm at tt), C_NP 42 pF per pair, second pole 260 ohm and 5.4 pF differential, R_C 5.0 kohm with a 0.9 pF lead across each, both into the N-path nodes |
| `tia` | xschem | two-stage fully differential Miller op-amp: lvt PMOS pair at L=0.5 (2.0 mA tail, bulk at vdd) into degenerated current sinks (300 ohm) with a first-stage common-mode loop that holds x1 at a replica of the second stage's Vgs, a second stage of W=96 devices at 250 to 285 uA a side into 1.3 kohm res_high_po loads, 0.12 pF Miller capacitors with 3.5 kohm nulling resistors, its own output CMFB with a mirror-loaded amplifier and a 4 kohm, 4 pF zero, so that it has gain at DC and holds the output common mode under a blocker's residue, start-up sinks, R_F 16.7 kohm, C_F 35 fF |
| `frontend` | SPICE | `spice/frontend.spice`, with estimated wire loads in `spice/wires.spice` outside the drawn LNA and the MIM bottom plates of the mixer and TIAs in `spice/plates.spice` |

| Port | Direction | Function |
|---|---|---|
| rfp, rfn | in | RF input, 100 ohm differential, DC to ground through the external chokes |
| lo0, lo90, lo180, lo270 | in | 25 % duty-cycle LO phases, 0 to vdd |
| trim0 to trim3 | in | C1 trim code, trim3 the MSB, high is vdd |
| ibias | in | 50 uA into the pin |
| bbip, bbin, bbqp, bbqn | out | baseband I and Q, common mode vcmbb |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

From `signoff run signoff/frontend.toml` and `signoff run signoff/ss_low_rc.toml` in the run of `.ci/run`
on a clean clone at commit 43f2ef9 (`make test`; every figure as in the runs at 44440c1 and d9854ca), at
tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V, 85 C, low R and C), and at the
crossings that the rows name. The LNA is
simulated from its extracted layout with merged fingers, and the other blocks (the mixer, the LO
drivers, the TIAs and the bias) from their schematics with estimated wire loads and MIM bottom plates.
The worst corner is shown. The noise figure is a DSB estimate from .noise with one switch phase frozen
and the 25 % folding applied. S11 and Re(Zin) are read with the tone at LO+5 MHz, the desired channel. The compression point and the IIP3 come from the baseband model, fitted
at each corner in the same run. `doc/datasheet.md` (`make datasheet`) gives every row with its
description and source, and the plots.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain (5 MHz IF, mid code) | >= 12 dB | 36.7 dB | ff, 1.0 GHz | met |
| S11 at 0.7 GHz after trim, tone at LO+5 MHz | <= -8 dB | -9.3 dB | ff | met |
| S11 at 0.85 GHz after trim, tone at LO+5 MHz | <= -8 dB | -14.6 dB | ff | met |
| S11 at 1.0 GHz after trim, tone at LO+5 MHz | <= -8 dB | -21.8 dB | ss | met |
| \|Zin\| at LO+100 MHz | <= 35 ohm | 23.7 ohm | ff, 0.7 GHz | met |
| rejection at the LNA output | >= 15 dB | 15.1 dB | ss, 1.0 GHz | met (16.4 to 17.0 dB elsewhere) |
| noise figure (estimate) | <= 7 dB | 8.1 dB | ff, 0.7 GHz | missed, pending (7.4 to 8.1 dB) |
| blocker 1 dB compression (model) | >= -8 dBm | -3.6 dBm | ff | met (-3.2 dBm at tt, -3.4 dBm at ss) |
| power at 0.9 GHz | <= 50 mW | 49.5 mW | tt | met |
| gain with a -8 dBm blocker | >= 11 dB | 37.0 dB | ff | met |
| compression by a -8 dBm blocker | <= 1 dB | 0.06 dB | tt | met |
| model agreement | <= 1 dB | 0.73 dB | ss | met (0.43 dB at tt, 0.24 dB at ff) |
| out-of-band IIP3 (model) | >= +5 dBm | +18.6 dBm | ff | stretch, met |
| TIA differential phase margin | >= 45 deg | 48.5 deg | ff | met |
| TIA common-mode phase margin | >= 45 deg | 61.2 deg | ss | met |
| LNA common-mode phase margin | >= 45 deg | 57.5 deg | tt | met |
| gain over 8 mismatch samples | >= 12 dB | 38.2 dB | tt | met |
| offset, sigma of 8 samples | reported | 9.4 mV | tt | stretch |
| I/Q gain mismatch, sigma of 8 samples | reported | 0.19 dB | tt | stretch |
| power-up settling (own row) | <= 5 us | 0.51 us | ss | met |
| TIA start from vdd (own row) | <= 100 mV | 42.9 mV | ff | met |
| TIA gain phase at 5 MHz (own row) | within 20 deg | -9.8 deg | ss | met |
| trimmed code off the end codes (own row) | 1 to 14 | 10 | every corner | met |
| TIA first-stage common-mode margin (own row) | >= 45 deg | 87.3 deg | ss | met |
| compression, ff, 1.62 V, 85 C, code 8 (own row) | <= 1 dB | 0.65 dB | 1.0 GHz | met (0.49 to 0.65 dB) |
| compression, ff, 1.98 V, -20 C, code 15 (own row) | <= 1 dB | 0.29 dB | 1.0 GHz | met (-0.04 to 0.29 dB) |
| compression, ss, low R and C, 1.62 V, -20 C, code 14 (own row) | <= 1 dB | 0.62 dB | 1.0 GHz | met (0.23 to 0.62 dB) |
| rejection, tt and ss, 1.62 V, 85 C (own row) | >= 15 dB | 12.5 dB | ss, 1.0 GHz | missed, pending (12.5 to 15.4 dB) |
| trimmed code, ff, 1.98 V, -20 C (own row) | 1 to 14 | 15 | ff | missed, pending |
| S11 at 0.7 GHz after trim, tone at LO+5 MHz, ff, 1.98 V, -20 C (own row) | <= -8 dB | -7.2 dB | ff | missed, pending (-10.7 and -15.8 dB at 0.85 and 1.0 GHz) |

These cases fail. The rejection at the LNA output misses 15 dB at ss at 1.0 GHz at 1.62 V from 0 C up
and at 1.8 V when hot (12.5 dB at 1.62 V and 85 C); it holds there only near -20 C, at 1.8 V and 27 C,
and at 1.98 V. At tt it misses at 1.62 V and 85 C (13.8 dB at 1.0 GHz). The N-path floor at the blocker
offset rises with temperature, most at the low supply. At ss with the low R and C models it misses at
every LO, not at 1.0 GHz alone (14.54 dB at 1.0 GHz, 1.62 V, -20 C), and at ff with the low R and C
models at 1.62 V and 85 C it misses at 1.0 GHz (14.48 dB). Apart from the CI rows at 1.62 V and 85 C,
these misses come from single runs outside CI. At ff with 1.98 V and -20 C, Re(Zin) at 0.85 GHz stays
below 50 ohm at every code, so the trim runs to its end code 15, and S11 at 0.7 GHz misses -8 dB there.
The noise figure misses 7 dB at every corner. `signoff/pending` holds each of these with its figure and
reason, and the attempts are in `doc/notes.rst` (Rejection at the low supply and 85 C; Trim at ff,
1.98 V, -20 C; Noise split on the final design).

The blocker compression point is -8 dBm or better at every corner and at the crossings above. The TIA's
second stage is wider, with lower loads, and its output common-mode amplifier has gain at DC, so a
-8 dBm blocker's residue no longer pulls the output common mode down at the lowest supply
(`doc/notes.rst`, TIA under a blocker). The function bench ramps the -8 dBm blocker in over 200 ns,
reads settled windows, and reads 0.06, 0.21 and -0.08 dB of compression at tt, ss and ff. The model
fits its compression between -8 and -2 dBm, which bracket the 1 dB point at every corner
(`doc/notes.rst`, Model on the new TIA). The offset comes from the TIAs' own input offset through the
DC gain of the coupled I and Q loop (`doc/notes.rst`, Baseband offset). The planted faults
`tests/faults/lead_polarity.patch` (caught by the TIA loop margin) and
`tests/faults/q_feedback_crossed.patch` (caught by the rejection row) are caught.
`tests/faults/miller_crossed.patch`, the two Miller capacitors crossed to the other half, is caught by
no row and stands in the pending list as a listed miss. The verdict of the run at 43f2ef9 is SIGNOFF
OPEN: every failure is on the pending list, and nothing is signed off.

`signoff/pending` lists every row that is missed or not built yet, with its figure and reason. The design
notes in `doc/notes.rst` give the causes, and `doc/design_review.rst` the review findings.

## Drawn core

The LNA and its C1 bank are drawn by `layout/core.tcl` in Magic, with the CG and CS pairs as ABBA rows
between dummies in the middle and each side's load, bank and gate feeds in a mirrored cluster beside
them (`doc/lna_layout.png`). The bank is built from columns of 4.86 um MIM units. Every bench of
`signoff/frontend.toml` simulates its extraction with merged fingers (`make core`). In the CI run at 43f2ef9
`signoff run signoff/core.toml` ended in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match, and the gain row met on the extracted LNA.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| gain at 0.85 GHz, extracted LNA | >= 12 dB | 38.6 dB | 39.4 dB | 37.1 dB |

The extraction (`make core`) puts 56 and 64 fF of wiring on outp and outn, 44 and 47 fF on the CG
gates and 21 to 23 fF on each input, on top of the devices' own 145, 107 and 123 fF (MIM plate edges and
finger coupling). The cell is 118,700 um2.

The core's planted fault (`tests/faults/cs_gates_swapped.patch`) is caught by LVS. `doc/notes.rst` (Layout
and LNA output load) gives the floorplan, the extraction and the figures beside the schematic's.

## Baseband model

`model/frontend_bb.sv` is a complex-envelope model of the front end after Section 5 of the reference:
the input impedance of eq. 12 with the choke, the LNA gain of eqs. 4 and 5 referred to the pin, the
N-path load of eqs. 7 and 11, the mixer of eq. 10, and the gain from the N-path node to the output. One
odd nonlinearity at the LNA output gives the compression, and one real pole, set by the gain ratio
between 5 and 100 MHz, gives the baseband roll-off. Desired and blocker envelopes go in, and I and Q come out. The model bench
(`tcl/model_bench.tcl`) takes every parameter from block runs at the corner (the LNA two-port, the
mixer, LO drivers and TIAs behind a Norton LNA, and the noise bench's two .noise runs), fits the
compression to transistor runs of the whole front end at -8 and -2 dBm, each read against its own window
before the blocker, and
compares the model's gain with theirs at the pin. `model/frontend_bb_run.sv` measures the gain, the
1 dB blocker compression point and the out-of-band IIP3 (tones at LO+100 and LO+195 MHz). The
parameters, the fit and its failures are in `doc/notes.rst` (Baseband model).


## Use

| Command | What it does |
|---|---|
| `make test` | netlists, the drawn core and `signoff run` on every configuration, with the unit tests of the measurement code beside them, then the datasheet into `build/doc`; this is what CI runs |
| `make unit` | the tcltest files in `tests/` |
| `make netlist` | xschem netlists of the leaf cells into `build/xschem` |
| `make core` | draws the LNA in Magic (`layout/core.tcl`), checks Magic's DRC, extracts the GDS, merges the fingers, lists the wiring capacitance of the RF nets (`layout/wirecap.tcl`) and runs LVS through `signoff extract` |
| `make sim CORNER=ss VDD=1.62 TEMP=-20 FLO=1e9 VIEW=extracted` | the whole front end in ngspice (tones bench) at any corner, supply, temperature and LO, with the extracted LNA or (`VIEW=schematic`) every block as a schematic; it lists each row as met or missed, exits 0 when only rows miss and fails when a run fails |
| `make model CORNER=ss` | the baseband model bench at one corner: block runs, two transistor runs with a blocker ramped in, the fit, then the model in Icarus; the fitted parameters stay in `build/model/CORNER/frontend_bb.params` |
| `make model-check` | the model's self-checking bench on the known-answer cases in `tests/cases/model_case_*.params` (also run by `make unit`) |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` and the records in `doc/data` (`DOC=build/doc` writes elsewhere, as CI does) |
| `make s11-codes`, `make zin-sweep`, `make compression-transistor`, `make compression-model` | the recorded sweeps behind the plots, outside CI (32, 1, 8 tones or function runs, and one model run); they depend on `build/layout/lna_merged.spice`, so the core is drawn again only when its sources change; `make s11-codes` fails at present, because signoff sim adds the points of the rejection row at 1.62 V and 85 C, and its table is the one recorded at 4c22cbb |
| `make layout-png` | `doc/lna_layout.png`, the metal and MIM layers of the drawn LNA |
| `make trim CORNER=ss` | the production trim procedure, keeping its record in `build/trim/CORNER` |

The trim procedure (`tcl/trim.tcl`) is written as a tester would run it. A four-step binary search on
the sign of Re(Zin) - 50 ohm at 0.85 GHz, read with the tone at LO+5 MHz, the desired channel, is followed by an S11 comparison of the two codes around the
crossing, and S11 is then read at 0.7, 0.85 and 1.0 GHz at the chosen code, each with the tone at LO+5 MHz. It stops with a non-zero exit
and prints no code when any run fails.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list |
| ngspice 45 | every simulation, one thread a run |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| Tcl 8.6 with tcltest | benches' measurement code, trim and noise procedures, the SPICE card reader (`tcl/spice.tcl`), unit tests |
| SKY130 (sky130A under `PDK_ROOT`) | device models and xschem symbols |
| Magic | the drawn core from the kit's device generators, its DRC and extraction |
| netgen | LVS of the drawn core, through `signoff` |
| KLayout | the layout picture, and the kit's DRC deck through `signoff` |
| Icarus Verilog 13 | the real-number SystemVerilog baseband model, its measurement top and its self-checking bench |
| Python 3 with Debian's python3-matplotlib | the datasheet plots (`doc/plots.py`) |
| tcllib | the JSON reader of the datasheet generator |

## Run times

On the first cut, one whole-front-end transient of 500 ns (tones bench at 0.7 GHz) took 125 CPU-s at tt
and 123 CPU-s at ss with the stock ngspice 45 that CI runs, measured with `/usr/bin/time` on the decks of
a CI run. With the first drawn LNA, before the baseband rework was joined, one `signoff sim signoff/frontend.toml tones --at flo=0.85e9 --samples 0` takes
132 CPU-s at tt and 115 CPU-s at ss, against 103 and 88 CPU-s with `--schematic` (signoff's own work
included). ngspice alone takes 101 and 91 CPU-s on those decks, against 90 and 81 CPU-s.

The clean-clone run of `.ci/run` at commit 43f2ef9 took 80 minutes of wall time on 8 cores (4785 s),
against an aim of 30, with no other ngspice run beside it. The core's configuration took about 5
minutes, the spec check of `signoff/frontend.toml` 63.4 minutes, with `signoff/ss_low_rc.toml` beside
it (20.6 minutes), and its three faults 11.2 minutes. The longest chain is the trim search, five tones runs one after
another (26 to 30 minutes a corner under the CI load), and the crossing rows add a fourth search, nine
function runs and six tones runs to the run at b1b020e (30.2 minutes). `make test` runs the unit
tests beside the sign-off; `doc/notes.rst` (CI wall times) lists the runs' wall times.
