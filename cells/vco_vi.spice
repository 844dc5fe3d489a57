* vco_vi, source-degenerated V-to-I converter and its bias reference

.subckt vco_vi vdd vss vctrl en enb iout vbref

* input device and degeneration
xin iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrs src rbot vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xsw rbot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* standing sink
xsink src vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference
xrsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr1 rtop r1 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr10 r9 r10 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr11 r10 r11 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr12 r11 r12 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr13 r12 r13 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr14 r13 r14 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr15 r14 r15 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr16 r15 r16 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr17 r16 r17 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr18 r17 r18 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr19 r18 r19 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr20 r19 r20 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr21 r20 r21 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr22 r21 r22 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr23 r22 r23 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr24 r23 r24 vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xrr25 r24 vbref vss sky130_fd_pr__res_high_po w=0.69 l=9.06
xdiode vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamp
xclamp vbref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire-load estimates
cwsrc src vss 15f
cwref vbref vss 20f
cwout iout vss 20f

.ends vco_vi
