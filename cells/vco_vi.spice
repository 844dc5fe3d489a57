* vco_vi, source-degenerated V-to-I converter and its bias reference

.subckt vco_vi vdd vss vctrl en enb iout vbref

* input device, eight fingers
* Fingers are separate instances because plain ngspice gives an nf=8 device about 14% more
* current than eight single fingers, while HSPICE compatibility (hsa) gives them equal.
xin1 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ moderate inversion, so 1/gm stays well below R_s
xin2 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin3 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin5 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin6 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin7 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin8 iout vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration and power-down switch
xrs src rbot vss sky130_fd_pr__res_high_po w=0.69 l=7.4  $ about 4.0 kohm, shorter than the reference units so that K holds up with the drawn ring
xsw1 rbot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 75 ohm in series with R_s
xsw2 rbot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* standing sink
xsink src vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DAC unit copy, keeps gm up at low control

* reference, 18 resistor units of the R_s width
xrsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 20 mV drop at 11 uA
xrr1 rtop r1 vss sky130_fd_pr__res_high_po w=0.69 l=9.9  $ 93 kohm in all, about 11 uA at tt
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr10 r9 r10 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr11 r10 r11 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr12 r11 r12 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr13 r12 r13 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr14 r13 r14 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr15 r14 r15 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr16 r15 r16 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr17 r16 r17 vss sky130_fd_pr__res_high_po w=0.69 l=9.9
xrr18 r17 vbref vss sky130_fd_pr__res_high_po w=0.69 l=9.9
* 4 um^2 of gate, because the flicker noise of the reference path dominates the control-path
* noise; more area would slow vbref's wake at ss_1v62_m20c
xdiode vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the sink and DAC units

* power-down clamp
xclamp vbref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds vbref at vss

.ends vco_vi
