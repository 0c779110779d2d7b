"""Output time constant of the tap tree."""

import argparse
import re
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

from aracs import design, sim
from aracs.model import InputError, budgets, measured
from aracs.sim import SimError
from aracs.study import (BIAS, NETLIST, SIGNOFF_CASES, StudyError, command_line, header, ngspice, run_all,
                         simulate, table)

CASES = SIGNOFF_CASES
MAX_JOBS = 2
CURRENTS = (0.01, 0.1)
CODES = tuple(range(2 ** design.TRIM_BITS))
LOAD = budgets.LOAD_CAPACITANCE
TEST_CURRENT = 1e-6
FREQUENCIES = (1e6, 3e6)

# Pedestal at tt, which the static bench of the extracted block reads as P_typ = 12.52 mA
PEDESTAL = 12.5e-6

# R_tree below minus this many ohms means that out sits on another tap than the copy's
TREE_TOLERANCE = 1.0

TRIM_PINS = [f"trim[{bit}]" for bit in reversed(range(design.TRIM_BITS))]
TRIM_NETS = [f"trim{bit}" for bit in reversed(range(design.TRIM_BITS))]
PART_PORTS = ["ntop", "out", "vdda", "vss"] + TRIM_PINS
SHARED_NETS = {"ntop", "vdda", "vss"}

# Instance groups of the passive part
GROUPS = {
    "rs": re.compile(r"xrs"),
    "rl": re.compile(r"xrl\d+"),
    "mt": re.compile(r"xmt\d+_\d+[ab]"),
    "mip": re.compile(r"xmip\d+"),
    "min": re.compile(r"xmin\d+"),
}
COPY_GROUPS = ("rs", "rl")

SIZING_CASE = next(case for case in CASES if case.name == "tt")
SIZING_CURRENT = 0.1
SIZING_CODES = (0, 16, 31)
ATTEMPTS = {
    "a": {"w": (4.0,) * design.TRIM_BITS, "l": 0.35},
    "b": {"w": (2.0,) * design.TRIM_BITS, "l": 0.15},
    "c": {},
}


def say(text):
    print(f"tree: {text}", flush=True)


def point_name(current):
    return f"{current * 1e3:.0f}ma"


def sense_current(current):
    return current / design.SENSE_RATIO + PEDESTAL


def copy_taps():
    return [design.tap_net(joint) for joint in range(design.LADDER["base"], design.LADDER["units"])]


def copy_node(code):
    return f"copy_{design.tap_net(design.tap_of(code))}"


# Instances of the passive part
def expected_names():
    bits = range(design.TRIM_BITS)
    return {
        "rs": {"xrs"},
        "rl": {f"xrl{index}" for index in range(design.LADDER["units"])},
        "mt": {f"x{switch[0]}" for switch in design.tree_switches()},
        "mip": {f"xmip{bit}" for bit in bits},
        "min": {f"xmin{bit}" for bit in bits},
    }


def instance_nets(words):
    """Return the nets of an instance line, the words before its model name."""
    model = max(index for index, word in enumerate(words) if "=" not in word)
    return words[1:model]


def group_of(name):
    return next((group for group, pattern in GROUPS.items() if pattern.fullmatch(name)), None)


def select(text):
    """Return the netlist's instance lines of the passive part by group, checked against the design."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    instances = [line.strip() for line in lines if line.lower().startswith("x")]
    groups = {group: [] for group in GROUPS}
    others = []
    for line in instances:
        group = group_of(line.split()[0].lower())
        if group is None:
            others.append(line)
        else:
            groups[group].append(line)

    # Check every group against the design's names
    for group, names in expected_names().items():
        if not groups[group]:
            raise StudyError(f"netlist has no x{group} instances")
        found = [line.split()[0].lower() for line in groups[group]]
        if len(set(found)) != len(found):
            raise StudyError(f"netlist repeats an x{group} instance")
        missing = sorted(names - set(found))
        if missing:
            raise StudyError(f"netlist lacks {', '.join(missing)}")
        extra = sorted(set(found) - names)
        if extra:
            raise StudyError(f"netlist holds {', '.join(extra)}, which design.py does not draw")

    # Fail when the rest of the block reaches into the part
    nets = {net for members in groups.values() for line in members for net in instance_nets(line.split())}
    absent = [port for port in PART_PORTS if port not in nets]
    if absent:
        raise StudyError(f"no instance of the part reaches {', '.join(absent)}")
    inner = nets - SHARED_NETS
    for line in others:
        words = line.split()
        touched = sorted(set(instance_nets(words)) & inner)
        if touched:
            raise StudyError(f"{words[0]} sits on {', '.join(touched)}, which the part does not count")
    return groups


# Deck
def printed(codes):
    return [f"{kind}_{code}" for code in codes for kind in ("tau", "source", "tap")]


def deck(groups, case, current, codes=CODES):
    """Return the deck of one corner and current, and the names that it prints."""
    part = [line for group in GROUPS for line in groups[group]]
    copy = [line for group in COPY_GROUPS for line in groups[group]]
    taps = copy_taps()
    sense = sense_current(current)
    high = f"{case.vdd:g}"
    step = f"{TEST_CURRENT:g}"
    low, top = FREQUENCIES

    lines = header("tap tree study", case)
    lines += [f".subckt tree_part {' '.join(PART_PORTS)}", *part, ".ends",
              f".subckt ladder_copy ntop vss {' '.join(taps)}", *copy, ".ends"]
    lines += [
        f"xpart ntop out vdda 0 {' '.join(TRIM_NETS)} tree_part",
        f"xcopy copy_ntop 0 {' '.join(f'copy_{tap}' for tap in taps)} ladder_copy",
        f"isense 0 ntop dc {sense:.6g} ac 1",
        f"icopy 0 copy_ntop dc {sense:.6g} ac 1",
        f"vvdda vdda 0 {high}",
        f"cload out 0 {LOAD:g}",
        "itest 0 out dc 0",
        *[f"itest{code} 0 {copy_node(code)} dc 0" for code in codes],
        *sim.trim_sources(codes[0], high),
        ".control",
    ]

    # Sweep three points, because ngspice makes a single point of "ac lin 2"
    for code in codes:
        node = copy_node(code)
        lines += sim.trim_alters(code, high)
        lines += [
            f"ac lin 3 {low:g} {top:g}",
            f"let ratio = v(out) / v({node})",
            "let phase = cph(ratio)",
            f"let tau_{code} = -(phase[2] - phase[0]) / (2 * pi * (real(frequency[2]) - real(frequency[0])))",
            f"print tau_{code}",
            f"dc itest 0 {step} {step}",
            f"let source_{code} = (v(out)[1] - v(out)[0]) / {step}",
            f"print source_{code}",
            f"dc itest{code} 0 {step} {step}",
            f"let tap_{code} = (v({node})[1] - v({node})[0]) / {step}",
            f"print tap_{code}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed(codes)


# Figures
@dataclass(frozen=True)
class Output:
    tau: float
    source: float
    tap: float

    @property
    def tree(self):
        return self.source - self.tap

    @property
    def capacitance(self):
        return self.tau / self.source


def output_of(code, tau, source, tap):
    """Return the figures of one code, failing on a value that no tree can give."""
    for name, value in (("tau_out", tau), ("R_source", source), ("R_tap", tap)):
        if not value > 0:
            raise StudyError(f"code {code}: {name} = {value:g}, expected a positive value")
    output = Output(tau, source, tap)
    if output.tree < -TREE_TOLERANCE:
        raise StudyError(f"code {code}: R_tree = {output.tree:.3g} ohm, below -{TREE_TOLERANCE:g} ohm, "
                         f"so out is not joined to the tap that the copy reads")
    return output


def outputs_of(values, codes):
    return {code: output_of(code, values[f"tau_{code}"], values[f"source_{code}"], values[f"tap_{code}"])
            for code in codes}


def worst(outputs):
    """Return (code, output) of the largest tau_out, the lowest code on a tie."""
    try:
        code, _ = budgets.worst_output({code: output.tau for code, output in outputs.items()})
    except InputError as error:
        raise StudyError(f"worst code: {error}") from None
    return code, outputs[code]


# Runs
def run_point(case, current, out, program, groups, codes=CODES):
    folder = Path(out) / f"{case.name}_{point_name(current)}"
    text, names = deck(groups, case, current, codes)
    values = simulate(folder, "tree", text, names, program)
    try:
        return outputs_of(values, codes)
    except StudyError as error:
        raise StudyError(f"{folder}/tree.sp: {error}") from None


def label(case, current):
    return f"{case.name}, {current * 1e3:g} mA"


def study(out, jobs=MAX_JOBS, netlist=NETLIST):
    """Return {(corner, current): {code: Output}} of every sign-off corner."""
    if not 1 <= jobs <= MAX_JOBS:
        raise StudyError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} is missing")
    groups = select(netlist.read_text())
    program = ngspice()
    tasks = {label(case, current): partial(run_point, case, current, out, program, groups)
             for case in CASES for current in CURRENTS}
    found = run_all(tasks, jobs, say)
    return {(case.name, current): found[label(case, current)] for case in CASES for current in CURRENTS}


# Sizing attempts
def netlist_with(sizes):
    """Return the schematic's text with the tree's sizes changed, design.TREE left as drawn."""
    # Import the generator here, because Hdl21 takes seconds to load and only this path needs it
    from aracs.schematic import csense

    drawn = design.TREE
    design.TREE = dict(drawn, **sizes)
    try:
        return csense.netlist()
    finally:
        design.TREE = drawn


def attempt_title(name):
    sizes = dict(design.TREE, **ATTEMPTS[name])
    widths = sorted(set(sizes["w"]))
    width = f"{widths[0]:g}" if len(widths) == 1 else ", ".join(f"{value:g}" for value in sizes["w"])
    return f"({name}) W {width} um, L {sizes['l']:g} um{' (drawn)' if not ATTEMPTS[name] else ''}"


def sizing(out, jobs=MAX_JOBS):
    """Return {attempt: {code: Output}} at tt and 100 mA."""
    if not 1 <= jobs <= MAX_JOBS:
        raise StudyError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    program = ngspice()
    tasks = {}
    for name, sizes in ATTEMPTS.items():
        say(f"netlist of attempt {attempt_title(name)}")
        groups = select(netlist_with(sizes))
        tasks[name] = partial(run_point, SIZING_CASE, SIZING_CURRENT, Path(out) / f"sizing_{name}", program, groups,
                              SIZING_CODES)
    return run_all(tasks, jobs, say)


# Tables
def output_cells(output):
    return [f"{output.tau * 1e9:.3f}", f"{output.source:.0f}", f"{output.tap:.0f}", f"{output.tree:.0f}",
            f"{output.capacitance * 1e15:.1f}"]


FIGURE_HEADER = ["tau_out (ns)", "R_source (ohm)", "R_tap (ohm)", "R_tree (ohm)", "C_eff (fF)"]


def corner_table(results):
    body = []
    for case in CASES:
        for current in CURRENTS:
            code, output = worst(results[case.name, current])
            body.append([case.name, f"{current * 1e3:g}", str(code)] + output_cells(output))
    return table(["corner", "i_L (mA)", "worst code"] + FIGURE_HEADER, body)


def code_table(results, corner="tt"):
    body = [[str(code)] + [f"{results[corner, current][code].tau * 1e9:.3f}" for current in CURRENTS]
            for code in CODES]
    return table(["code"] + [f"tau_out at {current * 1e3:g} mA (ns)" for current in CURRENTS], body)


def sizing_table(results):
    body = [[attempt_title(name), str(code)] + output_cells(outputs[code])
            for name, outputs in results.items() for code in SIZING_CODES]
    return table(["attempt", "code"] + FIGURE_HEADER, body)


# Section of the data file
def section(results, run):
    """Return section tree: the worst code of every corner and current, and every code at tt."""

    def entry(value, unit, basis):
        return {"value": float(value), "unit": unit, "run": run, "basis": basis}

    method = (f"passive part of the schematic (ladder, sense resistor, pass gates, select inverters), "
              f"{LOAD * 1e15:g} fF on out")
    corners = {}
    for case in CASES:
        points = {}
        for current in CURRENTS:
            code, output = worst(results[case.name, current])
            where = (f"{case.label}, {current * 1e3:g} mA, {sense_current(current) * 1e6:g} uA into ntop "
                     f"(i_L / {design.SENSE_RATIO} and the {PEDESTAL * 1e6:g} uA pedestal), code {code}")
            points[point_name(current)] = {
                "worst_code": entry(code, "1", f"code of the largest tau_out over codes 0 to 31, {case.label}, "
                                               f"{current * 1e3:g} mA, the lowest code on a tie"),
                "tau_out": entry(output.tau, "s", f"group delay of v(out) / v(tap of a bare ladder copy) from "
                                                  f"1 to 3 MHz, {where}, {method}"),
                "r_source": entry(output.source, "ohm", f"dV(out) / {TEST_CURRENT * 1e6:g} uA into out, {where}"),
                "r_tap": entry(output.tap, "ohm", f"dV(tap) / {TEST_CURRENT * 1e6:g} uA into the bare copy's tap, "
                                                  f"{where}"),
                "r_tree": entry(output.tree, "ohm", f"R_source - R_tap, {where}"),
                "c_eff": entry(output.capacitance, "F", f"tau_out / R_source, {where}"),
            }
        corners[case.name] = points
    codes = {}
    for current in CURRENTS:
        outputs = results["tt", current]
        codes[point_name(current)] = {
            str(code): entry(outputs[code].tau, "s", f"tau_out at tt, {current * 1e3:g} mA, code {code}, {method}")
            for code in CODES}
    load = entry(LOAD, "F", "cload on out in the tree deck, the load of the step and ramp benches")
    return {"load_capacitance": load, "corners": corners, "codes": codes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.study.tree",
                                     description="Output time constant of the tap tree at every code and corner.")
    parser.add_argument("--out", default="build/study/tree", help="run folders (default build/study/tree)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, 1 to {MAX_JOBS}")
    parser.add_argument("--data", default=str(measured.DATA), help="figures written here (section tree)")
    parser.add_argument("--sizing", action="store_true",
                        help="run the three sizing attempts at tt, 100 mA, codes 0, 16 and 31, and write nothing")
    args = parser.parse_args(argv)

    command = command_line("aracs.study.tree", sys.argv[1:] if argv is None else argv)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()

    # Sizing attempts
    if args.sizing:
        say(f"three sizing attempts at {SIZING_CASE.label}, {SIZING_CURRENT * 1e3:g} mA, codes "
            f"{', '.join(str(code) for code in SIZING_CODES)} into {args.out}")
        try:
            results = sizing(args.out, args.jobs)
        except SimError as error:
            print(f"tree: error: {error}", file=sys.stderr)
            return 1
        print(sizing_table(results))
        say(f"{command}, {measured.stamp(started)}, {time.monotonic() - clock:.1f} s")
        return 0

    # Every corner, current and code
    say(f"{len(CASES)} corners at {' and '.join(f'{value * 1e3:g}' for value in CURRENTS)} mA, codes 0 to "
        f"{CODES[-1]}, into {args.out}")
    try:
        results = study(args.out, args.jobs)
        content = section(results, f"{command}, {measured.stamp(started)}")
    except SimError as error:
        print(f"tree: error: {error}", file=sys.stderr)
        return 1
    print(corner_table(results))
    print(code_table(results))
    try:
        measured.write_section("tree", content, command, started, args.data)
        measured.tree_corners(measured.read(args.data))
    except InputError as error:
        print(f"tree: error: {error}", file=sys.stderr)
        return 1
    for current in CURRENTS:
        code, output = worst(results["tt", current])
        say(f"tt, {current * 1e3:g} mA: worst code {code}, tau_out {output.tau * 1e9:.3f} ns against "
            f"{budgets.OUTPUT_TAU_LIMIT * 1e9:g} ns")
    say(f"wrote section tree of {args.data} after {time.monotonic() - clock:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
