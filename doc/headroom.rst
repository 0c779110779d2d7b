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

The tables were made by ``python -m aracs.study.headroom --jobs 3`` on 2026-12-23 07:33 UTC,
and the 7 runs took 89 s. Each case has a run folder of its own
under the output folder with its deck, its log and the sweep data. The command
also writes V_DS and V_DSAT of every device at full scale into section
``headroom`` of ``aracs/model/measured.json``, which the headroom budget reads.

Summary
-------

The least margin over all cases is -228 mV (M2B at sf_cold). The smallest
pedestal is 0.00 uA at sf_cold.

=======  ============================  =============  =====  ===========  ========  =============  ========
Case     Process, temperature, supply  MP1 V_SD (mV)  Least  Margin (mV)  Headroom  Pedestal (uA)  Pedestal
=======  ============================  =============  =====  ===========  ========  =============  ========
tt       tt, 27 C, 1.2 V               101            M3R    107          meets     20.06          meets
ff       ff, 27 C, 1.2 V               83             M3R    112          meets     27.68          meets
ss       ss, 27 C, 1.2 V               126            M3B    102          meets     13.91          meets
fs       fs, 27 C, 1.2 V               84             M3R    101          meets     27.85          meets
sf       sf, 27 C, 1.2 V               135            M3B    113          meets     12.93          meets
ss_cold  ss, -40 C, 1.14 V             854            M2B    -222         MISSES    1.29           MISSES
sf_cold  sf, -40 C, 1.14 V             941            M2B    -228         MISSES    0.00           MISSES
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
M1A     447 / 48 / 399   484 / 49 / 436   402 / 47 / 355   433 / 50 / 383   443 / 47 / 396   2 / 153 / -151    7 / 90 / -83
M1B     365 / 48 / 317   280 / 49 / 231   449 / 47 / 402   221 / 50 / 171   504 / 46 / 457   286 / 31 / 254    199 / 31 / 167
M2A     341 / 75 / 266   315 / 74 / 241   368 / 75 / 293   377 / 74 / 303   308 / 75 / 233   451 / 58 / 393    380 / 58 / 322
M3A     284 / 177 / 108  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  261 / 142 / 119   272 / 142 / 130
M2B     424 / 74 / 350   520 / 73 / 447   321 / 75 / 246   590 / 73 / 517   247 / 76 / 171   0 / 222 / -222    0 / 228 / -228
M3B     286 / 177 / 109  292 / 176 / 115  279 / 177 / 102  280 / 177 / 104  290 / 177 / 113  0 / 142 / -142    0 / 142 / -142
M2R     335 / 75 / 261   312 / 74 / 237   359 / 75 / 284   369 / 74 / 294   302 / 75 / 227   397 / 58 / 339    340 / 59 / 282
M3R     284 / 177 / 107  289 / 176 / 112  280 / 177 / 103  278 / 177 / 101  291 / 177 / 114  260 / 142 / 118   272 / 142 / 130
M2P     472 / 74 / 398   553 / 73 / 481   389 / 75 / 314   619 / 73 / 546   328 / 75 / 253   226 / 60 / 167    164 / 60 / 104
M3P     286 / 177 / 109  292 / 176 / 116  280 / 177 / 103  281 / 177 / 104  291 / 177 / 115  257 / 142 / 115   268 / 142 / 126
M6      771 / 201 / 570  766 / 219 / 547  767 / 186 / 581  764 / 233 / 530  763 / 176 / 587  578 / 114 / 464   624 / 60 / 564
MN      446 / 152 / 293  538 / 151 / 387  343 / 155 / 189  586 / 153 / 433  288 / 154 / 134  76 / 149 / -73    80 / 142 / -63
MPL     754 / 87 / 667   661 / 93 / 568   856 / 81 / 775   614 / 100 / 514  912 / 77 / 835   1063 / 60 / 1003  1060 / 57 / 1003
======  ===============  ===============  ===============  ===============  ===============  ================  ================

Node voltages at full scale
---------------------------

Node voltages are in V against ``vss``.

====  =====  =====  =====  =====  =====  =======  =======
Node  tt     ff     ss     fs     sf     ss_cold  sf_cold
====  =====  =====  =====  =====  =====  =======  =======
sw    1.099  1.117  1.074  1.116  1.065  0.286    0.199
b     1.073  1.089  1.050  1.088  1.042  0.714    0.660
g1    0.710  0.812  0.600  0.870  0.537  0.000    0.000
c     0.626  0.604  0.648  0.655  0.599  0.712    0.653
g6    0.446  0.538  0.343  0.586  0.288  0.076    0.080
ntop  0.300  0.321  0.282  0.323  0.278  0.135    0.036
====  =====  =====  =====  =====  =====  =======  =======

Zero current
------------

The pedestal falls under 2 uA at ss_cold and sf_cold, so M6 is off and the loop
is open there at zero current. Node voltages are in V against ``vss``.

====  =====  =====  =====  =====  =====  =======  =======
Node  tt     ff     ss     fs     sf     ss_cold  sf_cold
====  =====  =====  =====  =====  =====  =======  =======
sw    1.200  1.200  1.200  1.200  1.200  1.140    1.140
b     1.172  1.171  1.174  1.170  1.174  1.117    1.113
g1    0.811  0.895  0.726  0.954  0.672  0.526    0.472
c     0.606  0.586  0.626  0.636  0.576  0.643    0.340
g6    0.720  0.783  0.657  0.837  0.610  0.593    1.140
ntop  0.054  0.075  0.038  0.075  0.035  0.003    0.000
====  =====  =====  =====  =====  =====  =======  =======

Margin against the load
-----------------------

The load is swept down from full scale in 10 mA steps. Each cell gives the
least V_DS - V_DSAT in mV and the device that has it.

========  =======  =======  =======  =======  =======  ========  ========
i_L (mA)  tt       ff       ss       fs       sf       ss_cold   sf_cold
========  =======  =======  =======  =======  =======  ========  ========
100       107 M3R  112 M3R  102 M3B  101 M3R  113 M3B  -222 M2B  -228 M2B
90        107 M3R  112 M3R  102 M3B  101 M3R  113 M3B  -221 M2B  -228 M2B
80        107 M3R  112 M3R  102 M3B  101 M3R  114 M3B  -203 M2B  -228 M2B
70        107 M3R  112 M3A  103 M3R  101 M3R  114 M3B  -148 MN   -225 M2B
60        107 M3A  112 M3A  103 M3R  101 M3R  114 M3A  -39 M2B   -206 M2B
50        107 M3A  112 M3A  103 M3A  101 M3R  114 M3A  56 M2B    -191 MN
40        107 M3A  112 M3A  103 M3A  101 M3A  114 M3A  107 M2B   -61 M2B
30        107 M3A  112 M3A  103 M3A  101 M3A  114 M3A  115 M3B   32 M2B
20        107 M3A  112 M3A  102 M3A  101 M3A  114 M3A  115 M3B   83 M2B
10        107 M3A  112 M3A  102 M3A  101 M3A  114 M3A  115 M3P   104 M2P
========  =======  =======  =======  =======  =======  ========  ========
