VCO band-plan figures: ring frequency against bias current, V-to-I current and band currents
* Run through signoff sim at each point of the grid. benches/band_plan.py reads what it prints.
* The first chain runs the mirror, ring and buffer on an ideal current at the mirror input, and
* reads the ring's law against the mirror input device's current, so the mirror's own ratio is
* inside it. The second holds the mirror input node with the real
* mirror and reads the V-to-I at 0.8, 1.0 and 1.2 V control and one DAC unit at 1.0 V.

.param vdd=1.8
.param iin=100u
.param ton=2n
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

* first chain: enable with 100 ps edges
ven en 0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
venb enb 0 pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)

* vbref as the V-to-I block makes it, clamped in power-down
iref 0 vbref 10u
xref vbref vbref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefclamp vbref enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* I_in pulled out of vbp through a stand-in for the V-to-I series switch
xinsw vbp en sink 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
iin sink 0 pwl(0 0 {ton} 0 {ton+100p} {iin})

xmir vdd 0 vbref vbp vbpc vbn en enb vco_mirror
xring vdd 0 vbp vbn en ring vco_ring
xbuf vdd 0 ring en clk vco_buf

* divider input, two flip-flop clocks and 20 fF of wire
xff1 clk 0 0 0 vddl vddl q1 sky130_fd_sc_hd__dfxtp_1
xff2 clk 0 0 0 vddl vddl q2 sky130_fd_sc_hd__dfxtp_1
cwclk clk 0 20f

* second chain: V-to-I and DAC at code 1 into the real mirror, enabled throughout
vsup2 vdd2 0 {vdd}
ven2 en2 0 {vdd}
venb2 enb2 0 0
vctrl2 vctrl2 0 1.0
vcode code_drive 0 {vdd}
rb0 code_drive b0 100
rb1 0 b1 100
rb2 0 b2 100
vvimeter vbp2 vi_out 0
vdacmeter vbp2 dac_out 0
xvi2 vdd2 0 vctrl2 en2 enb2 vi_out vbref2 vco_vi
xdac2 0 vbref2 b0 b1 b2 dac_out vco_dac
xmir2 vdd2 0 vbref2 vbp2 vbpc2 vbn2 en2 enb2 vco_mirror

.control
set num_threads=1

* currents span code 0 at 0.8 V to code 7 at 1.2 V at every point of the grid
let currents = vector(10)
let currents[0] = 22e-6
let currents[1] = 35e-6
let currents[2] = 50e-6
let currents[3] = 70e-6
let currents[4] = 95e-6
let currents[5] = 125e-6
let currents[6] = 160e-6
let currents[7] = 205e-6
let currents[8] = 260e-6
let currents[9] = 330e-6
let freqs = vector(10) * 0 - 1e30
let mirror = vector(10) * 0 - 1e30
let index = 0
let count = 0
let value = 0
let half = 0

* the second chain first, while it is the only circuit that has run
save i(vvimeter) i(vdacmeter)
dc vctrl2 0.8 1.2 0.2
let vi = i(vvimeter)
let unit = i(vdacmeter)
let vi_0v8_ua = 1e6 * vi[0]
let vi_1v0_ua = 1e6 * vi[1]
let vi_1v2_ua = 1e6 * vi[2]
let unit_ua = 1e6 * unit[1]
print vi_0v8_ua vi_1v0_ua vi_1v2_ua unit_ua

* frequency at ten bias points, each started from power-down
while index < 10
  let value = currents[index]
  alterparam iin = $&value
  reset
  save v(clk) v(vdd) @m.xmir.xm.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 20p 340n
  let half = v(vdd)[0] / 2
  unlet tstart tstop imirror
  meas tran tstart when v(clk)=$&half rise=1 td=100n
  meas tran tstop when v(clk)=$&half rise=11 td=100n
  meas tran imirror avg @m.xmir.xm.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tstart to=$&tstop
  if tstop > tstart
    let freqs[index] = 10 / (tstop - tstart)
    let mirror[index] = abs(imirror)
  end
  let index = index + 1
end

* a point whose ring did not run is left out, and the rest are numbered from 1
setplot const
let index = 0
let count = 0
while index < 10
  if freqs[index] > 0
    let count = count + 1
    let value = mirror[index] * 1e6
    echo ring_i{$&count}_ua = $&value
    let value = freqs[index] / 1e6
    echo ring_f{$&count}_mhz = $&value
  end
  let index = index + 1
end
echo "plan deck end"
.endc

.end
