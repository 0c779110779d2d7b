Design notes of the current sensor
==================================

The sensor reads the current of the power switch MP1 through the sense unit MS, one unit of the same
pfet_01v8 array, at a ratio K of 1000. Both conduct in the linear region during the on-time with the same
source (``vin``) and gate (``q``). A loop holds MS's drain (node B) just below MP1's drain (node A, pin
``sw``), so MS carries i_L / K plus a small pedestal. The output device M6 takes that current out of node B
and drives it into the sense resistor R_s in parallel with a 77-unit ladder. A tap selector joins the
output ``out`` to tap 46 + code of the ladder, and at the reset code 16 (tap 62) the transresistance is
2 V/A.

Operation
---------

The matched pair M1A and M1B (pfet_01v8_lvt, common gate g1) compares B with A. Most of M1B's fingers take
their source from A through the replica pedestal R_p, whose low end is the node sp, and 12 of its 96 take
it from A directly (Pedestal). M1A has its source at B and its drain at node C. Each branch is biased by one cascoded sink (M3 with cascode M2) mirrored from the reference
branch, which is fed from ``ibias`` and biased by the self-biased cascode resistor R_c. When B rises, M1A
pushes more current into C, the NMOS inverter MN pulls g6 down, M6 draws more current out of B and B falls
again. The PMOS load MPL of the inverter mirrors MPD, which is biased by a fourth sink. A MIM capacitor C_c
with a nulling resistor R_z from g6 to C sets the loop's dominant pole at C.

The g1 driver sets the pair's gate. M1B's drain is node x, which its sink pulls with I_b. An NMOS-input
amplifier (MDA on x, MDB on vcc, PMOS mirror MLA and MLB, tail resistor R_t) drives g1 until x sits at
vcc, a copy of C's level made by MNC, a diode in MN's length, fed by MPC from the load mirror. M1B's V_SD
then equals M1A's, so the pair is balanced and M1B stays saturated wherever M1A is. R_x (54.2 kOhm in
``doc/charz.rst``) from x to vcc sets x's impedance, so that the pair's gate capacitance on g1 is the
driver loop's dominant pole. The tail is a resistor (about 0.5 uA), because a sink from ``vb`` kept only
11 to 29 mV over V_DSAT with the tail node about 0.19 V above ``vss``. MNC is 7 um wide against MN's 6 um, because MPC's V_SD exceeds MPL's and it carries more current.
At MN's width vcc sat 12 to 20 mV above C, and the pair's offset reached 0.48 mV at fs.

No N-well sits on node A. During the off-time A falls to about -0.05 V while B, sp and C stay near their
on-time levels, so a well on A would forward-bias their p+ junctions and discharge them within a few
nanoseconds. The pair's well is on ``vin``, M6 has a well of its own on its source B, and the replica's
well is on its low end sp. With the pair's well on a fixed rail, a threshold mismatch moves B by that
mismatch over the slope factor, exactly as with the well on A, so the pair's offset stays at 0.279 mV
(``doc/charz.rst``). M6's well on its source removes M6's body effect. With that well on ``vin`` instead,
MN kept only 70 mV over V_DSAT at sf and 100 mA.

You check the wells with ``python -m aracs.offtime``, which ``tests/test_offtime.py`` runs on the extracted
netlist of the sign-off run. It holds g1 at its on-time level, switches ``q`` high and steps ``sw`` to
-0.05 V for 25 ns, and compares B, sp and C at the end with a second run in which ``sw`` keeps its on-time
level. The bias currents discharge these nodes in both runs, because nothing holds them yet. With g1 held,
the driver's loop is open during the test.

=====  ===============  ================  ================
node   move, step run   move, level run   difference
=====  ===============  ================  ================
B      -115.8 mV        -110.2 mV         -5.5 mV
sp     -69.5 mV         -65.8 mV          -3.7 mV
C      -184.2 mV        -173.5 mV         -10.7 mV
=====  ===============  ================  ================

These figures come from the extracted layout of the sign-off run of 2026-12-24 17:02 UTC (``python -m
aracs.offtime`` at 17:33 UTC), against a limit of 20 mV. With every finger of M1B on sp the differences
were 2.3, 0.7 and 4.0 mV. The 12 fingers on A now have a terminal on ``sw``, and which path carries the
added few mV was not isolated. The bench feeds ``sw``
through 1 mOhm, because with ``sw`` on an ideal source KLU finds the extracted block's matrix singular at
the operating point. The first block, with its wells on A, read -876 mV at B and -1212 mV at sp in the same
test. Its sp followed ``sw`` through the pedestal resistor as
well as through the junctions.

Pedestal
~~~~~~~~

R_p is a replica of the power switch, 60 fingers of pfet_01v8 (4 / 0.15 um, gate on ``q``) drawn as 6
chains of 10 fingers. That is 10 switch units in series by 3 in parallel, so R_p = 3.33 R_MS, with the
joints of each chain kept apart. M1B's 96 fingers share one gate and one drain, but only 84 take their
source from sp. The other 12 (``xm1b_84`` to ``xm1b_95``) take it from A. M1B's current therefore divides
between the replica and A, and B settles V_pe under A, between A and sp. With a finger's current growing
as exp(V_SG / s), where s = I_b / g_m = 52 mV is the pair's slope at its bias (g_m = 192 uS in
``doc/charz.rst``), the split follows

    exp(-V_pe / s) = (7/8) exp(-V_p / s) + 1/8, with V_p = I_rep R_p,

where I_rep is the current of the fingers on sp. ``python -m aracs.model`` solves it at tt to
V_p = 24.8 mV, I_rep = 8.1 uA and V_pe = 21.0 mV. MS then carries V_pe / R_MS beyond i_L / K, M1A takes I_b
of it and M6 carries the rest, i_L / K + I_p with I_p = V_pe / R_MS - I_b, 12.9 uA in the model and
12.5 uA in the static bench. At zero current A equals ``vin``, so the replica and MS see the same V_SG.

The fingers on A are there for the cold end of the supply range. The replica's units take their V_SG from
A, not from ``vin``, and at -40 C and full scale A falls to within a few tens of mV of their threshold
(0.79 V at tt, -40 C, 1.14 V and 100 mA). With every finger of M1B on sp, the replica then cannot pass
I_b, sp fell 0.27 V under A, g1 followed it to ground and B stopped following A near 80 mA at tt, -40 C,
1.14 V and at ss, -40 C, 1.2 V. With 12 fingers on A, M1B draws what the replica cannot pass from A, so B
stays within s ln(8), about 54 mV at -40 C, of A whatever the replica does, and the reading follows the
current up to 100 mA in both cases (``doc/crossings.rst``). The price is that the split is a ratio of
exponentials and not of units: the pedestal tracks R_MS less closely than with every finger on sp, and
the zero readings of the sign-off spread from 11.65 mA (sf) to 13.28 mA (fs), -6.9% to +6.1% of tt's
12.52 mA, where they spread by 2.6% before.

V(sp) - V(b) at zero current reads -3.0 to -4.9 mV at the five corners (static bench,
``pair_offset_mv``). Most of it is the designed split: a finger of M1B on sp carries about 7% less than a
finger of M1A and needs that much less V_SG. ``python -m aracs.model`` reads that step from the two
fingers' currents and g_m in the headroom run, takes out of it the driver's input error through R_x, and
adds the small difference of the pair's V_SD, with the body effect taking back about a fifth of each
(``doc/headroom.rst``, Pair at zero current). The pair's own offset, the driver's and the V_SD terms, is
-0.02 to +0.26 mV at the five corners.

As the current rises, the replica's V_SG falls with A and R_p grows, by 1071 Ohm at tt and 3021 Ohm at sf
over 0 to 100 mA in the model. MS runs further into the linear region at the same time, and its
incremental conductance falls. With every finger of M1B on sp the two nearly cancel. The split takes back
part of the replica's growth, so the model gives -0.81% of gain and 0.006% of full scale of linearity at
tt, and -1.47% and 0.11% at sf (``doc/replica.rst``). A resistor pedestal holds V_p fixed and so keeps
only the falling conductance, -5.8% of gain at tt in the same model.

R_s is 8.36 um, which gives -0.10% of gain at tt. Of that, the output stage gives +1.41% and the pedestal
term -1.49%, of which the replica with the split gives -0.81% and the shift of B beyond the model -0.68%
(``doc/replica.rst``, run 2026-12-24 17:02 UTC). The length leaves tt 0.10% low because the sheet
corners of res_xhigh_po move the gain by about 15% on their own, and at -0.10% the most crossings at the
resistor corners stay within the untrimmed row (Headroom).

Pins
----

=======  =========  ==============================================================
pin      direction  function
=======  =========  ==============================================================
vin      power      source of MP1 and MS, the converter's 1.2 V input
sw       inout      node A, the switch node to the inductor
q        input      gate drive of MP1, MS and the replica, low is on
vdda     power      sensor supply, 1.2 V
vss      ground     substrate and ground
ibias    input      reference current, 10 uA sunk by the block
out      output     sense voltage at tap 46 + code of 77, high impedance
trim     input      ``trim[4:0]``, the gain code, vdda levels, static
=======  =========  ==============================================================

Trim and calibration
--------------------

The output comes from one of 32 taps of the ladder. Code c joins ``out`` to tap 46 + c of 77, so the
transresistance at code c is (46 + c) / 62 times that of the reset code 16, from 0.742 (code 0) to
1.242 (code 31). One step is 2.2% at code 0 and 1.3% at code 31, so a trimmed die lands within about
1.1% of 2 V/A. Code 31 is ``ntop`` itself.

The tap selector is a binary tree of nfet_01v8_lvt pass gates, one level per bit, with level 0
(``trim[0]``) at the taps and level 4 (``trim[4]``) at ``out``. Of each pair, switch a passes when its bit
is 0 and takes its gate from the inverted line, and switch b passes when it is 1 and takes the pin. Five
inverters of lvt devices make the inverted lines from ``vdda``, so the pins must sit at ``vss`` or
``vdda`` and draw no static current. The gates sit at a high-impedance node and carry no DC current, so
they need no matching and take the kit's shortest length, 0.15 um. Their widths grow from 1.5 um at the
taps to 3.5 um at ``out``, because every level's resistance drives the 200 fF load and every level's
capacitance is charged through the tap's own 4.8 kOhm.

The architecture asks for an output time constant under 1.5 ns at every code. The tree study (Tap tree
output time constant) measures 2.16 to 2.63 ns at the worst code of each corner, and shows that five
series gates cannot reach 1.5 ns from a 4.8 kOhm tap with a 200 fF load, because the tap and the load
alone give 0.96 ns. That target stands in ``signoff/pending`` as a listed miss, and the settling model
takes the measured figure.

You calibrate a die at the reset code. ``python -m aracs.calibrate V0 V100`` takes the readings of
``out`` at zero and at 100 mA, forms the gain (V100 - V0) / 100 mA, and picks the code whose designed
ratio brings it nearest 2 V/A, the lower code on a tie. A die is out of range when no code brings it
within 2%, which is a reset-code gain outside 1.578 to 2.750 V/A (-21.1% to +37.5%). The ratios come
from the ladder's unit counts, never from the readings. The routine also returns the die's zero reading
scaled to the chosen code, which the converter subtracts.

A code holds at the temperature at which you calibrate. The transresistance follows the res_xhigh_po body
of R_s and the ladder, which the kit's card puts at 1.178 times its 27 C value at -40 C and 0.784 times at
125 C, and the gain of a calibrated code moves by about the same ratios. ngspice drops that coefficient,
so no simulated figure here shows it, and the gain_drift stretch row (2% from -40 to 125 C) is not met.

Sizing as drawn
---------------

The sizes live in ``aracs/design.py``, which the schematic and layout generators both read. Every finger
is a separate instance in the schematic, so each draws its own mismatch as in the extracted netlist.

=====================  ==============  =========================================  ===============
device                 type            size (um)                                  current (tt)
=====================  ==============  =========================================  ===============
MP1                    pfet_01v8       1000 units of 2 fingers, 4 / 0.15           up to 100 mA
MS                     pfet_01v8       1 unit of 2 fingers, 4 / 0.15, centre       up to 126 uA
R_p (replica)          pfet_01v8       6 chains of 10 fingers, 4 / 0.15            8.1 uA
M1A, M1B               pfet_01v8_lvt   96 fingers of 10 / 1.2 each, 12 of M1B's    10 uA
                                       with the source on A
M3A, M3B, M3R, M3P     nfet_01v8_lvt   2 fingers of 16 / 16 each                   10 uA
M2A, M2B, M2R, M2P     nfet_01v8_lvt   10 / 0.5                                    10 uA
MPD, MPL, MPC          pfet_01v8_lvt   4 fingers of 8 / 0.5                        10 uA
MN                     nfet_01v8_lvt   6 / 2                                       10 uA
M6                     pfet_01v8_lvt   2 fingers of 20 / 0.5                       16 to 116 uA
MNC                    nfet_01v8_lvt   7 / 2                                       10 uA
MDA, MDB               nfet_01v8_lvt   4 fingers of 5 / 2 each                     0.25 uA
MLA, MLB               pfet_01v8_lvt   2 fingers of 4 / 2 each                     0.25 uA
R_x                    res_xhigh_po    0.35 x 7.38                                 under 50 nA
R_t                    res_xhigh_po    6 strips of 0.35 x 8.7 in series            0.5 uA
R_c                    res_xhigh_po    0.35 x 3.4                                  10 uA
R_z                    res_xhigh_po    0.35 x 2.9                                  none
C_c                    cap_mim_m3_1    15.8 x 15.8                                 none
R_s                    res_xhigh_po    5.73 x 8.37                                 up to 100 uA
ladder                 res_xhigh_po    77 units of 5.73 x 0.51                     up to 20 uA
tap selector, level 0  nfet_01v8_lvt   32 of 1.5 / 0.15, body on vss               none
tap selector, level 1  nfet_01v8_lvt   16 of 2 / 0.15                              none
tap selector, level 2  nfet_01v8_lvt   8 of 2.5 / 0.15                             none
tap selector, level 3  nfet_01v8_lvt   4 of 3 / 0.15                               none
tap selector, level 4  nfet_01v8_lvt   2 of 3.5 / 0.15                             none
select inverters       lvt pair        5 of 0.84 / 0.35 (p) and 0.42 / 0.35 (n)    none
=====================  ==============  =========================================  ===============

The ladder unit is 0.51 um long because Magic's rules need at least 0.35 um of body between the heads and
it reads the body 0.16 um shorter than the drawn marker. A unit is 212 Ohm (``doc/charz.rst``), so the
ladder is 16.3 kOhm, R_s is 2.98 kOhm and R_s || ladder is 2.52 kOhm on the kit card's values.

Layout
------

The block is drawn by ``python -m aracs.layout.csense`` into ``build/gds/csense.gds``. It measures
157.92 x 189.19 um (29877 um2, switch included), above the 20000 um2 goal of the stretch row, mostly
because of the 16 x 16 um sinks and their dummies and the tap selector, which adds 33.9 um of height
under the ladder. The switch array
(13 rows of 77 units, MS at row 7, column 39) sits in the top left inside a ring of dummy units and an n+ tap
ring on ``vin``. The ``vin`` and ``sw`` buses are met3 bands 14.8 um wide, which carry 100.6 mA at the
kit's 6.8 mA/um for met3 (the DC current density of the kit's tech LEF at 90 C).

The replica sits right of the array, centred on MS's row, in an N-well of its own with an n+ tap ring on
sp. It has three rows of two chains, with ``sw`` in the middle of each row, sp at both ends and a dummy
finger on sp beyond each end. Its centre lies 44 um from MS, because its well cannot share the array's well on
``vin``. A separate Kelvin wire runs from the array's drain bus next to MS to the replica's top and on to
the pair, where it feeds M1B's fingers on A. The pair sits to the right in an N-well ring on ``vin``, in
six common-centroid rows of two-finger units (ABBA with one unit of M1B's fingers on A near the middle of
each row, the lower three rows the mirror of the upper three) with a dummy at both ends of every row, and
M6 beside it in its own N-well ring on B. The sinks, cascodes and MN sit below in a
p+ ring, with the driver's inputs and MNC beside them in the same ring. The inputs stack in four rows of
one device each (MDA, MDB, MDB, MDA), because a row of the group generator shares one gate net, and tap
strips sit between the rows. The driver's mirror has its own N-well ring on ``vdda`` right of the p+ ring,
under R_x and R_t. The ladder, R_s, R_c, R_z, the loads (MPD, MPL, MPC) and the MIM capacitor sit at the
bottom. The driver fits in the free space of the middle band, so the block keeps its area. Each generator
writes a JSON of its matched groups beside the GDS.

The tap selector (``aracs/layout/tree.py``) hangs under the ladder in a p+ ring on ``vss`` whose top side
is the ladder ring's bottom side. A met2 vertical leaves each of the 32 taps from its joint and runs down
over the ladder, clear of the MIM capacitor's columns. The five levels stand in rows of two-finger muxes
that share their output diffusion, each row under a channel of met1 tracks that joins the level above to
it. Each mux sits under its inputs where the row allows, and a channel's tracks are packed by the left-edge
rule. The gate bars of a row form its two met1 select lines, which run left to the row's inverter. The
inverters' pfets share an N-well with an ntap on ``vdda`` at the left, their nfets stand beside it on a
met2 ``vss`` spine, and two p+ strips across the rows keep every nfet within 15 um of a substrate tap.
``out`` and the trim pins are labelled inside the ring.

Layout primitives
-----------------

The block is built from four primitives, each with a test cell of its own: the common-centroid pair
(``pair_test``), the switch array (``switch_array_test``, 24 + 1 units), the resistor ladder
(``ladder_test``, nine units) and the guard ring (``ring_ntap_test`` and ``ring_ptap_test``, a two-finger
device with its dummies in an n+ or p+ ring). ``python -m aracs.layout.primitives`` draws them and
``python -m aracs.schematic.primitives`` writes their schematics to ``netlists/primitives/``. The user
guide in ``doc/primitives/`` gives each primitive's parameters and picture.

``signoff/primitives.toml`` judges the test cells. Besides DRC and LVS, three benches hold each primitive
to the ratio that it is drawn for on the extracted cell, because LVS lets device sizes differ by 1% and
does not compare resistor bodies. The pair's drain currents must agree within 0.1% at a 2 uA tail, the
array's current ratio must be 24 within 0.1%, and the ladder's taps must sit at k/9 of the top within
0.1%. These rows are the project's own. Three more rows print the same figures over 40 mismatch samples
and gate nothing. The test cells of the guard ring have no bench.

The rule check (``python -m aracs.rules``, described in the user guide) extracts the devices and nets of a
cell and fails when a matched group of its JSON has no closed tap ring of the type that its body needs,
or when a row does not begin and end with a dummy. It runs on the five test cells and on ``csense``.

Planted faults
--------------

Every planted fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project, whose
build it then remakes.

=====================  ================================================  =================================  ==============================
fault                  patch on                                          configuration and build            caught by
=====================  ================================================  =================================  ==============================
sense_resistor_halved  R_s drawn at half its length                      csense, ``make views``             spec:gain_error_untrimmed
sense_fet_wide         MS given a third finger, schematic and layout     csense, ``make views``             spec:gain_error_trimmed
nodes_a_b_shorted      a met2 bridge from B to A's Kelvin wire           csense, ``make views``             lvs
sense_gate_open        MS's gate fingers on a bar that reaches no q      csense, ``make views``             lvs
pair_spacing_cut       the pair's rows stacked 0.05 um too close         primitives, the test cells         drc
guard_ring_missing     the pair's test cell drawn without its ring       primitives, the test cells         rule check, no closed ring
dummy_missing          the pair's right-hand dummy left out of each row  primitives, the test cells         rule check, no right dummy
=====================  ================================================  =================================  ==============================

All seven were caught in the runs of 2026-12-24, ``signoff run signoff/csense.toml`` from 17:02 UTC and
``signoff run signoff/primitives.toml`` at 01:47 UTC. The halved resistor read -45.8% of untrimmed gain
error (sf) and the wide sense FET +11.3% after the trim (fs). LVS failed with the A and B short, and found
a layout net holding only MS's gate with the gate opened. DRC found a met1 spacing (m1.2)
in the pair, and the rule check printed ``no closed guard ring`` and ``no dummy at the right end``.

The last three rebuild only the test cells, which is all that the primitives configuration reads. The
dummy patch would also stop the block's build, because the block's router finds no room for its lanes
once the pair's rows lose a dummy.

Budgets
-------

``python -m aracs.model`` prints every budget term with the run that measured it. The runs write their
terms into ``aracs/model/measured.json``, which names the command and time of each. The mismatch terms come
from ``python -m aracs.charz --seeds 40 --compare`` (``doc/charz.rst``) and the replica's device curves
from ``python -m aracs.study.replica`` (``doc/replica.rst``).

Offset
~~~~~~

An offset V_os between B and A reads as V_os / R_on of input current, with R_on about 0.92 Ohm at tt. The
fingers of M1B on A carry the share c = 0.19 of I_b at tt (Pedestal), so an extra current in M1B reaches B
through 1 / (g_m (1 - (1 - c) k)), with k = R_p g_S / (1 + R_p g_S) and g_S = (1 - c) g_m, which is
R_p + 1 / g_m where every finger sits on sp. The threshold difference between the 12 fingers on A and the
84 on sp is a new term.

=================================================  ====================  =====================
term                                               sigma                 input-referred sigma
=================================================  ====================  =====================
pair offset, wells on ``vin``                      0.279 mV              0.305 mA
M1B's sink (25 nA) through M1B's path + R_on       0.176 mV              0.192 mA
M1A's sink (25 nA) through 1/g_m + K R_on          0.153 mV              0.167 mA
replica R_p (0.22%) times I_rep                    0.041 mV              0.045 mA
MS unit R_on (1.17%) times I_b + I_p               0.246 mV              0.269 mA
g1 driver V_os,d (2.15 mV) over R_x g_m            0.206 mV              0.225 mA
M1B's fingers on A against those on sp             0.151 mV              0.165 mA
root sum of squares                                0.510 mV              0.557 mA
=================================================  ====================  =====================

The driver's offset holds x off vcc, so M1B carries V_os,d / R_x on top of I_b and B moves by
V_os,d / (R_x g_m), with R_x = 54.2 kOhm from the rx bench and g_m = 192 uS of one pair device (Mismatch
characterisation, Results). The estimate gives 1.67 mA at 3 sigma, over the 1.6 mA design target and under
the 2 mA limit (``python -m aracs.model`` on the terms of ``python -m aracs.charz --seeds 40 --compare
--jobs 2`` at 2026-12-24 16:25 UTC). The 40 samples of the extracted layout give 0.480 mA at 1 sigma
(sign-off run of 2026-12-24 17:02 UTC), 14% under the estimate. The driver's term leaves out M1A's body
effect, which takes back g_mb / (g_m + g_mb) of it at n = 1.27, and it takes 1/g_m alone, where an extra
current in M1B passes M1B's path. The pair did not need to grow, because with its well on ``vin`` its
offset keeps the figure of the well on A. The driver's loads dominate its offset, and longer loads are the
first remedy if the offset must fall.

Headroom
~~~~~~~~

``python -m aracs.study.headroom`` (``doc/headroom.rst``, run 2026-12-24 17:03 UTC) gives V_DS - V_DSAT
of every saturated device at 100 mA, the g1 driver's included. At the five sign-off corners the sizes as
drawn keep at least 100 mV (M3B at fs), M1B keeps at least 375 mV, and the pedestal at zero current is
11.37 uA (sf) to 13.10 uA (fs). At ss and sf, -40 C and 1.14 V, the power switch itself saturates: one
unit cannot carry 100 uA there, ``sw`` falls to 0.29 and 0.20 V at 100 mA and the sensor stops working.
The pedestal at zero current is 7.49 and 5.37 uA there, and M1B keeps 247 and 300 mV.
The headroom misses stay listed.

``python -m aracs.study.crossings`` (``doc/crossings.rst``, run 2026-12-24 17:22 UTC) runs the static bench
itself on the schematic at 18 cases: tt, the five cold cases, ff and fs at 125 C and 1.14 V, and every FET
corner against high and low resistors. M1B is saturated at zero current and at 100 mA in every case. The
own offset is V(sp) - V(b) less the designed split of M1B between sp and A (Pedestal).

====================  =================  =============  =================  ===================
case                  zero_ma            against tt     gain error         own offset
====================  =================  =============  =================  ===================
tt                    12.52 mA           +0.0%          -0.10%             +0.100 mV
tt_cold               11.15 mA           -11.0%         -15.05%            -0.109 mV
ss_cold_1v2           11.17 mA           -10.8%         -13.10%            -0.169 mV
ss_cold               16.99 mA           +35.7%         -55.36%            -0.200 mV
sf_cold_1v2           12.80 mA           +2.2%          -32.13%            -0.145 mV
sf_cold               21.82 mA           +74.2%         -75.09%            -0.137 mV
ff_hot                15.62 mA           +24.7%         -2.16%             +1.323 mV
fs_hot                20.35 mA           +62.5%         -5.38%             +3.862 mV
five corners, high R  11.63 to 13.23 mA  -7.1 to +5.7%  +13.72 to +14.97%  -0.028 to +0.245 mV
five corners, low R   11.69 to 13.35 mA  -6.7 to +6.6%  -15.77 to -14.86%  -0.005 to +0.276 mV
====================  =================  =============  =================  ===================

At tt, -40 C, 1.14 V and at ss, -40 C, 1.2 V the reading follows the current up to 100 mA. The slope of its
best-fit line over 80 to 100 mA is 0.74 and 0.80 of that over 10 to 70 mA, which
``test_reading_follows_the_current`` holds to at least half. With every finger of M1B on sp the reading
stopped near 80 mA in both cases (slopes 0.00 and 0.10), because the replica ran out of overdrive
(Pedestal). The switch is near saturation there too (``sw`` at 0.79 and 0.91 V at 100 mA), so MS's
incremental conductance falls, the pedestal fades as the current rises and the gain is 15.05% and 13.10%
low. The sensor meets its rows up to 95 mA at tt, -40 C, 1.14 V and up to 100 mA at ss, -40 C, 1.2 V.

Where the switch saturates (ss and sf at -40 C and 1.14 V, and sf at -40 C and 1.2 V) zero_ma and the gain
error describe the switch and not the pedestal. One switch unit carries 34 to 76 uA at 150 mV, 38 to 87
uA at 200 mV and 46 to 101 uA at 300 mV in the cold cases, so 100 mA would need 1145 to 2610 units at
200 mV against the 1000 drawn. The sensor meets its rows there up to 30 mA (ss, 1.14 V) and 60 mA (sf,
1.2 V), and at sf, 1.14 V at no full scale from 20 mA, because there R_MS is 2.8 times its tt value, the
fingers of M1B on A take much of the replica's current and the gain is already 29% low at 10 to 20 mA.

The resistor corners move the gain by the sheet resistance of res_xhigh_po (+-15%), which leaves each case
within about a point of the 15% row. The fingers of M1B on A lower the gain of the slow corners by about
1% against the fast ones, so at any length of R_s some of the ten cases leave the row. At 8.36 um two do,
ss and sf with low resistors (-15.58% and -15.77%), and they stay listed. The trim is meant to remove that
spread. At the low resistors the sinks keep only 69 to 82 mV over V_DSAT, because R_c sets the cascodes'
bias.

When fast and hot the pair's V_SG falls to about 50 mV, so g1 must sit within about 40 mV of the supply.
The driver's load MLB then leaves saturation, the driver loses its gain and x drifts above vcc, which puts
+1.32 mV (ff) and +3.86 mV (fs) of offset on the pair. The zero reading rises by 25% and 63%, where M1B's
diode connection had more than doubled it. At 1.26 V the pair's offset and the zero reading are larger
still. These cases stay listed as misses. A driver whose output can reach the supply (a second stage) or a
pair with a higher threshold when hot would mend them. A swap to pfet_01v8 was tried on the schematic and
moved g1 down to 0.28 V at tt, too far for the driver's inputs.

Settling
~~~~~~~~

``python -m aracs.study.loop`` (``doc/loop.rst``, run 2026-12-24 16:58 UTC) gives the B loop's gain on the
schematic with the extracted wiring capacitance lumped onto it (b 442 fF, c 271 fF, g1 431 fF, sp 406 fF,
g6 87 fF, x 266 fF, vcc 52 fF, oa 32 fF, tail 18 fF, every capacitor on the net in the extraction of the
sign-off run of 2026-12-24 16:17 UTC). With M6's gate load kept on the driver, the DC loop gain is 146 to
505, the unity-gain frequency 9.6 to 14.0 MHz at 10 mA and 31 to 45 MHz at 100 mA, and the phase margin 79
to 84 degrees at 10 mA and 38 to 58 degrees at 100 mA (least at sf). A 13 MHz loop has a 12 ns time
constant, so the settling row needs a faster loop with 60 degrees at 100 mA and the off-time hold, which
come with the dynamic benches.

The same study breaks the g1 driver's own loop at M1B's gates, with copies of those gates kept on g1 so
that the driver sees the pair's whole gate capacitance. Its DC gain is 274 to 371, its unity-gain
frequency 1.22 to 1.37 MHz and its phase margin 65 to 67 degrees at every corner and both currents. With
the tail at 1 uA and the wiring of x counted, the margin fell to 55 degrees, so the tail was halved. The
driver is slow, a time constant of about 120 ns, and it slews g1 at only 0.10 mV/ns (0.52 uA on
5.2 pF).

``python -m aracs.model`` gives the settling budget as the four stages in series of a step of A: sp
through R_p (3.0 to 3.7 ns), the transfer from sp to g1 (7% at once through M1B's gate-source
capacitance, the rest by the driver's slew), the B loop (13.8 ns at 10 mA, 4.2 ns at 100 mA at tt) and
the output node (the tap selector's measured 2.00 ns at 10 mA and 2.32 ns at 100 mA at the reset code),
with the slew of g6 for the held and relaxed off-time states. Its terms come from ``python -m
aracs.study.settling`` (run 2026-12-24 17:03 UTC) and ``python -m aracs.study.tree`` (run 2026-12-23
22:15 UTC).
The g1 stage alone needs 114 ns to 1.25 us, so the model predicts that no step settles within the
on-time. Settling model, section Comparison with the step bench, compares it with the step bench,
and section Dynamics below gives the benches' figures.

Supply current
~~~~~~~~~~~~~~

At 100 mA and tt the block draws 34.1 uA from ``vdda`` (the sinks and the reference, the output stage,
MPC's 10 uA copy of C and the driver's 0.5 uA), 10 uA from ``ibias`` and 130.8 uA from ``vin`` beyond the
inductor current (M1B's bias, the pedestal and the sense current), 174.9 uA in all, in the sign-off run
below. The static bench's figure was compared once with I(vin) at zero current plus the rise of MS's
current (test_static_bench). The model's supply budget takes the ``vdda`` and ``ibias`` figures of that run
(``python -m aracs.model.record static``) and estimates the ``vin`` part as 132.9 uA, so it gives
177.1 uA against the 300 uA limit.

Sign-off results
----------------

The figures below come from ``signoff run signoff/csense.toml`` on the extracted layout (Magic, parasitic
capacitance only), run 2026-12-24 17:02 UTC on this machine pinned to 6 cores in 16 minutes. DRC (KLayout
deck and Magic), LVS and extraction of ``csense`` pass, the four faults are caught, and the verdict is
SIGNOFF OPEN with the open rows in ``signoff/pending``. No run of that sign-off needed gmin stepping,
source stepping or the transient operating point.

======  ============  ================  ==============  ================  ===============  =================
corner  gain (V/A)    gain error (%)    zero (mA)       offset (mA)       supply (uA)      V(sp) - V(b) (mV)
======  ============  ================  ==============  ================  ===============  =================
tt      1.998         -0.10             12.52           0.00              174.9            -3.80
ff      2.001         +0.05             13.25           +0.73             176.8            -3.01
ss      1.984         -0.81             11.80           -0.72             172.7            -4.74
fs      2.001         +0.06             13.28           +0.76             177.0            -3.02
sf      1.980         -1.02             11.65           -0.87             172.4            -4.94
======  ============  ================  ==============  ================  ===============  =================

V(sp) - V(b) is the static bench's diagnostic at zero current. Most of it is the designed split of M1B
between sp and A (Pedestal). At 100 mA it reads -4.35 to -9.90 mV, because the fingers on A take a larger
share as A falls and the replica grows, and that change is part of the gain error above.

The offset is the zero reading minus the stated pedestal P_typ = 12.5237 mA, which is the zero reading of
the extracted tt run of 2026-12-24 16:14 UTC (12.52365 mA) and stands in ``benches/static.sp``. You must
renew it whenever the design changes. At the corners the offset is the pedestal's own spread, which the
converter removes with the zero reading of its calibration. The zero readings lie within -6.9% and +6.1%
of tt's.

Over 40 mismatch samples at tt the untrimmed gain error spans -1.51% to +2.24% (limit 15%), the supply
current 172.6 to 178.1 uA (limit 300 uA), the zero reading 11.63 to 13.84 mA and V(sp) - V(b) -4.54 to
-2.61 mV. The offset about P_typ has a mean of +0.050 mA and a standard deviation of 0.480 mA, so 3 sigma
is 1.44 mA, under the 1.6 mA design target. signoff judges the mean plus and minus 3 sigma, -1.39 to
1.49 mA, against the 2 mA limit, and the row is met. The samples differ from those of earlier runs,
because the extracted netlist lists its devices in another order, so the same seeds draw other values
for each device.

After the trim, every corner and sample lies within 0.80% of 2 V/A: -0.10% to +0.79% at the corners,
where the calibration keeps code 16 at tt, ff and fs and picks 17 at ss and sf, and -0.73% to +0.76% over
the samples, which take codes 15 to 17 (``doc/datasheet.rst``, written by ``python -m aracs.datasheet``
from that run). No die was out of range.

The DC figures of the extracted netlist equal those of the schematic to five digits, because the
extraction adds only capacitance and the devices keep their drawn sizes.

Dynamics
--------

The step and ramp benches run the block in the switching environment of the converter: ``q`` at 10 MHz
with a 75 ns on-time, an ideal 1 uH inductor from ``sw`` whose voltage the bench sets, and an ideal
low-side switch that holds ``sw`` near ground while ``q`` is high. The step bench keeps the current flat
in each on-time and moves it by 90 mA in each off-time, so the on-times run at 10, 100 and 10 mA. The
ramp bench raises the current from 10 to 100 mA in each on-time and measures the third period. Each deck
runs codes 0, 16 and 31 in turn, reads its own static output at 10 and 100 mA before each code's
transient, and loads ``out`` with 200 fF. The printed figure is the worst of the three codes. Aracs,
section Testbenches, defines each figure.

The figures below come from ``signoff run signoff/csense.toml`` on the extracted layout, run
2026-12-24 17:02 UTC. Errors are in mA of input current, 10 ns after turn-on and 1 ns before turn-off,
and each is the worst of the three codes.

======  ===========  ============  ==========  ==========  ==========  ==========  =========  =========
corner  settle (ns)  B - sw (mV)   rise at 10  rise at 74  fall at 10  fall at 74  linearity  ramp gain
        both steps   rise, fall    ns (mA)     ns (mA)     ns (mA)     ns (mA)     (% of FS)  error (%)
======  ===========  ============  ==========  ==========  ==========  ==========  =========  =========
tt      75 (bound)   +87.4, -5.7   -112.3      -78.6       -22.2       +5.9        6.92       -38.8
ff      75 (bound)   +72.0, -4.5   -113.0      -79.0       -22.9       +6.5        6.48       -32.9
ss      75 (bound)   +108.8, -7.4  -111.7      -78.9       -21.6       +5.0        6.93       -45.1
fs      75 (bound)   +72.0, -4.6   -112.8      -79.1       -22.7       +6.5        6.31       -33.1
sf      75 (bound)   +116.7, -7.9  -111.6      -78.6       -21.5       +4.8        6.93       -47.5
======  ===========  ============  ==========  ==========  ==========  ==========  =========  =========

Settling misses 10 ns by at least 65 ns at every corner and code, linearity misses 3% by 3.3 to 3.9
points and the ramp's gain misses 1% by 31.9 to 46.5 points. All three stand in ``signoff/pending``.
Against the block with every finger of M1B on sp, the worst linearity rose from 6.92% to 6.93% and the
worst ramp gain error fell from 47.7% to 47.5%. Linearity rose most at fs (5.72% to 6.31%) and ff (5.99%
to 6.48%), where the pedestal and its replica now settle a little later at turn-on.
Two effects add up. Nothing holds the loop in the off-time: ``out`` falls to about 0 V within 15 ns of
turn-off, B stays near 1.03 V while ``sw`` sits at -0.05 V, and at turn-on ``out`` stays near 0 V for
about 20 ns before it climbs. And g1 follows A only through its 1 MHz driver, so B sits 72 to 117 mV
above A 10 ns into the rise step, and the ramp's B lags A by a growing amount, which the ramp reads as a
lower slope. The three codes read within 1 mA of each other in the step bench, so the tap selector's
2.2 to 2.6 ns is not what limits settling yet.

The g1 path study (g1 path settling split, ``python -m aracs.study.g1path``, run 2026-12-24 17:10 UTC)
runs the schematic at tt at the reset code, with a study copy in which a controlled source forces g1 to
follow sp along the drawn block's static relation. With g1 forced, the rise step reads 0.32 mA from its
answer 1 ns before turn-off instead of 86.2 mA, and it settles in 45.7 ns, so the g1 path accounts for
nearly all of the error that is left late in the on-time. The fall step still reaches its band only at
the end of the on-time. In the forced ramp ``out`` is still climbing out of the off-time collapse through
most of the fit window (72 mV under the static line 20 ns after turn-on and 25 mV under it 1 ns before
turn-off), so its slope (+37.8% against -39.3% as drawn) describes that recovery and not a gain, and the
study no longer splits the ramp's gain error between the two effects. g1 riding on sp alone is therefore
not enough, and the off-time hold must come with it. The hold alone was not simulated.

The settling model (Settling model, section Comparison with the step bench) agrees with the bench at tt within 30% on the rise step,
where the driver's slew decides the figure. It differs by more than 30% on the fall step, because the
bench's g1 never reaches its 100 mA level in the preceding on-time and because the off-time collapse
of ``out`` and g6 lies outside a model that starts from a settled operating point.

Each switching run takes about 4 minutes on the extracted netlist for its three codes (about 165 s on
the schematic), most of it in the three 276 ns transients with a 0.2 ns largest step.

Static run time
---------------

A static run reads about 2,300 kit instances and then sweeps the inductor current. Two things made it
slow. ngspice expands every binned model of the kit for each instance unless it reads in HSPICE mode, which
drops the unused bins. The sign-off runs therefore read with ``set ngbehavior=hsa`` and
``set ng_nomodcheck`` (the lines of the kit's own spinit), set in the ``[spice] init`` of
``signoff/csense.toml``. The analysis was slow because Newton's method did not converge from the default
starting point at any point of the sweep, so each point fell back to gmin stepping, source stepping or the
transient operating point, and Sparse 1.3 spent about 16 s reordering the matrix each time it started over.

The bench now sets the nodes of the loop near their on-time levels (``.nodeset``), uses the KLU solver
and sweeps upwards from zero current, and it switches off every fallback (``optran 1 0 0 0 1u 0``), so a
point that does not converge voids the run. In HSPICE mode ngspice restarts every point of a DC sweep from
the node set, which did not converge at ss and sf. The bench therefore leaves that mode after reading, by
unsetting ``ngbehavior`` and sourcing an empty script, because ngspice sets the mode again whenever it
reads a file. Each point then starts from the one before, and the sweep takes 46 to 57 Newton iterations
in all at the five corners (schematic runs of the first block, 2026-12-23).

The split below is of one run of the extracted block at tt, the deck and netlist of the sign-off run above
on one ngspice thread, with the sign-off's ``.spiceinit`` lines for the new bench and none for the old
bench (``git show a300ac4:benches/static.sp``), as signoff ran it before. Both runs were started together
on 2026-12-23 07:31 UTC while other simulations loaded the machine (load average about 6 on 8 cores), so
the old run reads slower than on a quiet machine.

=========================  =====================  ====================
step                       old bench              new bench
=========================  =====================  ====================
reading the netlist        221 s                  16.3 s
zero-current point         64 s                   (in the sweep)
sweep                      98 s                   1.35 s
Newton iterations          5487                   49
whole run (wall clock)     332 s                  13.3 s
=========================  =====================  ====================

The old bench's zero-current point converged only through the transient operating point, and its
reading differs from the new one by 0.4 uA of the offset (22.0437 against 22.0433 mA) and by 12 nA in
I(vin).

CI time
-------

A whole ``.ci/run`` on a fresh clone of the tree of commit 6cb68b5 (M1B's fingers on A), with an empty HOME
and pinned to 2 cores, took 37 minutes on 2026-12-24 from 17:48 UTC and passed.
``signoff run signoff/csense.toml`` took 30 minutes (the spec rows 1661 s, the four faults 140 s), the
primitives' run 32 s and pytest 5.8 minutes (1642 passed, 15 expected failures). The spec rows took 223 s
more than in the run below, which was not split by bench, and pytest 0.7 minutes more with the new
crossing case and the tests of the split.

The earlier run of commit ec0ae8a, with an empty HOME and pinned to 2 cores, took 32
minutes on 2026-12-24 from 01:47 UTC and passed. ``signoff run signoff/csense.toml`` took 25.9 minutes
(the spec rows 1438 s, the four faults 115 s), ``signoff run signoff/primitives.toml`` 29 s (its three
benches at the corners and on 40 samples 22 s, its three faults 7 s), the rule check on six cells a few
seconds and pytest 5.1 minutes (1413 passed, 14 expected failures). The additions of the primitives take
well under a minute: the primitives' run 29 s, the rule check a few seconds, and the block's four faults
115 s against 114 s for two before. The whole run was a minute shorter than the one below, within the
spread of the spec rows.

The earlier run of commit 56e606f, on a fresh clone with an empty HOME and pinned to 2 cores
(``taskset -c 0,1``), took 33 minutes on 2026-12-23 from 22:42 UTC and passed. Building the venv and the
views took 41 s, ``signoff run`` 27.3 minutes (DRC 32 s, LVS and extraction 72 s, the 45 static runs, the
45 trim runs and the 10 step and ramp runs at three codes each on the extracted netlist in 1524 s, two at
a time, and the two faults in 114 s) and pytest 4.8 minutes (1213 passed, 14 expected failures). The trim
bench and the three codes of the switching benches added about 18 minutes to ``signoff run``. The earlier
run of commit 2c06287 took 15 minutes with 9.7 minutes of ``signoff run``.
