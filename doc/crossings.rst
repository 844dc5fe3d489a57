Crossings
=========

The sign-off runs at three corners: tt_1v80_27c, ss_1v62_m20c (slow, cold, low supply, resistors
and capacitors high) and ff_1v98_85c (fast, hot, high supply, resistors and capacitors low). The
specification's ranges allow other combinations, and ``make crossings`` runs the shortest bench
of each block and the whole-circuit search, sweep and wake at seven of them, outside CI:

=====================  =======  ======  =====  ======================
corner                 process  supply  temp   resistors, capacitors
=====================  =======  ======  =====  ======================
ss_1v98_m20c           ss       1.98 V  -20 C  high
ff_1v62_85c            ff       1.62 V  85 C   low
ss_rclow_1v62_m20c     ss       1.62 V  -20 C  low
ff_rchigh_1v98_85c     ff       1.98 V  85 C   high
ss_1v62_85c            ss       1.62 V  85 C   high
sf_1v80_27c            sf       1.80 V  27 C   typical
fs_1v80_27c            fs       1.80 V  27 C   typical
=====================  =======  ======  =====  ======================

The block benches (``benches/blocks/ring.sp`` for the mirror, ring and buffer, and
``benches/blocks/vi_dac.sp`` for the V-to-I converter and the DAC) probe devices by their
schematic names, so they run on the schematics in both tables. The whole-circuit benches run on
the extracted vco_vi, vco_dac and vco_ring in the extracted table.

Each table is written by ``benches/crossings_table.py`` from the output of ``signoff sim`` at
each corner, with the status that signoff gave each row at that corner. A bench that failed is
listed as failed with its message.

Results
-------

Every whole-circuit row holds at all seven crossings with the core extracted, and the search
selects these band codes:

==================  ====  =============  =============  =============  ==========  ==========  =========
corner              code  f(1.0 V), MHz  f(0.8 V), MHz  f(1.2 V), MHz  gain ratio  wake error  to 1%, ns
==================  ====  =============  =============  =============  ==========  ==========  =========
ss_1v98_m20c        4     420.0          337.7          494.0          1.20        0.034%      38.8
ff_1v62_85c         2     407.3          316.4          479.9          1.47        0.003%      36.1
ss_rclow_1v62_m20c  1     402.7          305.8          481.3          1.45        0.014%      36.9
ff_rchigh_1v98_85c  6     410.2          339.4          477.6          1.09        0.006%      36.9
ss_1v62_85c         7     403.2          352.9          444.4          1.41        0.000%      45.0
sf_1v80_27c         0     393.9          293.2          480.0          1.33        0.008%      40.1
fs_1v80_27c         6     417.6          340.9          485.2          1.22        0.012%      35.5
==================  ====  =============  =============  =============  ==========  ==========  =========

The selected code spans the whole DAC. sf_1v80_27c ends at code 0 and ss_1v62_85c at code 7, so
those two crossings keep no spare code for mismatch, and ss_1v62_85c keeps only 4.4 MHz above
440 MHz at 1.2 V. The spread comes from the resistor corner, which moves the V-to-I and DAC
currents together while the ring's need for current does not move with it, and from the ring's
own speed at a fixed current. The band offset of one unit in the mirror centres the codes of the
seven crossings; the DAC step cannot grow without letting the selected band sit too low at 1.0 V
for the 1.2 V end. The three sign-off corners select codes 3, 5 and 2 at tt, ss and ff.

The gain ratio stays within the specification's 1.6 everywhere, but reaches 1.47 at ff_1v62_85c
and 1.45 at ss_rclow_1v62_m20c, against the 1.3 aim. Power-down current was not run at the
crossings.

The block benches show the headroom shortfall of the pending rows at every crossing. The ring's
PMOS cascode is 313 to 513 mV into triode at the mid-edge at 135 uA (worst at ss_1v62_85c), the
mirror cascode up to 460 mV (ff_rchigh_1v98_85c), the ring's PMOS starver keeps -67 to 104 mV,
and the NMOS starver keeps 48 mV at ss_1v62_85c, just under the 50 mV budget. These are listed in
``signoff/pending``.

Tables
------

``crossings_schematic.rst`` holds the first run, on the schematics before the core was drawn and
before the band offset in the mirror. ``crossings_extracted.rst`` holds the run on the design as
it stands, with the drawn blocks extracted.

.. include:: crossings_extracted.rst

.. include:: crossings_schematic.rst
