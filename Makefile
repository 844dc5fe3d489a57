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

# crossings of the specification's ranges beyond the sign-off corners, outside CI
# CROSSINGS_NETLIST=schematic runs the schematics where a block is drawn.
CROSSINGS := ss_1v98_m20c ff_1v62_85c ss_rclow_1v62_m20c ff_rchigh_1v98_85c ss_1v62_85c sf_1v80_27c fs_1v80_27c
CROSSINGS_NETLIST ?= extracted
CROSSINGS_BLOCKS := ring vi_dac
CROSSINGS_BENCHES := search sweep wake
CROSSINGS_DIR := build/crossings/$(CROSSINGS_NETLIST)

.PHONY: crossings

crossings: $(CROSSINGS:%=$(CROSSINGS_DIR)/%.log)
	$(PYTHON) benches/crossings_table.py $(CROSSINGS_NETLIST) $^ > doc/crossings_$(CROSSINGS_NETLIST).rst

# A corner whose benches fail still gives its log, so the table records the failure. The block
# benches probe devices by their schematic names, so they always run on the schematics.
$(CROSSINGS_DIR)/%.log: build
	mkdir -p $(@D)
	-signoff sim benches/crossings.toml $(CROSSINGS_BLOCKS) --corner $* --samples 0 -j 1 \
		--out $(CROSSINGS_DIR)/$*/blocks --schematic > $@ 2>&1
	-signoff sim benches/crossings.toml $(CROSSINGS_BENCHES) --corner $* --samples 0 -j 1 \
		--out $(CROSSINGS_DIR)/$*/whole $(if $(filter schematic,$(CROSSINGS_NETLIST)),--schematic) >> $@ 2>&1

# band-search logic through the stock ORFS flow on sky130hd
.PHONY: flow

flow:
	$(PYTHON) flow/run_flow.py

# layout pictures for the documents, written from the built GDS with the klayout module
PYTHON_EXE ?= python3

.PHONY: pictures

pictures: layout
	$(PYTHON_EXE) doc/layout_pictures.py
