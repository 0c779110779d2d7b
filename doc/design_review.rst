Design review table
===================

The plan of the sensor was reviewed before any design work, and the review's faults R1 to R10 are
listed below with what the project built for each. A second review of the plan gave four more cases,
listed after them. Every run named here is described in the design notes (``doc/design.rst``), with the
command that makes it.

Findings of the first review
----------------------------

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
     - No source into B. M1B's source is fed from node A through the pedestal resistor R_p, so with a
       matched pair B sits V_p = I_b R_p (about 25 mV) below A and MS carries I_b plus the pedestal.
       The static bench fails its run when the zero-current reading is under a quarter of the designed
       pedestal.
     - static bench at five corners and 40 samples; pedestal current in the headroom study
   * - R2
     - The tap's source resistance makes a 10 to 15 ns output pole.
     - blocker
     - Partly built. The ladder is 77 units of 5.73 x 0.51 um (212 Ohm each, 0.51 um being the shortest
       unit that Magic's rules pass) in parallel with R_s. The tap tree and the output time
       constant belong to the trim work and are open.
     - pending rows aracs:trim:tap_selector and csense:spec:settling
   * - R3
     - The gate node g1 of the pair is a 20 ns pole outside the loop.
     - blocker
     - Partly built. The pair's N-well is tied to node A, so the gate-source and gate-bulk capacitance
       of both devices carry g1 along with A and only the overlap and sink capacitance load it. M1B
       stays diode-connected, and there is no separate g1 amplifier and no off-time hold yet. The B loop
       itself has a Miller capacitor with a nulling resistor.
     - loop study (``doc/loop.rst``); dynamic rows pending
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
       stacked under C. R_on of MP1 is about 0.92 Ohm at tt. Every saturated device keeps at least
       101 mV over V_DSAT at 100 mA at the five corners. At ss and sf, -40 C, 1.14 V the power switch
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
     - Not built. It belongs to the dynamic benches.
     - pending row csense:spec:settling
   * - R9
     - The resistor's temperature coefficient is large and not simulated.
     - minor
     - Not built. It belongs to the drift study.
     - pending row csense:spec:gain_drift
   * - R10
     - Corners that the sign-off does not run.
     - minor
     - Only the slow and cold crossings are run so far, in the headroom study. The other crossings are
       open.
     - pending row aracs:study:crossings

Cases of the second review
--------------------------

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
     - Not built. The step bench must precede each measured on-time with one at the other current and
       measure the 5% band against the static reading.
     - pending row csense:spec:settling
   * - 2
     - Holding C during the off-time leaves M6 on and discharges node B, so the hold is lost at turn-on.
     - Not built. The off-time hold must also interrupt M6's path and enable C's sink only after B has
       recovered, and the step bench must run on the schematic before layout.
     - pending row csense:spec:settling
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
