VCO supply pushing with the searched band held

.include cells/vco_core.spice
.include benches/stimulus.spice
.include benches/logic_cosim.spice

* supply and pins
* The search runs at the corner's supply and done rises by about 1.23 us. After done the logic
* holds the code, and vdd steps through the supply range with 5 ns edges, about 100 ns a level.
* vload stays at {vdd}. benches/vcomeas.py reads each level over its last 40 ns, which starts 55 ns
* after the level's edge; after a step the frequency of each period is within its 0.05% scatter
* in about 20 ns (tt_1v80_27c and ss_1v62_m20c). The largest local slope is taken between levels
* 90 mV apart, where 0.01% (0.04 MHz) at each end moves it by about 1 MHz/V, so the levels keep
* their 100 ns.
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
