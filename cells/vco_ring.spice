* vco_ring: five-stage current-starved ring, stopped by en in a known state

.subckt vco_ring vdd vss vbp vbn en out

* stage 1, NAND with en
* The starver copies the mirror 1:1 and feeds the inverter directly. A PMOS cascode here left
* the stack in triode at 1.62 V and held the unstarved f_max near 1 GHz at ss_1v62_85c, so the
* stage has none, and the starver's length alone keeps f(I) close to proportional.
* The layout draws each finger as its own device. signoff's HSPICE compatibility mode gives an
* nf=8 or nf=4 device exactly the current of its fingers (plain ngspice gives the starvers 3 to
* 7% more at tt), so the nf values stay.
xps1 sa1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* lvt inverter PMOS for headroom at ss
* Its source is the shared middle diffusion to keep the virtual rail light. The inverter gates
* and the drawn wiring are the whole stage load. W=9 sets f(I), and without the cascode the
* unstarved f_max is about 2.6 GHz at ss_1v62_85c, five times the top of the band.
xpi1 n1 out sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58
xni1 n1 out se1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xne1 se1 en sn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* twice the vbn diode
xns1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpe1 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
xps2 sa2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpi2 n2 n1 sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58
xni2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* stage 3
xps3 sa3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpi3 n3 n2 sa3 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58
xni3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* stage 4
xps4 sa4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpi4 n4 n3 sa4 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58
xni4 n4 n3 sn4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns4 sn4 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* stage 5
xps5 sa5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpi5 out n4 sa5 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58
xni5 out n4 sn5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns5 sn5 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* local enable inverter
xpinv enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down state, n1 high by the NAND
* The starved stages cannot drive with their bias off, so weak alternate pulls hold the stopped
* ring at n1..n5 = 1 0 1 0 1. The first edge after en is then always n1 falling.
xpd2 n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 n3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 n4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu5 out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vco_ring
