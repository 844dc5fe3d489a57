VCO tuning sweep in the selected band

.include cells/vco_core.spice
.include benches/stimulus.spice
.include benches/logic_cosim.spice

* supply and pins
vdd vdd 0 {vdd}
* Search at 1.0 V, 300 ns at 0.80 V so that the bias chain settles, then 50 mV steps of 55 ns.
vsrc vsrc 0 pwl(0 1 1260n 1 1261n 0.8 1560n 0.8 1561n 0.85 1615n 0.85 1616n 0.9 1670n 0.9
+ 1671n 0.95 1725n 0.95 1726n 1 1780n 1 1781n 1.05 1835n 1.05 1836n 1.1 1890n 1.1 1891n 1.15
+ 1945n 1.15 1946n 1.2)
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.2n {vdd})
vovr ovr_src 0 0
vin0 in0_src 0 0
vin1 in1_src 0 0
vin2 in2_src 0 0

.control
save v(vdd) v(clk_out) v(done) v(band0) v(band1) v(band2) v(vsrc) v(vctrl)
tran 20p 2u 0 50p
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(vdd) v(clk_out) v(done) v(band0) v(band1) v(band2) v(vsrc) v(vctrl)
.endc
.end
