PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ptat_gen tcc_core slope_shaper mod_dac apc_amp predriver output_stage test_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlist stimulus sim test unit signoff clean

all: netlist stimulus

netlist: $(NETLISTS)

# xschem exits 0 even where a symbol is missing, so the netlist is checked for it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@if grep -n 'IS MISSING' $@; then echo "$*: missing symbols"; rm -f $@; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$*: no subcircuit $* in the netlist"; rm -f $@; exit 1; }

stimulus: build/stimulus/prbs7.inc

build/stimulus/prbs7.inc: tools/prbs7.py
	@mkdir -p $(@D)
	$(PYTHON) tools/prbs7.py $@

sim: all
	signoff sim signoff/vcsel_driver.toml prbs --corner typical

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
		cat build/$$(basename $$config .toml).signoff.log; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf build
