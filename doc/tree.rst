Tap tree output time constant
=============================

The tap selector joins ``out`` to tap 46 + code of the 77-unit res_xhigh_po
ladder. It is a binary tree of nfet_01v8_lvt pass gates with one level per
trim bit, level 0 at the taps and level 4 at ``out``. Code 31 selects tap 77,
which is node ``ntop``, where M6 drives the sense current and R_s holds the
top of the ladder to ``vss``. Each pass gate is one finger with its body on
``vss``, and every code passes through exactly one gate of each level:

=====  ========  ===========  ===========
Level  Bit       W (um)       L (um)
=====  ========  ===========  ===========
0      trim[0]   1.5          0.15
1      trim[1]   2.0          0.15
2      trim[2]   2.5          0.15
3      trim[3]   3.0          0.15
4      trim[4]   3.5          0.15
=====  ========  ===========  ===========

Switch a of a pair takes its gate from the inverted select line trimb<bit>,
which one of five inverters (mip<bit>, min<bit>) drives from the pin, and
switch b takes the pin itself. The architecture (Aracs architecture, Trim and
calibration) asks that the levels be sized so that the output time constant
with the 200 fF load stays under 1.5 ns at every code. The drawn tree does not
meet that target at any corner, and the analysis below shows that no sizing of
five series pass gates can.

The figure
----------

The study runs the passive part of the block alone. A subcircuit holds the
schematic's instance lines of the sense resistor (xrs), the ladder (xrl0 to
xrl76), the pass gates (xmt<level>_<pair><a|b>) and the select inverters
(xmip<bit>, xmin<bit>), with ports ``ntop``, ``out``, ``vdda``, ``vss`` and the
trim pins. An ideal current into ``ntop`` stands for M6. It equals the sense
current, i_L / 1000 plus the designed 12.5 uA pedestal, so 22.5 uA at 10 mA
and 112.5 uA at 100 mA. ``out`` carries 200 fF to ground. Beside the part sits a
bare copy of the sense resistor and the ladder, driven by an equal current, with
its taps brought out as ports. The study fails when a group of instances is
missing from the netlist, when an instance differs from the tree of
``aracs/design.py``, or when another device of the block sits on a net of the
part other than ``ntop``, ``vdda`` and ``vss``.

For every code the trim pins are set by sources, which ``alter`` changes within
one ngspice run per corner and current, and the run gives:

==========  ===================================================================================
Figure      Definition
==========  ===================================================================================
R_source    dV(out) for 1 uA into ``out``
R_tap       dV(tap) for 1 uA into the bare copy's tap of the same code
R_tree      R_source - R_tap
tau_out     -(phase(3 MHz) - phase(1 MHz)) / (2 pi x 2 MHz) of v(out) / v(tap of the bare copy)
C_eff       tau_out / R_source
==========  ===================================================================================

tau_out is the group delay of ``out`` at low frequency. For an RC tree that is
its Elmore delay, and for a lumped R and C it equals R C exactly. The ratio to
the bare copy's tap removes the ladder's own distributed delay, so tau_out is
what the tree and the load add. It holds R_tap times the tree's and the load's
capacitance as well as the tree's resistance times what lies downstream of it.
A run fails when a value is missing, garbled, printed twice or not positive, and
when R_tree falls below -1 ohm, which would mean that ``out`` is not on the tap
that the copy reads. Where codes tie for the worst tau_out, the lowest code is
reported.

The study's test replaces the tree by a 1 mOhm resistor from tap 46 to ``out``
and runs code 0 at tt and 100 mA, and it holds tau_out to R_tap x 200 fF within
1%. Its run by ``python -m pytest -q -s tests/test_tree_study.py -k short`` on
2026-12-23 22:20 UTC gave R_tap = 4816.3 ohm and tau_out = 0.9630 ns against
0.9633 ns.

Running the study
-----------------

You run the study with ``python -m aracs.study.tree``. It runs the five sign-off
corners (tt, ff, ss, fs and sf at 1.2 V and 27 C) at 10 and 100 mA, ten ngspice
runs of about 12 s each, and writes section ``tree`` of
``aracs/model/measured.json``:

================  ===============================================================================
Option            Effect
================  ===============================================================================
``--out``         run folders (default ``build/study/tree``)
``--jobs``        parallel runs, 1 or 2
``--data``        data file that receives section ``tree``
``--sizing``      runs the three sizing attempts at tt, 100 mA and codes 0, 16 and 31, writes nothing
================  ===============================================================================

The section holds, for each corner and current, the worst code with its
tau_out, R_source, R_tap, R_tree and C_eff, and tau_out of every code at tt,
which ``python -m aracs.model`` prints in full. Each entry names its run and
its basis. You must run the study again whenever the tree, the ladder or the
load changes.

Results
-------

The figures below were made by ``python -m aracs.study.tree --jobs 2 --out
/tmp/tree_study/runs`` on 2026-12-23 22:15 UTC, in 67 s, on the schematic as
generated from the drawn sizes.

======  ========  ==========  ============  ==============  ===========  ============  ==========
Corner  i_L (mA)  Worst code  tau_out (ns)  R_source (ohm)  R_tap (ohm)  R_tree (ohm)  C_eff (fF)
======  ========  ==========  ============  ==============  ===========  ============  ==========
tt      10        0           2.262         7623            4817         2806          296.7
tt      100       4           2.425         8726            4769         3958          277.9
ff      10        0           2.162         7241            4817         2424          298.6
ff      100       0           2.271         7974            4816         3158          284.8
ss      10        0           2.377         8086            4817         3269          294.0
ss      100       8           2.631         9775            4646         5129          269.2
fs      10        0           2.363         7945            4817         3128          297.4
fs      100       8           2.622         9676            4646         5029          271.0
sf      10        0           2.176         7380            4817         2563          294.9
sf      100       0           2.291         8138            4816         3322          281.5
======  ========  ==========  ============  ==============  ===========  ============  ==========

At tt the time constant falls with the code, from the low taps to ``ntop``:

====  ===================  ====================
Code  tau_out, 10 mA (ns)  tau_out, 100 mA (ns)
====  ===================  ====================
0     2.262                2.421
16    2.004                2.316
31    1.424                1.973
====  ===================  ====================

Only codes 30 and 31 at tt and 10 mA stay under 1.5 ns. The worst code is
2.2 to 2.6 ns, 1.44 to 1.75 times the target. R_tree grows with the current,
because the taps sit higher and the pass gates, with their gates at 1.2 V and
their bodies on ``vss``, see less V_GS and more body effect. At 100 mA that
rise outweighs the fall of R_tap over the first codes, so the worst code moves
from 0 to 4 (tt) or 8 (ss, fs). C_eff of 270 to 300 fF shows that the tree
itself adds about 70 to 100 fF to the 200 fF load, as seen through R_source.

Sizing attempts
---------------

Three sizings of the tree were run at tt and 100 mA by
``python -m aracs.study.tree --sizing --jobs 2 --out /tmp/tree_study/sizing``
on 2026-12-23 22:16 UTC. Each attempt regenerates the schematic's netlist in
memory with its sizes on every level of the tree.

==============================  ====  ============  ==============  ===========  ============  ==========
Attempt                         Code  tau_out (ns)  R_source (ohm)  R_tap (ohm)  R_tree (ohm)  C_eff (fF)
==============================  ====  ============  ==============  ===========  ============  ==========
(a) W 4 um, L 0.35 um           0     4.107         8588            4816         3772          478.2
(a) W 4 um, L 0.35 um           16    3.655         8570            4178         4392          426.5
(a) W 4 um, L 0.35 um           31    2.653         7698            2496         5203          344.7
(b) W 2 um, L 0.15 um           0     2.529         9178            4816         4361          275.6
(b) W 2 um, L 0.15 um           16    2.441         9416            4178         5238          259.3
(b) W 2 um, L 0.15 um           31    2.111         9012            2496         6516          234.2
(c) W 1.5 to 3.5 um, L 0.15 um  0     2.421         8611            4816         3795          281.1
(c) W 1.5 to 3.5 um, L 0.15 um  16    2.316         8733            4178         4555          265.2
(c) W 1.5 to 3.5 um, L 0.15 um  31    1.973         8156            2496         5660          241.9
==============================  ====  ============  ==============  ===========  ============  ==========

Attempt (c) is the drawn tree. The longer channel of attempt (a) gives about
the same R_tree as the drawn tree with three to six times the gate area per
switch, so its C_eff and tau_out are the largest. Going from a uniform 2 um (b)
to widths graded toward ``out`` (c) gains only 4% at code 0. The comment on the
tree in ``aracs/design.py`` quotes 3.7 ns for the 0.35 um attempt at code 0,
while this run gives 4.1 ns.

Why 1.5 ns is out of reach
--------------------------

Take the path of one code through N series levels, where level i has
resistance R_i = k_r / W_i and adds the capacitance k_c W_i to the path. The
Elmore delay of ``out`` is then::

    tau_out = R_tap (C_tree + C_load) + sum_i R_i C_i

where C_tree = k_c sum_i W_i is the tree's capacitance on the path and C_i
(at least C_load) is everything downstream of level i. Keeping R_tap C_load and
the two main terms of the tree, R_tap C_tree and R_tree C_load, gives::

    tau_out >= R_tap C_load + sum_i (R_tap k_c W_i + C_load k_r / W_i)

Each term of the sum is least at W_i = sqrt(C_load k_r / (R_tap k_c)), where it
equals 2 sqrt(R_tap C_load k_r k_c), so::

    tau_out >= R_tap C_load + 2 N sqrt(R_tap C_load k_r k_c)

No width removes the second term, because W cancels in the product.

The constants come from the study's own figures at code 0 and tt. No DC
current flows in the tree, so every level sits at the tap's voltage and sees
the same V_GS, and k_r is R_tree over the sum of 1 / W_i (2.186 per um). k_c
follows from the measured tau_out when each level's k_c W_i is placed on its
output node and the full Elmore sum is kept:

=========  =================  ===============  ===================  ====================
Current    k_r (ohm um)       k_c (fF/um)      R_tap C_load (ns)    2 N sqrt(...) (ns)
=========  =================  ===============  ===================  ====================
10 mA      1280               8.5              0.963                1.03
100 mA     1740               7.3              0.963                1.10
=========  =================  ===============  ===================  ====================

k_c is larger at 10 mA, because the lower taps leave the junctions less
reverse bias. With the 100 mA constants the model gives 2.37 ns for attempt
(b) against the measured 2.53 ns, so it errs on the fast side.

At code 0, R_tap C_load alone is 0.96 ns, and five levels add at least
1.03 to 1.10 ns, so tau_out cannot fall below about 2.0 ns. The optimum width
is 3.1 um on every level at 100 mA, where the full Elmore sum still gives
2.26 ns against the drawn tree's 2.42 ns. To stay under 1.5 ns the tree may
add only 0.54 ns, which these constants allow for at most two series levels,
or five levels would need k_r k_c 3.7 to 4.2 times lower than that of an
nfet_01v8_lvt pass gate with its gate at 1.2 V. Meeting the target therefore
needs a change of the architecture (fewer series gates, a lower tap resistance
or a buffer on ``out``), and none of these was simulated.

The settling model takes tau_out of the reset code as its output stage and
checks the worst code against 1.5 ns (Settling model, Measured terms).
