Band plan over the grid
=======================

The ring runs on one current, the mirror's copy of its input, and the input is the sum of the
V-to-I current and the band DAC's units:

  I_in(v, c) = I_vi(v) + c x I_unit,   f = Phi(ratio x I_in)

where Phi is the ring's frequency against the current of the mirror input device, measured with
the mirror in place, and the ratio scales the mirror input device against the ring starver. The
band search holds the control at 1.0 V and keeps a trial while its count is at most 33 counts of
12.5 MHz. A count reads its floor or one more, so the selected band's f(1.0 V) can land anywhere
in the window (412.5 MHz - step, 425 MHz]. We size the plan so that a band keeps 15 MHz beyond
360 MHz at 0.8 V when it lands at the top of that window, and 15 MHz beyond 440 MHz at 1.2 V when
it lands at the bottom. The span f(1.2 V) - f(0.8 V) then has to exceed 80 MHz plus the step plus
one count plus 30 MHz. We also want the ring's fitted unstarved f_max to stay at least four times
the top of the band at the slowest hot point, so that the ring's own gain factor does not flatten
the band there.

``benches/band_plan.py`` reads the figures of the plan bench (``benches/blocks/plan.sp``) at the
three sign-off corners and the 22 crossings of ``make crossings``, and prints one row a point:
the codes the search can end on over every reading of its counts, f at 0.8, 1.0 and 1.2 V at both
ends of the window and on the landing codes, the span against its need, the gain ratio over
50 mV steps, K at lock, f_max, the band_err limits that the point implies, and the average supply
pushing of the searched code between the 1.62 and 1.98 V points of a pair. Phi is interpolated
between ten measured currents and never extrapolated. The script checks the f_max ratio at every
point, which is stricter than the aim. ``make band-plan`` runs the bench with vco_vi, vco_dac and
vco_ring extracted, as the sign-off's whole-circuit benches do; ``PLAN_NETLIST=schematic`` runs
the schematics.

The plan as built
-----------------

The mirror input is W=40, a 1:1 copy into the ring starvers, and the DAC adds one unit a code
with no band offset. The figures are those of ``make band-plan`` at commit f5577c4 (extracted
blocks, 18.7 min on 8 cores), where the mirror input was W=48.48. The plan
``benches/plans/chosen.toml`` reads them with a ratio of 48.48/40 = 1.212, so this matrix
assumes that the ring current follows the mirror input's width. At seven of the 25 points the
lowest current (22 uA) gave no ten cycles inside the bench's window, and those points have nine
measured currents. The script ran with ERR_LOW = 30.

Band plan ``chosen``: I_ring = 1.212 x I_in, unit 1 x unit_ua, offset 0 x unit_ua. The search at 1.0 V keeps counts up to 33 of 12.5 MHz, so the landing window for f 1.0 V is (412.5 MHz - step, 425.0 MHz]. Frequencies, steps, spans and margins are in MHz, K and pushing in MHz/V. Several landing codes are listed as a/b. The verdict names each miss: cover 360 or cover 440 (less than 15 MHz at a window end), range (the search held at code 0 or 7 outside the window), band_err, and f_max (below 4 x top f 1.2).

===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =========
Point                Codes  band_err  Step  Top f 0.8  Top f 1.0  Top f 1.2  Bottom f 0.8  Bottom f 1.0  Bottom f 1.2  360 - top f 0.8  bottom f 1.2 - 440  Code f 0.8   Code f 1.0   Code f 1.2   360 - code f 0.8  code f 1.2 - 440  Top span  Need   Surplus  Gain ratio  K            f_max  f_max / top f 1.2  err_low  err_high  Pushing, average slope 1.62 to 1.98 V from block figures  Verdict
===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =========
tt_1v80_27c          4      no        31.3  322.8      425.0      526.2      277.1         381.2         484.6         37.2             44.6                304.6        407.5        509.6        55.4              69.6              203.4     153.8  49.6     1.02        513.8        inf    inf                28       40        n/a                                                       ok
ss_1v62_m20c         6      no        19.6  342.9      425.0      502.1      306.7         392.9         473.2         17.1             33.2                325.5        409.5        488.1        34.5              48.1              159.2     142.1  17.1     1.12        405.0        1631   3.25               30       39        83.4                                                      f_max
ff_1v98_85c          3      no        42.2  315.2      425.0      542.2      263.6         370.3         486.6         44.8             46.6                283.9        392.0        508.9        76.1              68.9              227.0     164.7  62.4     1.15        563.5        inf    inf                27       39        -100.1/-68.8                                              ok
ss_1v62_85c          7      no        18.6  355.8      425.0      489.1      320.8         393.9         461.5         4.2              21.5                329.9        402.0        468.7        30.1              28.7              133.3     141.1  -7.8     1.15        346.8        2880   5.89               30       37        48.5                                                      cover 360
ss_1v98_m20c         5      no        31.3  333.8      425.0      514.8      287.6         381.2         473.4         26.2             33.4                316.1        408.2        498.9        43.9              58.9              181.0     153.8  27.2     1.03        457.3        13032  25.31              29       39        83.4                                                      ok
ss_1v98_85c          6,7    no        28.4  347.9      425.0      501.7      305.6         384.1         462.6         12.1             22.6                312.8/342.1  391.1/419.4  469.2/496.4  17.9              29.2              153.8     150.9  2.9      1.01        392.5/384.9  inf    inf                30       37        48.5                                                      cover 360
ss_rclow_1v62_m20c   2,3    no        25.8  316.0      425.0      524.0      270.8         386.7         490.5         44.0             50.5                276.9/307.4  391.8/417.7  495.0/517.6  52.6              55.0              208.0     148.3  59.7     1.21        541.6/521.6  1631   3.11               29       41        -1.2/40.5                                                 f_max
ss_rclow_1v62_85c    3,4    no        23.6  333.4      425.0      507.0      291.2         388.9         476.0         26.6             36.0                295.2/322.7  392.3/415.9  478.9/499.2  37.3              38.9              173.7     146.1  27.6     1.23        457.1/441.0  2880   5.68               30       39        -15.5/20.8                                                ok
ss_rclow_1v98_m20c   2      no        40.9  304.7      425.0      541.4      247.6         371.6         491.8         55.3             51.8                268.7        391.4        510.1        91.3              70.1              236.7     163.4  73.3     1.06        602.9        13032  24.07              27       42        -1.2/40.5                                                 ok
ss_rclow_1v98_85c    3,4    no        36.6  323.8      425.0      524.1      272.5         375.9         477.8         36.2             37.8                283.7/322.1  386.7/423.3  488.1/522.6  37.9              48.1              200.3     159.1  41.1     1.03        513.3/500.5  inf    inf                28       40        -15.5/20.8                                                ok
ff_1v62_m20c         1      no        33.7  289.8      425.0      556.4      240.8         378.8         513.5         70.2             73.5                259.4        396.4        529.8        100.6             89.8              266.5     156.2  110.4    1.05        677.5        11316  20.34              26       42        -148.0                                                    ok
ff_1v62_85c          2,3    no        30.3  313.9      425.0      532.6      269.2         382.2         493.0         46.1             53.0                273.7/305.2  386.5/416.8  497.0/525.0  54.8              57.0              218.7     152.8  65.9     1.05        560.5/554.7  11045  20.74              28       40        -100.1/-68.8                                              ok
ff_1v98_m20c         2      no        46.1  298.7      425.0      562.8      243.4         366.4         501.4         61.3             61.4                264.0        388.3        524.4        96.0              84.4              264.1     168.6  95.5     1.17        652.1        inf    inf                25       41        -148.0                                                    ok
ff_rchigh_1v62_m20c  4,5    no        26.1  322.4      425.0      526.4      281.8         386.4         489.7         37.6             49.7                290.0/317.4  394.2/420.3  497.2/521.9  42.6              57.2              204.0     148.6  55.4     1.02        518.7/511.2  11316  21.50              28       39        -81.4/-56.4                                               ok
ff_rchigh_1v62_85c   6,7    no        23.4  340.1      425.0      508.3      302.9         389.1         474.7         19.9             34.7                314.6/338.9  400.4/423.8  485.3/507.2  21.1              45.3              168.2     145.9  22.3     1.03        428.9/424.3  11045  21.73              29       37        -25.3/-0.1                                                ok
ff_rchigh_1v98_m20c  5      no        35.6  327.8      425.0      529.7      281.9         376.9         479.7         32.2             39.7                304.0        400.0        503.8        56.0              63.8              201.9     158.1  43.8     1.15        500.2        inf    inf                27       38        -81.4/-56.4                                               ok
ff_rchigh_1v98_85c   6,7    no        32.5  340.4      425.0      515.1      297.1         380.0         469.0         19.6             29.0                307.9/339.2  391.3/423.8  480.7/513.9  20.8              40.7              174.7     155.0  19.7     1.13        431.7/437.8  inf    inf                28       36        -25.3/-0.1                                                ok
sf_1v62_m20c         1,2    no        26.7  318.3      425.0      521.8      272.9         385.8         487.2         41.7             47.2                274.2/305.2  386.9/413.6  488.2/511.7  54.8              48.2              203.5     149.2  54.3     1.21        531.9/514.0  1791   3.43               29       40        -78.9/-42.6                                               f_max
sf_1v62_85c          2,3    no        25.2  331.9      425.0      509.6      288.6         387.3         476.5         28.1             36.5                290.4/319.3  388.9/414.1  477.9/500.0  40.7              37.9              177.8     147.7  30.1     1.19        467.8/448.7  4807   9.43               30       39        -102.0/-71.6                                              ok
sf_1v98_m20c         2      no        38.9  314.5      425.0      533.0      260.2         373.6         484.6         45.5             44.6                286.2        398.3        507.8        73.8              67.8              218.5     161.4  57.1     1.04        554.0        11847  22.22              28       41        -78.9/-42.6                                               ok
sf_1v98_85c          3,4    no        35.8  330.1      425.0      519.7      280.7         376.7         473.2         29.9             33.2                292.5/329.2  388.3/424.2  484.4/518.9  30.8              44.4              189.6     158.3  31.2     1.01        481.9/475.4  inf    inf                29       39        -102.0/-71.6                                              ok
fs_1v62_m20c         5,6    no        24.5  324.5      425.0      524.1      285.0         388.0         489.4         35.5             49.4                285.4/311.5  388.4/412.8  489.7/512.7  48.5              49.7              199.6     147.0  52.7     1.03        510.2/503.2  5522   10.54              28       39        -0.8/31.1                                                 ok
fs_1v62_85c          7      no        21.5  344.1      425.0      502.3      307.5         391.0         471.3         15.9             31.3                321.9        404.4        483.5        38.1              43.5              158.1     144.0  14.2     1.07        406.8        2985   5.94               29       38        60.8                                                      ok
fs_1v98_m20c         5,6    no        36.3  323.0      425.0      534.6      276.0         376.2         484.4         37.0             44.4                287.4/322.0  388.1/424.0  496.7/533.6  38.0              56.7              211.6     158.8  52.8     1.14        523.8/528.7  inf    inf                27       38        -0.8/31.1                                                 ok
fs_1v98_85c          6      no        32.3  337.6      425.0      515.9      293.6         380.2         471.5         22.4             31.5                307.1        394.0        485.3        52.9              45.3              178.3     154.8  23.5     1.09        444.7        inf    inf                28       37        60.8                                                      ok
===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =========

| Worst 360 - f 0.8 V at the window top: 4.2 MHz at ss_1v62_85c
| Worst f 1.2 V - 440 at the window bottom: 21.5 MHz at ss_1v62_85c
| Worst 360 - f 0.8 V on the landing codes: 17.9 MHz at ss_1v98_85c
| Worst f 1.2 V - 440 on the landing codes: 28.7 MHz at ss_1v62_85c
| Smallest span surplus: -7.8 MHz at ss_1v62_85c
| Largest gain ratio: 1.23 at ss_rclow_1v62_85c
| K at lock: 346.8 MHz/V at ss_1v62_85c to 677.5 MHz/V at ff_1v62_m20c
| Largest pushing magnitude (average slope 1.62 to 1.98 V from block figures): 148.0 MHz/V at ff_1v62_m20c, ff_1v98_m20c
| Smallest f_max / top f 1.2: 3.11 at ss_rclow_1v62_m20c
| ERR_LOW must be at least 30 at sf_1v62_85c, ss_1v62_85c, ss_1v62_m20c, ss_1v98_85c, ss_rclow_1v62_85c; the RTL has 30, met
| ERR_HIGH must be at most 36 at ff_rchigh_1v98_85c; the RTL has 38, missed
| band_err can rise at: none
| ok at 20 of 25 points

Every point keeps 17.9 MHz or more at both ends on the codes where the search lands, and none
can raise band_err. The window ends are not covered everywhere. At ss_1v62_85c a band landing at
the top of the window keeps only 4.2 MHz at 0.8 V, and at ss_1v98_85c 12.1 MHz, because the span
there is 7.8 MHz short of its need and 2.9 MHz over it. Three cold points (ss_1v62_m20c,
ss_rclow_1v62_m20c and sf_1v62_m20c) fit an f_max of 3.1 to 3.4 times the top of the band, while
the slowest hot point, ss_1v62_85c, keeps 5.9. The script needs ERR_HIGH of 36 or less at
ff_rchigh_1v98_85c, where a code 0 that lost 360 MHz would count 37 at code 1; the search lands
on codes 6 and 7 there, and the RTL keeps 38 so that code 1 of a good code-0 landing at the fast
points (up to 37 counts at ff_1v98_m20c) is not flagged. The short span at the slow hot points
stays listed in ``signoff/pending`` (span_slow_end).

Plans on the way
----------------

**From the schematics.** The first plan came from the plan bench on the schematics, at commit
5044a2b (mirror input W=48.48, 14.5 min on 5 cores), with a plan of ratio 1 that was then
``benches/plans/chosen.toml`` and is now ``benches/plans/first.toml``. The script then ran with
ERR_LOW = 32. At W=48 (commit 86b2553) the same 24 of 25 points were ok.

Band plan ``chosen``: I_ring = 1 x I_in, unit 1 x unit_ua, offset 0 x unit_ua. The search at 1.0 V keeps counts up to 33 of 12.5 MHz, so the landing window for f 1.0 V is (412.5 MHz - step, 425.0 MHz]. Frequencies, steps, spans and margins are in MHz, K and pushing in MHz/V. Several landing codes are listed as a/b. The verdict names each miss: cover 360 or cover 440 (less than 15 MHz at a window end), range (the search held at code 0 or 7 outside the window), band_err, and f_max (below 4 x top f 1.2).

===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =======
Point                Codes  band_err  Step  Top f 0.8  Top f 1.0  Top f 1.2  Bottom f 0.8  Bottom f 1.0  Bottom f 1.2  360 - top f 0.8  bottom f 1.2 - 440  Code f 0.8   Code f 1.0   Code f 1.2   360 - code f 0.8  code f 1.2 - 440  Top span  Need   Surplus  Gain ratio  K            f_max  f_max / top f 1.2  err_low  err_high  Pushing, average slope 1.62 to 1.98 V from block figures  Verdict
===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =======
tt_1v80_27c          3      no        35.1  312.4      425.0      540.3      264.6         377.4         493.5         47.6             53.5                281.9        394.6        510.5        78.1              70.5              227.9     157.6  70.2     1.05        572.7        inf    inf                27       40        n/a                                                       ok
ss_1v62_m20c         3      no        26.0  314.8      425.0      527.3      270.6         386.5         492.9         45.2             52.9                298.1        410.3        514.1        61.9              74.1              212.5     148.5  64.0     1.15        537.7        2241   4.25               28       41        -94.3                                                     ok
ff_1v98_85c          3      no        41.8  316.9      425.0      544.2      266.5         370.7         486.7         43.1             46.7                278.9        384.0        500.9        81.1              60.9              227.3     164.3  63.0     1.20        555.7        inf    inf                26       39        -141.9                                                    ok
ss_1v62_85c          5      no        23.2  335.4      425.0      509.5      296.0         389.3         477.3         24.6             37.3                315.3        406.8        493.1        44.7              53.1              174.2     145.7  28.5     1.10        443.5        4809   9.44               29       39        -72.9                                                     ok
ss_1v98_m20c         3,4    no        36.9  319.5      425.0      531.3      268.8         375.6         483.6         40.5             43.6                269.6/307.5  376.3/413.3  484.4/520.0  52.5              44.4              211.8     159.4  52.4     1.02        538.1/531.8  21235  39.97              27       40        -94.3                                                     ok
ss_1v98_85c          6      no        31.5  339.6      425.0      512.5      295.5         381.0         469.1         20.4             29.1                326.8        412.2        499.9        33.2              59.9              172.9     154.0  18.9     1.05        433.0        inf    inf                29       38        -72.9                                                     ok
ss_rclow_1v62_m20c   0      no        33.9  278.3      425.0      556.4      222.2         378.6         516.2         81.7             76.2                245.8        398.0        533.0        114.2             93.0              278.1     156.4  121.7    1.24        710.6        2241   4.03               27       43        -176.8                                                    ok
ss_rclow_1v62_85c    2      no        29.6  306.8      425.0      533.4      258.9         382.9         496.3         53.2             56.3                291.1        411.2        521.2        68.9              81.2              226.6     152.1  74.5     1.17        573.2        4809   9.02               28       41        -124.6                                                    ok
ss_rclow_1v98_m20c   1      no        47.7  286.5      425.0      563.1      224.4         364.8         505.7         73.5             65.7                242.9        382.8        522.8        117.1             82.8              276.6     170.2  106.4    1.01        702.2        21236  37.71              26       43        -176.8                                                    ok
ss_rclow_1v98_85c    3      no        40.7  313.5      425.0      538.6      260.2         371.8         486.5         46.5             46.5                295.8        407.4        521.4        64.2              81.4              225.1     163.2  61.9     1.04        565.6        inf    inf                27       40        -124.6                                                    ok
ff_1v62_m20c         0,1    no        37.9  276.0      425.0      576.1      224.8         374.6         527.3         84.0             87.3                228.9/267.4  378.7/416.6  531.2/568.0  92.6              91.2              300.2     160.4  139.7    1.03        758.5/753.4  inf    inf                24       43        -219.0/-202.2                                             ok
ff_1v62_85c          2      no        33.2  305.2      425.0      548.0      260.1         379.3         503.1         54.8             63.1                275.0        394.5        518.0        85.0              78.0              242.7     155.7  87.0     1.06        611.3        70628  128.89             26       40        -141.9                                                    ok
ff_1v98_m20c         2      no        46.0  299.3      425.0      564.5      244.2         366.5         501.8         60.7             61.8                265.2        388.7        525.6        94.8              85.6              265.2     168.5  96.7     1.20        648.0        inf    inf                24       41        -219.0/-202.2                                             ok
ff_rchigh_1v62_m20c  3,4    no        29.3  311.2      425.0      541.0      268.8         383.2         500.1         48.8             60.1                270.5/300.2  384.9/414.2  501.8/530.4  59.8              61.8              229.8     151.8  78.0     1.04        579.6/576.5  inf    inf                27       40        -149.3/-135.3                                             ok
ff_rchigh_1v62_85c   6      no        25.7  333.0      425.0      519.6      295.0         386.8         481.9         27.0             41.9                317.8        409.8        504.6        42.2              64.6              186.6     148.2  38.4     1.06        469.5        70607  135.88             28       37        -73.4                                                     ok
ff_rchigh_1v98_m20c  5      no        35.6  328.3      425.0      530.7      282.5         376.9         479.9         31.7             39.9                304.9        400.4        504.7        55.1              64.7              202.4     158.1  44.3     1.17        497.9        inf    inf                27       38        -149.3/-135.3                                             ok
ff_rchigh_1v98_85c   6,7    no        32.2  341.4      425.0      515.9      299.3         380.3         469.1         18.6             29.1                302.2/332.5  383.3/415.6  472.3/506.0  27.5              32.3              174.5     154.7  19.8     1.17        425.6/434.9  inf    inf                28       36        -73.4                                                     ok
sf_1v62_m20c         0      no        33.9  281.4      425.0      553.8      226.8         378.6         513.3         78.6             73.3                282.1        425.6        554.3        77.9              114.3             272.4     156.4  116.0    1.21        675.5        2567   4.64               27       42        -220.2                                                    range
sf_1v62_85c          1      no        31.6  306.5      425.0      535.1      258.0         380.9         495.6         53.5             55.6                282.6        403.3        515.8        77.4              75.8              228.7     154.1  74.5     1.13        584.9        13785  25.76              28       41        -209.1                                                    ok
sf_1v98_m20c         1      no        45.0  298.7      425.0      551.7      239.8         367.5         496.2         61.3             56.2                264.8        391.9        519.8        95.2              79.8              253.0     167.5  85.4     1.01        639.0        22204  40.25              26       42        -220.2                                                    ok
sf_1v98_85c          3      no        39.1  322.2      425.0      531.2      271.1         373.4         479.7         37.8             39.7                303.5        406.2        512.5        56.5              72.5              209.0     161.6  47.4     1.06        523.9        inf    inf                27       39        -209.1                                                    ok
fs_1v62_m20c         5      no        27.4  312.3      425.0      539.3      271.1         385.1         500.6         47.7             60.6                295.8        409.0        523.8        64.2              83.8              226.9     149.9  77.0     1.03        570.1        11924  22.11              27       40        -54.4                                                     ok
fs_1v62_85c          6,7    no        24.1  333.7      425.0      516.5      296.0         388.4         481.5         26.3             41.5                305.4/330.2  397.5/421.6  490.2/513.3  29.8              50.2              182.8     146.6  36.2     1.01        464.2/458.2  4232   8.19               28       38        -16.6/8.0                                                 ok
fs_1v98_m20c         5      no        36.3  322.6      425.0      537.0      276.1         376.2         485.8         37.4             45.8                288.7        389.4        499.7        71.3              59.7              214.4     158.8  55.6     1.17        526.5        inf    inf                27       38        -54.4                                                     ok
fs_1v98_85c          6,7    no        32.9  336.6      425.0      519.9      293.3         379.6         473.2         23.4             33.2                304.7/336.1  391.6/424.5  485.6/519.4  23.9              45.6              183.3     155.4  27.8     1.14        453.3/459.9  17655  33.96              28       37        -16.6/8.0                                                 ok
===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =======

| Worst 360 - f 0.8 V at the window top: 18.6 MHz at ff_rchigh_1v98_85c
| Worst f 1.2 V - 440 at the window bottom: 29.1 MHz at ff_rchigh_1v98_85c, ss_1v98_85c
| Worst 360 - f 0.8 V on the landing codes: 23.9 MHz at fs_1v98_85c
| Worst f 1.2 V - 440 on the landing codes: 32.3 MHz at ff_rchigh_1v98_85c
| Smallest span surplus: 18.9 MHz at ss_1v98_85c
| Largest gain ratio: 1.24 at ss_rclow_1v62_m20c
| K at lock: 425.6 MHz/V at ff_rchigh_1v98_85c to 758.5 MHz/V at ff_1v62_m20c
| Largest pushing magnitude (average slope 1.62 to 1.98 V from block figures): 220.2 MHz/V at sf_1v62_m20c, sf_1v98_m20c
| Smallest f_max / top f 1.2: 4.03 at ss_rclow_1v62_m20c
| ERR_LOW must be at least 29 at ss_1v62_85c, ss_1v98_85c; the RTL has 32, met
| ERR_HIGH must be at most 36 at ff_rchigh_1v98_85c; the RTL has 38, missed
| band_err can rise at: none
| ok at 24 of 25 points

**The same cells, extracted.** The drawn ring is much slower at a given current than its
schematic, and the same plan on the extracted figures of commit f5577c4 lands the slow points at
code 7 with too little span (ERR_LOW = 30 in the script):

Band plan ``first``: I_ring = 1 x I_in, unit 1 x unit_ua, offset 0 x unit_ua. The search at 1.0 V keeps counts up to 33 of 12.5 MHz, so the landing window for f 1.0 V is (412.5 MHz - step, 425.0 MHz]. Frequencies, steps, spans and margins are in MHz, K and pushing in MHz/V. Several landing codes are listed as a/b. The verdict names each miss: cover 360 or cover 440 (less than 15 MHz at a window end), range (the search held at code 0 or 7 outside the window), band_err, and f_max (below 4 x top f 1.2).

===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =====================================
Point                Codes  band_err  Step  Top f 0.8  Top f 1.0  Top f 1.2  Bottom f 0.8  Bottom f 1.0  Bottom f 1.2  360 - top f 0.8  bottom f 1.2 - 440  Code f 0.8   Code f 1.0   Code f 1.2   360 - code f 0.8  code f 1.2 - 440  Top span  Need   Surplus  Gain ratio  K            f_max  f_max / top f 1.2  err_low  err_high  Pushing, average slope 1.62 to 1.98 V from block figures  Verdict
===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =====================================
tt_1v80_27c          6,7    no        26.1  341.0      425.0      508.9      301.1         386.4         472.0         19.0             32.0                306.2/333.1  391.4/417.4  476.7/501.6  26.9              36.7              167.9     148.6  19.3     1.01        426.2/422.4  inf    inf                29       38        n/a                                                       ok
ss_1v62_m20c         7      yes       17.5  358.0      425.0      489.2      324.9         395.0         461.6         2.0              21.6                299.0        371.7        440.3        61.0              0.3               131.2     140.0  -8.8     1.10        352.7        1631   3.33               30       37        64.5                                                      cover 360, range, band_err, f_max
ff_1v98_85c          5,6    no        35.2  334.0      425.0      521.9      288.3         377.3         473.1         26.0             33.1                293.6/326.7  382.8/417.4  478.8/514.3  33.3              38.8              188.0     157.7  30.3     1.14        463.8/469.4  inf    inf                28       37        -38.2/-11.4                                               ok
ss_1v62_85c          7      yes       16.9  368.5      425.0      478.4      336.1         395.6         451.8         -8.5             11.8                280.5        345.4        406.3        79.5              -33.7             109.9     139.4  -29.5    1.12        315.0        2880   6.02               31       36        5.9                                                       cover 360, cover 440, range, band_err
ss_1v98_m20c         7      no        26.5  350.1      425.0      499.5      309.4         386.0         462.3         9.9              22.3                318.6        394.9        470.7        41.4              30.7              149.3     149.0  0.4      1.01        379.8        13032  26.09              30       37        64.5                                                      cover 360
ss_1v98_85c          7      yes       24.1  361.6      425.0      488.5      323.9         388.4         453.1         -1.6             13.1                282.0        347.5        413.8        78.0              -26.2             126.9     146.6  -19.7    1.02        329.7        inf    inf                30       36        5.9                                                       cover 360, cover 440, range, band_err
ss_rclow_1v62_m20c   5      no        21.0  336.3      425.0      507.6      298.2         391.5         477.7         23.7             37.7                314.0        405.4        490.0        46.0              50.0              171.3     143.5  27.8     1.14        438.2        1631   3.21               29       39        69.0                                                      f_max
ss_rclow_1v62_85c    6,7    no        19.3  350.5      425.0      493.5      314.3         393.2         465.5         9.5              25.5                320.5/342.4  398.6/417.9  470.2/487.2  17.6              30.2              143.0     141.8  1.2      1.17        373.8/362.7  2880   5.84               30       38        37.8/66.9                                                 cover 360
ss_rclow_1v98_m20c   4      no        33.7  326.3      425.0      521.6      277.4         378.8         478.1         33.7             38.1                296.2        396.5        494.8        63.8              54.8              195.3     156.2  39.1     1.04        496.2        13032  24.98              28       40        69.0                                                      ok
ss_rclow_1v98_85c    6      no        29.8  341.8      425.0      507.3      297.9         382.7         466.9         18.2             26.9                328.5        412.2        495.0        31.5              55.0              165.5     152.3  13.1     1.02        416.6        inf    inf                29       38        37.8/66.9                                                 ok
ff_1v62_m20c         3,4    no        28.0  314.1      425.0      534.2      271.5         384.5         496.0         45.9             56.0                274.9/304.4  387.8/415.8  499.1/525.4  55.6              59.1              220.0     150.5  69.6     1.02        561.4/553.0  11316  21.18              27       40        -99.3/-73.0                                               ok
ff_1v62_85c          5,6    no        24.9  333.7      425.0      514.4      294.8         387.6         479.4         26.3             39.4                304.1/330.0  396.6/421.5  487.8/511.1  30.0              47.8              180.7     147.4  33.2     1.03        461.4/456.5  11045  21.47              29       38        -38.2/-11.4                                               ok
ff_1v98_m20c         4      no        38.0  320.2      425.0      538.3      272.1         374.5         485.7         39.8             45.7                286.4        389.5        501.3        73.6              61.3              218.1     160.5  57.6     1.15        538.3        inf    inf                27       39        -99.3/-73.0                                               ok
ff_rchigh_1v62_m20c  7      no        21.8  340.7      425.0      509.0      305.0         390.7         476.2         19.3             36.2                309.4        395.0        480.3        50.6              40.3              168.4     144.3  24.0     1.01        427.8        11316  22.23              29       37        -36.5                                                     ok
ff_rchigh_1v62_85c   7      yes       19.9  355.3      425.0      494.1      321.7         392.6         463.5         4.7              23.5                280.1        352.0        424.4        79.9              -15.6             138.9     142.4  -3.6     1.02        362.2        11045  22.35              30       36        -32.4                                                     cover 360, range, band_err
ff_rchigh_1v98_m20c  7      no        28.8  344.5      425.0      511.1      304.8         383.7         468.5         15.5             28.5                303.0        381.9        466.6        57.0              26.6              166.6     151.3  15.3     1.13        409.6        inf    inf                29       36        -36.5                                                     range
ff_rchigh_1v98_85c   7      yes       25.9  355.0      425.0      499.4      317.6         386.6         460.0         5.0              20.0                273.3        340.4        412.4        86.7              -27.6             144.4     148.4  -4.0     1.13        349.0        inf    inf                30       35        -32.4                                                     cover 360, range, band_err
sf_1v62_m20c         4,5    no        21.7  338.1      425.0      505.7      299.7         390.8         474.9         21.9             34.9                312.0/336.4  401.8/423.4  484.7/504.3  23.6              44.7              167.6     144.2  23.4     1.15        430.7/418.6  1791   3.54               30       39        -9.0/20.1                                                 f_max
sf_1v62_85c          5,6    no        20.6  349.1      425.0      495.6      312.0         391.9         465.8         10.9             25.8                317.5/340.5  396.8/417.3  470.2/488.7  19.5              30.2              146.6     143.1  3.5      1.14        381.2/368.4  4807   9.70               30       38        -47.9/-22.6                                               cover 360
sf_1v98_m20c         4      no        32.1  334.3      425.0      514.6      287.5         380.4         472.1         25.7             32.1                306.5        398.5        489.4        53.5              49.4              180.3     154.6  25.7     1.02        457.0        11847  23.02              29       39        -9.0/20.1                                                 ok
sf_1v98_85c          6      no        29.3  346.8      425.0      503.4      304.2         383.2         462.8         13.2             22.8                330.7        409.2        488.1        29.3              48.1              156.5     151.8  4.7      1.01        394.9        inf    inf                29       37        -47.9/-22.6                                               cover 360
fs_1v62_m20c         7      yes       20.8  342.5      425.0      507.2      307.5         391.7         475.7         17.5             35.7                282.1        367.7        452.8        77.9              12.8              164.7     143.3  21.4     1.01        427.1        5522   10.89              29       38        16.9                                                      range, band_err
fs_1v62_85c          7      yes       18.7  358.7      425.0      489.3      325.5         393.8         460.3         1.3              20.3                269.2        340.6        410.9        90.8              -29.1             130.6     141.2  -10.6    1.02        354.9        2985   6.10               30       36        15.8                                                      cover 360, range, band_err
fs_1v98_m20c         7      yes       29.2  340.5      425.0      515.3      300.1         383.3         472.5         19.5             32.5                290.9        373.8        462.7        69.1              22.7              174.7     151.7  23.0     1.13        430.2        inf    inf                29       37        16.9                                                      range, band_err
fs_1v98_85c          7      yes       26.3  352.8      425.0      500.2      314.5         386.2         461.6         7.2              21.6                275.5        346.3        421.2        84.5              -18.8             147.4     148.8  -1.3     1.11        365.7        inf    inf                30       35        15.8                                                      cover 360, range, band_err
===================  =====  ========  ====  =========  =========  =========  ============  ============  ============  ===============  ==================  ===========  ===========  ===========  ================  ================  ========  =====  =======  ==========  ===========  =====  =================  =======  ========  ========================================================  =====================================

| Worst 360 - f 0.8 V at the window top: -8.5 MHz at ss_1v62_85c
| Worst f 1.2 V - 440 at the window bottom: 11.8 MHz at ss_1v62_85c
| Worst 360 - f 0.8 V on the landing codes: 17.6 MHz at ss_rclow_1v62_85c
| Worst f 1.2 V - 440 on the landing codes: -33.7 MHz at ss_1v62_85c
| Smallest span surplus: -29.5 MHz at ss_1v62_85c
| Largest gain ratio: 1.17 at ss_rclow_1v62_85c
| K at lock: 315.0 MHz/V at ss_1v62_85c to 561.4 MHz/V at ff_1v62_m20c
| Largest pushing magnitude (average slope 1.62 to 1.98 V from block figures): 99.3 MHz/V at ff_1v62_m20c, ff_1v98_m20c
| Smallest f_max / top f 1.2: 3.21 at ss_rclow_1v62_m20c
| ERR_LOW must be at least 31 at ss_1v62_85c; the RTL has 30, missed
| ERR_HIGH must be at most 35 at ff_rchigh_1v98_85c, fs_1v98_85c; the RTL has 38, missed
| band_err can rise at: ff_rchigh_1v62_85c, ff_rchigh_1v98_85c, fs_1v62_85c, fs_1v62_m20c, fs_1v98_85c, fs_1v98_m20c, ss_1v62_85c, ss_1v62_m20c, ss_1v98_85c
| ok at 9 of 25 points

A search of the script over the mirror ratio (0.9 to 1.45), the unit (0.8 to 1.2 times) and the
band offset (-3 to +3 units) on the extracted figures found nothing that keeps 15 MHz at both
window ends at every point: the best, a ratio of 1.30 with one unit taken off, keeps 9.5 MHz, and
a negative offset would need a current source into vbp. A ratio of 1.2 with no offset kept 3.4 MHz
at the window top and every landing code above 21 MHz, and the 1:1 mirror (1.212) above gives
4.2 MHz. With the V-to-I's swing scaled up 1.2 to 1.4 times around its sink (a shorter R_s), the
same search keeps 18 to 33 MHz at both window ends, so the next lever is R_s in vco_vi, which is
drawn.

**Before the ring change.** At commit 6a8a864 (the ring with its PMOS cascode, a 1:1 mirror and
one unit copy of vbref as the band offset, schematics, ``benches/plans/present.toml``) the script
stops at ss_1v62_m20c: the bottom of the window at 0.8 V needs 21.3 uA in the ring, below its
lowest measured 25.2 uA, because that band's span is far below its need. ``make crossings`` on
the extracted core had already shown spans of 91.5 to 125 MHz at five crossings against about
150 MHz needed (``doc/crossings_extracted_cascode.rst``).
