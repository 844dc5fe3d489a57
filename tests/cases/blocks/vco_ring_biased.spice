* vco_ring stand-in run by its bias current, 1/f = 1/ring_fmax + ring_b / I with I = v(vbn) / mirror_ohms
* After en the frequency starts ring_excess high and settles with ring_tau. The phase, in cycles,
* is integrated on a 1 F capacitor. out rises at phase k + 0.3 and falls at k + 0.7, n3 rises at
* k + 0.1 and falls at k + 0.6, and the supply current is ring_ceff x vdd x f with a 50% ripple.
.subckt vco_ring vdd vss vbp vbn en out
eenable enable_drive vss en vss 1
renable enable_drive enable_rc 1k
cenable enable_rc vss {ring_tau / 1k}

bfreq freq vss v = v(vbn, vss) / {mirror_ohms} / (v(vbn, vss) / {mirror_ohms} / {ring_fmax} + {ring_b})
+ * v(en, vss) / {vdd} * (1 + {ring_excess} * (1 - v(enable_rc, vss) / {vdd}))
bintegrate vss phase i = v(freq, vss)
cphase phase vss 1
rphase phase vss 1e15

bout out vss v = {vdd} * (0.5 + 0.5 * tanh(3 * (sin(2 * pi * (v(phase, vss) - 0.25)) - sin(pi / 10))))
bn3 n3 vss v = {vdd} * (0.5 + 0.5 * tanh(3 * sin(2 * pi * (v(phase, vss) - 0.1))))
bsupply vdd vss i = {ring_ceff} * {vdd} * v(freq, vss) * (1 + 0.5 * sin(2 * pi * v(phase, vss)))

* stage 3 starvers: V_DS - V_DSAT is ring_hr_* + ring_hr_swing at the rising mid-edge of n3 and
* ring_hr_* - ring_hr_swing at its falling one
vtop top vss {vdd}
vgate_p gate_p vss {vdd - 0.8}
vgate_n gate_n vss 0.7
xps3 ps_drain gate_p top top sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xns3 ns_drain gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
bps ps_drain vss v = {vdd - 0.8 + pfet_vt} - {ring_hr_ps} - {ring_hr_swing} * cos(2 * pi * (v(phase, vss) - 0.1))
bns ns_drain vss v = {0.7 - nfet_vt} + {ring_hr_ns} + {ring_hr_swing} * cos(2 * pi * (v(phase, vss) - 0.1))
.ends vco_ring
