vi_gain testbench, vco_vi into vco_mirror with vco_dac on vbref at code 3

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/vco_vi.spice
.include cells/vco_mirror.spice
.include cells/vco_dac.spice
.csparam vddval={vdd}

* supply, and the ground return of vco_vi alone
* G is read from the return current, which is iout plus the reference current. The reference
* does not depend on vctrl, so it drops out of dI/dvctrl.
vsupply vdd 0 {vdd}
vreturn vss_vi 0 0

* drives through their source resistance, enable edges at 10 ns
vctrlsrc ctrl_drive 0 1.0
rctrl ctrl_drive vctrl 1k
ven en_drive 0 dc {vdd} pulse(0 {vdd} 10n 200p 200p 1 2)
ren en_drive en 100
venb enb_drive 0 dc 0 pulse({vdd} 0 10n 200p 200p 1 2)
renb enb_drive enb 100
vb0 b0_drive 0 {vdd}
rb0 b0_drive b0 100
vb1 b1_drive 0 {vdd}
rb1 b1_drive b1 100
vb2 b2_drive 0 0
rb2 b2_drive b2 100

* block and its neighbours
xvi vdd vss_vi vctrl en enb vbp vbref vco_vi
xmirror vdd 0 vbref vbp vbpc vbn en enb vco_mirror
xdac 0 vbref b0 b1 b2 vbp vco_dac

.control
set num_threads=1

* transconductance at 1.0 V, central difference over 10 mV each side
* An index past the end of a vector reads its last point, so a sweep that stopped early prints
* nothing: all five points must be there.
let points = 0
dc vctrlsrc 0.98 1.02 0.01
let points = length(i(vreturn))
if points = 5
  let ivi = i(vreturn)
  let g = (ivi[3] - ivi[1]) / 0.02 * 1e6
  let vref = v(vbref)[2] * 1e3
  let vmirror = v(vbp)[2] * 1e3
  echo "g_uav = $&g"
  echo "vbref_mv = $&vref"
  echo "vbp_mv = $&vmirror"
end

* wake after the enable edges, to 1% of the final return current
* A block that ignores en is already within 1% before the edges and has no wake, so the figure is
* printed only when the current before the edges was off its final value.
save vreturn#branch
tran 50p 200n 0 50p
let last = length(time) - 1
let ifinal = i(vreturn)[last]
let late = abs(i(vreturn) / ifinal - 1) gt 0.01
let before = time lt 10e-9
if vecmax(late * before) > 0
  let wake = (vecmax(time * late) - 10e-9) * 1e9
  echo "wake_ns = $&wake"
end
echo "vi_gain deck end"
.endc

.end
