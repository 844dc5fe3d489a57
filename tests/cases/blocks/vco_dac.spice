* vco_dac stand-in: bit k sinks dac_rk x 2^k unit currents, plus dac_leak at every code
* The unit current is the square law of the nfet stand-in for a w=4 l=1 unit on vbref.
.subckt vco_dac vss vbref b0 b1 b2 iout
bbits iout vss i = 0.5 * {nfet_kp} * 4 * max(v(vbref, vss) - {nfet_vt}, 0)^2
+ * ({dac_r0} * u(v(b0, vss) - {vdd / 2}) + 2 * {dac_r1} * u(v(b1, vss) - {vdd / 2}) + 4 * {dac_r2} * u(v(b2, vss) - {vdd / 2}))
+ + {dac_leak}
.ends vco_dac
