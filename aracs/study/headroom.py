"""Headroom of the sensor schematic at full scale."""

import argparse
import sys
import textwrap
import time
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

from aracs import design
from aracs.model import InputError, budgets, measured, transfer
from aracs.sim import SimError
from aracs.study import (COLD_CASES, MAX_JOBS, NETLIST, SIGNOFF_CASES, SIZES, StudyError, bench,
                         check_instances, command_line, device_vector, finite, header, instances, ngspice,
                         node_vector, run_all, simulate, table)

FULL_SCALE = 0.1
SWEEP = (0.1, 0.01, 0.01)
SWEEP_FILE = "sweep.txt"
FLOOR = budgets.HEADROOM_FLOOR
PEDESTAL_FLOOR = transfer.PEDESTAL_FLOOR
CASES = SIGNOFF_CASES + COLD_CASES
DEVICES = ("m1a", "m1b", "m2a", "m3a", "m2b", "m3b", "m2r", "m3r", "m2p", "m3p", "m6", "mn", "mpl",
           "mda", "mdb", "mla", "mlb", "mnc", "mpc")
NODES = ("sw", "b", "g1", "c", "g6", "ntop", "sp", "x", "vcc", "oa")
PARAMETERS = ("vds", "vdsat")

PAIR = measured.PAIR_DEVICES
PAIR_PARAMETERS = tuple(measured.PAIR_UNITS)


def say(text):
    print(f"headroom: {text}", flush=True)


# Deck
def device_names():
    return [f"{device}_{parameter}" for device in DEVICES for parameter in PARAMETERS]


def point_names():
    """Return the names that the full-scale point prints."""
    return [f"v_{node}" for node in NODES] + device_names()


def pair_names():
    return [f"zero_{device}_{parameter}" for device in PAIR for parameter in PAIR_PARAMETERS]


def zero_names():
    """Return the names that the zero-current point prints."""
    return ["i_pedestal"] + [f"zero_v_{node}" for node in NODES] + pair_names()


def device_vectors():
    """Return {name: expression} of V_DS and V_DSAT of the first finger of each device and the vectors to save."""
    vectors, saved = {}, []
    for device in DEVICES:
        size = SIZES[device]
        first = instances(device, size)[0]
        for parameter in PARAMETERS:
            vectors[f"{device}_{parameter}"] = device_vector(first, size, parameter)
            saved.append(vectors[f"{device}_{parameter}"])
    return vectors, saved


def pair_vectors():
    """Return {name: (finger count, vector of the first finger)} of the pair's terms."""
    vectors = {}
    for device in PAIR:
        size = SIZES[device]
        names = instances(device, size)
        for parameter in PAIR_PARAMETERS:
            vectors[f"zero_{device}_{parameter}"] = (len(names), device_vector(names[0], size, parameter))
    return vectors


def deck(case, netlist=NETLIST):
    """Return the deck of one case: full scale, a sweep of the load, then zero current."""
    vectors, saved = device_vectors()
    pair = pair_vectors()
    lines = header("headroom study", case)
    lines += bench(netlist, case.vdd, FULL_SCALE)
    lines.append(".save all " + " ".join(saved + [vector for _, vector in pair.values()]))
    lines += [".control", "op"]
    lines += [f"let v_{node} = {node_vector(node)}" for node in NODES]
    lines += [f"let {name} = {vector}" for name, vector in vectors.items()]
    lines += [f"print {name}" for name in point_names()]

    # Sweep the load down from full scale, each point from the one before. In HSPICE mode ngspice
    # restarts every point from the node set, and at ss it then lands on false solutions at 80
    # and 90 mA, so leave that mode first, as the static bench does.
    high, low, step = SWEEP
    lines += ["unset ngbehavior", 'echo "*ng_script" > compat.cir', "source compat.cir"]
    lines.append(f"dc il {high:g} {low:g} {-step:g}")
    lines += [f"let {name} = {vector}" for name, vector in vectors.items()]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {SWEEP_FILE} {' '.join(vectors)}"]

    # Zero current, where M6 carries the pedestal alone
    output = SIZES["m6"]
    currents = " + ".join(device_vector(name, output, "id") for name in instances("m6", output))
    lines += [
        "alter il dc=0",
        "op",
        f"let i_pedestal = {currents}",
    ]
    lines += [f"let zero_v_{node} = {node_vector(node)}" for node in NODES]
    lines += [f"let {name} = {count} * {vector}" for name, (count, vector) in pair.items()]
    lines += [f"print {name}" for name in zero_names()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", point_names() + zero_names()


# Results
def parse_sweep(text):
    """Return {current: {device: {vds, vdsat}}} from the sweep's wrdata file."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise StudyError("sweep: no data rows")
    columns = rows[0]
    missing = [name for name in device_names() if name not in columns[1:]]
    if missing:
        raise StudyError(f"sweep: no column {', '.join(missing)}")
    points = {}
    for number, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(columns):
            raise StudyError(f"sweep: line {number} has {len(cells)} values, expected {len(columns)}")
        try:
            row = dict(zip(columns, (float(cell) for cell in cells)))
        except ValueError:
            raise StudyError(f"sweep: line {number} is garbled: {' '.join(cells)!r}") from None
        for name, value in row.items():
            finite(f"sweep: line {number}, {name}", value)
        current = round(row[columns[0]], 9)
        if current in points:
            raise StudyError(f"sweep: current {current:g} A appears twice")
        points[current] = {device: {parameter: row[f"{device}_{parameter}"] for parameter in PARAMETERS}
                           for device in DEVICES}
    return points


def read_case(values, sweep, case):
    """Return the operating points of one case, failing on a zero point off the rails."""
    for name in point_names() + zero_names():
        if name not in values:
            raise StudyError(f"{case.name}: no value for {name}")
        finite(f"{case.name}: {name}", values[name])

    # Newton's method can land on a far-off solution at zero current
    if abs(values["zero_v_sw"] - case.vdd) > 1e-3:
        raise StudyError(f"{case.name}: V(sw) = {values['zero_v_sw']:g} V at zero current, not at vin")
    if not -1e-3 <= values["zero_v_ntop"] < case.vdd:
        raise StudyError(f"{case.name}: V(ntop) = {values['zero_v_ntop']:g} V at zero current, "
                         f"a far-off solution")
    return {
        "nodes": {node: values[f"v_{node}"] for node in NODES},
        "zero_nodes": {node: values[f"zero_v_{node}"] for node in NODES},
        "zero_pair": {device: {parameter: values[f"zero_{device}_{parameter}"] for parameter in PAIR_PARAMETERS}
                      for device in PAIR},
        "devices": {device: {parameter: values[f"{device}_{parameter}"] for parameter in PARAMETERS}
                    for device in DEVICES},
        "pedestal": values["i_pedestal"],
        "sweep": sweep,
    }


def margins(devices, case_name="case"):
    """Return V_DS - V_DSAT of every device, in V."""
    try:
        return {device: budgets.device_margin(case_name, device, point) for device, point in devices.items()}
    except InputError as error:
        raise StudyError(str(error)) from None


def least(values):
    """Return (device, margin) of the smallest margin."""
    if not values:
        raise StudyError("no devices to compare")
    device = min(values, key=values.get)
    return device, values[device]


def summary(results):
    """Return one row per case: least margin, its device, the pedestal and both verdicts."""
    rows = []
    for case in CASES:
        if case.name not in results:
            raise StudyError(f"case {case.name} has no result")
        result = results[case.name]
        device, margin = least(margins(result["devices"], case.name))
        pedestal = finite(f"{case.name}: pedestal", result["pedestal"])
        switch_drop = case.vdd - finite(f"{case.name}: V(sw)", result["nodes"]["sw"])
        rows.append({"case": case, "device": device, "margin": margin, "pedestal": pedestal,
                     "switch_drop": switch_drop,
                     "headroom_meets": margin >= FLOOR, "pedestal_meets": pedestal >= PEDESTAL_FLOOR})
    return rows


# Tables and document
def verdict(meets):
    return "meets" if meets else "MISSES"


def summary_table(rows):
    body = [[row["case"].name, row["case"].label, f"{row['switch_drop'] * 1e3:.0f}", row["device"].upper(),
             f"{row['margin'] * 1e3:.0f}", verdict(row["headroom_meets"]), f"{row['pedestal'] * 1e6:.2f}",
             verdict(row["pedestal_meets"])]
            for row in rows]
    return table(["Case", "Process, temperature, supply", "MP1 V_SD (mV)", "Least", "Margin (mV)", "Headroom",
                  "Pedestal (uA)", "Pedestal"], body)


def device_table(results):
    body = []
    for device in DEVICES:
        cells = [device.upper()]
        for case in CASES:
            point = results[case.name]["devices"][device]
            margin = abs(point["vds"]) - abs(point["vdsat"])
            cells.append(f"{point['vds'] * 1e3:.0f} / {point['vdsat'] * 1e3:.0f} / {margin * 1e3:.0f}")
        body.append(cells)
    return table(["Device"] + [case.name for case in CASES], body)


def node_table(results, point="nodes"):
    body = [[node] + [f"{results[case.name][point][node]:.3f}" for case in CASES] for node in NODES]
    return table(["Node"] + [case.name for case in CASES], body)


def sweep_table(results):
    """Least margin and its device at each swept current, highest current first."""
    currents = None
    for case in CASES:
        found = sorted(results[case.name]["sweep"], reverse=True)
        if currents is None:
            currents = found
        elif found != currents:
            raise StudyError(f"{case.name}: swept currents differ from {CASES[0].name}")
    body = []
    for current in currents:
        cells = [f"{current * 1e3:.0f}"]
        for case in CASES:
            device, margin = least(margins(results[case.name]["sweep"][current], case.name))
            cells.append(f"{margin * 1e3:.0f} {device.upper()}")
        body.append(cells)
    return table(["i_L (mA)"] + [case.name for case in CASES], body)


def pedestal_sentence(rows):
    misses = [row["case"].name for row in rows if not row["pedestal_meets"]]
    if not misses:
        return f"The pedestal stays above {PEDESTAL_FLOOR * 1e6:.0f} uA in every case."
    return (f"The pedestal falls under {PEDESTAL_FLOOR * 1e6:.0f} uA at {' and '.join(misses)}, "
            f"so M6 is off and the loop is open there at zero current.")


def under_table(results):
    """Devices under the floor at full scale, by case."""
    body = []
    for case in CASES:
        found = margins(results[case.name]["devices"], case.name)
        under = [device.upper() for device in DEVICES if found[device] < FLOOR]
        body.append([case.name, ", ".join(under) or "none"])
    return table(["Case", f"Under {FLOOR * 1e3:.0f} mV"], body)


def least_of(results, device):
    """Return (case name, margin) of the case where one device keeps the least margin."""
    found = {case.name: margins(results[case.name]["devices"], case.name)[device] for case in CASES}
    name = min(found, key=found.get)
    return name, found[name]


def driver_resistance(path=measured.DATA):
    """Return R_x of the rx bench in section charz of the data file, which the model also takes."""
    try:
        return measured.values(measured.terms(measured.read(path)))["driver_resistance"]
    except (InputError, KeyError) as error:
        raise StudyError(f"{path}: no driver resistance of the mismatch characterisation: {error}") from None


def pair_model(result, resistance, case_name="case"):
    """Return the model's sum of the pair offset terms at one case's zero-current point, in V."""
    point = {"nodes": result["zero_nodes"], **result["zero_pair"]}
    try:
        return budgets.pair_terms(case_name, point, resistance)["sum"]
    except InputError as error:
        raise StudyError(str(error)) from None


def pair_table(results, resistance):
    """The pair at zero current: offset, model, driver error, drain levels and small-signal terms."""
    body = []
    for case in CASES:
        nodes, pair = results[case.name]["zero_nodes"], results[case.name]["zero_pair"]
        first, second = (pair[device] for device in PAIR)
        body.append([
            case.name,
            f"{(nodes['sp'] - nodes['b']) * 1e3:+.4f}",
            f"{pair_model(results[case.name], resistance, case.name) * 1e3:+.4f}",
            f"{(nodes['x'] - nodes['vcc']) * 1e3:+.3f}",
            f"{(nodes['b'] - nodes['c']) * 1e3:.1f}",
            f"{(nodes['sp'] - nodes['x']) * 1e3:.1f}",
            f"{first['id'] * 1e6:.4f} / {second['id'] * 1e6:.4f}",
            f"{first['gm'] * 1e6:.1f} / {second['gm'] * 1e6:.1f}",
            f"{first['gds'] * 1e6:.3f} / {second['gds'] * 1e6:.3f}",
            f"{first['gmbs'] * 1e6:.1f} / {second['gmbs'] * 1e6:.1f}",
        ])
    return table(["Case", "V(sp) - V(b) (mV)", "Model (mV)", "V(x) - V(vcc) (mV)", "M1A V_SD (mV)", "M1B V_SD (mV)",
                  "I_D (uA)", "g_m (uS)", "g_ds (uS)", "g_mb (uS)"], body)


def paragraph(text):
    return textwrap.fill(text, width=80)


def document(results, command, started, elapsed, resistance=None):
    resistance = driver_resistance() if resistance is None else resistance
    rows = summary(results)
    stamp = started.strftime("%Y-%m-%d %H:%M UTC")
    worst = min(rows, key=lambda row: row["margin"])
    lowest = min(rows, key=lambda row: row["pedestal"])
    pair_case, pair_margin = least_of(results, "m1b")
    return f"""Headroom at full scale
======================

Every device that carries a sense or bias current must stay saturated with
V_DS at least {FLOOR * 1e3:.0f} mV over V_DSAT. The hardest point is full scale
(i_L = {FULL_SCALE * 1e3:.0f} mA), where node A (``sw``) falls by the drop of the switch
and the pair, M6 and the sinks share what is left of the supply. At zero current
the loop must still hold M6 on with a pedestal of at least {PEDESTAL_FLOOR * 1e6:.0f} uA.

M1B has its drain on ``x``, where the sink M2B/M3B pulls I_b. The g1 driver
(MDA, MDB, MLA, MLB and the tail resistor rt) holds ``x`` at ``vcc``, which MPC and
the diode MNC set to a copy of the level of C, so M1B and M1A work at nearly the
same V_SD. The resistor rx from ``x`` to ``vcc`` carries the driver's input
error as extra current in M1B, which shows as a systematic offset of the pair.
The last {design.PAIR_A_FINGERS} of M1B's {design.PAIR["fingers"]} fingers take their source from A, so B settles
a few mV above ``sp`` by design.

The figures come from ngspice operating points of the schematic
``netlists/csense.spice`` with ``q`` low, ``vin`` and ``vdda`` at the supply of the
case, ``ibias`` fed 10 uA from an ideal source of its own, 200 fF on ``out`` and
``sw`` loaded by a DC current. The solver options and the starting point
(``.options`` and ``.nodeset``) are read from ``benches/static.sp`` at every
run. Each case uses the FET models of its process with nominal resistors and
capacitors. V_DS and V_DSAT are the kit model's ``[vds]`` and ``[vdsat]`` of
the first finger of each device, which ngspice gives as magnitudes for the
pfets too. The pedestal is the drain current of M6, summed
over its fingers, at i_L = 0. The drop V_SD of MP1 at full scale shows whether
the switch still carries 100 mA in its linear region (about 100 mV at tt).
Where it has saturated, node A falls far below ``vin`` and the loop cannot
hold B at A.

The tables were made by ``{command}`` on {stamp},
and the {len(CASES)} runs took {elapsed:.0f} s. Each case has a run folder of its own
under the output folder with its deck, its log and the sweep data. The command
also writes V_DS and V_DSAT of every device at full scale, and the pair's node
voltages and small-signal terms at zero current, into section ``headroom`` of
``aracs/model/measured.json``. The headroom budget and the pair offset of
``python -m aracs.model`` read them.

Summary
-------

{paragraph(f"The least margin over all cases is {worst['margin'] * 1e3:.0f} mV ({worst['device'].upper()} "
            f"at {worst['case'].name}). The smallest pedestal is {lowest['pedestal'] * 1e6:.2f} uA at "
            f"{lowest['case'].name}. M1B keeps at least {pair_margin * 1e3:.0f} mV at full scale "
            f"({pair_case}).")}

{summary_table(rows)}

These devices keep less than the floor at full scale:

{under_table(results)}

Devices at full scale
---------------------

Each cell gives V_DS / V_DSAT / V_DS - V_DSAT in mV.

{device_table(results)}

Node voltages at full scale
---------------------------

Node voltages are in V against ``vss``.

{node_table(results)}

Zero current
------------

{paragraph(pedestal_sentence(rows) + " Node voltages are in V against ``vss``.")}

{node_table(results, "zero_nodes")}

Pair at zero current
--------------------

{paragraph("The table gives V(sp) - V(b), which holds the designed split of M1B between sp and A "
           "and the pair's systematic offset, the driver's input error "
           "V(x) - V(vcc) and the V_SD of both halves. A positive value means that sp sits above b. "
           "I_D, g_m, g_ds and g_mb are the kit model's ``[id]``, ``[gm]``, ``[gds]`` and ``[gmbs]`` "
           "of the first finger times the finger count, for M1A / M1B. The model column is the sum of "
           "the split and pair offset terms that ``python -m aracs.model`` prints from these figures, with R_x "
           f"at {resistance / 1e3:.2f} kOhm from the rx bench of the mismatch characterisation, as "
           "the model takes it.")}

{pair_table(results, resistance)}

Margin against the load
-----------------------

The load is swept down from full scale in 10 mA steps. Each cell gives the
least V_DS - V_DSAT in mV and the device that has it.

{sweep_table(results)}
"""


def headroom_section(results, run):
    """Return section headroom of the data file: every device at full scale and the pair at zero current."""
    corners = {}
    for case in CASES:
        devices = {device: {parameter: results[case.name]["devices"][device][parameter] for parameter in PARAMETERS}
                   for device in DEVICES}
        zero = {"units": measured.ZERO_UNITS, "nodes": dict(results[case.name]["zero_nodes"]),
                "pair": {device: dict(results[case.name]["zero_pair"][device]) for device in PAIR}}
        corners[case.name] = {"run": f"{run}, {case.name}", "unit": measured.HEADROOM_UNIT, "devices": devices,
                              "zero": zero}
    return {"corners": corners}


# Runs
def run_case(case, out, program, netlist):
    folder = Path(out) / case.name
    sweep_file = folder / SWEEP_FILE
    if sweep_file.exists():
        sweep_file.unlink()
    text, printed = deck(case, netlist)
    values = simulate(folder, "headroom", text, printed, program)
    if not sweep_file.is_file():
        raise StudyError(f"{folder}: ngspice wrote no {SWEEP_FILE}")
    try:
        sweep = parse_sweep(sweep_file.read_text())
    except StudyError as error:
        raise StudyError(f"{sweep_file}: {error}") from None
    return read_case(values, sweep, case)


def study(out, jobs=MAX_JOBS, netlist=NETLIST):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} is missing")
    check_instances(netlist.read_text(), [name for device in DEVICES for name in instances(device, SIZES[device])])
    for case in CASES:
        deck(case, netlist)
    program = ngspice()
    tasks = {case.name: partial(run_case, case, out, program, netlist) for case in CASES}
    return run_all(tasks, jobs, say)


def report(results, resistance):
    """Print every case's devices, nodes and pedestal."""
    for case in CASES:
        result = results[case.name]
        say(f"{case.name} ({case.label})")
        for device, margin in margins(result["devices"], case.name).items():
            point = result["devices"][device]
            say(f"  {device:4s} V_DS {point['vds'] * 1e3:7.1f} mV  V_DSAT {point['vdsat'] * 1e3:6.1f} mV  "
                f"margin {margin * 1e3:7.1f} mV")
        say("  " + "  ".join(f"{node} {value:.4f} V" for node, value in result["nodes"].items()))
        say(f"  pedestal at zero current {result['pedestal'] * 1e6:.3f} uA")
        offset = result["zero_nodes"]["sp"] - result["zero_nodes"]["b"]
        model = pair_model(result, resistance, case.name)
        say(f"  V(sp) - V(b) at zero current {offset * 1e3:+.4f} mV, model {model * 1e3:+.4f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.study.headroom",
                                     description="Operating points of the schematic at full scale.")
    parser.add_argument("--out", default="build/f/headroom", help="run folders (default build/f/headroom)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, 1 to {MAX_JOBS}")
    parser.add_argument("--doc", default="doc/headroom.rst", help="tables written here (default doc/headroom.rst)")
    parser.add_argument("--data", default=str(measured.DATA), help="operating points written here (section headroom)")
    args = parser.parse_args(argv)

    command = command_line("aracs.study.headroom", sys.argv[1:] if argv is None else argv)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    say(f"{len(CASES)} cases into {args.out}")
    try:
        results = study(args.out, args.jobs)
        resistance = driver_resistance(args.data)
        rows = summary(results)
        elapsed = time.monotonic() - clock
        text = document(results, command, started, elapsed, resistance)
        section = headroom_section(results, f"{command}, {measured.stamp(started)}")
    except SimError as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    report(results, resistance)
    print(summary_table(rows))
    print(sweep_table(results))
    try:
        measured.write_results("headroom", section, command, started, args.data, args.doc, text)
    except InputError as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    misses = [row["case"].name for row in rows if not (row["headroom_meets"] and row["pedestal_meets"])]
    verdicts = f"misses at {', '.join(misses)}" if misses else "every case meets"
    say(f"wrote {args.doc} and section headroom of {args.data} after {elapsed:.1f} s; {verdicts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
