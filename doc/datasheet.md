# VCO macro datasheet

The macro is a 400 MHz ring-oscillator VCO for the clock PLL of a duty-cycled image sensor, built
on SKY130. The ring runs on the current of a source-degenerated V-to-I converter, and its
frequency follows that current almost in proportion, so the tuning gain stays nearly flat across
the 0.8 to 1.2 V control range. A 3-bit band DAC adds a fixed current per code to that of the
V-to-I converter. After each enable, while the chip holds the control at 1.0 V, band-search
logic counts the divided clock against a 50 MHz reference and sets the band code by successive
approximation. The macro wakes from power-down within about 50 ns, so the sensor can sleep
between frames.

```
 vctrl --> [vco_vi] --+--> [vco_mirror] ===vbp,vbn===> [vco_ring] --> [vco_buf] --> clk_out
   lvt input, R_s,    |     wide-swing PMOS,               5 starved       level        (divider
   bias sink, ref     |     enable switches                stages          restoring     load)
             vbref ---+--> [vco_dac] <-- band[2:0]                                         |
   pd ----> en/enb to every analog block                                                   |
 ref_clk --> [vco_band_search] <-- clk_out ----------------------------------------------+
             band[2:0], done, band_err; pins pd, rst_n, band_ovr, band_in[2:0]
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| vctrl | in | control voltage, 0.8 to 1.2 V in use, 0 V to vdd allowed |
| clk_out | out | full-swing VCO clock into the PLL divider |
| pd | in | 1 powers the macro down, asynchronous |
| rst_n | in | logic reset, active low, asserted asynchronously |
| ref_clk | in | 50 MHz reference for the band search, gated off inside while pd = 1 or band_ovr = 1 |
| band_ovr | in | 1 applies band_in[2:0] and skips the search; its fall starts a search, as the fall of pd does; band_in must be a code found by a search at the present supply and temperature |
| band_in[2:0] | in | band code applied while band_ovr = 1 |
| band[2:0] | out | band code in use |
| done | out | 1 once the search has ended or the override is applied |
| band_err | out | 1 when the search ended at code 7 still slow (count below 30) or at code 0 still fast (count of code 1 above 38) |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| control in use | 0.8 to 1.2 V, held at 1.0 V during the band search. The band plan leaves no allowance for an error in this voltage: held at 0.95 V at tt, 1.98 V, 85 C, the search selects code 7, which gives 360.7 MHz at 0.8 V (one-off run, extracted core, `doc/design_notes.rst`, Band code away from its search). |
| reference | 50 MHz |
| output load | divider input, two sky130_fd_sc_hd__dfxtp_1 clock pins and 20 fF of wire, on a supply of its own |

Every figure below is taken at three corners of process, supply and temperature:

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt_1v80_27c | tt | 1.80 V | 27 C | typical |
| ss_1v62_m20c | ss | 1.62 V | -20 C | high |
| ff_1v98_85c | ff | 1.98 V | 85 C | low |

The benches drive vctrl through 1 kohm, the logic pins through 100 ohm and ref_clk through 50 ohm
with 200 ps edges.

## Operation

When pd falls, the bias chain and the ring start from a defined stopped state and the search
starts on the next reference edges. It tries code 4, then a code two steps up or down, then one
more step, and each trial counts the clock divided by four over 16 reference cycles. done rises 60
or 61 reference cycles after the enable, which is about 1.2 us. The code stays in place until the
next pd or rst_n, so the PLL can take over the control as soon as done is high.
For example, at tt_1v80_27c the search tries codes 4, 6 and 5, keeps code 4 and gives 393.1 MHz
at 1.0 V control.

With band_ovr = 1 the logic skips the search, applies band_in and raises done. A chip that has
stored a code from an earlier search can use this to wake without the 1.2 us search. A code selects
its band for the supply and temperature of the search that found it. A code found at one end of the
temperature range and used at the other, or carried across the supply range, can leave 360 or
440 MHz outside 0.8 to 1.2 V control, so a stored or held code must be replaced by a new search
once supply or temperature has moved. For example, code 5, which the search selects at ss, 1.98 V
and -20 C, gives only 427.0 MHz at 1.2 V control at 85 C (one-off run, extracted core,
`doc/design_notes.rst`, Band code away from its search). band_ovr holds the search in reset as pd
does, so when it falls, done drops and a whole new search runs. done never reports a code that no
whole search selected. band_err flags a search that ran out of codes at either end, where the ring
is too slow at code 7 or too fast at code 0 for the search to reach its target.

In power-down the V-to-I branch is opened by a series switch, the mirror is switched off and vbref
is clamped to vss, and the reference is gated off inside the logic.

## Results

The figures come from the `signoff run signoff/vco.toml` that `.ci/run` made of commit 7cc2e5d in
a clean clone (spec stage 856 s, faults 311 s, verdict SIGNOFF PASS, with every locked row and the
project rows cover_low_mismatch_ss and cover_high_mismatch_ss met, and the stretch row
pushing_local missed). The later commits change only documents and `signoff/pending`. In every
whole-circuit bench vco_vi, vco_dac and vco_ring are extracted from their layouts (capacitance
only), and vco_mirror and vco_buf are schematics with estimated wire loads. We call this the
*extracted core*. signoff labels these rows "met on the schematic", because two blocks have no
layout. The supply pushing is a bench of the same run, described in its own section below.

| figure | limit | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c | netlist | bench |
|---|---|---|---|---|---|---|
| frequency at 1.0 V after the search, MHz | 360 to 440 at tt, 340 to 460 at every corner | 393.1 | 407.8 | 395.6 | extracted core | search |
| band code found | | 4 | 6 | 4 | extracted core | search |
| reference cycles to done | at most 64 | 60 | 60 | 60 | extracted core, logic co-simulated | search |
| band_err after a good search | 0 (project row) | 0 | 0 | 0 | extracted core | search |
| largest over smallest local gain, 0.8 to 1.2 V | at most 1.6 | 1.05 | 1.13 | 1.06 | extracted core | sweep |
| local gain, smallest to largest, MHz/V | | 485 to 507 | 392 to 441 | 463 to 489 | extracted core | sweep |
| tuning gain K at lock (1.0 V, searched code, small-signal), MHz/V | | 498.7 | 419.5 | 484.1 | extracted core | noise |
| frequency at 0.8 V, MHz (coverage) | at most 360 | 292.1 | 321.2 | 300.7 | extracted core | sweep |
| frequency at 1.2 V, MHz (coverage) | at least 440 | 491.4 | 488.8 | 492.7 | extracted core | sweep |
| worst of 10 mismatch samples at 0.8 V / 1.2 V, MHz | at most 360 / at least 440; at ss 350 / 450 (project rows) | 318.3 / 488.0 | 339.2 / 480.9 | not run | extracted core | sweep |
| frequency error 150 ns after enable, % | at most 1 | 0.100 | 0.030 | 0.008 | extracted core | wake |
| time to within 1% after enable, ns | | 24.4 | 29.9 | 20.3 | extracted core | wake |
| slowest of vbref, vbp, vbpc and vbn to within 1% after enable, ns | | 21.9 (vbp, vbn) | 32.4 (vbpc) | 17.9 (vbp, vbpc, vbn) | extracted core | wake |
| vbp's lowest point after enable below its settled level, mV | | 735 | 737 | 571 | extracted core | wake |
| power at 400 MHz, mW | at most 1.2 at tt | 0.950 | not run | not run | extracted core, logic as kit cells | power |
| power-down current, uA | at most 2 | 0.024 | 0.017 | 0.687 | extracted core, logic as kit cells | pdcurrent |
| phase noise at 1 MHz, estimate from .noise, dBc/Hz (stretch) | at most -85 | -86.2 | -86.0 | -86.3 | extracted core | noise |
| duty cycle at the divider input, % (stretch) | 45 to 55 | 49.1 | 50.5 | 48.2 | extracted core | search |
| model error against the transistors, % | at most 2 | 0.66 | 1.05 | 0.83 | model against extracted core | model |
| code 7 at 1.0 V, the fastest clock of a search, MHz | at most 625 (project row) | 482.0 | 428.1 | 501.6 | extracted core | model |
| code 7 at 1.2 V, the fastest output in use, MHz | | 573.7 | 506.8 | 596.8 | extracted core | model |
| supply pushing, least-squares slope over 1.62 to 1.98 V, MHz/V | | -79.3 | +53.3 | -88.1 | extracted core | pushing |
| supply pushing, largest local slope over 90 mV, MHz/V (stretch) | at most 100 (project row) | 110.6 | 129.4 | 105.4 | extracted core | pushing |
| frequency after a second search at 1.62 V, MHz | 360 to 440 (project row) | 402.4 | not run | not run | extracted core | research |

A few of these need a word. The limits are the specification's, except the three marked as
project rows, which the sign-off configuration adds. signoff runs ten fixed-seed mismatch samples at
tt_1v80_27c for the locked rows, and ten at ss_1v62_m20c for two project rows that ask 10 MHz to
spare in every sample; there the samples keep at least 20.8 MHz below 360 MHz and 40.9 MHz above
440 MHz. Power is specified at typical, so the power bench runs only there, with the control
trimmed to 1.013 V for 399.6 MHz. It holds 0.873 mW of the analog macro (485.3 uA) and 0.077 mW of
the logic as kit cells after done (42.8 uA). The second search (research bench) runs once at
tt_1v80_27c, because the bench itself moves the supply from 1.80 to 1.62 V; its first search, at
1.80 V and 0.85 V control, ends on code 7 and its second, at 1.62 V and 1.0 V, on code 4 after
61 reference cycles.

K at lock is the small-signal gain from vctrl to the frequency in the band that the search found,
as the noise bench computes it for the phase-noise estimate; a loop designer takes it, with the
local gains of the sweep, for the loop's bandwidth and phase margin. It is lowest at ss_1v62_m20c
(419.5 MHz/V) and highest at tt (498.7 MHz/V), a spread of 1.19 between corners, on top of the
gain ratio inside each band.

The phase noise is an estimate from .noise. ngspice has no periodic noise analysis, so the noise
bench refers the small-signal noise of the vbp and vbn bias branches to vctrl and multiplies it by
the tuning gain, L = K^2 S_v / (2 f^2). It reads 139.1, 168.0 and 141.4 nV/sqrt(Hz) at 1 MHz at
tt, ss and ff, with the K above. The ring's own jitter is not in it.

The model error is the largest of nine comparison points per corner that the fit has not used. It
is worst at code 0 and 0.8 V at every corner (at ss 167.2 MHz on transistors, 169.0 MHz in the
model). Around the model the band search ends at code 5 at tt_1v80_27c, where the transistors find
code 4. The two codes run at 393.2 and 423.2 MHz there, which puts the count of code 4 within one
of the search threshold, so either code is a correct result. The model bench's search check
accepts both and reports 0 failed checks at every corner.

The code 7 limit of 625 MHz comes from the logic's timing. The fastest clock that the search can
see must stay below the 1.60 ns clock of the band-search flow. That flow routes with no violation and
keeps 0.205 ns of setup and 0.100 ns of hold slack over its slow and fast corners, and the
logic's reset test sees no unknown output. The logic bench runs the band search around the model
for the three corner sets and two sets that no band can serve, 338 checks in all, and none fails.

## Supply pushing

The pushing bench runs the band search at the corner's own supply and 1.0 V control. Once done is
high the logic holds the code, and vdd steps through 1.62, 1.71, 1.80, 1.89 and 1.98 V with 5 ns
edges, about 100 ns a level, while the divider keeps its own supply. The frequency of each level is
taken over its last 40 ns, and the pushing figure is the least-squares slope of frequency against
vdd; the largest local slope is the largest |df/dvdd| between neighbouring levels, 90 mV apart.
It is a bench of the sign-off (`benches/pushing.sp`, measured by `benches/vcomeas.py pushing`) and
took 107 to 120 s a corner in that run. No row of the specification judges it; the project's
stretch row pushing_local bounds the local slope at 100 MHz/V and prints its miss at all three
corners.

| vdd | tt_1v80_27c, code 4 | ss_1v62_m20c, code 6 | ff_1v98_85c, code 4 |
|---|---|---|---|
| 1.62 V | 402.41 MHz | 407.81 MHz | 427.02 MHz |
| 1.71 V | 399.38 MHz | 419.45 MHz | 421.65 MHz |
| 1.80 V | 393.09 MHz | 426.46 MHz | 414.14 MHz |
| 1.89 V | 384.24 MHz | 428.85 MHz | 405.11 MHz |
| 1.98 V | 374.28 MHz | 427.09 MHz | 395.63 MHz |
| slope | -79.3 MHz/V | +53.3 MHz/V | -88.1 MHz/V |
| largest local slope | -110.6 MHz/V (1.89 to 1.98 V) | +129.4 MHz/V (1.62 to 1.71 V) | -105.4 MHz/V (1.89 to 1.98 V) |

The curves are not straight, so the slope is only a summary. At tt and ff the frequency falls
with the supply, faster towards the top of the range, where the local slope reaches -105 to
-111 MHz/V. At ss_1v62_m20c the slope is +129 MHz/V between 1.62 and 1.71 V and turns to
-20 MHz/V at the top. For example, 10 mV of supply ripple at 1.62 V and ss moves the clock by
about 1.3 MHz, as much as 3 mV on vctrl at that corner's K of 419.5 MHz/V.

Each level was settled when measured: the two halves of every 40 ns window agree within 0.032%.
At tt and ff the level at the corner's own supply comes after the larger steps, and it still
matches the frequency of the search bench within 0.04 MHz.

## Figures

The figures are written by `doc/datasheet_plots.py` from the run folders named above, and each
names its run and netlist in its footer. `make datasheet` writes them again from the run in
`build/signoff/vco`, after the noise split.

![Tuning curves](figures/datasheet_tuning.png)

The tuning curves show the fitted model of each corner for all eight codes from 0 V to vdd, with
the transistor points of the model bench as markers. Below about 0.4 V the V-to-I converter
carries almost no current and the DAC units alone drive the ring, so the curves are flat there;
code 0 has no unit, so the ring nearly stops. Outside 0.8 to 1.2 V the model is made of straight
pieces through transistor runs at 0, 0.4, 0.6, 1.4 and 1.6 V and vdd, which have no markers. The
grey band is the control range in use and the orange band the 360 to 440 MHz that some code must
cover.

![Local gain](figures/datasheet_gain.png)

The local gain is the frequency step of each 50 mV step of the sweep bench, in the band that the
search found. The largest over the smallest is 1.05, 1.13 and 1.06 at tt, ss and ff. At
ss_1v62_m20c it falls from 441 to 392 MHz/V as the control rises; at tt and ff it stays within
5% of its mean.

![Wake](figures/datasheet_wake.png)

The first full period starts 12 to 23 ns after enable, and the ring runs up to 2.2 times as fast for
a few periods while the bias nodes settle. Every corner is within 1% of its settled frequency
before 30 ns. At 150 ns the remaining error (middle) is at the level of the period-to-period
scatter of the simulation. The right panel shows the bias nodes inside the core at ss_1v62_m20c,
as the wake bench writes them. vbpc is held at vdd in power-down and falls only once vbref is up
and its sink conducts; until then the mirror's cascodes are off, vbp falls to 0.06 V and vbn stays
near 0 V, so the ring stays stopped. Each node is within 1% of its settled level after 17.9 to
32.4 ns at the three corners (vbpc after 20.0, 32.4 and 17.9 ns at tt, ss and ff), and vbp's
lowest point is 735, 737 and 571 mV below its settled level.

![Band search](figures/datasheet_search.png)

The band search tries code 4, then 2 or 6, then one more code, and done rises at 1.2 us. At tt
and ff the third trial, code 5, is too fast and the search goes back to code 4; at ss_1v62_m20c
code 7 is too fast and it goes back to code 6. The spikes to code 7 at the step from 6 to 5 last
29 to 39 ps, while the band bits change one after the other.

![Phase noise](figures/datasheet_noise.png)

The left panel is the estimate from .noise at each corner. The split on the right is a separate
run of `doc/noise_split.py`, which takes the noise bench's deck from the run folder at
tt_1v80_27c and runs plain ngspice on it with ngspice's per-device noise summary. The vbn diode of
the mirror gives 49.0% of the noise power at vctrl, the vbref diode 30.6% and the four DAC units of
code 4 another 10.4%. R_s and the V-to-I's input fingers give 0.45% and 0.10%.

![Supply pushing](figures/datasheet_pushing.png)

The points are the settled frequency at each supply level and the lines the least-squares fit
whose slope the table gives.

![Power](figures/datasheet_power.png)

Power at tt splits into the analog macro and the logic as kit cells after done. The power-down
current is taken 4 to 5 us after pd rises with code 7 applied and ref_clk running. It is highest at
ff_1v98_85c, where the stopped ring stages leak through their off lvt devices.

## Area

Each drawn block has a configuration of its own. Its `signoff run` requires zero DRC errors and an
LVS match, and reports the area of the layout. The areas below are from those runs in the
same `.ci/run` of commit 7cc2e5d.

| block | area, um^2 | size |
|---|---|---|
| vco_vi | 712.3 | 26.5 x 26.9 um |
| vco_dac | 311.0 | 16.3 x 19.1 um |
| vco_ring | 1172.8 | 43.1 x 27.2 um |

vco_mirror and vco_buf are not drawn yet, so the macro has no total area.

![vco_vi layout](figures/layout_vco_vi.png)

![vco_dac layout](figures/layout_vco_dac.png)

![vco_ring layout](figures/layout_vco_ring.png)

## Using the model

`model/vco_model.sv` is the real-number model for chip simulations. It computes the frequency as
F(a(vctrl) + band), with the current counted in DAC units, follows it through a first-order lag
and integrates the phase. The lag also sets the wake after pd falls. Noise enters at the control
input as one Gaussian sample per step.

| port | direction | type | description |
|---|---|---|---|
| vctrl | in | real | control voltage, V |
| band | in | logic [2:0] | band code |
| pd | in | logic | 1 stops the clock high and resets the phase |
| clk_out | out | logic | VCO clock |

An unknown pd or band makes clk_out unknown.

| parameter | default | description |
|---|---|---|
| PARAMS | "model/params/tt_1v80_27c.params" | parameter set, read at time zero |
| STEP_NS | 0.005 | time step, ns |
| NOISE | 1 | 0 turns the control noise off |
| SEED | 1 | seed of the noise samples |

`model/params/` holds one set for each corner (tt_1v80_27c.params, ss_1v62_m20c.params and
ff_1v98_85c.params). `model/make_params.py` writes them from the model bench of a sign-off run. The
plusarg `+vco_model_params=FILE` replaces PARAMS for every instance, so one build can run any
corner. A missing, unknown or unreadable entry stops the simulation. For example:

```
iverilog -g2012 -o tb.vvp model/vco_model.sv rtl/vco_band_search.sv my_tb.sv
vvp -n tb.vvp +vco_model_params=model/params/ss_1v62_m20c.params
```

The noise sample has an rms of noise_nv x sqrt(1 / (2 STEP_NS)), white up to half the step rate.
With the default step and the 143 nV/sqrt(Hz) of tt_1v80_27c that is about 45 mV per step, so a
large sample is normal. Set NOISE to 0 for a clean clock, and change SEED between runs that must
draw different noise. A longer STEP_NS runs faster, but it quantises the edges to the step.

## What these figures do not cover

- vco_mirror and vco_buf have no layout, so every whole-circuit figure uses their schematics with
  estimated wire loads.
- The headroom budget of the ring starvers and the mirror is not met at some points of 1.62 V, and
  the span of the selected band at the crossing ss_1v98_85c is 1.2 MHz short of what landing
  anywhere in the search's window needs. `signoff/pending` has the figures.
- The power bench and the second search run at tt_1v80_27c only, and the mismatch samples at
  tt_1v80_27c and ss_1v62_m20c; `make crossings` adds ten samples at three crossings, outside CI
  (`doc/crossings.rst`).
- The per-device noise split ran at tt_1v80_27c only.
- Coverage of 360 to 440 MHz is judged only in the band that a search found at the same supply
  and temperature, with the control at 1.0 V during that search. The pushing bench carries the
  found code across the supply, but at 1.0 V control only. The coverage of a stored code carried
  to another supply or temperature, and of a band searched with the control off 1.0 V, is not
  measured in the sign-off. Three one-off runs of these cases are in `doc/design_notes.rst`
  (Band code away from its search).
- Supply pushing is judged only by the project's stretch row pushing_local, and was run once at
  each corner with the code that the search found. No mismatch samples were run for it.
