"""Static bench at the crossings."""

import argparse
import math
import sys
import textwrap
import time
from pathlib import Path

from aracs import design, sim, study
from aracs.model import budgets, measured
from aracs.model.budgets import InputError
from aracs.study import (NETLIST, SIZES, STATIC_BENCH, Case, StudyError, check_instances, command_line,
                         device_vector, finite, instances)

RUN_TIMEOUT = 600
FIGURES = ["v0_v", "gain_vpa", "gain_error_pct", "zero_ma", "offset_ma", "supply_ua", "pair_offset_mv",
           "pair_offset_fs_mv"]
COMMAND = "python -m aracs.study.crossings"
TARGET_GAIN = 2.0
DOCUMENT = Path(__file__).resolve().parents[2] / "doc" / "crossings.rst"

REFERENCE = Case("tt", "tt", 1.2, 27)
COLD_CASES = [
    Case("tt_cold", "tt", 1.14, -40),
    Case("ss_cold_1v2", "ss", 1.2, -40),
    Case("ss_cold", "ss", 1.14, -40),
    Case("sf_cold_1v2", "sf", 1.2, -40),
    Case("sf_cold", "sf", 1.14, -40),
]
HOT_CASES = [
    Case("ff_hot", "ff", 1.14, 125),
    Case("fs_hot", "fs", 1.14, 125),
]
# State the 1.26 V trend without a figure, since no case here runs at 1.26 V
HIGH_SUPPLY_NOTE = "At 1.26 V the pair's offset and the zero reading are larger still."
RESISTOR_CASES = [Case(f"{process}_res_{corner}", process, 1.2, 27, corner)
                  for corner in ("high", "low") for process in sim.PROCESSES]
CASES = [REFERENCE] + COLD_CASES + HOT_CASES + RESISTOR_CASES

SUPPLY_LINE = ".param vdd=1.2"
NEWTON_LINE = "optran 1 0 0 0 1u 0"
SWEEP_LINE = "dc il 0 0.1 0.01"
END_LINE = ".endc"

# Points of the bench's sweep
ZERO_INDEX = 0
FULL_INDEX = 10
FULL_SCALE = 0.1
SWEEP_STEP_MA = 10
SWEEP_POINTS = 11

# Cases at which the reading must follow the current up to full scale: the slope of the
# best-fit line over the top of the range against the slope over the bulk of it
FOLLOW_CASES = ("tt_cold", "ss_cold_1v2")
FOLLOW_LOW_MA = (10, 70)
FOLLOW_HIGH_MA = (80, 100)
FOLLOW_LIMIT = 0.5

# Headroom
DEVICES = ("m1a", "m1b", "m2a", "m3a", "m2b", "m3b", "m6", "mn", "mda", "mdb", "mla", "mlb")
PARAMETERS = ("vds", "vdsat")
POINTS = {"zero": ZERO_INDEX, "full": FULL_INDEX}
LINEAR_DROP = 0.2
OFFSET_LIMIT_MV = budgets.PAIR_OFFSET_TARGET * 1e3

# Switch unit and the rows at a reduced full scale
SWITCH_DROPS = (0.15, 0.2, 0.3)
FINE_STEP_MA = 5
FINE_POINTS = 21
FIT_START_MA = 10
CANDIDATES_MA = range(20, 101, FINE_STEP_MA)
GAIN_LIMIT_PCT = 15.0
LINEARITY_LIMIT_PCT = budgets.LINEARITY_LIMIT * 100
SUPPLY_LIMIT_UA = budgets.SUPPLY_LIMIT * 1e6


def say(text):
    print(f"crossings: {text}", flush=True)


# Devices
def device_expressions():
    """Return {name: vector} of V_DS and V_DSAT of the first finger of each device, and the vectors."""
    expressions = {}
    for device in DEVICES:
        size = SIZES[device]
        first = instances(device, size)[0]
        for parameter in PARAMETERS:
            expressions[f"{device}_{parameter}"] = device_vector(first, size, parameter)
    return expressions, list(expressions.values())


PAIR_NODES = ("sp", "b", "x", "vcc", "c")
PAIR_PARAMETERS = ("id", "gm", "gds", "gmbs")


def split_expressions():
    """Return {name: vector} of the pair's nodes and of its first fingers' small-signal terms at zero current."""
    found = {f"{node}_v": f"v(xdut.{node})" for node in PAIR_NODES}
    for device in ("m1a", "m1b"):
        size = SIZES[device]
        first = instances(device, size)[0]
        found.update({f"{device}_{parameter}": device_vector(first, size, parameter)
                      for parameter in PAIR_PARAMETERS})
    return found


def split_names():
    return [f"zero_split_{name}" for name in split_expressions()]


def point_names():
    names = [f"{point}_{device}_{parameter}" for point in POINTS for device in DEVICES for parameter in PARAMETERS]
    return names + [f"{point}_sw_v" for point in POINTS]


def sweep_currents_ma():
    return [index * SWEEP_STEP_MA for index in range(SWEEP_POINTS)]


def sweep_names():
    return [f"sweep_v_{current:03d}" for current in sweep_currents_ma()]


def fine_currents_ma():
    return [index * FINE_STEP_MA for index in range(FINE_POINTS)]


def fine_names():
    return [f"fine_{kind}_{current:03d}" for current in fine_currents_ma() for kind in ("v", "supply")]


def is_cold(case):
    return case in COLD_CASES


# Decks
def readout_lines(fine):
    """Return the control lines that read the devices from the bench's sweep, then the fine sweep."""
    expressions, _ = device_expressions()
    lines = ["", "* devices at zero current and full scale, read from the bench's sweep"]
    lines += [f"let op_{name} = {expression}" for name, expression in expressions.items()]
    lines.append("let op_sw_v = v(sw)")
    for point, index in POINTS.items():
        lines += [f"let {point}_{name} = op_{name}[{index}]" for name in list(expressions) + ["sw_v"]]
    lines += [f"print {name}" for name in point_names()]

    # read the pair's nodes and first fingers at zero current, which the model's pair terms take
    lines += [f"let zero_split_{name} = {expression}[{ZERO_INDEX}]" for name, expression in split_expressions().items()]
    lines += [f"print {name}" for name in split_names()]

    # read the output at every point of the bench's own sweep
    lines += [f"let {name} = v(out)[{index}]" for index, name in enumerate(sweep_names())]
    lines += [f"print {name}" for name in sweep_names()]
    if not fine:
        return lines

    step = FINE_STEP_MA / 1000
    lines += [
        "",
        "* sweep the load again in 5 mA steps",
        f"dc il 0 {FULL_SCALE:g} {step:g}",
        "let fine_count = length(v(out))",
        f"if fine_count < {FINE_POINTS}",
        f'  echo "crossings: the fine sweep stopped after $&fine_count of {FINE_POINTS} points"',
        "  quit 1",
        "end",
        f"let fine_supply = (-i(vvin) - i(vvdda) - i(vbias) - vector({FINE_POINTS}) * {step:g}) * 1e6",
    ]
    for index, current in enumerate(fine_currents_ma()):
        lines += [f"let fine_v_{current:03d} = v(out)[{index}]",
                  f"let fine_supply_{current:03d} = fine_supply[{index}]"]
    lines += [f"print {name}" for name in fine_names()]
    return lines


def deck(case, bench=None, netlist=NETLIST, fine=None):
    """Return the static bench at a case: its supply, the model header and .temp, stepping allowed,
    and the device readouts after the bench's own figures."""
    text = STATIC_BENCH.read_text() if bench is None else bench
    fine = is_cold(case) if fine is None else fine
    lines = text.splitlines()
    for needed in (SUPPLY_LINE, NEWTON_LINE, SWEEP_LINE, END_LINE):
        if lines.count(needed) != 1:
            raise StudyError(f"the static bench holds {lines.count(needed)} lines '{needed}', expected one")
    saves = [line for line in lines if line.startswith(".save ")]
    if len(saves) != 1:
        raise StudyError(f"the static bench holds {len(saves)} .save lines, expected one")

    # Let ngspice step gmin and the sources, because the cold point lies far from the bench's tt node set
    _, saved = device_expressions()
    body = []
    for line in lines[1:]:
        if line == SUPPLY_LINE:
            line = f".param vdd={case.vdd:g}"
        elif line == NEWTON_LINE:
            line = "* gmin and source stepping allowed at the crossing"
        elif line == END_LINE:
            body += readout_lines(fine)
        body.append(line)
        if line.startswith(".save "):
            extra = list(split_expressions().values())
            body.append(".save v(sw) " + " ".join(saved + extra))
    header = sim.header(f"static at {case.name}: {case.label}", case.process, case.temperature,
                        resistors=case.resistors)
    return "\n".join([lines[0]] + header[1:] + [f".include {netlist}"] + body) + "\n"


def switch_deck(case):
    """Return a deck of one switch unit, fully on, at each source-drain drop."""
    unit = design.SWITCH
    lines = sim.header(f"one switch unit at {case.name}: {case.label}", case.process, case.temperature,
                       resistors=case.resistors)
    lines += [f"xunit_{index} drain 0 source source sky130_fd_pr__{unit['model']} w={unit['w']:g} "
              f"l={unit['l']:g} nf=1 mult=1" for index in range(unit["fingers_per_unit"])]
    lines += [f"vsource source 0 {case.vdd:g}", f"vdrain drain 0 {case.vdd - SWITCH_DROPS[0]:g}", ".control"]
    for drop in SWITCH_DROPS:
        name = switch_name(drop)
        lines += [f"alter vdrain dc={case.vdd - drop:g}", "op", f"let {name} = -i(vsource)", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_name(drop):
    return f"unit_a_{round(drop * 1000):03d}mv"


# Runs
def run_case(case, out, netlist=NETLIST, timeout=RUN_TIMEOUT, program=None, fine=None):
    """Run one case and return its printed figures, device points and, when cold, the fine sweep
    and the switch unit."""
    folder = Path(out) / case.name
    fine = is_cold(case) if fine is None else fine
    names = FIGURES + point_names() + split_names() + sweep_names() + (fine_names() if fine else [])
    values = sim.simulate(folder, "static", deck(case, netlist=netlist, fine=fine), names, timeout, program=program)
    result = read_static(values, fine)
    if fine:
        units = sim.simulate(folder, "switch", switch_deck(case), [switch_name(drop) for drop in SWITCH_DROPS],
                             timeout, program=program)
        result["switch"] = {drop: units[switch_name(drop)] for drop in SWITCH_DROPS}
    return result


def read_static(values, fine):
    """Sort the printed values of a static run into figures, device points, V(sw) and the fine sweep."""
    missing = [name for name in FIGURES + point_names() + split_names() + sweep_names()
               + (fine_names() if fine else []) if name not in values]
    if missing:
        raise StudyError(f"no value for {', '.join(missing)}")
    result = {
        "figures": {name: values[name] for name in FIGURES},
        "devices": {point: {device: {parameter: values[f"{point}_{device}_{parameter}"]
                                     for parameter in PARAMETERS} for device in DEVICES} for point in POINTS},
        "sw": {point: values[f"{point}_sw_v"] for point in POINTS},
        "split": {name: values[f"zero_split_{name}"] for name in split_expressions()},
        "sweep": [(current / 1000, values[name]) for current, name in zip(sweep_currents_ma(), sweep_names())],
    }
    if fine:
        result["fine"] = [(current / 1000, values[f"fine_v_{current:03d}"], values[f"fine_supply_{current:03d}"])
                          for current in fine_currents_ma()]
    return result


# Headroom
def margins(devices, where="case"):
    """Return V_DS - V_DSAT of every device in V, positive when saturated."""
    missing = [device for device in DEVICES if device not in devices]
    if missing:
        raise StudyError(f"{where}: no operating point of {', '.join(missing)}")
    found = {}
    for device in DEVICES:
        point = devices[device]
        if not isinstance(point, dict):
            raise StudyError(f"{where}/{device}: expected vds and vdsat, got {point!r}")
        for parameter in PARAMETERS:
            finite(f"{where}/{device} {parameter}", point.get(parameter))
        try:
            found[device] = budgets.device_margin(where, device, point)
        except InputError as error:
            raise StudyError(str(error)) from None
    return found


def least(values):
    """Return (device, margin) of the smallest margin."""
    if not values:
        raise StudyError("no devices to compare")
    for device, value in values.items():
        finite(device, value)
    device = min(values, key=values.get)
    return device, values[device]


def linear_point(case, sw):
    """Return the point at which the switch is judged linear: full scale where it is linear there,
    otherwise zero current, or None where it is saturated at both."""
    for point in ("full", "zero"):
        if finite(f"{case.name}: V(sw) at {point}", sw.get(point)) > case.vdd - LINEAR_DROP:
            return point
    return None


def summary(case, result):
    """Return the figures of one case for its row of the table."""
    figures = result["figures"]
    for name in FIGURES:
        finite(f"{case.name}: {name}", figures.get(name))
    found = {point: margins(result["devices"][point], f"{case.name} {point}") for point in POINTS}
    return {
        "zero_ma": figures["zero_ma"],
        "gain_error_pct": figures["gain_error_pct"],
        "pair_offset_mv": figures["pair_offset_mv"],
        "own_offset_mv": own_offset(case, result),
        "pair_offset_fs_mv": figures["pair_offset_fs_mv"],
        "supply_ua": figures["supply_ua"],
        "v0_v": figures["v0_v"],
        "least": {point: least(found[point]) for point in POINTS},
        "m1b": {point: found[point]["m1b"] for point in POINTS},
        "linear": linear_point(case, result["sw"]),
        "sw": dict(result["sw"]),
    }


def own_offset(case, result, r_x=None):
    """Return the pair's own offset at zero current in mV, as the model's pair terms split V(sp) - V(b).

    r_x is R_x of the mismatch characterisation, read from the model's data file when not given.
    """
    split = result.get("split")
    if not isinstance(split, dict):
        raise StudyError(f"{case.name}: no reading of the pair at zero current")
    point = {"nodes": {node: finite(f"{case.name}: V({node}) at zero", split.get(f"{node}_v"))
                       for node in PAIR_NODES}}
    # Scale the first finger's terms to the device, as the model's pair terms take them
    for device in ("m1a", "m1b"):
        count = len(instances(device, SIZES[device]))
        point[device] = {parameter: count * finite(f"{case.name}: {parameter} of {device}",
                                                   split.get(f"{device}_{parameter}"))
                         for parameter in PAIR_PARAMETERS}
    try:
        r_x = measured.values(measured.terms(measured.read()))["driver_resistance"] if r_x is None else r_x
        return budgets.pair_terms(case.name, point, r_x)["offset"] * 1e3
    except (InputError, KeyError) as error:
        raise StudyError(f"{case.name}: {error}") from None


# Switch limit
def units_needed(unit_current, full_scale=FULL_SCALE):
    """Return the switch units that carry full scale at one unit's current."""
    if finite("unit current", unit_current) <= 0:
        raise StudyError(f"unit current {unit_current!r} A is not positive")
    return math.ceil(full_scale / unit_current)


# Rows at a reduced full scale
def best_fit(currents, outputs):
    """Return (slope, intercept) of the least-squares line through the points."""
    if len(currents) != len(outputs):
        raise StudyError(f"{len(currents)} currents against {len(outputs)} outputs")
    if len(currents) < 2:
        raise StudyError("a line needs at least two points")
    currents = [finite("current", value) for value in currents]
    outputs = [finite("output", value) for value in outputs]
    mean_current = sum(currents) / len(currents)
    mean_output = sum(outputs) / len(outputs)
    spread = sum((current - mean_current) ** 2 for current in currents)
    if spread == 0:
        raise StudyError("the currents are all equal")
    slope = sum((current - mean_current) * (output - mean_output)
                for current, output in zip(currents, outputs)) / spread
    return slope, mean_output - slope * mean_current


def rows_at(points, full_scale_ma):
    """Return the gain error, linearity and supply figures with the rows cut at one full scale."""
    table = {}
    for entry in points:
        if len(entry) != 3:
            raise StudyError(f"sweep point {entry!r} is not (current, output, supply)")
        current, output, supply = (finite("sweep point", value) for value in entry)
        key = round(current * 1000, 6)
        if key in table:
            raise StudyError(f"current {key:g} mA appears twice")
        table[key] = (current, output, supply)
    wanted = range(0, full_scale_ma + 1, FINE_STEP_MA)
    missing = [current for current in wanted if current not in table]
    if missing:
        raise StudyError(f"no sweep point at {', '.join(f'{current} mA' for current in missing)}")

    fitted = [table[current] for current in wanted if current >= FIT_START_MA]
    slope, intercept = best_fit([point[0] for point in fitted], [point[1] for point in fitted])
    deviation = max(abs(output - (slope * current + intercept)) for current, output, _ in fitted)
    deviation_pct = deviation / (TARGET_GAIN * full_scale_ma / 1000) * 100
    gain_error_pct = (slope / TARGET_GAIN - 1) * 100
    supply_ua = max(table[current][2] for current in wanted)
    return {
        "full_scale_ma": full_scale_ma,
        "gain_error_pct": gain_error_pct,
        "linearity_pct": deviation_pct,
        "supply_ua": supply_ua,
        "meets": (abs(gain_error_pct) <= GAIN_LIMIT_PCT and deviation_pct <= LINEARITY_LIMIT_PCT
                  and supply_ua < SUPPLY_LIMIT_UA),
    }


def follow_ratio(points):
    """Return the slope of the reading over FOLLOW_HIGH_MA against its slope over FOLLOW_LOW_MA.

    points are (current in A, output in V) of the bench's sweep, in any order.
    """
    table = {}
    for entry in points:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise StudyError(f"sweep point {entry!r} is not (current, output)")
        current, output = (finite("sweep point", value) for value in entry)
        key = round(current * 1000, 6)
        if key in table:
            raise StudyError(f"current {key:g} mA appears twice")
        table[key] = (current, output)
    slopes = []
    for low, high in (FOLLOW_LOW_MA, FOLLOW_HIGH_MA):
        wanted = range(low, high + 1, SWEEP_STEP_MA)
        missing = [current for current in wanted if current not in table]
        if missing:
            raise StudyError(f"no sweep point at {', '.join(f'{current} mA' for current in missing)}")
        slopes.append(best_fit([table[current][0] for current in wanted],
                               [table[current][1] for current in wanted])[0])
    if slopes[0] <= 0:
        raise StudyError(f"the reading falls over {FOLLOW_LOW_MA[0]} to {FOLLOW_LOW_MA[1]} mA "
                         f"({slopes[0]:.4g} V/A), so it follows nothing")
    return slopes[1] / slopes[0]


def follows(points, limit=FOLLOW_LIMIT):
    """Return whether the reading keeps at least limit of its slope at the top of the range."""
    return follow_ratio(points) >= limit


def largest_full_scale(points, candidates=CANDIDATES_MA):
    """Return the rows of the largest full scale that meets them, or None."""
    found = None
    for full_scale_ma in candidates:
        rows = rows_at(points, full_scale_ma)
        if rows["meets"] and (found is None or full_scale_ma > found["full_scale_ma"]):
            found = rows
    return found


# Tables and document
def rst_table(header, rows):
    return study.table([str(cell) for cell in header], [[str(cell) for cell in row] for row in rows])


def saturation(m1b):
    if m1b["zero"] > 0 and m1b["full"] > 0:
        return "yes"
    if m1b["zero"] > 0:
        return "at 0 mA only"
    if m1b["full"] > 0:
        return "at 100 mA only"
    return "no"


def summaries(results):
    found = {}
    for case in CASES:
        if case.name not in results:
            raise StudyError(f"no result for {case.name}")
        found[case.name] = summary(case, results[case.name])
    return found


def against(zero_ma, reference_ma):
    """Return zero_ma against the reference in percent."""
    if finite("reference zero_ma", reference_ma) <= 0:
        raise StudyError(f"reference zero_ma {reference_ma!r} mA is not positive")
    return (finite("zero_ma", zero_ma) / reference_ma - 1) * 100


def table(results):
    """Return the bench's own figures as an RST table, one row per case."""
    header = ["Case", "Corner", "v0 at 2 V/A", "zero_ma", "Against tt", "Gain error", "V(sp) - V(b)", "Own offset",
              "Supply"]
    if REFERENCE.name not in results:
        raise StudyError(f"no result for {REFERENCE.name}")
    reference = results[REFERENCE.name].get("zero_ma")
    rows = []
    for case in CASES:
        if case.name not in results:
            raise StudyError(f"no result for {case.name}")
        values = results[case.name]
        for name in ("v0_v", "zero_ma", "gain_error_pct", "pair_offset_mv", "own_offset_mv", "supply_ua"):
            finite(f"{case.name}: {name}", values.get(name))
        rows.append([case.name, case.label, f"{values['v0_v'] / TARGET_GAIN * 1e3:.2f} mA",
                     f"{values['zero_ma']:.2f} mA", f"{against(values['zero_ma'], reference):+.1f} %",
                     f"{values['gain_error_pct']:+.2f} %", f"{values['pair_offset_mv']:+.3f} mV",
                     f"{values['own_offset_mv']:+.3f} mV", f"{values['supply_ua']:.1f} uA"])
    return rst_table(header, rows)


def headroom_table(results):
    """Return the least margin, M1B's margin and the switch's state, one row per case."""
    header = ["Case", "Least at 0 mA", "Least at 100 mA", "M1B at 0 mA", "M1B at 100 mA", "M1B saturated",
              "V(sw) at 100 mA"]
    rows = []
    for case, row in zip(CASES, summaries(results).values()):
        zero, full = row["least"]["zero"], row["least"]["full"]
        state = "linear" if row["linear"] == "full" else "saturated"
        rows.append([case.name, f"{zero[0].upper()} {zero[1] * 1e3:.0f} mV",
                     f"{full[0].upper()} {full[1] * 1e3:.0f} mV",
                     f"{row['m1b']['zero'] * 1e3:.0f} mV", f"{row['m1b']['full'] * 1e3:.0f} mV",
                     saturation(row["m1b"]), f"{row['sw']['full']:.3f} V ({state})"])
    return rst_table(header, rows)


def switch_table(results):
    """Return the current of one switch unit and the units that full scale needs, per cold case."""
    header = ["Case"] + [f"Unit at {drop * 1e3:.0f} mV" for drop in SWITCH_DROPS] + \
             [f"Units at {drop * 1e3:.0f} mV" for drop in SWITCH_DROPS]
    rows = []
    for case in COLD_CASES:
        if "switch" not in results.get(case.name, {}):
            raise StudyError(f"no switch unit result for {case.name}")
        found = results[case.name]["switch"]
        rows.append([case.name] + [f"{finite(case.name, found[drop]) * 1e6:.1f} uA" for drop in SWITCH_DROPS]
                    + [str(units_needed(found[drop])) for drop in SWITCH_DROPS])
    return rst_table(header, rows)


def full_scale_table(results):
    """Return the largest full scale that meets the rows, per cold case."""
    header = ["Case", "Largest full scale", "Gain error", "Deviation", "Supply",
              "Gain error, deviation, supply at 100 mA", "Slope at the top"]
    rows = []
    for case in COLD_CASES:
        if "fine" not in results.get(case.name, {}):
            raise StudyError(f"no fine sweep for {case.name}")
        if "sweep" not in results[case.name]:
            raise StudyError(f"no sweep of the bench for {case.name}")
        points = results[case.name]["fine"]
        best = largest_full_scale(points)
        full = rows_at(points, 100)
        tail = (f"{full['gain_error_pct']:+.1f} %, {full['linearity_pct']:.2f} %, {full['supply_ua']:.0f} uA")
        slope = f"{follow_ratio(results[case.name]['sweep']):.2f}"
        if best is None:
            rows.append([case.name, "none", "", "", "", tail, slope])
        else:
            rows.append([case.name, f"{best['full_scale_ma']} mA", f"{best['gain_error_pct']:+.1f} %",
                         f"{best['linearity_pct']:.2f} %", f"{best['supply_ua']:.0f} uA", tail, slope])
    return rst_table(header, rows)


def findings(results):
    """Return the sentences on M1B and the pair offset that the tables support."""
    rows = summaries(results)
    unsaturated = [name for name, row in rows.items() if saturation(row["m1b"]) != "yes"]
    if unsaturated:
        first = f"M1B leaves saturation at {', '.join(unsaturated)}."
    else:
        first = "M1B is saturated at zero current and at 100 mA in every case."
    over_rows = {name: row for name, row in rows.items() if abs(row["own_offset_mv"]) >= OFFSET_LIMIT_MV}
    over = [f"{name} ({row['own_offset_mv']:+.2f} mV, least margin {row['least']['zero'][0].upper()} "
            f"{row['least']['zero'][1] * 1e3:.0f} mV)" for name, row in over_rows.items()]
    if over:
        listed = over[0] if len(over) == 1 else f"{', '.join(over[:-1])} and {over[-1]}"
        second = f"The pair's own offset at zero current reaches {OFFSET_LIMIT_MV:g} mV or more at {listed}."
        # Name the higher supply when a fast and hot case is over
        if over_rows.keys() & {case.name for case in HOT_CASES}:
            second += f" {HIGH_SUPPLY_NOTE}"
    else:
        second = f"The pair's own offset at zero current stays under {OFFSET_LIMIT_MV:g} mV in every case."
    return textwrap.fill(f"{first} {second}", width=80)


def document(results, started, elapsed, command=COMMAND):
    unit = design.SWITCH
    figures = {name: dict(results[name]["figures"], own_offset_mv=row["own_offset_mv"])
               for name, row in summaries(results).items()}
    return f"""Static bench at the crossings
=============================

The sensor holds node B at node A (``sw``) through the pair M1A/M1B. The g1
driver sets the pair's gates so that the drain of M1B (``x``) sits at a copy of
the level of C, and the pedestal then follows from the replica R_p. The
sign-off runs the static bench at the five process corners at 27 C and 1.2 V.
This page holds the same bench on the schematic netlist at the cold crossings
(tt, ss and sf at -40 C), at the fast and hot crossings (ff and fs at
125 C and 1.14 V) and at every process corner against high and against low
resistors (27 C, 1.2 V), with the case's models and ``.temp`` in each deck. The
tt case at 27 C and 1.2 V is run with them as the reference.

How the deck differs from the bench
-----------------------------------

The deck is the static bench, read at every run, with these changes:

* ngspice may step gmin and the sources at the operating point, because Newton
  alone does not reach the cold point from the bench's node set, which holds
  the tt levels.
* V(sw) and the V_DS and V_DSAT of the devices are saved during the bench's
  own 10 mA sweep and read at its first point (zero current) and its last
  (100 mA).
* At the cold cases the load is swept again in {FINE_STEP_MA} mA steps after the bench
  has printed its figures.

The bench's own figures come from its own 10 mA sweep, as in sign-off.

A resistor corner swaps the kit's nominal resistor parameters for its high or
low set, which hold the sheet and head values of res_xhigh_po (2300 and
1700 ohm per square against 2000). The kit's rescap files of the same corner
hold only diffusion, contact and metal values and the capacitor corner, which
the schematic does not use at DC, so they stay typical.

Note that ngspice applies only the heads' temperature coefficient of the
res_xhigh_po resistors, so the sense resistor and the ladder sit near their
27 C values in these runs. The zero reading is a ratio of currents and does not
depend on them, but the gain error does.

Results
-------

The tables were made by ``{command}`` on
{started}, and the runs took {elapsed:.0f} s. You run the same command from the
repository root to repeat it.

The first table holds the bench's figures. zero_ma divides the output at zero
current (v0) by the best-fit slope over 10 to 100 mA and is compared with the
tt case in the first row. Where the power switch cannot carry 100 mA the slope
collapses, so zero_ma and the gain error there say more about the switch than
about the pedestal, and v0 read at 2 V/A is the figure to compare with 27 C.
V(sp) - V(b) is read at zero current. The last {design.PAIR_A_FINGERS} of M1B's fingers take
their source from A, so B sits above sp by design. The own offset is V(sp) - V(b)
less that split, as the model's pair terms give it from the run's nodes and the
first fingers of M1A and M1B (the driver's input error and the V_SD difference
of the halves, after the body effect).

{table(figures)}

The second table gives the headroom V_DS - V_DSAT, positive when the device is
saturated, of M1A, M1B, M2A, M3A, M2B, M3B, M6, MN and the driver's MDA, MDB,
MLA and MLB, with the device that keeps the least. Each device is read at its
first finger. The driver's tail is a resistor (rt) and has no margin to keep.
The switch counts as linear while V(sw) stays within {LINEAR_DROP * 1e3:.0f} mV of the supply
at 100 mA.

{findings(results)}

{headroom_table(results)}

Switch limit at the cold cases
------------------------------

One switch unit is {unit['fingers_per_unit']} fingers of {unit['model']} (w = {unit['w']:g} um, l = {unit['l']:g} um)
with its gate at 0 V and its source and N-well at the case's supply. The table
gives its current at each source-drain drop and the units that {FULL_SCALE * 1e3:.0f} mA needs at
that current. The array has {design.SWITCH_UNITS} units.

{switch_table(results)}

Largest full scale at the cold cases
------------------------------------

The load is swept from 0 to 100 mA in {FINE_STEP_MA} mA steps. A full scale I_fs from
{CANDIDATES_MA[0]} to {CANDIDATES_MA[-1]} mA meets the rows when all of these hold:

* the best-fit line over {FIT_START_MA} mA to I_fs is within {GAIN_LIMIT_PCT:.0f} % of 2 V/A (row
  gain_error_untrimmed),
* no point of that range lies further than {LINEARITY_LIMIT_PCT:.0f} % of 2 V/A times I_fs from the
  line,
* the supply current stays under {SUPPLY_LIMIT_UA:.0f} uA at every point up to I_fs.

Note that the deviation is a static stand-in for the linearity row, which is
defined over the on-time of a ramp. The ramp bench is not run here. The sixth
column gives the same three figures with I_fs at 100 mA. The last column is the
slope of the best-fit line over {FOLLOW_HIGH_MA[0]} to {FOLLOW_HIGH_MA[1]} mA of the bench's own sweep against
its slope over {FOLLOW_LOW_MA[0]} to {FOLLOW_LOW_MA[1]} mA. Where it falls under {FOLLOW_LIMIT:g}, the reading
has stopped following the current. The test of the crossings requires at least {FOLLOW_LIMIT:g}
at {" and ".join(FOLLOW_CASES)}.

{full_scale_table(results)}
"""


# Command
def instance_names():
    """Return the instances whose vectors the deck saves."""
    _, saved = device_expressions()
    return sorted({vector.split(".")[2] for vector in saved})


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Static bench at the crossings.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=sim.MAX_JOBS)
    parser.add_argument("--no-document", action="store_true")
    args = parser.parse_args(argv)
    command = command_line("aracs.study.crossings", sys.argv[1:] if argv is None else argv)
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    clock = time.monotonic()

    # Check the netlist before any run
    try:
        check_instances(Path(NETLIST).read_text(), instance_names())
    except (OSError, StudyError) as error:
        say(f"error: {error}")
        return 1

    # Run every case
    say(f"{len(CASES)} cases into {args.out}")
    tasks = {case.name: (lambda case=case: run_case(case, args.out)) for case in CASES}
    try:
        results = sim.run_all(tasks, args.jobs, say)
        rows = summaries(results)
        text = document(results, started, time.monotonic() - clock, command)
    except sim.SimError as error:
        say(f"error: {error}")
        return 1

    # Report every case
    reference = rows[REFERENCE.name]["zero_ma"]
    for case in CASES:
        row = rows[case.name]
        say(f"{case.name}: zero_ma {row['zero_ma']:.3f} mA ({against(row['zero_ma'], reference):+.1f} % against tt), "
            f"gain error {row['gain_error_pct']:+.2f} %, V(sp) - V(b) {row['pair_offset_mv']:+.3f} mV, own offset "
            f"{row['own_offset_mv']:+.3f} mV "
            f"(at 100 mA {row['pair_offset_fs_mv']:+.3f} mV), supply {row['supply_ua']:.1f} uA")
        for point, label in (("zero", "0 mA"), ("full", "100 mA")):
            device, margin = row["least"][point]
            say(f"{case.name}: at {label} least margin {device.upper()} {margin * 1e3:.0f} mV, "
                f"M1B {row['m1b'][point] * 1e3:.0f} mV, V(sw) {row['sw'][point]:.3f} V")
        say(f"{case.name}: M1B saturated: {saturation(row['m1b'])}")
    for case in COLD_CASES:
        best = largest_full_scale(results[case.name]["fine"])
        units = ", ".join(f"{units_needed(results[case.name]['switch'][drop])} at {drop * 1e3:.0f} mV"
                          for drop in SWITCH_DROPS)
        say(f"{case.name}: switch units for 100 mA {units}; largest full scale "
            f"{'none' if best is None else str(best['full_scale_ma']) + ' mA'}; slope at the top "
            f"{follow_ratio(results[case.name]['sweep']):.2f} of the slope from 10 to 70 mA")
    if not args.no_document:
        DOCUMENT.write_text(text)
        say(f"wrote {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
