# 400 MHz flat-gain ring VCO for SKY130

This is a ring-oscillator VCO hard macro for the clock PLL of a duty-cycled image sensor, built on
the SKY130 kit. It runs at 400 MHz from a 1.62 to 1.98 V supply over -20 to 85 C. Its tuning gain
stays nearly constant across the 0.8 to 1.2 V control range, because the ring runs on the current
of a source-degenerated V-to-I converter, and the ring frequency follows that current almost in
proportion. A 3-bit band DAC adds a fixed current per code, and band-search logic picks the code
once after enable with the control held at 1.0 V. The macro wakes from power-down well inside
150 ns, so the sensor can sleep between frames.

```
 vctrl --> [vco_vi] --+--> [vco_mirror] ==vbp,vbpc,vbn==> [vco_ring] --> [vco_buf] --> clk_out
   lvt input, R_s,    |     wide-swing PMOS,               5 starved       level        (divider
   bias sink, ref     |     enable switches                stages          restoring     load)
             vbref ---+--> [vco_dac] <-- band[2:0]                                         |
   pd ----> en/enb to every analog block                                                   |
 ref_clk --> [vco_band_search] <-- clk_out ----------------------------------------------+
             band[2:0], done, band_err; pins pd, rst_n, band_ovr, band_in[2:0]
```

## Results

Every figure below is from the schematic with estimated wire loads, from `signoff sim
signoff/vco.toml BENCH --corner tt_1v80_27c` (the same benches that `signoff run` uses). No block
is drawn yet, so nothing here is extracted, and the real-number model is not built yet.

RESULTS_TABLE

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the logic |
| vctrl | in | control voltage, 0.8 to 1.2 V in use, 0 to vdd allowed |
| clk_out | out | VCO clock, full swing, into the PLL divider |
| pd | in | 1 powers the macro down, asynchronous |
| rst_n | in | logic reset, active low, asynchronous assert |
| ref_clk | in | 50 MHz reference for the band search, gated off inside while pd = 1 |
| band_ovr, band_in[2:0] | in | band_ovr = 1 applies band_in and skips the search |
| band[2:0], done | out | band code in use, and done = 1 once the search has ended or the override is applied |
| band_err | out | the search ended at code 7 still slow (count below 29) or at code 0 still fast (count above 40) |

## Using it

Two commands do all the set-up and work from a clean clone:

- `make` builds the logic views and runs the typical whole-circuit search and sweep, then prints
  their results table.
- `make test` runs what CI runs: it builds everything from source, runs `signoff run` on each
  configuration in `signoff/`, prints `signoff/pending`, and runs the tests of the bench
  measurements and the logic testbench.

`.ci/run` installs the packages that these need and calls `make test`.

### Tools

The project needs these tools on the path: ngspice 45 with XSPICE and d_cosim for Icarus
(`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, Python 3 with pytest, the SKY130 kit under
`$PDK_ROOT`, and `signoff`. The project's sign-off is `signoff run`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | the five analog blocks and `vco_core`, hand-written SPICE |
| `rtl/` | band-search logic, its d_cosim wrapper, the Yosys script and the cell-netlist writer |
| `benches/` | whole-circuit ngspice decks, the shared stimulus, the measurement script and block benches in `benches/blocks/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement script, the logic testbench, and planted faults |
| `doc/` | the design review table and the design notes |
