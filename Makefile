CORNER ?= tt
FLO ?= 0.85e9
DOC ?= doc
PYTHON ?= /usr/bin/python3
VDD ?= 1.8
TEMP ?= 27
VIEW ?= extracted
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
LEAVES := bias lna lna_cmfb mixer lo_driver tia
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: netlist
netlist: $(NETLISTS)

# xschem exits non-zero on a shorted or overlapped pin but still writes the netlist, so a failed
# netlist is removed rather than left for a later simulation.
.DELETE_ON_ERROR:

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
BLOCK_BENCHES := lna_block lo_block mixer_block tia_block
CROSSING_LOGS := $(foreach point,$(CROSSINGS),$(foreach bench,$(BLOCK_BENCHES),build/crossings/$(point)/$(bench).log))

.PHONY: test unit signoff sim trim model core layout-png crossings clean datasheet plots zin-sweep s11-codes compression-transistor compression-model
# The unit tests take one core for about 40 s, so they run beside the sign-off and print when both
# have ended; either failing fails the target.
test: netlist
	@mkdir -p build
	$(MAKE) unit > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) signoff; signoff_status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "== make unit"; cat build/unit.log; \
	[ $$unit_status -eq 0 ] && [ $$signoff_status -eq 0 ]
	$(MAKE) datasheet DOC=build/doc

unit:
	tclsh tests/all.tcl

# The crossing of ss devices with the low R and C models is three function runs, which go beside the
# front end's sign-off to fill the cores that its long trim and fault runs leave idle.
signoff: netlist core
	signoff run signoff/core.toml -j $(or $(JOBS),8)
	@mkdir -p build
	signoff run signoff/ss_low_rc.toml -j 3 > build/ss_low_rc.log 2>&1 & crossing=$$!; \
	signoff run signoff/frontend.toml -j $(or $(JOBS),8); frontend_status=$$?; \
	wait $$crossing; crossing_status=$$?; \
	echo "== signoff run signoff/ss_low_rc.toml"; cat build/ss_low_rc.log; \
	[ $$frontend_status -eq 0 ] && [ $$crossing_status -eq 0 ]
	@echo "== signoff/pending"; cat signoff/pending

# DRAWN CORE
# Magic draws the LNA and checks it, then the GDS is extracted finger by finger, the fingers are
# merged, the wiring capacitance of the RF nets is listed, and signoff matches the merged netlist
# against the schematic. A mismatch is reported but does not stop the build, so that signoff run
# judges it as an LVS failure. make core always draws again, and the benches that only simulate the
# merged netlist depend on that file, so they draw only when a layout script or the LNA schematic
# has changed. The old netlist is removed first, so that a failed draw leaves none to simulate.
MERGED := build/layout/lna_merged.spice
CORE_SOURCES := layout/core.tcl layout/extract.tcl layout/merge.tcl tcl/spice.tcl build/xschem/lna.spice

define draw_core
	@mkdir -p build/layout
	@rm -f $(MERGED)
	$(MAGIC) layout/core.tcl > build/layout/core.log 2>&1
	@grep '^lna: ' build/layout/core.log
	@grep -q '^lna: DRC errors 0$$' build/layout/core.log || { echo "core: Magic DRC errors, see build/layout/core.log"; exit 1; }
	$(MAGIC) layout/extract.tcl > build/layout/extract.log 2>&1
	tclsh layout/merge.tcl build/layout/lna_fingers.spice $(MERGED)
	tclsh layout/wirecap.tcl build/layout/lna_hierarchy.spice rfp rfn outp outn gcp gcn csp csn cdp cdn
	signoff extract signoff/core.toml lna || echo "core: LVS does not match, see the message above"
endef

core: netlist
	$(draw_core)

$(MERGED): $(CORE_SOURCES)
	$(draw_core)

layout-png: core
	klayout -zz -r layout/png.py

# signoff sim exits 1 on a missed row as well as on a failed run, and 2 when it cannot start. A failed
# run leaves its rows without figures in the table, which is what tcl/sim_rows.tcl fails on.
sim: netlist $(if $(filter extracted,$(VIEW)),$(MERGED))
	@rm -f build/sim/spec/table.md
	signoff sim signoff/frontend.toml tones --corner $(CORNER) --at flo=$(FLO) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0 $(if $(filter schematic,$(VIEW)),--schematic) --out build/sim; \
	status=$$?; [ $$status -le 1 ] || exit $$status; tclsh tcl/sim_rows.tcl build/sim/spec/table.md

trim: netlist
	signoff sim signoff/frontend.toml trim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --out build/trim/$(CORNER)
	cat build/trim/$(CORNER)/spec/trim/*/trim.record

# BASEBAND MODEL
MODEL_SOURCES := model/measure.sv model/frontend_bb.sv model/frontend_bb_run.sv
MODEL_CASES := $(sort $(wildcard tests/cases/model_case_*.params))

build/model/frontend_bb_run.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

build/model/frontend_bb_tb.vvp: $(MODEL_SOURCES) model/frontend_bb_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

.PHONY: model-check
model-check: build/model/frontend_bb_tb.vvp
	@for params in $(MODEL_CASES); do echo "== $$params"; vvp -n $< +params=$$params || exit 1; done

# Block runs, three transistor runs with and without a blocker, the fit and the model in Icarus at one corner; the
# fitted parameters stay in build/model/CORNER/frontend_bb.params.
model: netlist $(MERGED)
	signoff sim signoff/frontend.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/frontend_bb.params build/model/$(CORNER)/frontend_bb.params

# Outside CI: every block bench at every crossing (make -j4 crossings), logs in build/crossings
crossings: $(CROSSING_LOGS)

build/crossings/%.log: $(NETLISTS)
	tclsh tcl/crossings.tcl $(patsubst %/,%,$(dir $*)) $(notdir $*)

# DATASHEET
# Drawn from the committed records in doc/data and the tables of the last signoff run.
plots:
	$(PYTHON) doc/plots.py doc/data $(DOC)

datasheet: plots
	tclsh tcl/datasheet.tcl $(DOC)

# RECORDED SWEEPS
# Outside CI. Each runs its bench through signoff sim, so that the corner's models and the extracted LNA
# are used, and keeps the figures in doc/data for make datasheet to draw. signoff sim also exits 1 when
# a row misses, so its status is ignored here and tcl/sweep.tcl fails on any run without its figure.
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
BLOCKERS := -30,-20,-14,-10,-8,-6,-4,-2

# At present this fails in tcl/sweep.tcl: signoff sim adds the tt and ss points of the rejection row
# at 1.62 V and 85 C to every code, and the sweep refuses runs that differ in more than the code.
# doc/data/s11_codes.csv is the record made at 4c22cbb.
s11-codes: netlist $(MERGED)
	@mkdir -p build/sweeps
	-signoff sim signoff/frontend.toml tones --corner tt,ss --at flo=0.85e9 --at code=$(CODES) --samples 0 -j 4 --out build/sweeps/s11_codes > build/sweeps/s11_codes.log 2>&1
	tclsh tcl/sweep.tcl s11-codes build/sweeps/s11_codes doc/data/s11_codes.csv

zin-sweep: netlist $(MERGED)
	@mkdir -p build/sweeps
	-signoff sim signoff/frontend.toml zin_offset --corner tt --at flo=0.85e9 --at code=8 --samples 0 --out build/sweeps/zin_offset > build/sweeps/zin_offset.log 2>&1
	tclsh tcl/sweep.tcl zin-sweep build/sweeps/zin_offset doc/data/zin_offset_tt.csv

# The crossing rows read the function bench at their own code, supply and temperature, so the sweep
# names all three, and signoff sim runs the tt point alone.
compression-transistor: netlist $(MERGED)
	@mkdir -p build/sweeps
	-signoff sim signoff/frontend.toml function --corner tt --at flo=0.85e9 --at code=8 --at vdd=1.8 --at temp=27 --at pblocker=$(BLOCKERS) --samples 0 -j 8 --out build/sweeps/compression > build/sweeps/compression.log 2>&1
	tclsh tcl/sweep.tcl compression-transistor build/sweeps/compression doc/data/compression_transistor_tt.csv

compression-model: build/model/frontend_bb_run.vvp
	@test -f build/model/tt/frontend_bb.params || { echo "compression-model: no build/model/tt/frontend_bb.params, run make model CORNER=tt first"; exit 1; }
	@mkdir -p build/sweeps
	vvp -n build/model/frontend_bb_run.vvp +params=build/model/tt/frontend_bb.params +curve > build/sweeps/compression_model.log
	tclsh tcl/sweep.tcl compression-model build/sweeps/compression_model.log doc/data/compression_model_tt.csv

clean:
	rm -rf build
