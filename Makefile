# ------------------------------------------------------------------
# Makefile : domira netlists, benches, tests and sign-off
# ------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
VENV       := .venv
PYTHON     := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT
export PYTHONPATH := $(CURDIR)

CELLS      := domira_bias domira_core
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlist sequencer gates typical plots pcno tune stress route-runs slow-ramp crossings datasheet datasheet-plots layout layout-plot test check clean

all: netlist sequencer

# ------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem may exit 0 with no netlist, so the output is checked
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x -l $(CURDIR)/build/netlist/$*.log --rcfile xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist $*.sch
	grep -q '^\.subckt $* ' $@
	! grep -i 'error' build/netlist/$*.log

# ------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------

sequencer: build/sim/domira_sequencer.vvp

# The clock gate is the kit's cell, so its functional model is compiled in.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS  := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

build/sim/domira_sequencer.vvp: rtl/domira_sequencer.sv
	mkdir -p build/sim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s domira_sequencer -o $@ $< $(KIT_MODELS)

# ------------------------------------------------------------------
# Sequencer as kit cells
# ------------------------------------------------------------------

gates: build/netlist/domira_sequencer_gates.spice

FLOW_RESULTS := build/flow/results/sky130hd/domira_sequencer/base

$(FLOW_RESULTS)/6_final_cells.v: rtl/domira_sequencer.sv flow/run.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)
	flow/run.sh build/flow
	test -s $@

# The converter runs in the venv, which is built first without forcing a rerun.
build/netlist/domira_sequencer_gates.spice: $(FLOW_RESULTS)/6_final_cells.v scripts/gates_to_spice.py | $(VENV)/.done
	$(PYTHON) scripts/gates_to_spice.py $< $@

# ------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------

# typical-corner benches, results table, Touchstone file and plots
typical: venv netlist sequencer gates layout
	$(PYTHON) scripts/typical.py

# datasheet plots, copied from the last typical run
plots:
	$(PYTHON) scripts/typical.py --no-run
	mkdir -p doc/plots
	cp build/plots/*.png doc/plots/

# noise figure against M1 width, writes doc/noise_optimisation_table.rst
pcno: venv netlist
	$(PYTHON) scripts/pcno.py

# Lg and Ls for a 50 ohm input on the extracted core, printed for freezing
tune: venv netlist layout
	signoff extract signoff/domira_core.toml domira_core
	$(PYTHON) scripts/tune_extracted.py

# mirror ratio and bias currents with each extracted finger's drawn SA
# and SB, at the four corners, outside CI
stress: venv netlist layout
	signoff extract signoff/domira_core.toml domira_core
	signoff extract signoff/domira_bias.toml domira_bias
	$${PYTHON_EXE:-python3} scripts/layout_stress.py

# routes that the extraction leaves out, typed into copies of the extracted
# core, with the sparam and noise benches at tt and ss_hot, outside CI
route-runs: venv netlist layout
	signoff extract signoff/domira_core.toml domira_core
	$(PYTHON) scripts/route_runs.py

# 100 us supply ramp with EN tied high at the four corners, outside CI
slow-ramp: venv netlist gates layout
	signoff sim -j 4 --out build/slow_ramp signoff/domira.toml startup_slow \
	    --corner tt,ss_hot,ss_cold,ff_hot

# short benches at the crossing corners, outside CI, writes doc/crossings_table.rst
crossings: venv netlist sequencer gates layout
	$(PYTHON) scripts/crossings.py

# datasheet runs at the four corners, outside CI, writes doc/datasheet_tables.rst and plots
datasheet: venv netlist sequencer layout
	$(PYTHON) scripts/datasheet.py

# datasheet plots redrawn from the last datasheet runs
datasheet-plots: venv
	$(PYTHON) scripts/datasheet.py --no-run

# ------------------------------------------------------------------
# Behavioural model and sequencer bench
# ------------------------------------------------------------------

.PHONY: model-parameters model-records sequencer-bench

MODEL_PARAMETERS := model/domira_model_tt.txt

# model bench at tt on the extracted core, its parameters kept for the records
model-parameters: venv netlist sequencer layout
	signoff sim signoff/domira.toml model --corner tt --out build/model_tt
	cp build/model_tt/spec/model/tt/model_parameters.txt $(MODEL_PARAMETERS)

# long records through the model alone, writes doc/model_records.rst
model-records: venv
	$(PYTHON) scripts/model_records.py $(MODEL_PARAMETERS)

# self-checking sequencer bench and reset test in Icarus
sequencer-bench:
	bash tb/run_sequencer.sh

# ------------------------------------------------------------------
# Layouts of the core and the bias
# ------------------------------------------------------------------

LAYOUTS := $(CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/domira_core.gds: layout/domira_core_draw.tcl layout/domira_core_passives.tcl
build/layout/domira_bias.gds: layout/domira_core_draw.tcl

# Magic reads stdin after a script error, so stdin is closed and the GDS,
# written last, shows a finished run.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1
	test -s $@

# picture for the datasheet, drawn with KLayout's Python module
layout-plot: layout
	mkdir -p doc/plots
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/domira_core.gds \
	    doc/plots/domira_core_layout.png
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/domira_bias.gds \
	    doc/plots/domira_bias_layout.png

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

# The tests and every configuration run side by side, each into its own
# log, which is printed once all have ended.
check: venv netlist sequencer gates layout
	@mkdir -p build/check; status=0; \
	$(PYTHON) -m pytest -q tests > build/check/tests.log 2>&1 & jobs="$$!:tests"; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/check/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	for job in $$jobs; do \
	    wait $${job%%:*} || status=1; \
	    echo "------------------------------------------------------------------"; \
	    echo "$${job#*:}"; \
	    echo "------------------------------------------------------------------"; \
	    cat build/check/$${job#*:}.log; \
	done; \
	echo "------------------------------------------------------------------"; \
	echo "signoff/pending"; \
	echo "------------------------------------------------------------------"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
