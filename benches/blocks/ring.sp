VCO mirror, ring and buffer block bench
* Run it through signoff sim. Its HSPICE compatibility mode gives an nf=8 device the current of
* eight fingers, while plain ngspice gives it about 14% more.
* The first chain runs on an ideal bias current for the ring's law and wake. The second takes its
* current from the V-to-I converter and the DAC at code 7 and 1.2 V control, the largest current in
* use at the corner, for the headroom figures.

.param vdd=1.8
.param iin=110u
.param ton=5n
.param ton2=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/vco_vi.spice
.include cells/vco_dac.spice
.include cells/vco_mirror.spice
.include cells/vco_ring.spice
.include cells/vco_buf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the divider load on its own rail
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* enable with 100 ps edges
ven en 0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
venb enb 0 pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)

* vbref as the V-to-I block makes it, clamped in power-down
iref 0 vbref 10u
xref vbref vbref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefclamp vbref enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* I_in pulled out of vbp
* The switch stands in for the V-to-I series switch and keeps the ideal source off the enable switches.
xinsw vbp en sink 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
iin sink 0 pwl(0 0 {ton} 0 {ton+100p} {iin})

* blocks under test
xmir vdd 0 vbref vbp vbpc vbn en enb vco_mirror
xring vdd 0 vbp vbn en ring vco_ring
xbuf vdd 0 ring en clk vco_buf

* divider input, two flip-flop clocks and 20 fF of wire
xff1 clk 0 0 0 vddl vddl q1 sky130_fd_sc_hd__dfxtp_1
xff2 clk 0 0 0 vddl vddl q2 sky130_fd_sc_hd__dfxtp_1
cwclk clk 0 20f

* second chain, held in power-down until ton2
vsup2 vdd2 0 {vdd}
ven2 en2_drive 0 pwl(0 0 {ton2} 0 {ton2+200p} {vdd})
ren2 en2_drive en2 100
venb2 enb2_drive 0 pwl(0 {vdd} {ton2} {vdd} {ton2+200p} 0)
renb2 enb2_drive enb2 100
vctrl2 ctrl2_drive 0 1.2
rctrl2 ctrl2_drive vctrl2 1k
vcode code_drive 0 {vdd}
rb0 code_drive b0 100
rb1 code_drive b1 100
rb2 code_drive b2 100
vinput vbp2 input2 0
xvi2 vdd2 0 vctrl2 en2 enb2 input2 vbref2 vco_vi
xdac2 0 vbref2 b0 b1 b2 input2 vco_dac
xmir2 vdd2 0 vbref2 vbp2 vbpc2 vbn2 en2 enb2 vco_mirror
xring2 vdd2 0 vbp2 vbn2 en2 ring2 vco_ring
xbuf2 vdd2 0 ring2 en2 clk2 vco_buf
xff3 clk2 0 0 0 vddl vddl q3 sky130_fd_sc_hd__dfxtp_1
xff4 clk2 0 0 0 vddl vddl q4 sky130_fd_sc_hd__dfxtp_1
cwclk2 clk2 0 20f

.control
set num_threads=1

* results live in the const plot, which every tran leaves alone
let currents = vector(4)
let currents[0] = 80e-6
let currents[1] = 110e-6
let currents[2] = 135e-6
let currents[3] = 160e-6
let freqs = vector(4)
let supply110 = 0
let duty110 = 0
* edge times, headroom and code 7 start at -1e30, so that a figure whose measurement failed is
* left unprinted rather than printed from the fill
let edges = vector(71) * 0 - 1e30
let readings = vector(22) * 0 - 1e30
let headroom = vector(10) * 0 - 1e30
let code7 = vector(2) * 0 - 1e30
let leak = 0
let index = 0
let count = 0
let value = 0
let half = 0

* frequency at four bias points, started from power-down
let index = 0
while index < 4
  let value = currents[index]
  alterparam iin = $&value
  reset
  * reset drops the save list, so it is given again for every run
  save v(clk) v(vdd) i(vsup)
  tran 20p 230n
  let half = v(vdd)[0] / 2
  unlet tstart tstop
  meas tran tstart when v(clk)=$&half rise=1 td=60n
  meas tran tstop when v(clk)=$&half rise=31 td=60n
  let freqs[index] = 30 / (tstop - tstart)
  if index = 1
    unlet isup tfall
    meas tran isup avg i(vsup) from=$&tstart to=$&tstop
    meas tran tfall when v(clk)=$&half fall=1 td=$&tstart
    let supply110 = -isup - value
    let duty110 = (tfall - tstart) * freqs[index]
  end
  let index = index + 1
end

* wake at 110 uA after 2 us of power-down
alterparam iin = 110e-6
alterparam ton = 2e-6
reset
save v(clk) v(vdd) i(vsup)
tran 50p 2.35u
let half = v(vdd)[0] / 2
unlet ileak
meas tran ileak avg i(vsup) from=1.5u to=1.99u
let leak = -ileak
let index = 0
while index < 71
  let count = index + 1
  unlet tedge
  meas tran tedge when v(clk)=$&half rise=$&count td=2u
  let edges[index] = tedge
  let index = index + 1
end

* headroom at code 7 and 1.2 V control, second chain only
* The ring PMOS starver is read at the mid-edge of a rising n3 and the NMOS starver at a falling
* one, each while it conducts. The mirror, V-to-I and DAC devices sit at their DC point and are
* read at the same rising edge.
alterparam ton = 1
alterparam ton2 = 5e-9
reset
save v(clk2) v(vdd2) i(vinput) v(xring2.n3)
* mirror
save @m.xmir2.xm.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir2.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir2.xc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir2.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir2.xmq.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir2.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir2.xcq.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir2.xcq.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* ring starvers
save @m.xring2.xps3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xring2.xps3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xring2.xns3.msky130_fd_pr__nfet_01v8[vds] @m.xring2.xns3.msky130_fd_pr__nfet_01v8[vdsat]
* V-to-I input fingers
save @m.xvi2.xin1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xvi2.xin2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xvi2.xin3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xvi2.xin4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xvi2.xin5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xvi2.xin6.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xvi2.xin7.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xvi2.xin8.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi2.xin8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* V-to-I standing sink
save @m.xvi2.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xvi2.xsink.msky130_fd_pr__nfet_01v8[vdsat]
* DAC units
save @m.xdac2.xu0.msky130_fd_pr__nfet_01v8[vds] @m.xdac2.xu0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac2.xu1.msky130_fd_pr__nfet_01v8[vds] @m.xdac2.xu1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac2.xu2.msky130_fd_pr__nfet_01v8[vds] @m.xdac2.xu2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac2.xu3.msky130_fd_pr__nfet_01v8[vds] @m.xdac2.xu3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac2.xu4.msky130_fd_pr__nfet_01v8[vds] @m.xdac2.xu4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac2.xu5.msky130_fd_pr__nfet_01v8[vds] @m.xdac2.xu5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac2.xu6.msky130_fd_pr__nfet_01v8[vds] @m.xdac2.xu6.msky130_fd_pr__nfet_01v8[vdsat]
tran 20p 230n
let half = v(vdd2)[0] / 2

* V_DS - V_DSAT of every probed device
* mirror
let margin0 = abs(@m.xmir2.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xmir2.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin1 = abs(@m.xmir2.xc.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xmir2.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin2 = abs(@m.xmir2.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xmir2.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin3 = abs(@m.xmir2.xcq.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xmir2.xcq.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* ring starvers
let margin4 = abs(@m.xring2.xps3.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xring2.xps3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin5 = abs(@m.xring2.xns3.msky130_fd_pr__nfet_01v8[vds]) - @m.xring2.xns3.msky130_fd_pr__nfet_01v8[vdsat]
* V-to-I input fingers
let margin6 = abs(@m.xvi2.xin1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin7 = abs(@m.xvi2.xin2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin8 = abs(@m.xvi2.xin3.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin9 = abs(@m.xvi2.xin4.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin10 = abs(@m.xvi2.xin5.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin11 = abs(@m.xvi2.xin6.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin12 = abs(@m.xvi2.xin7.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin13 = abs(@m.xvi2.xin8.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xvi2.xin8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* V-to-I standing sink
let margin14 = abs(@m.xvi2.xsink.msky130_fd_pr__nfet_01v8[vds]) - @m.xvi2.xsink.msky130_fd_pr__nfet_01v8[vdsat]
* DAC units
let margin15 = abs(@m.xdac2.xu0.msky130_fd_pr__nfet_01v8[vds]) - @m.xdac2.xu0.msky130_fd_pr__nfet_01v8[vdsat]
let margin16 = abs(@m.xdac2.xu1.msky130_fd_pr__nfet_01v8[vds]) - @m.xdac2.xu1.msky130_fd_pr__nfet_01v8[vdsat]
let margin17 = abs(@m.xdac2.xu2.msky130_fd_pr__nfet_01v8[vds]) - @m.xdac2.xu2.msky130_fd_pr__nfet_01v8[vdsat]
let margin18 = abs(@m.xdac2.xu3.msky130_fd_pr__nfet_01v8[vds]) - @m.xdac2.xu3.msky130_fd_pr__nfet_01v8[vdsat]
let margin19 = abs(@m.xdac2.xu4.msky130_fd_pr__nfet_01v8[vds]) - @m.xdac2.xu4.msky130_fd_pr__nfet_01v8[vdsat]
let margin20 = abs(@m.xdac2.xu5.msky130_fd_pr__nfet_01v8[vds]) - @m.xdac2.xu5.msky130_fd_pr__nfet_01v8[vdsat]
let margin21 = abs(@m.xdac2.xu6.msky130_fd_pr__nfet_01v8[vds]) - @m.xdac2.xu6.msky130_fd_pr__nfet_01v8[vdsat]

* edges from 150 ns, where the whole circuit's wake row has the bias within 1%
unlet tstart tstop trise tfall3 iinput
meas tran tstart when v(clk2)=$&half rise=1 td=150n
meas tran tstop when v(clk2)=$&half rise=21 td=150n
meas tran iinput avg i(vinput) from=$&tstart to=$&tstop
meas tran trise when v(xring2.n3)=$&half rise=10 td=150n
meas tran tfall3 when v(xring2.n3)=$&half fall=10 td=150n
let code7[0] = 20 / (tstop - tstart)
let code7[1] = iinput

* one reading per device, the NMOS starver at the falling edge
let index = 0
while index < 22
  unlet hr
  if index = 5
    meas tran hr find margin$&index at=$&tfall3
  else
    meas tran hr find margin$&index at=$&trise
  end
  let readings[index] = hr
  let index = index + 1
end

* figures, the fingers and units as the least of their group
let index = 0
while index < 6
  let headroom[index] = readings[index]
  let index = index + 1
end
if vecmin(readings[6,13]) > -1e29
  let headroom[6] = vecmin(readings[6,13])
end
let headroom[7] = readings[14]
if vecmin(readings[15,21]) > -1e29
  let headroom[8] = vecmin(readings[15,21])
end
if vecmin(headroom[0,8]) > -1e29
  let headroom[9] = vecmin(headroom[0,8])
end
setplot const

* wake time, last period more than 1% from the settled one
let wake = -1e30
if vecmin(edges) > -1e29
  let periods = vector(70)
  let index = 0
  while index < 70
    let periods[index] = edges[index + 1] - edges[index]
    let index = index + 1
  end
  let settled = mean(periods[50,69])
  let wake = 0
  let index = 0
  while index < 70
    if abs(periods[index] / settled - 1) > 0.01
      let wake = edges[index + 1] - 2e-6
    end
    let index = index + 1
  end
end

* fit 1/f = 1/f_max + b/I
let x = 1 / currents
let y = 1 / freqs
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let intercept = ym - slope * xm

* spread of the local gain over the three steps
let steps = vector(3)
let steps[0] = (freqs[1] - freqs[0]) / (currents[1] - currents[0])
let steps[1] = (freqs[2] - freqs[1]) / (currents[2] - currents[1])
let steps[2] = (freqs[3] - freqs[2]) / (currents[3] - currents[2])
let ring_gain_ratio = vecmax(steps) / vecmin(steps)

let f80_mhz = freqs[0] / 1e6
let f110_mhz = freqs[1] / 1e6
let f135_mhz = freqs[2] / 1e6
let f160_mhz = freqs[3] / 1e6
let fmax_mhz = 1e-6 / intercept
let gain110_mhz_per_ua = slope * freqs[1] * freqs[1] / (110e-6 * 110e-6) / 1e12
let supply110_ua = supply110 * 1e6
let duty_pct = duty110 * 100
let wake_ns = wake * 1e9
let pd_leak_ua = leak * 1e6
let f_code7_mhz = code7[0] / 1e6
let i_code7_ua = code7[1] * 1e6
let hr_mirror_mv = 1e3 * headroom[0]
let hr_cascode_mv = 1e3 * headroom[1]
let hr_qmirror_mv = 1e3 * headroom[2]
let hr_qcascode_mv = 1e3 * headroom[3]
let hr_pstarver_mv = 1e3 * headroom[4]
let hr_nstarver_mv = 1e3 * headroom[5]
let hr_input_mv = 1e3 * headroom[6]
let hr_sink_mv = 1e3 * headroom[7]
let hr_dac_mv = 1e3 * headroom[8]
let hr_min_mv = 1e3 * headroom[9]
print f80_mhz f110_mhz f135_mhz f160_mhz fmax_mhz gain110_mhz_per_ua ring_gain_ratio supply110_ua duty_pct
print pd_leak_ua
if wake > -1e29
  print wake_ns
end
if vecmin(code7) > -1e29
  print f_code7_mhz i_code7_ua
end
if headroom[0] > -1e29
  print hr_mirror_mv
end
if headroom[1] > -1e29
  print hr_cascode_mv
end
if headroom[2] > -1e29
  print hr_qmirror_mv
end
if headroom[3] > -1e29
  print hr_qcascode_mv
end
if headroom[4] > -1e29
  print hr_pstarver_mv
end
if headroom[5] > -1e29
  print hr_nstarver_mv
end
if headroom[6] > -1e29
  print hr_input_mv
end
if headroom[7] > -1e29
  print hr_sink_mv
end
if headroom[8] > -1e29
  print hr_dac_mv
end
if headroom[9] > -1e29
  print hr_min_mv
end
echo "ring deck end"
.endc

.end
