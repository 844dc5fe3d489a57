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

The grid of ``crossings_extracted.rst`` ran with ``make -j 7 crossings`` on 8 cores in 41 minutes of
wall time, each corner taking 11 to 13 minutes; the mismatch samples of the three crossings then
ran two sweeps at a time each, in 12 to 19 minutes. The table's header names the commits: the
cells, the layouts and the benches were the same throughout, and the commits differ by tests and
documents. The samples of fs_1v62_85c and ff_rchigh_1v62_85c ran after the band_err limits of
``doc/design_notes.rst`` (Landing window and band_err limits) changed, and the search of the last
corner, fs_1v98_85c, may have; band_err is not in the table, and the limits move no other figure. No crossing misses a locked row of the specification nominally: the search ends within
384.3 to 420.0 MHz at 1.0 V in 60 reference cycles everywhere, the selected band covers 360 to
440 MHz everywhere, and the gain ratio is at most 1.594 (ss_rclow_1v62_85c, against 1.6; 1.523
at fs_1v62_85c). The selected code spans the whole DAC, from code 0 (ff_1v62_m20c, sf_1v62_m20c,
sf_1v98_m20c, ss_rclow_1v98_m20c) to code 7 (ss_1v62_85c, fs_1v62_85c).

The margins are thin where the band's span is short, at the hot crossings of 1.62 V:
fs_1v62_85c keeps 20.1 MHz at 0.8 V and 0.1 MHz at 1.2 V, ss_1v62_85c 7.1 and 4.4 MHz,
ff_rchigh_1v62_85c 20.6 and 18.6 MHz. These are the three weakest crossings, and the mismatch
samples ran there. After mismatch the worst sample keeps 0.79 and 0.96 MHz at ss_1v62_85c and
3.02 and 15.87 MHz at ff_rchigh_1v62_85c (where the samples' searches ended on codes 6 and 7),
and at fs_1v62_85c one sample reaches only 436.5 MHz at 1.2 V, 3.5 MHz short of 440 MHz, while
its worst margin at 0.8 V is 13.05 MHz. None of the three keeps the 10 MHz at both ends that every
sample should keep. Their spans, 91.5 to 119.2 MHz, are below the 80 MHz plus step plus 30 MHz
that landing anywhere in the search's window needs (``doc/design_notes.rst``, Landing window and
band_err limits), so coverage there rests on where the search lands. Both are listed in
``signoff/pending`` (span_slow_end, crossing_mismatch_margin).

The block benches read the headroom at code 7 and 1.2 V control, the largest current in use at
each corner. Every crossing is short of the 50 mV budget: the ring's PMOS cascode is 65 to 399 mV
into triode (worst at ss_rclow_1v62_85c), the mirror cascode up to 361 mV (fs_1v98_85c),
and the NMOS starver keeps -24.8 mV at ss_rclow_1v62_85c and 5.1 mV at fs_1v62_85c. These are
listed in ``signoff/pending`` with the attempts to meet them. Power and power-down current were
not run at the crossings.

Tables
------

``crossings_schematic.rst`` holds an earlier run at seven crossings, on the schematics before the
core was drawn and before the band offset in the mirror. ``crossings_extracted.rst`` holds the
grid on the design as it stands, with the drawn blocks extracted.

.. include:: crossings_extracted.rst

.. include:: crossings_schematic.rst
