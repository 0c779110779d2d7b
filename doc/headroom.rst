Headroom at full scale
======================

Every device that carries a sense or bias current must stay saturated with
V_DS at least 100 mV over V_DSAT. The hardest point is full scale
(i_L = 100 mA), where node A (``sw``) falls by the drop of the switch
and the pair, M6 and the sinks share what is left of the supply. At zero current
the loop must still hold M6 on with a pedestal of at least 2 uA.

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

The tables were made by ``python -m aracs.study.headroom --jobs 3`` on 2026-12-23 09:07 UTC,
and the 7 runs took 132 s. Each case has a run folder of its own
under the output folder with its deck, its log and the sweep data. The command
also writes V_DS and V_DSAT of every device at full scale into section
``headroom`` of ``aracs/model/measured.json``, which the headroom budget reads.

Summary
-------

The least margin over all cases is -228 mV (M2B at sf_cold). The smallest
pedestal is 10.69 uA at sf_cold.

=======  ============================  =============  =====  ===========  ========  =============  ========
Case     Process, temperature, supply  MP1 V_SD (mV)  Least  Margin (mV)  Headroom  Pedestal (uA)  Pedestal
=======  ============================  =============  =====  ===========  ========  =============  ========
tt       tt, 27 C, 1.2 V               101            M3R    107          meets     15.85          meets
ff       ff, 27 C, 1.2 V               83             M3R    112          meets     18.91          meets
ss       ss, 27 C, 1.2 V               126            M3B    101          meets     13.67          meets
fs       fs, 27 C, 1.2 V               84             M3R    101          meets     19.40          meets
sf       sf, 27 C, 1.2 V               135            MN     107          meets     13.50          meets
ss_cold  ss, -40 C, 1.14 V             854            M2B    -222         MISSES    10.92          meets
sf_cold  sf, -40 C, 1.14 V             942            M2B    -228         MISSES    10.69          meets
=======  ============================  =============  =====  ===========  ========  =============  ========

These devices keep less than the floor at full scale:

=======  =================
Case     Under 100 mV
=======  =================
tt       none
ff       none
ss       none
fs       none
sf       none
ss_cold  M1A, M2B, M3B, MN
sf_cold  M1A, M2B, M3B, MN
=======  =================

Devices at full scale
---------------------

Each cell gives V_DS / V_DSAT / V_DS - V_DSAT in mV.

======  ===============  ===============  ===============  ===============  ===============  ================  ================
Device  tt               ff               ss               fs               sf               ss_cold           sf_cold
======  ===============  ===============  ===============  ===============  ===============  ================  ================
M1A     445 / 48 / 397   489 / 49 / 440   388 / 48 / 341   438 / 50 / 388   421 / 47 / 374   4 / 72 / -68      8 / 53 / -44
M1B     391 / 48 / 343   301 / 49 / 251   485 / 48 / 437   242 / 51 / 191   543 / 47 / 496   377 / 34 / 343    418 / 34 / 384
M2A     341 / 75 / 266   314 / 74 / 240   369 / 75 / 294   376 / 74 / 302   310 / 75 / 235   532 / 58 / 474    526 / 57 / 468
M3A     284 / 177 / 108  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  262 / 142 / 120   274 / 142 / 132
M2B     395 / 74 / 320   503 / 73 / 430   273 / 76 / 197   573 / 73 / 500   189 / 76 / 112   0 / 222 / -222    0 / 228 / -228
M3B     285 / 177 / 108  291 / 176 / 115  278 / 177 / 101  280 / 177 / 103  289 / 177 / 112  0 / 142 / -142    0 / 142 / -142
M2R     335 / 75 / 261   312 / 74 / 237   359 / 75 / 284   369 / 74 / 294   302 / 75 / 227   397 / 58 / 339    340 / 59 / 282
M3R     284 / 177 / 107  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  260 / 142 / 118   272 / 142 / 130
M2P     472 / 74 / 398   553 / 73 / 481   389 / 75 / 314   619 / 73 / 546   328 / 75 / 253   226 / 60 / 167    164 / 60 / 104
M3P     286 / 177 / 109  292 / 176 / 116  280 / 177 / 103  281 / 177 / 104  291 / 177 / 115  257 / 142 / 115   268 / 142 / 126
M6      780 / 203 / 577  796 / 216 / 580  751 / 193 / 559  794 / 230 / 565  735 / 184 / 551  655 / 112 / 543   711 / 88 / 623
MN      447 / 152 / 294  552 / 150 / 402  327 / 155 / 171  600 / 152 / 448  262 / 155 / 107  44 / 202 / -158   33 / 234 / -201
MPL     753 / 87 / 666   647 / 93 / 554   873 / 81 / 792   599 / 100 / 499  937 / 77 / 860   1096 / 60 / 1035  1107 / 57 / 1050
======  ===============  ===============  ===============  ===============  ===============  ================  ================

Node voltages at full scale
---------------------------

Node voltages are in V against ``vss``.

====  =====  =====  =====  =====  =====  =======  =======
Node  tt     ff     ss     fs     sf     ss_cold  sf_cold
====  =====  =====  =====  =====  =====  =======  =======
sw    1.099  1.117  1.074  1.116  1.065  0.286    0.198
b     1.070  1.092  1.037  1.091  1.022  0.798    0.808
g1    0.680  0.794  0.551  0.853  0.477  0.000    0.000
c     0.626  0.603  0.649  0.654  0.601  0.794    0.800
g6    0.447  0.552  0.327  0.601  0.263  0.044    0.033
ntop  0.289  0.295  0.285  0.296  0.286  0.142    0.097
====  =====  =====  =====  =====  =====  =======  =======

Zero current
------------

The pedestal stays above 2 uA in every case. Node voltages are in V against
``vss``.

====  =====  =====  =====  =====  =====  =======  =======
Node  tt     ff     ss     fs     sf     ss_cold  sf_cold
====  =====  =====  =====  =====  =====  =======  =======
sw    1.200  1.200  1.200  1.200  1.200  1.140    1.140
b     1.176  1.178  1.174  1.177  1.173  1.095    1.077
g1    0.816  0.904  0.727  0.963  0.671  0.498    0.420
c     0.604  0.583  0.625  0.633  0.576  0.652    0.604
g6    0.748  0.828  0.664  0.881  0.613  0.465    0.394
ntop  0.040  0.048  0.035  0.050  0.034  0.028    0.027
====  =====  =====  =====  =====  =====  =======  =======

Margin against the load
-----------------------

The load is swept down from full scale in 10 mA steps. Each cell gives the
least V_DS - V_DSAT in mV and the device that has it.

========  =======  =======  =======  =======  =======  ========  ========
i_L (mA)  tt       ff       ss       fs       sf       ss_cold   sf_cold
========  =======  =======  =======  =======  =======  ========  ========
100       107 M3R  112 M3R  101 M3B  101 M3R  107 MN   -222 M2B  -228 M2B
90        107 M3R  112 M3R  102 M3B  101 M3R  112 M3B  -222 M2B  -228 M2B
80        107 M3R  112 M3A  102 M3B  101 M3R  113 M3B  -222 M2B  -228 M2B
70        107 M3R  112 M3A  102 M3B  101 M3R  113 M3B  -221 M2B  -228 M2B
60        107 M3A  112 M3A  102 M3B  101 M3R  114 M3B  -215 M2B  -228 M2B
50        107 M3A  112 M3A  103 M3R  101 M3A  114 M3B  -175 M2B  -228 M2B
40        107 M3A  112 M3A  103 M3A  101 M3A  114 M3A  -74 M2B   -222 M2B
30        107 M3A  112 M3A  103 M3A  101 M3A  114 M3A  37 M2B    -184 M2B
20        107 M3A  112 M3A  102 M3A  101 M3A  114 M3A  102 M2B   -82 M2B
10        107 M3A  112 M3A  102 M3A  100 M3A  114 M3A  115 M3B   26 M2B
========  =======  =======  =======  =======  =======  ========  ========
