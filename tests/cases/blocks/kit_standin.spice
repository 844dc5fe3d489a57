* Stand-ins for the kit devices that the block benches name, square-law level 1 models
* The inner device names match the kit's, so @m.X.msky130_fd_pr__...[id] probes still resolve.

.model standin_nmos nmos level=1 vto={nfet_vt} kp={nfet_kp}
.model standin_pmos nmos level=1 vto={pfet_vt} kp={pfet_kp}

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nmos w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends sky130_fd_pr__nfet_01v8_lvt

* A p-channel stand-in is the n-channel square law turned round, its gate driven at
* v(d) + v(s) - v(g), so V_GS, V_DS and V_DSAT read positive as the kit's BSIM4 reports them.
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
egate gate_n d vol='v(s) - v(g)'
msky130_fd_pr__pfet_01v8 s gate_n d d standin_pmos w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
egate gate_n d vol='v(s) - v(g)'
msky130_fd_pr__pfet_01v8_lvt s gate_n d d standin_pmos w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends sky130_fd_pr__pfet_01v8_lvt

* divider flip-flop, its clock pin as a plain load
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
cclk CLK VGND 2f
rq Q VGND 1meg
.ends sky130_fd_sc_hd__dfxtp_1
