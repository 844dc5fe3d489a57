* band-search logic as the kit's transistor cells, for the power-down current

.include build/logic/vco_band_search_cells.spice

xlogic vdd 0 ref_clk rst_n pd clk_out band_ovr band_in0 band_in1 band_in2
+ band0 band1 band2 done band_err vco_band_search_cells
