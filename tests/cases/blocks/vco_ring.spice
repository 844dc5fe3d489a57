* vco_ring stand-in: starts at ring_start, runs at ring_wake_f for ring_settle, then at ring_f
* Its supply current is ring_wake_i while it settles, then ring_i with a 50% ripple at the ring
* frequency, which averages out over whole periods only. Rising edges fall on whole cycles.
.subckt vco_ring vdd vss vbp vbn en out
bphase phase vss v = time < {ring_start} ? 0 :
+ time < {ring_start + ring_settle} ? {ring_wake_f} * (time - {ring_start}) :
+ {ring_wake_f * ring_settle} + {ring_f} * (time - {ring_start + ring_settle})
bout out vss v = time < {ring_start} ? 0 : v(vdd, vss) * (0.5 + 0.5 * tanh(3 * sin(2 * pi * v(phase, vss))))
bsupply vdd vss i = time < {ring_start} ? 0 :
+ time < {ring_start + ring_settle} ? {ring_wake_i} : {ring_i} * (1 + 0.5 * sin(2 * pi * v(phase, vss)))
.ends vco_ring
