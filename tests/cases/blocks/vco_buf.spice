* vco_buf stand-in, a unity copy of the ring output
* It draws buf_i from its supply while en is high and buf_leak always.
.subckt vco_buf vdd vss in en out
ecopy out vss in vss 1
bsupply vdd vss i = {buf_i} * v(en, vss) / {vdd} + {buf_leak}
.ends vco_buf
