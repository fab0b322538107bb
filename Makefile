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

.PHONY: all conversion conversion-full netlists rtl test check pending clean

# ----------------------------------------------------------------------------
# One conversion at typical
# ----------------------------------------------------------------------------

all: conversion

conversion: netlists rtl
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# The whole conversion needs more than the 20 minutes that CI allows it, so
# this copy of the configuration lets it run for up to 100.
conversion-full: netlists rtl
	@mkdir -p $(BUILD)/full
	sed 's/^minutes = 20$$/minutes = 100/' $(CONFIG) > $(BUILD)/full/conversion_full.toml
	set -o pipefail; signoff sim $(BUILD)/full/conversion_full.toml conversion --corner $(CORNER) | tee $(BUILD)/full/$(CORNER).log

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
# Decimator for ngspice d_cosim
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/decimator_cosim.vvp

$(BUILD)/rtl/decimator_cosim.vvp: rtl/decimator.sv rtl/decimator_cosim.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s decimator_cosim -o $@ rtl/decimator_cosim.sv rtl/decimator.sv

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
