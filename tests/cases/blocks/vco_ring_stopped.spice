* vco_ring stand-in that never oscillates, its output and n3 stuck low and its supply current flowing
.subckt vco_ring vdd vss vbp vbn en out
rout out vss 1k
rn3 n3 vss 1k
isupply vdd vss {ring_i}

* stage 3 starvers at fixed bias points, so only the missing edges leave headroom unread
vtop top vss {vdd}
vgate_p gate_p vss {vdd - 0.8}
vgate_n gate_n vss 0.7
xps3 ps_drain gate_p top top sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xns3 ns_drain gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vps ps_drain vss {vdd - 0.8 + pfet_vt - ring_hr_ps}
vns ns_drain vss {0.7 - nfet_vt + ring_hr_ns}
.ends vco_ring
