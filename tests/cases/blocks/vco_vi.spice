* vco_vi stand-in: iout sinks vi_i0 + vi_g (vctrl - 1) + vi_a (vctrl - 1)^2 into vss
* The output follows en through a buffered RC of vi_tau, so the wake time is known too. With
* vi_enable_wired = 0 it ignores en and is on from the start.
.subckt vco_vi vdd vss vctrl en enb iout vbref
eenable enable_drive vss en vss 1
renable enable_drive enable_rc 1k
cenable enable_rc vss {vi_tau / 1k}
gout iout vss cur='({vi_i0} + {vi_g} * (v(vctrl, vss) - 1.0) + {vi_a} * (v(vctrl, vss) - 1.0)^2) * ({vi_enable_wired} * v(enable_rc, vss) / v(vdd, vss) + {1 - vi_enable_wired})'

* reference, a vbref that ramps in time and a fixed current through it
vref vbref vss pwl(0 {vi_vbref} 1 {vi_vbref + vi_vbref_slope})
iref vdd vbref {vi_iref}

* input fingers and standing sink for the headroom probes, on drains and a source of their own so
* they draw nothing from iout
* Finger k's drain sits vi_finger_drop + vi_finger_step x ((k + 7 - vi_worst_finger) mod 8) below
* iout, so finger vi_worst_finger has the least margin and the one before it the next least.
vsource src vss {vi_src}
bdrain1 d1 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (8 - vi_worst_finger - 8 * floor((8 - vi_worst_finger) / 8))})
bdrain2 d2 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (9 - vi_worst_finger - 8 * floor((9 - vi_worst_finger) / 8))})
bdrain3 d3 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (10 - vi_worst_finger - 8 * floor((10 - vi_worst_finger) / 8))})
bdrain4 d4 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (11 - vi_worst_finger - 8 * floor((11 - vi_worst_finger) / 8))})
bdrain5 d5 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (12 - vi_worst_finger - 8 * floor((12 - vi_worst_finger) / 8))})
bdrain6 d6 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (13 - vi_worst_finger - 8 * floor((13 - vi_worst_finger) / 8))})
bdrain7 d7 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (14 - vi_worst_finger - 8 * floor((14 - vi_worst_finger) / 8))})
bdrain8 d8 vss v = v(iout, vss) - ({vi_finger_drop + vi_finger_step * (15 - vi_worst_finger - 8 * floor((15 - vi_worst_finger) / 8))})
xin1 d1 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xin2 d2 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xin3 d3 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xin4 d4 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xin5 d5 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xin6 d6 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xin7 d7 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xin8 d8 vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xsink src vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends vco_vi
