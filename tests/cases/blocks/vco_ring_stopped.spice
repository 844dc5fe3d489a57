* vco_ring stand-in that never oscillates, its output stuck low and its supply current flowing
.subckt vco_ring vdd vss vbp vbpc vbn en out
rout out vss 1k
isupply vdd vss {ring_i}
.ends vco_ring
