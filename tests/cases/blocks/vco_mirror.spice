* vco_mirror stand-in: vbp held mirror_drop below vdd, its input current handed on as v(vbn)
* The input device xm and the cascode xc sit at set bias points on their own rail, so they
* draw nothing from vdd. xm carries pfet_kp / 2 x 80 x (mirror_drop - pfet_vt)^2.
.subckt vco_mirror vdd vss vbref vbp vbpc vbn en enb
vhold vdd hold {mirror_drop}
vinput hold vbp 0
hbias vbn vss vinput {mirror_ohms}

vrail rail vss {vdd}
xm x vbp rail rail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
vx x vss {mirror_vx}
xc cascode_drain vbpc x rail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vcascode_drain cascode_drain vss {vdd - mirror_drop}
vcascode vbpc vss {mirror_vbpc}
.ends vco_mirror
