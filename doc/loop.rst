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
b    354
c    249
g1   484
sp   327
g6   68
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

The tables were made by ``python -m aracs.study.loop --jobs 4`` on 2026-12-23 07:27 UTC,
and the 10 runs took 107 s. Each corner and variant has a run folder of
its own under the output folder with its netlist, deck, log and AC data. The
command also writes the figures of the loaded variant into section ``loop`` of
``aracs/model/measured.json``, which the settling budget reads.

Results
-------

The least phase margin is 48.1 deg (sf at 100 mA), which misses
the floor of 60 deg. The lowest unity-gain frequency is 13.2 MHz
(fs at 10 mA), a loop time constant 1/(2 pi f_u) of 12.1 ns.

======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
Corner  i_L (mA)  R_on (ohm)  g_m M1A (uS)  g_m M6 (uS)  g_m MN (uS)  DC gain  f_u open (MHz)  PM open (deg)  f_u (MHz)  PM (deg)
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
tt      10        0.899       192           360          118.1        217      13.7            85.9           13.7       81.4
tt      100       1.014       192           917          128.7        422      35.0            71.7           35.3       55.2
ff      10        0.762       190           418          120.3        205      13.6            87.2           13.6       82.5
ff      100       0.834       190           922          130.6        377      31.1            77.5           31.8       61.4
ss      10        1.065       194           305          116.2        227      13.6            84.7           13.5       80.5
ss      100       1.261       194           910          127.0        456      38.8            65.6           38.6       49.2
fs      10        0.771       189           406          119.4        199      13.2            86.7           13.2       82.0
fs      100       0.838       189           885          129.7        370      29.8            77.7           30.6       61.5
sf      10        1.105       195           299          117.1        233      13.9            84.9           13.9       80.9
sf      100       1.350       195           926          127.9        451      40.6            64.0           40.3       48.1
======  ========  ==========  ============  ===========  ===========  =======  ==============  =============  =========  ========
