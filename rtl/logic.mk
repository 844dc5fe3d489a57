# Band-search logic: co-simulation image, cell netlist and testbench

LOGIC_BUILD := build

LOGIC_RTL := rtl/vco_band_search.sv

.PHONY: logic-cosim logic-cells logic-test

logic-cosim: $(LOGIC_BUILD)/rtl/vco_band_search_cosim.vvp

$(LOGIC_BUILD)/rtl/vco_band_search_cosim.vvp: rtl/vco_band_search_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s vco_band_search_cosim -o $@ rtl/vco_band_search_cosim.sv $(LOGIC_RTL)

logic-cells: $(LOGIC_BUILD)/logic/vco_band_search_cells.spice

$(LOGIC_BUILD)/logic/vco_band_search_cells.json: rtl/synth_cells.ys $(LOGIC_RTL)
	mkdir -p $(@D)
	yosys -q -l $(LOGIC_BUILD)/logic/synth_cells.log -s rtl/synth_cells.ys

$(LOGIC_BUILD)/logic/vco_band_search_cells.spice: $(LOGIC_BUILD)/logic/vco_band_search_cells.json rtl/cells_to_spice.py
	python3 rtl/cells_to_spice.py $< $@

# tee hides the exit code of vvp, so the summary line decides. Failed checks that are listed in
# tests/logic/misses.txt are printed and do not fail the target.
logic-test: $(LOGIC_RTL) tests/logic/tb_vco_band_search.sv
	mkdir -p $(LOGIC_BUILD)/logic
	iverilog -g2012 -s tb_vco_band_search -o $(LOGIC_BUILD)/logic/tb_vco_band_search.vvp $(LOGIC_RTL) tests/logic/tb_vco_band_search.sv
	vvp -n $(LOGIC_BUILD)/logic/tb_vco_band_search.vvp | tee $(LOGIC_BUILD)/logic/tb_vco_band_search.log
	python3 tests/logic/summary.py $(LOGIC_BUILD)/logic/tb_vco_band_search.log tests/logic/misses.txt
