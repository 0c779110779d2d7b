"""Loop gains of the B loop and the g1 driver on the sensor schematic."""

import argparse
import math
import sys
import textwrap
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

import numpy as np

from aracs import design
from aracs.model import InputError, budgets, measured
from aracs.sim import SimError
from aracs.study import (MAX_JOBS, NETLIST, SIGNOFF_CASES, SIZES, StudyError, bench, check_instances,
                         command_line, device_vector, finite, header, instances, ngspice, run_all, simulate,
                         table)

CURRENTS = (0.01, 0.1)
CASES = SIGNOFF_CASES
VARIANTS = ("open", "loaded", "driver_open", "driver_loaded")
PHASE_MARGIN_FLOOR = budgets.PHASE_MARGIN_FLOOR

# Wiring capacitance of the extracted layout, every capacitor on the net summed and lumped to vss
WIRING = {"b": 442e-15, "c": 271e-15, "g1": 431e-15, "sp": 406e-15, "g6": 87e-15, "x": 266e-15,
          "vcc": 52e-15, "oa": 32e-15, "tail": 18e-15}

BREAK_INDUCTANCE = 1e6
BREAK_CAPACITANCE = 1.0
GATE = "g6m"
SOURCE = "gac"
COPIES = {"b": "b_copy", "ntop": "ntop_copy"}
SWEEP = (20, 100.0, 10e9)
GAIN_DEVICES = ("m1a", "m6", "mn")

# g1 driver loop, broken at M1B's gates
DRIVER_GATE = "g1m"
DRIVER_SOURCE = "g1ac"
DRIVER_COPIES = {"x": "x_copy", "sp": "sp_copy", "sw": "sw_copy"}
DRIVER_NETS = ("g1", "x", "vcc", "oa", "tail")


@dataclass(frozen=True)
class Cut:
    label: str
    device: str
    size: dict
    pins: tuple
    gate: str
    source: str
    copies: dict
    sweep: tuple
    kept: tuple = None
    sources: tuple = None

    @property
    def allowed_sources(self):
        """Source nets that the loop's fingers may have: the pins' own, or those listed."""
        return self.sources if self.sources is not None else (self.pins[2],)

    @property
    def fingers(self):
        return instances(self.device, self.size)


B_LOOP = Cut("M6", "m6", SIZES["m6"], ("ntop", "g6", "b"), GATE, SOURCE, COPIES, SWEEP)

# M1A stays on g1 because the B loop does not return to g1
# M1B's fingers take their source from sp or, the last of them, from A
DRIVER_LOOP = Cut("M1B", "m1b", SIZES["m1b"], ("x", "g1", "sp"), DRIVER_GATE, DRIVER_SOURCE, DRIVER_COPIES,
                  SWEEP, tuple(instances("m1a", SIZES["m1a"]) + instances("mdb", design.DRIVER_INPUT)
                                      + instances("mlb", design.DRIVER_LOAD)), ("sp", "sw"))


def say(text):
    print(f"loop: {text}", flush=True)


def tag(current):
    return f"i{current * 1e3:.0f}"


def key(case_name, variant):
    return f"{case_name}_{variant}"


# Netlists with a loop broken
def break_loop(text, loaded):
    """Return the netlist with M6's gate on its own net, driven through the break."""
    return cut_loop(text, B_LOOP, loaded)


def break_driver(text, loaded):
    """Return the netlist with M1B's gates on their own net, driven through the break."""
    return cut_loop(text, DRIVER_LOOP, loaded)


def variant_loop(variant):
    if variant not in VARIANTS:
        raise StudyError(f"variant {variant!r} is not one of {', '.join(VARIANTS)}")
    return DRIVER_LOOP if variant.startswith("driver_") else B_LOOP


def element_nets(cells):
    """Return the nets of an instance line: the words before the model and its parameters."""
    words = [cell for cell in cells[1:] if "=" not in cell]
    return words[:-1]


def cut_loop(text, loop, loaded):
    """Return the netlist with the loop's gates moved onto the break.

    With loaded set, a copy of each finger hangs on the driver side with its
    source and drain held by unity-gain sources at the nets of the finger, so
    the driver sees the gate load that the break takes away while no current
    of the copy enters the block.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.upper().split()[:2] == [".SUBCKT", "CSENSE"]]
    if len(starts) != 1:
        raise StudyError("netlist: expected one subcircuit csense")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].upper().startswith(".ENDS")]
    if not ends:
        raise StudyError("netlist: subcircuit csense has no .ENDS")
    start, end = starts[0], ends[0]
    body = [index for index in range(start + 1, end) if lines[index].strip() and lines[index][0] not in "*+."]

    # Check the nets
    tokens = {token for line in lines[start:end] for token in line.split()}
    taken = sorted({loop.gate, loop.source, *loop.copies.values()} & tokens)
    if taken:
        raise StudyError(f"netlist: net {', '.join(taken)} exists already")
    nets = {net for index in body for net in element_nets(lines[index].split())}
    absent = [node for node in WIRING if node not in nets]
    if absent:
        raise StudyError(f"netlist: wiring net {', '.join(absent)} is not in csense")

    # Move the gates and make the copies
    drain_net, gate_net, source_net = loop.pins
    fingers = loop.fingers
    found, copies, used = [], [], []
    for index in body:
        cells = lines[index].split()
        if cells[0] not in fingers:
            if loop.kept is not None and gate_net in element_nets(cells) and cells[0] not in loop.kept:
                raise StudyError(f"netlist: {cells[0]} is on {gate_net}, which the break does not expect")
            continue
        if len(cells) < 6 or tuple(cells[1:3]) != (drain_net, gate_net) or cells[3] not in loop.allowed_sources:
            raise StudyError(f"netlist: {cells[0]} has d g s {' '.join(cells[1:4])}, "
                             f"expected {drain_net} {gate_net} {' or '.join(loop.allowed_sources)}")
        source_net = cells[3]
        found.append(cells[0])
        used += [net for net in (drain_net, source_net, cells[4]) if net in loop.copies]
        # keep the copy's well on its own source when the well is on a copied net, so that net carries no load
        well = loop.copies.get(cells[4], cells[4])
        copies.append(" ".join([f"{cells[0]}_copy", loop.copies.get(drain_net, drain_net), gate_net,
                                loop.copies.get(source_net, source_net), well] + cells[5:]))
        cells[2] = loop.gate
        lines[index] = " ".join(cells)
    if sorted(found) != sorted(fingers):
        raise StudyError(f"netlist: {loop.label} fingers {', '.join(found) or 'none'}, "
                         f"expected {', '.join(fingers)}")

    # Add the wiring and the break
    added = [f"cwire_{node} {node} vss {value:g}" for node, value in WIRING.items()]
    added += [
        f"lbreak {gate_net} {loop.gate} {BREAK_INDUCTANCE:g}",
        f"cbreak {loop.gate} {loop.source} {BREAK_CAPACITANCE:g}",
        f"vbreak {loop.source} vss dc 0 ac 1",
    ]
    if loaded:
        added += copies
        added += [f"e{copy} {copy} vss {node} vss 1" for node, copy in loop.copies.items() if node in used]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# Deck
def op_names(current):
    prefix = tag(current)
    return [f"{prefix}_v_sw", f"{prefix}_r_on"] + [f"{prefix}_gm_{device}" for device in GAIN_DEVICES]


def deck(case, netlist, loop=B_LOOP):
    """Return the deck of one corner: operating point and AC sweep at each current."""
    lines = header("loop study", case)
    lines += bench(netlist, case.vdd, 0.0)
    lines.append(".control")
    printed = []
    points, start, stop = loop.sweep
    for current in CURRENTS:
        prefix = tag(current)
        lines += [f"alter il dc={current:g}", "op",
                  f"let {prefix}_v_sw = v(sw)",
                  f"let {prefix}_r_on = (v(vin) - v(sw)) / {current:g}"]
        for device in GAIN_DEVICES:
            size = SIZES[device]
            lines.append(f"let {prefix}_gm_{device} = 0")
            lines += [f"let {prefix}_gm_{device} = {prefix}_gm_{device} + {device_vector(name, size, 'gm')}"
                      for name in instances(device, size)]
        lines += [f"print {name}" for name in op_names(current)]
        printed += op_names(current)
        lines += [f"ac dec {points} {start:g} {stop:g}",
                  f"let loop_gain = -v(xdut.{loop.pins[1]}) / v(xdut.{loop.gate})",
                  f"wrdata {prefix}.txt loop_gain"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed


# AC data and loop figures
def parse_ac(text):
    """Return (frequency, complex gain) arrays from a wrdata file of one complex vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != 3:
            raise StudyError(f"AC data: line {number} has {len(cells)} values, expected 3")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise StudyError(f"AC data: line {number} is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"AC data: line {number} is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 3:
        raise StudyError(f"AC data: {len(rows)} points, expected at least 3")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StudyError("AC data: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def loop_figures(frequency, gain):
    """Return the low-frequency gain, the unity-gain frequency and the phase margin."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 3:
        raise StudyError("loop gain: expected at least 3 points of frequency and gain")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise StudyError("loop gain: zero magnitude")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise StudyError(f"loop gain: phase {phase[0]:.0f} deg at {frequency[0]:g} Hz, the loop is not negative")
    if magnitude[0] <= 1:
        raise StudyError(f"loop gain: {magnitude[0]:.3g} at {frequency[0]:g} Hz, no gain to cross over with")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise StudyError(f"loop gain: no unity-gain crossing up to {frequency[-1]:g} Hz")
    index = below[0]
    if np.any(magnitude[index:] >= 1):
        raise StudyError("loop gain: crosses unity more than once")

    # Interpolate on log frequency and log magnitude
    x = np.log10(frequency[index - 1:index + 1])
    y = np.log10(magnitude[index - 1:index + 1])
    share = -y[0] / (y[1] - y[0])
    crossover = 10 ** (x[0] + share * (x[1] - x[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return {"dc_gain": float(magnitude[0]), "crossover_hz": float(crossover),
            "phase_margin": float(180.0 + phase_at)}


def read_point(values, figures, case, current):
    """Return one operating point and its loop figures, failing on a wrong stimulus."""
    prefix = tag(current)
    for name in op_names(current):
        if name not in values:
            raise StudyError(f"{case.name} at {current * 1e3:g} mA: no value for {name}")
        finite(f"{case.name}: {name}", values[name])
    if not 0.5 * case.vdd < values[f"{prefix}_v_sw"] < case.vdd:
        raise StudyError(f"{case.name} at {current * 1e3:g} mA: V(sw) = {values[f'{prefix}_v_sw']:g} V, "
                         f"the switch does not carry the load")
    point = {"switch_resistance": values[f"{prefix}_r_on"]}
    point.update({f"gm_{device}": values[f"{prefix}_gm_{device}"] for device in GAIN_DEVICES})
    point.update(figures)
    return point


# Tables and document
def least_margin(results, variant="loaded"):
    """Return (case name, current, phase margin) of the least margin of a variant."""
    worst = None
    for case in CASES:
        if key(case.name, variant) not in results:
            raise StudyError(f"{case.name}: no {variant} loop result")
        points = results[key(case.name, variant)]
        for current in CURRENTS:
            if current not in points:
                raise StudyError(f"{case.name}: no {variant} loop result at {current * 1e3:g} mA")
            margin = finite(f"{case.name} {variant} phase margin", points[current]["phase_margin"])
            if worst is None or margin < worst[2]:
                worst = (case.name, current, margin)
    return worst


def slowest(results):
    """Return (case name, current, crossover) of the lowest unity-gain frequency of the loaded variant."""
    worst = None
    for case in CASES:
        for current, point in results[key(case.name, "loaded")].items():
            crossover = finite(f"{case.name} crossover", point["crossover_hz"])
            if worst is None or crossover < worst[2]:
                worst = (case.name, current, crossover)
    return worst


def loop_table(results):
    body = []
    for case in CASES:
        for current in CURRENTS:
            open_point = results[key(case.name, "open")][current]
            loaded = results[key(case.name, "loaded")][current]
            body.append([
                case.name, f"{current * 1e3:.0f}", f"{loaded['switch_resistance']:.3f}",
                f"{loaded['gm_m1a'] * 1e6:.0f}", f"{loaded['gm_m6'] * 1e6:.0f}", f"{loaded['gm_mn'] * 1e6:.1f}",
                f"{loaded['dc_gain']:.0f}",
                f"{open_point['crossover_hz'] / 1e6:.1f}", f"{open_point['phase_margin']:.1f}",
                f"{loaded['crossover_hz'] / 1e6:.1f}", f"{loaded['phase_margin']:.1f}",
            ])
    return table(["Corner", "i_L (mA)", "R_on (ohm)", "g_m M1A (uS)", "g_m M6 (uS)", "g_m MN (uS)",
                  "DC gain", "f_u open (MHz)", "PM open (deg)", "f_u (MHz)", "PM (deg)"], body)


def driver_table(results):
    body = []
    for case in CASES:
        for current in CURRENTS:
            open_point = results[key(case.name, "driver_open")][current]
            loaded = results[key(case.name, "driver_loaded")][current]
            body.append([
                case.name, f"{current * 1e3:.0f}", f"{loaded['dc_gain']:.0f}",
                f"{open_point['crossover_hz'] / 1e6:.2f}", f"{open_point['phase_margin']:.1f}",
                f"{loaded['crossover_hz'] / 1e6:.2f}", f"{loaded['phase_margin']:.1f}",
            ])
    return table(["Corner", "i_L (mA)", "DC gain", "f_u open (MHz)", "PM open (deg)", "f_u (MHz)", "PM (deg)"],
                 body)


def short(value):
    """Format a power of ten as 1e6."""
    mantissa, exponent = f"{value:.0e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def wiring_table():
    return table(["Net", "Capacitance (fF)"], [[node, f"{value * 1e15:.0f}"] for node, value in WIRING.items()])


def bare_nets():
    """Return the driver's nets that have no wiring capacitance, as a sentence or nothing."""
    nets = [f"``{node}``" for node in DRIVER_NETS if node not in WIRING]
    if not nets:
        return ""
    names = nets[0] if len(nets) == 1 else f"{', '.join(nets[:-1])} and {nets[-1]}"
    verb = "has" if len(nets) == 1 else "have"
    return "\n" + textwrap.fill(f"The driver's {names} {verb} no entry and carry only the device "
                                f"capacitance of the schematic.", 80) + "\n"


def document(results, command, started, elapsed):
    stamp = started.strftime("%Y-%m-%d %H:%M UTC")
    corner, current, margin = least_margin(results)
    verdict = "meets" if margin >= PHASE_MARGIN_FLOOR else "misses"
    driver = least_margin(results, "driver_loaded")
    driver_verdict = "meets" if driver[2] >= PHASE_MARGIN_FLOOR else "misses"
    points, start, stop = SWEEP
    slow = slowest(results)
    currents = " and ".join(f"{value * 1e3:.0f}" for value in CURRENTS)
    return f"""B loop gain
===========

The B loop holds node B at node A. When B rises, M1A pushes more current into C,
MN pulls g6 down and M6 draws more current out of B. The Miller capacitor from
g6 through its nulling resistor to C sets the dominant pole at C. This page gives
the loop gain of the schematic at {currents} mA at the five sign-off corners.

The g1 driver closes a second loop, which holds M1B's drain x at vcc by driving
g1. When x rises, mda steers more of the tail current into the mirror, g1 rises
and M1B passes less current into x. The pair's gate capacitance on g1 sets its
dominant pole, and rx from x to vcc sets the impedance at x. The driver loop is
broken at M1B's gates, and its loaded variant keeps their load on g1 with copies
of M1B's fingers whose drains follow x and whose sources follow sp, or A for the
fingers whose source is A.

The B loop is broken at the gate of M6. A {short(BREAK_INDUCTANCE)} H inductor carries the DC
operating point from the g6 driver to the gate, and {BREAK_CAPACITANCE:g} F couples an AC source
of 1 V onto the gate, so T = -v(g6) / v(gate) is the loop gain. The driver loop is
broken in the same way between g1 and M1B's gates, with T = -v(g1) / v(gate). It
is not broken at mda's gates because x also reaches mdb's gate through rx and
vcc, and that path would stay closed as a positive loop. The bench is the
static bench with ``q`` low, ``vin`` and ``vdda`` at 1.2 V, ``ibias`` fed 10 uA and
200 fF on ``out``, and ``sw`` loaded by the DC current. Its ``.options`` and
``.nodeset`` lines are read from ``benches/static.sp`` at every run. The wiring
capacitance of the extracted layout (every capacitor on the net in the
extraction of the sign-off run of 2026-12-24 16:17 UTC) is added to the
schematic as lumped capacitors to ``vss``:

{wiring_table()}
{bare_nets()}
You can add a net to this table by adding it to ``WIRING`` in the study, and
every run of both loops picks it up.

The break also takes the gate capacitance of M6 off the g6 driver, which makes
the second pole look faster than it is. The loaded variant keeps that load with
a copy of M6 on the driver side whose source and drain follow B and ntop through
unity-gain sources, so it draws the same gate current as M6 and adds none to
the block. The open columns are the plain break, and the figures without a
suffix are the loaded variant, which the settling budget takes. The DC gain is
read at {start:g} Hz, the lowest point of the sweep ({points} points per decade up to
{stop / 1e9:g} GHz), where the break inductor is still far above the impedance of g6
and of g1. R_on is V(vin) - V(sw) over i_L, and each g_m is the kit model's ``[gm]``
summed over the fingers.

The tables were made by ``{command}`` on {stamp},
and the {len(results)} runs took {elapsed:.0f} s. Each corner and variant has a run folder of
its own under the output folder with its netlist, deck, log and AC data. The
command also writes the figures of the B loop's loaded variant into section
``loop`` of ``aracs/model/measured.json``, which the settling budget reads.

Results
-------

The least phase margin is {margin:.1f} deg ({corner} at {current * 1e3:.0f} mA), which {verdict}
the floor of {PHASE_MARGIN_FLOOR:.0f} deg. The lowest unity-gain frequency is {slow[2] / 1e6:.1f} MHz
({slow[0]} at {slow[1] * 1e3:.0f} mA), a loop time constant 1/(2 pi f_u) of {1e9 / (2 * math.pi * slow[2]):.1f} ns.

{loop_table(results)}

Driver loop
-----------

The least phase margin of the driver loop is {driver[2]:.1f} deg ({driver[0]} at {driver[1] * 1e3:.0f} mA), which
{driver_verdict} the same floor of {PHASE_MARGIN_FLOOR:.0f} deg. Only the loaded variant is judged.
Note that the open break takes M1B's gates, about half of the capacitance on g1,
off the dominant pole, so its crossover moves up towards the next poles and its
margin is lower than the circuit's. The settling budget does not read these
figures.

{driver_table(results)}
"""


def loop_section(results, run):
    """Return section loop of the data file from the loaded variant."""
    points = {}
    for case in CASES:
        for current in CURRENTS:
            point = results[key(case.name, "loaded")][current]
            points[f"{case.name}, {current * 1e3:.0f} mA"] = measured.loop_point(
                point["dc_gain"], point["crossover_hz"], point["phase_margin"], f"{run}, {case.name}")
    return {"points": points}


# Runs
def run_corner(case, variant, out, program, netlist):
    folder = Path(out) / key(case.name, variant)
    folder.mkdir(parents=True, exist_ok=True)
    loop = variant_loop(variant)
    copy = folder / "csense_loop.spice"
    copy.write_text(cut_loop(Path(netlist).read_text(), loop, variant.endswith("loaded")))
    for current in CURRENTS:
        data = folder / f"{tag(current)}.txt"
        if data.exists():
            data.unlink()
    text, printed = deck(case, copy.name, loop)
    values = simulate(folder, "loop", text, printed, program)
    points = {}
    for current in CURRENTS:
        data = folder / f"{tag(current)}.txt"
        if not data.is_file():
            raise StudyError(f"{folder}: ngspice wrote no {data.name}")
        try:
            figures = loop_figures(*parse_ac(data.read_text()))
        except StudyError as error:
            raise StudyError(f"{data}: {error}") from None
        points[current] = read_point(values, figures, case, current)
    return points


def study(out, jobs=MAX_JOBS, netlist=NETLIST):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} is missing")
    text = netlist.read_text()
    check_instances(text, [name for device in GAIN_DEVICES for name in instances(device, SIZES[device])])
    for variant in VARIANTS:
        cut_loop(text, variant_loop(variant), variant.endswith("loaded"))
    for case in CASES:
        for loop in (B_LOOP, DRIVER_LOOP):
            deck(case, netlist, loop)
    program = ngspice()
    tasks = {key(case.name, variant): partial(run_corner, case, variant, out, program, netlist)
             for case in CASES for variant in VARIANTS}
    return run_all(tasks, jobs, say)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.study.loop",
                                     description="AC loop gains of the B loop and the g1 driver on the schematic.")
    parser.add_argument("--out", default="build/f/loop", help="run folders (default build/f/loop)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, 1 to {MAX_JOBS}")
    parser.add_argument("--doc", default="doc/loop.rst", help="table written here (default doc/loop.rst)")
    parser.add_argument("--data", default=str(measured.DATA), help="loop figures written here (section loop)")
    args = parser.parse_args(argv)

    command = command_line("aracs.study.loop", sys.argv[1:] if argv is None else argv)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    say(f"{len(CASES)} corners, {len(VARIANTS)} variants into {args.out}")
    try:
        results = study(args.out, args.jobs)
        elapsed = time.monotonic() - clock
        text = document(results, command, started, elapsed)
        corner, current, margin = least_margin(results)
        driver = least_margin(results, "driver_loaded")
        section = loop_section(results, f"{command}, {measured.stamp(started)}")
    except SimError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1

    print(loop_table(results))
    print(driver_table(results))
    try:
        measured.write_results("loop", section, command, started, args.data, args.doc, text)
    except InputError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    say(f"least phase margin {margin:.1f} deg at {corner}, {current * 1e3:.0f} mA")
    say(f"driver loop: least phase margin {driver[2]:.1f} deg at {driver[0]}, {driver[1] * 1e3:.0f} mA")
    say(f"wrote {args.doc} and section loop of {args.data} after {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
