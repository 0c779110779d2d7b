g1 path settling split
======================

The B loop holds node B at V(g1) + V_SG(M1A), so B learns of a step of node A
only after sp and then g1 have moved. As drawn, g1 carries about 5.2 pF and only
the g1 driver moves it, so g1 is in series with the B loop. This study measures
how much of the settling time and of the ramp's gain error that path costs on
the schematic, and what the B loop, the sp pole and the output node leave once
it is gone.

Variants
--------

The step bench (``benches/step.sp``) and the ramp bench (``benches/ramp.sp``)
run at tt, 27 C, 1.2 V and at the reset code 16 in two variants of the
schematic:

=========  =============================================================
Variant    Schematic
=========  =============================================================
As drawn   ``netlists/csense.spice``
g1 forced  a copy of the netlist with g1 held at V(sp) - d inside csense
=========  =============================================================

In the forced copy a behavioural voltage source from g1 to ``vss`` holds g1 at
V(sp) - d, so g1 follows sp with no delay. The g1 driver's output stays on g1
and drives into that source. The source is referred to ``vss`` rather than
placed between sp and g1, because a floating source would hang the 5.2 pF of g1
on sp, beside its own 1.05 pF, and slow the sp pole about sixfold. Note that the
driver no longer sets M1B's current, so M1B's drain (node x) can move in the
forced copy.

The offset d is a straight line in V(sp), d = D + S (V(sp) - R), through the
drawn block's two operating points with ``q`` low at 10 and 100 mA, read with
the static bench's surroundings. D is the mean offset, R the mean V(sp) and S
the change of the offset over the change of V(sp). At the drawn levels of sp the
source therefore puts g1 where the drawn block has it at both static points. The
source line is:

.. code-block:: spice

   bforce_g1 g1 vss v = v(sp) - (D + S * (v(sp) - R))

The operating points of the drawn block were:

=======  =========  =========  ==================
Current  V(sp) (V)  V(g1) (V)  V(sp) - V(g1) (mV)
=======  =========  =========  ==================
10 mA    1.16638    0.80830    358.08
100 mA   1.06735    0.68370    383.65
=======  =========  =========  ==================

They give the terms of the line:

====  ========  ====
Term  Value     Unit
====  ========  ====
D     370.86    mV
S     -0.25816  V/V
R     1.11687   V
====  ========  ====

As drawn, V(sp) - V(g1) moves by 25.6 mV from 10 to 100 mA, because the pair's
wells sit on vin and its V_SG grows with the body effect as A falls. A constant
d would let B move against A by that amount over the range and lower the static
gain, so the forced copy follows the line instead. Its static gain is 1.9977 V/A
in the step deck against 1.9978 V/A as drawn (+0.00%) and 1.9977 V/A in the ramp
deck against 1.9978 V/A as drawn (+0.00%). Every settling band and the ramp's
gain error are taken against the static readings of the same deck, so each
variant is judged against its own final values.

The benches load ``out`` with ``cload`` (200 fF) directly, so the output node
seen here is that of the tap selector at the reset code, and its share stays
within both variants. The tree study (Tap tree output time constant, section
Results) gives its time constant at every code.

Each bench deck runs codes 0, 16 and 31 in turn within one ngspice run. To keep
the run time short, the study's copy of each deck has its line ``foreach code 0
16 31`` changed to ``foreach code 16``, and the study stops before the first run
when a deck does not hold exactly one such loop. Each run is measured from the
files of code 16 (``step_static_c16.txt``, ``step_wave_c16.txt`` and those of
the ramp bench) with the functions of the sign-off's own measurement
(``aracs.measure``).

Each run writes its deck into a folder of its own under
``build/study/g1path/<variant>/<bench>`` and reads the decks from ``benches/``
at run time. The netlist copies are written into the run folders only. The
settling window of each step ends 1 ns before the 50% point of the turn-off edge
of ``q``, where ``error_end`` is read. A settling figure marked (bound) reads
the whole on-time, 75 ns, because ``out`` was still outside its band at the end
of the window, so the figure is a lower bound.

Running the study
-----------------

You run the study with ``python -m aracs.study.g1path``. It runs the operating
points first and then each bench in each variant, at most two runs at a time
(``--jobs`` 1 or 2). The figures below were made by ``python -m
aracs.study.g1path --jobs 2`` started on 2026-12-24 17:24 UTC, and the 5 runs
took 135 s.

Results
-------

=====  =======================  ====  ============  ============
Bench  Figure                   Unit  As drawn      g1 forced
=====  =======================  ====  ============  ============
step   ``settle_fall_ns``       ns    75.0 (bound)  75.0 (bound)
step   ``settle_rise_ns``       ns    75.0 (bound)  45.7
step   ``settle_ns``            ns    75.0 (bound)  75.0 (bound)
step   ``error_fall_ma``        mA    -22.46        -19.89
step   ``error_rise_ma``        mA    -112.47       -106.78
step   ``error_end_fall_ma``    mA    1.46          -1.37
step   ``error_end_rise_ma``    mA    -86.21        -0.32
step   ``b_minus_sw_fall_mv``   mV    -5.71         -4.08
step   ``b_minus_sw_rise_mv``   mV    87.19         43.31
step   ``static_gain_vpa``      V/A   1.9978        1.9977
ramp   ``linearity_pct``        %     5.875         4.480
ramp   ``ramp_gain_vpa``        V/A   1.2127        2.7529
ramp   ``ramp_gain_error_pct``  %     -39.30        37.80
ramp   ``static_gain_vpa``      V/A   1.9978        1.9977
=====  =======================  ====  ============  ============

Split
-----

The g1 path's share is the first variant less the second. The second variant is
what the B loop, the sp pole and the output node leave.

=======================  ===============  =======================
Figure                   g1 path (1 - 2)  Left with g1 forced (2)
=======================  ===============  =======================
``settle_ns``            not known        at least 75.0 ns
``ramp_gain_error_pct``  -77.10%          +37.80%
=======================  ===============  =======================

Of ``settle_ns`` as drawn (at least 75.0 ns), the g1 path's share is not known.
With g1 forced, the B loop, the sp pole and the output node leave at least 75.0
ns. ``settle_ns`` is a lower bound as drawn and with g1 forced, because ``out``
is still outside its band at the end of the window there.

Of the ramp's gain error as drawn (-39.30%), forcing g1 turns the error's sign,
so the difference (-77.10%) is no share of the g1 path. With g1 forced, the B
loop, the sp pole and the output node leave +37.80%.

A settling figure that is a lower bound makes each difference taken from it a
bound as well (at least when the bound is subtracted from, at most when it is
subtracted), and a difference of two bounds is not known.

Convergence
-----------

A forced variant whose run fails is run once more with the node set of g1 moved
to that of sp less d. Every attempt is listed.

Every run converged at its first attempt, on the bench's own node set.

=========  =====  =======  ==============  =======
Variant    Bench  Attempt  Deck            Outcome
=========  =====  =======  ==============  =======
As drawn   step   1        bench node set  ran
As drawn   ramp   1        bench node set  ran
g1 forced  step   1        bench node set  ran
g1 forced  ramp   1        bench node set  ran
=========  =====  =======  ==============  =======
