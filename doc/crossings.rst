Static bench at the crossings
=============================

The sign-off runs the static bench at the five process corners at 27 C and
1.2 V. This page holds the same bench at the slow and cold crossings, on the
schematic netlist, with the corner's models and ``.temp`` in each deck. The
deck is the static bench itself with one change: ngspice may step gmin and the
sources at the operating point, because Newton alone does not reach the cold
point from the bench's node set, which holds the tt levels.

Note that ngspice applies only the heads' temperature coefficient of the
res_xhigh_po resistors, so the sense resistor and the ladder sit near their
27 C values in these runs. The zero reading is a ratio of currents and does not
depend on them, but the gain error does.

The zero reading is given as the output at zero current (v0), as that output
read at the nominal 2 V/A, and as the bench's zero_ma, which divides v0 by the
best-fit slope over 10 to 100 mA. Where the power switch cannot carry 100 mA
the slope collapses, so zero_ma and the gain error there say more about the
switch than about the pedestal, and v0 at 2 V/A is the figure to compare with
the 27 C corners.

The table was made by ``python -m aracs.study.crossings`` on 2026-12-23 09:12 UTC, and the runs took
17 s. You run the same command from the repository root to repeat it.

===========  =======  ===========  ======  ========  ===========  ========  ==========  ==============
Case         Process  Temperature  Supply  v0        v0 at 2 V/A  zero_ma   gain error  supply current
===========  =======  ===========  ======  ========  ===========  ========  ==========  ==============
ss_cold_1v2  ss       -40 C        1.2 V   23.47 mV  11.74 mA     12.54 mA  -6.42 %     143.0 uA      
ss_cold      ss       -40 C        1.14 V  22.43 mV  11.22 mA     31.10 mA  -63.93 %    99.1 uA       
sf_cold_1v2  sf       -40 C        1.2 V   23.41 mV  11.71 mA     18.46 mA  -36.59 %    118.1 uA      
sf_cold      sf       -40 C        1.14 V  21.95 mV  10.98 mA     80.45 mA  -86.36 %    81.1 uA       
===========  =======  ===========  ======  ========  ===========  ========  ==========  ==============
