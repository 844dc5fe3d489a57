* vco_dac stand-in: bit k sinks dac_rk x 2^k unit currents, plus dac_leak at every code
* The unit current is the square law of the nfet stand-in for a w=4 l=1 unit on vbref.
.subckt vco_dac vss vbref b0 b1 b2 iout
bbits iout vss i = 0.5 * {nfet_kp} * 4 * max(v(vbref, vss) - {nfet_vt}, 0)^2
+ * ({dac_r0} * u(v(b0, vss) - {vdd / 2}) + 2 * {dac_r1} * u(v(b1, vss) - {vdd / 2}) + 4 * {dac_r2} * u(v(b2, vss) - {vdd / 2}))
+ + {dac_leak}

* units for the headroom probes, fed from drains of their own so they draw nothing from iout
* While its bit is set, a unit's drain sits dac_drop x the bit's ratio below iout, as behind a
* switch that carries the unit's current.
bdrain0 d0 vss v = v(iout, vss) - {dac_drop * dac_r0} * u(v(b0, vss) - {vdd / 2})
bdrain1 d1 vss v = v(iout, vss) - {dac_drop * dac_r1} * u(v(b1, vss) - {vdd / 2})
bdrain2 d2 vss v = v(iout, vss) - {dac_drop * dac_r2} * u(v(b2, vss) - {vdd / 2})
xu0 d0 vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xu1 d1 vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xu2 d1 vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xu3 d2 vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xu4 d2 vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xu5 d2 vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xu6 d2 vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends vco_dac
