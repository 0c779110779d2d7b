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
takes its source from A through the replica pedestal R_p, whose low end is the node sp. M1A has its source
at B and its drain at node C. Each branch is biased by one cascoded sink (M3 with cascode M2) mirrored from
the reference branch, which is fed from ``ibias`` and biased by the self-biased cascode resistor R_c. When
B rises, M1A pushes more current into C, the NMOS inverter MN pulls g6 down, M6 draws more current out of B
and B falls again. The PMOS load MPL of the inverter mirrors MPD, which is biased by a fourth sink. A MIM
capacitor C_c with a nulling resistor R_z from g6 to C sets the loop's dominant pole at C.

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
level. The bias currents discharge these nodes in both runs, because nothing holds them yet.

=====  ===============  ================  ================
node   move, step run   move, level run   difference
=====  ===============  ================  ================
B      -118.1 mV        -115.0 mV         -3.1 mV
sp     -67.5 mV         -67.0 mV          -0.5 mV
C      -179.8 mV        -176.2 mV         -3.6 mV
=====  ===============  ================  ================

These figures come from the extracted layout of the sign-off run of 2026-12-23 09:04 UTC (``python -m
aracs.offtime`` at 09:07 UTC), against a limit of 20 mV. The first block, with its wells on A, read
-876 mV at B and -1212 mV at sp in the same test. Its sp followed ``sw`` through the pedestal resistor as
well as through the junctions.

Pedestal
~~~~~~~~

R_p is a replica of the power switch, 72 fingers of pfet_01v8 (4 / 0.15 um, gate on ``q``) drawn as 8
chains of 9 fingers. That is 9 switch units in series by 4 in parallel, so R_p = 2.25 R_MS, with the joints
of each chain kept apart. With a matched pair, B sits V_p = I_b R_p below A, 20.4 mV at I_b = 10 uA
(R_p = 2037 Ohm in ``doc/charz.rst``). MS then carries V_p / R_MS beyond i_L / K, M1A takes I_b of it and
M6 carries the rest, i_L / K + I_p with I_p = (2.25 - 1) I_b = 12.5 uA. At zero current A equals ``vin``,
so the replica and MS see the same V_SG and the pedestal is a ratio of units times the reference current.

The zero readings of the sign-off spread from 13.68 mA (sf) to 20.10 mA (fs), where the resistor pedestal
of the first block spread from 14.42 to 30.40 mA. The spread that remains is the pair's own systematic
offset. M1B is diode-connected, so at zero current B sits 3.3 mV below sp at tt and adds 3.6 uA to the
pedestal. Holding M1B's drain at C's level removes that term.

As the current rises, the replica's V_SG falls with A and R_p grows, by 710 Ohm at tt and 1964 Ohm at sf
over 0 to 100 mA. MS runs further into the linear region at the same time, and its incremental
conductance falls. The two nearly cancel. With a balanced pair the model gives +0.05% of gain and 0.045%
of full scale of linearity at tt, and +0.73% and 0.15% at sf (``doc/replica.rst``). The resistor pedestal
held V_p fixed and so kept only the falling conductance, -6.7% of gain at tt in the same model.

The gain at the reset code therefore rose from -0.95% to +5.86% at tt when the replica replaced the
resistor, and R_s was shortened from 9.1 to 8.5 um to bring it back to +0.04%. Of what remains, the output
stage gives +2.83% and the pedestal term -2.71%, most of it the drift of the pair's offset from -3.27 to
-0.88 mV over the range (``doc/replica.rst``).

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
MS                     pfet_01v8       1 unit of 2 fingers, 4 / 0.15, centre       up to 126 uA
R_p (replica)          pfet_01v8       8 chains of 9 fingers, 4 / 0.15             10 uA
M1A, M1B               pfet_01v8_lvt   96 fingers of 10 / 1.2 each                 10 uA
M3A, M3B, M3R, M3P     nfet_01v8_lvt   2 fingers of 16 / 16 each                   10 uA
M2A, M2B, M2R, M2P     nfet_01v8_lvt   10 / 0.5                                    10 uA
MPD, MPL               pfet_01v8_lvt   4 fingers of 8 / 0.5                        10 uA
MN                     nfet_01v8_lvt   6 / 2                                       10 uA
M6                     pfet_01v8_lvt   2 fingers of 20 / 0.5                       16 to 116 uA
R_c                    res_xhigh_po    0.35 x 3.4                                  10 uA
R_z                    res_xhigh_po    0.35 x 2.9                                  none
C_c                    cap_mim_m3_1    15.8 x 15.8                                 none
R_s                    res_xhigh_po    5.73 x 8.5                                  up to 100 uA
ladder                 res_xhigh_po    77 units of 5.73 x 0.51                     up to 20 uA
=====================  ==============  =========================================  ===============

The ladder unit is 0.51 um long because Magic's rules need at least 0.35 um of body between the heads and
it reads the body 0.16 um shorter than the drawn marker. A unit is 212 Ohm (``doc/charz.rst``), so the
ladder is 16.3 kOhm, R_s is 3.03 kOhm and R_s || ladder is 2.55 kOhm.

Layout
------

The block is drawn by ``python -m aracs.layout.csense`` into ``build/gds/csense.gds``. It measures
153.14 x 155.28 um (23780 um2, switch included), above the 20000 um2 goal of the stretch row, mostly
because of the 16 x 16 um sinks and their dummies. The switch array
(13 rows of 77 units, MS at row 7, column 39) sits in the top left inside a ring of dummy units and an n+ tap
ring on ``vin``. The ``vin`` and ``sw`` buses are met3 bands 14.8 um wide, which carry 100.6 mA at the
kit's 6.8 mA/um for met3 (the DC current density of the kit's tech LEF at 90 C).

The replica sits right of the array, centred on MS's row, in an N-well of its own with an n+ tap ring on
sp. It has four rows of two chains, with ``sw`` in the middle of each row, sp at both ends and a dummy
finger on sp beyond each end. Its centre lies 44 um from MS, because its well cannot share the array's well on
``vin``. A separate Kelvin wire runs from the array's drain bus next to MS to the replica's top. The pair
sits to the right in an N-well ring on ``vin``, in common-centroid rows (ABBA, BAAB) with a dummy at both
ends of every row, and M6 beside it in its own N-well ring on B. The sinks, cascodes and MN sit below in a
p+ ring, and the ladder, R_s, R_c, R_z, the loads and the MIM capacitor at the bottom. Each generator
writes a JSON of its matched groups beside the GDS.

Budgets
-------

``python -m aracs.model`` prints every budget term with the run that measured it. The runs write their
terms into ``aracs/model/measured.json``, which names the command and time of each. The mismatch terms come
from ``python -m aracs.charz --seeds 40 --compare`` (``doc/charz.rst``) and the replica's device curves
from ``python -m aracs.study.replica`` (``doc/replica.rst``).

Offset
~~~~~~

An offset V_os between B and sp reads as V_os / R_on of input current, with R_on about 0.92 Ohm at tt.

=============================================  ====================  =====================
term                                           sigma                 input-referred sigma
=============================================  ====================  =====================
pair offset, wells on ``vin``                  0.279 mV              0.305 mA
M1B's sink (25 nA) through R_p + 1/g_m + R_on  0.181 mV              0.198 mA
M1A's sink (25 nA) through 1/g_m + K R_on      0.153 mV              0.167 mA
replica R_p (0.20%) times I_b                  0.041 mV              0.045 mA
MS unit R_on (1.17%) times I_b + I_p           0.242 mV              0.264 mA
root sum of squares                            0.441 mV              0.481 mA
=============================================  ====================  =====================

The estimate gives 1.44 mA at 3 sigma against the 1.6 mA design target and the 2 mA limit
(``python -m aracs.model`` with the terms of ``aracs/model/measured.json``). The 40 samples of the
extracted layout give 0.452 mA at 1 sigma (sign-off results below), within the 11% to which 40 samples
estimate a sigma. The pair did not need to grow, because with its well on ``vin`` its offset keeps the
figure of the well on A.

Headroom
~~~~~~~~

``python -m aracs.study.headroom`` (``doc/headroom.rst``) gives V_DS - V_DSAT of every saturated device at
100 mA. At the five sign-off corners the sizes as drawn keep at least 101 mV (M3B at ss, M3R at fs), and the
pedestal at zero current is 13.50 uA (sf) to 19.40 uA (fs). At ss and sf, -40 C and 1.14 V, the power
switch itself saturates: one unit cannot carry 100 uA there, ``sw`` falls to 0.29 and 0.20 V at 100 mA and
the sensor stops working. The replica still holds 10.9 and 10.7 uA of pedestal at zero current there,
where the resistor pedestal had fallen to 1.3 and 0 uA. The headroom misses stay listed.

``python -m aracs.study.crossings`` (``doc/crossings.rst``) runs the static bench itself at ss and sf,
-40 C, at 1.2 and 1.14 V. The zero-current output stays between 22.0 and 23.5 mV in all four cases. The
gain error at the reset code is -6.4% at ss and 1.2 V, and -36.6% to -86.4% in the three cases where the
switch cannot carry full scale, which stay listed as misses.

Settling
~~~~~~~~

``python -m aracs.study.loop`` (``doc/loop.rst``) gives the B loop's gain on the schematic with the extracted
wiring capacitance lumped onto it (b 360 fF, c 251 fF, g1 482 fF, sp 381 fF, g6 76 fF, every capacitor on
the net in the extraction of 2026-12-23 09:04 UTC). With M6's gate load kept on the driver, the DC loop gain
is 175 to 505, the unity-gain frequency 11.6 to 15.4 MHz at 10 mA and 33 to 49 MHz at 100 mA, and the phase
margin 79 to 83 degrees at 10 mA and 37 to 57 degrees at 100 mA (least at sf). With M6's well on ``vin``
the same study gave a least margin of 47.9 degrees at 100 mA (ss, run 2026-12-23 09:01 UTC), so M6's own
well costs about 11 degrees there, which fits the loss of M6's body transconductance at node B, where the
loop's second pole sits. A 13 MHz loop has a 12 ns time constant, so the settling row needs a faster loop
with 60 degrees at 100 mA, the g1 driver and the off-time hold, which come with the dynamic benches.

Supply current
~~~~~~~~~~~~~~

At 100 mA and tt the block draws 22.4 uA from ``vdda``, 10 uA from ``ibias`` and 133.1 uA from ``vin``
beyond the inductor current (M1B's bias, the pedestal and the sense current), 165.5 uA in all, in the
sign-off run below. The static bench's figure was compared once with I(vin) at zero current plus the rise
of MS's current (test_static_bench). The model's supply budget takes the ``vdda`` and ``ibias`` figures of
that run (``python -m aracs.model.record static``) and estimates the ``vin`` part as 132.5 uA, so it gives
164.9 uA against the 300 uA limit.

Sign-off results
----------------

The figures below come from ``signoff run signoff/csense.toml`` on the extracted layout (Magic, parasitic
capacitance only), run 2026-12-23 09:16 UTC on this machine with 8 cores in 2.1 minutes. DRC (KLayout deck
and Magic), LVS and extraction of ``csense`` pass, and the verdict is SIGNOFF OPEN with the open rows in
``signoff/pending``. No run of that sign-off needed gmin stepping, source stepping or the transient
operating point.

======  ============  ================  ==============  ================  ===============
corner  gain (V/A)    gain error (%)    zero (mA)       offset (mA)       supply (uA)
======  ============  ================  ==============  ================  ===============
tt      2.001         +0.04             16.30           0.00              165.5
ff      1.986         -0.68             19.58           3.28              167.9
ss      2.016         +0.80             13.95           -2.35             164.1
fs      1.985         -0.78             20.10           3.80              168.3
sf      2.030         +1.48             13.68           -2.62             164.7
======  ============  ================  ==============  ================  ===============

The offset is the zero reading minus the stated pedestal P_typ = 16.2978 mA, which is the zero reading of
the extracted tt run of 2026-12-23 09:04 UTC (16.29778 mA) and stands in ``benches/static.sp``. The run
above reads the same figure. You must renew it whenever the design changes. At the corners the offset is
the pedestal's own spread, which the converter removes with the zero reading of its calibration.

Over 40 mismatch samples at tt the untrimmed gain error spans -3.28% to +3.21% (limit 15%), the supply
current 162.0 to 168.9 uA (limit 300 uA), and the zero reading 14.90 to 16.85 mA. The offset about P_typ
has a mean of -0.059 mA and a standard deviation of 0.452 mA, so 3 sigma is 1.35 mA against the 1.6 mA
design target. signoff judges the mean plus and minus 3 sigma, -1.41 to 1.30 mA, against the 2 mA limit,
and the row is met.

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

A whole ``.ci/run`` on a fresh clone of commit 869ad40, with an empty HOME and pinned to 2 cores
(``taskset -c 0,1``), took 10 minutes (601 s) on 2026-12-23 from 07:41 UTC and passed. signoff's spec
stage took 344 s for the 45 extracted static runs, two at a time, and DRC, LVS and extraction took 34, 60
and 57 s. pytest took 173 s (451 passed, 3 expected failures). The same run of commit 85157fe took 51
minutes, 47 of them in ``signoff run``.
