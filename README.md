# Aracs

Aracs is an on-chip current sensor for the inductor of a boost-buck converter on SKY130. It reads the current of
a pfet_01v8 power switch MP1 through a sense unit MS at a ratio K of 1000, holds the sense unit's drain (node B)
at the switch's drain (node A, pin `sw`) with a matched pfet_01v8_lvt pair, and turns the scaled current into a
voltage on a res_xhigh_po sense resistor and ladder. At the reset code the transresistance is 2 V/A.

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
| out | output | sense voltage at the reset-code tap, high impedance |

The 5-bit trim input `trim[4:0]` comes with the tap selector and is not in this release of the block.

## Building and signing off

You need the tools of this machine on PATH: ngspice, Magic, Netgen, KLayout, Python 3.11 and `signoff`, the
project's sign-off command (read `signoff help`). Two commands do the work:

    make         # build every netlist and layout from source, then run signoff on each configuration
    make test    # the same, then the project's own tests with pytest

The first `make` creates a Python 3.11 venv in `.venv` with Hdl21, sky130-hdl21, gdstk, klayout, numpy, scipy,
matplotlib and pytest (`requirements.txt`). Hdl21 and sky130-hdl21 install and run in that venv on this machine.
CI runs `.ci/run`, which calls `make test` with an empty HOME and prints `signoff/pending`.

`signoff run signoff/csense.toml` judges the block and ends with one verdict line. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason,
and a release is not possible while that list holds a row.

## Where things are

| path | contents |
|---|---|
| `aracs/design.py` | device sizes as drawn |
| `aracs/schematic/` | Hdl21 generator of the schematic, written to `netlists/csense.spice` |
| `aracs/layout/` | layout generators (tech module, MOS rows, switch array, pair, resistors, guard rings, block) |
| `aracs/model/` | KCL model of the paper, the design's transfer function and its budgets |
| `aracs/model/measured.json` | measured budget terms, written by the runs that measure them |
| `aracs/sim.py` | the simulation runner of the characterisation and the studies (model header, ngspice run, figures) |
| `aracs/charz.py` | mismatch characterisation of the devices that the offset budget uses |
| `aracs/study/` | headroom, loop, replica and crossing studies of the schematic |
| `aracs/offtime.py` | off-time test of the wells on the extracted netlist (`benches/offtime.sp`) |
| `benches/` | ngspice testbenches: the static bench that signoff runs at every corner and sample, and the off-time bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, review table, characterisation results |
| `tests/` | pytest, with `tests/cases/` for own inputs |

## Testbenches

| bench | stimulus | figures |
|---|---|---|
| static | q low, sw loaded by 0 to 100 mA in 10 mA steps, reset code | v0_v, gain_vpa, gain_error_pct, zero_ma, p_typ_ma, offset_ma, supply_ua, pair_offset_mv, pair_offset_fs_mv |

The gain is the slope of the best-fit line of `out` against the inductor current from 10 to 100 mA. The
zero reading zero_ma is the zero-current reading v0_v divided by that slope, in mA, so it contains the
pedestal. The offset offset_ma is zero_ma minus the stated pedestal P_typ (p_typ_ma), a constant of the
bench that is the zero reading of the extracted block's nominal tt run. P_typ is never fitted to the
samples, and you must renew it whenever the design changes. The supply current is I(vdda) + I(ibias) +
I(vin) minus the inductor current at 100 mA. The bench fails its run when the zero-current reading is
under a quarter of the designed pedestal, because the loop is then open, and when the sweep stops early.
The pair's offset V(sp) - V(b) is printed at zero current (pair_offset_mv) and at 100 mA
(pair_offset_fs_mv) as a diagnostic, which no row judges.

Every point of the sweep is solved by Newton's method alone, from a set of node voltages near the loop's
on-time levels, with the KLU solver. No gmin or source stepping and no transient operating point is
allowed, so a point that does not converge voids the run. The design notes give the time of a run.

## Results

The sign-off run of 2026-12-23 15:02 UTC (`signoff run signoff/csense.toml` on the extracted layout,
SIGNOFF OPEN) gave these figures at tt. The design notes hold the five corners and the 40 mismatch
samples of the same run.

| figure | value | limit |
|---|---|---|
| untrimmed gain error | +0.04% (-2.20% to +2.76% over 40 samples) | within 15% |
| offset about P_typ = 12.50 mA, over 40 samples | mean -0.023 mA, 3 sigma 1.55 mA, so -1.58 to 1.53 mA | 2 mA at 3 sigma |
| zero reading at the five corners | 12.21 mA (sf) to 12.83 mA (fs) | none |
| pair offset V(sp) - V(b) at zero current, five corners | -0.10 to +0.21 mV | none (0.5 mV design target) |
| supply current at 100 mA | 176.1 uA | 300 uA |
| area | 23780 um2 | 20000 um2 (stretch) |

Every row that is not met, and every part that is not built yet, stands in `signoff/pending` with its reason.
