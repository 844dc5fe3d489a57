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
commit 7cc2e5d in a clean clone (24 min 29 s on 8 cores; the later commits change only documents
and `signoff/pending`). The whole-circuit rows (`signoff/vco.toml`) run with vco_vi, vco_dac and
vco_ring extracted from their layouts (capacitance only) and vco_mirror and vco_buf on the
schematic with estimated wire loads, so every figure in the first table is *extracted core*.
signoff labels these rows "met on the schematic", because two blocks have no layout. The logic is
co-simulated in Icarus, and runs as kit transistor cells in the power-down bench and in the logic
part of the power bench. The model rows come from the model bench, which fits the real-number
model to the transistors at each corner and runs it in Icarus; the flow rows come from one run of
the stock ORFS flow, timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with
a 5% derate. `signoff/vco.toml` ends SIGNOFF PASS: every locked row is met at the three corners,
and so are the project rows cover_low_mismatch_ss and cover_high_mismatch_ss. The stretch row
pushing_local is missed at all three corners and is printed as missed. The project's own open
items (the headroom budget of the ring starvers and the mirror at code 7 and 1.2 V at some points
of 1.62 V, and the band's span at the crossing ss_1v98_85c, 1.2 MHz short) stay listed in
`signoff/pending`.

| figure | limit | aim | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c |
|---|---|---|---|---|---|
| frequency at 1.0 V after the search, MHz (`search.freq_mhz`) | 360 to 440 at tt, 340 to 460 at all | 400 | 393.1 | 407.8 | 395.6 |
| band code found (`search.code`) | | | 4 | 6 | 4 |
| reference cycles to done (`search.cycles`) | at most 64 | 61 | 60 | 60 | 60 |
| largest over smallest local gain, 0.8 to 1.2 V (`sweep.gain_ratio`) | at most 1.6 | 1.3 | 1.05 | 1.13 | 1.06 |
| frequency at 0.8 V, MHz (`sweep.f_low_mhz`) | at most 360 | 345 | 292.1 | 321.2 | 300.7 |
| frequency at 1.2 V, MHz (`sweep.f_high_mhz`) | at least 440 | 455 | 491.4 | 488.8 | 492.7 |
| tuning gain K at lock, 1.0 V, MHz/V (`noise.gain_mhz_per_v`) | | | 498.7 | 419.5 | 484.1 |
| frequency error 150 ns after enable, % (`wake.error_pct`) | at most 1 | | 0.100 | 0.030 | 0.008 |
| time to within 1% after enable, ns (`wake.settle_ns`) | | 50 | 24.4 | 29.9 | 20.3 |
| slowest bias node to within 1% after enable, ns (`wake.*_settle_ns`) | | | 21.9 | 32.4 | 17.9 |
| power at 400 MHz, mW (`power.total_mw`) | at most 1.2 at tt | 0.6 | 0.950 | not run | not run |
| power-down current, uA (`pdcurrent.idd_ua`) | at most 2 | 0.5 | 0.024 | 0.017 | 0.687 |
| phase noise at 1 MHz, estimate from `.noise`, dBc/Hz (`noise.pn_1mhz_dbc`, stretch) | at most -85 | -90 | -86.2 | -86.0 | -86.3 |
| duty cycle, % (`search.duty_pct`, stretch) | 45 to 55 | | 49.1 | 50.5 | 48.2 |
| frequency after a second search at 1.62 V, MHz (`research.freq_mhz2`) | 360 to 440 | | 402.4 | | |
| unknown outputs after reset, Icarus (`logic.reset_unknowns`) | 0 | | 0, run once with no corners | | |
| failed checks of the band search around the model, five committed sets (`logic.failures`) | 0 | | 0 of 338, run once with no corners | | |
| model against transistors, worst of nine points, % (`model.error_pct`) | at most 2 | 1 | 0.66 | 1.05 | 0.83 |
| band search around the fitted model, failed checks (`model.logic_failures`) | 0 | | 0 | 0 | 0 |
| code 7 at 1.0 V, fastest clock of a search, MHz (`model.freq_code7_mhz`) | below 625, the flow's clk_vco | | 482.0 | 428.1 | 501.6 |
| flow: routing DRC and antenna violations (`flow.violations`) | 0 | | 0, run once with no corners | | |
| flow: worst setup slack, ns (`flow.setup_slack_ns`) | at least 0 | positive | 0.205 (slow Liberty) | | |
| flow: worst hold slack, ns (`flow.hold_slack_ns`) | at least 0 | positive | 0.100 (fast Liberty) | | |
| worst of ten mismatch samples at 0.8 V, MHz (`cover_low_mismatch_ss`, project row) | at most 350 | | | 339.2 | |
| worst of ten mismatch samples at 1.2 V, MHz (`cover_high_mismatch_ss`, project row) | at least 450 | | | 480.9 | |
| largest local supply pushing over 90 mV steps, MHz/V (`pushing.max_local_mhz_per_v`, stretch) | at most 100 | | 110.6 | 129.4 | 105.4 |

With ten fixed-seed mismatch samples at tt_1v80_27c, the frequency at 0.8 V is at most 318.3 MHz
and the frequency at 1.2 V at least 488.0 MHz, so every sample keeps more than 40 MHz of margin at
both ends. At ss_1v62_m20c the nominal margins are 38.8 and 48.8 MHz, and the ten samples there
keep at least 20.8 MHz below 360 MHz (339.2 MHz, sample 6) and 40.9 MHz above 440 MHz (480.9 MHz,
sample 2). The tuning gain K at lock is the small-signal gain of the noise bench in the band that
the search found. The supply pushing at the searched code peaks at 129.4 MHz/V between 1.62 and
1.71 V at ss_1v62_m20c, over the 100 MHz/V of its stretch row, and reaches 110.6 and 105.4 MHz/V
between 1.89 and 1.98 V at tt and ff. The power of 0.950 mW holds 0.873 mW of the analog macro at
485.3 uA and 0.077 mW of the logic as kit cells after done (42.8 uA); it is within its limit of
1.2 mW and misses the 0.6 mW aim, mostly because the drawn ring needs more current for 400 MHz. The
aim for the power-down current is missed at ff_1v98_85c (0.687 uA), and the phase-noise estimate
misses its aim of -90 dBc/Hz by 3.7 to 4.0 dB; `doc/design_notes.rst` says why. The headroom
budget of the ring starvers and the mirror is not met at some points of 1.62 V; `signoff/pending`
has the figures.

Each drawn block has its own configuration of kind analog, which requires zero DRC errors (the
kit's KLayout deck and Magic's full rules), an LVS match and its row, on the block extracted with
resistance inside a testbench that carries its neighbours as schematics. All three end SIGNOFF
PASS in the same `.ci/run`.

| block | row | limit | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c | area, um^2 |
|---|---|---|---|---|---|---|
| vco_vi | G at 1.0 V, uA/V (`vi_gain.g_uav`) | 155 to 210 | 181.3 | 165.4 | 200.1 | 712.3 (26.5 x 26.9 um) |
| vco_dac | bit current over weight times a unit copy, b0 / b1 / b2 (`dac_ratio.b*_ratio`) | 0.990 to 1.003 | 0.995 / 0.995 / 0.994 | 0.996 / 0.995 / 0.995 | 0.995 / 0.995 / 0.994 | 311.0 (16.3 x 19.1 um) |
| vco_ring | C_eff = I / (f x vdd), fF (`ring_cap.ceff_ff`) | 206 to 431 | 293.5 | 225.7 | 393.5 | 1172.8 (43.1 x 27.2 um) |

`make crossings` ran the 22 crossings of the specification's ranges beyond the sign-off corners,
and the other points of the headroom budget at 1.62 V, with the core extracted, outside CI, from
commit dca0b2d, with ten mismatch samples of the sweep at the three crossings with the least
margin. No point misses a locked row nominally: the search ends within 381.3 to 419.2 MHz at
1.0 V, the selected band keeps at least 30.3 MHz below 360 MHz and 28.7 MHz above 440 MHz, and the
gain ratio is at most 1.243 (ss_rclow_1v62_85c). After mismatch the worst sample keeps 19.1 MHz
(ss_1v98_85c at 0.8 V). The span of the selected band at ss_1v98_85c is 1.2 MHz short of 80 MHz
plus the step plus one count plus 30 MHz, and the headroom budget of the ring starvers and the
mirror is not met at some points of 1.62 V; both are listed in `signoff/pending`.
`doc/crossings.rst` has the matrix, what moved against the grid before the band plan, and the
worst sample at each sampled crossing.

![vco_ring layout](doc/figures/layout_vco_ring.png)

## Stability and start-up

No row of the sign-off covers loop stability or start-up, because the macro has neither a feedback
amplifier nor a self-biased block. The V-to-I converter takes its current from the control voltage
through R_s and its reference from a resistor, the mirror and the DAC copy those currents open-loop,
and the ring starts from a defined stopped state set by en. The reference resistor keeps its own
power-down switch, and the cascode bias vbpc is fed from vbref through its own sink and diode, not
from the mirror's output. The wake bench reads vbref, vbp, vbpc and vbn inside the core: vbpc
starts at vdd and falls only once vbref is up, and until then vbp falls up to 737 mV below its
settled level and the ring stays stopped; every node is within 1% after 17.9 to 32.4 ns
(`doc/design_notes.rst`, Bias nodes at wake).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the logic |
| vctrl | in | control voltage, 0.8 to 1.2 V in use, 0 to vdd allowed |
| clk_out | out | VCO clock, full swing, into the PLL divider |
| pd | in | 1 powers the macro down, asynchronous |
| rst_n | in | logic reset, active low, asynchronous assert |
| ref_clk | in | 50 MHz reference for the band search, gated off inside while pd = 1 or band_ovr = 1 |
| band_ovr, band_in[2:0] | in | band_ovr = 1 applies band_in and skips the search; its fall starts a search, as the fall of pd does; band_in must be a code found by a search at the present supply and temperature |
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
