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

The tables were made by ``python -m aracs.study.headroom --jobs 3`` on 2026-12-23 16:20 UTC,
and the 7 runs took 89 s. Each case has a run folder of its own
under the output folder with its deck, its log and the sweep data. The command
also writes V_DS and V_DSAT of every device at full scale, and the pair's node
voltages and small-signal terms at zero current, into section ``headroom`` of
``aracs/model/measured.json``. The headroom budget and the pair offset of
``python -m aracs.model`` read them.

Summary
-------

The least margin over all cases is -201 mV (MN at sf_cold). The smallest
pedestal is 11.28 uA at sf_cold. M1B keeps at least 246 mV at full scale
(ss_cold).

=======  ============================  =============  =====  ===========  ========  =============  ========
Case     Process, temperature, supply  MP1 V_SD (mV)  Least  Margin (mV)  Headroom  Pedestal (uA)  Pedestal
=======  ============================  =============  =====  ===========  ========  =============  ========
tt       tt, 27 C, 1.2 V               101            M3B    107          meets     12.44          meets
ff       ff, 27 C, 1.2 V               83             M3B    112          meets     12.67          meets
ss       ss, 27 C, 1.2 V               126            M3B    102          meets     12.26          meets
fs       fs, 27 C, 1.2 V               84             M3B    100          meets     12.73          meets
sf       sf, 27 C, 1.2 V               135            MN     106          meets     12.25          meets
ss_cold  ss, -40 C, 1.14 V             854            M2B    -161         MISSES    11.77          meets
sf_cold  sf, -40 C, 1.14 V             942            MN     -201         MISSES    11.28          meets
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
M1A     446 / 48 / 398   493 / 49 / 444   388 / 48 / 340   442 / 50 / 392   420 / 47 / 373   4 / 72 / -68      8 / 53 / -44
M1B     474 / 48 / 426   511 / 49 / 462   425 / 48 / 377   461 / 50 / 411   459 / 47 / 412   280 / 34 / 246    331 / 34 / 297
M2A     341 / 75 / 266   314 / 74 / 239   369 / 75 / 294   375 / 74 / 301   310 / 75 / 235   532 / 58 / 474    525 / 57 / 468
M3A     284 / 177 / 108  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  262 / 142 / 120   274 / 142 / 132
M2B     313 / 75 / 239   296 / 75 / 221   332 / 75 / 256   356 / 74 / 282   271 / 75 / 195   5 / 166 / -161    4 / 180 / -176
M3B     284 / 177 / 107  288 / 176 / 112  279 / 177 / 102  277 / 177 / 100  290 / 177 / 114  93 / 142 / -49    83 / 142 / -59
M2R     335 / 75 / 261   312 / 74 / 237   359 / 75 / 284   369 / 74 / 294   302 / 75 / 227   397 / 58 / 339    340 / 59 / 282
M3R     284 / 177 / 107  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  260 / 142 / 118   272 / 142 / 130
M2P     472 / 74 / 398   553 / 73 / 481   389 / 75 / 314   619 / 73 / 546   328 / 75 / 253   226 / 60 / 167    164 / 60 / 104
M3P     286 / 177 / 109  292 / 176 / 116  280 / 177 / 103  281 / 177 / 104  291 / 177 / 115  257 / 142 / 115   268 / 142 / 126
M6      791 / 202 / 590  815 / 212 / 603  756 / 193 / 563  815 / 226 / 589  739 / 184 / 555  658 / 112 / 546   713 / 88 / 626
MN      450 / 152 / 297  561 / 150 / 411  326 / 155 / 171  610 / 152 / 458  261 / 155 / 106  44 / 202 / -158   33 / 234 / -201
MPL     750 / 87 / 663   639 / 93 / 546   874 / 81 / 792   590 / 100 / 490  938 / 77 / 861   1096 / 60 / 1035  1107 / 57 / 1050
MDA     568 / 42 / 526   644 / 42 / 602   493 / 42 / 451   702 / 42 / 660   440 / 42 / 398   896 / 28 / 868    829 / 28 / 801
MDB     483 / 42 / 440   594 / 42 / 552   357 / 42 / 315   652 / 42 / 610   283 / 42 / 241   0 / 49 / -49      0 / 53 / -53
MLA     432 / 67 / 365   351 / 71 / 280   514 / 63 / 451   292 / 74 / 218   568 / 61 / 507   244 / 27 / 216    311 / 27 / 284
MLB     518 / 67 / 451   401 / 71 / 330   650 / 63 / 586   342 / 74 / 268   724 / 61 / 663   1140 / 27 / 1113  1140 / 27 / 1113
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
b     1.072  1.096  1.037  1.095  1.021  0.798    0.808
g1    0.682  0.799  0.550  0.858  0.476  0.000    0.000
c     0.625  0.603  0.649  0.653  0.601  0.794    0.800
g6    0.450  0.561  0.326  0.610  0.262  0.044    0.033
ntop  0.279  0.279  0.279  0.279  0.281  0.139    0.095
sp    1.071  1.095  1.036  1.095  1.020  0.378    0.419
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
b     1.180  1.183  1.176  1.182  1.175  1.093    1.074
g1    0.820  0.911  0.729  0.970  0.673  0.495    0.416
c     0.602  0.580  0.625  0.629  0.575  0.652    0.604
g6    0.769  0.863  0.674  0.919  0.621  0.458    0.388
ntop  0.031  0.032  0.031  0.032  0.031  0.029    0.028
sp    1.180  1.183  1.176  1.183  1.175  1.093    1.074
x     0.600  0.586  0.614  0.636  0.565  0.628    0.578
vcc   0.599  0.585  0.614  0.635  0.564  0.628    0.579
oa    0.767  0.848  0.685  0.906  0.631  0.504    0.450
====  =====  =====  =====  =====  =====  =======  =======

Pair at zero current
--------------------

The table gives the pair's systematic offset V(sp) - V(b), the driver's input
error V(x) - V(vcc) and the V_SD of both halves. A positive offset means that sp
sits above b. I_D, g_m, g_ds and g_mb are the kit model's ``[id]``, ``[gm]``,
``[gds]`` and ``[gmbs]`` of the first finger times the finger count, for M1A /
M1B. The model column is the sum of the pair offset terms that ``python -m
aracs.model`` prints from these figures, with R_x at 54.20 kOhm from the rx
bench of the mismatch characterisation, as the model takes it.

=======  =================  ==========  ==================  =============  =============  ================  =============  =============  ===========
Case     V(sp) - V(b) (mV)  Model (mV)  V(x) - V(vcc) (mV)  M1A V_SD (mV)  M1B V_SD (mV)  I_D (uA)          g_m (uS)       g_ds (uS)      g_mb (uS)
=======  =================  ==========  ==================  =============  =============  ================  =============  =============  ===========
tt       +0.0362            +0.0363     +0.887              577.4          579.5          9.9996 / 10.0159  191.9 / 192.2  3.569 / 3.571  51.8 / 51.8
ff       +0.1837            +0.1830     +1.131              603.0          596.4          9.9995 / 10.0205  189.7 / 190.1  3.510 / 3.526  51.2 / 51.3
ss       -0.0990            -0.0982     +0.710              551.1          561.5          9.9997 / 10.0126  194.1 / 194.3  3.628 / 3.615  52.4 / 52.4
fs       +0.2085            +0.2077     +1.344              553.1          546.0          9.9996 / 10.0246  188.3 / 188.7  3.513 / 3.532  50.8 / 50.9
sf       -0.0973            -0.0965     +0.685              599.8          610.0          9.9996 / 10.0120  195.4 / 195.7  3.609 / 3.597  52.9 / 53.0
ss_cold  -0.4361            -0.4345     -0.156              440.8          465.3          9.9999 / 9.9966   211.1 / 210.9  4.648 / 4.575  55.5 / 55.4
sf_cold  -0.4911            -0.4895     -0.601              469.9          495.8          9.9998 / 9.9883   212.0 / 211.7  4.652 / 4.577  55.2 / 55.1
=======  =================  ==========  ==================  =============  =============  ================  =============  =============  ===========

Margin against the load
-----------------------

The load is swept down from full scale in 10 mA steps. Each cell gives the
least V_DS - V_DSAT in mV and the device that has it.

========  =======  =======  =======  =======  =======  ========  =======
i_L (mA)  tt       ff       ss       fs       sf       ss_cold   sf_cold
========  =======  =======  =======  =======  =======  ========  =======
100       107 M3B  112 M3B  102 M3B  100 M3B  106 MN   -161 M2B  -201 MN
90        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -161 M2B  -201 MN
80        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -161 M2B  -201 MN
70        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -160 M2B  -201 MN
60        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -158 MN   -201 MN
50        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  -153 MN   -201 MN
40        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  0 MN      -201 MN
30        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  115 M3P   -189 MN
20        107 M3B  112 M3B  102 M3B  100 M3B  114 M3B  115 M3P   26 MDB
10        107 M3B  112 M3A  102 M3B  100 M3A  114 M3B  115 M3P   104 M2P
========  =======  =======  =======  =======  =======  ========  =======
