* vco_mirror: wide-swing cascoded PMOS mirror with enable switches

.subckt vco_mirror vdd vss vbref vbp vbpc vbn en enb

* input mirror, gate on vbp below the cascode
* W=40 as the ring starver, so the copy is 1:1, with no band offset. With the drawn ring the
* searched band keeps 28.7 MHz or more to 360 and 440 MHz at every point of the grid (make
* crossings, extracted core, doc/crossings.rst); the band-plan script (doc/band_plan.rst) still
* finds a band at the top of the landing window 4.2 MHz short of 15 MHz at ss_1v62_85c.
xm x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* cascode wider than the mirror device, so its V_DSAT is small
xc vbp vbpc x vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* cascode gate bias from vbref
* sink as the reference diode, 8.4 to 9.5 uA at the points of 1.62 V (vi_dac bench, make crossings)
xbsink vbpc vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* An lvt diode at the cascode's length follows the cascode's threshold. Hot, a pfet_01v8_lvt
* mirror device has less V_SG than its own V_DSAT and the cascode's together, so no bias gives
* both 50 mV there; this size splits the shortfall between the two.
xbdiode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half copy into the vbn diode
* Half the input current, and the ring NMOS starver is twice the vbn diode.
* The vbn diode's own flicker noise sets most of the noise on vbn, and a half copy halves its
* share in the starvers against a quarter copy.
xmq xq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45
xcq vbn vbpc xq vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45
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
