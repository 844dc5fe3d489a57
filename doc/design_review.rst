Design review findings
======================

The plan of the macro was examined before any circuit was drawn, by working concrete cases
through it at the worst corner. Each finding below gives the failing case, its severity, what
was changed, and the run that now covers it with the figure that run gave. Figures marked
*schematic* come from the whole-circuit benches of ``signoff/vco.toml`` on schematic netlists
with estimated wire loads, in the first build, before any block was drawn. The findings of the
review of the first build quote the current design, with vco_vi, vco_dac and vco_ring extracted;
the README's results table has every row of it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - R1
     - At ss_1v62_m20c the window's closing travelled through two divided-clock flops and the
       "closed" flag back through two reference flops, so each trial took 20 to 22 cycles and
       the search 66 to 72 cycles against 64.
     - high
     - The count, compare and band register live in the VCO/4 domain and only the window crosses,
       with the same latency at opening and closing. The reference domain runs fixed trials of
       18 cycles, 61 in all.
     - search at tt_1v80_27c, ss_1v62_m20c and ff_1v98_85c, pd released 5 ns after a reference edge: 60 cycles at each (schematic). The logic testbench releases pd at eight phases and sees 60 or 61 cycles.
   * - R2
     - vbref, vbp and vbn are clamped to the rails in power-down and wake in series. With a
       20 ns time constant per node the chain took 250 to 390 ns at ss_1v62_m20c.
     - high
     - Chain budget of 100 ns at ss from a full power-down. The bias nodes carry their gate load
       and no decoupling, and vbref is clamped.
     - wake at ss_1v62_m20c after 2 us of power-down: 0.013% error at 150 ns, within 1% after 40 ns (schematic). search at ff_1v98_85c: code 3, 384.8 MHz.
   * - R3
     - A regular-threshold inverter PMOS in the ring conducts only once its gate is below
       0.23 V at ss_1v62_m20c with code 7 and 1.2 V control, so the gain collapses at the top.
     - high
     - The ring's inverter PMOS is pfet_01v8_lvt.
     - sweep at ss_1v62_m20c: gain_ratio 1.27, f_high_mhz 479.1 (schematic). The headroom case itself is still open: the ring bench at ss shows 23 mV on the PMOS starver and the cascode in triode at the mid-edge, listed in signoff/pending.
   * - R4
     - The ring's own law f = 1/(1/f_max + b/I) makes its gain fall as (1 - f/f_max)^2. With
       f_max = 2 GHz the ff band alone gave 1.52, and 1.75 with the V-to-I term.
     - medium
     - The ring is sized for an unstarved f_max near 2.7 GHz at ff and K is lowered to
       520 MHz/V at tt.
     - ring bench through ``signoff sim``: fitted f_max 3.4 GHz at tt, and at ff the frequency is linear in current with an offset, so the form does not fit there (local-gain spread 1.03). sweep at ff_1v98_85c: gain_ratio 1.02 (schematic).
   * - R5
     - With the body at vss the body effect multiplies R_s, G = 1/((1 + eta) R_s + 1/g_m), so
       G was 10% below the estimate and the ss margin on cover_high nearly went.
     - medium
     - Formula corrected, R_s set near 4.8 kohm.
     - vi_dac bench at ss_1v62_m20c: G of 127, 134 and 138 uA/V at 0.8, 1.0 and 1.2 V, with eta of 0.145 from the .op; R_s ended at 5.19 kohm. sweep at ss: f_high_mhz 479.1 (schematic).
   * - R6
     - A plain cascode left the V-to-I input device about 0.6 V of headroom at ss_1v62_m20c,
       code 7 and 1.2 V, where it needs 0.6 V.
     - medium
     - Wide-swing cascode whose mirror gate is tied to the input node below the cascode, so
       that node sits at vdd - V_SG.
     - vi_dac bench at ss_1v62_m20c, 1.2 V, code 7, input node at 0.75 V: V_DS - V_DSAT of 181 mV on the input device, 370 mV on the sink and 526 mV on the DAC units. ring bench at ss: 160 mV on the mirror and 154 mV on its cascode.
   * - R7
     - A floating vbref decays through its diode in power-down and every copy carries that
       current, and the bench averaged from the pd edge, about 2.9 uA at ff_1v98_85c.
     - medium
     - vbref is clamped to vss in power-down and the mean is taken 4 to 5 us after pd, with
       code 7 applied.
     - pdcurrent at ff_1v98_85c, code 7, ref_clk running, mean 4 to 5 us after pd: 0.48 uA (schematic).
   * - R8
     - XSPICE logic draws no supply current, so the power-down bench left out the logic's
       leakage on the shared supply.
     - medium
     - The power-down bench instantiates the synthesised logic as the kit's transistor cells.
     - pdcurrent uses the 172 mapped cells at transistor level, 0.48 uA at ff_1v98_85c in all. An earlier 178-cell mapping of the logic alone drew 0.022 uA at ff with ref_clk running, in a block run outside the configuration.
   * - R9
     - The sweep read 0.8 V about 110 ns after the step from 1.0 V, leaving 2.7% of the step
       and moving gain_ratio by up to 1/0.87 at ss_1v62_m20c.
     - medium
     - 300 ns dwell at 0.80 V, then 55 ns per 50 mV step, each read over its last 22 ns.
     - sweep at ss_1v62_m20c with the 300 ns dwell: gain_ratio 1.27, f_low_mhz 326.9 (schematic). The comparison with a second dwell time has not been run.
   * - R10
     - The 19-point model bench took 6.5 to 7.5 minutes, over the 6-minute cap, and a fault on a
       sweep or model row reruns it at every corner.
     - medium
     - Sweep at most 2 us and model at most 3 us of transient, faults aimed at the search bench.
     - ``.ci/run`` in a clean clone on 8 cores: 7 min 24 s in all in the first build. With the
       core drawn: 16 min 7 s and 87 CPU minutes, the longest run pdcurrent at ff_1v98_85c,
       254 s (see Run times below).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - S1
     - A second search after a power-down reused the band register, trial position and count of
       the first, because they sit in the divided domain, whose clock stops with the ring.
     - high
     - At the start of every search the reference domain resets the divided domain
       asynchronously to its first trial (code 4, count 0).
     - research at tt_1v80_27c: the first search, at 0.85 V control, ends at code 5, and the second, after pd and a supply step to 1.62 V, at code 3 and 412.8 MHz in 61 cycles (schematic). The logic testbench checks the same case with a stand-in clock.
   * - S2
     - With ref_clk running in power-down the reference domain's clock pins draw about 2 uA at
       ff_1v98_85c, and with ref_clk stopped the pd synchroniser never sees pd.
     - high
     - ref_clk is gated off inside the logic while pd = 1, pd resets the reference domain
       asynchronously with a synchronised release, and the power-down bench keeps ref_clk running.
     - pdcurrent at ff_1v98_85c with ref_clk running at the pin: 0.48 uA (schematic). The first mapping put an inverter straight on ref_clk, which drew 0.294 uA in power-down, and the gate is now one nand2 held by pd.
   * - S3
     - band_err reported good bands as failures, code 7 at ss_1v62_m20c with a count of 32 and
       code 0 at ff_1v98_85c.
     - medium
     - band_err has its own count limits: code 7 kept with a count below 29, or code 1 rejected
       with a count above 40.
     - logic testbench: band_err checked at both ends and clear for good bands at the slow, typical and fast plans (140 checks, 0 failed). search: band_err 0 at all three corners (schematic).
   * - S4
     - The model has no data for most band codes and its cubic gives a negative frequency at low
       control.
     - medium
     - Not built yet. The model's rule is in ``signoff/pending``: all eight codes at 1.0 V and
       the selected code at several controls from 0 V to vdd, interpolated outside the fitted
       range, frequency never below zero.
     - none yet

Findings of the review of the first build
-----------------------------------------

The first build was read and run again at seven crossings outside CI, and the noise bench was
rerun with ngspice's per-device noise summary. Figures marked *extracted* come from the
whole-circuit benches with vco_vi, vco_dac and vco_ring extracted (capacitance only) and vco_mirror
and vco_buf on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - R11
     - At tt_1v80_27c the control input saw 156 nV/sqrt(Hz) at 1 MHz through vbp, 86% of it
       flicker noise of the 1 um^2 reference devices (vbref diode 31%, DAC units 35%, bias
       sinks 20%), and the vbn branch was not counted.
     - medium
     - The reference diode, the sinks and the DAC units are W=4 L=1 (4 um^2). The noise bench
       refers vbp and vbn to vctrl by their own gains and weights each by half, with the band
       code of a search held. The vbn diode now takes a half copy (W=8 L=0.5).
     - noise at tt, schematic, vbp alone: 156 nV/sqrt(Hz) before, 102 after the area change.
       With both branches, the selected code held and the core extracted: 143, 168 and 124 nV/sqrt(Hz) and -87.5, -88.6 and -87.6 dBc/Hz at tt, ss and ff. wake at ss_1v62_m20c, extracted core: within 1% after 45.1 ns.
   * - R12
     - The reference domain clocked at 50 MHz after done, and the power row left the logic out.
     - medium
     - A glitch-free gate stops the reference domain's clock after done and pd or rst_n reopens
       it. The power bench adds a run of the logic as kit cells after done.
     - logic testbench: the reference domain makes no clock edge in 10 cycles after done
       (checked after every search). power at tt, extracted core: 0.941 mW, of which the logic as kit cells after done 0.077 mW (42.8 uA).
   * - R13
     - The synthesis script named the kit's Liberty by an absolute path.
     - low
     - The script is Tcl (``yosys -c``) and takes the Liberty from $PDK_ROOT, and the cell
       netlist writer takes the kit's SPICE from it. A missing kit stops the build.
     - ``make logic-cells`` with PDK_ROOT at another folder that links the kit's Liberty and
       cell SPICE: the same 177-cell netlist as with the kit's own folder. With PDK_ROOT at a
       folder named nokit the build stops with "no Liberty".
   * - R14
     - The README did not say why no stability or start-up row applies.
     - low
     - The README says that the macro has no feedback amplifier and no self-biased block.
     - README, Stability and start-up.
   * - R15
     - A phase-noise function of vcomeas.py was used only by its test.
     - low
     - The noise bench computes its estimate with it, from the figures that the noise deck
       prints.
     - tests/test_vcomeas.py: known answer, twice the density and the gain at 6 dB, missing and
       garbled figures fail; noise bench at every corner.
   * - R16
     - A cubic fitted on one sweep and compared at the midpoints of that sweep agrees within about
       0.1% whatever the transistors do, every code got the searched code's gain (about 3.5% off
       at code 0 and 0.8 V), and the model held clk_out low in power-down where vco_buf holds it
       high.
     - high
     - The model follows the circuit, f = F(a(vctrl) + code). F is the eight codes at 1.0 V with
       monotone cubic pieces, a(v) is a cubic in (v - 1.0) from the searched code's sweep, and the
       nine comparison points are codes 0 and 7 at 0.8 and 1.2 V and the searched code between its
       fit points. pd holds clk_out high.
     - model bench, extracted core: error_pct 0.83, 0.50 and 0.56% at tt, ss and ff (worst points
       code 7 at 1.2 V, code 0 at 0.8 V and code 0 at 0.8 V). tests/test_model.py feeds the
       comparison a model 3% off at one point, which fails the 2% limit. The fault
       msb_unit_low_threshold moves the error to 9.3 to 13.5% over the corners.
   * - R17
     - A generated clock on the divider register's output stops clock-tree synthesis, and the
       planned clk_vco (code 7 at vdd control, near 1 to 1.3 GHz) cannot be met at the slow
       Liberty corner, although no search runs faster than code 7 at 1.0 V.
     - medium
     - The divided clock is a generated clock on a kit clock buffer (clkbuf_2) after the divider
       register. clk_vco is 1.60 ns (625 MHz), and the row model_clock holds code 7 at 1.0 V below
       625 MHz at every corner. The flow script times each Liberty corner in its own session on
       the final database.
     - model bench: code 7 at 1.0 V runs at 501.8, 436.1 and 549.0 MHz at tt, ss and ff. flow
       script: 0 violations, setup slack 0.207 ns (slow), hold slack 0.100 ns (fast).
   * - R18
     - The logic bench runs with no corners, so its parameters can only come from a committed
       file, which can fall behind the circuit.
     - medium
     - The model bench runs the band search around its freshly fitted model at each corner and
       prints its failures (row model_logic). The logic bench uses committed sets from model-bench
       runs that span the slowest and fastest plans, made by ``model/make_params.py``.
     - model bench: 0 failures at tt, ss and ff; at ss the search around the model ends on code 6
       and the transistors' on code 5, both reachable from the model's frequencies (code 6 counts
       33.7 against a threshold of 33). logic bench: 0 of 338 checks fail over the three corner
       sets and a too-slow and a too-fast set made by ``model/make_logic_sets.py``; it found that
       lowering band_ovr without pd left done high over a partial code, now fixed.
   * - R19
     - The block rows could not be measured alone or could not fail: the DAC has no supply of
       its own, seven equal units are always monotonic, and corner windows wide enough for the
       DAC step or the ring's frequency let a drawn slip pass.
     - medium
     - Each block bench carries its neighbours as schematics. vco_vi is held to G at 1.0 V
       (155 to 210 uA/V), vco_dac to each bit's current over its weight times a schematic unit
       copy on the same vbref and vbp (0.990 to 1.003), vco_ring to I / (f x vdd) of the ring
       alone (200 to 425 fF).
     - Block configurations, extracted with resistance for vco_vi and vco_dac: G 165, 181 and 200 uA/V at ss, tt and ff; bit
       weights 0.9938 to 0.9956; ring C_eff 223, 288 and 387 fF. The ring's figure is not stable over the corners,
       because it rises with the swing of the inner nodes of each stage, so its window is wide
       and a slip must add about 40 fF at ff to fail it. Faults: rs_short_layout (R_s at 4.4 um)
       leaves the G window at every corner and is flagged by LVS too, unit_contacts (one b2 unit
       with contacts over a fifth of its width) passes DRC and LVS and fails b2_weight.

Findings on the ring at 1.62 V
------------------------------

The second review of the first build ran the design at crossings of the specification's ranges beyond the sign-off corners. Figures are from the extracted core unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - R20
     - At 1.62 V and 85 C the gain compressed to a ratio of 1.613 at one crossing (limit 1.6), because the ring's PMOS cascodes were 313 to 513 mV into triode at the mid-edge and the hot lvt mirror device's V_SG is below its V_DSAT and its cascode's.
     - high
     - The headroom budget is now read at code 7 and 1.2 V control, the largest current in use. A redesign of the stage and mirror for it (regular-threshold starvers at L=0.15, wider cascodes, a cascode bias that follows vbp) reached 0 mV at worst at 1.62 V but left no band plan that covers both sign-off extremes, and was set aside (doc/design_notes.rst, Ring and mirror at 1.62 V). The headroom rows stay in signoff/pending.
     - make crossings, extracted whole circuit: gain ratio at most 1.594 (ss_rclow_1v62_85c) and 1.523 (fs_1v62_85c) over the 22 crossings. ring bench at code 7 and 1.2 V, schematic: worst -399.3 mV (ring PMOS cascode, ss_rclow_1v62_85c); -177.1 mV at ss_1v62_m20c.
   * - R21
     - Coverage rested on where the search lands: a window one step wide below 425 MHz, and at ss_1v62_85c a span of 91.5 MHz left 0.79 and 0.96 MHz after mismatch; band_err flagged code 7 only below a count of 29.
     - high
     - THRESHOLD stays 33, which centres the landing window on the narrowest coverage intervals measured on the grid; band_err moves to the counts where the measured half-spans lose coverage, ERR_LOW 32 and ERR_HIGH 38 (doc/design_notes.rst, Landing window and band_err limits). Ten mismatch samples at ss_1v62_m20c in CI (rows cover_low_mismatch_ss and cover_high_mismatch_ss, 10 MHz to spare) and at the three weakest crossings in make crossings. The span itself stays short at five corners (signoff/pending, span_slow_end).
     - logic testbench 162 checks and logic bench 0 failures with the new limits. make crossings, extracted: margins at 0.8 and 1.2 V of 20.1 and 0.1 MHz at fs_1v62_85c, 7.1 and 4.4 MHz at ss_1v62_85c, nominal; after ten mismatch samples 0.79 and 0.96 MHz at ss_1v62_85c, 3.02 and 15.87 MHz at ff_rchigh_1v62_85c, and 13.05 and -3.48 MHz at fs_1v62_85c (listed in signoff/pending).
   * - R22
     - The band current copies (vdd - V_GS)/R_ref, so at ss_1v62_m20c a held code moves by +201 MHz/V between 1.62 and 1.71 V.
     - medium
     - The pushing bench runs in the sign-off at the three corners and prints the largest local slope over 90 mV steps, with a stretch row of 100 MHz/V. The supply dependence itself is not changed; the stored-code table is not built yet.
     - pushing bench, extracted core: largest local slope 86.2, 201.3 and 91.9 MHz/V at tt, ss and ff (stretch row missed at ss).
   * - R23
     - The mismatch samples ran at tt only, where the margins are largest.
     - medium
     - Ten samples at ss_1v62_m20c as project rows in CI, and ten at each of the three weakest crossings in make crossings, with the margins after mismatch quoted per corner.
     - signoff run signoff/vco.toml: rows cover_low_mismatch_ss and cover_high_mismatch_ss (figures in the README's results); make crossings: worst samples as in R21.

Review of the ring and mirror change
------------------------------------

A reviewer that had no part in the change, given only the specification and the revised plan, worked concrete cases through the new stage and bias at 1.62 V, both temperature ends and every process corner. The plan it read (a regular-threshold L=0.15 stage, a mirror ratio of 1.22 and no band offset) was carried further and then set aside, so each finding says what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - C1
     - The vbpc bias of the reviewed plan (13 resistor units from vdd on a vbref copy, and a pfet diode) drops (13/18)(vdd - V_GS,ref), 0.62 to 0.69 V at 1.62 V, not 0.35 V; its sink is out of saturation in 9 of 14 cases and vbpc ripples by 31 to 110 mV.
     - high
     - Confirmed on the redesign (vbpc at 0.08 to 0.28 V). The redesign's bias became a resistor drop below vbp, which follows the mirror device; the redesign was then set aside, and the kept mirror's long lvt diode has the same fault (pending rows).
     - one-off headroom runs at the 14 crossings of 1.62 V, schematic (doc/design_notes.rst, Ring and mirror at 1.62 V, items 1 and 4).
   * - C2
     - The mirror cascode of the plan is in triode when hot: -173 mV at 1.62 V and 85 C, -208 to -450 mV at 1.98 V and 85 C.
     - high
     - As C1. With the bias below vbp the redesign kept 20 mV at worst on the mirror cascode at 1.62 V (ff_rchigh_1v62_85c); 1.98 V was not run on it. The kept mirror's cascode is listed (headroom_mirror_cascode).
     - ring bench at code 7 and 1.2 V: kept mirror cascode -298.5 mV at ff_1v98_85c, down to -361.3 mV at the crossings (fs_1v98_85c).
   * - C3
     - The ring-to-input ratio drifts with current through DIBL of the L=0.15 mirror device at low V_SD (2.74 at 40 uA to 1.62 at 230 uA at ff_h, 1.98 V, 85 C).
     - high
     - Confirmed: on the redesign a mirror switch and cascode of twice the width cut the frequency at the same input by about 11% (ff_1v62_85c, ideal vbpc), and a body-tied ring cascode raised the frequency by 18% at the same input. The kept ring and mirror devices are at L=0.5, which the finding asks for; the redesign was set aside.
     - one-off runs (doc/design_notes.rst, Ring and mirror at 1.62 V, items 3 and 4).
   * - C4
     - The ring cascode of the plan is in triode at 1.98 V and 85 C (-42 to +21 mV).
     - medium
     - Not fixed: the kept ring's PMOS cascode is further into triode at every corner (pending headroom_ring).
     - ring bench: -351.8 mV at ff_1v98_85c, -64.8 to -399.3 mV at the crossings.
   * - C5
     - No single mirror ratio covers both supply and process ends once the ring's wiring is counted.
     - high
     - Confirmed on the extracted redesign: with ratios 0.8 to 3.4 and band offsets of plus four to minus nine units, no plan covers ss_1v62_m20c and ff_1v98_85c with a gain ratio under 1.6 and no band stalling at 0.8 V (best 9 MHz short). This is why the redesign was set aside; the fix needs a reference current that falls at fast process.
     - three-chain sweep copy with the ring extracted at eight corners (doc/design_notes.rst, Ring and mirror at 1.62 V).
   * - C6
     - The reference chain conducts vdd / R_ref in power-down, about 20 uA.
     - high
     - Already fixed in the design: vco_vi has a pfet switch (xrsw, off in power-down) at the top of its 18-unit reference chain; the plan reviewed did not show it.
     - pdcurrent, extracted core: 0.023, 0.017 and 0.530 uA at tt, ss and ff (README results).
   * - C7
     - The landing window is one step plus one count wide, because the count reads its floor or one more.
     - medium
     - The threshold and band_err limits are set with that count included (doc/design_notes.rst, Landing window and band_err limits).
     - logic testbench and logic bench with THRESHOLD 33, ERR_LOW 32, ERR_HIGH 38: 0 failures.

Review of the band plan over the grid
-------------------------------------

The review of the crossings grid (R28 to R38) led to the band plan over the grid
(``doc/band_plan.rst``, ``doc/design_notes.rst``, Band plan over the grid). A reviewer that had no
part in the change was then given only the specification, the plan, the chosen plan's matrix (at
that time the schematic matrix with the mirror input at W=48.48) and the cells, and worked
concrete cases by hand. Its findings are D1 to D7. R24 to R27 concern the model and are not
taken up here. Figures marked *CI* come from the ``signoff run signoff/vco.toml`` of the clean-clone
CI run named in the README, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - R28
     - The band plan was chosen at tt and checked afterwards, so no mirror ratio and offset covered both sign-off extremes with the redesigned stage.
     - high
     - benches/band_plan.py reads the plan bench at the 25 points and prints the matrix; the ring, the mirror ratio and the offset were chosen with it before the cells changed.
     - make band-plan on the extracted blocks (doc/band_plan.rst): 17.9 MHz or more at both ends on every landing code, 20 of 25 points ok; the window ends miss 15 MHz at ss_1v62_85c (4.2 MHz) and ss_1v98_85c (12.1 MHz). make crossings, extracted (doc/crossings_extracted.rst): 28.7 MHz at worst nominally, 19.1 MHz at worst over the samples; the span at ss_1v98_85c 1.2 MHz short of its need, listed (span_slow_end).
   * - R29
     - At ss_1v62_85c the ring fitted an unstarved f_max of 1.0 GHz, so its own gain factor was about a third at the top of the band.
     - high
     - The ring's PMOS cascode is gone; the starver feeds the inverter PMOS directly, and the ring is redrawn at 1173 um^2.
     - plan bench, extracted ring: f_max 2.9 GHz at ss_1v62_85c, 5.9 times the top of the band; 3.1 to 3.4 times at three cold points (doc/band_plan.rst).
   * - R30
     - The resistor corner moves the selected code.
     - medium
     - The plan is checked at the resistor corners of the grid.
     - make band-plan: codes 7 at ss_1v62_85c, 3 and 4 at ss_rclow_1v62_85c, 6 and 7 at ff_rchigh_1v62_85c, 2 and 3 at ff_1v62_85c.
   * - R31
     - The crossings grid came from more than one state of the design.
     - medium
     - make crossings runs from one committed state; the document names it.
     - make crossings of commit dca0b2d, every point and sample from that commit (doc/crossings_extracted.rst).
   * - R32
     - Block-bench tests that expect no figure passed when ngspice stopped, and vi_dac.sp had no known-answer tests.
     - medium
     - Every block bench prints an end line that its tests require; every figure of vi_dac.sp and the new ring headroom figures have known-answer tests; a wake figure of a block that ignores en, a sweep that stopped early and a failed op print nothing (doc/design_notes.rst, Block bench figures).
     - tests/test_block_benches.py, with decks cut halfway and aborted, which are reported as stopped, and stand-ins that fail one op at a time.
   * - R33
     - A faster ring raises the search's fastest clock, and a self-biased reference can sit at zero.
     - medium
     - The reference is unchanged (no self-biased block, no start-up row applies). Code 7 at 1.0 V stays below the 625 MHz of clk_vco at the sign-off corners, so the flow is unchanged.
     - model bench (CI): code 7 at 1.0 V 428.1 to 501.6 MHz; flow slack 0.205 ns (slow) and 0.100 ns (fast).
   * - R34
     - The landing window is one step plus one count wide.
     - high
     - The script and the plan use the window (T q - step, (T + 1) q].
     - doc/band_plan.rst, both window ends at every point.
   * - R35
     - band_err as the ports table worded it could not be decided in 64 cycles.
     - medium
     - The README's ports table gives the flags the logic sets, and the script prints the limits each point implies.
     - logic testbench, 162 checks, 0 failed; logic bench, 0 failures (CI).
   * - R36
     - A clamped reference without its own power-down switch would put the resistor across the supply.
     - high
     - The reference keeps its pfet switch; it is not changed.
     - pdcurrent (CI): 0.687 uA at ff_1v98_85c.
   * - R37
     - A vbpc taken from the mirror's own output would be a self-biased loop.
     - medium
     - vbpc stays fed from vbref through its own sink and an lvt diode.
     - wake (CI), read from the bench's waveform of the bias nodes: vbpc within 1% after 20.0, 32.4 and 17.9 ns at tt, ss and ff, after vbref (14.5, 24.4 and 12.0 ns); the frequency within 1% after 24.4, 29.9 and 20.3 ns.
   * - R38
     - The headroom budget left out the V-to-I input, the sink and the DAC units.
     - medium
     - The ring bench prints their margins at code 7 and 1.2 V.
     - ring and vi_dac benches in make crossings at the 17 points of 1.62 V, schematic (doc/crossings_extracted.rst): V-to-I input 57.0 mV at worst (sf_1v62_85c), sink 321.5 mV, DAC units 482.6 mV.
   * - D1
     - The hot lvt mirror device cannot give its cascode 50 mV: at ff_1v62_85c V_SG of 0.59 V against V_DSAT of 0.30 and 0.25 V; the vbpc bias does not follow the mirror current, and a 0.147 um^2 bias diode mismatches by about 13 mV (sigma).
     - medium
     - Confirmed; no bias of a pfet_01v8_lvt mirror meets the wide-swing condition hot (its threshold is 0.14 V at fs_1v62_85c), and a regular-threshold mirror breaks the V-to-I input at sf_1v62_m20c. The mirror keeps a W=48 cascode and a W=0.42, L=0.35 diode. A tracking bias current and a larger diode were not tried.
     - ring bench in make crossings, schematic (doc/crossings_extracted.rst): at 1.62 V the mirror device -104.9 mV (ff_1v62_85c) and the cascode -44.3 mV (fs_1v62_85c); listed as headroom_mirror_cascode.
   * - D2
     - ERR_LOW of 32 flags a code-7 band at the bottom of the window that still covers 440 MHz.
     - medium
     - ERR_LOW is 30; the logic testbench, the logic bench and its sets follow.
     - make band-plan: no point can raise band_err; logic bench 0 failures (CI).
   * - D3
     - Code 7 at 1.0 V may exceed the 625 MHz clk_vco at the cold fast crossings (extrapolated 619 to 665 MHz on the schematics).
     - medium
     - Not changed. On the extracted blocks code 7 at 1.0 V reaches 624.8 MHz at ff_1v98_m20c, just under 625 MHz, and 589.9 MHz or less elsewhere. A search there lands on code 2, so its divider sees code 4 at most; code 7 at 1.0 V is reached only through band_ovr. The margin at that crossing is not kept, and the flow's clock stays at 1.60 ns.
     - band_plan.py's frequencies of code 7 at 1.0 V on the figures of doc/band_plan.rst (not a column of the matrix); model bench at the sign-off corners (CI): 428.1 to 501.6 MHz.
   * - D4
     - The ring schematic has no wire load, and the slow hot points have no spare code.
     - medium
     - Confirmed: the schematic plan landed at code 7 on the extracted core. The plan bench now runs on the extracted blocks and the plan was chosen again; the slow hot points still land at code 7.
     - make band-plan, extracted (doc/band_plan.rst).
   * - D5
     - K at lock up to 758 MHz/V on the schematics raises the phase-noise estimate.
     - low
     - The extracted plan has K of 347 to 678 MHz/V.
     - noise (CI): -86.3 to -86.0 dBc/Hz against the -85 stretch row and the -87 aim.
   * - D6
     - vbpc carries two wider cascodes and may eat into the wake chain; vbp may collapse while vbpc is still high.
     - low
     - Confirmed, not changed. vbpc starts at vdd and falls only once vbref has turned its sink on, and until then the cascodes are off and the V-to-I pulls vbp far below its level; vbn stays near 0 V, so the ring starts only 12 to 23 ns after enable and then runs up to 2.2 times fast for a few periods. The wake row holds, and the search's divider starts no earlier than the third reference edge after pd falls, 40 ns or more (rtl/vco_band_search.sv, read, not simulated against the overshoot). A faster fall of vbpc was not tried.
     - wake (CI), bias nodes read one by one: vbp's lowest point 735.2, 736.9 and 570.8 mV below its settled level at tt, ss and ff; every node within 1% after 17.9 to 32.4 ns, the frequency after 20.3 to 29.9 ns.
   * - D7
     - The matrix prints the average pushing, not the largest local slope.
     - low
     - The pushing bench in the sign-off prints the local slope.
     - pushing (CI): 105.4 to 129.4 MHz/V, over the 100 MHz/V stretch row at every corner.
   * - U1
     - A code kept across supply or temperature, or searched with the control off 1.0 V, can miss 360 or 440 MHz.
     - medium
     - Not changed; the datasheet states both conditions.
     - One-off sweep copies (design notes): 427.0, 434.1 and 360.7 MHz.

Run times
---------

The times below are the wall time of each run in the ``signoff run signoff/vco.toml`` that
``.ci/run`` made of commit 7cc2e5d in a clean clone on 8 cores, read from the file times of each
run's folder in ``build/signoff/vco/spec`` (from its deck to its last output). The spec stage took
856 s, the faults 311 s, and the whole of ``.ci/run`` 1469 s (24 min 29 s). The longest single run
is pdcurrent at ss_1v62_m20c, 236 s, inside the 6-minute cap; the ten mismatch samples of the sweep
at ss_1v62_m20c added with the rows cover_low_mismatch_ss and cover_high_mismatch_ss take 117 to
130 s each, and the pushing bench 107 to 120 s a corner.

========================  ============  ============  ============
bench                     tt_1v80_27c   ss_1v62_m20c  ff_1v98_85c
========================  ============  ============  ============
search                    119 s         119 s         132 s
sweep                     130 s         118 s         130 s
sweep, 10 samples         127 to 135 s  117 to 130 s
wake                      180 s         169 s         185 s
pushing                   117 s         107 s         120 s
power                     188 s
pdcurrent                 218 s         236 s         233 s
noise                     133 s         124 s         133 s
research                  204 s
model                     195 s         171 s         187 s
logic (no corners)        88 s
flow (no corners)         101 s
========================  ============  ============  ============
