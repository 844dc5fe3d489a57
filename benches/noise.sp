VCO phase noise estimate from the control-path noise and the tuning gain
* Run by benches/noise.py, which puts the models, the cells and the shared stimulus in front.

* supply and pins, with the band code that the search selected held
* benches/noise.py runs the search first and sets band_code. The transients start from
* power-down, so the ring starts from its defined state.
.param band_code = 3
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
rband0 band0_src band0 100
rband1 band1_src band1 100
rband2 band2_src band2 100
vband0 band0_src 0 {vdd * (band_code - 2 * floor(band_code / 2))}
vband1 band1_src 0 {vdd * (floor(band_code / 2) - 2 * floor(band_code / 4))}
vband2 band2_src 0 {vdd * floor(band_code / 4)}

* probes that sum the two branches with their weights, set in the control section
.param weight_vbp = 0
.param weight_vbn = 0
ebranch_p branches branch_mid xcore.vbp 0 {weight_vbp}
ebranch_n branch_mid 0 xcore.vbn 0 {weight_vbn}

.control

* control-path noise of both bias branches, referred to vctrl
* vbp sets the rising edges and vbn the falling ones, so each branch is referred to vctrl by its
* own small-signal gain and weighted by half. The sum is formed by two probes outside the macro,
* so the noise of the shared reference path adds with its correlation.
ac lin 1 1Meg 1Meg
let gain_vbp = real(v(xcore.vbp))
let gain_vbn = real(v(xcore.vbn))
let weight_vbp = 0.5 / gain_vbp
let weight_vbn = 0.5 / gain_vbn
echo "gain_vbp_v_per_v = $&gain_vbp"
echo "gain_vbn_v_per_v = $&gain_vbn"
alterparam weight_vbp = $&weight_vbp
alterparam weight_vbn = $&weight_vbn
reset
noise v(branches) vsrc lin 1 1Meg 1Meg 1
let vn_nv = inoise_spectrum * 1e9
echo "vn_1mhz_nv = $&vn_nv"

* each branch alone, for the design notes
noise v(xcore.vbp) vsrc lin 1 1Meg 1Meg 1
let vn_vbp_nv = inoise_spectrum * 1e9
echo "vn_vbp_1mhz_nv = $&vn_vbp_nv"
noise v(xcore.vbn) vsrc lin 1 1Meg 1Meg 1
let vn_vbn_nv = inoise_spectrum * 1e9
echo "vn_vbn_1mhz_nv = $&vn_vbn_nv"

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
let gain_mhz = (freq_high - $freq_low_kept) / 0.1 / 1e6
echo "gain_mhz_per_v = $&gain_mhz"
.endc
.end
