VCO power-down current with code 7 held and the reference running

.include cells/vco_core.spice
.include benches/stimulus.spice
.include benches/logic_cells.spice

* supply and pins
vdd vdd 0 {vdd}
* Code 7 through band_ovr puts the most DAC units on vbref, and ref_clk keeps running in power-down.
* pd is low for 70 ns, longer than the 24 to 40 ns that the wake bench needs to settle within 1%.
vsrc vsrc 0 1.2
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 80n 0 80.2n {vdd})
vrst rst_src 0 pwl(0 0 4n 0 4.2n {vdd})
vovr ovr_src 0 {vdd}
vin0 in0_src 0 {vdd}
vin1 in1_src 0 {vdd}
vin2 in2_src 0 {vdd}

* KLU, because the logic as transistor cells makes the matrix large
.option klu

.control
save v(vdd) i(vdd) v(clk_out)
tran 1n 5.1u 0 5n

* code 7 running before power-down
* This only shows that the ring ran. Edges 5 to 15 fall inside the wake, where the ring first runs
* fast (573.5 MHz at tt against 565.3 MHz settled in the model bench), and pd rises at 80 ns, before
* code 7 at 1.2 V has settled within 1% at every corner.
let half = v(vdd)[0] / 2
meas tran edge_first when v(clk_out)=$&half rise=5
meas tran edge_last when v(clk_out)=$&half rise=15
let freq_code7_mhz = 10 / (edge_last - edge_first) / 1e6
echo "freq_code7_mhz = $&freq_code7_mhz"

* The mean is taken 4 to 5 us after pd rises, once the bias nodes have stopped decaying.
meas tran idd_mean avg i(vdd) from=4.08u to=5.08u
let idd_ua = -idd_mean * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
