# ARESMA build and checks

SHELL := /bin/bash
CONFIG := signoff/aresma.toml
PYTHON ?= python3

.PHONY: all build netlists logic spectrum test unit signoff clean

all: build spectrum

build: netlists logic

# Netlists typed out by generators
netlists: circuits/sar_dac.spice

circuits/sar_dac.spice: circuits/generators/sar_dac.tcl circuits/generators/sar_dac_sizes.tcl
	tclsh $< $@

-include rtl/logic.mk

# Main job: the whole circuit converting a sine at the typical corner
spectrum: build
	set -o pipefail; signoff sim $(CONFIG) spectrum --corner tt | tee build/spectrum_tt.log
	$(PYTHON) scripts/plot_spectrum.py build/signoff/aresma.sim.spectrum/spec/spectrum/tt/record_codes.txt build/plots/spectrum_tt.png 31 "Whole circuit, schematic, tt"

# Tests and sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
