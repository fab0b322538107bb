# ============================================================================
# Makefile    build, test and sign off solidbridge
# ============================================================================

SHELL        := /bin/bash
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD        := build
CONFIG       := signoff/solidbridge.toml
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE   ?= python3
SCHEMATICS   := $(wildcard xschem/*.sch)
NETLISTS     := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
TESTS        := $(wildcard tests/test_*.tcl)
CORNER       ?= typ

.PHONY: all conversion conversion-reference netlists rtl model characteristic test check pending clean

# ----------------------------------------------------------------------------
# One conversion at typical
# ----------------------------------------------------------------------------

all: conversion

conversion: netlists rtl model layout flow
	signoff sim $(CONFIG) conversion --corner $(CORNER) --samples 0

# The same conversion with the reference numerical settings (reltol 1e-4,
# gear), which take about three times as long; Conversion runs, section 2.
conversion-reference: netlists rtl model layout flow
	@mkdir -p $(BUILD)/reference
	sed -e 's/^minutes = 52$$/minutes = 150/' \
	    -e 's#^command = "tclsh benches/conversion.tcl"$$#command = "tclsh benches/conversion.tcl --reference"#' \
	    $(CONFIG) > $(BUILD)/reference/reference.toml
	@grep -q '^minutes = 150$$' $(BUILD)/reference/reference.toml && grep -q -- '--reference"$$' $(BUILD)/reference/reference.toml \
	    || { echo "the conversion bench's time-out or command in $(CONFIG) no longer matches this target"; exit 1; }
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

LOGIC_SOURCES := rtl/solidbridge_logic.sv rtl/reset_sync.sv rtl/sequencer.sv rtl/decimator.sv

rtl: $(BUILD)/rtl/logic_cosim.vvp

$(BUILD)/rtl/logic_cosim.vvp: rtl/logic_cosim.sv $(LOGIC_SOURCES)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s logic_cosim -o $@ rtl/logic_cosim.sv $(LOGIC_SOURCES)

# ----------------------------------------------------------------------------
# Real-number model, clocked by the product's logic
# ----------------------------------------------------------------------------

MODEL_SOURCES := model/model_bench.sv model/modulator_model.sv $(LOGIC_SOURCES)

model: $(BUILD)/model/model.vvp

$(BUILD)/model/model.vvp: $(MODEL_SOURCES)
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -s model_bench -o $@ $(MODEL_SOURCES)

# The model bench at typical writes its temperatures and ln x before it
# compares them with the committed characteristic, so its points serve
# here whether or not that comparison holds.
CHARACTERISTIC_RUN := $(BUILD)/characteristic

characteristic: netlists model layout
	rm -rf $(CHARACTERISTIC_RUN)
	-signoff sim $(CONFIG) model --corner typ --samples 0 --out $(CHARACTERISTIC_RUN)
	tclsh tcl/characteristic.tcl $(CHARACTERISTIC_RUN)/spec/model/typ/points.txt model/characteristic.txt

# ----------------------------------------------------------------------------
# Bridge core layout
# ----------------------------------------------------------------------------
# Magic runs in build/layout, where a stale bridge_core.mag would be loaded
# in place of a new cell, so old .mag files are removed first.

MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS     := $(BUILD)/layout/bridge_core.gds

.PHONY: layout layout-png

layout: $(CORE_GDS)

$(CORE_GDS): layout/bridge_core.tcl layout/rhigh_layers.py
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/*.mag $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bridge_core.tcl > magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@, see $(BUILD)/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) layout/rhigh_layers.py $@

# The converter simulates the core from Magic's netlist with fingers and
# folds merged: 28 switches and 27 resistors, against 68 fingers and 212
# folds.
CORE_REDUCED := $(BUILD)/layout/bridge_core_reduced.spice

layout: $(CORE_REDUCED)

$(CORE_REDUCED): $(CORE_GDS) layout/reduce_core.py netlists
	signoff extract signoff/core.toml bridge_core
	$(PYTHON_EXE) layout/reduce_core.py $(BUILD)/extracted/bridge_core.spice $@

layout-png: $(CORE_GDS) layout/layout_png.py
	@mkdir -p doc
	$(PYTHON_EXE) layout/layout_png.py $(CORE_GDS) doc/bridge_core_layout.png

# ----------------------------------------------------------------------------
# Block benches at the crossed corners
# ----------------------------------------------------------------------------
# The same set that signoff/crossed.toml judges in make check, one bench and
# corner at a time, with each log kept in build/crossed.

CROSSED_CONFIG  := signoff/crossed.toml
CROSSED_BENCHES := ota1_dc ota1_loop ota2_loop sc_step comparator timing switch_ron
CROSSED_CORNERS := ss_cold_hv ff_hot_lv ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs

.PHONY: crossed

crossed: netlists layout
	@mkdir -p $(BUILD)/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	        --out $(BUILD)/crossed/$$bench.$$corner 2>&1 | tee $(BUILD)/crossed/$$bench.$$corner.log; \
	    test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; done; exit $$status

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
# The stock OpenROAD flow on LOGIC_SOURCES. The CPU time of the whole run,
# all of its processes, is kept beside it.

FLOW_WORK     := $(BUILD)/flow
FLOW_RESULTS  := $(FLOW_WORK)/results/ihp-sg13g2/solidbridge_logic/base
FLOW_THREADS  := 1

.PHONY: flow

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(LOGIC_SOURCES) $(wildcard flow/*)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	/usr/bin/time -f 'user_s %U\nsystem_s %S\nelapsed_s %e' -o $(FLOW_WORK)/flow_time.txt \
	    $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_THREADS) LOGIC_SOURCES="$(LOGIC_SOURCES)" \
	    finish > $(FLOW_WORK)/flow.log 2>&1 \
	    || { rm -f $@; tail -n 30 $(FLOW_WORK)/flow.log; echo "flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }
	@cat $(FLOW_WORK)/flow_time.txt

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
# Drawn from the benches' tables in a signoff run folder, by default that of
# the last `make check`. matplotlib goes into a venv of its own, because
# nothing else in the project needs it.

RUN           ?= $(BUILD)/signoff/solidbridge
CURVES_VENV   := $(BUILD)/curves-venv
CURVES_PYTHON := $(CURVES_VENV)/bin/python

.PHONY: curves curves-venv

curves-venv: $(CURVES_VENV)/ready

$(CURVES_VENV)/ready:
	rm -rf $(CURVES_VENV)
	python3 -m venv $(CURVES_VENV)
	$(CURVES_PYTHON) -m pip install --quiet 'matplotlib==3.11.2'
	touch $@

curves: doc/curves.py curves-venv
	$(CURVES_PYTHON) doc/curves.py $(RUN) doc/curves

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists rtl model flow curves-venv
	@failed=0; for t in $(TESTS); do tclsh $$t || failed=1; done; exit $$failed

check: netlists rtl model layout flow test
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf $(BUILD)
