Static bench at the crossings
=============================

The sensor holds node B at node A (``sw``) through the pair M1A/M1B. The g1
driver sets the pair's gates so that the drain of M1B (``x``) sits at a copy of
the level of C, and the pedestal then follows from the replica R_p. The
sign-off runs the static bench at the five process corners at 27 C and 1.2 V.
This page holds the same bench on the schematic netlist at the slow and cold
crossings (ss and sf at -40 C), at the fast and hot crossings (ff and fs at
125 C and 1.14 V) and at every process corner against high and against low
resistors (27 C, 1.2 V), with the case's models and ``.temp`` in each deck. The
tt case at 27 C and 1.2 V is run with them as the reference.

How the deck differs from the bench
-----------------------------------

The deck is the static bench, read at every run, with these changes:

* ngspice may step gmin and the sources at the operating point, because Newton
  alone does not reach the cold point from the bench's node set, which holds
  the tt levels.
* V(sw) and the V_DS and V_DSAT of the devices are saved during the bench's
  own 10 mA sweep and read at its first point (zero current) and its last
  (100 mA).
* At the cold cases the load is swept again in 5 mA steps after the bench
  has printed its figures.

The bench's own figures come from its own 10 mA sweep, as in sign-off.

A resistor corner swaps the kit's nominal resistor parameters for its high or
low set, which hold the sheet and head values of res_xhigh_po (2300 and
1700 ohm per square against 2000). The kit's rescap files of the same corner
hold only diffusion, contact and metal values and the capacitor corner, which
the schematic does not use at DC, so they stay typical.

Note that ngspice applies only the heads' temperature coefficient of the
res_xhigh_po resistors, so the sense resistor and the ladder sit near their
27 C values in these runs. The zero reading is a ratio of currents and does not
depend on them, but the gain error does.

Results
-------

The tables were made by ``python -m aracs.study.crossings --jobs 3`` on
2026-12-23 15:07 UTC, and the runs took 107 s. You run the same command from the
repository root to repeat it.

The first table holds the bench's figures. zero_ma divides the output at zero
current (v0) by the best-fit slope over 10 to 100 mA and is compared with the
tt case in the first row. Where the power switch cannot carry 100 mA the slope
collapses, so zero_ma and the gain error there say more about the switch than
about the pedestal, and v0 read at 2 V/A is the figure to compare with 27 C.
The pair offset is V(sp) - V(b) at zero current.

===========  ===============================  ===========  ========  ==========  ==========  ===========  ========
Case         Corner                           v0 at 2 V/A  zero_ma   Against tt  Gain error  Pair offset  Supply
===========  ===============================  ===========  ========  ==========  ==========  ===========  ========
tt           tt, 27 C, 1.2 V                  12.51 mA     12.50 mA  +0.0 %      +0.04 %     +0.036 mV    176.1 uA
ss_cold_1v2  ss, -40 C, 1.2 V                 12.05 mA     13.30 mA  +6.4 %      -9.39 %     -0.310 mV    153.0 uA
ss_cold      ss, -40 C, 1.14 V                11.82 mA     34.53 mA  +176.2 %    -65.78 %    -0.436 mV    108.7 uA
sf_cold_1v2  sf, -40 C, 1.2 V                 11.99 mA     19.65 mA  +57.2 %     -38.96 %    -0.326 mV    128.0 uA
sf_cold      sf, -40 C, 1.14 V                11.32 mA     88.28 mA  +606.1 %    -87.17 %    -0.491 mV    90.6 uA
ff_hot       ff, 125 C, 1.14 V                14.43 mA     14.84 mA  +18.7 %     -2.74 %     +1.270 mV    179.2 uA
fs_hot       fs, 125 C, 1.14 V                18.58 mA     19.77 mA  +58.1 %     -6.03 %     +3.774 mV    181.3 uA
tt_res_high  tt, 27 C, 1.2 V, high resistors  14.33 mA     12.47 mA  -0.3 %      +14.94 %    +0.018 mV    176.0 uA
ff_res_high  ff, 27 C, 1.2 V, high resistors  14.59 mA     12.73 mA  +1.8 %      +14.59 %    +0.162 mV    176.9 uA
ss_res_high  ss, 27 C, 1.2 V, high resistors  14.13 mA     12.27 mA  -1.9 %      +15.19 %    -0.115 mV    175.3 uA
fs_res_high  fs, 27 C, 1.2 V, high resistors  14.64 mA     12.78 mA  +2.2 %      +14.56 %    +0.183 mV    176.9 uA
sf_res_high  sf, 27 C, 1.2 V, high resistors  14.12 mA     12.19 mA  -2.5 %      +15.86 %    -0.113 mV    176.0 uA
tt_res_low   tt, 27 C, 1.2 V, low resistors   10.68 mA     12.55 mA  +0.4 %      -14.87 %    +0.061 mV    176.1 uA
ff_res_low   ff, 27 C, 1.2 V, low resistors   10.89 mA     12.83 mA  +2.6 %      -15.13 %    +0.214 mV    177.0 uA
ss_res_low   ss, 27 C, 1.2 V, low resistors   10.52 mA     12.33 mA  -1.4 %      -14.69 %    -0.077 mV    175.4 uA
fs_res_low   fs, 27 C, 1.2 V, low resistors   10.95 mA     12.90 mA  +3.2 %      -15.17 %    +0.245 mV    177.1 uA
sf_res_low   sf, 27 C, 1.2 V, low resistors   10.51 mA     12.25 mA  -2.1 %      -14.20 %    -0.076 mV    176.1 uA
===========  ===============================  ===========  ========  ==========  ==========  ===========  ========

The second table gives the headroom V_DS - V_DSAT, positive when the device is
saturated, of M1A, M1B, M2A, M3A, M2B, M3B, M6, MN and the driver's MDA, MDB,
MLA and MLB, with the device that keeps the least. Each device is read at its
first finger. The driver's tail is a resistor (rt) and has no margin to keep.
The switch counts as linear while V(sw) stays within 200 mV of the supply
at 100 mA.

M1B is saturated at zero current and at 100 mA in every case. The pair offset at
zero current reaches 0.5 mV or more at ff_hot (+1.27 mV, least margin MLB -2 mV)
and fs_hot (+3.77 mV, least margin MLB -72 mV).

===========  =============  ===============  ===========  =============  =============  ===================
Case         Least at 0 mA  Least at 100 mA  M1B at 0 mA  M1B at 100 mA  M1B saturated  V(sw) at 100 mA
===========  =============  ===============  ===========  =============  =============  ===================
tt           M3B 107 mV     M3B 107 mV       532 mV       426 mV         yes            1.099 V (linear)
ss_cold_1v2  M3B 118 mV     MN -193 mV       499 mV       443 mV         yes            0.908 V (saturated)
ss_cold      M3B 118 mV     M2B -161 mV      428 mV       246 mV         yes            0.286 V (saturated)
sf_cold_1v2  M3B 129 mV     MN -237 mV       542 mV       444 mV         yes            0.712 V (saturated)
sf_cold      M3B 129 mV     MN -201 mV       459 mV       297 mV         yes            0.198 V (saturated)
ff_hot       MLB -2 mV      M3B 86 mV        481 mV       411 mV         yes            1.061 V (linear)
fs_hot       MLB -72 mV     MLA 35 mV        392 mV       348 mV         yes            1.059 V (linear)
tt_res_high  M3B 139 mV     M3B 139 mV       532 mV       426 mV         yes            1.099 V (linear)
ff_res_high  M3A 144 mV     M3B 144 mV       548 mV       463 mV         yes            1.117 V (linear)
ss_res_high  M3B 134 mV     M3B 134 mV       515 mV       377 mV         yes            1.074 V (linear)
fs_res_high  M3A 132 mV     M3B 132 mV       497 mV       411 mV         yes            1.116 V (linear)
sf_res_high  M3B 145 mV     MN 104 mV        564 mV       412 mV         yes            1.065 V (linear)
tt_res_low   M3B 75 mV      M3B 75 mV        532 mV       425 mV         yes            1.099 V (linear)
ff_res_low   M3A 80 mV      M3B 80 mV        548 mV       462 mV         yes            1.117 V (linear)
ss_res_low   M3B 70 mV      M3B 70 mV        514 mV       377 mV         yes            1.074 V (linear)
fs_res_low   M3A 69 mV      M3B 69 mV        496 mV       411 mV         yes            1.116 V (linear)
sf_res_low   M3B 82 mV      M3B 82 mV        564 mV       412 mV         yes            1.065 V (linear)
===========  =============  ===============  ===========  =============  =============  ===================

Switch limit at the cold cases
------------------------------

One switch unit is 2 fingers of pfet_01v8 (w = 4 um, l = 0.15 um)
with its gate at 0 V and its source and N-well at the case's supply. The table
gives its current at each source-drain drop and the units that 100 mA needs at
that current. The array has 1000 units.

===========  ==============  ==============  ==============  ===============  ===============  ===============
Case         Unit at 150 mV  Unit at 200 mV  Unit at 300 mV  Units at 150 mV  Units at 200 mV  Units at 300 mV
===========  ==============  ==============  ==============  ===============  ===============  ===============
ss_cold_1v2  75.5 uA         87.4 uA         100.9 uA        1325             1145             992
ss_cold      49.3 uA         55.2 uA         62.9 uA         2028             1812             1591
sf_cold_1v2  59.6 uA         67.9 uA         79.8 uA         1680             1473             1254
sf_cold      34.1 uA         38.3 uA         45.7 uA         2929             2610             2191
===========  ==============  ==============  ==============  ===============  ===============  ===============

Largest full scale at the cold cases
------------------------------------

The load is swept from 0 to 100 mA in 5 mA steps. A full scale I_fs from
20 to 100 mA meets the rows when all of these hold:

* the best-fit line over 10 mA to I_fs is within 15 % of 2 V/A (row
  gain_error_untrimmed),
* no point of that range lies further than 3 % of 2 V/A times I_fs from the
  line,
* the supply current stays under 300 uA at every point up to I_fs.

Note that the deviation is a static stand-in for the linearity row, which is
defined over the on-time of a ramp. The ramp bench is not run here. The last
column gives the same three figures with I_fs at 100 mA.

===========  ==================  ==========  =========  ======  =======================================
Case         Largest full scale  Gain error  Deviation  Supply  Gain error, deviation, supply at 100 mA
===========  ==================  ==========  =========  ======  =======================================
ss_cold_1v2  85 mA               +1.7 %      2.20 %     159 uA  -8.1 %, 10.14 %, 159 uA
ss_cold      45 mA               -5.0 %      0.56 %     117 uA  -66.5 %, 11.73 %, 117 uA
sf_cold_1v2  50 mA               +4.1 %      1.57 %     126 uA  -38.5 %, 12.33 %, 136 uA
sf_cold      25 mA               -2.6 %      1.08 %     96 uA   -88.3 %, 9.95 %, 97 uA
===========  ==================  ==========  =========  ======  =======================================
