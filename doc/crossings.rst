Static bench at the crossings
=============================

The sensor holds node B at node A (``sw``) through the pair M1A/M1B. The g1
driver sets the pair's gates so that the drain of M1B (``x``) sits at a copy of
the level of C, and the pedestal then follows from the replica R_p. The
sign-off runs the static bench at the five process corners at 27 C and 1.2 V.
This page holds the same bench on the schematic netlist at the cold crossings
(tt, ss and sf at -40 C), at the fast and hot crossings (ff and fs at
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
2026-12-24 17:22 UTC, and the runs took 73 s. You run the same command from the
repository root to repeat it.

The first table holds the bench's figures. zero_ma divides the output at zero
current (v0) by the best-fit slope over 10 to 100 mA and is compared with the
tt case in the first row. Where the power switch cannot carry 100 mA the slope
collapses, so zero_ma and the gain error there say more about the switch than
about the pedestal, and v0 read at 2 V/A is the figure to compare with 27 C.
V(sp) - V(b) is read at zero current. The last 12 of M1B's fingers take
their source from A, so B sits above sp by design. The own offset is V(sp) - V(b)
less that split, as the model's pair terms give it from the run's nodes and the
first fingers of M1A and M1B (the driver's input error and the V_SD difference
of the halves, after the body effect).

===========  ===============================  ===========  ========  ==========  ==========  ============  ==========  ========
Case         Corner                           v0 at 2 V/A  zero_ma   Against tt  Gain error  V(sp) - V(b)  Own offset  Supply
===========  ===============================  ===========  ========  ==========  ==========  ============  ==========  ========
tt           tt, 27 C, 1.2 V                  12.51 mA     12.52 mA  +0.0 %      -0.10 %     -3.798 mV     +0.100 mV   174.9 uA
tt_cold      tt, -40 C, 1.14 V                9.47 mA      11.15 mA  -11.0 %     -15.05 %    -7.463 mV     -0.109 mV   156.2 uA
ss_cold_1v2  ss, -40 C, 1.2 V                 9.71 mA      11.17 mA  -10.8 %     -13.10 %    -6.980 mV     -0.169 mV   159.2 uA
ss_cold      ss, -40 C, 1.14 V                7.58 mA      16.99 mA  +35.7 %     -55.36 %    -10.263 mV    -0.200 mV   108.7 uA
sf_cold_1v2  sf, -40 C, 1.2 V                 8.69 mA      12.80 mA  +2.2 %      -32.13 %    -8.533 mV     -0.145 mV   128.5 uA
sf_cold      sf, -40 C, 1.14 V                5.44 mA      21.82 mA  +74.2 %     -75.09 %    -14.052 mV    -0.137 mV   90.6 uA
ff_hot       ff, 125 C, 1.14 V                15.28 mA     15.62 mA  +24.7 %     -2.16 %     -1.838 mV     +1.323 mV   180.3 uA
fs_hot       fs, 125 C, 1.14 V                19.26 mA     20.35 mA  +62.5 %     -5.38 %     +0.359 mV     +3.862 mV   182.7 uA
tt_res_high  tt, 27 C, 1.2 V, high resistors  14.34 mA     12.49 mA  -0.2 %      +14.78 %    -3.814 mV     +0.089 mV   174.9 uA
ff_res_high  ff, 27 C, 1.2 V, high resistors  15.18 mA     13.21 mA  +5.5 %      +14.96 %    -3.026 mV     +0.220 mV   176.7 uA
ss_res_high  ss, 27 C, 1.2 V, high resistors  13.43 mA     11.78 mA  -5.9 %      +13.97 %    -4.751 mV     -0.028 mV   172.6 uA
fs_res_high  fs, 27 C, 1.2 V, high resistors  15.22 mA     13.23 mA  +5.7 %      +14.97 %    -3.045 mV     +0.245 mV   176.9 uA
sf_res_high  sf, 27 C, 1.2 V, high resistors  13.23 mA     11.63 mA  -7.1 %      +13.72 %    -4.956 mV     -0.022 mV   172.4 uA
tt_res_low   tt, 27 C, 1.2 V, low resistors   10.68 mA     12.57 mA  +0.3 %      -14.98 %    -3.775 mV     +0.112 mV   175.0 uA
ff_res_low   ff, 27 C, 1.2 V, low resistors   11.33 mA     13.31 mA  +6.3 %      -14.86 %    -2.978 mV     +0.246 mV   176.9 uA
ss_res_low   ss, 27 C, 1.2 V, low resistors   9.99 mA      11.84 mA  -5.5 %      -15.58 %    -4.718 mV     -0.005 mV   172.7 uA
fs_res_low   fs, 27 C, 1.2 V, low resistors   11.37 mA     13.35 mA  +6.6 %      -14.86 %    -2.988 mV     +0.276 mV   177.1 uA
sf_res_low   sf, 27 C, 1.2 V, low resistors   9.84 mA      11.69 mA  -6.7 %      -15.77 %    -4.923 mV     +0.001 mV   172.4 uA
===========  ===============================  ===========  ========  ==========  ==========  ============  ==========  ========

The second table gives the headroom V_DS - V_DSAT, positive when the device is
saturated, of M1A, M1B, M2A, M3A, M2B, M3B, M6, MN and the driver's MDA, MDB,
MLA and MLB, with the device that keeps the least. Each device is read at its
first finger. The driver's tail is a resistor (rt) and has no margin to keep.
The switch counts as linear while V(sw) stays within 200 mV of the supply
at 100 mA.

M1B is saturated at zero current and at 100 mA in every case. The pair's own
offset at zero current reaches 0.5 mV or more at ff_hot (+1.32 mV, least margin
MLB -1 mV) and fs_hot (+3.86 mV, least margin MLB -72 mV). At 1.26 V the pair's
offset and the zero reading are larger still.

===========  =============  ===============  ===========  =============  =============  ===================
Case         Least at 0 mA  Least at 100 mA  M1B at 0 mA  M1B at 100 mA  M1B saturated  V(sw) at 100 mA
===========  =============  ===============  ===========  =============  =============  ===================
tt           M3B 107 mV     M3B 107 mV       529 mV       422 mV         yes            1.099 V (linear)
tt_cold      M3B 123 mV     MN -135 mV       452 mV       43 mV          yes            0.794 V (saturated)
ss_cold_1v2  M3B 118 mV     MN -159 mV       497 mV       124 mV         yes            0.908 V (saturated)
ss_cold      M3B 118 mV     M2B -161 mV      430 mV       247 mV         yes            0.286 V (saturated)
sf_cold_1v2  M3B 129 mV     MN -237 mV       541 mV       431 mV         yes            0.712 V (saturated)
sf_cold      M3B 129 mV     MN -201 mV       469 mV       300 mV         yes            0.198 V (saturated)
ff_hot       MLB -1 mV      M3B 86 mV        478 mV       408 mV         yes            1.061 V (linear)
fs_hot       MLB -72 mV     MLA 35 mV        389 mV       345 mV         yes            1.059 V (linear)
tt_res_high  M3B 139 mV     M3B 139 mV       529 mV       423 mV         yes            1.099 V (linear)
ff_res_high  M3A 144 mV     M3B 144 mV       545 mV       459 mV         yes            1.117 V (linear)
ss_res_high  M3B 134 mV     M3B 134 mV       511 mV       375 mV         yes            1.074 V (linear)
fs_res_high  M3A 132 mV     M3B 132 mV       494 mV       408 mV         yes            1.116 V (linear)
sf_res_high  M3B 145 mV     MN 117 mV        561 mV       412 mV         yes            1.065 V (linear)
tt_res_low   M3B 75 mV      M3B 75 mV        529 mV       422 mV         yes            1.099 V (linear)
ff_res_low   M3A 80 mV      M3B 80 mV        545 mV       459 mV         yes            1.117 V (linear)
ss_res_low   M3B 70 mV      M3B 70 mV        511 mV       375 mV         yes            1.074 V (linear)
fs_res_low   M3A 69 mV      M3B 69 mV        494 mV       408 mV         yes            1.116 V (linear)
sf_res_low   M3B 82 mV      M3B 82 mV        560 mV       412 mV         yes            1.065 V (linear)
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
tt_cold      69.7 uA         80.5 uA         94.5 uA         1435             1243             1059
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
defined over the on-time of a ramp. The ramp bench is not run here. The sixth
column gives the same three figures with I_fs at 100 mA. The last column is the
slope of the best-fit line over 80 to 100 mA of the bench's own sweep against
its slope over 10 to 70 mA. Where it falls under 0.5, the reading
has stopped following the current. The test of the crossings requires at least 0.5
at tt_cold and ss_cold_1v2.

===========  ==================  ==========  =========  ======  =======================================  ================
Case         Largest full scale  Gain error  Deviation  Supply  Gain error, deviation, supply at 100 mA  Slope at the top
===========  ==================  ==========  =========  ======  =======================================  ================
tt_cold      95 mA               -13.0 %     1.63 %     156 uA  -14.5 %, 3.78 %, 156 uA                  0.74
ss_cold_1v2  100 mA              -13.0 %     2.37 %     159 uA  -13.0 %, 2.37 %, 159 uA                  0.80
ss_cold      30 mA               -14.1 %     0.57 %     94 uA   -55.3 %, 8.80 %, 116 uA                  0.00
sf_cold_1v2  60 mA               -14.8 %     1.62 %     122 uA  -31.3 %, 9.70 %, 136 uA                  0.01
sf_cold      none                                               -75.6 %, 8.50 %, 97 uA                   0.00
===========  ==================  ==========  =========  ======  =======================================  ================
