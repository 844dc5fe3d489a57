Design notes
============

Each failure met while building the macro is kept here with its cause and its fix, so that the
next change does not walk into it again. Figures name the bench and the run that gave them.

V-to-I converter and band DAC
-----------------------------

The first cut of vco_vi (a 16 um input device over a 4.8 kohm R_s) gave 74.5 uA and 152 uA/V at 1.0 V control in the vi_dac testbench at tt_1v80_27c, so the current was low and the gain high at once.
The .op showed a body-effect factor eta of 0.145 rather than the 0.2 of the estimate, so (1 + eta) R_s was smaller than planned, and the input device needed more V_GS than assumed.
We doubled the input width to 32 um, which lowers V_GS, and lengthened R_s to 5.19 kohm, which gives 77.5 uA and 147 uA/V.
The .op values now agree with G = 1/((1 + eta)(R_s + R_switch) + 1/g_m), with a 75 ohm switch and 1/g_m = 0.78 kohm.

The first-cut reference of four 50 um res_high_po segments (96 kohm) gave 8.6 uA, and the sink 8.1 uA, against about 10 uA.
The nfet_01v8 diode of 2 um by 0.5 um sits at 0.75 V, not at the 0.6 V used for the estimate.
The reference is now 18 segments identical to R_s (93 kohm), which gives 10.9 uA in the reference, 10.2 uA in the sink and 10.9 uA per DAC unit.
Because the reference and R_s are made of the same unit, the band step and the gain move together over the resistor corners.

With the input device written as one nf=8 instance, plain ngspice gave 78.6 uA at 1.0 V control while `signoff sim` gave 77.5 uA from the same netlist.
signoff runs ngspice in HSPICE compatibility (ngbehavior hsa), where an nf=8 device carries the same current as eight single fingers, while in the default mode it carries about 14% more at the same bias.
Every multi-finger device in vco_vi is now written as separate single-finger instances, so both modes give the same answer.


Mirror, ring and buffer
-----------------------

The ring stage first drew 1.8 times its bias current from vdd. While a stage's output is high, its
starver keeps charging the starver drain and the virtual rail (cascode drain and inverter PMOS
source) up to vdd, and at the next rising edge that charge is dumped onto the output node without
passing through the current limit. With 12/6 inverters these nodes held about twice the charge of
the output node. We put the inverter source on the shared middle diffusion, narrowed the cascode to
W=10 and removed all added load, so the inverter gates alone load each node. The stage still draws
about 1.6 times the bias current, so the block misses its 200 uA share of the power budget (257 uA
beyond the 110 uA bias at tt, ring bench through ``signoff sim``).

Small inverters with a MIM load on each node brought the ring current down to 1.1 times the bias,
but the fitted f_max fell to about 0.7 GHz at tt. At the trip point the inverter devices, not the
starvers, then limited the current, so the frequency stopped following the bias. We went back to a
self-loaded ring with a W=9 lvt inverter PMOS, which fits 3.4 GHz at tt.

The first ring netlist used enb, which is not on the vco_ring port list, so enb floated inside the
cell. The operating point failed and ngspice silently fell back to a transient one, so the ring
started from an undefined state. The ring now makes its own enb with a small inverter from en.

An enabled .op of the ring cannot give the starver headroom. It balances every stage at its trip
point, where the inverter devices carry only 80 uA of the 135 uA bias at tt. The bench now takes the
ring devices' V_DS - V_DSAT at the mid-edge of one node during a transient, and the mirror's from
the same run.

In the bench, the ideal I_in source sat behind an nfet switch that stands in for the V-to-I series
switch. In power-down the source pulled the switch's source below ground, the switch turned on, and
160 uA flowed through the vbp pull-up. The ideal source is now stepped with en.

ngspice's reset drops the save list, so the device parameters for the headroom figures were missing
after the first alterparam. The save lines are issued again after every reset.

At ff_1v98_85c the ring is slowest at a given current (its swing is largest), and 30 cycles at 80 uA
did not fit in the first 120 ns measuring window. The window is now 170 ns.

In power-down at ff_1v98_85c the stopped stages whose output is low leak about 84 nA each through
their off lvt starver, cascode and inverter PMOS, and the quarter copy leaks about 38 nA. The
buffer's second PMOS (held off with the full supply across it) leaked another 97 nA at L=0.15, so it
is now drawn at L=0.25.

We also tried the inverter PMOS between the starver and the cascode, with the cascode drain on the
stage output, so that no precharged node sits next to the output. The ring current fell to 1.07 to
1.15 times the bias at tt and the duty came to 48 to 50%, but the cascode drain now loads the
output. With the inverter PMOS at W=4 the ring reached only 341 MHz at 110 uA (tt), and smaller
inverters raised that to 372 MHz at most while the fitted f_max fell below 1.2 GHz. The netlist
keeps the usual order for now. Those runs used scratch variants of the ring in the block bench at
tt, ss_1v62_m20c and ff_1v98_85c.

Two failures are still open. At ff_1v98_85c the cascodes leave saturation (the mirror cascode shows
V_DS - V_DSAT of -359 mV at 135 uA). The single lvt diode that sets vbpc does not track the lvt
threshold, and the W=10 cascode needs a large overdrive when hot. At that corner the ring frequency
is close to linear in current with an offset (205 to 430 MHz over 80 to 160 uA, a local-gain spread
of 1.03), so the 1/(1/f_max + b/I) form does not fit and the fitted f_max comes out negative. At
ss_1v62_m20c the ring PMOS starver keeps only 23 mV and its cascode is 220 mV into triode at the
mid-edge of a rising node. Only 0.81 V is left above the node there for the starver, the cascode and
the inverter PMOS, and trials that widened the cascode (W=20, and W=30 with a W=60 starver) only moved the shortfall from
the cascode to the starver. Wider devices also store more of the charge described above, which made
the ring faster and hungrier at every corner. A vbpc stack that tracks the lvt threshold, and a way
to keep the starver drain from charging to vdd between edges, are the next steps.

Band-search logic
-----------------

**Reset test saw unknown outputs with every reset held.** The first reset check in the Icarus testbench failed, and so did the watch for unknown outputs, although band, done and band_err printed as 100, 0 and 0. Icarus 13 returns 1 from ``$isunknown`` on a concatenation such as ``{band, done, band_err}``, even when every bit is known. The testbench now tests ``^{band, done, band_err} === 1'bx``, which gives the right answer.

**Async resets never fired at time zero.** With ``rst_n`` and ``pd`` initialised to 0 in their declarations, no negative edge reached the ``always_ff`` blocks, so every flip-flop stayed unknown until the first clock. This is a simulation effect only, because the kit's reset flip-flops clear on the level. The testbench now leaves both inputs unknown at time zero and asserts them at 1 ns, which gives each reset a real edge.

**band_err read too early after done.** The two error cases first reported band_err as 0 and then printed 1 a few cycles later. The check ran in the same time step as the rise of ``done``, before the continuous assignment of band_err had been evaluated. The checks now run 100 ps after done rises.

**abc failed with a tight cell list.** With every buffer excluded by ``-dont_use``, Yosys stopped with "ABC failed with status B". Allowing ``sky130_fd_sc_hd__buf_1`` fixed it, and abc still places no buffer. The mapped netlist has 168 cells of nine types (inv, nand2, nor2, a21oi, o21ai, mux2, xnor2 at drive 1, and the dfrtp_1 and dfstp_1 flip-flops).

**d_cosim reversed the pins of a descending vector.** In the first ngspice smoke run the search never started and band stayed at code 4. d_cosim hands the first node of a bracket list to the leftmost bit of the Verilog vector, so with ``din[7:0]`` the node listed first (clk_vco) landed on ``din[7]`` (band_in[2]) and ``rst_n`` read a grounded input. The wrapper now declares ``din[0:7]`` and ``dout[0:4]``, so a deck lists ``din0`` (clk_vco) and ``dout0`` (band[0]) first, and the smoke run picks code 7 at a fixed 400 MHz with done 60.2 reference periods after pd falls.

**An inverter on ref_clk toggled in power-down.** The RTL gates the reference with ``ref_clk & ~pd``, but abc mapped it as an inverter on ref_clk followed by a NOR with pd, so the inverter still switched at 50 MHz while pd = 1. In a transistor-level run of the cell netlist at ff_1v98_85c with pd = 1 and ref_clk running, the mean supply current from 0.5 to 1 us was 0.29 uA, most of the 0.5 uA budgeted for the logic. The gate is now its own module (a NAND of ref_clk with the inverted pd). Yosys reads the design with ``read_slang --keep-hierarchy`` and flattens it only after abc, so ref_clk enters a single nand2 whose output pd holds high. The same run then gave 0.022 uA. That run used a 178-cell mapping; the logic now maps to 172 cells
with a shared synchroniser module, and the whole-circuit power-down bench, which includes them, gives
0.48 uA at ff_1v98_85c.

Whole-circuit benches
---------------------

The first search run at tt_1v80_27c read 6.3 GHz at the divider input and a swing of 1.8e6%,
and the table of the run stopped at 975 ns although the transient ran to 1.55 us. The decks used
``.option interp`` to write the table on a fixed 20 ps grid, and with the XSPICE bridges and the
d_cosim logic in the circuit that option wrote values that did not belong to the waveform. The
same deck without the option showed the ring running at 433 MHz with code 4. The option was
dropped from every deck, and the tables now hold the simulator's own time points.

The first research bench ran both searches at 1.0 V and changed only the supply, from 1.80 to
1.62 V. Both searches ended at code 3 (398.5 and 412.9 MHz at tt_1v80_27c), so the bench could not
tell a fresh search from one that kept the old code. The first search now runs at 0.85 V control
and ends at code 5, and the second, at 1.0 V and 1.62 V, must come down to code 3 (412.8 MHz).

The power-down bench with the logic as 178 kit cells at transistor level took over 20 minutes at
tt_1v80_27c. Each time point costs about 30 to 50 ms with some 3,500 BSIM4 devices, and the ring
ran at code 7 for 190 ns before pd rose, which alone needed about 2,400 time points. The ring now
runs for 70 ns before pd (the wake bench shows the frequency within 1% of its final value 24 to
40 ns after enable), KLU replaces the default solver in that deck only, and the time step may grow to 5 ns
between the reference edges. The run at ff_1v98_85c now takes 3.2 minutes and gives 0.48 uA.

The tt figures of the ring bench first came from plain ngspice, which gave f(110 uA) = 417 MHz,
a fitted f_max of 2.9 GHz and 267 uA. signoff runs ngspice in HSPICE compatibility mode, where
an nf=8 device carries the current of eight fingers rather than about 14% more, and the same bench
through ``signoff sim`` gives 393 MHz, 3.4 GHz and 257 uA. The figures above are the latter, and
the bench now says how it must be run. The ring and mirror still use nf>1 devices.

The reference domain raises done three reference cycles after the last window closes, so the
divided clock must reach the last compare within that time. That holds for a VCO above about
200 MHz. In the whole circuit the search ends at code 3 at every corner, after trials of codes 4
and 2, and code 3 runs at 385 to 408 MHz. Codes 0 and 1 were not simulated, so the margin of the
last compare at those codes is not shown.

Frequency plan against the corners
----------------------------------

The plan expected the frequency at a fixed code and control to scale by 0.7, 1.0 and 1.4 from
ss_1v62_m20c to ff_1v98_85c. The blocks move in opposite directions instead. The V-to-I current at
1.0 V is 62.7, 77.5 and 95.8 uA at ss, tt and ff (vi_dac bench), while the ring at a fixed current
is fastest at ss and slowest at ff (485, 393 and 290 MHz at 110 uA in the ring bench), because
its swing follows the supply. In the whole circuit the search therefore ends at code 3 at all three
corners, at 408.4, 398.5 and 384.8 MHz (search bench). The band steps are smaller than planned at
ss, which leaves the spare codes above and below 3 as margin for mismatch and for the crossings of
process, supply and temperature that have not been run yet.

Phase-noise estimate
--------------------

The noise bench first held code 4 and read -84.6 dBc/Hz at tt_1v80_27c and -84.0 at ff_1v98_85c,
against the stretch limit of -85. Code 4 is not the band that the search selects, and its gain is
not the gain of the selected band. The bench now holds code 3, which the search selects at all
three corners, and reads -85.8, -88.5 and -85.6 dBc/Hz at tt, ss and ff.

Noise of the control path
-------------------------

ngspice's per-device noise summary of the noise bench at tt_1v80_27c (plain ngspice on the run
folder's deck, vbp referred to vctrl, code 3) put 86% of the 156 nV/sqrt(Hz) at 1 MHz on the
reference path, almost all of it flicker noise: the vbref diode 31%, the three DAC units of
code 3 35%, the cascode-bias sink of the mirror 11% and the V-to-I bias sink 9%. The diode, the
sink and the seven DAC units went from W=2 L=0.5 to W=4 L=1, which keeps V_GS and the DAC step
and quadruples the gate area. The vbp figure fell to 102 nV/sqrt(Hz) and the estimate at tt from
-85.8 to -89.6 dBc/Hz. The split after the change (plain ngspice again) is the vbref diode 29%,
the three DAC units 32%, the cascode-bias sink 10%, the bias sink 9% and the mirror input device
11%, so the reference path still sets most of it. The wake at ss_1v62_m20c went from 40.1 to
45.9 ns to within 1% (whole circuit, schematic).

The estimate then counted the vbn branch too, as the falling edges depend on it. Each branch is
referred to vctrl by its own small-signal gain at 1 MHz (-0.179 for vbp and 0.116 for vbn at tt)
and weighted by half, and the bench sums the two node voltages with those weights through two
probes outside the macro, so the shared reference noise adds with its correlation. The vbn
branch alone reads 336 nV/sqrt(Hz), with 47% from the vbn diode (W=4 L=0.5) and 9% from the
quarter copy, and the weighted sum 192 nV/sqrt(Hz), which puts the estimate at -84.1 dBc/Hz at
tt on the schematic, just outside the stretch limit. A W=8 L=1 vbn diode cut the vbn branch to
232 nV/sqrt(Hz) and the estimate to -87.8 dBc/Hz, but the ring's L=0.5 NMOS starvers then no
longer copied it 4:1, the gain fell from 461 to 389 MHz/V and the search moved from code 3 to
code 6, so that change was not kept. The vbn diode has to keep the starvers' length, so its area
can only grow with a larger copy ratio, which costs supply current.

The mirror now takes a half copy into a W=8 L=0.5 vbn diode, which halves the diode's share in
the starvers for about 35 uA more supply current at 135 uA. The noise bench first held code 3,
which the search no longer selected once the core was drawn, so it now runs a search first and
holds the code found. With the core extracted the estimate reads -87.5, -88.6 and -87.6 dBc/Hz
at tt, ss and ff (codes 3, 5 and 2), with 95, 117 and 81 nV/sqrt(Hz) through vbp and 229, 262
and 200 nV/sqrt(Hz) through vbn. The lower tuning gain of the extracted core (419, 313 and
475 MHz/V at 1.0 V) helps the estimate as much as the noise changes do. The aim of -90 dBc/Hz is
missed by 2.5 dB at tt; the vbn branch still dominates.

Power with the logic
--------------------

The logic draws no current in the co-simulation, so the power bench first ran the whole macro
with the logic as kit cells for 1.45 us. It had reached only 0.95 us after 25 minutes, because the
ring at 400 MHz forces short time steps through the whole search. The logic now has a run of its
own: the 177 cells on vdd, the reference at 50 MHz, and the VCO clock at the trimmed frequency
through a kit buffer on vdd, started just after done. After done the divider is stopped and the
band held whatever the search counted, so the state is the one that the power row asks for. With
the maximum time step at 2 ns and the mean taken from 1.30 to 1.45 us, the logic run took about 3
minutes at tt and gave 42.8 uA after done. The 400 MHz clock still reaches the divider and
synchroniser flip-flops, which their resets hold but whose clock pins switch. The clock now
starts at 1.26 us and the mean is taken from 1.30 to 1.40 us, which shortens the run.

In the clean-clone CI run the whole power bench then took 386 s, over the 6 minutes that a single
run may take, because the search, the trims and the logic ran one after another. The logic run
now takes its clock at the 400 MHz target, which the trim reaches within 0.5%, and runs beside
the analog runs in a second ngspice process.
The first version of the run printed no done
time, because ``vdd/2`` in a control-section measure has no value there; the half supply is now
written into the deck as a number.

The reference domain ran on at 50 MHz after done. Its clock now passes a gate whose enable is
taken on the falling edge, so the enable changes only while the clock is low and no runt pulse
reaches the domain. pd or rst_n sets the enable again, so a new search starts with the clock on.
Yosys maps the enable flip-flop as a dfstp clocked by the inverted reference, and the gate as a
nand2 and an inverter, which adds xor2_1 to the mapped cell types (177 cells in all).

Cascode headroom
----------------

The cascode bias of the mirror stays a long lvt diode on a vbref copy, and the headroom rows stay
open. The attempts so far, all with the ring block bench at 135 uA:

1. A wider ring cascode, W=20 (earlier build): the shortfall moved from the cascode to the
   starver at ss_1v62_m20c.
2. A W=30 cascode with a W=60 starver (earlier build): the same, and the ring stored more charge
   and drew more current at every corner.
3. vbpc from a diode-connected pfet_01v8_lvt at the cascode's length (L=0.35, W=0.42 to 0.8) fed
   by an eighth copy of the mirror current, which tracks the lvt threshold and the current. At
   W=0.42 the mirror kept 59 and -14 mV (mirror device and cascode) at tt and -29 and -282 mV at
   ff_1v98_85c, and the ring starver and cascode at ss kept -7 and -157 mV. Wider bias diodes
   traded one device against the other, and at ff the sum of the two mirror margins stayed below
   -240 mV at every width: the hot lvt mirror device's V_SG is smaller than the two V_DSAT of the
   mirror device and the W=10 L=0.35 cascode at 135 uA. A W=30 mirror cascode with the W=0.42
   bias gave 195 and -20 mV at tt.
4. The same bias with its nfet pair at W=8 L=2 (at W=2 L=0.5 their flicker noise reached vbp and
   raised its noise from 102 to 241 nV/sqrt(Hz)) and a W=0.7 lvt diode. The worst margin of the
   mirror device, the mirror cascode and the ring's starver and cascode rose from -482 to
   -147 mV (at ff_1v98_85c), but the mirror device and the ring starver now fell short at every
   corner (-52 and -59 mV at tt). A sweep of the cascode with an ideal vbpc found no bias that
   gives the ring's stage both 50 mV on its starver and on its cascode at any of the three
   corners, and the best lvt mirror cascode (W=160) left 25 mV on each mirror device at ff. With
   this variant and the half copy into vbn the power at tt read 0.855 mW, against 0.689 mW in the
   previous build, and it adds a small loop from vbp through vbpc back to vbp that no row covers,
   so only the half copy was kept. Meeting the budget needs the drawn ring resized.

Ring and mirror at 1.62 V
-------------------------

A redesign of the ring and the mirror for the headroom budget at code 7 and 1.2 V, at 1.62 V,
both temperature ends and every process, was carried as far as an extracted band plan and then set
aside, and the ring and mirror of the previous build stood. (Both were changed later, in "Band
plan over the grid".) The
figures below come from one-off runs that are not kept in the project: a copy of the second
chain of ``benches/blocks/ring.sp`` (V-to-I and DAC at code 7 and 1.2 V control) with variant
netlists, through ``signoff sim --schematic`` at the 14 crossings of 1.62 V with -20 and 85 C
(ss and ff with passives high and low, sf, fs and tt), and a three-chain copy of the sweep
(codes 0, 4 and 7 at 0.8, 1.0 and 1.2 V) with the ring extracted. "Worst" is the least
V_DS - V_DSAT over the mirror device and cascode, their half copies, and the ring's PMOS starver,
PMOS cascode and NMOS starver.

The ring and mirror as they stand reach -399 mV at worst (the ring's lvt PMOS cascode at
ss_rclow_1v62_85c) and -178 to -399 mV at every one of the 14 crossings: at the current of code 7
and 1.2 V the lvt cascode at L=0.35 and the lvt starver at L=0.5 need more than the hot lvt
V_SG gives them.

1. A new stage: regular-threshold PMOS starver at L=0.15 (W=195), switch W=12 and cascode W=20
   at the output, NMOS starver W=24 L=0.5, no enable device in the stack; the mirror a 1:1.86
   replica at the same densities, its cascode gate from the old resistor string from vdd
   (13 units and a pfet diode on a vbref copy). The ring was redrawn at these sizes (DRC and
   LVS clean, node wires 12.2 to 13.1 fF). Worst -76 mV (the mirror cascode at
   ff_rchigh_1v62_85c, with vbpc at 0.25 V, hot) and -0.2 mV on the ring starver at
   ss_rclow_1v62_m20c (vbpc at 0.10 V, cold). The string's drop, (vdd - V_GS) 13 R / R_ref,
   grows when hot, where the stack needs it to shrink, and cold its sink leaves saturation.
   With vbpc swept as an ideal source per crossing, no value gave 50 mV on every device at 12
   of the 14 crossings: the ring starver and the mirror cascode pull vbpc opposite ways, and hot
   at ff the mirror device's V_SG (0.63 V) is less than the two V_DSAT of the stack plus the
   switch's drop and 100 mV.
2. Switch W=20 and cascode W=40 in the ring (and the mirror's replicas): with an ideal vbpc
   every crossing kept 88 mV or more, but the frequency at code 7 and 1.2 V fell by 37%
   (862 to 542 MHz at ff_1v62_85c, 604 to 380 MHz at ss_1v62_85c), so the ring would need 1.6
   times the current for the same band, beyond the power row. With the bias of item 4, switch 16
   and cascode 30 cost 22% of the frequency and left 14 mV at worst, switch 12 and cascode 30
   cost 17% and left 15 mV, and switch 16 with cascode 20 cost 8% and left 19 mV.
3. The ring cascode's body tied to its source (a well of its own in each stage): 18% faster at
   equal current, and no margin gained, because an L=0.15 starver turns extra V_DS into current
   rather than margin.
4. vbpc a resistor drop below vbp (13 units carrying a vbref unit), which follows the mirror
   device's threshold, with the mirror's switch and cascode at twice the ring's density: worst
   0 mV (ring starver, ss_rclow_1v62_85c), 17 mV (ss_rclow_1v62_m20c) and 20 mV (mirror cascode,
   ff_rchigh_1v62_85c); 12 and 14 units give -11 and -13 mV. A triode replica (a pfet in triode
   above a diode at the cascode's density, fed by a copy of the vbn current) moved the wrong way
   with temperature, and at -20 C vbpc still swung 400 to 600 mV peak to peak over the window
   that starts 120 ns after enable.

The redesigned ring could not be given a band plan. With the ring extracted, at a mirror ratio of
2.05 and a band offset of minus four units, code 0 at ff_1v98_85c runs 291.7, 485.6 and
610.1 MHz at 0.8, 1.0 and 1.2 V, while code 7 at ss_1v62_m20c runs 297.0, 389.2 and 470.3 MHz.
At equal ring current the ring at ff_1v98_85c is 1.7 times as fast as at ss_1v62_m20c, and the
reference and DAC currents, (vdd - V_GS) / R, are 1.85 times as large, so for 400 MHz at ff the
whole band current is smaller than the V-to-I's swing over 0.8 to 1.2 V, and the band stalls at
0.8 V. A search over the mirror ratio (0.8 to 3.4) and the offset (plus four to minus nine units)
with the two runs' frequency-against-current curves found no pair that covers both sign-off
extremes with a gain ratio under 1.6 and no stalled band: the best misses by 9 MHz. The fix
needs a reference whose current falls at fast process, such as V_GS / R; vco_vi is drawn and
extracted and was not changed here.

With the redesign set aside, the drawn ring, its ring_cap row and window, and the supply pushing
stay as they were: the pushing bench's figures in the README are those of the ring and mirror
before and after this work alike.

Band plan and tuning gain with the drawn ring
---------------------------------------------

The drawn ring adds about 10 fF of wire to each node, and at 1.0 V control and code 3 its
frequency fell from 465 to 342 MHz at tt, from 494 to 328 MHz at ss_1v62_m20c and from 431 to
342 MHz at ff_1v98_85c (ring_cap bench, schematic against extracted). The whole-circuit search
with all three blocks drawn then ended at code 7 at ss_1v62_m20c, code 6 at tt and code 5 at
ff_1v98_85c. On the schematic the crossings had already spread the selected code from 0
(ss with resistors low) to 6 (ff with resistors high), because the V-to-I and DAC currents both
scale with the resistor corner while the ring's need does not.

A fixed band offset of three unit copies of vbref at the mirror input moved every band down by
three codes, and the extracted search then ended at codes 0 (sf_1v80_27c, 402.2 MHz) to 7
(ss_1v62_85c, 406.8 MHz), with codes 2, 5 and 2 at tt, ss and ff. The sweep at ss_1v62_m20c
then missed cover_low, 362.3 MHz at 0.8 V against 360 MHz, because the slower ring also lowered
the tuning gain: the local gain of the ss band spanned only 212 to 266 MHz/V (sweep bench). The unit was not enlarged, because a
larger step lets the selected band sit low enough at 1.0 V to miss 440 MHz at 1.2 V.

R_s went from 9.9 to 7.4 um, while the 18 reference units stay at 9.9 um, so the gain rises by
about a quarter (272 to 356 MHz/V at ss_1v62_m20c with code 5) and the DAC step does not change. The extra V-to-I current at 1.0 V is worth
about two codes, so the band offset went back to one unit. With that, the sweep at ss_1v62_m20c
reads 339.4 and 464.7 MHz at 0.8 and 1.2 V with code 5, against 357.9 MHz at 0.8 V with an offset
of two units, where the search ended at 422 MHz (search and sweep benches, extracted core, three
corners). The vi_gain window of the V-to-I configuration moved with it to 155 to 210 uA/V
around the extracted 165, 181 and 200 uA/V.

Landing window and band_err limits
----------------------------------

The search keeps a trial when its count, f(1.0 V) x 80 ns, is at most THRESHOLD, and the count of
a given frequency reads its floor or one more, so a trial at or above (THRESHOLD + 1) x 12.5 MHz
is always dropped and one below THRESHOLD x 12.5 MHz always kept. The search therefore ends with
f(1.0 V) between (THRESHOLD x 12.5 MHz - s) and (THRESHOLD + 1) x 12.5 MHz, where s is the band
step there (14 to 19 MHz at ss, 21 to 30 MHz at tt and 28 to 37 MHz at ff in the model's committed
parameter sets): a window 27 to 50 MHz wide.

The selected band keeps 15 MHz at both ends when f(1.0 V) lies between 455 MHz - U and
345 MHz + L, where L = f(1.0) - f(0.8) and U = f(1.2) - f(1.0) are its lower and upper half-spans.
Read from the extracted grid of ``doc/crossings_extracted_cascode.rst`` and the three sign-off corners,
that interval is up to 117 MHz wide (ss_rclow_1v98_m20c) and 9 to 15 MHz wide at the hot slow
ones (401.0 to 410.2 MHz at ff_rchigh_1v62_85c, 401.4 to 415.1 MHz at ss_rclow_1v62_85c, 397.2 to
412.5 MHz at ss_1v62_m20c), and empty at ss_1v62_85c (413.8 to 395.3 MHz, span 91.5 MHz) and
fs_1v62_85c (410.9 to 401.1 MHz, span 100.2 MHz). No threshold puts a window 30 MHz wide inside
a 10 MHz interval, so the threshold centres the window on the narrow intervals instead: with
THRESHOLD = 33 (top 425 MHz) a band landing at the top keeps 0.2 MHz at 0.8 V at
ff_rchigh_1v62_85c and one at the bottom keeps 9 MHz at 1.2 V, for a step of 17.5 MHz there (no
parameter set exists for that crossing, so the step is taken between those of ss and tt); with 32
(top 412.5 MHz) the bottom misses 440 MHz by 3.5 MHz for the same step, and with 34 the top misses 360 MHz by 12 MHz. THRESHOLD stays 33. The
span that landing anywhere in the window needs, 80 MHz plus the step plus 30 MHz (about 127 MHz
at ss, more at ff), is not reached at ss_1v62_85c (91.5 MHz), fs_1v62_85c (100.2 MHz),
ff_rchigh_1v62_85c (119.2 MHz), ss_rclow_1v62_85c (123.8 MHz) and ss_1v62_m20c (125.3 MHz) with
the ring and mirror as they stand; the redesign of "Ring and mirror at 1.62 V" was to raise it.

band_err now flags the counts at which the measured half-spans lose coverage. At code 7 the
smallest upper half-span is 41.2 MHz (ss_1v62_85c; 44.1 MHz at fs_1v62_85c), so code 7 misses
440 MHz at 1.2 V below 398.8 MHz at 1.0 V, a count of 31 or less: ERR_LOW is 32 (it was 29, which
let a part with code 7 at 362.5 to 398.8 MHz end with band_err low). At code 0 the smallest lower
half-span is 97.3 MHz (sf_1v62_m20c), so code 0 misses 360 MHz at 0.8 V above 457 MHz at 1.0 V.
The step from code 0 to code 1 is 29.5 MHz in the tt parameter set; with it, code 1 then counts 39
or more: ERR_HIGH is 38 (it was 40). No parameter set exists for sf_1v62_m20c, and a step as small
as the ss set's 19.3 MHz would put the loss one count lower, at 38, which this limit does not
flag. A count read one high moves each flag by 12.5 MHz, inside the one count of phase that
the search has anyway. fs_1v62_85c, whose code 7 runs 396.0 MHz at 1.0 V and keeps 0.1 MHz at
1.2 V, counts 31 or 32, so band_err rises there when the count reads 31; the grid ran that search
with the previous limits and was not run again, so no simulation has shown the flag there. The logic testbench, the logic bench, the model bench's search and the logic sets
(``model/make_logic_sets.py``) use the same limits. These figures belong to the ring and plan of
that build; with the band plan over the grid (below) ERR_LOW is 30.

Band plan over the grid
-----------------------

The ring, the mirror and the band plan were then designed together over the 25 points of the
grid (three sign-off corners and the 22 crossings), with ``benches/band_plan.py`` on the figures
of the plan bench before any cell changed. The matrix of the plan as built, with its command and
commit, is in ``doc/band_plan.rst``. The runs quoted here without a bench name are one-off
scratch decks on the schematics (an ideal current into the mirror input, six to nine currents, or
the second chain of ``benches/blocks/ring.sp`` copied with variant cells), not kept in the
project.

**The ring was not starved at 1.62 V.** With the PMOS cascode in each stage the ring ran 357 to
676 MHz at 60 to 220 uA at ss_1v62_85c, which fits an unstarved f_max of 1.0 GHz, so the ring's
own gain factor (1 - f/f_max)^2 was near a third at the top of the band. Without the cascode the
same stage fits 2.6 GHz there (2.3 GHz at ss_1v62_m20c), and at code 7 and 1.2 V its PMOS starver
keeps 18 to 272 mV over the 14 points of 1.62 V, where the cascode had been 177 to 399 mV in
triode. The stage now has no PMOS cascode. The plan bench fits f_max of 2.2 GHz or more, at
least 4.03 times the top of the band (ss_rclow_1v62_m20c), and at 11 points the frequency is
straight in current, with no finite f_max.

**A drawn load capacitance did not help.** An lvt inverter PMOS at L = 0.15 um does not exist in
the kit (the pfet_01v8_lvt bins start at L = 0.35 um), and ngspice stops with "could not find a
valid modelname". With a 19.8 fF MIM capacitor on each node and either a pfet_01v8 inverter PMOS
at W = 6, L = 0.15 or an lvt one at W = 6, L = 0.35, the fitted f_max fell to 1.2 to 1.3 GHz at
ss_1v62_85c, below the 2.6 GHz of the self-loaded stage, because the operating point moved up
the curve with the extra load. The stage keeps its gate load.

**Short regular-threshold starvers leak.** A pfet_01v8 mirror and starvers at L = 0.15 um (W = 80)
satisfy the wide-swing condition everywhere, but the ring then ran 242 MHz at 40 uA at
ff_1v98_85c while drawing 7.5 times its bias from the supply, with f_max of 1.1 to 2.4 GHz, and
the V-to-I input fell to -71 mV of V_DS - V_DSAT at sf_1v62_m20c, where the slow regular PMOS
needs 0.99 V of V_SG at 190 uA. The mirror and the starvers stay pfet_01v8_lvt at L = 0.5 um.

**The hot lvt mirror cannot hold its cascode.** At fs_1v62_85c the mirror device
(pfet_01v8_lvt, L = 0.5 um, 190 uA) has a threshold of 0.14 V, so its V_SG exceeds its own V_DSAT
by only that much, while the wide-swing input needs V_DSAT of the cascode plus 100 mV on top. A
DC sweep of the mirror alone at 170 to 200 uA over the 14 points of 1.62 V found no cascode width
(10 to 48 um) and bias diode (W = 0.42 to 1 um, L = 0.35 to 1.8 um) that keeps 50 mV on both
devices: the sum of their margins stays near -150 mV at fs_1v62_85c. The mirror now has a W = 48
cascode and a W = 0.42, L = 0.35 lvt diode, which splits the shortfall. headroom_mirror_cascode
stays open with these three attempts (lvt mirror with wider cascodes and the diode sweep, a
regular-threshold mirror at L = 0.15, and the lvt mirror at the plan's W = 48.48).

**Wider starvers and mirror.** With the plan built, the grid (``doc/crossings.rst``) left the
ring's PMOS starver at 24.6 mV of V_DS - V_DSAT at ff_1v62_85c and the NMOS starver at 34.4 mV at
ss_rclow_1v62_85c, code 7 and 1.2 V. A copy of the cells with the starvers, the mirror device, its
half copy and the vbn diode all 1.5 times wider (same copy ratios and lengths) ran the ring bench
at those two points (schematic, scratch copy, not kept). The PMOS starver rose to 52.4 and
77.2 mV, but the NMOS starver went to 119.3 and 29.8 mV, lower at ss_rclow_1v62_85c than before,
and the mirror device and cascode moved to -56.2 and -28.0 mV at ff_1v62_85c. The ring also ran
9 to 12% faster at 110 uA (399.96 against 366.7 MHz, 461.6 against 410.9 MHz), which moves every
landing code of the band plan. The cells stay as built; this is the third attempt on the new
plan for headroom_ring and the fourth for headroom_mirror_cascode.

**The plan.** With the new ring at a 1:1 mirror and the old band offset of one unit, code 7 at
1.2 V at ff_1v98_85c needed 281 uA on the schematics, outside the measured range, and the fast
points landed at code 0 above the window. A search over the mirror ratio, the unit and the
offset on the schematic figures kept every point with a ratio of 0.83 to 0.94 and no offset, and
the mirror input went to W=48 and then W=48.48 (24 of 25 points ok, doc/band_plan.rst).

**Plan bench.** The first runs printed ``ring_i1""_ua``, because ngspice's echo keeps a pair of
quotes that closes and reopens a string; the name is now written with braces. With the band
offset gone the lowest current, 15 uA, gave no ten cycles within the window at tt, so the bench
now starts at 22 uA and runs 340 ns at each current.

**The first plan came from the schematics.** The plan bench first ran on the schematics, and the
whole-circuit sweep with vco_vi, vco_dac and vco_ring extracted then searched code 7 at all three
corners, with 445.0 MHz at 1.2 V at ss_1v62_m20c: the drawn ring's node wires (about 10 fF each,
and 8.4 fF on each starver drain) make it much slower at a given current than its schematic. The
plan bench now runs on the extracted blocks, as the sign-off's whole-circuit benches do, and the
plan was made again from those figures.
With the extracted figures no ratio, unit or offset keeps 15 MHz at both ends of the landing
window at every point (doc/band_plan.rst). The mirror went back to W=40, a 1:1 copy, which keeps
17.9 MHz or more on every landing code and 4.2 MHz at the top of the window at ss_1v62_85c, where
the span is 7.8 MHz short. The three plans on the way (schematic, the same cells extracted, and
the extracted search) are the attempts for span_slow_end in signoff/pending. A V-to-I swing 1.2 to
1.4 times larger (a shorter R_s) closes the window ends in the script, and vco_vi is drawn.

**The next lever, not tried on the transistors.** A shorter R_s was worked through on paper only.
The band currents copy vbref and do not depend on R_s, so their noise moves the frequency by
dF/dI times their own current noise whatever the V-to-I's transconductance G = 1/R_s; only the
V-to-I's own devices refer their noise through K, which grows like G. ``doc/noise_split.py`` on
the noise bench's deck at tt_1v80_27c of the sign-off run of dca0b2d (extracted core) puts 0.45%
of the noise power at vctrl on R_s and 0.10% on the eight lvt input fingers, so a G 1.4 times
larger moves the estimate by about 10 log10(0.9945 + 0.0055 x 1.96) = +0.02 dB; the phase-noise
row is no reason against it. The costs that remain are the redraw of vco_vi, a vi_gain window
centred on the new G, more current at 1.2 V control in the power row, and a less degenerated input
(a larger gain ratio); none of them was measured. span_slow_end and crossing_mismatch_margin stay
in signoff/pending with the three plans above as their attempts, and R_s is where the next plan
starts.

**The grid on the plan as built.** ``make crossings`` at dca0b2d with the core extracted kept
every point inside every locked row, with 28.7 MHz at the nearer end at worst (ss_1v62_85c at
1.2 V), where the grid before the plan kept 0.1 MHz, and ten mismatch samples at each of the
three weakest crossings kept 19.1 MHz or more. The project rows cover_low_mismatch_ss and
cover_high_mismatch_ss are met in the sign-off (339.2 and 480.9 MHz at worst). The span at
ss_1v98_85c stays 1.2 MHz short of its need. The script had put the short point at ss_1v62_85c,
where the whole circuit's code 7 spans 142.8 MHz against 138.8 MHz for the same code in the
script, and 1.7 MHz over its need.

**band_err limits.** With the window known at every point, a band that lands at code 7 at the
bottom of the window (391 to 394 MHz at 1.0 V at the slow hot points) counts 31 or 32 while it
still covers 440 MHz with 21 MHz to spare, and ERR_LOW = 32 flagged it. The script needs ERR_LOW of
at least 30 for the points where code 7 loses 440 MHz, so ERR_LOW is now 30, and the logic
testbench, the logic bench and its too-slow parameter set follow. ERR_HIGH stays 38 (see
doc/band_plan.rst).

Band code away from its search
------------------------------

Each code is picked for the frequency at the supply and temperature of its own search, with the
control at 1.0 V, and the landing window leaves no room for either to move. The frequency of a
fixed code drifts with temperature and supply by more than the window's margin, and an error in
the 1.0 V hold shifts the landing point by the tuning gain times that error. Three one-off runs
of edited copies of the sweep bench, on the extracted core at commit 8c953b1 and outside the
sign-off, show it (``signoff sim benches/crossings.toml sweep --corner C --samples 0 -j 1``):

======================================  ============  ====  =========  =========
case                                    used at       code  f 0.8 V    f 1.2 V
======================================  ============  ====  =========  =========
code of a search at ss_1v98_m20c, held  ss_1v98_85c   5     271.7 MHz  427.0 MHz
code of a search at ff_1v62_m20c, held  ff_1v98_m20c  1     204.2 MHz  434.1 MHz
search with the control at 0.95 V       tt_1v98_85c   7     360.7 MHz  528.5 MHz
======================================  ============  ====  =========  =========

The held codes are those that ``make crossings`` found at commit dca0b2d
(``doc/crossings_extracted.rst``), whose cells, layouts and logic differ from 8c953b1 only in
comments. They were applied through band_ovr from the
start of the bench, with band_in tied to the code. The third copy holds vsrc at 0.95 V until
1260 ns, and its corner (tt, 1.98 V, 85 C, typical passives) was added to a copy of
``benches/crossings.toml``. The first two miss 440 MHz at 1.2 V by 13.0 and 5.9 MHz, and the third
misses 360 MHz at 0.8 V by 0.7 MHz. The circuit is not changed. The datasheet says that a stored
or held code must be replaced by a new search once supply or temperature has moved, and that the
hold at 1.0 V has no allowance. Neither case is a bench of the sign-off.

Drawn blocks
------------

**vco_dac.** A Tcl procedure named ``port`` hid Magic's own command of that name and stopped the
script, so it is now called ``pin``. The unused gate pad of each switch was 0.067 um^2, under the
0.083 um^2 minimum area of metal 1, so both pads of every switch now carry metal. LVS first refused
the schematic because it still held its wire-load capacitors, which are now gone. The bit weights
were first judged against the reference diode, whose ratio moved from 0.985 to 1.019 over the
corners because the units' drains follow vbp while the diode sits at its own V_GS. They are now
judged against a schematic unit copy on the same vbref and vbp, which reads exactly 1 on the
schematic. Extracted with resistance, the weights read about 0.6% low at first. Two-cut source
vias and wider vss straps recovered 0.1%, and the rest is an equal 28 ohm or so in every unit's
source.

**vco_vi.** The gate strap of the sink and diode pair stopped 0.05 um short of the diode's drain
riser on metal 1, and a contact of the guard ring left a 0.075 um notch against the vss bar. Both
were closed by extending the metal. A shorter R_s in the layout, the intended layout fault, is
not missed by LVS as expected: signoff's LVS compares resistor lengths and reports the slip, and
the G row fails with it too. The DAC's fault (one unit with diffusion contacts over a fifth of its
width) passes both DRC and LVS and is caught by its weight row.

**vco_ring.** Guard rings of neighbouring devices first shared edges, which Magic reports as
overlapping subcells and contact spacing errors, so the rings are now 0.5 um apart and joined in
local interconnect. Via pads that stood out of narrower wires left notches, and are now oriented
along the wire. In the first track order consecutive ring nodes ran side by side with 2.2 fF of
coupling between them. The stages now sit in the order 1 4 2 5 3, every hop is 19.9 um of metal 4,
and neighbouring tracks carry nodes two stages apart.

**Device comments.** The cells carry comments after a ``$`` on their device lines. signoff's LVS
reads them as comments: vco_vi and vco_dac match their layouts with the comments in place.

**Neighbours in the block testbenches.** Each block configuration first listed its neighbours as
cells with no layout, and signoff then held every row of the bench on the schematic. The
testbenches now include the neighbours' schematics themselves, and signoff notes them as devices
in no layout while it judges the drawn block.

Bias nodes at wake
------------------

The wake bench now writes vbref, vbp, vbpc and vbn inside the core, and its measurement prints the
time each comes within 1% of its settled level and how far vbp falls below its own. Its first cut
averaged each node over the ring's periods only, and the ring does not run until 12 to 23 ns after
enable, so it printed vbref_settle_ns = 0 at tt and ff, where vbref settles before the first
period, and missed the bottom of vbp's fall. It now reads each node point by point until the
first period begins. The waveform shows the fault the review expected (D6 in
``doc/design_review.rst``): in power-down vbpc is held at vdd, and after enable it falls only once
vbref has risen and turned its sink on, about 10 ns later at ss_1v62_m20c. Until then the mirror's cascodes are off,
the V-to-I pulls vbp down to 0.06 V, 737 mV below its settled 0.80 V, and vbn,
fed through the half copy's cascode, stays near 0 V, so the ring stays stopped. When vbpc comes
down the ring starts with vbp still low and runs up to 2.2 times fast for a few periods. Every node
is within 1% after 17.9 to 32.4 ns and the frequency after 20.3 to 29.9 ns (sign-off run, three
corners), inside the 150 ns of the wake row, so the bias chain is not changed. A faster fall of
vbpc (a stronger pull while vbref rises, or less gate load on it) would shorten the wake.

Block bench figures
-------------------

The tests of the block benches run each deck on stand-ins with known answers
(``tests/test_block_benches.py``). Three faults came out of them. A V-to-I block that ignores en
made ``vi_gain.sp`` print wake_ns = -10 and ``vi_dac.sp`` print both wake figures as -200 ns: no
sample was late, and the time of the last late sample defaulted to zero. A wake figure is now
printed only when the node was more than 1% off its final value before the enable edge. A V-to-I
stand-in that has no solution at 1.0 V control stopped the DC sweep of ``vi_dac.sp`` after its
0.995 V point, and the deck printed that point's current as i_1v0_ua and i_1v2_ua, because
ngspice reads an index past the end of a vector as its last point; ``vi_gain.sp`` printed a G of
half the stand-in's for a sweep that stopped after three points. Both decks now print the sweep's
figures only when every point is there. Each op of ``vi_dac.sp`` now runs after ``destroy all``
and prints only from its own plot, as the headroom op already did, with a test that fails the
bias op, one DAC code, and the power-down op in turn. Run on the earlier deck, those failed ops
printed empty figures, and i_sink_ua = -NAN for the failed bias op, not an earlier op's state as
the pending list had said; the guard keeps such a garbled figure out of the output.

Aims after extraction
---------------------

Every whole-circuit row holds at the three corners with the core extracted (CI run of
``signoff/vco.toml``), but four aims do not:

- Power at tt is 0.941 mW against the 0.6 mW aim (limit 1.2 mW). The analog macro draws 480 uA,
  against 384 uA before the core was drawn, because the extracted ring needs more bias current
  for 400 MHz and the stage draws about 1.6 times its bias; the half copy into vbn adds about
  35 uA. The logic as kit cells adds 42.8 uA after done.
- The gain ratio is 1.31 at ss_1v62_m20c against the 1.3 aim (limit 1.6). It was 1.25 there
  with R_s at 9.9 um; the shorter R_s leaves more of the gain to 1/g_m, which varies with the
  control.
- The power-down current is 0.53 uA at ff_1v98_85c against the 0.5 uA aim (limit 2 uA). It was
  0.48 uA in the first build and 0.49 uA with the core drawn, before the half copy (a wider lvt
  copy, held off in power-down) and the shorter R_s; the share of each was not run apart.
- The phase-noise estimate is -87.5 dBc/Hz at its worst corner against the -90 aim (stretch limit
  -85), with the vbn branch the larger part (see Noise of the control path).

Real-number model
-----------------

The model bench (``benches/model.py``) fits f = F(a(vctrl) + code) at each corner from four
transistor runs through the sign-off netlists and compares the Icarus model with the transistors
at nine points that the fit does not use. The figures below come from ``signoff sim
signoff/vco.toml model`` at each corner, with the core extracted.

**The first hold of a run read the wake, not the code.** The first bench gave 6.99% at tt, with code
0 at 0.8 V 7% low in the model. The eight codes run through band_ovr started at code 0 right after
enable, and the window at 35 to 60 ns still held the tail of the wake, so F(0) came out 0.4% low.
The low end of F takes its curvature from codes 0 to 2, and that error tripled the curvature, which
then carried code 0 at 0.8 V, 3.2 units below code 0, far off. The same tail made the first point of
each sweep run 0.35% low. The first hold of every run is now 90 ns, and the error is 0.83%, 0.50% and
0.56% at tt, ss and ff.

**F had a ceiling.** The first extension of F beyond code 7 was the parabola through the last three
codes, held at its vertex. In a check of the fit against synthetic circuits with a wrong MSB weight,
the searched code at vdd (640 MHz at tt) lay above that ceiling (639.6 MHz), and the fit stopped.
Beyond codes 0 and 7, F now follows the end parabola until its slope has fallen to half the end
slope and then goes on straight, so it rises without a ceiling and the points at 0.8 and 1.2 V,
which lie within 3.4 units of the end codes, see only the parabola.

**Code 7 at 1.2 V is the worst point.** At tt the model is 0.83% low there (560.7 against
565.3 MHz). F bends less above code 7 than the parabola through codes 5 to 7 says, and the point
lies 3.3 units beyond code 7. The limit is 2% and the aim 1%, so we keep the parabola, which is
also the one that carries code 0 at 0.8 V to within 0.6%.

**The search around the model started from unknown outputs.** The first search of the testbench
around the model never finished, and the second one did. rst_n and pd were initialised in their
declarations, so no asynchronous reset saw an edge at time zero, band stayed unknown, and the model
(which makes clk_out unknown for an unknown band) gave the divider no clock. The testbench now
asserts both at 1 ns, as the logic testbench does.

**At ss the search around the model picked code 6, the transistors code 5.** Code 6 runs at
421.8 MHz at ss, 33.7 counts in a window, so a trial of code 6 is kept or rejected according to
the phase of the count, and the transistor run and the model run landed on different sides. Both
codes meet the frequency rows. The testbench now accepts every code that the successive
approximation can reach from the model's frequencies at 1.0 V, trying both outcomes of a trial
whose ideal count lies within one count of the threshold, and it requires the transistors' own
code to be one of them.

**A fault for the model.** A DAC unit that does not weigh like the others changes no row of the
searched band, because the search and the sweep see one code. We looked for a slip that keeps the
codes monotonic, since F must rise with the code for the fit. Activating a dummy of the common
centroid ties it to the b0 line of the middle row and gives two equal codes; a wider or shorter
unit needs new wiring. One unit of the 4-unit bit placed from the low-threshold nfet keeps the
geometry, passes DRC and LVS, and makes the bit weigh 5.5 to 6.4 units (b2_weight of the vco_dac
configuration: 1.38 to 1.60). In the fault run of ``signoff run signoff/vco.toml`` the model error
is 9.3 to 13.5% over the three corners, and at tt the search still ends at code 3.

**A comparison point could vanish.** The bench keys each point by code and control. With code 0
or 7 searched, the end points of that code (0.8 and 1.2 V) are also fit points of the sweep, and the
fit point replaced the comparison point, so the bench would have compared seven points and said
nothing. No sign-off corner searches code 0 or 7, but the crossings sf_1v80_27c and ss_1v62_85c do.
The bench now stops when a point is both, and when it has other than nine comparison points.

**The lag is taken at one code.** The model's first-order lag comes from the wake of the search
run, at code 4 and 1.0 V (7.2 ns at tt). Code 7 at 1.2 V wakes more slowly: with the pdcurrent deck
measuring edges 10 to 18 after enable (31 to 65 ns after pd falls), it read 553.2, 480.4 and
604.7 MHz at tt, ss and ff, about 2% below the settled 565.3, 488.6 and 618.3 MHz of the model
bench, while edges 5 to 15 read 573.5 MHz at tt, above it. The model's wake is therefore exact only
near the searched code at 1.0 V, which is where the search and the PLL start. The pdcurrent deck
keeps its edges 5 to 15 and says that the figure only shows the ring running.

Logic bench around the model
----------------------------

``benches/logic/run.py`` runs the band search around the model for the three corner sets and two
sets that no band can serve, and the reset test. It takes 84 s, two sets at a time.

**band_ovr lowered without pd left done over a partial code.** With band_ovr raised in the second
window and lowered after the schedule, the divider had stopped and the band register kept a partial
code, and after band_ovr fell band showed that code (2 at tt, 6 at ss) with done high and band_err
low, until the next pd. A pulse of band_ovr inside the schedule let the divided domain resume from
its frozen count, and the too-fast set then ended on code 2 with band_err low where it should end on
code 0 with band_err high. done must never report a code that no whole search selected. band_ovr now
holds the reference domain in reset and stops its clock, as pd does, so its fall starts a whole new
search with done low. The logic testbench checks both cases against the behavioural clock, and the
logic bench checks them around the model for every set.

**The ss set did not match its own search code.** At ss_1v62_m20c code 6 runs at 421.8 MHz, 33.7
counts in a window. The divider starts on the first VCO edge after a fixed reference edge, so the
phase of the count hardly moves with the phase of the pd release, and the model kept code 6 in five
searches of six where the transistors' one search rejected it. Both codes meet the frequency rows.
The bench now requires the code found and the transistors' code to be among the codes that the
model's frequencies allow, as the model bench's search check does.

**Run time.** At the model's default step of 5 ps one set took 48 s. The logic bench runs the model
at 10 ps, which still gives the fastest clock of these sets (811 MHz, code 7 of the too-fast set)
about 60 steps a half period, and one set takes 24 s.

**Picking the fastest corner by one code.** The script that derives the too-fast set first ranked
the corners by the frequency of code 1, which put tt (355.8 MHz) ahead of ff (355.2 MHz). It now
ranks them by the mean count over the eight codes, which picks ff.

Datasheet runs
--------------

**Supply level read from the edge.** The first pushing measurement printed the levels as 1.709,
1.889 and 1.979 V. A plateau can begin on the simulator's last point of a 5 ns supply edge, within
the 1 mV plateau tolerance, and the level was taken from that point. Each level is now the mean
supply over its measuring window.

**Noise summary entries are densities.** ngspice's per-device noise summary gives every entry in
V/sqrt(Hz), like the total. The split adds the squares of the device totals only, leaving out each
device's partial entries, and fails unless they add up to the total within 1%.

**Plain ngspice without the HSPICE compatibility.** signoff's start-up file sets
``ngbehavior=hsa``, which a plain ngspice run does not read, so the multi-finger devices would carry
about 14% more current. ``doc/noise_split.py`` writes its own start-up file with that mode and
stops if the log does not report it.

Flow of the band-search logic
-----------------------------

``flow/run_flow.py`` takes the logic through the kit's stock ORFS flow on sky130hd and times the
final database at the ss_100C_1v60 and ff_n40C_1v95 Liberty corners, one session each. The run of
the script by itself, with band_ovr restarting the search, gave 0 violations, 0.21 ns of setup
slack (slow corner) and 0.10 ns of hold slack (fast corner) with clk_vco at 1.60 ns.

**The flow did not find the RTL.** ORFS sets ``DESIGN_DIR`` only after it has read the design
configuration, so paths built from it came out empty. ``flow/config.mk`` finds its own folder from
``MAKEFILE_LIST``.

**The clock buffer swap matched nothing.** slang names each module after its instance, so deleting
``vco_band_search_clock_buffer`` or keeping the reference gate modules by name failed. The synthesis
hook renames the modules back to their plain names, retypes the instances with ``chtype``, and then
reads the kit buffer in place of the plain one.

**Removal from clear_sync to the divided domain missed.** The release of ``clear_sync`` reached the
divided-clock flip-flops 1.28 ns (slow) and 0.42 ns (fast) too late for the removal check, and the
flow could not repair it within a 1.6 ns period. The divider can first rise on the clk_vco edge that
releases clear_sync, but every divided flip-flop then holds its reset value at D, because the first
window opens three reference cycles later, so the release changes no flip-flop. The removal check on
that path is dropped and the recovery check stays. If the schedule or the reset values change, this
exception must be looked at again.

**Exceptions could vanish silently.** OpenSTA only warns when a name in an exception matches
nothing, so a renamed register would drop its exception. The SDC builds every exception through a
procedure that stops the flow when a pattern matches nothing.
