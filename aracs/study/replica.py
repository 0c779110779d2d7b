"""Replica pedestal against its device curves."""

import argparse
import sys
import textwrap
import time
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

from aracs import design
from aracs.model import InputError, measured, number, transfer
from aracs.sim import SimError
from aracs.study import (BIAS, MAX_JOBS, NETLIST, SIGNOFF_CASES, SIZES, STATIC_BENCH, StudyError, bench,
                         check_instances, command_line, finite, header, instances, ngspice, run_all, simulate,
                         table)

SWITCH_MODEL = f"sky130_fd_pr__{design.SWITCH['model']}"
REPLICA_MODEL = f"sky130_fd_pr__{design.REPLICA['model']}"
STEP = 0.005
SPAN = 0.25
GRID = tuple(round(index * STEP, 9) for index in range(int(round(SPAN / STEP)) + 1))
CURRENTS = transfer.GROWTH_CURRENTS
TABLE_CASES = SIGNOFF_CASES
SCHEMATIC_CASES = [case for case in SIGNOFF_CASES if case.name in ("tt", "sf")]
UNIT_FILE = "unit.txt"
CHAIN_FILE = "chain.txt"
SWEEP_FILE = "sweep.txt"

# Agreement of the model with the schematic over 0 to 100 mA
RESISTANCE_TOLERANCE = 0.02
PEDESTAL_TOLERANCE = 0.05e-6
KCL_TOLERANCE = 5e-9

OUTPUT = SIZES["m6"]
SENSE = {"model": "pfet_01v8", "fingers": design.SWITCH["fingers_per_unit"]}
M1B_FINGERS = instances("m1b", SIZES["m1b"])
SWEEP_DEVICES = {
    "i_m6": [(name, OUTPUT) for name in instances("m6", OUTPUT)],
    "i_ms": [(name, SENSE) for name in instances("ms", SENSE)],
    # sum M1B's fingers, because R_x adds the driver's input error to its sink's current
    "i_m1b": [(name, SIZES["m1b"]) for name in M1B_FINGERS],
    # the fingers on sp alone carry the replica's current
    "i_rep": [(name, SIZES["m1b"]) for name in M1B_FINGERS[:design.PAIR_SP_FINGERS]],
    "i_m1a": [("xm2a", SIZES["m2a"])],
}
SWEEP_NODES = {"v_sw": "v(sw)", "v_sp": "v(xdut.sp)", "v_b": "v(xdut.b)", "v_out": "v(out)"}


def say(text):
    print(f"replica: {text}", flush=True)


# Device tables of one corner
def chain_lines(prefix, top, bottom, wells_on_sources):
    """Return one replica chain of single fingers from top to bottom, gates on q."""
    stages = design.REPLICA["series"]
    nodes = [top] + [f"{prefix}{index}" for index in range(1, stages)] + [bottom]
    lines = []
    for index in range(stages):
        well = nodes[index] if wells_on_sources else bottom
        lines.append(f"x{prefix}_{index} {nodes[index + 1]} q {nodes[index]} {well} {REPLICA_MODEL} "
                     f"w={design.REPLICA['w']:g} l={design.REPLICA['l']:g} nf=1 mult=1")
    return lines


def table_current(path=measured.DATA):
    """Return the replica's share of I_b at zero current and tt, from the model on the measured terms.

    The chains are tabled at this current, so that the model's resistor of the
    table's drop holds near the replica's own current.
    """
    try:
        terms = measured.values(measured.terms(measured.read(path)))
        r_p = design.REPLICA_RATIO * design.SENSE_RATIO * terms["switch_resistance"]
        g_m = number("m1_transconductance", terms["m1_transconductance"], positive=True)
        found = transfer.split(BIAS, r_p, transfer.A_FRACTION, BIAS / g_m)
    except (InputError, KeyError) as error:
        raise StudyError(f"{path}: no switch resistance or pair g_m of the mismatch characterisation: "
                         f"{error}") from None
    return found.replica_current


def table_deck(case, current=BIAS):
    """Return the deck of one switch unit and of one replica chain at current over its chains."""
    vdd = case.vdd
    chain_current = current / design.REPLICA_CHAINS
    lines = header("replica device tables", case)
    lines += [f"vvin vin 0 {vdd:g}", "vq q 0 0", f"vd d 0 {vdd:g}", f"vtop top 0 {vdd:g}"]

    # Switch unit with its well on its source
    lines += [f"xunit_{index} d q vin vin {SWITCH_MODEL} w={design.SWITCH['w']:g} l={design.SWITCH['l']:g} nf=1 mult=1"
              for index in range(design.SWITCH["fingers_per_unit"])]

    # Replica chains, the drawn one with its wells on sp and one with each well on its source
    lines += chain_lines("w", "top", "sp", False) + [f"isp sp 0 {chain_current:g}"]
    lines += chain_lines("s", "top", "ss", True) + [f"iss ss 0 {chain_current:g}"]

    low = vdd - SPAN
    lines += [
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vd {vdd:g} {low:g} {-STEP:g}",
        "let unit_current = i(vd)",
        f"wrdata {UNIT_FILE} unit_current",
        f"dc vtop {vdd:g} {low:g} {-STEP:g}",
        "let replica_drop = v(top) - v(sp)",
        "let replica_drop_wells_on_sources = v(top) - v(ss)",
        f"wrdata {CHAIN_FILE} replica_drop replica_drop_wells_on_sources",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_columns(text, names, where):
    """Return {name: list} of a wrdata file with a single scale and vector names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise StudyError(f"{where}: no data rows")
    columns = rows[0]
    missing = [name for name in names if name not in columns[1:]]
    if missing:
        raise StudyError(f"{where}: no column {', '.join(missing)}")
    found = {name: [] for name in [columns[0]] + list(names)}
    for number, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(columns):
            raise StudyError(f"{where}: line {number} has {len(cells)} values, expected {len(columns)}")
        try:
            row = dict(zip(columns, (float(cell) for cell in cells)))
        except ValueError:
            raise StudyError(f"{where}: line {number} is garbled: {' '.join(cells)!r}") from None
        for name in found:
            found[name].append(finite(f"{where}: line {number}, {name}", row[name]))
    found["scale"] = found.pop(columns[0])
    return found


def drops_below(scale, vdd, grid, where):
    """Fail unless a swept source ran exactly over vdd minus the grid."""
    if len(scale) != len(grid):
        raise StudyError(f"{where}: {len(scale)} points, expected {len(grid)}")
    for value, expected in zip(scale, grid):
        if abs(vdd - value - expected) > 1e-9:
            raise StudyError(f"{where}: swept to {value:g} V where {vdd - expected:g} V was due")


def read_tables(unit_text, chain_text, case):
    """Return the tables of one corner as the replica section holds them."""
    unit = parse_columns(unit_text, ["unit_current"], f"{case.name} {UNIT_FILE}")
    chain = parse_columns(chain_text, ["replica_drop", "replica_drop_wells_on_sources"],
                          f"{case.name} {CHAIN_FILE}")
    drops_below(unit["scale"], case.vdd, GRID, f"{case.name} {UNIT_FILE}")
    drops_below(chain["scale"], case.vdd, GRID, f"{case.name} {CHAIN_FILE}")

    # A unit that does not conduct from source to drain, or a replica that does not drop, is a broken deck
    current = unit["unit_current"]
    if abs(current[0]) > 1e-9 or any(later <= earlier for earlier, later in zip(current, current[1:])):
        raise StudyError(f"{case.name}: unit current does not rise from zero with V_SD")
    # Let the drawn chain drop more than the sweep's span far below vin, but never the whole supply.
    # With each well on its source the chain runs out of overdrive near the end of the sweep at sf,
    # and its sink then drives the low end below ground, so that column must only be positive.
    if any(value <= 0 or value >= case.vdd for value in chain["replica_drop"]):
        raise StudyError(f"{case.name}: replica_drop leaves 0 to {case.vdd:g} V")
    if any(value <= 0 for value in chain["replica_drop_wells_on_sources"]):
        raise StudyError(f"{case.name}: replica_drop_wells_on_sources is not positive")
    tables = {"below_vin": list(GRID), "unit_current": current, "replica_drop": chain["replica_drop"],
              "replica_drop_wells_on_sources": chain["replica_drop_wells_on_sources"]}
    return {name: {"unit": unit_name, "values": tables[name]} for name, unit_name in measured.REPLICA_UNITS.items()}


# Static sweep of the schematic
def device_current(instance, size):
    return f"@m.xdut.{instance}.msky130_fd_pr__{size['model']}[id]"


def sweep_vectors():
    """Return {name: expression} of every figure that the sweep writes."""
    vectors = dict(SWEEP_NODES)
    vectors["i_vin"] = "i(vvin)"
    for name, parts in SWEEP_DEVICES.items():
        vectors[name] = " + ".join(device_current(instance, size) for instance, size in parts)
    return vectors


def sweep_deck(case, netlist=NETLIST, static=STATIC_BENCH):
    """Return the static bench's sweep of the schematic with the replica's figures written out."""
    vectors = sweep_vectors()
    saves = sorted({device_current(instance, size) for parts in SWEEP_DEVICES.values() for instance, size in parts})
    high = CURRENTS[-1]
    step = CURRENTS[1] - CURRENTS[0]
    lines = header("replica study", case)
    lines += bench(netlist, case.vdd, 0.0, static)
    lines.append(".save all " + " ".join(saves))
    lines += [
        ".control",
        # Newton alone from the node set, then each point from the one before, as the static bench runs
        "optran 1 0 0 0 1u 0",
        "unset ngbehavior",
        "echo \"*ng_script\" > compat.cir",
        "source compat.cir",
        f"dc il 0 {high:g} {step:g}",
    ]
    lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {SWEEP_FILE} {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(text, case):
    """Return the replica's figures at every swept current of one case."""
    columns = parse_columns(text, list(sweep_vectors()), f"{case.name} {SWEEP_FILE}")
    if len(columns["scale"]) != len(CURRENTS):
        raise StudyError(f"{case.name}: the sweep stopped after {len(columns['scale'])} of {len(CURRENTS)} points")
    points = []
    for index, expected in enumerate(CURRENTS):
        row = {name: values[index] for name, values in columns.items()}
        where = f"{case.name} at {expected * 1e3:g} mA"
        if abs(row["scale"] - expected) > 1e-9:
            raise StudyError(f"{where}: swept current {row['scale']:g} A")
        if row["i_m1b"] <= 0 or row["i_m6"] <= 0 or row["i_ms"] <= 0:
            raise StudyError(f"{where}: M1B, M6 or MS carries no current, the loop is open")

        # Check the summed finger currents by KCL at B and at vin, which feeds MP1 (i_L + I_b) and MS
        if abs(row["i_ms"] - row["i_m1a"] - row["i_m6"]) > KCL_TOLERANCE:
            raise StudyError(f"{where}: MS carries {row['i_ms']:.6g} A against M1A and M6 "
                             f"{row['i_m1a'] + row['i_m6']:.6g} A")
        supplied = -row["i_vin"] - expected - row["i_m1b"]
        if abs(row["i_ms"] - supplied) > KCL_TOLERANCE:
            raise StudyError(f"{where}: MS carries {row['i_ms']:.6g} A against {supplied:.6g} A from vin")
        if row["i_rep"] <= 0:
            raise StudyError(f"{where}: the fingers of M1B on sp carry no current")
        drop = row["v_sw"] - row["v_sp"]
        points.append({
            "current": expected,
            "switch_drop": case.vdd - row["v_sw"],
            "pedestal_drop": drop,
            "pedestal_resistance": drop / row["i_rep"],
            "bias_current": row["i_rep"],
            "m1b_current": row["i_m1b"],
            "pedestal_voltage": row["v_sw"] - row["v_b"],
            "sense_current": row["i_ms"],
            "output_current": row["i_m6"],
            "pedestal": row["i_m6"] - expected / design.SENSE_RATIO,
            "pair_offset": row["v_b"] - row["v_sp"],
            "output_voltage": row["v_out"],
        })
    return points


# Model against the schematic
def model_growth(tables, offsets=None, current=BIAS):
    """Return the model's growth from one corner's tables, with MS moved by {i_L: V_sp - V_B} if given."""
    unit_current, replica_drop, _ = transfer.table_curves(tables, "tables", BIAS / current)
    pair_offset = None
    if offsets is not None:
        found = {round(current, 9): value for current, value in offsets.items()}

        def pair_offset(current):
            key = round(current, 9)
            if key not in found:
                raise InputError(f"no pair offset at {current * 1e3:g} mA")
            return found[key]

    return transfer.replica_growth(unit_current, replica_drop, BIAS, design.SENSE_RATIO, CURRENTS, pair_offset, SPAN)


def schematic_growth(points):
    """Return the gain and linearity terms of the schematic's own pedestal."""
    model_points = [transfer.Point(point["current"], point["switch_drop"], point["pedestal_drop"],
                                   point["sense_current"], point["pedestal"], point["bias_current"],
                                   point["pedestal_voltage"])
                    for point in points]
    return transfer.growth_terms(model_points, design.SENSE_RATIO)


def best_fit(x, y):
    """Return the slope of the best-fit line over 10 to 100 mA, the static bench's gain_vpa."""
    low, high = transfer.FIT_RANGE
    pairs = [(a, b) for a, b, current in zip(x, y, CURRENTS) if low - 1e-9 <= current <= high + 1e-9]
    mean_x = sum(a for a, _ in pairs) / len(pairs)
    mean_y = sum(b for _, b in pairs) / len(pairs)
    return (sum((a - mean_x) * (b - mean_y) for a, b in pairs)
            / sum((a - mean_x) ** 2 for a, _ in pairs))


def measured_shift(point, model):
    """Return the schematic's shift of MS's V_SD beyond the model's point without a pair offset.

    The schematic's V_A - V_B less the model's V_pe holds the pair's own offset,
    the drift of M1B's current from I_b that the driver's input error on R_x
    causes, and the model's own error in V_pe.
    """
    return point["pedestal_voltage"] - model.pedestal_voltage


def rise(growth, figure):
    return getattr(growth.points[-1], figure) - getattr(growth.points[0], figure)


def compare(tables, points, current=BIAS):
    """Return the growths of R_p and I_p from 0 to 100 mA, the verdicts and the split of the gain."""
    try:
        balanced = model_growth(tables, current=current)
        offset = model_growth(tables, {point["current"]: measured_shift(point, balanced.at(point["current"]))
                                       for point in points}, current)
        schematic = schematic_growth(points)
    except InputError as error:
        raise StudyError(str(error)) from None
    resistance = {"schematic": rise(schematic, "pedestal_resistance"), "model": rise(offset, "pedestal_resistance")}
    pedestal = {"schematic": rise(schematic, "pedestal"), "model": rise(offset, "pedestal"),
                "balanced": rise(balanced, "pedestal")}

    # Gain of the reading, and the part of it that the output stage gives without the pedestal
    readings = [point["output_voltage"] for point in points]
    gain = best_fit([point["current"] for point in points], readings)
    transresistance = best_fit([point["output_current"] for point in points], readings) / design.SENSE_RATIO
    return {
        "balanced": balanced,
        "offset": offset,
        "schematic": schematic,
        "resistance": resistance,
        "pedestal": pedestal,
        "gain_vpa": gain,
        "transresistance": transresistance,
        "resistance_meets": abs(resistance["model"] - resistance["schematic"])
        <= RESISTANCE_TOLERANCE * abs(resistance["schematic"]),
        "pedestal_meets": abs(pedestal["model"] - pedestal["schematic"]) <= PEDESTAL_TOLERANCE,
    }


def verdict(meets):
    return "meets" if meets else "MISSES"


# Tables and document
def corner_table(curves, current=BIAS):
    """Model terms at every corner of the device tables, no pair offset."""
    body = []
    for name, tables in curves.items():
        unit_current, replica_drop, wells_on_sources = transfer.table_curves(tables, name, BIAS / current)
        drawn = transfer.replica_growth(unit_current, replica_drop, BIAS, design.SENSE_RATIO, CURRENTS, None, SPAN)
        plain = transfer.replica_growth(unit_current, wells_on_sources, BIAS, design.SENSE_RATIO, CURRENTS,
                                        None, SPAN)
        fixed = transfer.replica_growth(unit_current, transfer.fixed_drop(replica_drop), BIAS,
                                        design.SENSE_RATIO, CURRENTS, None, SPAN)
        body.append([name, f"{drawn.at(0.0).pedestal_resistance:.0f}", f"{rise(drawn, 'pedestal_resistance'):.0f}",
                     f"{drawn.at(0.0).pedestal * 1e6:.2f}", f"{rise(drawn, 'pedestal') * 1e6:+.3f}",
                     f"{drawn.gain * 100:+.3f}", f"{drawn.linearity * 100:.3f}", f"{plain.gain * 100:+.3f}",
                     f"{fixed.gain * 100:+.2f}"])
    return table(["Corner", "R_p at 0 (ohm)", "R_p rise (ohm)", "I_p at 0 (uA)", "I_p rise (uA)", "Gain (%)",
                  "Linearity (%)", "Gain, wells on sources (%)", "Gain, fixed V_p (%)"], body)


def points_table(points, growth):
    body = []
    for point, model in zip(points, growth.points):
        body.append([f"{point['current'] * 1e3:.0f}", f"{point['switch_drop'] * 1e3:.2f}",
                     f"{point['pedestal_resistance']:.1f}", f"{model.pedestal_resistance:.1f}",
                     f"{point['pedestal'] * 1e6:.3f}", f"{model.pedestal * 1e6:.3f}",
                     f"{point['pair_offset'] * 1e3:+.3f}"])
    return table(["i_L (mA)", "MP1 V_SD (mV)", "R_p (ohm)", "R_p, model", "I_p (uA)", "I_p, model (uA)",
                  "V_B - V_sp (mV)"], body)


def comparison_table(comparisons):
    body = []
    for name, result in comparisons.items():
        resistance, pedestal = result["resistance"], result["pedestal"]
        body.append([name, f"{resistance['schematic']:.1f}", f"{resistance['model']:.1f}",
                     verdict(result["resistance_meets"]), f"{pedestal['schematic'] * 1e6:+.3f}",
                     f"{pedestal['model'] * 1e6:+.3f}", f"{pedestal['balanced'] * 1e6:+.3f}",
                     verdict(result["pedestal_meets"])])
    return table(["Case", "R_p rise (ohm)", "Model", "R_p", "I_p rise (uA)", "Model", "Model alone",
                  "I_p"], body)


def terms_table(comparisons):
    body = []
    for name, result in comparisons.items():
        for label, key in (("schematic", "schematic"), ("model with the schematic's B", "offset"),
                           ("model alone", "balanced")):
            growth = result[key]
            body.append([name, label, f"{growth.gain * 100:+.3f}", f"{growth.linearity * 100:.3f}"])
    return table(["Case", "Source", "Gain term (%)", "Linearity term (%)"], body)


def gain_table(comparisons):
    body = []
    for name, result in comparisons.items():
        pair = result["offset"].gain - result["balanced"].gain
        body.append([name, f"{result['gain_vpa']:.4f}", f"{(result['gain_vpa'] / 2 - 1) * 100:+.2f}",
                     f"{result['transresistance']:.4f}", f"{result['schematic'].gain * 100:+.2f}",
                     f"{pair * 100:+.2f}", f"{result['balanced'].gain * 100:+.2f}"])
    return table(["Case", "Gain (V/A)", "Gain error (%)", "v_out / i_M6 / K (V/A)", "Pedestal term (%)",
                  "Shift of B (%)", "Replica (%)"], body)


def paragraph(text):
    """Wrap text at 80 columns with no line starting with a sign, which reStructuredText could misread."""
    lines = textwrap.wrap(text, width=80)
    for index in range(1, len(lines)):
        while lines[index][:1] in "-+=*" and " " in lines[index - 1]:
            head, word = lines[index - 1].rsplit(" ", 1)
            lines[index - 1], lines[index] = head, f"{word} {lines[index]}"
    return "\n".join(lines)


def gain_sentence(name, result):
    pair = result["offset"].gain - result["balanced"].gain
    return (f"At {name} the reading's gain is {result['gain_vpa']:.4f} V/A "
            f"({(result['gain_vpa'] / 2 - 1) * 100:+.2f}%). The output stage gives "
            f"{result['transresistance']:.4f} V/A ({(result['transresistance'] / 2 - 1) * 100:+.2f}%) and the "
            f"pedestal {result['schematic'].gain * 100:+.2f}%, of which the shift of B beyond the model gives "
            f"{pair * 100:+.2f}% and the replica {result['balanced'].gain * 100:+.2f}%.")


def shown(path):
    """Return a path relative to the work tree where it lies inside it."""
    path = Path(path).resolve()
    root = NETLIST.parents[1]
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def document(curves, comparisons, points, command, started, elapsed, static=STATIC_BENCH, current=BIAS):
    stamp = measured.stamp(started)
    replica = design.REPLICA
    fingers = replica["series"] * design.REPLICA_CHAINS
    cases = " and ".join(case.name for case in SCHEMATIC_CASES)
    intro = [
        f"The pedestal element R_p is a replica of the power switch: {fingers} single fingers of "
        f"pfet_01v8 ({replica['w']:g} / {replica['l']:g} um, gate on ``q``) in {design.REPLICA_CHAINS} chains of "
        f"{replica['series']}, from node A (``sw``) to the pedestal node ``sp``, with every N-well on ``sp``. "
        f"R_p is therefore {replica['series']} / {replica['parallel']} R_u = {design.REPLICA_RATIO:.3g} R_MS. "
        f"M1B's {design.PAIR_SP_FINGERS} fingers on ``sp`` draw their current through it and its other "
        f"{design.PAIR_A_FINGERS} fingers draw theirs from A directly, so B settles V_pe under A, a little less "
        f"than the replica's drop V_p. At zero current A sits at ``vin``, so the replica and the sense unit MS "
        f"see the same V_SG, and the pedestal is I_p = V_pe / R_MS - I_b.",
        "As the inductor current rises, A falls by MP1's V_SD (V_A), the replica's V_SG falls with it and R_p "
        "grows. MS then runs at V_SD = V_A + V_p, further into triode, where its incremental conductance is "
        "lower. In a square-law triode model the two effects cancel exactly, so what is left comes from the "
        "short-channel behaviour of the devices and must be read from device curves. The model "
        "(``aracs/model/transfer.py``) finds V_A where K units carry i_L + I_b, takes the replica as a "
        "resistor of V_p(V_A) / I_b from its drop at I_b, divides M1B's current between its fingers on sp and "
        "on A with an exponential law of slope I_b / g_m, and gives I_p = i_MS - i_L / K - I_b with MS at "
        "V_SD = V_A + V_pe.",
        "The growth of I_p is read as two terms of the reading, both input-referred. The gain term is the "
        "best-fit slope of K I_p against i_L over 10 to 100 mA (a part of 2 V/A). The linearity term is the "
        "largest deviation of K I_p from that line at the same points, in percent of the 100 mA full scale.",
        f"You run the study with ``python -m aracs.study.replica``. It writes this page and section "
        f"``replica`` of ``aracs/model/measured.json``, which ``python -m aracs.model`` reads. The figures "
        f"below were made by ``{command}`` on {stamp}, and the {len(TABLE_CASES) + len(SCHEMATIC_CASES)} "
        f"runs took {elapsed:.0f} s. Each run keeps its deck, log and data in a folder of its own under the "
        f"output folder.",
    ]
    curves_text = [
        f"The device curves are ngspice tables at 27 C, not a fitted form. One switch unit "
        f"({design.SWITCH['fingers_per_unit']} fingers of {design.SWITCH['w']:g} / {design.SWITCH['l']:g} um, "
        f"well on its source, V_SG = 1.2 V) is swept over 0 to {SPAN * 1e3:.0f} mV of V_SD in {STEP * 1e3:g} mV "
        f"steps. One replica chain of {replica['series']} fingers carries {current * 1e6:.3f} uA / "
        f"{design.REPLICA_CHAINS}, the replica's share of I_b at zero current in the model at tt, with its "
        f"top swept over the same drops below ``vin``, once with its wells on its low end as drawn and once "
        f"with each well on its own finger's source. The model takes the replica as a resistor of the table's "
        f"drop over that current, interpolates the tables with cubic splines and never extrapolates.",
        "The table gives the model with no offset of the pair's own. The column with the wells on the sources "
        "shows what "
        "the wells on ``sp`` change. The last column is the gain term of a drop held at its zero-current "
        "value, which is what a resistor pedestal gives.",
    ]
    schematic_text = [
        f"The static bench's sweep (``q`` low, ``sw`` loaded by 0 to 100 mA in 10 mA steps, the "
        f"``.options`` and ``.nodeset`` of ``{shown(static)}``) runs on the schematic at {cases}, 27 C and "
        f"1.2 V. At each point "
        f"R_p is the drop from ``sw`` to ``sp`` over the current of M1B's fingers on ``sp``, summed, "
        f"and I_p is the current of M6 (its fingers summed) less i_L / K. A sweep fails when the current of MS "
        f"differs by more than {KCL_TOLERANCE * 1e9:g} nA from that of M1A and M6 together, or from what "
        f"``vin`` supplies beyond MP1's i_L + I_b.",
        f"The g1 driver balances the pair only to within its own input error, which R_x turns into a drift "
        f"of M1B's current from I_b over the range, and the pair has a small offset of its own. Both move B "
        f"from where the model puts it. The model is therefore compared with the schematic's V_A - V_B less "
        f"its own V_pe added to the V_SD of MS. "
        f"The rise of R_p from 0 to 100 mA must agree within {RESISTANCE_TOLERANCE * 100:g}% of the "
        f"schematic's rise, and the rise of I_p within {PEDESTAL_TOLERANCE * 1e6:g} uA, which is "
        f"{PEDESTAL_TOLERANCE * design.SENSE_RATIO / transfer.FULL_SCALE * 100:g}% of full scale "
        f"input-referred.",
    ]
    gain_text = [
        "The reading's gain is the best-fit slope of v_out against i_L over 10 to 100 mA, as the static "
        "bench takes it. It is the output stage's transresistance (v_out against i_M6, over K) times one "
        "plus the pedestal's gain term. The pedestal term splits into the shift of B beyond the model (the "
        "model with the schematic's B less the model alone) and the replica's part with M1B divided between "
        "sp and A (the model alone).",
        " ".join(gain_sentence(name, result) for name, result in comparisons.items()),
    ]
    sections = []
    for name, point_list in points.items():
        title = f"Points at {name}"
        sections.append(f"{title}\n{'-' * len(title)}\n\n{points_table(point_list, comparisons[name]['offset'])}\n")
    # Keep the command on one line, so that it can be copied
    body = "\n\n".join(paragraph(text) for text in intro[:-1]) + "\n\n" + intro[-1]
    return f"""Replica pedestal
================

{body}

Device curves
-------------

{paragraph(curves_text[0])}

{paragraph(curves_text[1])}

{corner_table(curves, current)}

Schematic against the model
---------------------------

{paragraph(schematic_text[0])}

{paragraph(schematic_text[1])}

{comparison_table(comparisons)}

{terms_table(comparisons)}

Gain of the reading
-------------------

{paragraph(gain_text[0])}

{paragraph(gain_text[1])}

{gain_table(comparisons)}

{chr(10).join(sections)}"""


def curve_section(curves, comparisons, points, run, current=BIAS):
    corners = {name: {"run": f"{run}, {name}", "tables": tables} for name, tables in curves.items()}
    schematic = {}
    for name, result in comparisons.items():
        schematic[name] = {
            "run": f"{run}, {name}, schematic",
            "points": points[name],
            "resistance_rise": result["resistance"],
            "pedestal_rise": result["pedestal"],
            "gain": {key: result[key].gain for key in ("schematic", "offset", "balanced")},
            "linearity": {key: result[key].linearity for key in ("schematic", "offset", "balanced")},
            "verdict": verdict(result["resistance_meets"] and result["pedestal_meets"]),
        }
    return {
        "bias_current": {"value": BIAS, "unit": "A", "run": run, "basis": "M1B's sink current of the block"},
        "table_current": {"value": current, "unit": "A", "run": run,
                          "basis": "the replica's share of I_b at zero current and tt in the model"},
        "corners": corners,
        "tolerance": {"resistance_rise": RESISTANCE_TOLERANCE, "pedestal_rise": PEDESTAL_TOLERANCE},
        "schematic": schematic,
    }


# Runs
def run_tables(case, out, program, current=BIAS):
    folder = Path(out) / "tables" / case.name
    for name in (UNIT_FILE, CHAIN_FILE):
        if (folder / name).exists():
            (folder / name).unlink()
    simulate(folder, "tables", table_deck(case, current), [], program)
    for name in (UNIT_FILE, CHAIN_FILE):
        if not (folder / name).is_file():
            raise StudyError(f"{folder}: ngspice wrote no {name}")
    return read_tables((folder / UNIT_FILE).read_text(), (folder / CHAIN_FILE).read_text(), case)


def run_sweep(case, out, program, netlist, static):
    folder = Path(out) / "schematic" / case.name
    if (folder / SWEEP_FILE).exists():
        (folder / SWEEP_FILE).unlink()
    simulate(folder, "sweep", sweep_deck(case, netlist, static), [], program)
    if not (folder / SWEEP_FILE).is_file():
        raise StudyError(f"{folder}: ngspice wrote no {SWEEP_FILE}")
    return read_sweep((folder / SWEEP_FILE).read_text(), case)


def study(out, jobs=2, netlist=NETLIST, static=STATIC_BENCH, current=BIAS):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} is missing")
    check_instances(netlist.read_text(), [instance for parts in SWEEP_DEVICES.values() for instance, _ in parts])
    program = ngspice()
    tasks = {f"tables {case.name}": partial(run_tables, case, out, program, current) for case in TABLE_CASES}
    tasks.update({f"schematic {case.name}": partial(run_sweep, case, out, program, netlist, static)
                  for case in SCHEMATIC_CASES})
    results = run_all(tasks, jobs, say)
    curves = {case.name: results[f"tables {case.name}"] for case in TABLE_CASES}
    points = {case.name: results[f"schematic {case.name}"] for case in SCHEMATIC_CASES}
    comparisons = {name: compare(curves[name], point_list, current) for name, point_list in points.items()}
    return curves, points, comparisons


def report(comparisons):
    for name, result in comparisons.items():
        for point, model in zip(result["schematic"].points, result["offset"].points):
            say(f"{name} {point.current * 1e3:5.0f} mA: R_p {point.pedestal_resistance:7.1f} ohm "
                f"(model {model.pedestal_resistance:7.1f}), I_p {point.pedestal * 1e6:7.3f} uA "
                f"(model {model.pedestal * 1e6:7.3f})")
        resistance, pedestal = result["resistance"], result["pedestal"]
        say(f"{name}: R_p rise {resistance['schematic']:.1f} ohm, model {resistance['model']:.1f} ohm, "
            f"{verdict(result['resistance_meets'])}")
        say(f"{name}: I_p rise {pedestal['schematic'] * 1e6:+.3f} uA, model {pedestal['model'] * 1e6:+.3f} uA "
            f"(model alone {pedestal['balanced'] * 1e6:+.3f} uA), {verdict(result['pedestal_meets'])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.study.replica",
                                     description="Replica pedestal: device tables and the schematic's sweep.")
    parser.add_argument("--out", default="build/replica", help="run folders (default build/replica)")
    parser.add_argument("--jobs", type=int, default=2, help=f"parallel runs, 1 to {MAX_JOBS} (default 2)")
    parser.add_argument("--doc", default="doc/replica.rst", help="tables written here (default doc/replica.rst)")
    parser.add_argument("--data", default=str(measured.DATA), help="tables written here (section replica)")
    parser.add_argument("--bench", default=str(STATIC_BENCH),
                        help="static bench whose .options and .nodeset the sweeps use (default benches/static.sp)")
    args = parser.parse_args(argv)

    command = command_line("aracs.study.replica", sys.argv[1:] if argv is None else argv)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    say(f"{len(TABLE_CASES)} table runs and {len(SCHEMATIC_CASES)} schematic sweeps into {args.out}")
    try:
        current = table_current(args.data)
        say(f"chains tabled at {current * 1e6:.3f} uA, the replica's share of I_b at zero current and tt")
        curves, points, comparisons = study(args.out, args.jobs, static=args.bench, current=current)
        elapsed = time.monotonic() - clock
        text = document(curves, comparisons, points, command, started, elapsed, args.bench, current)
        section = curve_section(curves, comparisons, points, f"{command}, {measured.stamp(started)}", current)
    except (SimError, InputError) as error:
        print(f"replica: error: {error}", file=sys.stderr)
        return 1

    report(comparisons)
    print(comparison_table(comparisons))
    print(terms_table(comparisons))
    try:
        measured.write_results("replica", section, command, started, args.data, args.doc, text)
    except InputError as error:
        print(f"replica: error: {error}", file=sys.stderr)
        return 1
    misses = [name for name, result in comparisons.items()
              if not (result["resistance_meets"] and result["pedestal_meets"])]
    say(f"wrote {args.doc} and section replica of {args.data} after {elapsed:.1f} s; "
        + (f"the model misses the schematic at {', '.join(misses)}" if misses else "the model meets the schematic"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
