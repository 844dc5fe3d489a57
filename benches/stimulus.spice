* shared stimulus, pins and loads of the VCO benches

* divider supply
* The divider load has its own supply, so vdd carries only the macro's current. Each deck
* has its own vdd source.
vload vddload 0 {vdd}

* reference clock, 50 MHz with 200 ps edges
vref ref_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rref ref_src ref_clk 50

* source resistance of the pins
rctrl vsrc vctrl 1k
rpd pd_src pd 100
rrst rst_src rst_n 100
rovr ovr_src band_ovr 100
rin0 in0_src band_in0 100
rin1 in1_src band_in1 100
rin2 in2_src band_in2 100

* macro
xcore vdd 0 vctrl pd band0 band1 band2 clk_out vco_core

* divider input, two flip-flop clock pins and its wire
xdivider1 clk_out 0 0 0 vddload vddload divider_q1 sky130_fd_sc_hd__dfxtp_1
xdivider2 clk_out 0 0 0 vddload vddload divider_q2 sky130_fd_sc_hd__dfxtp_1
cdivider clk_out 0 20f
