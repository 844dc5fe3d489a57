Band DAC bit weights against a unit copy on vbref

.include cells/vco_vi.spice
.include cells/vco_mirror.spice

* supply, control and enables
vsupply vdd 0 {vdd}
vctrlsrc ctrl_drive 0 1.0
rctrl ctrl_drive vctrl 1k
ven en_drive 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_drive en 100
venb enb_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
renb enb_drive enb 100

* codes 0, 1, 2 and 4, 200 ns each
vb0 b0_drive 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
rb0 b0_drive b0 100
vb1 b1_drive 0 pwl(0 0 400n 0 400.2n {vdd} 600n {vdd} 600.2n 0)
rb1 b1_drive b1 100
vb2 b2_drive 0 pwl(0 0 600n 0 600.2n {vdd})
rb2 b2_drive b2 100

* V-to-I with its reference, the DAC, and the mirror input that both feed
* The 0 V source only meters the DAC output into vbp.
xvi vdd 0 vctrl en enb vbp vbref vco_vi
xdac 0 vbref b0 b1 b2 dac_out vco_dac
vdacmeter vbp dac_out 0
xmirror vdd 0 vbref vbp vbpc vbn en enb vco_mirror

* unit copy on vbref, with its own switch held on
* It feeds the mirror input too, so the mirror carries one unit more than in the core.
xcopysw vbp vdd copy_sw 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcopymeter copy_sw copy_d 0
xcopy copy_d vbref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vdacmeter#branch vcopymeter#branch
tran 0.2n 800n 0 1n

* last 40 ns of each code
meas tran dac0 avg i(vdacmeter) from=160n to=200n
meas tran dac1 avg i(vdacmeter) from=360n to=400n
meas tran dac2 avg i(vdacmeter) from=560n to=600n
meas tran dac4 avg i(vdacmeter) from=760n to=800n
meas tran copy1 avg i(vcopymeter) from=360n to=400n
meas tran copy2 avg i(vcopymeter) from=560n to=600n
meas tran copy4 avg i(vcopymeter) from=760n to=800n

* bit current over weight times the copy current
let b0_ratio = (dac1 - dac0) / copy1
let b1_ratio = (dac2 - dac0) / (2 * copy2)
let b2_ratio = (dac4 - dac0) / (4 * copy4)
let unit_ua = copy1 * 1e6
let off_na = dac0 * 1e9
echo "b0_ratio = $&b0_ratio"
echo "b1_ratio = $&b1_ratio"
echo "b2_ratio = $&b2_ratio"
echo "unit_ua = $&unit_ua"
echo "off_na = $&off_na"
echo "dac_ratio deck end"
.endc

.end
