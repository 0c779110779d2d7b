Headroom at full scale
======================

Every device that carries a sense or bias current must stay saturated with
V_DS at least 100 mV over V_DSAT. The hardest point is full scale
(i_L = 100 mA), where node A (``sw``) falls by the drop of the switch
and the pair, M6 and the sinks share what is left of the supply. At zero current
the loop must still hold M6 on with a pedestal of at least 2 uA.

M1B has its drain on ``x``, where the sink M2B/M3B pulls I_b. The g1 driver
(MDA, MDB, MLA, MLB and the tail resistor rt) holds ``x`` at ``vcc``, which MPC and
the diode MNC set to a copy of the level of C, so M1B and M1A work at nearly the
same V_SD. The resistor rx from ``x`` to ``vcc`` carries the driver's input
error as extra current in M1B, which shows as a systematic offset of the pair.
The last 12 of M1B's 96 fingers take their source from A, so B settles
a few mV above ``sp`` by design.

The figures come from ngspice operating points of the schematic
``netlists/csense.spice`` with ``q`` low, ``vin`` and ``vdda`` at the supply of the
case, ``ibias`` fed 10 uA from an ideal source of its own, 200 fF on ``out`` and
``sw`` loaded by a DC current. The solver options and the starting point
(``.options`` and ``.nodeset``) are read from ``benches/static.sp`` at every
run. Each case uses the FET models of its process with nominal resistors and
capacitors. V_DS and V_DSAT are the kit model's ``[vds]`` and ``[vdsat]`` of
the first finger of each device, which ngspice gives as magnitudes for the
pfets too. The pedestal is the drain current of M6, summed
over its fingers, at i_L = 0. The drop V_SD of MP1 at full scale shows whether
the switch still carries 100 mA in its linear region (about 100 mV at tt).
Where it has saturated, node A falls far below ``vin`` and the loop cannot
hold B at A.

The tables were made by ``python -m aracs.study.headroom --jobs 2`` on 2026-12-24 17:03 UTC,
and the 7 runs took 55 s. Each case has a run folder of its own
under the output folder with its deck, its log and the sweep data. The command
also writes V_DS and V_DSAT of every device at full scale, and the pair's node
voltages and small-signal terms at zero current, into section ``headroom`` of
``aracs/model/measured.json``. The headroom budget and the pair offset of
``python -m aracs.model`` read them.

Summary
-------

The least margin over all cases is -201 mV (MN at sf_cold). The smallest
pedestal is 5.37 uA at sf_cold. M1B keeps at least 247 mV at full scale
(ss_cold).

=======  ============================  =============  =====  ===========  ========  =============  ========
Case     Process, temperature, supply  MP1 V_SD (mV)  Least  Margin (mV)  Headroom  Pedestal (uA)  Pedestal
=======  ============================  =============  =====  ===========  ========  =============  ========
tt       tt, 27 C, 1.2 V               101            M3B    107          meets     12.34          meets
ff       ff, 27 C, 1.2 V               83             M3B    112          meets     13.07          meets
ss       ss, 27 C, 1.2 V               126            M3B    102          meets     11.54          meets
fs       fs, 27 C, 1.2 V               84             M3B    100          meets     13.10          meets
sf       sf, 27 C, 1.2 V               135            M3B    114          meets     11.37          meets
ss_cold  ss, -40 C, 1.14 V             854            M2B    -161         MISSES    7.49           meets
sf_cold  sf, -40 C, 1.14 V             942            MN     -201         MISSES    5.37           meets
=======  ============================  =============  =====  ===========  ========  =============  ========

These devices keep less than the floor at full scale:

=======  ======================
Case     Under 100 mV
=======  ======================
tt       none
ff       none
ss       none
fs       none
sf       none
ss_cold  M1A, M2B, M3B, MN, MDB
sf_cold  M1A, M2B, M3B, MN, MDB
=======  ======================

Devices at full scale
---------------------

Each cell gives V_DS / V_DSAT / V_DS - V_DSAT in mV.

======  ===============  ===============  ===============  ===============  ===============  ================  ================
Device  tt               ff               ss               fs               sf               ss_cold           sf_cold
======  ===============  ===============  ===============  ===============  ===============  ================  ================
M1A     448 / 48 / 400   493 / 49 / 444   393 / 48 / 345   442 / 50 / 393   429 / 47 / 382   4 / 72 / -68      8 / 53 / -44
M1B     470 / 47 / 422   507 / 48 / 459   422 / 47 / 375   457 / 49 / 408   458 / 46 / 412   281 / 34 / 247    334 / 34 / 300
M2A     341 / 75 / 266   314 / 74 / 239   369 / 75 / 294   375 / 74 / 301   309 / 75 / 234   532 / 58 / 474    526 / 57 / 468
M3A     284 / 177 / 108  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  262 / 142 / 120   274 / 142 / 132
M2B     314 / 75 / 239   296 / 75 / 221   332 / 75 / 256   356 / 74 / 282   271 / 75 / 195   5 / 166 / -161    4 / 180 / -176
M3B     284 / 177 / 107  288 / 176 / 112  279 / 177 / 102  277 / 177 / 100  290 / 177 / 114  93 / 142 / -49    83 / 142 / -59
M2R     335 / 75 / 261   312 / 74 / 237   359 / 75 / 284   369 / 74 / 294   302 / 75 / 227   397 / 58 / 339    340 / 59 / 282
M3R     284 / 177 / 107  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  260 / 142 / 118   272 / 142 / 130
M2P     472 / 74 / 398   553 / 73 / 481   389 / 75 / 314   619 / 73 / 546   328 / 75 / 253   226 / 60 / 167    164 / 60 / 104
M3P     286 / 177 / 109  292 / 176 / 116  280 / 177 / 103  281 / 177 / 104  291 / 177 / 115  257 / 142 / 115   268 / 142 / 126
M6      793 / 201 / 592  813 / 212 / 601  765 / 190 / 575  813 / 225 / 588  753 / 181 / 572  657 / 112 / 545   713 / 88 / 625
MN      452 / 152 / 300  561 / 150 / 411  334 / 155 / 179  610 / 152 / 458  273 / 155 / 119  44 / 202 / -158   33 / 234 / -201
MPL     747 / 87 / 660   639 / 93 / 545   866 / 81 / 785   589 / 100 / 490  926 / 77 / 850   1096 / 60 / 1035  1107 / 57 / 1050
MDA     568 / 42 / 526   644 / 42 / 602   493 / 42 / 450   702 / 42 / 660   439 / 42 / 397   896 / 28 / 868    829 / 28 / 801
MDB     484 / 42 / 442   594 / 42 / 552   363 / 42 / 321   653 / 42 / 610   293 / 42 / 251   0 / 49 / -49      0 / 53 / -53
MLA     432 / 67 / 365   351 / 71 / 280   514 / 63 / 451   292 / 74 / 218   568 / 61 / 507   244 / 27 / 216    311 / 27 / 284
MLB     516 / 67 / 449   401 / 71 / 330   644 / 63 / 580   342 / 74 / 268   714 / 61 / 653   1140 / 27 / 1113  1140 / 27 / 1113
MNC     599 / 135 / 464  585 / 139 / 446  613 / 132 / 481  635 / 140 / 495  564 / 131 / 433  537 / 50 / 486    498 / 54 / 444
MPC     601 / 87 / 514   615 / 93 / 522   587 / 81 / 505   565 / 100 / 465  636 / 77 / 559   603 / 60 / 543    642 / 57 / 585
======  ===============  ===============  ===============  ===============  ===============  ================  ================

Node voltages at full scale
---------------------------

Node voltages are in V against ``vss``.

====  =====  =====  =====  =====  =====  =======  =======
Node  tt     ff     ss     fs     sf     ss_cold  sf_cold
====  =====  =====  =====  =====  =====  =======  =======
sw    1.099  1.117  1.074  1.116  1.065  0.286    0.198
b     1.073  1.096  1.042  1.096  1.029  0.798    0.808
g1    0.684  0.799  0.556  0.858  0.486  0.000    0.000
c     0.625  0.603  0.649  0.653  0.600  0.794    0.800
g6    0.453  0.561  0.334  0.610  0.273  0.044    0.033
ntop  0.279  0.281  0.275  0.281  0.274  0.140    0.095
sp    1.067  1.091  1.033  1.091  1.019  0.379    0.421
x     0.598  0.584  0.611  0.634  0.561  0.098    0.087
vcc   0.599  0.585  0.613  0.635  0.564  0.537    0.498
oa    0.768  0.849  0.686  0.908  0.632  0.896    0.829
====  =====  =====  =====  =====  =====  =======  =======

Zero current
------------

The pedestal stays above 2 uA in every case. Node voltages are in V against
``vss``.

====  =====  =====  =====  =====  =====  =======  =======
Node  tt     ff     ss     fs     sf     ss_cold  sf_cold
====  =====  =====  =====  =====  =====  =======  =======
sw    1.200  1.200  1.200  1.200  1.200  1.140    1.140
b     1.180  1.182  1.177  1.182  1.176  1.104    1.097
g1    0.820  0.910  0.730  0.970  0.674  0.508    0.445
c     0.602  0.580  0.624  0.629  0.575  0.650    0.600
g6    0.770  0.860  0.679  0.916  0.627  0.495    0.452
ntop  0.031  0.033  0.029  0.033  0.029  0.019    0.014
sp    1.176  1.179  1.172  1.179  1.171  1.093    1.082
x     0.600  0.586  0.614  0.636  0.565  0.628    0.579
vcc   0.599  0.585  0.614  0.635  0.564  0.628    0.579
oa    0.767  0.848  0.685  0.906  0.631  0.504    0.450
====  =====  =====  =====  =====  =====  =======  =======

Pair at zero current
--------------------

The table gives V(sp) - V(b), which holds the designed split of M1B between sp
and A and the pair's systematic offset, the driver's input error V(x) - V(vcc)
and the V_SD of both halves. A positive value means that sp sits above b. I_D,
g_m, g_ds and g_mb are the kit model's ``[id]``, ``[gm]``, ``[gds]`` and
``[gmbs]`` of the first finger times the finger count, for M1A / M1B. The model
column is the sum of the split and pair offset terms that ``python -m
aracs.model`` prints from these figures, with R_x at 54.20 kOhm from the rx
bench of the mismatch characterisation, as the model takes it.

=======  =================  ==========  ==================  =============  =============  ===============  =============  =============  ===========
Case     V(sp) - V(b) (mV)  Model (mV)  V(x) - V(vcc) (mV)  M1A V_SD (mV)  M1B V_SD (mV)  I_D (uA)         g_m (uS)       g_ds (uS)      g_mb (uS)
=======  =================  ==========  ==================  =============  =============  ===============  =============  =============  ===========
tt       -3.7977            -3.6094     +0.889              577.6          575.8          9.9996 / 9.1067  191.9 / 176.2  3.569 / 3.283  51.8 / 47.5
ff       -3.0062            -2.8620     +1.124              602.4          592.9          9.9995 / 9.2674  189.7 / 177.0  3.511 / 3.294  51.2 / 47.7
ss       -4.7374            -4.4893     +0.727              552.3          557.6          9.9997 / 8.9099  194.0 / 174.6  3.626 / 3.258  52.4 / 47.1
fs       -3.0215            -2.8714     +1.335              552.6          542.5          9.9996 / 9.2676  188.3 / 175.6  3.513 / 3.301  50.8 / 47.3
sf       -4.9426            -4.6828     +0.707              601.3          606.1          9.9996 / 8.8542  195.4 / 174.9  3.606 / 3.219  53.0 / 47.3
ss_cold  -10.2632           -9.2662     +0.073              453.6          465.5          9.9998 / 7.6341  210.9 / 163.3  4.605 / 3.579  55.9 / 43.1
sf_cold  -14.0521           -12.5797    -0.088              496.4          503.9          9.9998 / 6.8612  211.6 / 148.7  4.572 / 3.220  56.0 / 39.1
=======  =================  ==========  ==================  =============  =============  ===============  =============  =============  ===========

Margin against the load
-----------------------

The load is swept down from full scale in 10 mA steps. Each cell gives the
least V_DS - V_DSAT in mV and the device that has it.

========  =======  =======  =======  =======  =======  ========  =======
i_L (mA)  tt       ff       ss       fs       sf       ss_cold   sf_cold
========  =======  =======  =======  =======  =======  ========  =======
100       107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -161 M2B  -201 MN
90        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -161 M2B  -201 MN
80        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -161 M2B  -201 MN
70        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -158 MN   -201 MN
60        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -102 MN   -201 MN
50        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  60 MN     -201 MN
40        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  115 M3P   -64 MN
30        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  115 M3P   81 MDB
20        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  115 M3P   104 M2P
10        107 M3B  112 M3A  102 M3B  100 M3A  114 M3B  115 M3P   104 M2P
========  =======  =======  =======  =======  =======  ========  =======
