* vco_vi stand-in whose reference never starts: vbref stays at vss, so the DAC is off too,
* and iout sees only 1 Gohm to vss
.subckt vco_vi vdd vss vctrl en enb iout vbref
rout iout vss 1g
vref vbref vss 0
.ends vco_vi
