# Aracs

Aracs is an on-chip current sensor for the inductor of a boost-buck converter on SKY130. It reads the current of
a pfet_01v8 power switch MP1 through a sense unit MS at a ratio K of 1000, holds the sense unit's drain (node B)
at the switch's drain (node A, pin `sw`) with a matched pfet_01v8_lvt pair, and turns the scaled current into a
voltage on a res_xhigh_po sense resistor and ladder. A 5-bit tap selector picks the output's tap on the
ladder, and at the reset code 16 the transresistance is 2 V/A.

The design follows the cascode-biased differential SenseFET of "Linearized differential current sensor in
low-voltage CMOS" (sections 2.3 and 3). It adds a pedestal, so that it reads through zero current, and a gain trim.
You find the design notes in `doc/design.rst` and the design review table in `doc/design_review.rst`.

## Pins

| pin | direction | function |
|---|---|---|
| vin | power | source of MP1 and MS, the converter's 1.2 V input |
| sw | inout | node A, the switch node to the inductor |
| q | input | gate drive of MP1 and MS, low is on, swings 0 to vin |
| vdda | power | sensor supply, 1.2 V |
| vss | ground | substrate and ground |
| ibias | input | reference current, 10 uA sunk by the block |
| out | output | sense voltage at the selected tap, high impedance |
| trim[4:0] | input | gain code, vdda levels, static; code c selects tap 46 + c of 77 |

vin and vdda may each lie between 1.14 and 1.26 V, and the die between -40 and 125 C. Every case inside those
ranges where the sensor misses a row stands in `signoff/pending`.

The transresistance at code c is (46 + c) / 62 times that of the reset code 16, from -25.8% to +24.2%.
You find the code of a die with the two-point calibration: read `out` at zero and at 100 mA at the reset
code and give both readings to `python -m aracs.calibrate V0 V100`. It prints the code whose designed
ratio brings the gain nearest 2 V/A, or says that the die is out of range when no code comes within 2%.
It also prints the die's zero reading at that code (scaled by the designed ratio), which the converter
subtracts.

A code holds at the temperature at which you calibrate. The transresistance follows the res_xhigh_po body of
R_s and the ladder, which the kit's card puts at 1.178 times its 27 C value at -40 C and 0.784 times at 125 C,
and the gain of a calibrated code moves by about the same ratios. ngspice drops that coefficient, so no
simulated figure here shows it, and the gain_drift stretch row (2% from -40 to 125 C) is not met.

## Building and signing off

You need the tools of this machine on PATH: ngspice, Magic, Netgen, KLayout, Python 3.11 and `signoff`, the
project's sign-off command (read `signoff help`). Two commands do the work:

    make         # build every netlist and layout from source, then run signoff on each configuration
    make test    # the same, then the project's own tests with pytest

The first `make` creates a Python 3.11 venv in `.venv` with Hdl21, sky130-hdl21, gdstk, klayout, numpy, scipy,
matplotlib and pytest (`requirements.txt`). Hdl21 and sky130-hdl21 install and run in that venv on this machine.
CI runs `.ci/run`, which calls `make test` with an empty HOME and prints `signoff/pending`.

`signoff run signoff/csense.toml` judges the block, and `signoff run signoff/primitives.toml` the test cells of
the layout primitives. Each ends with one verdict line. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason,
and a release is not possible while that list holds a row.

`make rules` runs the project's guard ring and dummy rule check (`python -m aracs.rules`) on the primitive
test cells and the block, and `make test` runs it too. The user guide of the primitives and of the rule check
is in `doc/primitives/index.rst`.

## Where things are

| path | contents |
|---|---|
| `aracs/design.py` | device sizes as drawn |
| `aracs/schematic/` | Hdl21 generator of the schematic, written to `netlists/csense.spice`, and the test cells' schematics, written to `netlists/primitives/` |
| `aracs/layout/` | layout generators (tech module, MOS rows, switch array, pair, resistors, guard rings, block), the primitive test cells (`primitives.py`) and the picture script (`picture.py`) |
| `aracs/rules/` | guard ring and dummy rule check |
| `aracs/model/` | KCL model of the paper, the design's transfer function and its budgets |
| `aracs/model/measured.json` | measured budget terms, written by the runs that measure them |
| `aracs/sim.py` | the simulation runner of the characterisation and the studies (model header, ngspice run, figures) |
| `aracs/charz.py` | mismatch characterisation of the devices that the offset budget uses |
| `aracs/study/` | headroom, loop, replica and crossing studies of the schematic |
| `aracs/offtime.py` | off-time test of the wells on the extracted netlist (`benches/offtime.sp`) |
| `aracs/calibrate.py` | two-point calibration: the trim code from the reset-code readings |
| `aracs/datasheet.py` | datasheet tables from a sign-off run, written to `doc/datasheet.rst` |
| `aracs/measure.py` | measurements of the step and ramp benches, run by signoff after each run of the deck |
| `benches/` | ngspice testbenches: the static bench and the trim command bench that signoff runs at every corner and sample, the step and ramp benches that it runs at every corner, and the off-time bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, review table, characterisation results, the primitives' user guide in `doc/primitives/` |
| `tests/` | pytest, with `tests/cases/` for own inputs and `tests/faults/` for the planted faults |

## Testbenches

| bench | stimulus | figures |
|---|---|---|
| static | q low, sw loaded by 0 to 100 mA in 10 mA steps, reset code | v0_v, gain_vpa, gain_error_pct, zero_ma, p_typ_ma, offset_ma, supply_ua, pair_offset_mv, pair_offset_fs_mv |
| trim | static sweep at the reset code, calibration, static sweep at the chosen code, in two ngspice runs of the same sample | code, trimmed_error_pct, trimmed_gain_vpa, trimmed_zero_ma, reset_gain_vpa, reset_gain_error_pct, predicted_error_pct, in_range |
| step | q at 10 MHz with a 75 ns on-time, the inductor current flat in each on-time and moved by 90 mA in each off-time, on-times at 10, 100 and 10 mA | settle_rise_ns, settle_fall_ns, settle_ns, error_rise_ma, error_fall_ma, error_end_rise_ma, error_end_fall_ma, b_minus_sw_rise_mv, b_minus_sw_fall_mv |
| ramp | q at 10 MHz, the inductor current rising from 10 to 100 mA in each on-time and falling back in each off-time, third period measured | linearity_pct, ramp_gain_vpa, ramp_gain_error_pct |
| pair | `pair_test` fed from a 2 uA tail at its common source, gate at 0.4 V, drains at ground | mismatch_pct, offset_mv, current_ua, gm_us, vsg_v |
| switch_array | `switch_array_test` on, both drains 100 mV under vin | ratio, ratio_error_pct, sense_ua |
| ladder | `ladder_test` with 1.2 V from ntop to vss | tap_error_pct, worst_tap, ladder_ua |

The last three benches belong to `signoff/primitives.toml` and run at every corner and on 40 mismatch
samples. The static and trim benches run at every corner and on 40 mismatch samples, the step and ramp benches at
every corner and, within one run, at codes 0, 16 and 31. A switching figure is the worst of the three
codes, and each code's own figure is printed as `NAME_c0`, `NAME_c16` and `NAME_c31`.

The gain is the slope of the best-fit line of `out` against the inductor current from 10 to 100 mA. The
zero reading zero_ma is the zero-current reading v0_v divided by that slope, in mA, so it contains the
pedestal. The offset offset_ma is zero_ma minus the stated pedestal P_typ (p_typ_ma), a constant of the
bench that is the zero reading of the extracted block's nominal tt run. P_typ is never fitted to the
samples, and you must renew it whenever the design changes. The supply current is I(vdda) + I(ibias) +
I(vin) minus the inductor current at 100 mA. The bench fails its run when the zero-current reading is
under a quarter of the designed pedestal, because the loop is then open, and when the sweep stops early.
V(sp) - V(b) is printed at zero current (pair_offset_mv) and at 100 mA (pair_offset_fs_mv) as a
diagnostic, which no row judges. It holds the designed split of M1B between sp and A (a few mV, sp under B)
and the pair's own offset (design notes, Pedestal).

The trim bench (`benches/trim.py`, a command that signoff runs for each corner and sample) takes the
static bench's circuit and sweep. Its first ngspice run reads v0 and v100 at the reset code, and
`aracs.calibrate` picks the code from them. Its second run sweeps the reset code again and then the
chosen code, after setting the trim sources with `alter`. Both runs read the same netlist and header, so
they draw the same mismatch sample, and the bench fails its run unless the second run's reset readings
equal the first run's to every printed digit. trimmed_error_pct is the best-fit gain at the chosen code
against 2 V/A, and trimmed_zero_ma the chosen code's zero reading in mA of input current. A die out of
range is not a failed run: the bench prints the error at the best code, says that the die is out of
range, and the row judges the error.

The switching benches drive an ideal 1 uH inductor from `sw` with a set inductor voltage and hold `sw`
near ground with an ideal low-side switch while `q` is high. Before each code's transient, the deck reads
the static output at 10 and 100 mA with `q` low, and its static gain (v100 - v10) / 90 mA is the
reference of that code's figures. `out` is loaded with 200 fF, which belongs to the bench. The deck writes
its vectors, and `python -m aracs.measure` measures them:

- settle_ns is the worse of the two steps, from the 50% point of the falling `q` edge to the last time
  `out` is outside a band of 5% of the static gain times the current around the static reading. When
  `out` is still outside the band at the end of the on-time, the figure is the on-time's length, 75 ns,
  and the measurement says that it is a lower bound.
- error_*_ma is the reading error 10 ns after turn-on (error_end_*_ma 1 ns before turn-off), and
  b_minus_sw_*_mv is V(B) - V(sw) 10 ns after turn-on.
- linearity_pct is the largest deviation of `out` from its best-fit line against the inductor current
  from 10 ns after turn-on to 1 ns before turn-off, in percent of the static gain times 100 mA.
  ramp_gain_error_pct is the best-fit slope against the static gain.

Both measurements fail the run when the inductor current is more than 1 mA from its nominal value (60 ns
after turn-on in the step bench, at turn-on and turn-off in the ramp bench), when a step does not follow an
on-time at the other current, or when a vector is missing or garbled.

Every point of the static sweep is solved by Newton's method alone, from a set of node voltages near the loop's
on-time levels, with the KLU solver. No gmin or source stepping and no transient operating point is
allowed, so a point that does not converge voids the run. The design notes give the time of a run.

## Results

The sign-off run of 2026-12-24 17:02 UTC (`signoff run signoff/csense.toml` on the extracted layout) gave
these figures. The design notes hold the five corners and the 40 mismatch samples
of the same run, and `doc/datasheet.rst` the trim of every corner and sample.

| figure | value | limit |
|---|---|---|
| trimmed gain error, five corners | -0.10% (tt) to +0.79% (ss), codes 16 and 17 | within 2% |
| trimmed gain error, 40 samples | -0.73% to +0.76%, codes 15 to 17 | within 2% |
| untrimmed gain error | -0.10% at tt, -1.02% to +0.06% at the corners, -1.51% to +2.24% over 40 samples | within 15% |
| offset about P_typ = 12.52 mA, over 40 samples | mean +0.050 mA, 3 sigma 1.44 mA, so -1.39 to 1.49 mA | 2 mA at 3 sigma |
| zero reading at the five corners | 11.65 mA (sf) to 13.28 mA (fs) | none |
| V(sp) - V(b) at zero current, five corners | -4.94 to -3.01 mV, the split of M1B and the pair's own offset | none |
| supply current at 100 mA | 174.9 uA | 300 uA |
| settling, step bench, five corners, codes 0, 16 and 31 | 75 ns everywhere, a lower bound | 10 ns |
| linearity, ramp bench, worst of codes 0, 16 and 31 | 6.31% (fs) to 6.93% (ss) of full scale | 3% |
| ramp gain against the static gain, worst of the three codes | -32.9% (ff) to -47.5% (sf) | within 1% |
| area | 29877 um2 | 20000 um2 (stretch) |

`signoff run signoff/primitives.toml` of 2026-12-24 01:47 UTC ended in SIGNOFF PASS. Its figures are in the
pages of `doc/primitives/`.

| test cell | DRC | LVS | bench row, five corners |
|---|---|---|---|
| pair_test | no violation | 8 devices, 4 ports | current match within 4e-13% (limit 0.1%) |
| switch_array_test | no violation | 50 devices, 4 ports | ratio error within 1e-10% (limit 0.1%) |
| ladder_test | no violation | 9 devices, 10 ports | tap error +0.023% (limit 0.1%) |
| ring_ntap_test | no violation | 2 devices, 4 ports | none |
| ring_ptap_test | no violation | 2 devices, 4 ports | none |

The rule check passes on the five test cells and on `csense`. The seven planted faults are listed in the
design notes with the check that catches each.

Every row that is not met, and every part that is not built yet, stands in `signoff/pending` with its reason.
