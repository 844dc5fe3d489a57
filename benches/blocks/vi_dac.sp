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
let vsup = vddval

* transfer and gain, 5 mV steps from 0.7 V so index 20 is 0.8 V
* An index past the end of a vector reads its last point, so a sweep that stopped early prints
* nothing: all 121 points must be there.
let points = 0
dc vctrlsrc 0.7 1.3 5m
let points = length(i(vvimeter))
if points = 121
  let ivi = i(vvimeter)
  let gain = deriv(ivi)
  let i08 = ivi[20]*1e6
  let i10 = ivi[60]*1e6
  let i12 = ivi[100]*1e6
  let g08 = gain[20]*1e6
  let g10 = gain[60]*1e6
  let g12 = gain[100]*1e6
  let gratio = vecmax(gain[20,100])/vecmin(gain[20,100])
  echo "i_0v8_ua = $&i08"
  echo "i_1v0_ua = $&i10"
  echo "i_1v2_ua = $&i12"
  echo "g_0v8_uav = $&g08"
  echo "g_1v0_uav = $&g10"
  echo "g_1v2_uav = $&g12"
  echo "g_ratio = $&gratio"
end

* Every op below runs after destroy all, and its figures are printed only when its own plot holds
* v(iout), so a failed op prints no figure at all, where it printed empty or NaN ones before.

* bias at 1.0 V control
alter vctrlsrc dc = 1.0
destroy all
let solved = 0
op
let solved = length(v(iout))
if solved > 0
  let iref = @m.xvi.xdiode.msky130_fd_pr__nfet_01v8[id]*1e6
  let isink = @m.xvi.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
  let vbias = v(vbref)*1e3
  let vsrc = v(xvi.src)*1e3
  echo "i_ref_ua = $&iref"
  echo "i_sink_ua = $&isink"
  echo "vbref_mv = $&vbias"
  echo "vsrc_mv = $&vsrc"
end

* band DAC codes at 1.0 V control
foreach code 0 1 2 3 4 5 6 7
  destroy all
  let c = $code
  let v0 = (c - 2*floor(c/2))*vsup
  let v1 = (floor(c/2) - 2*floor(c/4))*vsup
  let v2 = floor(c/4)*vsup
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  let solved = 0
  op
  let solved = length(v(iout))
  if solved > 0
    let idac = i(vdacmeter)*1e6
    echo "dac_ua_code$code = $&idac"
  end
end
* the unit from code 7, the last op of the loop
if solved > 0
  let unit = idac/7
  echo "dac_unit_ua = $&unit"
end

* headroom at 1.2 V control, code 7, mirror input at 0.75 V
* A device probe still reads after a failed op, so the margins are printed only when this op's own
* plot holds v(iout), the earlier plots having been dropped. A device that can't be probed keeps its
* -1e30, which holds back the least margin of its group.
alter vctrlsrc dc = 1.2
alter vmirror dc = 0.75
destroy all
let solved = 0
op
let solved = length(v(iout))
let hin = -1e30*unitvec(8)
let hin[0] = (@m.xvi.xin1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hin[1] = (@m.xvi.xin2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hin[2] = (@m.xvi.xin3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin3.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hin[3] = (@m.xvi.xin4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin4.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hin[4] = (@m.xvi.xin5.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin5.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hin[5] = (@m.xvi.xin6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin6.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hin[6] = (@m.xvi.xin7.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin7.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hin[7] = (@m.xvi.xin8.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xin8.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let hsink = (@m.xvi.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xsink.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let hdac = -1e30*unitvec(7)
let hdac[0] = (@m.xdac.xu0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let hdac[1] = (@m.xdac.xu1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let hdac[2] = (@m.xdac.xu2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let hdac[3] = (@m.xdac.xu3.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let hdac[4] = (@m.xdac.xu4.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let hdac[5] = (@m.xdac.xu5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu5.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let hdac[6] = (@m.xdac.xu6.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu6.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if solved > 0
  if vecmin(hin) > -1e29
    let hin_min = vecmin(hin)
    echo "headroom_input_mv = $&hin_min"
  end
  echo "headroom_sink_mv = $&hsink"
  if vecmin(hdac) > -1e29
    let hdac_min = vecmin(hdac)
    echo "headroom_dac_mv = $&hdac_min"
  end
end

* power-down, code 7, mirror input pulled to the supply
* The leakage is summed over vsupply and vmirror because both stand for vdd in the core.
alter ven dc = 0
alter venb dc = $&vsup
alter vmirror dc = $&vsup
destroy all
let solved = 0
op
let solved = length(v(iout))
if solved > 0
  let ipd = -(i(vsupply) + i(vmirror))*1e6
  let vclamp = v(vbref)*1e3
  echo "pd_current_ua = $&ipd"
  echo "pd_vbref_mv = $&vclamp"
end

* wake from full power-down, en rises at 200 ns
alter vctrlsrc dc = 1.0
let vhold = vsup - 0.8
alter vmirror dc = $&vhold
save vbref vmirror#branch
tran 50p 600n 0 50p
let last = length(time) - 1
let vfinal = v(vbref)[last]
let ifinal = i(vmirror)[last]
let vlate = abs(v(vbref)/vfinal - 1) gt 0.01
let ilate = abs(i(vmirror)/ifinal - 1) gt 0.01
* A node already within 1% before en rises has no wake, as in a block that ignores en, and its
* figure is left unprinted.
let before = time lt 200e-9
if vecmax(vlate*before) > 0
  let twv = (vecmax(time*vlate) - 200e-9)*1e9
  echo "wake_vbref_ns = $&twv"
end
if vecmax(ilate*before) > 0
  let twi = (vecmax(time*ilate) - 200e-9)*1e9
  echo "wake_iout_ns = $&twi"
end
echo "vi_dac deck end"
.endc

.end
