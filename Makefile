# rovlane-sar: build, tests and sign-off.
#   make            build what the benches need (sequencer library, generated array netlist)
#   make sine       the main job: the slice converts a sine at typical (prints SNDR and power)
#   make test       the project's own tests (measurement scripts, element table, sequencer, cells)
#   make check      all that CI does: set-up, build, tests, the flow, the whole sign-off, the pending list
#   make flow       the sequencer through the kit's OpenROAD flow into build/flow/ (about 5 minutes)
#   make plots      the datasheet's plots from the last sign-off run's model outputs at typical
#   make review     the design-review runs (extra benches at every corner), into build/review/
#   make crossings  each block's shortest bench at the crossings, outside CI, into build/crossings/
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/rovlane_sar.toml
CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: all setup sine test test-python test-cells check signoff review crossings flow plots clean
all: build/setup.stamp rtl cells/dac_array.sp layout

build/setup.stamp: scripts/setup.sh
	scripts/setup.sh
	mkdir -p build && touch $@

setup: build/setup.stamp

include rtl/Makefile.inc
include layout/Makefile.inc

cells/dac_array.sp: cells/dac_array.py
	$(PYTHON) cells/dac_array.py

sine: all
	signoff sim $(CONFIG) sine --corner tt

test: all test-python rtl-test

test-python: build/setup.stamp
	$(PYTHON) -m pytest -q tests
	scripts/crossings.sh --self-test

# The bridges of rtl/sar_seq.sp carry the routed delays: the check fails if the flow's timing
# reports no longer give the numbers in the deck.
flow: build/flow/flow.stamp

build/flow/flow.stamp: build/setup.stamp rtl/sar_table.sv rtl/sar_sequencer.sv $(wildcard flow/*)
	flow/run.sh build/flow
	$(PYTHON) flow/bridge_delays.py build/flow --check
	touch $@

plots: build/setup.stamp
	$(PYTHON) doc/plots.py build/signoff/rovlane_sar/spec/model/tt doc/plots

check: test flow
	signoff run $(CONFIG)
	signoff run signoff/dac_array.toml
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

review: all
	mkdir -p build/review
	for bench in track driver comparator; do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner 2>&1 | tee build/review/$$bench.$$corner.txt; done; done

crossings: all
	scripts/crossings.sh build/crossings

clean:
	rm -rf build
