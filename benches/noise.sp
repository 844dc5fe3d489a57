VCO phase noise estimate from the control-path noise and the tuning gain

.include cells/vco_core.spice
.include benches/stimulus.spice

* supply and pins, band 3 held
* Code 3 is the code that the search selects at all three corners.
* The transients start from power-down, so the ring starts from its defined state.
.param vcontrol = 1.0
.param pd_hold = 0
vdd vdd 0 {vdd}
vsrc vsrc 0 dc {vcontrol} ac 1
vpd pd_src 0 pwl(0 {pd_hold * vdd} 5n {pd_hold * vdd} 5.2n 0)
vrst rst_src 0 0
vovr ovr_src 0 0
vin0 in0_src 0 0
vin1 in1_src 0 0
vin2 in2_src 0 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
rband2 band2 0 1k

.control

* control-path noise at the mirror input, referred to vctrl
* ngspice cannot analyse noise around an oscillation, so this is the small-signal noise of the
* bias path at its operating point, which is the estimate the phase-noise row asks for.
noise v(xcore.vbp) vsrc dec 10 100k 10Meg
setplot noise1
let noise_frequency = frequency[10]
let vn = inoise_spectrum[10]
let vn_nv = vn * 1e9
echo "noise_frequency_hz = $&noise_frequency"
echo "vn_1mhz_nv = $&vn_nv"
set vn_kept = "$&vn"

* gain from two short runs at 0.95 and 1.05 V
* Each transient is a plot of its own, so results pass between them as shell variables.
alterparam pd_hold = 1
alterparam vcontrol = 0.95
reset
tran 20p 400n 0 50p
let half = v(vdd)[0] / 2
meas tran low_first when v(clk_out)=$&half rise=40
meas tran low_last when v(clk_out)=$&half rise=100
let freq_low = 60 / (low_last - low_first)
set freq_low_kept = "$&freq_low"

alterparam vcontrol = 1.05
reset
tran 20p 400n 0 50p
let half = v(vdd)[0] / 2
meas tran high_first when v(clk_out)=$&half rise=40
meas tran high_last when v(clk_out)=$&half rise=100
let freq_high = 60 / (high_last - high_first)
let gain = (freq_high - $freq_low_kept) / 0.1
let pn = 10 * log10(gain^2 * $vn_kept^2 / (2 * 1e12))
let gain_mhz = gain / 1e6
echo "gain_mhz_per_v = $&gain_mhz"
echo "pn_1mhz_dbc = $&pn"
.endc
.end
