CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
LEAVES := bias lna lna_cmfb mixer lo_driver tia
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: netlist
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
BLOCK_BENCHES := lna_block lo_block mixer_block tia_block
CROSSING_LOGS := $(foreach point,$(CROSSINGS),$(foreach bench,$(BLOCK_BENCHES),build/crossings/$(point)/$(bench).log))

.PHONY: test unit signoff sim trim crossings clean
test: unit netlist signoff

unit:
	tclsh tests/all.tcl

signoff: netlist
	signoff run signoff/frontend.toml -j $(or $(JOBS),8)
	@echo "== signoff/pending"; cat signoff/pending

sim: netlist
	signoff sim signoff/frontend.toml tones --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

trim: netlist
	signoff sim signoff/frontend.toml trim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --out build/trim/$(CORNER)
	cat build/trim/$(CORNER)/spec/trim/*/trim.record

# Outside CI: every block bench at every crossing (make -j4 crossings), logs in build/crossings
crossings: $(CROSSING_LOGS)

build/crossings/%.log: $(NETLISTS)
	tclsh tcl/crossings.tcl $(patsubst %/,%,$(dir $*)) $(notdir $*)

clean:
	rm -rf build
