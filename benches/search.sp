VCO band search at 1.0 V control

.include cells/vco_core.spice
.include benches/stimulus.spice
.include benches/logic_cosim.spice

* supply and pins
vdd vdd 0 {vdd}
vsrc vsrc 0 1.0
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.2n {vdd})
vovr ovr_src 0 0
vin0 in0_src 0 0
vin1 in1_src 0 0
vin2 in2_src 0 0

.control
save v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err) v(ref_clk)
tran 20p 1.55u 0 50p
set wr_singlescale
set wr_vecnames
wrdata search.dat v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err) v(ref_clk)
.endc
.end
