VCO second band search after a power-down during which the supply fell

.include cells/vco_core.spice
.include benches/stimulus.spice
.include benches/logic_cosim.spice

* supply and pins
* The supply moves from 1.80 to 1.62 V while pd is high. The first search runs at 0.85 V control,
* so the second, at 1.0 V, must end on a lower code than the first.
vdd vdd 0 pwl(0 1.8 1600n 1.8 1800n 1.62)
vsrc vsrc 0 pwl(0 0.85 1600n 0.85 1601n 1.0)
vpd pd_src 0 pwl(0 1.8 10n 1.8 10.2n 0 1500n 0 1500.2n 1.8 1999.8n 1.8 2000n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.2n 1.8)
vovr ovr_src 0 0
vin0 in0_src 0 0
vin1 in1_src 0 0
vin2 in2_src 0 0

.control
save v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err) v(ref_clk)
tran 20p 3.49u 0 50p
set wr_singlescale
set wr_vecnames
wrdata research.dat v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err) v(ref_clk)
.endc
.end
