B loop gain
===========

The B loop holds node B at node A. When B rises, M1A pushes more current into C,
MN pulls g6 down and M6 draws more current out of B. The Miller capacitor from
g6 through its nulling resistor to C sets the dominant pole at C. This page gives
the loop gain of the schematic at 10 and 100 mA at the five sign-off corners.

The loop is broken at the gate of M6. A 1e6 H inductor carries the DC
operating point from the g6 driver to the gate, and 1 F couples an AC source
of 1 V onto the gate, so T = -v(g6) / v(gate) is the loop gain. The bench is the
static bench with ``q`` low, ``vin`` and ``vdda`` at 1.2 V, ``ibias`` fed 10 uA and
200 fF on ``out``, and ``sw`` loaded by the DC current. Its ``.options`` and
``.nodeset`` lines are read from ``benches/static.sp`` at every run. The wiring
capacitance of the extracted layout is added to the schematic as lumped
capacitors to ``vss``:

===  ================
Net  Capacitance (fF)
===  ================
b    360
c    251
g1   482
sp   381
g6   76
===  ================

The break also takes the gate capacitance of M6 off the g6 driver, which makes
the second pole look faster than it is. The loaded variant keeps that load with
a copy of M6 on the driver side whose source and drain follow B and ntop through
unity-gain sources, so it draws the same gate current as M6 and adds none to
the block. The open columns are the plain break, and the figures without a
suffix are the loaded variant, which the settling budget takes. The DC gain is
read at 100 Hz, the lowest point of the sweep (20 points per decade up to
10 GHz), where the break inductor is still far above the impedance of g6.
R_on is V(vin) - V(sw) over i_L, and each g_m is the kit model's ``[gm]``
summed over the fingers.

The tables were made by ``python -m aracs.study.loop --jobs 4`` on 2026-12-23 09:12 UTC,
and the 10 runs took 134 s. Each corner and variant has a run folder of
its own under the output folder with its netlist, deck, log and AC data. The
command also writes the figures of the loaded variant into section ``loop`` of
``aracs/model/measured.json``, which the settling budget reads.

Results
-------

The least phase margin is 36.7 deg (sf at 100 mA), which misses
the floor of 60 deg. The lowest unity-gain frequency is 11.6 MHz
(fs at 10 mA), a loop time constant 1/(2 pi f_u) of 13.7 ns.

======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
Corner  i_L (mA)  R_on (ohm)  g_m M1A (uS)  g_m M6 (uS)  g_m MN (uS)  DC gain  f_u open (MHz)  PM open (deg)  f_u (MHz)  PM (deg)
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
tt      10        0.899       192           323          117.1        209      13.0            85.4           13.1       81.2
tt      100       1.014       193           923          128.7        460      39.3            66.3           40.4       47.6
ff      10        0.762       190           343          118.3        181      11.8            86.8           11.9       82.9
ff      100       0.834       191           900          130.0        398      33.4            74.1           34.8       56.4
ss      10        1.065       194           308          116.0        241      14.4            83.7           14.5       79.1
ss      100       1.261       196           945          127.5        505      45.2            57.8           46.1       38.8
fs      10        0.771       188           337          117.5        175      11.6            86.4           11.6       82.4
fs      100       0.838       190           863          129.1        389      31.9            74.7           33.2       56.9
sf      10        1.105       196           312          117.1        255      15.3            83.7           15.4       78.9
sf      100       1.350       197           974          128.3        482      47.5            55.4           48.6       36.7
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
