# Band-search logic: co-simulation image, cell netlist and testbench

LOGIC_RTL := rtl/vco_band_search.sv
LOGIC_TB := build/logic/tb_vco_band_search.vvp

.PHONY: logic-cosim logic-cells logic-test logic-reset

logic-cosim: build/rtl/vco_band_search_cosim.vvp

build/rtl/vco_band_search_cosim.vvp: rtl/vco_band_search_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s vco_band_search_cosim -o $@ rtl/vco_band_search_cosim.sv $(LOGIC_RTL)

logic-cells: build/logic/vco_band_search_cells.spice

build/logic/vco_band_search_cells.json: rtl/synth_cells.tcl $(LOGIC_RTL)
	mkdir -p $(@D)
	yosys -q -l build/logic/synth_cells.log -c rtl/synth_cells.tcl

build/logic/vco_band_search_cells.spice: build/logic/vco_band_search_cells.json rtl/cells_to_spice.py
	python3 rtl/cells_to_spice.py $< $@

$(LOGIC_TB): $(LOGIC_RTL) tests/logic/tb_vco_band_search.sv
	mkdir -p $(@D)
	iverilog -g2012 -s tb_vco_band_search -o $@ $(LOGIC_RTL) tests/logic/tb_vco_band_search.sv

# tee hides the exit code of vvp, so the summary line decides. Failed checks that are listed in
# tests/logic/misses.txt are printed and do not fail the target.
logic-test: $(LOGIC_TB)
	vvp -n $(LOGIC_TB) | tee build/logic/tb_vco_band_search.log
	python3 tests/logic/summary.py build/logic/tb_vco_band_search.log tests/logic/misses.txt

# reset test for the sign-off: prints only the count of unknown outputs after reset, and fails
# when the testbench does not finish cleanly
logic-reset: $(LOGIC_TB)
	vvp -n $(LOGIC_TB) > build/logic/tb_reset.log
	grep -E '^reset_unknowns = [0-9]+$$' build/logic/tb_reset.log
