VCO supply pushing with the searched band held

.include cells/vco_core.spice
.include benches/stimulus.spice
.include benches/logic_cosim.spice

* supply and pins
* The search runs at the corner's supply. After done the logic holds the code, and vdd steps
* through the supply range with 5 ns edges, about 100 ns a level. vload stays at {vdd}.
vdd vdd 0 pwl(0 {vdd} 1260n {vdd} 1265n 1.62 1380n 1.62 1385n 1.71 1480n 1.71 1485n 1.8
+ 1580n 1.8 1585n 1.89 1680n 1.89 1685n 1.98)
vsrc vsrc 0 1.0
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.2n {vdd})
vovr ovr_src 0 0
vin0 in0_src 0 0
vin1 in1_src 0 0
vin2 in2_src 0 0

.control
set num_threads=1
save v(vdd) v(clk_out) v(done) v(band0) v(band1) v(band2)
tran 20p 1.785u 0 50p
set wr_singlescale
set wr_vecnames
wrdata pushing.dat v(vdd) v(clk_out) v(done) v(band0) v(band1) v(band2)
.endc
.end
