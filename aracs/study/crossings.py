"""Static bench at the crossings."""

import argparse
import sys
import time
from pathlib import Path

from aracs import sim
from aracs.study import NETLIST, STATIC_BENCH, Case, StudyError

RUN_TIMEOUT = 600
FIGURES = ["v0_v", "gain_vpa", "gain_error_pct", "zero_ma", "offset_ma", "supply_ua"]
COMMAND = "python -m aracs.study.crossings"
TARGET_GAIN = 2.0
DOCUMENT = Path(__file__).resolve().parents[2] / "doc" / "crossings.rst"

CASES = [
    Case("ss_cold_1v2", "ss", 1.2, -40),
    Case("ss_cold", "ss", 1.14, -40),
    Case("sf_cold_1v2", "sf", 1.2, -40),
    Case("sf_cold", "sf", 1.14, -40),
]

SUPPLY_LINE = ".param vdd=1.2"
NEWTON_LINE = "optran 1 0 0 0 1u 0"


def deck(case, bench=None, netlist=NETLIST):
    """Return the static bench at a case: its supply, the model header and .temp, stepping allowed."""
    text = STATIC_BENCH.read_text() if bench is None else bench
    lines = text.splitlines()
    for needed in (SUPPLY_LINE, NEWTON_LINE):
        if lines.count(needed) != 1:
            raise StudyError(f"the static bench holds {lines.count(needed)} lines '{needed}', expected one")

    # Let ngspice step gmin and the sources, because the cold point lies far from the bench's tt node set
    body = []
    for line in lines[1:]:
        if line == SUPPLY_LINE:
            line = f".param vdd={case.vdd:g}"
        elif line == NEWTON_LINE:
            line = "* gmin and source stepping allowed at the crossing"
        body.append(line)
    header = sim.header(f"static at {case.name}: {case.label}", case.process, case.temperature)
    return "\n".join([lines[0]] + header[1:] + [f".include {netlist}"] + body) + "\n"


def run_case(case, out, netlist=NETLIST, timeout=RUN_TIMEOUT, program=None):
    """Run one case and return its printed figures."""
    text = deck(case, netlist=netlist)
    return sim.simulate(Path(out) / case.name, "static", text, FIGURES, timeout, program=program)


def table(results):
    """Return the results as an RST table, one row per case."""
    header = ["Case", "Process", "Temperature", "Supply", "v0", "v0 at 2 V/A", "zero_ma", "gain error",
              "supply current"]
    rows = []
    for case in CASES:
        if case.name not in results:
            raise StudyError(f"no result for {case.name}")
        values = results[case.name]
        rows.append([case.name, case.process, f"{case.temperature:g} C", f"{case.vdd:g} V",
                     f"{values['v0_v'] * 1e3:.2f} mV", f"{values['v0_v'] / TARGET_GAIN * 1e3:.2f} mA",
                     f"{values['zero_ma']:.2f} mA", f"{values['gain_error_pct']:+.2f} %",
                     f"{values['supply_ua']:.1f} uA"])
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def document(results, started, elapsed):
    return f"""Static bench at the crossings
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

The table was made by ``{COMMAND}`` on {started}, and the runs took
{elapsed:.0f} s. You run the same command from the repository root to repeat it.

{table(results)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Static bench at the crossings.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=sim.MAX_JOBS)
    parser.add_argument("--no-document", action="store_true")
    args = parser.parse_args(argv)
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    clock = time.monotonic()
    print(f"crossings: {len(CASES)} cases into {args.out}", flush=True)
    tasks = {case.name: (lambda case=case: run_case(case, args.out)) for case in CASES}
    try:
        results = sim.run_all(tasks, args.jobs, lambda text: print(f"crossings: {text}", flush=True))
    except sim.SimError as error:
        print(f"crossings: {error}", flush=True)
        return 1
    for case in CASES:
        values = results[case.name]
        print(f"crossings: {case.name}: v0 {values['v0_v'] * 1e3:.3f} mV, zero_ma {values['zero_ma']:.3f} mA, "
              f"gain error {values['gain_error_pct']:+.3f} %, supply {values['supply_ua']:.1f} uA", flush=True)
    if not args.no_document:
        DOCUMENT.write_text(document(results, started, time.monotonic() - clock))
        print(f"crossings: wrote {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
