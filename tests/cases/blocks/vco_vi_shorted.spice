* vco_vi stand-in with its output held as a voltage, which no mirror can share
.subckt vco_vi vdd vss vctrl en enb iout vbref
vout iout vss 0.5
vref vbref vss {vi_vbref}
iref vdd vbref {vi_iref}
.ends vco_vi
