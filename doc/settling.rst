Settling model
==============

The B loop holds M1A at its sink's current, so it holds node B at V(g1) plus
M1A's V_SG. B therefore learns of a step of node A only after the pedestal node
``sp`` and then g1 have moved. The settling model follows a step of the inductor
current through four stages in series, each one lagging the one before it:

1. ``sp`` follows A through the replica R_p into its capacitance C_sp.
2. g1 follows ``sp``. The share C(g1, sp) / C_g1 follows at once through M1B's
   gate-source capacitance, and the g1 driver carries the rest with its loop
   crossover and its slew rate, the tail current over C_g1.
3. The B loop follows g1 as one pole at its crossover, and it slews while g6
   must rise, because only MPL's current charges g6 while MN is off.
4. The output node follows the B loop with the time constant of the tap tree
   and the 200 fF load at the reset code (Tap tree output time constant).

You get the model with ``python -m aracs.model``, which prints each stage at both
step currents and, for each step, the reading error 10 ns after turn-on, the
error 1 ns before the end of the 75 ns on-time and the time to 5%. The band is
5% of the final current (0.5 mA for the fall step to 10 mA, 5 mA for the rise
step to 100 mA), as in the step bench. A time that the on-time does not reach
is printed as "beyond 75 ns".

The model starts each step from one of the two off-time states of the
architecture (Aracs architecture, Budgets). In the held state every node
starts at the operating point of the previous on-time, so the reading starts
90 mA off. In the relaxed state the nodes start at the zero-current operating
point, so the reading starts at the pedestal, 10 or 100 mA below the answer,
and g6 must first be preset during the off-time. Only the relaxed state is
checked, because the held state is the dropped option.

Measured terms
--------------

The terms come from ``python -m aracs.study.settling``, which runs the schematic
(``netlists/csense.spice``) at tt, 27 C and 1.2 V with ``q`` low, the options and
nodeset of the step bench and the wiring capacitance of the extracted layout on
every net (the table in B loop gain). The study writes section ``settling`` of
``aracs/model/measured.json``, and its run folders go to
``build/study/settling``. It makes two ngspice runs:

* Operating points at 0, 10 and 100 mA. At 10 and 100 mA the deck also sums
  the kit model's capacitances over the devices on g1 and g6 and places an AC
  current probe on ``sp`` and on ``out``.
* The g1 driver loop broken at M1B's gates with their load kept, exactly as the
  B loop gain study breaks it.

=============================  ===========  ===========  ==============================================================
Term                           10 mA        100 mA       Basis
=============================  ===========  ===========  ==============================================================
R_p                            2822 ohm     3612 ohm     1 / Re(Y) of the probe on ``sp`` at 1 kHz
C_sp                           1049 fF      1018 fF      Im(Y) / omega of the probe on ``sp`` at 31.6 MHz
C_g1                           5.233 pF     5.040 pF     gates of M1A and M1B, drains of mdb and mlb, 431 fF of wiring
C(g1, sp)                      358 fF       342 fF       M1B's gate-source capacitance over all 96 fingers, 12 of them on A
driver tail current            0.523 uA     0.519 uA     drain current of mda and mdb
driver crossover               1.31 MHz     1.30 MHz     driver loop, loaded break
C_g6                           661 fF       695 fF       M6's gate, drains of MN and MPL, C_c (509 fF), 87 fF of wiring
MPL current                    10.3 uA      12.4 uA      drain current of MPL
reset tap resistance           7026 ohm     8626 ohm     1 / Re(Y) of the probe on ``out`` at 1 kHz, through the tree
=============================  ===========  ===========  ==============================================================

The node levels that set each stage's move are:

==========  ========  ========  ========
Node        0 mA      10 mA     100 mA
==========  ========  ========  ========
``sw``      1.2000 V  1.1910 V  1.0986 V
``sp``      1.1759 V  1.1664 V  1.0673 V
g1          0.8201 V  0.8081 V  0.6837 V
B           1.1796 V  1.1704 V  1.0732 V
g6          0.7696 V  0.7164 V  0.4527 V
==========  ========  ========  ========

The output stage is tau_out of the tap tree study (Tap tree output time
constant) at tt and the reset code 16, at the step's final current: 2.004 ns at
10 mA and 2.316 ns at 100 mA, measured on 2026-12-23 22:15 UTC. tau_out is a
measured group delay of ``out``, not a product of a resistance and a
capacitance. The load on ``out`` (200 fF, element ``cload`` of the step bench)
is read from the step bench, and the model stops the settling budget when the
tree study ran with another load. The B loop's crossover at each current is the
tt point of section ``loop``, 11.5 MHz at 10 mA and 37.7 MHz at 100 mA, from
``python -m aracs.study.loop --jobs 4`` on 2026-12-24 16:58 UTC (B loop gain,
Results).

All other figures in this section, the load term among them, were made by
``python -m aracs.study.settling`` on 2026-12-24 17:03 UTC, in 29 s, on the
schematic with 12 of M1B's 96 fingers sourced from A. That run read the reset
tap resistance through the tree at the reset code. The model does not read it.

The study sums M1B's gate-source capacitance over every finger, so C(g1, sp)
also holds the 12 fingers whose source is A. A moves at once at a step, so the
model's share that follows ``sp`` at once holds them too.

Note that the probe on ``sp`` reads only 1.98 kOhm at 31.6 MHz at 10 mA, because
M1B's source conducts before the driver corrects M1B's current. The model keeps
R_p for the stage, which makes the ``sp`` stage about 40% slow and is of no
weight beside the g1 stage.

Predicted figures
-----------------

The model gives these stage values at tt, from ``python -m aracs.model`` at
2026-12-24 17:05 UTC on the terms above:

========================================  ===========  ===========
Stage                                     10 mA        100 mA
========================================  ===========  ===========
``sp``, R_p C_sp                          2.96 ns      3.68 ns
g1, share that follows ``sp`` at once     6.85 %       6.79 %
g1 driver, 1 / (2 pi f_c)                 121 ns       123 ns
g1 driver slew, I_tail / C_g1             0.100 mV/ns  0.103 mV/ns
B loop, 1 / (2 pi f_c)                    13.8 ns      4.22 ns
g6 slew, I_MPL / C_g6                     15.6 mV/ns   17.8 mV/ns
output, tau_out at code 16                2.00 ns      2.32 ns
========================================  ===========  ===========

Every step needs g1 to move by 124 mV between the 10 and 100 mA points, or
by 12 mV and 136 mV from the zero-current point. After the 7% share that follows
``sp``, the driver slews the rest at 0.1 mV/ns and needs 114 ns to 1.25 us,
so no step settles within the on-time in either state. The held fall step
also needs g6 to rise by 264 mV on MPL's current, 16.9 ns of slew. In the
relaxed state g6 only falls at turn-on, which MN does without a slew limit,
and its preset during the off-time takes 17.8 ns before the fall step and
3.4 ns before the rise step, within the 25 ns off-time.

Note that the architecture (Aracs architecture, Budgets) gives about 0.5 mV/ns
for the driver's slew. The measured tail current and C_g1 give 0.1 mV/ns, so the
g1 path is slower than that text assumes.

Comparison with the step bench
------------------------------

The step bench was run on the schematic at tt with the model header of
``aracs.sim.header`` and ``.include`` of ``netlists/csense.spice`` after its
title line, in ``build/study/step_tt``. ngspice started at 2026-12-24 17:06 UTC,
and ``python -m aracs.measure step build/study/step_tt`` read its figures. A
copy of the same deck that also saves ``sp``, g1, g6, C and x ran in
``build/study/step_tt_nodes`` at the same time and gave the node levels quoted
below. Both bench runs loaded ``out`` with ``cload`` behind the block's own
tree, and each ran codes 0, 16 and 31. The three codes read within 0.3 mA of
each other, and the table gives code 16, the reset code of the model. The model
figures are from the same run of ``python -m aracs.model`` as the stage values
above.

=====================  ====  ==============  =================  ===============
Figure                 Step  Model, held     Model, relaxed     Bench
=====================  ====  ==============  =================  ===============
error at 10 ns         fall  +88.4 mA        -9.8 mA            -22.5 mA
error at 74 ns         fall  +80.9 mA        -6.0 mA            +1.46 mA
time to 5%             fall  beyond 75 ns    beyond 75 ns       75 ns, a lower bound
error at 10 ns         rise  -86.9 mA        -96.6 mA           -112.5 mA
error at 74 ns         rise  -80.1 mA        -89.5 mA           -86.2 mA
time to 5%             rise  beyond 75 ns    beyond 75 ns       75 ns, a lower bound
=====================  ====  ==============  =================  ===============

The bench's first on-time runs at 10 mA, its second (the rise step) at 100 mA
and its third (the fall step) at 10 mA again. Both steps stay outside the band
to the end of the on-time, as the model predicts in both states.

The rise step agrees within 30% in every figure. The largest difference is the
held error at 10 ns (23%), where the bench reads lower because the block as
drawn has no off-time hold. During the off-time g6 rises to 0.95 V (1.10 V
shortly after turn-on), M6 turns off and ``out`` collapses to 0 V, so each
on-time starts from a reading of -12.5 mA, below the zero-current reading,
rather than from the held or the zero-current state. A small-signal series
model cannot hold that collapse. By 74 ns the g1 driver's slew decides the
figure in both. In the bench g1 stays near 0.80 V, far from its 100 mA level
of 0.684 V. At turn-on ``sp`` recovers from its own off-time collapse (0.62 V
back to 1.09 V) and lifts g1 by about 12 mV through the coupling, and from
110 ns to the end of the on-time the driver lowers g1 by 5.7 mV in 64 ns,
0.09 mV/ns, close to the model's 0.1 mV/ns.

The fall step differs by more than 30% in every error figure. The held state
assumes that the previous on-time ended at the 100 mA operating point, but in
the bench g1 never got there: it ended the 100 mA on-time at 0.801 V, 7 mV
from its 10 mA level and 117 mV from its 100 mA level. The fall step in the
bench therefore needs almost no move of g1, and its error at 74 ns (+1.46 mA)
comes from that 7 mV and from the output's recovery from the collapse. The
relaxed state starts g1 at its zero-current level, 12 mV above the 10 mA level,
and reads low by 6.0 mA at 74 ns because the driver slews that 12 mV at
0.1 mV/ns, while the bench's g1 starts below the 10 mA level. At 10 ns the
bench's ``out`` is still at its collapsed 0 V, which reads 12.5 mA below the
zero-current reading, so its error is -22.5 mA against the relaxed state's
-9.8 mA and the held state's +88.4 mA.

The agreement therefore holds where the g1 driver's slew decides the figure,
and it fails where the off-time collapse of ``out`` and g6 or the history of
g1 over earlier on-times decides it. Both effects are outside a model that
starts every step from one settled operating point.

Using the model
---------------

You can see the effect of a change of the design on settling by running
``python -m aracs.study.settling`` and ``python -m aracs.study.tree`` and then
``python -m aracs.model``. A study that cannot run, or a section ``settling`` or
``tree`` with a term missing or garbled, stops the settling budget with a
message that names the term, and the other budgets still print. The model
checks the relaxed state against the 7 ns design target and the 10 ns
specification, the g6 preset against the 25 ns off-time, the B loop's least
phase margin against 60 deg, and the output time constant against 1.5 ns at
each step current. The last check takes the measured tau_out of the worst code
of the tree study at tt, and it is not met:

=======  ==========  =======  ======
Current  Worst code  tau_out  Limit
=======  ==========  =======  ======
10 mA    0           2.26 ns  1.5 ns
100 mA   4           2.43 ns  1.5 ns
=======  ==========  =======  ======

The model holds for the schematic at tt only, because the study runs only
there. The B loop as one pole is a fair description only above the phase margin
floor, and the sf point at 100 mA has 37.5 deg (B loop gain, Results).
