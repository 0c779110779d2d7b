"""Settling terms of the sensor schematic."""

import argparse
import math
import re
import sys
import time
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

import numpy as np

from aracs.model import InputError, measured
from aracs import sim
from aracs.sim import SimError
from aracs.study import (NETLIST, ROOT, SIGNOFF_CASES, SIZES, StudyError, check_instances, command_line,
                         device_vector, finite, header, instances, ngspice, run_all, simulate, static_lines)
from aracs.study import loop

CASE = next(case for case in SIGNOFF_CASES if case.name == "tt")
STEP_BENCH = ROOT / "benches" / "step.sp"
MAX_JOBS = 2
CURRENTS = (0.0, 0.01, 0.1)
STAGE_CURRENTS = (0.01, 0.1)
LEVEL_NODES = {"sw": "v(sw)", "sp": "v(xdut.sp)", "g1": "v(xdut.g1)", "b": "v(xdut.b)", "g6": "v(xdut.g6)"}
PROBES = {"sp": "iprobe_sp", "out": "iprobe_out"}

# AC sweep at two points a decade, so that both read-out frequencies fall on the grid
SWEEP = (2, 1e3, 1e9)
RESISTANCE_FREQUENCY = 1e3
CAPACITANCE_FREQUENCY = 10 ** 7.5

# Load on out in the step bench
LOAD_ELEMENT = "cload"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Terminals of every device on the nodes whose capacitance is summed
G1_DEVICES = {"m1a": "g", "m1b": "g", "mdb": "d", "mlb": "d"}
G6_DEVICES = {"m6": "g", "mn": "d", "mpl": "d"}
TAIL_DEVICES = ("mda", "mdb")
CHARGE_DEVICES = ("mpl",)
MILLER = "xcc"
MILLER_VECTOR = "@c.xdut.xcc.c1[capacitance]"
TERMINALS = {
    "g": ("cgg", "cgso", "cgdo", "cgbo"),
    "d": ("cdd", "cgdo", "capbd"),
}


def say(text):
    print(f"settling: {text}", flush=True)


def tag(current):
    return f"i{current * 1e3:.0f}"


def suffix(current):
    return f"{current * 1e3:.0f}ma"


# Load of the step bench
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise StudyError(f"step bench: {text!r} is not a number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


def bench_load(path=STEP_BENCH):
    """Return the step bench's load line on out and its capacitance in F."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"step bench {path} is missing")
    found = [line for line in path.read_text().splitlines()
             if line.split() and line.split()[0].lower() == LOAD_ELEMENT]
    if not found:
        raise StudyError(f"step bench: no {LOAD_ELEMENT} line")
    if len(found) > 1:
        raise StudyError(f"step bench: {LOAD_ELEMENT} appears twice")
    words = found[0].split()
    if len(words) != 4:
        raise StudyError(f"step bench: expected name, two nodes and a value in {found[0]!r}")
    if sorted(words[1:3]) != ["0", "out"]:
        raise StudyError(f"step bench: {LOAD_ELEMENT} sits on {words[1]} and {words[2]}, expected out and 0")
    return found[0], spice_number(words[3])


def load_entry(run, path=STEP_BENCH):
    _, value = bench_load(path)
    return {"value": value, "unit": "F", "run": run,
            "basis": f"load on out in the step bench, element {LOAD_ELEMENT}"}


# Netlist with wiring and probes
def nets_of(text, device, terminal):
    """Return the nets of one terminal over every finger of a device."""
    position = "dgsb".index(terminal) + 1
    return {line.split()[position] for line in text.splitlines()
            if line.split() and line.split()[0] in instances(device, SIZES[device])}


def check_node(text, node, devices, extra=()):
    """Fail unless exactly the listed device terminals and extra instances sit on the node."""
    for device, terminal in devices.items():
        if nets_of(text, device, terminal) != {node}:
            raise StudyError(f"netlist: {device} does not have its {terminal} on {node}")
    listed = {name for device in devices for name in instances(device, SIZES[device])} | set(extra)
    body = [line.split() for line in text.splitlines() if line.startswith("x")]
    others = sorted(cells[0] for cells in body
                    if cells[0] not in listed and node in loop.element_nets(cells))
    if others:
        raise StudyError(f"netlist: {', '.join(others)} on {node}, which the sum does not count")


def probed(text):
    """Return the netlist with the layout's wiring and an AC current probe on sp and out."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.upper().startswith(".ENDS")]
    if len(ends) != 1:
        raise StudyError("netlist: expected one .ENDS")
    added = [f"cwire_{node} {node} vss {value:g}" for node, value in loop.WIRING.items()]
    added += [f"{probe} vss {node} dc 0 ac 0" for node, probe in PROBES.items()]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


# Deck
def sum_lines(name, parts):
    """Return let lines that sum device parameters, given as (device, terminal parameters) pairs."""
    lines = [f"let {name} = 0"]
    for device, parameters in parts:
        size = SIZES[device]
        for instance in instances(device, size):
            terms = " + ".join(device_vector(instance, size, parameter) for parameter in parameters)
            lines.append(f"let {name} = {name} + {terms}")
    return lines


def current_lines(name, devices):
    """Return let lines that sum the drain current of every finger of the devices."""
    lines = [f"let {name} = 0"]
    for device in devices:
        size = SIZES[device]
        lines += [f"let {name} = {name} + abs({device_vector(instance, size, 'id')})"
                  for instance in instances(device, size)]
    return lines


def op_names(current):
    prefix = tag(current)
    names = [f"{prefix}_{node}" for node in LEVEL_NODES]
    if current in STAGE_CURRENTS:
        names += [f"{prefix}_{name}" for name in ("c_g1", "c_g1sp", "c_g6", "c_miller", "i_tail", "i_charge")]
    return names


def deck(netlist, bench_lines):
    """Return the deck: operating points at every current, AC probes at the stage currents."""
    lines = header("settling study", CASE)
    lines += [
        f".param vdd={CASE.vdd:g}",
        ".param ib=10u",
        f".include {netlist}",
        sim.DUT_LINE,
        *sim.trim_sources(sim.RESET_CODE, f"{CASE.vdd:g}"),
        f"vvin vin 0 {CASE.vdd:g}",
        f"vvdda vdda 0 {CASE.vdd:g}",
        f"vbias vbias 0 {CASE.vdd:g}",
        "iibias vbias ibias {ib}",
        "vq q 0 0",
        "il sw 0 0",
    ] + bench_lines + static_lines(STEP_BENCH)
    lines.append(".control")
    printed = []
    points, start, stop = SWEEP
    for current in CURRENTS:
        prefix = tag(current)
        lines += [f"alter il dc={current:g}", "op"]
        lines += [f"let {prefix}_{node} = {vector}" for node, vector in LEVEL_NODES.items()]
        if current in STAGE_CURRENTS:
            lines += sum_lines(f"{prefix}_c_g1", [(device, TERMINALS[terminal])
                                                 for device, terminal in G1_DEVICES.items()])
            lines += sum_lines(f"{prefix}_c_g1sp", [("m1b", ("cgso",))])
            lines += sum_lines(f"{prefix}_c_cgs", [("m1b", ("cgs",))])
            lines.append(f"let {prefix}_c_g1sp = {prefix}_c_g1sp - {prefix}_c_cgs")
            lines += sum_lines(f"{prefix}_c_g6", [(device, TERMINALS[terminal])
                                                 for device, terminal in G6_DEVICES.items()])
            lines.append(f"let {prefix}_c_miller = {MILLER_VECTOR}")
            lines += current_lines(f"{prefix}_i_tail", TAIL_DEVICES)
            lines += current_lines(f"{prefix}_i_charge", CHARGE_DEVICES)
        lines += [f"print {name}" for name in op_names(current)]
        printed += op_names(current)
        if current in STAGE_CURRENTS:
            for node, probe in PROBES.items():
                lines += [f"alter @i.xdut.{probe}[acmag] = 1",
                          f"ac dec {points} {start:g} {stop:g}",
                          f"wrdata {node}_{prefix}.txt {'v(out)' if node == 'out' else f'v(xdut.{node})'}",
                          f"alter @i.xdut.{probe}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed


# AC probes
def admittance_at(frequency, impedance, wanted):
    """Return the admittance at a frequency of the sweep, failing when the sweep misses it."""
    index = int(np.argmin(np.abs(np.log(frequency / wanted))))
    if abs(frequency[index] / wanted - 1) > 1e-6:
        raise StudyError(f"AC data: no point at {wanted:g} Hz")
    if impedance[index] == 0:
        raise StudyError(f"AC data: zero impedance at {wanted:g} Hz")
    return 1 / impedance[index]


def probe_terms(path):
    """Return (R, C) of a node in the parallel form, R at 1 kHz and C at 31.6 MHz."""
    if not path.is_file():
        raise StudyError(f"ngspice wrote no {path}")
    try:
        frequency, impedance = loop.parse_ac(path.read_text())
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
    low = admittance_at(frequency, impedance, RESISTANCE_FREQUENCY)
    high = admittance_at(frequency, impedance, CAPACITANCE_FREQUENCY)
    if low.real <= 0 or high.imag <= 0:
        raise StudyError(f"{path}: the node is not a resistance with a capacitance "
                         f"(Y = {low:.4g} at 1 kHz, {high:.4g} at 31.6 MHz)")
    return 1 / low.real, high.imag / (2 * math.pi * CAPACITANCE_FREQUENCY)


# Runs
def run_points(out, program, netlist):
    folder = Path(out) / "points"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    copy = folder / "csense_settling.spice"
    copy.write_text(probed(text))
    for current in STAGE_CURRENTS:
        for node in PROBES:
            data = folder / f"{node}_{tag(current)}.txt"
            if data.exists():
                data.unlink()
    line, _ = bench_load()
    source, printed = deck(copy.name, [line])
    values = simulate(folder, "settling", source, printed, program)
    found = {}
    for current in CURRENTS:
        for name in op_names(current):
            found[name] = finite(name, values[name])
        if not 0.5 * CASE.vdd < found[f"{tag(current)}_sw"] <= CASE.vdd:
            raise StudyError(f"at {current * 1e3:g} mA: V(sw) = {found[f'{tag(current)}_sw']:g} V, "
                             f"the switch does not carry the load")
        if current in STAGE_CURRENTS:
            for node in PROBES:
                resistance, capacitance = probe_terms(folder / f"{node}_{tag(current)}.txt")
                found[f"{tag(current)}_r_{node}"] = resistance
                found[f"{tag(current)}_c_{node}"] = capacitance
    return found


def run_driver(out, program, netlist):
    """Return the g1 driver loop at the stage currents, broken as the loop study breaks it."""
    return loop.run_corner(CASE, "driver_loaded", out, program, netlist)


def study(out, jobs=MAX_JOBS, netlist=NETLIST):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} is missing")
    text = netlist.read_text()
    devices = set(G1_DEVICES) | set(G6_DEVICES) | set(TAIL_DEVICES) | set(CHARGE_DEVICES)
    check_instances(text, [name for device in sorted(devices) for name in instances(device, SIZES[device])]
                    + [MILLER])
    check_node(text, "g1", G1_DEVICES)
    check_node(text, "g6", G6_DEVICES, (MILLER,))
    for device in TAIL_DEVICES:
        if nets_of(text, device, "s") != {"tail"}:
            raise StudyError(f"netlist: {device} does not have its source on tail")
    bench_load()
    if not 1 <= jobs <= MAX_JOBS:
        raise StudyError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    program = ngspice()
    tasks = {"points": partial(run_points, out, program, netlist),
             "driver": partial(run_driver, out, program, netlist)}
    return run_all(tasks, jobs, say)


# Terms of the data file
def section_terms(results, run):
    """Return the terms of section settling in SI units with their basis."""
    points, driver = results["points"], results["driver"]
    terms = {"load_capacitance": load_entry(run)}

    def add(name, value, unit, basis):
        terms[name] = {"value": float(value), "unit": unit, "run": run, "basis": basis}

    for current in CURRENTS:
        prefix, end = tag(current), suffix(current)
        for node in LEVEL_NODES:
            add(f"{node}_level_{end}", points[f"{prefix}_{node}"], "V",
                f"operating point at {current * 1e3:g} mA, q low, nodeset of the step bench")
    wiring = "plus the extracted layout's wiring"
    for current in STAGE_CURRENTS:
        prefix, end, at = tag(current), suffix(current), f"at {current * 1e3:g} mA"
        add(f"pedestal_resistance_{end}", points[f"{prefix}_r_sp"], "ohm",
            f"1 / Re(Y) of an AC current probe on sp at 1 kHz {at}, the g1 driver holding M1B's current")
        add(f"sp_capacitance_{end}", points[f"{prefix}_c_sp"], "F",
            f"Im(Y) / omega of an AC current probe on sp at 31.6 MHz {at}, {wiring} on every net")
        add(f"g1_capacitance_{end}", points[f"{prefix}_c_g1"] + loop.WIRING["g1"], "F",
            f"gate capacitance of M1A and M1B with overlaps, drain capacitance of mdb and mlb {at}, "
            f"{wiring} ({loop.WIRING['g1'] * 1e15:.0f} fF)")
        add(f"g1_sp_capacitance_{end}", points[f"{prefix}_c_g1sp"], "F",
            f"M1B's gate-source capacitance, -cgs plus cgso over its fingers {at}")
        add(f"driver_tail_current_{end}", points[f"{prefix}_i_tail"], "A",
            f"drain current of mda and mdb {at}")
        add(f"driver_crossover_{end}", driver[current]["crossover_hz"], "Hz",
            f"unity-gain frequency of the g1 driver loop broken at M1B's gates with their load kept {at}, "
            f"as the loop study breaks it")
        add(f"g6_capacitance_{end}", points[f"{prefix}_c_g6"] + points[f"{prefix}_c_miller"] + loop.WIRING["g6"],
            "F", f"M6's gate, the drains of MN and MPL, C_c ({points[f'{prefix}_c_miller'] * 1e15:.0f} fF) {at}, "
                 f"{wiring} ({loop.WIRING['g6'] * 1e15:.0f} fF)")
        add(f"g6_charge_current_{end}", points[f"{prefix}_i_charge"], "A", f"drain current of MPL {at}")
        add(f"tap_resistance_{end}", points[f"{prefix}_r_out"], "ohm",
            f"1 / Re(Y) of an AC current probe on out at 1 kHz {at}, through the tree at the reset code")
    return terms


def report(terms):
    for name, entry in terms.items():
        unit = entry["unit"]
        scale, shown = {"F": (1e-15, "fF"), "A": (1e-6, "uA"), "Hz": (1e6, "MHz"), "V": (1.0, "V"),
                        "ohm": (1.0, "ohm")}[unit]
        say(f"{name} = {entry['value'] / scale:.5g} {shown}")


def renew_load(command, started, path, bench=STEP_BENCH):
    """Renew the load term from the step bench and drop the terms that the model no longer reads."""
    entry = load_entry(f"{command}, {measured.stamp(started)}", bench)
    dropped = measured.revise_terms("settling", {"load_capacitance": entry}, measured.SETTLING_UNITS, path)
    measured.settling_terms(measured.read(path))
    return entry, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.study.settling",
                                     description="Settling terms of the schematic at tt for the settling model.")
    parser.add_argument("--out", default="build/study/settling", help="run folders (default build/study/settling)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, 1 to {MAX_JOBS}")
    parser.add_argument("--data", default=str(measured.DATA), help="terms written here (section settling)")
    parser.add_argument("--load", action="store_true",
                        help="renew only the load term from the step bench, without a run")
    args = parser.parse_args(argv)

    command = command_line("aracs.study.settling", sys.argv[1:] if argv is None else argv)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()

    # Load term alone
    if args.load:
        say(f"load on out from {STEP_BENCH}")
        try:
            entry, dropped = renew_load(command, started, args.data, STEP_BENCH)
        except (SimError, InputError) as error:
            print(f"settling: error: {error}", file=sys.stderr)
            return 1
        say(f"load_capacitance = {entry['value'] * 1e15:.5g} fF")
        if dropped:
            say(f"dropped {', '.join(dropped)}, which the model no longer reads")
        say(f"renewed the load term of section settling of {args.data}")
        return 0

    say(f"operating points at {', '.join(f'{value * 1e3:g}' for value in CURRENTS)} mA and the g1 driver loop "
        f"at {CASE.label} into {args.out}")
    try:
        results = study(args.out, args.jobs)
        terms = section_terms(results, f"{command}, {measured.stamp(started)}")
    except SimError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1

    report(terms)
    try:
        measured.write_section("settling", {"terms": terms}, command, started, args.data)
        measured.settling_terms(measured.read(args.data))
    except InputError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1
    say(f"wrote section settling of {args.data} after {time.monotonic() - clock:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
