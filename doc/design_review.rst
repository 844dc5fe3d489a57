Design review findings
======================

The plan of the macro was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. Each finding below gives the failing case, its severity, what
was changed, and the run that now covers it with the figure that run gave. Figures marked
*schematic* come from the whole-circuit benches of ``signoff/vco.toml`` on schematic netlists
with estimated wire loads. Nothing in this table comes from an extracted layout yet.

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
     - @@R1
   * - R2
     - vbref, vbp and vbn are clamped to the rails in power-down and wake in series. With a
       20 ns time constant per node the chain took 250 to 390 ns at ss_1v62_m20c.
     - high
     - Chain budget of 100 ns at ss from a full power-down. The bias nodes carry their gate load
       and no decoupling, and vbref is clamped.
     - @@R2
   * - R3
     - A regular-threshold inverter PMOS in the ring conducts only once its gate is below
       0.23 V at ss_1v62_m20c with code 7 and 1.2 V control, so the gain collapses at the top.
     - high
     - The ring's inverter PMOS is pfet_01v8_lvt.
     - @@R3
   * - R4
     - The ring's own law f = 1/(1/f_max + b/I) makes its gain fall as (1 - f/f_max)^2. With
       f_max = 2 GHz the ff band alone gave 1.52, and 1.75 with the V-to-I term.
     - medium
     - The ring is sized for an unstarved f_max near 2.7 GHz at ff and K is lowered to
       520 MHz/V at tt.
     - @@R4
   * - R5
     - With the body at vss the body effect multiplies R_s, G = 1/((1 + eta) R_s + 1/g_m), so
       G was 10% below the estimate and the ss margin on cover_high nearly went.
     - medium
     - Formula corrected, R_s set near 4.8 kohm.
     - @@R5
   * - R6
     - A plain cascode left the V-to-I input device about 0.6 V of headroom at ss_1v62_m20c,
       code 7 and 1.2 V, where it needs 0.6 V.
     - medium
     - Wide-swing cascode whose mirror gate is tied to the input node below the cascode, so
       that node sits at vdd - V_SG.
     - @@R6
   * - R7
     - A floating vbref decays through its diode in power-down and every copy carries that
       current, and the bench averaged from the pd edge, about 2.9 uA at ff_1v98_85c.
     - medium
     - vbref is clamped to vss in power-down and the mean is taken 4 to 5 us after pd, with
       code 7 applied.
     - @@R7
   * - R8
     - XSPICE logic draws no supply current, so the power-down bench left out the logic's
       leakage on the shared supply.
     - medium
     - The power-down bench instantiates the synthesised logic as the kit's transistor cells.
     - @@R8
   * - R9
     - The sweep read 0.8 V about 110 ns after the step from 1.0 V, leaving 2.7% of the step
       and moving gain_ratio by up to 1/0.87 at ss_1v62_m20c.
     - medium
     - 300 ns dwell at 0.80 V, then 55 ns per 50 mV step, each read over its last 22 ns.
     - @@R9
   * - R10
     - The 19-point model bench took 6.5 to 7.5 minutes, over the 6-minute cap, and a fault on a
       sweep or model row reruns it at every corner.
     - medium
     - Sweep at most 2 us and model at most 3 us of transient, faults aimed at the search bench.
     - @@R10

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
     - @@S1
   * - S2
     - With ref_clk running in power-down the reference domain's clock pins draw about 2 uA at
       ff_1v98_85c, and with ref_clk stopped the pd synchroniser never sees pd.
     - high
     - ref_clk is gated off inside the logic while pd = 1, pd resets the reference domain
       asynchronously with a synchronised release, and the power-down bench keeps ref_clk running.
     - @@S2
   * - S3
     - band_err reported good bands as failures, code 7 at ss_1v62_m20c with a count of 32 and
       code 0 at ff_1v98_85c.
     - medium
     - band_err has its own count limits: code 7 kept with a count below 29, or code 1 rejected
       with a count above 40.
     - @@S3
   * - S4
     - The model has no data for most band codes and its cubic gives a negative frequency at low
       control.
     - medium
     - Not built yet. The model's rule is in ``signoff/pending``: all eight codes at 1.0 V and
       the selected code at several controls from 0 V to vdd, interpolated outside the fitted
       range, frequency never below zero.
     - none yet
