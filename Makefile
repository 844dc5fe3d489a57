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

# band search around the model for every committed parameter set, and the reset test
# (signoff runs the same command as its logic bench)
.PHONY: logic-bench logic-sets model-params

logic-bench: logic-cosim
	$(PYTHON) benches/logic/run.py

# too-slow and too-fast sets from the committed corner sets
logic-sets:
	$(PYTHON) model/make_logic_sets.py

# corner sets from the model bench of a finished signoff run of signoff/vco.toml
model-params:
	$(PYTHON) model/make_params.py build/signoff/vco

# datasheet: supply pushing at each corner, the noise split and the figures, outside CI
# DATASHEET_RUN must hold a finished `signoff run signoff/vco.toml`.
DATASHEET_CORNERS := tt_1v80_27c ss_1v62_m20c ff_1v98_85c
DATASHEET_RUN ?= build/signoff/vco
DATASHEET_RUN_NAME ?= signoff run signoff/vco.toml of commit $(shell git rev-parse --short HEAD)
DATASHEET_PUSHING_NAME ?= signoff sim benches/datasheet.toml pushing of commit $(shell git rev-parse --short HEAD)
DATASHEET_DIR := build/datasheet

.PHONY: datasheet

datasheet: build
	for corner in $(DATASHEET_CORNERS); do \
		signoff sim benches/datasheet.toml pushing --corner $$corner --samples 0 -j 1 \
			--out $(DATASHEET_DIR)/$$corner || exit 1; \
	done
	$(PYTHON) doc/noise_split.py $(DATASHEET_RUN) tt_1v80_27c $(DATASHEET_DIR)/noise_split
	$(PYTHON) doc/datasheet_plots.py $(DATASHEET_RUN) "$(DATASHEET_RUN_NAME)" \
		--pushing $(DATASHEET_CORNERS:%=$(DATASHEET_DIR)/%) --pushing-name "$(DATASHEET_PUSHING_NAME)" \
		--split $(DATASHEET_DIR)/noise_split

# band-search logic through the stock ORFS flow on sky130hd
.PHONY: flow

flow:
	$(PYTHON) flow/run_flow.py

# layout pictures for the documents, written from the built GDS with the klayout module
PYTHON_EXE ?= python3

.PHONY: pictures

pictures: layout
	$(PYTHON_EXE) doc/layout_pictures.py
