* vco_ring stand-in that never oscillates, its output and n3 stuck low and its supply current flowing
.subckt vco_ring vdd vss vbp vbpc vbn en out
rout out vss 1k
rn3 n3 vss 1k
isupply vdd vss {ring_i}

* stage 3 starvers and cascode at fixed bias points, so only the missing edges leave headroom unread
vtop top vss {vdd}
vgate_p gate_p vss {vdd - 0.8}
vgate_pc gate_pc vss {vdd - 1.0}
vgate_n gate_n vss 0.7
xps3 ps_drain gate_p top top sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpc3 pc_drain gate_pc top top sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xns3 ns_drain gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vps ps_drain vss {vdd - 0.8 + pfet_vt - ring_hr_ps}
vpc pc_drain vss {vdd - 1.0 + pfet_vt - ring_hr_pc}
vns ns_drain vss {0.7 - nfet_vt + ring_hr_ns}
.ends vco_ring
