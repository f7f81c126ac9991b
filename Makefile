# FILAR-TWIN

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
XSCHEM_LVS := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1'

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BENCH ?= ring
CORNER ?= tt

.PHONY: all netlist sim plots check venv bench swaps acquisition synth logic duty duty-supplies duty-closed clean layout layout-plot flow flow-plot

all: netlist

# Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# Leaf netlists from the schematics
# The vco's leaves are netlisted a second time for LVS, under build/netlist/drawn, with
# their wire-load estimates left out (lvs_ignore), since the drawing replaces them.
DRAWN := $(addprefix build/netlist/drawn/,$(addsuffix .spice,$(filter vco_%,$(LEAVES))))
netlist: $(NETLISTS) $(DRAWN)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

build/netlist/drawn/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist/drawn $(HOME)/.xschem
	$(XSCHEM_LVS) -o build/netlist/drawn $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q cparasitic $@ || { echo "wire-load estimates left in $@"; rm -f $@; exit 1; }

# Main job: the closed loop at the typical corner
sim: netlist venv
	@mkdir -p build/run
	$(PY) -m filar.loop --corner tt --plot build/run/lock_transient.png

# Committed plots, redrawn from a new run of the closed loop at tt
plots: netlist venv
	$(PY) -m filar.loop --corner tt --plot doc/lock_transient.png

# One block bench at one corner
bench: netlist venv
	$(PY) -m filar.bench bench/$(BENCH).spice --corner $(CORNER)

# Behavioural loop with the blocks moved to transistors one at a time
swaps: netlist venv
	for blocks in none pfd pfd,div pfd,div,cp pfd,div,cp,lpf pfd,div,cp,lpf,drv,dcd; do \
	  $(PY) -m filar.swap $$blocks --corner $(CORNER) || exit 1; \
	done

# Divider behind the fastest ring, and a release of vc_hold with a long up pulse
# At slow and divide-by-11, band 3 only just reaches 550 MHz at the window's low end.
RELEASE_BAND ?= 3
acquisition: netlist venv
	$(PY) -m filar.bench bench/acquisition.spice --corner $(CORNER)
	$(PY) -m filar.loop --corner $(CORNER) --release --band $(RELEASE_BAND) --plot build/run/release-$(CORNER).png

# The vco drawn in Magic from the kit's device generators (layout/*.tcl); every cell's
# .mag goes to build/layout, never committed. LAYOUT_CELLS names the scripts, in order.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
export PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_CELLS ?= vco_cell vco_ring vco_buffer vco_doubler vco_bias vco
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && FILAR_LAYOUT="$(LAYOUT_CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/draw.tcl > draw.log 2>&1 || { tail -30 draw.log; exit 1; }
	@grep '^filar:' build/layout/draw.log
	$(PYTHON_EXE) layout/gds_fix.py build/layout/vco_magic.gds build/layout/vco.gds

# Committed picture of the drawn vco, from the GDS that make layout wrote
layout-plot:
	$(PYTHON_EXE) layout/plot.py build/layout/vco.gds doc/vco_layout.png

# Sequencer logic mapped onto the kit's standard cells
# abc can hang under a long TMPDIR, so the target sets its own.
RTL := $(wildcard rtl/*.sv)
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SYNTH := read_slang $(RTL) --top filar_logic;
SYNTH += synth -top filar_logic -flatten;
SYNTH += dfflibmap -liberty $(LIBERTY);
SYNTH += abc -liberty $(LIBERTY);
SYNTH += hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
SYNTH += opt_clean;
SYNTH += tee -q -o build/synth/stat.txt stat -liberty $(LIBERTY);
SYNTH += write_verilog -noattr build/synth/filar_logic.v
synth: $(RTL)
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p '$(SYNTH)'
	@awk '$$NF == "cells" && count == "" { count = $$1 } END { if (count == "") exit 1; print "cells = " count }' build/synth/stat.txt

# Logic bench and reset test around the model
logic: venv
	$(PY) -m filar.logic

# Sequencer logic through the kit's OpenROAD flow on two cores, timed at the slow and fast
# Liberty corners; every file it writes lies under build/flow
FLOW_GDS := build/flow/results/ihp-sg13g2/filar_logic/base/6_final.gds
flow:
	nice -n 5 env NUM_CORES=2 bash flow/run.sh

# Committed picture of the routed logic, from the GDS that make flow wrote
flow-plot:
	$(PYTHON_EXE) layout/plot.py --width 560 $(FLOW_GDS) doc/flow_layout.png

# Duty bench, one nominal sample at a corner
duty: netlist venv
	$(PY) -m filar.duty --corner $(CORNER)

# Duty bench with the driver's supply 5 % above and 5 % below vdd
duty-supplies: netlist venv
	$(PY) -m filar.duty --corner $(CORNER) --vddo-scale 1.05,0.95

# Trim search on transistors with the detector in the loop, in one transient
duty-closed: netlist venv
	$(PY) -m filar.duty --corner $(CORNER) --closed

# Every test: pytest and each configuration side by side, each with its own log
# Signoff starts a configuration's benches in the order of its rows, so with fewer jobs than
# runs the three loop runs, the longest, would wait behind the 24 duty samples. The whole
# design's configuration therefore gets a job for each of its runs, and they all start at
# once; the bench commands in signoff/filar_twin.toml set their own priorities, the loop and
# model benches highest and the duty samples lowest, so that the eight cores go first to the
# longest runs. The drawn vco's configuration runs below all of them, on the cores that the
# whole design leaves idle, most of all while its faults run, and pytest between the two.
# Each part's log is printed as soon as that part ends, so that a run stopped by a time-out
# still shows the parts that finished.
CHECK_LOGS := build/check
CHECK_CORES := filar_twin=39 vco=8
CHECK_NICE := pytest=8 filar_twin=0 vco=10
check: netlist venv layout
	@rm -rf $(CHECK_LOGS) && mkdir -p $(CHECK_LOGS)
	@echo "== pytest and signoff run on $(notdir $(CONFIGS)) side by side, logs in $(CHECK_LOGS), started at $$(date +%T)"
	@declare -A parts; \
	priority() { echo $(CHECK_NICE) | tr ' ' '\n' | sed -n "s/^$$1=//p"; }; \
	nice -n $$(priority pytest) $(PY) -m pytest -q tests > $(CHECK_LOGS)/pytest.log 2>&1 & parts[$$!]=pytest; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$$(echo $(CHECK_CORES) | tr ' ' '\n' | sed -n "s/^$$name=//p"); \
	  nice -n $$(priority $$name) signoff run -j $${cores:?no cores for $$name} $$config > $(CHECK_LOGS)/$$name.log 2>&1 & parts[$$!]=$$name; \
	done; \
	failed=""; \
	while [ $${#parts[@]} -gt 0 ]; do \
	  wait -n -p ended; status=$$?; \
	  name=$${parts[$$ended]:?wait returned no part}; unset "parts[$$ended]"; \
	  if [ $$status -eq 0 ]; then echo "== $$name passed at $$(date +%T)"; \
	  else echo "== $$name failed with status $$status at $$(date +%T)"; failed="$$failed $$name"; fi; \
	  cat $(CHECK_LOGS)/$$name.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

clean:
	rm -rf build
