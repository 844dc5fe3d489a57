VCO mirror, ring and buffer block bench

.param vdd=1.8
.param iin=110u
.param ton=5n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
* The switch stands in for the V-to-I series switch and gives the ideal source somewhere to go in power-down.
xinsw vbp en sink 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
iin sink 0 {iin}

* blocks under test
xmir vdd 0 vbref vbp vbpc vbn en enb vco_mirror
xring vdd 0 vbp vbpc vbn en ring vco_ring
xbuf vdd 0 ring en clk vco_buf

* divider input, two flip-flop clocks and 20 fF of wire
xff1 clk 0 0 0 vddl vddl q1 sky130_fd_sc_hd__dfxtp_1
xff2 clk 0 0 0 vddl vddl q2 sky130_fd_sc_hd__dfxtp_1
cwclk clk 0 20f

.control
set num_threads=1
save v(clk) v(vdd) i(vsup)

* frequency and current at four bias points
let currents = vector(4)
let currents[0] = 80e-6
let currents[1] = 110e-6
let currents[2] = 135e-6
let currents[3] = 160e-6
let freqs = vector(4)
let index = 0
while index < 4
  let value = currents[index]
  alterparam iin = $&value
  reset
  tran 20p 180n
  let half = v(vdd)[0] / 2
  unlet tstart tstop tfall
  meas tran tstart when v(clk)=$&half rise=1 td=60n
  meas tran tstop when v(clk)=$&half rise=31 td=60n
  let freqs[index] = 30 / (tstop - tstart)
  if index = 1
    meas tran isup avg i(vsup) from=$&tstart to=$&tstop
    meas tran tfall when v(clk)=$&half fall=1 td=$&tstart
    let supply110 = -isup - value
    let duty110 = (tfall - tstart) * freqs[index]
  end
  let index = index + 1
end

* fit 1/f = 1/f_max + b/I
let x = 1 / currents
let y = 1 / freqs
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let intercept = ym - slope * xm
let fmax = 1 / intercept
let gain110 = slope * freqs[1] * freqs[1] / (110e-6 * 110e-6)

let f80_mhz = freqs[0] / 1e6
let f110_mhz = freqs[1] / 1e6
let f135_mhz = freqs[2] / 1e6
let f160_mhz = freqs[3] / 1e6
let fmax_mhz = fmax / 1e6
let gain_mhz_per_ua = gain110 / 1e12
let supply_ua = supply110 * 1e6
let duty_pct = duty110 * 100
print f80_mhz f110_mhz f135_mhz f160_mhz fmax_mhz gain_mhz_per_ua supply_ua duty_pct
.endc

.end
