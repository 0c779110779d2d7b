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
of M1B's fingers whose drains follow x and whose sources follow sp, or A for the
fingers whose source is A.

The B loop is broken at the gate of M6. A 1e6 H inductor carries the DC
operating point from the g6 driver to the gate, and 1 F couples an AC source
of 1 V onto the gate, so T = -v(g6) / v(gate) is the loop gain. The driver loop is
broken in the same way between g1 and M1B's gates, with T = -v(g1) / v(gate). It
is not broken at mda's gates because x also reaches mdb's gate through rx and
vcc, and that path would stay closed as a positive loop. The bench is the
static bench with ``q`` low, ``vin`` and ``vdda`` at 1.2 V, ``ibias`` fed 10 uA and
200 fF on ``out``, and ``sw`` loaded by the DC current. Its ``.options`` and
``.nodeset`` lines are read from ``benches/static.sp`` at every run. The wiring
capacitance of the extracted layout (every capacitor on the net in the
extraction of the sign-off run of 2026-12-24 16:17 UTC) is added to the
schematic as lumped capacitors to ``vss``:

====  ================
Net   Capacitance (fF)
====  ================
b     442
c     271
g1    431
sp    406
g6    87
x     266
vcc   52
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

The tables were made by ``python -m aracs.study.loop --jobs 4`` on 2026-12-24 16:58 UTC,
and the 20 runs took 124 s. Each corner and variant has a run folder of
its own under the output folder with its netlist, deck, log and AC data. The
command also writes the figures of the B loop's loaded variant into section
``loop`` of ``aracs/model/measured.json``, which the settling budget reads.

Results
-------

The least phase margin is 37.5 deg (sf at 100 mA), which misses
the floor of 60 deg. The lowest unity-gain frequency is 9.6 MHz
(fs at 10 mA), a loop time constant 1/(2 pi f_u) of 16.6 ns.

======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
Corner  i_L (mA)  R_on (ohm)  g_m M1A (uS)  g_m M6 (uS)  g_m MN (uS)  DC gain  f_u open (MHz)  PM open (deg)  f_u (MHz)  PM (deg)
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
tt      10        0.899       192           289          116.3        190      11.5            85.3           11.5       81.7
tt      100       1.014       193           912          128.4        457      37.1            65.0           37.7       48.0
ff      10        0.762       190           289          117.0        155      9.9             87.1           9.9        84.0
ff      100       0.834       191           882          129.6        392      31.5            73.0           32.4       56.9
ss      10        1.065       194           286          115.6        227      13.2            83.2           13.3       79.0
ss      100       1.261       196           933          127.3        505      42.5            56.7           43.0       39.5
fs      10        0.771       188           282          116.1        146      9.6             86.8           9.6        83.7
fs      100       0.838       190           844          128.6        383      30.0            73.5           30.9       57.6
sf      10        1.105       196           289          116.7        240      14.0            83.1           14.0       78.8
sf      100       1.350       197           957          128.2        493      44.7            54.5           45.3       37.5
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========

Driver loop
-----------

The least phase margin of the driver loop is 64.6 deg (fs at 100 mA), which
meets the same floor of 60 deg. Only the loaded variant is judged.
Note that the open break takes M1B's gates, about half of the capacitance on g1,
off the dominant pole, so its crossover moves up towards the next poles and its
margin is lower than the circuit's. The settling budget does not read these
figures.

======  ========  =======  ==============  =============  =========  ========
Corner  i_L (mA)  DC gain  f_u open (MHz)  PM open (deg)  f_u (MHz)  PM (deg)
======  ========  =======  ==============  =============  =========  ========
tt      10        371      2.30            46.5           1.31       65.2
tt      100       366      2.27            47.5           1.30       65.5
ff      10        338      2.39            45.4           1.37       64.7
ff      100       371      2.39            46.0           1.37       64.7
ss      10        371      2.20            47.8           1.26       65.9
ss      100       344      2.15            49.2           1.23       66.3
fs      10        274      2.37            45.4           1.35       64.7
fs      100       351      2.38            45.8           1.36       64.6
sf      10        368      2.20            48.2           1.26       66.1
sf      100       327      2.13            49.9           1.22       66.8
======  ========  =======  ==============  =============  =========  ========
