* vco_vi: source-degenerated V-to-I converter with its bias reference

.subckt vco_vi vdd vss vctrl en enb iout vbref

* input device and degeneration
xin iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrs src rbot vss sky130_fd_pr__res_high_po w=0.69 l=9.1
xsw rbot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* standing sink
xsink src vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference
xrsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr1 rtop r1 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=50
xrr4 r3 vbref vss sky130_fd_pr__res_high_po w=0.69 l=50
xdiode vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamp
xclamp vbref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vco_vi
