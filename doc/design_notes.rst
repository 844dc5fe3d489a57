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


Whole-circuit benches
---------------------

The first search run at tt_1v80_27c read 6.3 GHz at the divider input and a swing of 1.8e6%,
and the table of the run stopped at 975 ns although the transient ran to 1.55 us. The decks used
``.option interp`` to write the table on a fixed 20 ps grid, and with the XSPICE bridges and the
d_cosim logic in the circuit that option wrote values that did not belong to the waveform. The
same deck without the option showed the ring running at 433 MHz with code 4. The option was
dropped from every deck, and the tables now hold the simulator's own time points.

