Mismatch characterisation
=========================

The offset budget takes its mismatch figures from the table below. They come
from ngspice at tt and 27 C with the kit's mismatch switch on
(``MC_MM_SWITCH=1``), one run per seed with ``.option seed=N`` for seeds 1 to 40.
The nominal column is one more run with the switch off. Sigma is the sample
standard deviation over the seeds, and for resistances it is given in percent
of the mean.

Every run folder holds a ``.spiceinit`` of its own. The budget's figures come
from the hsa setting, in which ngspice reads every file in its HSPICE
compatibility mode and skips its check of the model parameters:

.. code-block:: text

   set num_threads=1
   set ng_nomodcheck
   set norefvalue
   set numdgt=10
   set ngbehavior=hsa

The default setting is ngspice's own reading of the kit, the same lines without
``set ng_nomodcheck`` and ``set ngbehavior=hsa``. Under hsa the kit's mismatch
draws come in another order, so the samples of the two settings differ seed by
seed, but their spread must be the same. The comparison at the end of this page
runs every deck with both settings.

The tables were made by ``python -m aracs.charz --seeds 40 --compare --jobs 2``
on 2026-12-24 16:25 UTC, and the 82 runs took 192 s. To repeat them, you run the
same command from the repository root. Each run folder (``nominal``, ``seed_01``
and so on) holds one deck and one log per bench. The hsa runs are in ``hsa`` and
the default runs in ``plain`` below the output folder. The command also writes
the budget's terms from the hsa results into section ``charz`` of
``aracs/model/measured.json``.

Benches
-------

============  ========================  =================  ===========  ====================================================
Bench         Devices                   Fingers or strips  W / L (um)   Operating point
============  ========================  =================  ===========  ====================================================
pair_vin      M1A, M1B pfet_01v8_lvt    96 each            10 / 1.2     10 uA each, wells at 1.2 V, M1B source 20.6 mV below
pair_a        M1A, M1B pfet_01v8_lvt    96 each            10 / 1.2     10 uA each, wells and M1B source at 1.2 V
pair_sources  M1A, M1B pfet_01v8_lvt    96 each            10 / 1.2     10 uA each, each well on its own source
mirror        two sinks nfet_01v8_lvt   2 each             16 / 16      10 uA, drains at 0.4 V
switch        one unit pfet_01v8        2                  4 / 0.15     V_SG 1.2 V, V_SD 25 mV
replica       R_p pfet_01v8             6 x 10             4 / 0.15     10 uA out of sp, gates at 0 V, wells on sp
resistors     ladder unit res_xhigh_po  1                  5.73 / 0.51  10 uA, low end at ground
rx            R_x res_xhigh_po          1                  0.35 / 7.38  1 uA, low end at 0.6 V, substrate at ground
driver        MDA, MDB nfet_01v8_lvt    4 each             5 / 2        inn at 0.6 V, out held at 0.82 V
              MLA, MLB pfet_01v8_lvt    2 each             4 / 2        sources at 1.2 V
              tail rt res_xhigh_po      6                  0.35 / 8.7   tail to ground
============  ========================  =================  ===========  ====================================================

In the pair benches M1B is diode-connected with its drain sunk by the bias, and
M1A sits on the common gate with its drain held at the gate voltage and its
source fed from an ideal current source. The pair_vin bench has the block's
connection. Both wells are on the 1.2 V rail (vin), and an ideal source holds
M1B's source 20.6 mV below it, about where the pedestal puts node B at zero
current (20.3 mV at tt). Its offset V_B - V_sp is the budget's pair term, and its g_m
is the budget's g_m of M1. The pair_a bench has M1B's source and both wells on
the rail, as the first block had them on node A, and the pair_sources bench puts
each well on its own source. These two are kept for comparison.

The replica bench draws the pedestal as the schematic does, 6 parallel chains of
10 single fingers from the 1.2 V rail to sp, with the gates at 0 V and the well
of every finger on sp, and pulls the bias out of sp. Its figure is (1.2 V -
V(sp)) / 10 uA. The nominal comes out about 1% under 3.33333 times the unit's
R_on, because the unit is measured with its well on its source at a V_SD of 25
mV, while the replica's upper fingers have their sources above the well and so a
lower threshold. Its relative sigma is near the unit's over the square root of
30, the number of units that its fingers make.

The reference sink of the mirror has its gate servoed until it carries the bias
with its drain held, so both sinks see the same drain voltage. The ladder unit
has its substrate at ground.

The driver bench holds the g1 driver alone at the block's levels. MDB's gate
(inn) sits at 0.6 V, the level of vcc, and an ideal servo of gain 10000 moves
MDA's gate (inp) until the output sits at 0.82 V, the level of g1 at tt. The
figure V_inp - V_inn is the driver's input-referred offset V_os,d. Its nominal
is the systematic part, which the block shows as x sitting above vcc, and its
sigma is the budget's driver term. In the block V_os,d drives a current V_os,d /
R_x through rx, which M1B carries on top of I_b, so it reads at B as V_os,d /
(R_x g_m). The rx bench gives R_x with its low end at vcc's level. Its nominal
of 54.2 kOhm lies 8.4% above the 50.0 kOhm of the model's res_xhigh_po, because
the kit's card narrows strips under 0.69 um and the model leaves that out, so
the budget takes R_x from this bench.

Every finger is a separate kit instance, so that each finger draws its own
mismatch. The kit scales its mismatch term by the subcircuit parameter ``mult``
and not by ``m``, so ``m`` is never used. Each bench is a deck of its own, so the
draws of one bench for a seed do not change when another bench changes.

With the wells on a fixed rail the pair's offset is smaller than its V_SG
difference, because the source of M1A moves against its well and the body effect
takes up part of the threshold difference. The offset is the V_SG difference
over the slope factor n = (g_m + g_mb) / g_m, so the wells-on-vin and the
wells-on-A rows agree, and both sit near 1/n of the wells-on-sources row. The
three pair benches have the same instances in the same order, so a seed draws
the same thresholds in each of them.

Results
-------

These figures come from the hsa setting, and the offset budget takes them.

======================================  ============  =============  =============  =====
Figure                                  Nominal       Mean           Sigma          Seeds
======================================  ============  =============  =============  =====
Pair offset V_B - V_sp, wells on vin    0.0001618 mV  0.05086 mV     0.2793 mV      40
Pair g_m of one device, wells on vin    192.3 uS      192.3 uS       0.005209 uS    40
Pair g_m/I of one device, wells on vin  19.23 1/V     19.23 1/V      0.0005209 1/V  40
Pair slope factor n, wells on vin       1.27 V/V      1.27 V/V       5.3e-05 V/V    40
Pair offset V_B - V_A, wells on A       0.0001421 mV  0.05069 mV     0.2785 mV      40
Pair V_SG difference, wells on sources  2.138e-08 mV  0.06411 mV     0.3532 mV      40
Sink mirror current ratio error         0 %           -0.01459 %     0.3537 %       40
Sink mirror current difference          0 nA          -1.459 nA      35.37 nA       40
Sink g_m/I                              9.282 1/V     9.283 1/V      0.01478 1/V    40
Sink V_DSAT                             176.1 mV      176.1 mV       0.3278 mV      40
Switch unit R_on                        916.5 Ohm     918.6 Ohm      1.173 %        40
Replica pedestal R_p                    3048 Ohm      3050 Ohm       0.2235 %       40
Ladder unit                             212 Ohm       212.7 Ohm      1.809 %        40
Driver resistor R_x                     5.42e+04 Ohm  5.447e+04 Ohm  2.542 %        40
Driver offset V_inp - V_inn             0.8856 mV     1.363 mV       2.146 mV       40
Driver g_m of one input                 7.081 uS      7.123 uS       0.2097 uS      40
Driver g_m of one load                  4.398 uS      4.421 uS       0.1198 uS      40
Driver tail current                     0.5247 uA     0.5258 uA      0.005456 uA    40
======================================  ============  =============  =============  =====

Results with the default reading
--------------------------------

These figures come from the same decks with the default setting. They serve
the comparison only.

======================================  ============  =============  =============  =====
Figure                                  Nominal       Mean           Sigma          Seeds
======================================  ============  =============  =============  =====
Pair offset V_B - V_sp, wells on vin    0.0001618 mV  -0.05747 mV    0.2826 mV      40
Pair g_m of one device, wells on vin    192.3 uS      192.3 uS       0.004434 uS    40
Pair g_m/I of one device, wells on vin  19.23 1/V     19.23 1/V      0.0004434 1/V  40
Pair slope factor n, wells on vin       1.27 V/V      1.27 V/V       5.378e-05 V/V  40
Pair offset V_B - V_A, wells on A       0.0001421 mV  -0.05732 mV    0.2818 mV      40
Pair V_SG difference, wells on sources  2.138e-08 mV  -0.07285 mV    0.3573 mV      40
Sink mirror current ratio error         0 %           -0.01041 %     0.3701 %       40
Sink mirror current difference          0 nA          -1.041 nA      37.01 nA       40
Sink g_m/I                              9.282 1/V     9.283 1/V      0.01547 1/V    40
Sink V_DSAT                             176.1 mV      176.1 mV       0.3218 mV      40
Switch unit R_on                        916.5 Ohm     916.6 Ohm      1.037 %        40
Replica pedestal R_p                    3048 Ohm      3048 Ohm       0.1907 %       40
Ladder unit                             212 Ohm       212.7 Ohm      1.809 %        40
Driver resistor R_x                     5.42e+04 Ohm  5.447e+04 Ohm  2.542 %        40
Driver offset V_inp - V_inn             0.8856 mV     0.7578 mV      2.19 mV        40
Driver g_m of one input                 7.081 uS      7.092 uS       0.1998 uS      40
Driver g_m of one load                  4.398 uS      4.404 uS       0.1136 uS      40
Driver tail current                     0.5247 uA     0.5242 uA      0.005335 uA    40
======================================  ============  =============  =============  =====

Comparison of the settings
--------------------------

A sigma of the hsa setting is within sampling error of the default one when a
two-sided F-test of equal variances at the 1% level does not reject it. The test
takes F = (sigma_hsa / sigma_default)^2 with (39, 39) degrees of freedom, which
must lie between F(0.005) = 0.4308 and F(0.995) = 2.3213
(``scipy.stats.f.ppf``), so the ratio of the sigmas (hsa over default) must lie
between 0.6564 and 1.5236. For the resistances the test takes the sigmas in
percent of the mean.

The nominal runs have the mismatch switch off, so both settings must give the
same figures there, to 5 significant digits or within 1e-06 in the figure's
unit, whichever is looser. The looser bound matters only for the figures near
zero. The command exits with 1 when a sigma lies outside sampling error or a
nominal differs.

Every sigma lies within sampling error and every nominal agrees.

======================================  =============  ==============  =====  ==============
Figure                                  Sigma, hsa     Sigma, default  Ratio  Sampling error
======================================  =============  ==============  =====  ==============
Pair offset V_B - V_sp, wells on vin    0.2793 mV      0.2826 mV       0.988  within
Pair g_m of one device, wells on vin    0.005209 uS    0.004434 uS     1.175  within
Pair g_m/I of one device, wells on vin  0.0005209 1/V  0.0004434 1/V   1.175  within
Pair slope factor n, wells on vin       5.3e-05 V/V    5.378e-05 V/V   0.986  within
Pair offset V_B - V_A, wells on A       0.2785 mV      0.2818 mV       0.988  within
Pair V_SG difference, wells on sources  0.3532 mV      0.3573 mV       0.988  within
Sink mirror current ratio error         0.3537 %       0.3701 %        0.956  within
Sink mirror current difference          35.37 nA       37.01 nA        0.956  within
Sink g_m/I                              0.01478 1/V    0.01547 1/V     0.956  within
Sink V_DSAT                             0.3278 mV      0.3218 mV       1.019  within
Switch unit R_on                        1.173 %        1.037 %         1.131  within
Replica pedestal R_p                    0.2235 %       0.1907 %        1.172  within
Ladder unit                             1.809 %        1.809 %         1.000  within
Driver resistor R_x                     2.542 %        2.542 %         1.000  within
Driver offset V_inp - V_inn             2.146 mV       2.19 mV         0.980  within
Driver g_m of one input                 0.2097 uS      0.1998 uS       1.050  within
Driver g_m of one load                  0.1198 uS      0.1136 uS       1.054  within
Driver tail current                     0.005456 uA    0.005335 uA     1.023  within
======================================  =============  ==============  =====  ==============

======================================  ===============  ================  =========
Figure                                  Nominal, hsa     Nominal, default  Agreement
======================================  ===============  ================  =========
Pair offset V_B - V_sp, wells on vin    0.0001618443 mV  0.0001618443 mV   agrees
Pair g_m of one device, wells on vin    192.3066 uS      192.3066 uS       agrees
Pair g_m/I of one device, wells on vin  19.23066 1/V     19.23066 1/V      agrees
Pair slope factor n, wells on vin       1.2698 V/V       1.2698 V/V        agrees
Pair offset V_B - V_A, wells on A       0.0001421193 mV  0.0001421193 mV   agrees
Pair V_SG difference, wells on sources  2.138112e-08 mV  2.138112e-08 mV   agrees
Sink mirror current ratio error         0 %              0 %               agrees
Sink mirror current difference          0 nA             0 nA              agrees
Sink g_m/I                              9.282286 1/V     9.282286 1/V      agrees
Sink V_DSAT                             176.0645 mV      176.0645 mV       agrees
Switch unit R_on                        916.4641 Ohm     916.4641 Ohm      agrees
Replica pedestal R_p                    3047.805 Ohm     3047.805 Ohm      agrees
Ladder unit                             211.9854 Ohm     211.9854 Ohm      agrees
Driver resistor R_x                     54204.29 Ohm     54204.29 Ohm      agrees
Driver offset V_inp - V_inn             0.8856202 mV     0.8856202 mV      agrees
Driver g_m of one input                 7.08084 uS       7.08084 uS        agrees
Driver g_m of one load                  4.398271 uS      4.398271 uS       agrees
Driver tail current                     0.5247425 uA     0.5247425 uA      agrees
======================================  ===============  ================  =========
