B loop gain
===========

The B loop holds node B at node A. When B rises, M1A pushes more current into C,
MN pulls g6 down and M6 draws more current out of B. The Miller capacitor from
g6 through its nulling resistor to C sets the dominant pole at C. This page gives
the loop gain of the schematic at 10 and 100 mA at the five sign-off corners.

The g1 driver closes a second loop, which holds M1B's drain x at vcc by driving
g1. When x rises, mda steers more of the tail current into the mirror, g1 rises
and M1B passes less current into x. The pair's gate capacitance on g1 sets its
dominant pole, and rx from x to vcc sets the impedance at x. The driver loop is
broken at M1B's gates, and its loaded variant keeps their load on g1 with copies
of M1B whose drain and source follow x and sp.

The B loop is broken at the gate of M6. A 1e6 H inductor carries the DC
operating point from the g6 driver to the gate, and 1 F couples an AC source
of 1 V onto the gate, so T = -v(g6) / v(gate) is the loop gain. The driver loop is
broken in the same way between g1 and M1B's gates, with T = -v(g1) / v(gate). It
is not broken at mda's gates because x also reaches mdb's gate through rx and
vcc, and that path would stay closed as a positive loop. The bench is the
static bench with ``q`` low, ``vin`` and ``vdda`` at 1.2 V, ``ibias`` fed 10 uA and
200 fF on ``out``, and ``sw`` loaded by the DC current. Its ``.options`` and
``.nodeset`` lines are read from ``benches/static.sp`` at every run. The wiring
capacitance of the extracted layout is added to the schematic as lumped
capacitors to ``vss``:

====  ================
Net   Capacitance (fF)
====  ================
b     361
c     253
g1    425
sp    381
g6    82
x     259
vcc   50
oa    32
tail  18
====  ================

You can add a net to this table by adding it to ``WIRING`` in the study, and
every run of both loops picks it up.

The break also takes the gate capacitance of M6 off the g6 driver, which makes
the second pole look faster than it is. The loaded variant keeps that load with
a copy of M6 on the driver side whose source and drain follow B and ntop through
unity-gain sources, so it draws the same gate current as M6 and adds none to
the block. The open columns are the plain break, and the figures without a
suffix are the loaded variant, which the settling budget takes. The DC gain is
read at 100 Hz, the lowest point of the sweep (20 points per decade up to
10 GHz), where the break inductor is still far above the impedance of g6
and of g1. R_on is V(vin) - V(sw) over i_L, and each g_m is the kit model's ``[gm]``
summed over the fingers.

The tables were made by ``python -m aracs.study.loop --jobs 4`` on 2026-12-23 15:15 UTC,
and the 20 runs took 183 s. Each corner and variant has a run folder of
its own under the output folder with its netlist, deck, log and AC data. The
command also writes the figures of the B loop's loaded variant into section
``loop`` of ``aracs/model/measured.json``, which the settling budget reads.

Results
-------

The least phase margin is 36.8 deg (sf at 100 mA), which misses
the floor of 60 deg. The lowest unity-gain frequency is 9.5 MHz
(fs at 10 mA), a loop time constant 1/(2 pi f_u) of 16.7 ns.

======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
Corner  i_L (mA)  R_on (ohm)  g_m M1A (uS)  g_m M6 (uS)  g_m MN (uS)  DC gain  f_u open (MHz)  PM open (deg)  f_u (MHz)  PM (deg)
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
tt      10        0.899       192           291          116.4        191      11.7            86.4           11.7       82.7
tt      100       1.014       193           917          128.6        459      38.5            65.9           39.4       48.0
ff      10        0.762       190           286          116.9        153      9.8             88.1           9.9        85.0
ff      100       0.834       191           883          129.6        393      32.4            74.3           33.5       57.5
ss      10        1.065       194           295          115.8        233      13.7            84.2           13.8       79.9
ss      100       1.261       196           946          127.5        505      44.6            57.1           45.3       38.9
fs      10        0.771       188           278          116.0        145      9.5             87.8           9.5        84.7
fs      100       0.838       190           845          128.7        384      30.8            74.9           31.9       58.2
sf      10        1.105       196           300          116.9        247      14.6            84.1           14.7       79.6
sf      100       1.350       197           977          128.3        481      46.9            54.7           47.7       36.8
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========

Driver loop
-----------

The least phase margin of the driver loop is 65.2 deg (ff at 10 mA), which
meets the same floor of 60 deg. Only the loaded variant is judged.
Note that the open break takes M1B's gates, about half of the capacitance on g1,
off the dominant pole, so its crossover moves up towards the next poles and its
margin is lower than the circuit's. The settling budget does not read these
figures.

======  ========  =======  ==============  =============  =========  ========
Corner  i_L (mA)  DC gain  f_u open (MHz)  PM open (deg)  f_u (MHz)  PM (deg)
======  ========  =======  ==============  =============  =========  ========
tt      10        354      2.23            47.8           1.26       66.1
tt      100       335      2.12            50.0           1.20       67.0
ff      10        329      2.35            46.1           1.34       65.2
ff      100       355      2.31            47.3           1.31       65.6
ss      10        345      2.08            49.8           1.18       67.1
ss      100       287      1.86            54.1           1.04       69.3
fs      10        266      2.33            46.2           1.32       65.2
fs      100       336      2.30            47.1           1.31       65.4
sf      10        339      2.06            50.4           1.17       67.5
sf      100       254      1.74            56.6           0.97       70.8
======  ========  =======  ==============  =============  =========  ========
