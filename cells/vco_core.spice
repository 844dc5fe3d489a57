* vco_core: the analog part of the VCO macro

.subckt vco_core vdd vss vctrl pd b0 b1 b2 clk_out

* power-down to enables
* Sized so that en rises in about 0.3 ns (10 to 90%) at tt with its gate and wire load.
xpdn en pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp en pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimated
cwen en vss 20f
cwenb enb vss 20f

* blocks
xvi vdd vss vctrl en enb vbp vbref vco_vi
xdac vss vbref b0 b1 b2 vbp vco_dac
xmirror vdd vss vbref vbp vbpc vbn en enb vco_mirror
xring vdd vss vbp vbn en ring_out vco_ring
xbuf vdd vss ring_out en clk_out vco_buf

.ends vco_core
