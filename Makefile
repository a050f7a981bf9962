# Elkwave: benches, sweeps and the full sign-off run

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

PYTHON_EXE ?= python3

.PHONY: setup typical test sweep crossings top-settle layout clean

# PACKAGES
setup:
	@missing=""; \
	for package in tcl tcllib gnuplot-nox; do \
		dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@command -v signoff >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }
	@for tool in iverilog vvp yosys openroad; do \
		command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done
	@test -n "$$FLOW_HOME" || { echo "error: FLOW_HOME is not set"; exit 1; }

# WHOLE MODULATOR AT TYPICAL
typical: setup layout
	signoff sim signoff/elkwave.toml loop --corner tt --samples 0

# INT1 LAYOUT
# The benches of signoff/elkwave.toml simulate int1 as Magic extracts it, with its parallel
# fingers merged into one instance each (scripts/merge_fingers.tcl); signoff/int1.toml simulates
# Magic's netlist as it is, finger by finger.
layout: build/layout/int1.gds build/layout/int1_merged.spice

# The supply-drop figures take OTA1's device currents from a schematic run at tt.
build/layout/ota1_currents.txt: scripts/ota1_currents.tcl model/blocks.tcl cells/int1.spice cells/bias_gen.spice
	@mkdir -p build/layout
	tclsh scripts/ota1_currents.tcl cells/int1.spice $@

build/layout/int1.gds: layout/int1.py layout/netlist.py cells/int1.spice build/layout/ota1_currents.txt
	$(PYTHON_EXE) layout/int1.py cells/int1.spice build/layout/ota1_currents.txt $@

build/layout/int1_merged.spice: build/layout/int1.gds scripts/merge_fingers.tcl signoff/int1.toml
	signoff extract signoff/int1.toml int1
	tclsh scripts/merge_fingers.tcl build/extracted/int1.spice $@

# SIGN-OFF OF EVERY CONFIGURATION
# The whole circuit's configuration takes every core. The others are short and run beside it on
# two more, which costs its long runs less than running them after it.
MAIN_CONFIG := signoff/elkwave.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SIDE_JOBS ?= 2

test: setup layout
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j $(SIDE_JOBS) > build/$$(basename $$config .toml).signoff.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	signoff run $(MAIN_CONFIG) -j $(JOBS) | tee build/$$(basename $(MAIN_CONFIG) .toml).signoff.log || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	for config in $(CONFIGS); do \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	tclsh tests/spectrum.test || status=1; \
	tclsh tests/plots.test || status=1; \
	tclsh tests/blocks.test || status=1; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# DEVICE SWEEP
# threshold and gm/Id against length, and transmission-gate resistance
sweep: setup
	signoff sim signoff/elkwave.toml device_sweep --corner tt,ss_cold,ss_hot,ff_cold

# DENSITY SWEEP
# ones density of the whole modulator against DC input at typical, int1 extracted, outside CI;
# the datasheet's density plot takes these points beside the model's. The loop's rows hold 0.25 V,
# so every other input misses them and signoff sim exits 1; the points script fails instead when a
# run gave no density.
DENSITY_INPUTS := -0.4,-0.3,-0.2,-0.1,0,0.1,0.2,0.3,0.4
.PHONY: density-sweep
density-sweep: setup layout
	-signoff sim signoff/elkwave.toml loop --corner tt --samples 0 --at vin=$(DENSITY_INPUTS) -j $(JOBS) --out build/density
	tclsh scripts/density_points.tcl build/density/spec/values.csv $(DENSITY_INPUTS) | tee build/density/points.txt

# CROSSINGS
# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs
crossings: setup
	@status=0; \
	for bench in int1_settle int1_loop_gain int2_loop_gain comparator_resolve clock_phases startup noise; do \
		signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || status=1; \
	done; \
	exit $$status

# INT1 SETTLING IN THE WHOLE MODULATOR
# int1's steps from zero in the top level with the comparator's decision forced, at ss_hot,
# outside CI, in about 25 minutes
top-settle: setup layout
	signoff sim sweeps/top_settle.toml top_settle --corner ss_hot --samples 0

clean:
	rm -rf build

# SPECTRUM MEASUREMENT AND DATASHEET PLOTS
# Plot inputs default to build/datasheet/ and can be given on the command line.
SPECTRUM_BITS ?= build/datasheet/spectrum_m6dbfs.bits
SNDR_TABLE ?= build/datasheet/sndr_against_amplitude.txt
DENSITY_TABLE ?= build/datasheet/density_against_input.txt
LOOP_GAIN_DATA ?= build/datasheet/int1_loop_gain.dat

.PHONY: spectrum-test plots-test plots

spectrum-test: setup
	tclsh tests/spectrum.test

plots-test: setup
	tclsh tests/plots.test

plots: setup
	@mkdir -p build/plots
	tclsh scripts/plots.tcl spectrum $(SPECTRUM_BITS) build/plots/spectrum.png
	tclsh scripts/plots.tcl sndr $(SNDR_TABLE) build/plots/sndr.png
	tclsh scripts/plots.tcl density $(DENSITY_TABLE) build/plots/density.png
	tclsh scripts/plots.tcl loop_gain $(LOOP_GAIN_DATA) build/plots/int1_loop_gain.png

# DECIMATOR
# self-checking bench, Icarus reset test and the OpenROAD flow, each run once
.PHONY: decimator
decimator: setup
	@status=0; \
	for bench in decimator decimator_reset decimator_flow; do \
		signoff sim signoff/elkwave.toml $$bench --corner tt --samples 0 || status=1; \
	done; \
	exit $$status

# REAL-NUMBER MODEL
# block runs, SNDR, SFDR and the level sweep at typical, int1 extracted
.PHONY: model
model: setup layout
	signoff sim signoff/elkwave.toml model --corner tt --samples 0
