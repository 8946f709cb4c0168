# ARESMA build and checks

SHELL := /bin/bash
CONFIG := signoff/aresma.toml
PYTHON ?= python3

.PHONY: all build netlists logic layout spectrum area budget plots model-offset-shift test unit signoff crossings clean

all: build spectrum

build: netlists logic logic-routed model

# The models configuration simulates the extracted sar_dac, so every build draws it
build: layout

# Netlists typed out by generators
netlists: circuits/sar_dac.spice

circuits/sar_dac.spice: circuits/generators/sar_dac.tcl circuits/generators/sar_dac_sizes.tcl
	tclsh $< $@

-include rtl/logic.mk

# Drawn layout, written by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sar_dac.gds

# The GDS takes its name only after the kit-rule script passes it.
build/layout/sar_dac.gds: layout/sar_dac.tcl layout/kit_rules.py circuits/generators/sar_dac_sizes.tcl
	mkdir -p build/layout
	rm -f $@ $@.new
	SAR_DAC_GDS=$@.new magic -dnull -noconsole -rcfile $(MAGICRC) layout/sar_dac.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@.new || { tail -20 build/layout/magic.log; exit 1; }
	grep "^sar_dac:" build/layout/magic.log
	$(PYTHON) layout/kit_rules.py $@.new
	mv $@.new $@

# Layout picture for the documentation
doc/sar_dac_layout.png: build/layout/sar_dac.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# Main job: the whole circuit converting a sine at the typical corner
spectrum: build
	@echo "spectrum at tt: 64 conversions of the whole circuit, about 20 minutes on one core"
	set -o pipefail; $(PYTHON) scripts/show_progress.py build/signoff/aresma.sim.spectrum -- \
	  signoff sim $(CONFIG) spectrum --corner tt | tee build/spectrum_tt.log
	$(PYTHON) scripts/plot_spectrum.py build/signoff/aresma.sim.spectrum/spec/spectrum/tt/record_codes.txt build/plots/spectrum_tt.png 31 "Extracted sar_dac, tt"

# Device area estimates of the schematic blocks (doc/area.md)
# The drawn sar_dac area comes from build/signoff/sar_dac/report.json, so run
# `signoff run signoff/sar_dac.toml` (part of make signoff) first.
area: $(LOGIC_BUILD)/sar_logic_cells.v
	$(PYTHON) scripts/device_area.py

# Error budget from the last sign-off run of the models configuration (doc/error_budget.md)
budget:
	$(PYTHON) scripts/error_budget.py $(SIGNOFF_RUN)

# Datasheet curves from the last sign-off run of the models configuration
SIGNOFF_RUN ?= build/signoff/aresma

plots:
	$(PYTHON) scripts/plot_model.py $(SIGNOFF_RUN)/spec/model/tt_sample_1 --spectrum doc/model_spectrum_tt.png \
	  --linearity doc/model_linearity_tt.png --label "Model, tt sample 1"
	$(PYTHON) scripts/plot_loop_timing.py $(SIGNOFF_RUN)/spec/loop_time/tt/loop.txt doc/loop_timing_tt.png

# Model with the comparator's offset shift forced to 1.0 mV, outside CI
model-offset-shift: build
	mkdir -p build/model
	set -o pipefail; MODEL_OFFSET_SHIFT_MV=1.0 signoff sim $(CONFIG) model --corner tt --samples 0 | tee build/model/offset_shift.log

# Shortest bench of each block at the crossings of the ranges, outside CI
# Every run's figures, failures too, are kept in build/crossings/ for doc/crossings.md.
CROSSINGS := crossings/aresma_crossings.toml
CROSSING_CORNERS := ff_hot_low,ss_cold_high,ss_hot_bcs,ff_cold_wcs
CROSSING_BENCHES := comparator_polarity switch_leakage weights dac_step loop_time
JOBS ?= 4

crossings: build
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(PYTHON) scripts/show_progress.py build/signoff/aresma_crossings.sim.$$bench -- \
	    signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j $(JOBS) 2>&1 | tee build/crossings/$$bench.log; \
	done
	$(PYTHON) scripts/show_progress.py build/signoff/aresma_crossings.sim.conversion -- \
	  signoff sim $(CROSSINGS) conversion --corner ff_hot_low 2>&1 | tee build/crossings/conversion.log

# Tests and sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/sar_dac.toml
	$(PYTHON) scripts/show_progress.py build/signoff/aresma -- signoff run $(CONFIG)

clean:
	rm -rf build
