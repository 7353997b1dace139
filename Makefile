BUILD := build

RTL_SOURCES := rtl/sar_ctrl_wrap.v rtl/sar_ctrl.sv
COSIM_LIBRARY := $(BUILD)/rtl/sar_ctrl_wrap.so
CTRL_BENCH := $(BUILD)/ctrl_tb/sar_ctrl_tb

.PHONY: all rtl ctrl-sim ctrl-reset ctrl-flow clean test convert gmid cdac cdac-fresh layout crossings deps bench-%

SHELL := /bin/bash
CONFIG := signoff/raja_bridge.toml
CORNER ?= tt

all: rtl ctrl-sim

# the tests: the measurement code, then signoff on every configuration
deps:
	python3 -m pip install -q -r requirements.txt

test: deps rtl layout cdac-fresh
	python3 -m pytest -q
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config 2>&1 | tee $(BUILD)/$$(basename $$config .toml).signoff.log; \
		tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# the main job: one conversion run at typical, transistors and controller
convert: deps rtl layout
	signoff sim $(CONFIG) adc --corner tt --samples 0

# one bench at one corner, e.g. make bench-carry CORNER=ss_cold
bench-%: rtl layout
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

gmid:
	python3 gmid/make_tables.py

cdac:
	python3 cells/cdac_netlist.py

# a fresh copy of the array netlist, which signoff compares with the committed one
cdac-fresh:
	python3 cells/cdac_netlist.py --out $(BUILD)/cdac

# the drawn core, from source
layout: deps
	python3 layout/cdac.py

# each block's shortest bench at the crossings of the operating range, outside CI
crossings: rtl layout
	bash sweeps/crossings.sh

rtl: $(COSIM_LIBRARY)

# vlnggen names the library after the first .v file and finds the ports in the order
# Verilator declares them (narrow types first), which rtl/sar_ctrl_cosim.spice relies on
$(COSIM_LIBRARY): $(RTL_SOURCES)
	rm -rf $(BUILD)/rtl
	mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && MAKEFLAGS= ngspice vlnggen $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1 || true
	test -f $@ || { tail -n 30 $(BUILD)/rtl/vlnggen.log; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' $(BUILD)/rtl/sar_ctrl_wrap_obj_dir/outputs.h | cut -d, -f2 | paste -sd' ')" = "pin_out core_out" \
		|| { echo "d_cosim output order differs from rtl/sar_ctrl_cosim.spice"; rm -f $@; exit 1; }

$(CTRL_BENCH): rtl/sar_ctrl.sv rtl/tb/sar_ctrl_tb.cpp
	mkdir -p $(BUILD)/ctrl_tb
	MAKEFLAGS= verilator --cc --exe --build -j 1 -Wall --top-module sar_ctrl \
		--Mdir $(BUILD)/ctrl_tb -o sar_ctrl_tb \
		rtl/sar_ctrl.sv rtl/tb/sar_ctrl_tb.cpp > $(BUILD)/ctrl_tb/build.log 2>&1 \
		|| { tail -n 30 $(BUILD)/ctrl_tb/build.log; exit 1; }

# the calibrations the bench expects, from the Python model of the rule
CTRL_EXPECTED := $(BUILD)/ctrl_tb/expected_calibration.txt

$(CTRL_EXPECTED): rtl/tb/expected_calibration.py model/calibration.py
	mkdir -p $(BUILD)/ctrl_tb
	python3 rtl/tb/expected_calibration.py $@

ctrl-sim: $(CTRL_BENCH) $(CTRL_EXPECTED)
	$(CTRL_BENCH) $(CTRL_EXPECTED)

# the controller has no delays, so its want of a time unit is harmless
CTRL_RESET := $(BUILD)/ctrl_reset/sar_ctrl_reset_tb.vvp

$(CTRL_RESET): rtl/sar_ctrl.sv rtl/tb/sar_ctrl_reset_tb.sv
	mkdir -p $(BUILD)/ctrl_reset
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/sar_ctrl.sv rtl/tb/sar_ctrl_reset_tb.sv || { rm -f $@; exit 1; }

ctrl-reset: $(CTRL_RESET)
	vvp -n $(CTRL_RESET)

# the controller through the kit's stock OpenROAD flow, then timed alone at each corner;
# its work goes to SIGNOFF_DIR/flow under signoff, else to build/flow
ctrl-flow:
	bash flow/run.sh

clean:
	rm -rf $(BUILD)
