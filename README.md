# 400 MHz flat-gain ring VCO for SKY130

This is a ring-oscillator VCO hard macro for the clock PLL of a duty-cycled image sensor, built on
the SKY130 kit. It runs at 400 MHz from a 1.62 to 1.98 V supply over -20 to 85 C. Its tuning gain
stays nearly constant across the 0.8 to 1.2 V control range, because the ring runs on the current
of a source-degenerated V-to-I converter, and the ring frequency follows that current almost in
proportion. A 3-bit band DAC adds a fixed current per code to one standing unit, and band-search logic picks the code
once after enable with the control held at 1.0 V. The macro wakes from power-down well inside
150 ns, so the sensor can sleep between frames.

```
 vctrl --> [vco_vi] --+--> [vco_mirror] ===vbp,vbn===> [vco_ring] --> [vco_buf] --> clk_out
   lvt input, R_s,    |     wide-swing PMOS,               5 starved       level        (divider
   bias sink, ref     |     enable switches                stages          restoring     load)
             vbref ---+--> [vco_dac] <-- band[2:0]                                         |
   pd ----> en/enb to every analog block                                                   |
 ref_clk --> [vco_band_search] <-- clk_out ----------------------------------------------+
             band[2:0], done, band_err; pins pd, rst_n, band_ovr, band_in[2:0]
```

## Results

Every figure below comes from the `signoff run` of each configuration that `.ci/run` made of
commit 554e084 in a clean clone (21 min 31 s on 8 cores). The whole-circuit rows (`signoff/vco.toml`) run with vco_vi, vco_dac and vco_ring
extracted from their layouts (capacitance only) and vco_mirror and vco_buf on the schematic with
estimated wire loads, so every figure in the first table is *extracted core*. signoff labels these
rows "met on the schematic", because two blocks have no layout. The logic is co-simulated in
Icarus, and runs as kit transistor cells in the power-down bench and in the logic part of the
power bench. The model rows come from the model bench, which fits the real-number model to the
transistors at each corner and runs it in Icarus; the flow rows come from one run of the stock
ORFS flow, timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5%
derate. `signoff/vco.toml` ends SIGNOFF OPEN: every locked row is met at the three corners, and
the one failing item, the project row that asks ten mismatch samples at ss_1v62_m20c to keep
10 MHz below 360 MHz, is listed in `signoff/pending`. The project's own open items (the headroom budget
of the ring and mirror at code 7 and 1.2 V, the band's span at the hot crossings of 1.62 V, and the
untested figures of the block benches) stay listed in `signoff/pending`.

| figure | limit | aim | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c |
|---|---|---|---|---|---|
| frequency at 1.0 V after the search, MHz (`search.freq_mhz`) | 360 to 440 at tt, 340 to 460 at all | 400 | 409.8 | 406.9 | 391.0 |
| band code found (`search.code`) | | | 3 | 5 | 2 |
| reference cycles to done (`search.cycles`) | at most 64 | 61 | 60 | 60 | 60 |
| largest over smallest local gain, 0.8 to 1.2 V (`sweep.gain_ratio`) | at most 1.6 | 1.3 | 1.26 | 1.31 | 1.10 |
| frequency at 0.8 V, MHz (`sweep.f_low_mhz`) | at most 360 | 345 | 320.3 | 339.4 | 294.1 |
| frequency at 1.2 V, MHz (`sweep.f_high_mhz`) | at least 440 | 455 | 488.1 | 464.7 | 482.7 |
| frequency error 150 ns after enable, % (`wake.error_pct`) | at most 1 | | 0.003 | 0.048 | 0.058 |
| time to within 1% after enable, ns (`wake.settle_ns`) | | 50 | 38.5 | 45.1 | 28.7 |
| power at 400 MHz, mW (`power.total_mw`) | at most 1.2 at tt | 0.6 | 0.941 | not run | not run |
| power-down current, uA (`pdcurrent.idd_ua`) | at most 2 | 0.5 | 0.023 | 0.017 | 0.530 |
| phase noise at 1 MHz, estimate from `.noise`, dBc/Hz (`noise.pn_1mhz_dbc`, stretch) | at most -85 | -90 | -87.5 | -88.6 | -87.6 |
| duty cycle, % (`search.duty_pct`, stretch) | 45 to 55 | | 48.3 | 50.6 | 47.2 |
| frequency after a second search at 1.62 V, MHz (`research.freq_mhz2`) | 360 to 440 | | 405.9 | | |
| unknown outputs after reset, Icarus (`logic.reset_unknowns`) | 0 | | 0, run once with no corners | | |
| failed checks of the band search around the model, five committed sets (`logic.failures`) | 0 | | 0, run once with no corners | | |
| model against transistors, worst of nine points, % (`model.error_pct`) | at most 2 | 1 | 0.83 | 0.50 | 0.56 |
| band search around the fitted model, failed checks (`model.logic_failures`) | 0 | | 0 | 0 | 0 |
| code 7 at 1.0 V, fastest clock of a search, MHz (`model.freq_code7_mhz`) | below 625, the flow's clk_vco | | 501.8 | 436.1 | 549.0 |
| flow: routing DRC and antenna violations (`flow.violations`) | 0 | | 0, run once with no corners | | |
| flow: worst setup slack, ns (`flow.setup_slack_ns`) | at least 0 | positive | 0.181 (slow Liberty) | | |
| flow: worst hold slack, ns (`flow.hold_slack_ns`) | at least 0 | positive | 0.094 (fast Liberty) | | |
| worst of ten mismatch samples at 0.8 V, MHz (`cover_low_mismatch_ss`, project row) | at most 350 | | | 357.5 (listed) | |
| worst of ten mismatch samples at 1.2 V, MHz (`cover_high_mismatch_ss`, project row) | at least 450 | | | 460.4 | |
| largest local supply pushing over 90 mV steps, MHz/V (`pushing.max_local_mhz_per_v`, stretch) | at most 100 | | 86.2 | 201.3 | 91.9 |

With ten fixed-seed mismatch samples at tt_1v80_27c, the frequency at 0.8 V is at most 321.6 MHz
and the frequency at 1.2 V at least 469.6 MHz, so every sample keeps more than 15 MHz of margin at
both ends. At ss_1v62_m20c the nominal margins are 20.6 and 24.7 MHz, and ten samples there
reach 333.6 to 357.5 MHz at 0.8 V and 460.4 to 477.2 MHz at 1.2 V: all within the limits, three
with less than 10 MHz to spare at 0.8 V. The supply pushing at the searched code peaks at
201.3 MHz/V between 1.62 and 1.71 V at ss_1v62_m20c, over the 100 MHz/V of its stretch row. The power of 0.941 mW holds
0.864 mW of the analog macro at 480 uA and 0.077 mW of the logic as kit cells after done
(42.8 uA); it is within its limit of 1.2 mW and misses the 0.6 mW aim, mostly because the drawn
ring needs more current for 400 MHz. The aims for the gain ratio (1.31 at ss_1v62_m20c) and the
power-down current (0.53 uA at ff_1v98_85c) are missed narrowly, and the phase-noise estimate
misses its aim of -90 dBc/Hz by 2.5 dB at tt; `doc/design_notes.rst` says why. The cascode
headroom budget of the mirror and the ring is not met; `signoff/pending` has the figures.

Each drawn block has its own configuration of kind analog, which requires zero DRC errors (the
kit's KLayout deck and Magic's full rules), an LVS match and its row, on the block extracted with
resistance inside a testbench that carries its neighbours as schematics. All three end SIGNOFF
PASS.

| block | row | limit | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c | area, um^2 |
|---|---|---|---|---|---|---|
| vco_vi | G at 1.0 V, uA/V (`vi_gain.g_uav`) | 155 to 210 | 181.3 | 165.4 | 200.1 | 712 (26.5 x 26.9 um) |
| vco_dac | bit current over weight times a unit copy, b0 / b1 / b2 (`dac_ratio.b*_ratio`) | 0.990 to 1.003 | 0.995 / 0.995 / 0.994 | 0.996 / 0.995 / 0.995 | 0.995 / 0.995 / 0.994 | 311 (16.3 x 19.1 um) |
| vco_ring | C_eff = I / (f x vdd), fF (`ring_cap.ceff_ff`) | 200 to 425 | 287.5 | 222.9 | 387.3 | 1466 (43.1 x 34.1 um) |

`make crossings` ran the 22 crossings of the specification's ranges beyond the sign-off corners
with the core extracted, outside CI, and ten mismatch samples of the sweep at the three crossings
with the least margin. No crossing misses a locked row nominally: the search ends within 384.3 to
420.0 MHz at 1.0 V, the selected band covers 360 to 440 MHz, and the gain ratio is at most 1.594
(ss_rclow_1v62_85c). The hot crossings of 1.62 V keep the least: 0.1 MHz above 440 MHz at 1.2 V
at fs_1v62_85c and 4.4 MHz at ss_1v62_85c, where the band's span is 100.2 and 91.5 MHz. After
mismatch ss_1v62_85c keeps 0.8 and 1.0 MHz at the two ends, and one sample at fs_1v62_85c reaches
only 436.5 MHz at 1.2 V; these crossings lie beyond the sign-off corners and are listed. `doc/crossings.rst` has the matrix and
the worst sample at each sampled crossing. Rows that are not met yet, and parts that are not built
yet, are listed in `signoff/pending`.

![vco_ring layout](doc/figures/layout_vco_ring.png)

## Stability and start-up

No row of the sign-off covers loop stability or start-up, because the macro has neither a feedback
amplifier nor a self-biased block. The V-to-I converter takes its current from the control voltage
through R_s and its reference from a resistor, the mirror and the DAC copy those currents open-loop,
and the ring starts from a defined stopped state set by en.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the logic |
| vctrl | in | control voltage, 0.8 to 1.2 V in use, 0 to vdd allowed |
| clk_out | out | VCO clock, full swing, into the PLL divider |
| pd | in | 1 powers the macro down, asynchronous |
| rst_n | in | logic reset, active low, asynchronous assert |
| ref_clk | in | 50 MHz reference for the band search, gated off inside while pd = 1 or band_ovr = 1 |
| band_ovr, band_in[2:0] | in | band_ovr = 1 applies band_in and skips the search; its fall starts a search, as the fall of pd does |
| band[2:0], done | out | band code in use, and done = 1 once the search has ended or the override is applied |
| band_err | out | the search ended at code 7 still slow (count below 30) or at code 0 still fast (count of code 1 above 38) |

## Using it

Two commands do all the set-up and work from a clean clone:

- `make` builds the logic views and the drawn blocks' GDS, and runs the typical whole-circuit
  search and sweep, then prints their results table.
- `make test` runs what CI runs: it builds everything from source, runs `signoff run` on each
  configuration in `signoff/`, prints `signoff/pending`, and runs the tests of the bench
  measurements and the logic testbench.

`.ci/run` installs the packages that these need and calls `make test`.

### The model in a chip simulation

`model/vco_model.sv` stands in for the transistors in chip simulations. It takes a real `vctrl`,
`band[2:0]` and `pd` and makes `clk_out`, with f = F(a(vctrl) + band): F is the frequency of the
eight codes at 1.0 V, and a(v) the V-to-I current in DAC units, counted from 1.0 V. pd holds clk_out
high, as vco_buf does, and an unknown band or pd makes it unknown. After pd falls the frequency
follows a first-order lag taken from the wake of each corner.

```
iverilog -g2012 -o chip.vvp model/vco_model.sv rtl/vco_band_search.sv chip_tb.sv
vvp chip.vvp +vco_model_params=model/params/ss_1v62_m20c.params
```

| parameter | default | meaning |
|---|---|---|
| PARAMS | `model/params/tt_1v80_27c.params` | parameter set, overridden by `+vco_model_params=PATH` |
| STEP_NS | 0.005 | fixed integration step; clk_out toggles on the step where the phase crosses a half cycle |
| NOISE | 1 | Gaussian noise at the control input, rms sqrt(S_v / (2 STEP)), with S_v the control-input density at 1 MHz |
| SEED | 1 | seed of the noise |

The sets in `model/params/` are fitted by the model bench of a `signoff run` at each corner, on the
extracted core, and written by `python3 model/make_params.py build/signoff/vco`; each file says so
in its first line. The model reads a set strictly: a missing, unknown or unreadable entry, or codes
that do not rise, stop the simulation. Inside 0.8 to 1.2 V the model meets the transistors within
the model_error row; outside it, a(v) runs straight between measured points of the code that the
search selected at that corner, so other codes far from 1.0 V are less exact there. The model has
no supply or temperature input (the sets carry the corners), its noise is white, and its lag acts
on every change of frequency, band switching included. The lag is fitted to the wake at code 4 and
1.0 V; code 7 at 1.2 V wakes more slowly on the transistors (`doc/design_notes.rst`, Real-number
model).

Longer runs stay outside CI, and their results are committed:

- `make crossings` runs the block benches and the whole-circuit search, sweep and wake at the 22
  crossings of process, supply, temperature and passives beyond the sign-off corners, with ten
  mismatch samples of the sweep at those named in `CROSSINGS_SAMPLED`, and writes
  `doc/crossings_extracted.rst` (`CROSSINGS_NETLIST=schematic` runs the schematics instead).
  `doc/crossings.rst` discusses the results.
- `make pictures` writes the layout pictures in `doc/figures/`.
- `make datasheet` runs the per-device noise split and writes the datasheet's plots, the supply
  pushing among them, from a finished `signoff run signoff/vco.toml` in `build/signoff/vco` (it
  needs matplotlib, from pip). `doc/datasheet.md` is the datasheet.

### Tools

The project needs these tools on the path: ngspice 45 with XSPICE and d_cosim for Icarus
(`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, Magic (for the layout scripts), Python 3
with pytest, the SKY130 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (the
flow of the band-search logic, with OpenROAD and Yosys), and `signoff`, which runs Magic, Netgen and KLayout
for DRC, LVS and extraction. `make pictures` needs the klayout module in `$PYTHON_EXE`, and `make datasheet` matplotlib. The project's sign-off is `signoff run`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | the five analog blocks and `vco_core`, hand-written SPICE |
| `layout/` | Magic Tcl scripts of the drawn blocks (vco_vi, vco_dac, vco_ring), from the kit's device generators |
| `rtl/` | band-search logic, its d_cosim wrapper, the Yosys script and the cell-netlist writer |
| `model/` | the real-number model, its fit and comparison (`vco_fit.py`), and the committed parameter sets with their generator |
| `flow/` | the ORFS configuration, SDC and script that take the band-search logic to a routed layout and print its violations and slack |
| `benches/` | whole-circuit ngspice decks, the shared stimulus, the measurement scripts, the model bench and its Icarus testbenches in `benches/model/`, the crossing corners, and block benches in `benches/blocks/` |
| `signoff/` | the sign-off configurations (the whole circuit and each drawn block), the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and block benches, the logic testbench, and planted faults |
| `doc/` | the design review table, the design notes, the crossings tables and the layout pictures |
