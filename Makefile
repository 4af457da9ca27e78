# halrail build, simulation and sign-off

SHELL := /bin/bash
CONFIG := signoff/halrail.toml
JOBS ?= 2
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCH ?= follow
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := halrail_inpair halrail_fold halrail_bias halrail_out

.PHONY: setup follower sim test signoff check logic flow layout layout-png sweep-stage1 sweep-offset sweep-range sweep-margins crossings model-sweeps datasheet-plots clean

# Python with numpy and pytest for the measurements
setup: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

# matplotlib for the datasheet curves, outside CI
$(VENV)/plotting: $(VENV)/ready
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# The follower over its input range at the typical corner
follower: setup logic
	signoff sim $(CONFIG) follow --corner tt

# One testbench at one corner, e.g. make sim BENCH=thd CORNER=ss_cold
sim: setup logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Control logic RTL for d_cosim in ngspice, compiled by Verilator
# Icarus runs only once in an ngspice process, so it serves the logic's own
# testbenches and Verilator the buffer's.
logic: build/logic/halrail_ctrl.so build/logic/ctrl_expected.txt

build/logic/halrail_ctrl.so: logic/halrail_ctrl.sv
	rm -rf build/logic/cosim $@
	mkdir -p build/logic/cosim
	cp $< build/logic/cosim/halrail_ctrl.v
	cd build/logic/cosim && ngspice vlnggen -Wall halrail_ctrl.v > vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	test -s build/logic/cosim/halrail_ctrl.so || { tail -n 20 build/logic/cosim/vlnggen.log; exit 1; }
	mv build/logic/cosim/halrail_ctrl.so $@

# The testbench's inputs on a 440 kHz clock for the transistor-level run, with
# the RTL's ph at every sample (ctrl_stimulus.sp and ctrl_expected.txt)
build/logic/ctrl_expected.txt: logic/halrail_ctrl.sv logic/halrail_ctrl_tb.sv logic/gates_vectors.py
	python3 -m logic.gates_vectors

# Control logic through the kit's stock OpenROAD flow, and its netlist typed
# for ngspice from the flow's Verilog
FLOW_RESULTS := build/flow/results/sky130hd/halrail_ctrl/base

flow: build/flow/halrail_ctrl_gates.spice

$(FLOW_RESULTS)/6_final.gds: logic/halrail_ctrl.sv logic/flow.sh $(wildcard logic/flow/*)
	logic/flow.sh

build/flow/halrail_ctrl_gates.spice: $(FLOW_RESULTS)/6_final.gds logic/gates_spice.py
	python3 -m logic.gates_spice $(FLOW_RESULTS)/6_final_cells.v $@

# Drawn core, one Magic script for each block
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	test -s $@

# Layout pictures for the documents
layout-png: layout flow
	$(PYTHON_EXE) scripts/layout_png.py $(foreach cell,$(DRAWN),build/layout/$(cell).gds doc/$(cell).png) $(FLOW_RESULTS)/6_final.gds doc/halrail_ctrl.png

test: setup
	python -m pytest -q -p no:cacheprovider tests

signoff: setup logic layout flow
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	signoff run signoff/blocks.toml

# Tests, every sign-off, then what is still open
# The drawn blocks' two small configurations run beside the buffer's, whose
# last long testbenches would otherwise leave cores idle.
check: setup
	$(MAKE) --no-print-directory -j4 test logic layout flow
	status=0; \
	signoff run signoff/core.toml > build/core.log 2>&1 & core=$$!; \
	signoff run signoff/blocks.toml > build/blocks.log 2>&1 & blocks=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; cat build/core.log; \
	wait $$blocks || status=$$?; cat build/blocks.log; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

# Sweeps and crossing corners outside CI; their pages land in doc/
sweep-stage1: setup
	python scripts/sweeps.py stage1 -j $(JOBS)

sweep-margins: setup
	python scripts/sweeps.py margins -j $(JOBS)

sweep-offset: setup
	python scripts/sweeps.py offset -j $(JOBS)

sweep-range: setup
	python scripts/sweeps.py range -j $(JOBS)

crossings: setup
	python scripts/crossings.py -j $(JOBS)

# Long sweeps on the model fitted at three corners; the page lands in doc/
model-sweeps: setup
	python scripts/model_sweeps.py -j $(JOBS)

# Datasheet curves from fresh runs and the model sweeps
datasheet-plots: $(VENV)/plotting
	python scripts/datasheet_plots.py

clean:
	rm -rf build
