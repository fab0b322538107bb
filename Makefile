# ============================================================================
# Makefile    build, test and sign off solidbridge
# ============================================================================

SHELL        := /bin/bash
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD        := build
CONFIG       := signoff/solidbridge.toml
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEMATICS   := $(wildcard xschem/*.sch)
NETLISTS     := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
TESTS        := $(wildcard tests/test_*.tcl)
CORNER       ?= typ

.PHONY: all conversion conversion-reference netlists rtl test check pending clean

# ----------------------------------------------------------------------------
# One conversion at typical
# ----------------------------------------------------------------------------

all: conversion

conversion: netlists rtl
	signoff sim $(CONFIG) conversion --corner $(CORNER) --samples 0

# The same conversion with the reference numerical settings (reltol 1e-4,
# gear), which take about four times as long; Conversion runs, section 2.
conversion-reference: netlists rtl
	@mkdir -p $(BUILD)/reference
	sed -e 's/^minutes = 30$$/minutes = 150/' \
	    -e 's#^command = "tclsh benches/conversion.tcl"$$#command = "tclsh benches/conversion.tcl --reference"#' \
	    $(CONFIG) > $(BUILD)/reference/reference.toml
	set -o pipefail; signoff sim $(BUILD)/reference/reference.toml conversion --corner $(CORNER) --samples 0 \
	    | tee $(BUILD)/reference/$(CORNER).log

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder.

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(BUILD)/xschem $<
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }

# ----------------------------------------------------------------------------
# Logic for ngspice d_cosim
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/logic_cosim.vvp

$(BUILD)/rtl/logic_cosim.vvp: rtl/logic_cosim.sv rtl/solidbridge_logic.sv rtl/sequencer.sv rtl/decimator.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s logic_cosim -o $@ rtl/logic_cosim.sv rtl/solidbridge_logic.sv rtl/sequencer.sv rtl/decimator.sv

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists rtl
	@failed=0; for t in $(TESTS); do tclsh $$t || failed=1; done; exit $$failed

check: netlists rtl test
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf $(BUILD)
