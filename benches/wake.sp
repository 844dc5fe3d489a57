VCO wake from power-down with the searched band held

.include cells/vco_core.spice
.include benches/stimulus.spice
.include benches/logic_cosim.spice

* supply and pins
vdd vdd 0 {vdd}
* The code found by the search is latched on done and applied through band_ovr for the second enable.
vsrc vsrc 0 1.0
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 1500n 0 1500.2n {vdd} 3500n {vdd} 3500.2n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.2n {vdd})
vovr ovr_src 0 pwl(0 0 1400n 0 1400.2n {vdd})

* bench latch of the searched code
alatch0 d_band0 d_done d_low d_low latch0 latchb0 latch
alatch1 d_band1 d_done d_low d_low latch1 latchb1 latch
alatch2 d_band2 d_done d_low d_low latch2 latchb2 latch
alow d_low low
alatch_out [latch0 latch1 latch2] [in0_src in1_src in2_src] logic_out
.model latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model low d_pulldown(load=1f)

* The bias nodes inside the core are written too, so that the order in which vbref, vbpc, vbp and
* vbn settle can be read (doc/design_notes.rst, Bias nodes at wake). No row bounds them: vbp does
* fall far below its settled level while vbpc is still high.
.control
save v(vdd) v(clk_out) v(pd) v(band0) v(band1) v(band2) v(xcore.vbref) v(xcore.vbp) v(xcore.vbpc) v(xcore.vbn)
tran 20p 4.15u 0 50p
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vdd) v(clk_out) v(pd) v(band0) v(band1) v(band2) v(xcore.vbref) v(xcore.vbp) v(xcore.vbpc) v(xcore.vbn)
.endc
.end
