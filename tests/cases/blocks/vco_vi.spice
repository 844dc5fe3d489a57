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
.ends vco_vi
