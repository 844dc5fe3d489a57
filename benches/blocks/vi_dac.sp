* vi_dac testbench, vco_vi and vco_dac into a held mirror input

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/vco_vi.spice
.include cells/vco_dac.spice
.csparam vddval={vdd}

* supply and mirror input stand-in
vsupply vdd 0 {vdd}
vmirror iout 0 {vdd-0.8}
vvimeter iout iout_vi 0
vdacmeter iout iout_dac 0

* drives through their source resistance
vctrlsrc ctrl_drive 0 1.0
rctrl ctrl_drive vctrl 1k
ven en_drive 0 dc {vdd} pulse(0 {vdd} 200n 200p 200p 1 2)
ren en_drive en 100
venb enb_drive 0 dc 0 pulse({vdd} 0 200n 200p 200p 1 2)
renb enb_drive enb 100
vb0 b0_drive 0 {vdd}
rb0 b0_drive b0 100
vb1 b1_drive 0 {vdd}
rb1 b1_drive b1 100
vb2 b2_drive 0 {vdd}
rb2 b2_drive b2 100

xvi vdd 0 vctrl en enb iout_vi vbref vco_vi
xdac 0 vbref b0 b1 b2 iout_dac vco_dac

.control
set num_threads=1
let vsup = vddval[0]

* transfer and gain
dc vctrlsrc 0.7 1.3 5m
let ivi = i(vvimeter)
let gain = deriv(ivi)
meas dc i08 find ivi at=0.8
meas dc i10 find ivi at=1.0
meas dc i12 find ivi at=1.2
meas dc g08 find gain at=0.8
meas dc g10 find gain at=1.0
meas dc g12 find gain at=1.2
meas dc gmax max gain from=0.8 to=1.2
meas dc gmin min gain from=0.8 to=1.2
echo "i_0v8_ua = $&{i08*1e6}"
echo "i_1v0_ua = $&{i10*1e6}"
echo "i_1v2_ua = $&{i12*1e6}"
echo "g_0v8_uav = $&{g08*1e6}"
echo "g_1v0_uav = $&{g10*1e6}"
echo "g_1v2_uav = $&{g12*1e6}"
echo "g_ratio = $&{gmax/gmin}"
