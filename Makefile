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

# crossings of the specification's ranges beyond the sign-off corners, outside CI: the 22 of
# benches/crossings.toml (ss and ff with passives high and low, sf and fs with typical passives, at
# 1.62 and 1.98 V and -20 and 85 C, less the sign-off's ss_1v62_m20c and ff_1v98_85c).
# CROSSINGS_NETLIST=schematic runs the schematics where a block is drawn.
# CROSSINGS_SAMPLED="A B C" also runs CROSSINGS_SAMPLES fixed-seed mismatch samples of the sweep at
# those crossings, into A.samples.log and so on. With --corner, signoff sim draws the samples of the
# mismatch rows (cover_low_mismatch, cover_high_mismatch) at that corner in place of typical, with
# seeds 1 to N, and runs the plain sweep once more for the rows without samples: N + 1 sweeps.
CROSSINGS := ss_1v62_85c ss_1v98_m20c ss_1v98_85c \
	ss_rclow_1v62_m20c ss_rclow_1v62_85c ss_rclow_1v98_m20c ss_rclow_1v98_85c \
	ff_1v62_m20c ff_1v62_85c ff_1v98_m20c \
	ff_rchigh_1v62_m20c ff_rchigh_1v62_85c ff_rchigh_1v98_m20c ff_rchigh_1v98_85c \
	sf_1v62_m20c sf_1v62_85c sf_1v98_m20c sf_1v98_85c \
	fs_1v62_m20c fs_1v62_85c fs_1v98_m20c fs_1v98_85c
# the rest of the headroom budget's points at 1.62 V: the sign-off's ss_1v62_m20c and typical
# process at both temperature ends
CROSSINGS_HEADROOM := ss_1v62_m20c tt_1v62_m20c tt_1v62_85c
CROSSINGS_SAMPLED ?=
CROSSINGS_SAMPLES := 10
# signoff sim workers for the samples of one crossing, each sample in its own run folder
CROSSINGS_SAMPLE_JOBS ?= 1
CROSSINGS_NETLIST ?= extracted
CROSSINGS_BLOCKS := ring vi_dac
CROSSINGS_BENCHES := search sweep wake
CROSSINGS_DIR := build/crossings/$(CROSSINGS_NETLIST)
CROSSINGS_SCHEMATIC := $(if $(filter schematic,$(CROSSINGS_NETLIST)),--schematic)

ifneq ($(filter crossings,$(MAKECMDGOALS)),)
ifneq ($(filter-out $(CROSSINGS),$(CROSSINGS_SAMPLED)),)
$(error CROSSINGS_SAMPLED names $(filter-out $(CROSSINGS),$(CROSSINGS_SAMPLED)), which is not in CROSSINGS)
endif
endif

.PHONY: crossings

# The table goes to a new file first, so a table that can't be written leaves the last one.
crossings: $(CROSSINGS:%=$(CROSSINGS_DIR)/%.log) $(CROSSINGS_HEADROOM:%=$(CROSSINGS_DIR)/%.log) \
		$(CROSSINGS_SAMPLED:%=$(CROSSINGS_DIR)/%.samples.log)
	$(PYTHON) benches/crossings_table.py $(CROSSINGS_NETLIST) $^ > doc/crossings_$(CROSSINGS_NETLIST).rst.new
	mv doc/crossings_$(CROSSINGS_NETLIST).rst.new doc/crossings_$(CROSSINGS_NETLIST).rst

# A log starts with its corner, the commit and the start time in seconds, and ends with the end time.
# Each signoff sim stands between "crossings run BENCHES" and "crossings exit STATUS"; its failure
# stops nothing, so a corner whose benches fail still gives its log and the table records the failure.
crossings_start = { echo "crossings corner $(1)"; \
	echo "crossings commit $$(git rev-parse HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')"; \
	echo "crossings start $$(date +%s)"; }
crossings_end = echo "crossings end $$(date +%s)"
# signoff's line for a bench shows its first 30 figures, so each plain run's "name = number" lines
# follow in full, as "crossings figure BENCH NAME NUMBER": $(1) --out folder, $(2) benches, $(3) corner
crossings_figures = for bench in $(2); do \
	for file in $(1)/spec/$$bench/$(3)/run.log $(1)/spec/$$bench/$(3)/post.log; do \
		if [ -f $$file ]; then \
			sed -nE "s/^([A-Za-z_][A-Za-z0-9_]*) = ([^ ]+)$$/crossings figure $$bench \1 \2/p" $$file; \
		fi; \
	done; \
done

# The block benches probe devices by their schematic names, so they always run on the schematics.
$(CROSSINGS_DIR)/%.log: build
	mkdir -p $(@D)
	rm -rf $(CROSSINGS_DIR)/$*/blocks $(CROSSINGS_DIR)/$*/whole
	$(call crossings_start,$*) > $@
	echo "crossings run $(CROSSINGS_BLOCKS)" >> $@
	signoff sim benches/crossings.toml $(CROSSINGS_BLOCKS) --corner $* --samples 0 -j 1 \
		--out $(CROSSINGS_DIR)/$*/blocks --schematic >> $@ 2>&1; echo "crossings exit $$?" >> $@
	$(call crossings_figures,$(CROSSINGS_DIR)/$*/blocks,$(CROSSINGS_BLOCKS),$*) >> $@
	echo "crossings run $(CROSSINGS_BENCHES)" >> $@
	signoff sim benches/crossings.toml $(CROSSINGS_BENCHES) --corner $* --samples 0 -j 1 \
		--out $(CROSSINGS_DIR)/$*/whole $(CROSSINGS_SCHEMATIC) >> $@ 2>&1; echo "crossings exit $$?" >> $@
	$(call crossings_figures,$(CROSSINGS_DIR)/$*/whole,$(CROSSINGS_BENCHES),$*) >> $@
	$(crossings_end) >> $@

# The mismatch samples of the sweep, and each value that signoff judged, from its spec/values.csv,
# as "crossings value ROW,WHERE,VALUE,UNIT,NETLIST".
$(CROSSINGS_DIR)/%.samples.log: build
	mkdir -p $(@D)
	rm -rf $(CROSSINGS_DIR)/$*/samples
	$(call crossings_start,$*) > $@
	echo "crossings samples $(CROSSINGS_SAMPLES)" >> $@
	echo "crossings run sweep" >> $@
	signoff sim benches/crossings.toml sweep --corner $* --samples $(CROSSINGS_SAMPLES) -j $(CROSSINGS_SAMPLE_JOBS) \
		--out $(CROSSINGS_DIR)/$*/samples $(CROSSINGS_SCHEMATIC) >> $@ 2>&1; echo "crossings exit $$?" >> $@
	if [ -f $(CROSSINGS_DIR)/$*/samples/spec/values.csv ]; then \
		sed "1d; s/^/crossings value /" $(CROSSINGS_DIR)/$*/samples/spec/values.csv; \
	fi >> $@
	$(crossings_end) >> $@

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

# datasheet: the noise split and the figures, outside CI
# DATASHEET_RUN must hold a finished `signoff run signoff/vco.toml`; the supply-pushing curves are
# read from its pushing bench (spec/pushing/CORNER/pushing.dat).
DATASHEET_RUN ?= build/signoff/vco
DATASHEET_RUN_NAME ?= signoff run signoff/vco.toml of commit $(shell git rev-parse --short HEAD)
DATASHEET_DIR := build/datasheet

.PHONY: datasheet

datasheet: build
	$(PYTHON) doc/noise_split.py $(DATASHEET_RUN) tt_1v80_27c $(DATASHEET_DIR)/noise_split
	$(PYTHON) doc/datasheet_plots.py $(DATASHEET_RUN) "$(DATASHEET_RUN_NAME)" \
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

# band plan over the grid, outside CI: the plan bench (benches/blocks/plan.sp) at the three sign-off
# corners and the 22 crossings, with the drawn blocks extracted, each point's figures into
# build/band_plan/figures/POINT.txt, then the matrix of PLAN from benches/band_plan.py. A point
# whose bench fails leaves no figures file, and the script then stops on the missing point.
# PLAN_NETLIST=schematic runs the schematics.
PLAN ?= benches/plans/chosen.toml
PLAN_POINTS := tt_1v80_27c ss_1v62_m20c ff_1v98_85c $(CROSSINGS)
PLAN_DIR := build/band_plan
PLAN_JOBS ?= 6
PLAN_NETLIST ?= extracted

.PHONY: band-plan band-plan-figures

band-plan: band-plan-figures
	$(PYTHON) benches/band_plan.py $(PLAN) $(PLAN_DIR)/figures

band-plan-figures: build
	rm -rf $(PLAN_DIR)
	mkdir -p $(PLAN_DIR)/figures
	echo $(PLAN_POINTS) | tr ' ' '\n' | xargs -P $(PLAN_JOBS) -I{} sh -c \
		'signoff sim benches/crossings.toml plan --corner {} --samples 0 -j 1 --out $(PLAN_DIR)/{} $(if $(filter schematic,$(PLAN_NETLIST)),--schematic) \
		> $(PLAN_DIR)/{}.log 2>&1 && grep -E "^[a-z_0-9]+ = " $(PLAN_DIR)/{}/spec/plan/{}/run.log > $(PLAN_DIR)/figures/{}.txt'
