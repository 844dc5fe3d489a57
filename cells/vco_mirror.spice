* vco_mirror: wide-swing cascoded PMOS mirror with enable switches

.subckt vco_mirror vdd vss vbref vbp vbpc vbn en enb

* input mirror, gate on vbp below the cascode
* W=40 as the ring starver, so the copy is 1:1
xm x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* cascode, same as the ring cascode
xc vbp vbpc x vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cascode gate bias from vbref
* sink as the reference diode, about 10 uA
xbsink vbpc vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long diode, which keeps the cascode in saturation at ss only; at tt and ff it is in triode
xbdiode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band offset, one unit copy of vbref at the mirror input
* With the drawn ring the crossings need about one code more than the DAC gives at its slow
* end, so a fixed unit moves every band down by one code and the search ends inside codes 0
* to 7 at every crossing.
xoff vbp vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half copy into the vbn diode
* Half the ring NMOS starver width at the same length. The vbn diode's own flicker noise sets most
* of the noise on vbn, and a half copy halves its share in the starvers against a quarter copy,
* for about 35 uA more supply current at 135 uA.
xmq xq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45
xcq vbn vbpc xq vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* power-down switches, regular threshold
xswp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
cwbp vbp vss 40f
cwbpc vbpc vss 30f
cwbn vbn vss 20f

.ends vco_mirror
