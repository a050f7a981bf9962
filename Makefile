# Elkwave: benches, sweeps and the full sign-off run

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: setup typical test sweep clean

# PACKAGES
setup:
	@missing=""; \
	for package in tcl tcllib; do \
		dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@command -v signoff >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }

# WHOLE MODULATOR AT TYPICAL
typical: setup
	signoff sim signoff/elkwave.toml loop --corner tt --samples 0

# SIGN-OFF OF EVERY CONFIGURATION
test: setup
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) | tee build/$$(basename $$config .toml).signoff.log || status=1; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# DEVICE SWEEP
# threshold and gm/Id against length, and transmission-gate resistance
sweep: setup
	signoff sim signoff/elkwave.toml device_sweep --corner tt,ss_cold,ss_hot,ff_cold

clean:
	rm -rf build
