vco_ring effective node capacitance, with its bias chain and its load
* C_eff = I / (f x vdd) is computed below with meas and let, from the ring's own supply current.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/vco_vi.spice
.include cells/vco_dac.spice
.include cells/vco_mirror.spice
.include cells/vco_ring.spice
.include cells/vco_buf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the ring and the divider load each on their own source
vsup vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vload vdd_load 0 {vdd}

* control at 1.0 V through 1 kohm
vctrl ctrl_drive 0 1.0
rctrl ctrl_drive vctrl 1k

* enables released at 2 ns with 200 ps edges
ven en_drive 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_drive en 100
venb enb_drive 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
renb enb_drive enb 100

* band code 3 held at every corner, the code the search selects at tt
vb0 b0_drive 0 {vdd}
rb0 b0_drive b0 100
vb1 b1_drive 0 {vdd}
rb1 b1_drive b1 100
vb2 b2_drive 0 0
rb2 b2_drive b2 100

* bias chain, ring and buffer
xvi vdd 0 vctrl en enb vbp vbref vco_vi
xdac 0 vbref b0 b1 b2 vbp vco_dac
xmirror vdd 0 vbref vbp vbpc vbn en enb vco_mirror
xring vdd_ring 0 vbp vbn en ring vco_ring
xbuf vdd 0 ring en clk vco_buf

* divider input, two flip-flop clock pins and 20 fF of wire
xdivider1 clk 0 0 0 vdd_load vdd_load divider_q1 sky130_fd_sc_hd__dfxtp_1
xdivider2 clk 0 0 0 vdd_load vdd_load divider_q2 sky130_fd_sc_hd__dfxtp_1
cdivider clk 0 20f

.control
set num_threads=1
save v(clk) v(vdd_ring) i(vring) @m.xmirror.xm.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20p 180n

* 20 periods once the bias has settled (the whole-circuit wake bench settles to 1% within 40 ns)
let supply = v(vdd_ring)[0]
let half = supply / 2
meas tran tstart when v(clk)=$&half rise=1 td=60n
meas tran tstop when v(clk)=$&half rise=21 td=60n
meas tran iavg avg i(vring) from=$&tstart to=$&tstop
* The bias probe names a device of the mirror schematic, so vco_mirror must stay a deck include.
meas tran ibias avg @m.xmirror.xm.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tstart to=$&tstop

let freq_mhz = 20 / (tstop - tstart) / 1e6
let iring_ua = -iavg * 1e6
let ibias_ua = abs(ibias) * 1e6
let ceff_ff = (-iavg) / (20 / (tstop - tstart) * supply) * 1e15
print freq_mhz iring_ua ibias_ua ceff_ff
echo "ring_cap deck end"
.endc

.end
