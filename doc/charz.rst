Mismatch characterisation
=========================

The offset budget takes its mismatch figures from the table below. They come
from ngspice at tt and 27 C with the kit's mismatch switch on
(``MC_MM_SWITCH=1``), one run per seed with ``.option seed=N`` for seeds 1 to 40.
The nominal column is one more run with the switch off. Sigma is the sample
standard deviation over the seeds, and for resistances it is given in percent
of the mean.

The table was made by ``python -m aracs.charz --seeds 40 --out build/charz``
on 2026-12-23 00:29 UTC, and the 41 runs took 14 s. To repeat it, you run the
same command from the repository root. Each run folder under the output folder
(``nominal``, ``seed_01`` and so on) holds one deck and one log per bench.

Benches
-------

==========  ========================  =================  ===========  ==================================
Bench       Devices                   Fingers or strips  W / L (um)   Operating point
==========  ========================  =================  ===========  ==================================
pair        M1A, M1B pfet_01v8_lvt    96 each            10 / 1.2     10 uA each, wells at 1.2 V
pair_wells  M1A, M1B pfet_01v8_lvt    96 each            10 / 1.2     10 uA each, M1A well on its source
mirror      two sinks nfet_01v8_lvt   2 each             16 / 16      10 uA, drains at 0.4 V
switch      one unit pfet_01v8        2                  4 / 0.15     V_SG 1.2 V, V_SD 25 mV
resistors   R_P res_xhigh_po          2                  5.73 / 13.8  10 uA, low end at ground
resistors   ladder unit res_xhigh_po  1                  5.73 / 0.51  10 uA, low end at ground
==========  ========================  =================  ===========  ==================================

In the pair benches M1B is diode-connected from the 1.2 V rail, and M1A sits
on the common gate with its drain held at the gate voltage and its source fed
from an ideal current source. The reference sink of the mirror has its gate
servoed until it carries the bias with its drain held, so both sinks see the
same drain voltage. The resistors have their substrate at ground.

Every finger is a separate kit instance, so that each finger draws its own
mismatch. The kit scales its mismatch term by the subcircuit parameter ``mult``
and not by ``m``, so ``m`` is never used. Each bench is a deck of its own, so the
draws of one bench for a seed do not change when another bench changes.

The pair's offset between B and A with both wells on A is smaller than its V_SG
difference, because the source of M1A then moves against its well and the body
effect takes up part of the threshold difference (by the slope factor n in weak
inversion). The block ties both wells to A, so the offset budget uses that row.

Results
-------

======================================  ============  ==========  ============  =====
Figure                                  Nominal       Mean        Sigma         Seeds
======================================  ============  ==========  ============  =====
Pair V_SG difference, wells on sources  2.138e-08 mV  0.06411 mV  0.3532 mV     40
Pair offset V_B - V_A, wells on A       0.0001421 mV  0.05069 mV  0.2785 mV     40
Pair g_m of one device                  192.1 uS      192 uS      0.00545 uS    40
Pair g_m/I of one device                19.21 1/V     19.2 1/V    0.000545 1/V  40
Sink mirror current ratio error         0 %           -0.01459 %  0.3537 %      40
Sink mirror current difference          0 nA          -1.459 nA   35.37 nA      40
Sink g_m/I                              9.282 1/V     9.283 1/V   0.01478 1/V   40
Sink V_DSAT                             176.1 mV      176.1 mV    0.3278 mV     40
Switch unit R_on                        916.5 Ohm     918.6 Ohm   1.173 %       40
Pedestal resistor R_P                   2448 Ohm      2450 Ohm    0.4054 %      40
Ladder unit                             212 Ohm       212.9 Ohm   2.093 %       40
======================================  ============  ==========  ============  =====
