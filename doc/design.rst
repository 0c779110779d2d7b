Design notes of the current sensor
==================================

The sensor reads the current of the power switch MP1 through the sense unit MS, one unit of the same
pfet_01v8 array, at a ratio K of 1000. Both conduct in the linear region during the on-time with the same
source (``vin``) and gate (``q``). A loop holds MS's drain (node B) just below MP1's drain (node A, pin
``sw``), so MS carries i_L / K plus a small pedestal. The output device M6 takes that current out of node B
and drives it into the sense resistor R_s in parallel with a 77-unit ladder. The output ``out`` is the
ladder's tap 62 of 77 (the reset code 16 of the later trim), where the transresistance is 2 V/A.

Operation
---------

The matched pair M1A and M1B (pfet_01v8_lvt, common gate g1) compares B with A. M1B is diode-connected and
takes its source from A through the pedestal resistor R_p. M1A has its source at B and its drain at node C.
Each branch is biased by one cascoded sink (M3 with cascode M2) mirrored from the reference branch, which
is fed from ``ibias`` and biased by the self-biased cascode resistor R_c. When B rises, M1A pushes more
current into C, the NMOS inverter MN pulls g6 down, M6 draws more current out of B and B falls again. The
PMOS load MPL of the inverter mirrors MPD, which is biased by a fourth sink. A MIM capacitor C_c with a
nulling resistor R_z from g6 to C sets the loop's dominant pole at C.

The pair's N-well is tied to node A. The gate-source and gate-bulk capacitance of both devices then move g1
together with A, and only the overlap and the sink capacitance load g1.

Pedestal
~~~~~~~~

With a matched pair, B sits V_p = I_b R_p below A, about 25 mV at I_b = 10 uA and R_p = 2.45 kOhm. MS then
carries (i_L R_on + V_p) / (K R_on), M1A takes I_b of it and M6 carries the rest, i_L / K + I_p with
I_p = V_p / (K R_on) - I_b. So the loop stays closed at zero current. The pedestal is a resistor drop, so it
does not fall with absolute temperature as a pedestal from a pair imbalance would.

The pedestal also costs gain. MS runs V_p further into the linear region than the MP1 units, so its
incremental conductance is lower by about V_p over the effective overdrive. Together with the loop's
finite gain (about 50 dB, which leaves B about 1.8 mV behind at 100 mA), the current of MS rises by 91.7 uA
for 100 mA at tt (run test_static_bench), an effective ratio of about 1090 instead of 1000. R_s is sized
for that measured ratio.

Pins
----

=======  =========  ==============================================================
pin      direction  function
=======  =========  ==============================================================
vin      power      source of MP1 and MS, the converter's 1.2 V input
sw       inout      node A, the switch node to the inductor
q        input      gate drive of MP1 and MS, low is on
vdda     power      sensor supply, 1.2 V
vss      ground     substrate and ground
ibias    input      reference current, 10 uA sunk by the block
out      output     sense voltage at tap 62 of 77, high impedance
=======  =========  ==============================================================

Sizing as drawn
---------------

The sizes live in ``aracs/design.py``, which the schematic and layout generators both read. Every finger
is a separate instance in the schematic, so each draws its own mismatch as in the extracted netlist.

=====================  ==============  =========================================  ===============
device                 type            size (um)                                  current (tt)
=====================  ==============  =========================================  ===============
MP1                    pfet_01v8       1000 units of 2 fingers, 4 / 0.15           up to 100 mA
MS                     pfet_01v8       1 unit of 2 fingers, 4 / 0.15, centre       up to 120 uA
M1A, M1B               pfet_01v8_lvt   96 fingers of 10 / 1.2 each                 10 uA
M3A, M3B, M3R, M3P     nfet_01v8_lvt   2 fingers of 16 / 16 each                   10 uA
M2A, M2B, M2R, M2P     nfet_01v8_lvt   10 / 0.5                                    10 uA
MPD, MPL               pfet_01v8_lvt   4 fingers of 8 / 0.5                        10 uA
MN                     nfet_01v8_lvt   6 / 2                                       10 uA
M6                     pfet_01v8_lvt   2 fingers of 20 / 0.5                       17 to 120 uA
R_p                    res_xhigh_po    2 strips of 5.73 x 13.8 in parallel         10 uA
R_c                    res_xhigh_po    0.35 x 3.4                                  10 uA
R_z                    res_xhigh_po    0.35 x 2.9                                  none
C_c                    cap_mim_m3_1    15.8 x 15.8                                 none
R_s                    res_xhigh_po    5.73 x 9.1                                  up to 100 uA
ladder                 res_xhigh_po    77 units of 5.73 x 0.51                     up to 20 uA
=====================  ==============  =========================================  ===============

The ladder unit is 0.51 um long because Magic's rules need at least 0.35 um of body between the heads and
it reads the body 0.16 um shorter than the drawn marker. A unit is 212 Ohm (``doc/charz.rst``), so the
ladder is 16.3 kOhm, R_s is 3.24 kOhm and R_s || ladder is 2.70 kOhm.

Layout
------

The block is drawn by ``python -m aracs.layout.csense`` into ``build/gds/csense.gds``. It measures
141.25 x 155.28 um (21933 um2, switch included), above the 20000 um2 goal of the stretch row, mostly
because of the 16 x 16 um sinks and their dummies. The switch array
(13 rows of 77 units, MS at row 7, column 39) sits in the top left inside a ring of dummy units and an n+ tap
ring on ``vin``. The ``vin`` and ``sw`` buses are met3 bands 14.8 um wide, which carry 100.6 mA at the
kit's 6.8 mA/um for met3 (the DC current density of the kit's tech LEF at 90 C). The pair and M6 sit to the
right in an N-well ring on ``sw``, the pair in common-centroid rows (ABBA, BAAB) with a dummy at both ends
of every row. The sinks, cascodes and MN sit below in a p+ ring, and the ladder, R_s, R_c, R_z, the loads
and the MIM capacitor at the bottom. A separate Kelvin wire runs from the array's drain bus next to MS to
R_p. Each generator writes a JSON of its matched groups beside the GDS.

Budgets
-------

``python -m aracs.model`` prints every budget term with the run that measured it. The runs write their
terms into ``aracs/model/measured.json``, which names the command and time of each. The mismatch terms come
from ``python -m aracs.charz --seeds 40 --compare`` (``doc/charz.rst``).

Offset
~~~~~~

An offset V_os between B and A reads as V_os / R_on of input current, with R_on about 0.92 Ohm at tt.

=========================================  ====================  =====================
term                                       sigma                 input-referred sigma
=========================================  ====================  =====================
pair offset, wells on A                    0.28 mV               0.30 mA
M1B's sink (25 nA) through R_p + 1/g_m     0.19 mV               0.21 mA
M1A's sink (25 nA) through 1/g_m + K R_on  0.15 mV               0.17 mA
R_p (0.41%) times I_b                      0.10 mV               0.11 mA
MS unit R_on (1.17%) at zero current       0.29 mV               0.31 mA
root sum of squares                        0.48 mV               0.52 mA
=========================================  ====================  =====================

The estimate gives 1.57 mA at 3 sigma against the 1.6 mA design target and the 2 mA limit
(``python -m aracs.model`` with the terms of ``aracs/model/measured.json``). The 40-sample figure of the
extracted layout is in the sign-off results below.

Headroom
~~~~~~~~

``python -m aracs.study.headroom`` (``doc/headroom.rst``) gives V_DS - V_DSAT of every saturated device at
100 mA. At the five sign-off corners the sizes as drawn keep at least 101 mV (M3R at fs), and the
pedestal at zero current is 12.9 uA (sf) to 27.9 uA (fs). At ss and sf,
-40 C and 1.14 V, the power switch itself saturates: one unit cannot carry 100 uA there, ``sw`` falls to
0.29 V at 100 mA and the sensor stops working. At the same crossings the pedestal current at zero current
falls to zero. Both stay open as listed misses.

Settling
~~~~~~~~

``python -m aracs.study.loop`` (``doc/loop.rst``) gives the B loop's gain on the schematic with the extracted
wiring capacitance lumped onto it (b 354 fF, c 249 fF, g1 484 fF, sp 327 fF, g6 68 fF). With M6's gate
load kept on the driver, the DC loop gain is 200 to 460, the unity-gain frequency 13 MHz at 10 mA and 31 to
40 MHz at 100 mA, and the phase margin 80 degrees at 10 mA and 48 to 61 degrees at 100 mA (least at sf).
A 13 MHz loop has a 12 ns time constant, so the settling row needs a faster loop, the g1 driver and the
off-time hold, which come with the dynamic benches.

Supply current
~~~~~~~~~~~~~~

At 100 mA and tt the block draws 22.4 uA from ``vdda``, 10 uA from ``ibias`` and 131.1 uA from ``vin``
beyond the inductor current (M1B's bias, the pedestal and the sense current), 163.5 uA in all, in the
sign-off run below. The static bench's figure was compared once with I(vin) at zero current plus the rise
of MS's current (test_static_bench). The model's supply budget takes the ``vdda`` and ``ibias`` figures of
that run (``python -m aracs.model.record static``) and estimates the ``vin`` part as 136.7 uA, so it gives
169.1 uA against the 300 uA limit.

Sign-off results
----------------

The figures below come from ``signoff run signoff/csense.toml`` on the extracted layout (Magic, parasitic
capacitance only), run 2026-12-23 07:27 UTC on this machine with 8 cores in 2.3 minutes. DRC (KLayout deck
and Magic), LVS and extraction of ``csense`` pass, and the verdict is SIGNOFF OPEN with the open rows in
``signoff/pending``. No run of that sign-off needed gmin stepping, source stepping or the transient
operating point.

======  ============  ================  ==============  ================  ===============
corner  gain (V/A)    gain error (%)    zero (mA)       offset (mA)       supply (uA)
======  ============  ================  ==============  ================  ===============
tt      1.981         -0.95             22.04           0.00              163.5
ff      1.986         -0.70             30.34           8.29              171.5
ss      1.969         -1.55             15.38           -6.66             156.8
fs      1.994         -0.28             30.40           8.35              172.1
sf      1.952         -2.39             14.42           -7.63             155.1
======  ============  ================  ==============  ================  ===============

The offset is the zero reading minus the stated pedestal P_typ = 22.0433 mA, which is the zero reading of
the tt run above (22.04327 mA) and stands in ``benches/static.sp``. You must renew it whenever the design
changes. At the corners the offset is the pedestal's own spread, which the converter removes with the
zero reading of its calibration.

Over 40 mismatch samples at tt the untrimmed gain error spans -4.37% to +1.32% (limit 15%), the supply
current 159.2 to 167.1 uA (limit 300 uA), and the zero reading 21.18 to 23.32 mA. The offset about P_typ
has a mean of 0.075 mA and a standard deviation of 0.555 mA, so 3 sigma is 1.66 mA against the 1.6 mA
design target. signoff judges the mean plus and minus 3 sigma, -1.59 to 1.74 mA, against the 2 mA limit,
and the row is met. The 40 samples gave the same gain errors and the same offset spread as the sign-off
run of 2026-12-23 00:21 UTC, which read the kit without the HSPICE mode.

The DC figures of the extracted netlist equal those of the schematic to five digits, because the
extraction adds only capacitance and the devices keep their drawn sizes.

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
in all at the five corners (schematic runs of 2026-12-23).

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

A whole ``.ci/run`` on a fresh clone of commit 869ad40, with an empty HOME and pinned to 2 cores
(``taskset -c 0,1``), took 10 minutes (601 s) on 2026-12-23 from 07:41 UTC and passed. signoff's spec
stage took 344 s for the 45 extracted static runs, two at a time, and DRC, LVS and extraction took 34, 60
and 57 s. pytest took 173 s (451 passed, 3 expected failures). The same run of commit 85157fe took 51
minutes, 47 of them in ``signoff run``.
