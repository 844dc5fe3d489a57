Crossings
=========

The sign-off runs at three corners: tt_1v80_27c, ss_1v62_m20c (slow, cold, low supply, resistors
and capacitors high) and ff_1v98_85c (fast, hot, high supply, resistors and capacitors low). The
specification's ranges allow other combinations, and ``make crossings`` runs the shortest bench
of each block and the whole-circuit search, sweep and wake at all of them, outside CI: ss and ff
each with resistors and capacitors both high and both low, and sf and fs with typical passives,
each at 1.62 and 1.98 V and at -20 and 85 C, less the two that are sign-off corners, 22 in all
(``benches/crossings.toml``). ``CROSSINGS_SAMPLED`` adds ten fixed-seed mismatch samples of the
sweep at the named crossings.

The block benches (``benches/blocks/ring.sp`` for the mirror, ring and buffer, and
``benches/blocks/vi_dac.sp`` for the V-to-I converter and the DAC) probe devices by their
schematic names, so they run on the schematics in both tables. The whole-circuit benches run on
the extracted vco_vi, vco_dac and vco_ring in the extracted table.

Each table is written by ``benches/crossings_table.py`` from the output of ``signoff sim`` at
each corner, with the status that signoff gave each row at that corner, the command and commit
that made it and the grid's run time. A bench that failed is listed as failed with its message.

Results
-------

``crossings_extracted.rst`` holds the grid of commit dca0b2d, all of it from that one committed
state: ``make -j8 crossings CROSSINGS_NETLIST=extracted CROSSINGS_SAMPLED="ss_1v62_85c ss_1v98_85c
fs_1v62_85c" CROSSINGS_SAMPLE_JOBS=3`` on 8 cores, 37 minutes of wall time from the first corner's
start to the last one's end (4 h 16 min summed over the corners). Besides the 22 crossings it runs
ss_1v62_m20c, tt_1v62_m20c and tt_1v62_85c, the other points of the headroom budget at 1.62 V.

No point misses a locked row of the specification nominally: the search ends within 381.3
(ff_1v62_m20c) to 419.2 MHz (sf_1v98_m20c) at 1.0 V in 60 reference cycles everywhere, the
selected band keeps at least 30.3 MHz below 360 MHz at 0.8 V (ss_1v98_85c) and 28.7 MHz above
440 MHz at 1.2 V (ss_1v62_85c), the gain ratio is at most 1.243 (ss_rclow_1v62_85c), and the wake
error at most 0.105% (ff_1v98_m20c). The selected code runs from code 1 (ff_1v62_m20c) to code 7
(ss_1v62_85c, ss_1v98_85c, ff_rchigh_1v98_85c, fs_1v62_85c, fs_1v98_85c).

The three crossings with the least nominal margin are ss_1v62_85c (28.7 MHz), ss_1v98_85c (30.3)
and fs_1v62_85c (35.0), and the mismatch samples ran there. The worst sample keeps 20.91 and
24.40 MHz at 0.8 and 1.2 V at ss_1v62_85c, 19.14 and 28.26 MHz at ss_1v98_85c (where the samples'
searches ended on codes 6 and 7), and 32.96 and 31.10 MHz at fs_1v62_85c, so every sample keeps
the 10 MHz of the project rows, and the 15 MHz aim, at both ends.

The span f(1.2 V) - f(0.8 V) of the selected band is 142.8 MHz (ss_1v62_85c) to 263.3 MHz
(ff_1v62_m20c). Against 80 MHz plus the step plus one count plus 30 MHz, with the step at the
landing code from the matrix of ``doc/band_plan.rst`` (the plan bench, not this grid), it keeps
1.7 MHz at ss_1v62_85c, 2.8 MHz at ff_rchigh_1v98_85c and 4.5 MHz at fs_1v98_85c, and misses by
1.2 MHz at ss_1v98_85c (149.7 MHz against 150.9 MHz); every other point keeps 16 MHz or more. The
miss stays listed in ``signoff/pending`` (span_slow_end).

The block benches read the headroom at code 7 and 1.2 V control, the largest current in use at
each point, on the schematics. At the 17 points of 1.62 V the ring's PMOS starver keeps 24.6 mV at
ff_1v62_85c and 53.5 mV or more elsewhere, the NMOS starver 34.4 mV at ss_rclow_1v62_85c and
84.7 mV or more elsewhere; the V-to-I input keeps 57.0 mV (sf_1v62_85c), the standing sink 321.5 mV
and the DAC units 482.6 mV or more. The mirror device falls to -104.9 mV and its half copy to
-109.2 mV at ff_1v62_85c, and the mirror cascode to -44.3 mV at fs_1v62_85c (-122.7 mV at
fs_1v98_85c). These stay listed in ``signoff/pending`` (headroom_ring, headroom_mirror_cascode).
Power and power-down current were not run at the crossings.

What moved against the grid before the band plan (``crossings_extracted_cascode.rst``, the ring
with its PMOS cascode, a 1:1 mirror and a band offset of one unit): the
smallest nominal margin rose from 0.1 MHz (fs_1v62_85c at 1.2 V) to 28.7 MHz, the worst sample
from -3.48 MHz (fs_1v62_85c) to 19.14 MHz, the shortest span from 91.5 to 142.8 MHz, and the
largest gain ratio fell from 1.594 to 1.243. The ring's PMOS cascode, up to 399.3 mV in triode,
is gone; at 1.62 V the worst PMOS starver went from -246.2 to 24.6 mV (both at ff_1v62_85c) and
the worst NMOS starver from -24.8 to 34.4 mV (both at ss_rclow_1v62_85c). The mirror cascode went
from -286.5 to -44.3 mV at 1.62 V (fs_1v62_85c) and from -361.3 to -122.7 mV at 1.98 V
(fs_1v98_85c); the mirror device from -153.7 mV (fs_1v62_85c) to -104.9 mV (ff_1v62_85c).

Tables
------

``crossings_extracted.rst`` holds the grid on the design as it stands, with the drawn blocks
extracted. ``crossings_extracted_cascode.rst`` holds the grid before the band plan over the grid,
at the commits it names, with the ring's PMOS cascode. ``crossings_schematic.rst`` holds an earlier
run at seven crossings, on the schematics before the core was drawn and before the band offset in
the mirror.

.. include:: crossings_extracted.rst

.. include:: crossings_extracted_cascode.rst

.. include:: crossings_schematic.rst
