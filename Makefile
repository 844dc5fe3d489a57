# VCO macro: build the logic views, run the benches and the sign-off

PYTHON ?= python3
CORNER ?= tt_1v80_27c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DEFAULT_GOAL := all

include rtl/logic.mk
include layout/layout.mk

.PHONY: all build results test signoff pytest

all: results

build: logic-cosim logic-cells layout

# typical whole-circuit search and sweep, then the results table
results: build
	signoff sim signoff/vco.toml search --corner $(CORNER)
	signoff sim signoff/vco.toml sweep --corner $(CORNER) --samples 0
	@cat build/signoff/vco.sim.search/spec/table.md build/signoff/vco.sim.sweep/spec/table.md

# what CI runs
test: build pytest logic-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
