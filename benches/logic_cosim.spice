* band-search logic co-simulated in Icarus, with kit buffers driving the band DAC

* Every bridge delay is given because the XSPICE default of 1 ns loses edges near 800 MHz.
* The two thresholds are equal so that no edge passes through an unknown state,
* which Verilog would take as a second posedge.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_band_search_cosim.vvp"])

alogic_in [clk_out ref_clk rst_n pd band_ovr band_in0 band_in1 band_in2]
+ [d_clk d_ref d_rst d_pd d_ovr d_in0 d_in1 d_in2] logic_in
alogic [d_clk d_ref d_rst d_pd d_ovr d_in0 d_in1 d_in2] [d_band0 d_band1 d_band2 d_done d_err] logic
alogic_out [d_band0 d_band1 d_band2 d_done d_err] [logic_band0 logic_band1 logic_band2 done band_err] logic_out

* output drivers
xdrive0 logic_band0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xdrive1 logic_band1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xdrive2 logic_band2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
