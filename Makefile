PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ptat_gen tcc_core slope_shaper mod_dac apc_amp predriver output_stage test_mirror tap_driver tap_pair
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# the kit's PCells run under a Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT := $(PDK_ROOT)/ihp-sg13g2
LAYOUTS := build/layout/tcc_core.gds build/layout/tcc_core.spice
comma := ,

.PHONY: all netlist loops stimulus cosim layout picture sim opcheck prbs25 prbs25_codes prbs25_wire logic test unit signoff clean

all: netlist loops stimulus cosim layout

netlist: $(NETLISTS) build/xschem/fixture.spice build/lv_nodes.inc

# xschem exits 0 even where a symbol is missing, so the netlist is checked for it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@if grep -n 'IS MISSING' $@; then echo "$*: missing symbols"; rm -f $@; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$*: no subcircuit $* in the netlist"; rm -f $@; exit 1; }

# the leaf cells as plain subcircuits, for decks that simulate a drawn block among them
build/xschem/fixture.spice: $(filter-out build/xschem/tcc_core.spice,$(NETLISTS))
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

# the terminals of every sg13_lv device of the driver as the benches instantiate it, saved by the decks that check
# them; the cells come first, since ngspice keeps a subcircuit's first definition
build/lv_nodes.inc: benches/measure/lv_terminals.py $(NETLISTS) benches/fixture.inc benches/harness.inc $(wildcard spice/*.spice)
	$(PYTHON) benches/measure/lv_terminals.py save $@ $(NETLISTS) benches/fixture.inc

# the levels as the loop testbenches simulate them, each loop broken at a zero-valued probe:
# LEVEL/INSTANCE.PIN:PROBE:PLUS:MINUS, where the pin takes whichever of the two nets it does not share in the macro
LOOP_BREAKS := modulation/xptat.VPGA:vptat_probe:ptat_gate:ptat_drive \
	modulation/xtcc.MN_GATE:vtcc_probe:tcc_drive:tcc_amp \
	vcsel_driver/xapc.VIA:vvbg_probe:vbg_gate:vbg_drive \
	vcsel_driver/xpredriver.VH_AMP:vvh_probe:vh_gate:vh_amp \
	vcsel_driver/xoutput.VBNREF:vmodref_probe:vbnref:vbn

loops: build/loops/vcsel_driver.spice

build/loops/vcsel_driver.spice: tools/loop_levels.py $(wildcard spice/*.spice) $(NETLISTS)
	$(PYTHON) tools/loop_levels.py --levels spice --cells build/xschem --out $(@D) $(LOOP_BREAKS)

# the controller's logic as a Verilator library for d_cosim, which, unlike Icarus, runs again in each analysis
VLNGGEN = $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
COSIM_SOURCES := rtl/test_mode_cosim.v rtl/test_mode_ctrl.sv

cosim: build/cosim/test_mode_cosim.so

# vlnggen is an ngspice script, and ngspice exits 0 when it stops early, so the library is looked for
build/cosim/test_mode_cosim.so: $(COSIM_SOURCES)
	@command -v verilator >/dev/null || { echo "cosim: verilator is not installed"; exit 1; }
	@test -f $(VLNGGEN) || { echo "cosim: no vlnggen script beside ngspice"; exit 1; }
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b $(VLNGGEN) $(COSIM_SOURCES:%=$(CURDIR)/%) > vlnggen.log 2>&1
	@test -s $@ || { cat $(@D)/vlnggen.log; echo "cosim: vlnggen wrote no $@"; exit 1; }

layout: $(LAYOUTS)

build/layout/devices.gds: layout/devices.py build/xschem/tcc_core.spice
	@mkdir -p $(@D)
	@command -v klayout >/dev/null || { echo "layout: klayout is not installed"; exit 1; }
	@$(KLAYOUT_PYTHON) -c 'import klayout.db' || { echo "layout: $(KLAYOUT_PYTHON) has no klayout module; set PYTHON_EXE"; exit 1; }
	@test -d $(KIT)/libs.tech/klayout || { echo "layout: no KLayout PCells under $(KIT)"; exit 1; }
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT_PYTHON) layout/devices.py build/xschem/tcc_core.spice $@ build/layout/devices.tcl

# Magic exits 0 after a Tcl error, so the script's last line is looked for
build/layout/tcc_core.gds: layout/tcc_core.tcl build/layout/devices.gds
	@command -v magic >/dev/null || { echo "layout: magic is not installed"; exit 1; }
	@test -f $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc || { echo "layout: no Magic technology under $(KIT)"; exit 1; }
	@test -f $(KIT)/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds || { echo "layout: no sg13g2_pr.gds under $(KIT)"; exit 1; }
	@rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/tcc_core.tcl < /dev/null > build/layout/tcc_core.log 2>&1
	@grep '^tcc_core:' build/layout/tcc_core.log || { grep -i error build/layout/tcc_core.log; echo "layout: magic stopped, see build/layout/tcc_core.log"; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# wiring capacitors below this are left out of the drawn core's netlist
CAP_FLOOR := 0.5e-15

# Magic's netlist with selft=0 on each npn13G2, as the schematic has it, since Magic's drops instance parameters.
# Its 971 capacitors under 0.5 fF (80 of 1145 fF) are left out, because they moved no knee or test-pin figure by
# more than 0.005 % and each one costs matrix entries and a state in every run
build/layout/tcc_core.spice: build/layout/tcc_core.gds build/xschem/tcc_core.spice
	signoff extract signoff/tcc_core.toml tcc_core -D extracted= --to build/layout/magic > build/layout/extract.log 2>&1 \
		|| { cat build/layout/extract.log; exit 1; }
	sed -e '1s/.*/* tcc_core, extracted by Magic, with selft=0 on each npn13G2 and no capacitor under $(CAP_FLOOR) F/' \
		-e '/ npn13g2 /s/$$/ selft=0/' build/layout/magic/tcc_core.spice \
		| awk -v floor=$(CAP_FLOOR) '!/^C/ || $$4 + 0 >= floor + 0' > $@

picture: doc/tcc_core_layout.png

doc/tcc_core_layout.png: build/layout/tcc_core.gds tools/layout_picture.py
	$(KLAYOUT_PYTHON) tools/layout_picture.py $< tcc_core $@

stimulus: build/stimulus/prbs7.inc build/stimulus/prbs7_2g5.inc

build/stimulus/prbs7.inc: tools/prbs7.py
	@mkdir -p $(@D)
	$(PYTHON) tools/prbs7.py $@

build/stimulus/prbs7_2g5.inc: tools/prbs7.py
	@mkdir -p $(@D)
	$(PYTHON) tools/prbs7.py --rate 2.5 $@

sim: all
	signoff sim signoff/vcsel_driver.toml prbs --corner typical

CORNERS_ALL := typical slow_hot slow_cold fast_cold

# one bench of the driver at a list of corners, nominal only: bench, corners, out folder, jobs
corner_sim = signoff sim signoff/vcsel_driver.toml $(1) --corner $(subst $(eval) ,$(comma),$(2)) --samples 0 --out $(3) -j $(4)

OPCHECK_OUT ?= build/opcheck
OPCHECK_JOBS ?= 3
OPCHECK_CORNERS := $(CORNERS_ALL)

# a failed point voids its corner's run in signoff, so the logs are read whatever signoff's status, and
# opcheck.py fails where that status is not explained by a failed point
# signoff takes only an out folder that holds nothing but its own files, so its log stands beside it
opcheck: all
	@rm -rf $(OPCHECK_OUT)
	@mkdir -p $(dir $(OPCHECK_OUT))
	@$(call corner_sim,opcheck,$(OPCHECK_CORNERS),$(OPCHECK_OUT),$(OPCHECK_JOBS)) > $(OPCHECK_OUT).log 2>&1; status=$$?; \
	cat $(OPCHECK_OUT).log; \
	$(PYTHON) benches/measure/opcheck.py --signoff-status $$status \
		$(foreach corner,$(OPCHECK_CORNERS),$(OPCHECK_OUT)/spec/opcheck/$(corner)/run.log)

PRBS25_OUT ?= build/prbs25
PRBS25_JOBS ?= 2
PRBS25_CORNERS := $(CORNERS_ALL)

# the 2.5 gb/s pattern into the package and the dynamic laser, at each corner
prbs25: all
	@rm -rf $(PRBS25_OUT)
	@mkdir -p $(dir $(PRBS25_OUT))
	$(call corner_sim,prbs25,$(PRBS25_CORNERS),$(PRBS25_OUT),$(PRBS25_JOBS))

PRBS25_CODES_OUT ?= build/prbs25_codes
PRBS25_CODES_JOBS ?= 4

# the 2.5 gb/s pattern at every pre-emphasis code at slow_hot, where the datasheet's code is chosen
prbs25_codes: all
	@rm -rf $(PRBS25_CODES_OUT)
	@mkdir -p $(dir $(PRBS25_CODES_OUT))
	signoff sim signoff/vcsel_driver.toml prbs25_codes --corner slow_hot --samples 0 --at peset=0,1,2,3,4,5,6,7 \
		--out $(PRBS25_CODES_OUT) -j $(PRBS25_CODES_JOBS)

PRBS25_WIRE_OUT ?= build/prbs25_wire
PRBS25_WIRE_JOBS ?= 4

# the 2.5 gb/s deck at slow_hot over the bond wire's range, at the datasheet's code and at pre-emphasis off
prbs25_wire: all
	@rm -rf $(PRBS25_WIRE_OUT)
	@mkdir -p $(dir $(PRBS25_WIRE_OUT))
	signoff sim signoff/vcsel_driver.toml prbs25 --corner slow_hot --samples 0 --at wire_nh=0.3,0.5,0.7,1.0,1.5 \
		--out $(PRBS25_WIRE_OUT) -j $(PRBS25_WIRE_JOBS)

LOGIC_OUT ?= build/logic

# the controller's two Icarus benches, without signoff
logic:
	@rm -rf $(LOGIC_OUT)
	@mkdir -p $(LOGIC_OUT)
	SIGNOFF_DIR=$(LOGIC_OUT) $(PYTHON) benches/measure/tmc_sim.py

unit:
	$(PYTHON) -m pytest -q tests

# the driver's configuration on every core, then the drawn core's with a job for each of its three knee corners.
# signoff writes a corner's deck before it waits for a core and keeps at least two corners started, so on one job
# beside the driver the core's last corner waited through the other two runs, and its span counted the wait
CORES ?= $(shell nproc)
CORE_JOBS := $(if $(filter 1 2,$(CORES)),$(CORES),3)

signoff: all
	@rm -f build/*.signoff.log build/*.signoff.status
	@{ signoff run signoff/vcsel_driver.toml -j $(CORES) > build/vcsel_driver.signoff.log 2>&1; echo $$? > build/vcsel_driver.signoff.status; }; \
	{ signoff run signoff/tcc_core.toml -j $(CORE_JOBS) > build/tcc_core.signoff.log 2>&1; echo $$? > build/tcc_core.signoff.status; }
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		test -f build/$$name.signoff.log || { echo "signoff: no run of $$config"; status=1; continue; }; \
		cat build/$$name.signoff.log; \
		tail -n 1 build/$$name.signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
		[ "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf build
