Design review table
===================

The plan of the sensor was reviewed in three rounds. The first, before any design work, found R1 to R10,
the second, after the first block was signed off, found R11 to R16, and the third, after the block with
the g1 driver was signed off, found R17 to R21 in the dynamic part of the plan. An earlier second look
at the plan, between the first two rounds, gave four more cases, which are listed last. Each row gives what the project
has built for the finding, or the later work it belongs to. The runs named here are described in the
design notes with the command that makes them, except test_resistor_temperature, which is run by
``.venv/bin/python -m pytest -q tests/test_resistor_temperature.py``.

Findings of the first round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - failing case
     - severity
     - fix as built, or the reason for none
     - covered by
   * - R1
     - A pedestal source from vdda into node B has no headroom, the loop opens below 9 mA and the
       offset row passes on a false zero.
     - blocker
     - No source into B. M1B's source is fed from node A through the replica pedestal R_p (12 of its
       96 fingers from A directly), so B sits about 20 mV below A and MS carries I_b plus the pedestal.
       The static bench fails its run when the zero-current reading is under a quarter of the designed
       pedestal.
     - static bench at five corners and 40 samples; pedestal current in the headroom study
   * - R2
     - The tap's source resistance makes a 10 to 15 ns output pole.
     - blocker
     - Built, with the target missed. The ladder is 77 units of 5.73 x 0.51 um (212 Ohm each, 0.51 um
       being the shortest unit that Magic's rules pass) in parallel with R_s, so the tap's own source
       resistance is 4.82 kOhm at code 0. The tap selector is a binary tree of five levels of
       nfet_01v8_lvt pass gates at L = 0.15 um, widening from 1.5 um at the taps to 3.5 um at ``out``.
       Its output time constant (the Elmore delay that the tree and the 200 fF load add to the tap) is
       2.16 to 2.63 ns at the worst code of each corner against the 1.5 ns target, and the tree study
       (Tap tree output time constant) shows that five series gates cannot reach 1.5 ns from that tap.
       The step and ramp benches run codes 0, 16 and 31 on the drawn tree.
     - pending rows aracs:miss:tree_time_constant and csense:spec:settling; test_tree_study,
       test_switching_benches
   * - R3
     - The gate node g1 of the pair is a 20 ns pole outside the loop.
     - blocker
     - Partly built. The g1 driver, an NMOS-input amplifier from M1B's drain x against a copy of C's
       level, now drives g1, so the pair's gate capacitance (with its wiring, 425 fF) is the dominant
       pole of a loop of its own. That loop crosses at 0.97 to 1.34 MHz with 65 to 71 degrees at every
       sign-off corner and both currents (loop study, run 2026-12-23 15:15 UTC), far too slow for the
       settling row. Speeding it up, counting it in the settling budget and the off-time hold belong to
       the dynamic benches. The B loop itself has a Miller capacitor with a nulling resistor.
     - loop study (``doc/loop.rst``, B loop and driver loop); pending row csense:spec:settling
   * - R4
     - The offset budget under-counts the bias network.
     - blocker
     - Each branch takes its bias from one cascoded sink (no difference of currents). The sinks are 2
       fingers of 8/16 um, sized from the mismatch bench, and the pair is 96 fingers of 10/1.2 um per
       side in weak inversion. The budget reads the sink mismatch through g_m of M1 from simulation.
     - mismatch bench (``doc/charz.rst``); offset_3sigma over 40 samples
   * - R5
     - Slow and cold at full scale leaves no headroom.
     - major
     - M6 is a pfet_01v8_lvt from B, driven from C through an NMOS inverting stage, so its V_GS is not
       stacked under C. R_on of MP1 is about 0.92 Ohm at tt. Every saturated device, the g1 driver's
       included, keeps at least 100.5 mV over V_DSAT at 100 mA at the five corners (headroom study, run
       2026-12-23 16:20 UTC). At ss and sf, -40 C, 1.14 V the power switch
       itself saturates at 100 mA, which no sizing of the sense side can mend. That case is open.
     - headroom study (``doc/headroom.rst``); pending rows aracs:miss:cold_crossing_ss_cold and _sf_cold
   * - R6
     - The converter loop bench has no slope compensation and a load outside the sensor's range.
     - major
     - Not built. It belongs to the error amplifier.
     - pending row erramp:*
   * - R7
     - The supply figure and the row's text disagreed.
     - major
     - The static bench takes I(vdda) + I(ibias) + I(vin) minus i_L at 100 mA, as the row reads.
     - test_static_bench compares it with I(vin) at zero current plus the sense current
   * - R8
     - The step bench drives the inductor current negative.
     - major
     - Built. The step bench sets the inductor voltage to zero in every on-time and to plus or minus
       3.6 V in every off-time, so the current alternates between 10 and 100 mA. Its measurement fails
       the run when the current 60 ns after turn-on is more than 1 mA from its nominal value. At the
       five corners of the sign-off it reads 9.986 to 9.991 mA and 99.990 mA there.
     - step bench at five corners; test_measure (test_step_current_check at 0.99 and 1.01 mA)
   * - R9
     - The resistor's temperature coefficient is large and not simulated.
     - minor
     - Not built. It belongs to the drift study. The finding holds for the kit as installed. With
       ``.temp`` in each deck, R_s as drawn reads 3238.4, 3239.8 and 3230.7 Ohm at -40, 27 and 125 C
       (0.99957 and 0.99718 of the 27 C value), because only its two heads follow their card
       (tc1 = -4.3e-4, tc2 = -1.3e-5 per K). ngspice turns the body, whose value reads the voltage across
       it, into a B source and drops the body's card, which gives tc1 = -2.47e-3 and tc2 = 2.7e-6 per K
       at the nominal 2000 Ohm/sq and would put the ratios at 1.1776 and 0.7839. A simulated drift figure
       therefore reads near zero until the drift study applies the body's coefficients in its own decks.
     - test_resistor_temperature (run 2026-12-23 07:17 UTC) and the stretch row csense:spec:gain_drift
   * - R10
     - Corners that the sign-off does not run.
     - minor
     - Only the slow and cold crossings are run so far, in the headroom study. The other crossings are
       open.
     - pending row aracs:study:crossings

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - failing case
     - severity
     - fix as built, or the reason for none
     - covered by
   * - R11
     - Settling at 10 mA does not close with three time constants at 50 MHz, and a smaller pedestal
       lowers g_m6 and the loop's crossing further.
     - blocker
     - Partly built. The replica pedestal is sized at 12.5 uA, the g_m6 floor that the finding asks for,
       and the offset budget counts the sense unit's mismatch on I_b + I_p. The loop still crosses at 12
       to 15 MHz at 10 mA, and its least phase margin at 100 mA fell from 48 to 37 degrees (sf) when M6
       got a well of its own on B (design notes, section Settling). The settling model now adds the
       stages as the 5% time of poles in series, from measured terms. The faster loop and the off-time
       hold belong to the front-end work that follows the step bench's measurement.
     - settling model (``python -m aracs.model``); step bench; pending row csense:spec:settling
   * - R12
     - Wells on node A forward-bias in the off-time and discharge B, sp and C in under 2 ns.
     - blocker
     - Built. The pair's well is on ``vin``, M6 has its own well on B and the replica's well is on sp.
       With sw stepped to -0.05 V for 25 ns and g1 held, B, sp and C end within 3.6 mV of a run without
       the step on the extracted layout, where the first block's B fell 876 mV further (design notes,
       section Operation). With the well on ``vin`` the pair keeps its offset of 0.279 mV, so it did not
       grow.
     - test_offtime on the extracted netlist of each sign-off run
   * - R13
     - The replica pedestal grows with current and when cold.
     - major
     - Built. R_p is 10 by 3 switch units with every well on sp, and 12 of M1B's 96 fingers take their
       source from A, so B stays near A where the replica runs out of overdrive when cold. With that
       split the model gives -0.81% of gain and 0.006% of linearity at tt, -1.47% and 0.11% at sf, and
       it matches the schematic's growth of R_p over 0 to 100 mA (1062 Ohm at tt) within 0.9%; at sf
       (2911 Ohm) it reads 3.8% high, a listed miss. At ss and sf, -40 C, 1.14 V the pedestal is 7.5 and
       5.4 uA at zero current.
     - test_replica, which runs the replica study at tt and sf, test_cold_crossing_static and
       test_reading_follows_the_current
   * - R14
     - CI does not fit 60 minutes with one process per bench and sample.
     - major
     - Built for the static bench. The sign-off runs read the netlist in ngspice's HSPICE mode
       (``ngbehavior=hsa`` and ``ng_nomodcheck``), which drops the kit's unused binned models. The static
       bench starts Newton from a set of node voltages (``.nodeset``), uses the KLU solver and leaves the
       HSPICE mode before its sweep, so each point starts from the one before. It allows no gmin or source
       stepping and no transient operating point. An extracted static run takes 13 s instead of several
       minutes. One ngspice process per sample and corner for the trim and the drift belongs to the trim
       work.
     - the design notes (sections Static run time and CI time); test_static_bench
   * - R15
     - The plan's premise that ngspice ignores the resistor's tc1 was called wrong. The review read R_s
       at 3605.8, 3254.8 and 2880.0 Ohm at -40, 27 and 125 C with ``.temp`` in each deck, and put the
       earlier reading down to a temperature changed inside a control loop.
     - major
     - Not reproduced, so nothing is built on it. With ``.temp`` in each deck R_s reads 3238.4, 3239.8
       and 3230.7 Ohm (see R9). A deck at 27 C that runs ``op``, then ``set temp = 125`` and ``op`` again
       inside ``.control`` reads 3239.8 Ohm and then 3230.7 Ohm, the value of the ``.temp 125`` deck, so
       a temperature changed there moves the resistors exactly as ``.temp`` does, and neither applies the
       body's coefficient. Note that -1.47e-3 is only the constant term of the body's tc1, which also
       carries -5e-7 per Ohm/sq of sheet resistance. The temperature-end misses of R9 stay possible,
       and the drift study and the crossings must apply the body's coefficients before their figures
       count.
     - test_resistor_temperature, run 2026-12-23 07:17 UTC, whose comparison with the card within
       0.5% at each temperature is kept as an expected failure
   * - R16
     - The diode-connected M1B unbalances the pair when fast and hot.
     - major
     - Built. M1B's drain is node x, and the g1 driver holds x at vcc, a copy of C's level (MNC fed by
       MPC), so both halves of the pair work at nearly the same V_SD. M1B keeps at least 246 mV over
       V_DSAT at every case of the headroom study and of the crossing study, the fast and hot cases
       included. The pair's offset V(sp) - V(b) at zero current is -0.10 to +0.21 mV at the five corners
       (sign-off run 2026-12-23 15:02 UTC, where the diode-connected M1B gave 3.3 mV at tt) and -0.49 to
       +0.25 mV at the slow, cold and resistor crossings. The zero reading spreads 12.21 to 12.83 mA over
       the corners (13.68 to 20.10 mA before). Fast and hot at 1.14 V the pair's V_SG falls to about
       50 mV, g1 must sit about 40 mV under the supply, and the driver's load leaves saturation. The
       pair's offset is then +1.27 mV (ff) and +3.77 mV (fs), and the zero reading rises by 19% and 58%
       on tt, where it more than doubled before. Those two cases are listed misses.
     - static bench (``pair_offset_mv``) at five corners and 40 samples; crossing study
       (``doc/crossings.rst``, run 2026-12-23 15:07 UTC); pending rows aracs:miss:pair_offset_ff_hot and
       aracs:miss:pair_offset_fs_hot

Findings of the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - failing case
     - severity
     - fix as built, or the reason for none
     - covered by
   * - R17
     - The g1 path is in series with the B loop and about 100 times too slow, and a ramp hides it
       because a lagging B gives a straight line of lower slope.
     - blocker
     - Measured, not mended. The step bench reads 75 ns at every corner and at codes 0, 16 and 31, a
       lower bound, and the rise step is still 81 to 84 mA low 1 ns before turn-off. The ramp's gain
       error is -33.1% to -47.7% at the worst of the three codes (sign-off run 2026-12-23 22:17 UTC).
       The project's own row ramp_gain_error holds the ramp's slope to the static gain within 1%. In the
       g1 path study (tt, schematic, code 16, run 2026-12-23 22:24 UTC), a copy with g1 forced onto sp
       ends the rise step 0.13 mA from its answer instead of 87.5 mA, and its ramp gain error is -25.5%
       instead of -39.7%. The settling model puts the driver's slew at 0.10 mV/ns (0.52 uA
       on 5.2 pF), slower than the 0.5 mV/ns of the finding. Moving g1 onto sp belongs to the
       front-end work.
     - step and ramp benches at five corners; g1 path study (g1 path settling split); settling model
       (Settling model); pending rows csense:spec:settling, csense:spec:linearity and
       csense:spec:ramp_gain_error
   * - R18
     - Gating the branch sinks does not hold B, sp, C or x in the off-time.
     - major
     - Not built, and the block as drawn holds nothing. In the step bench at tt ``out`` falls to about
       0 V within 15 ns of turn-off, B stays near 1.03 V while ``sw`` sits at -0.05 V, and ``out`` stays
       near 0 V for about 20 ns after turn-on before it climbs. The steered bias currents and the gated
       driver belong to the front-end work, which must run the step bench on the schematic first.
     - step bench; pending row csense:spec:settling
   * - R19
     - The replica pedestal adds a pole at sp that the settling budget leaves out.
     - major
     - Built in the model. The settling model's first stage is R_p C_sp, 2.44 ns at 10 mA and 3.18 ns
       at 100 mA at tt, with C_sp measured at 1.15 pF (wiring included), about twice the finding's
       0.55 pF.
     - settling model (``python -m aracs.study.settling``, run 2026-12-23 19:51 UTC)
   * - R20
     - The held-state option is limited by slew at g6.
     - major
     - Built in the model. It prints both off-time states with the slew of g6 on MPL's current
       (15.8 to 18.0 mV/ns): 16.9 ns of slew for the held fall step, and a preset in the off-time of
       17.8 ns before the fall step and 3.4 ns before the rise step in the relaxed state. Only the
       relaxed state is checked.
     - settling model (``python -m aracs.model``)
   * - R21
     - Dynamics before the trim measure an output pole that the trim will slow.
     - minor
     - Built. The switching benches first loaded ``out`` through a stand-in for the code-0 path
       (1.45 ns). With the tap selector drawn, the stand-in is gone, and both benches run codes 0, 16 and
       31 on the block itself and report the worst. The band is 5% of each code's own static gain times
       the current.
     - test_switching_benches (no stand-in, the three codes' alter lines)

Cases of the second look
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - failing case
     - status
     - covered by
   * - 1
     - The step bench starts every on-time with the answer already held, so it cannot see slow
       settling from a 100 mA on-time into a 10 mA one.
     - Fixed. The step bench runs on-times at 10, 100 and 10 mA, moving the current in the off-time,
       so each measured on-time follows one at the other current. Its measurement fails the run when
       it does not, and it takes the band around the deck's own static reading.
     - step bench; test_measure (test_step_needs_the_other_current_before_each_step)
   * - 2
     - Holding C during the off-time leaves M6 on and discharges node B, so the hold is lost at turn-on.
     - Still open, listed. Nothing is held yet, so the step bench shows the general case: ``out``
       collapses to about 0 V in the off-time and recovers only some 20 ns after turn-on. The off-time
       hold must also interrupt M6's path and enable C's sink only after B has recovered, and the step
       bench now exists to run it on the schematic before layout.
     - step bench; pending row csense:spec:settling
   * - 3
     - The offset row ignores the pedestal, which moves by several mA between corners.
     - Not built. The calibration must return the zero reading at the chosen code for the converter to
       subtract, and the offset left after that subtraction must be reported at every corner and sample.
       The offset row is judged by signoff as the mean plus and minus 3 sigma, so it stays open until then.
     - pending rows aracs:trim:calibration and csense:spec:offset_3sigma
   * - 4
     - A pedestal made by a pair imbalance falls with temperature and nearly vanishes when slow and cold.
     - Still open, listed. V_p is now the drop of I_b on R_p, so it no longer falls with absolute
       temperature. At ss and sf, -40 C, 1.14 V the pedestal is still lost (1.3 uA and 0 uA against
       2 uA), because the switch unit's R_on rises to about four times its tt value there, and at 100 mA
       the power switch saturates (sw falls to 0.29 V and 0.20 V).
     - test_cold_crossing, pending rows aracs:miss:cold_crossing_ss_cold and _sf_cold

Cases found after sign-off
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - failing case
     - status
     - covered by
   * - C1
     - At tt, -40 C, 1.14 V and ss, -40 C, 1.2 V the reading stopped near 80 mA: the replica lost its
       overdrive, sp and g1 fell.
     - Fixed. Twelve of M1B's fingers take their source from A.
     - test_reading_follows_the_current
   * - C2
     - No user document named the supply and temperature ranges or the temperature at which a code holds.
     - Written in the README and design notes, with the card's ratios of R_s; no simulation shows them.
     - pending row aracs:miss:res_xhigh_po_temperature
