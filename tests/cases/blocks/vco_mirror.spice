* vco_mirror stand-in: vbp held mirror_drop below vdd, its input current handed on as v(vbn)
* The four probed devices sit at set bias points on an island of their own, so they draw nothing
* from vdd. Every island voltage scales with en, so a mirror read in power-down shows other margins.
* With en high, xm carries pfet_kp / 2 x (40 / 0.5) x (mirror_drop - pfet_vt)^2.
.subckt vco_mirror vdd vss vbref vbp vbpc vbn en enb
vhold vdd hold {mirror_drop}
vinput hold vbp 0
hbias vbn vss vinput {mirror_ohms}
vcascode vbpc vss {mirror_vbpc}

* island bias points
brail rail vss v = v(en, vss)
bgate gate vss v = {(vdd - mirror_drop) / vdd} * v(en, vss)
bcascode_gate cascode_gate vss v = {mirror_vbpc / vdd} * v(en, vss)
bx x vss v = {mirror_vx / vdd} * v(en, vss)
bcascode_drain cascode_drain vss v = {(vdd - mirror_drop) / vdd} * v(en, vss)
bxq xq vss v = {mirror_vxq / vdd} * v(en, vss)
bhalf_drain half_drain vss v = {mirror_vcq / vdd} * v(en, vss)

* input mirror and cascode, then the half copy, sized as the cell
xm x gate rail rail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xc cascode_drain cascode_gate x rail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmq xq gate rail rail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45
xcq half_drain cascode_gate xq rail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45
.ends vco_mirror
