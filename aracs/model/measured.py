"""Measured terms of the sensor budgets."""

# Every entry holds a value in SI units, its unit, the run that produced it
# and the basis of the figure. The runs write their entries into measured.json,
# one section per generator. An entry whose run says PLACEHOLDER is not
# measured yet, and the printout marks it.

import json
import os
import tempfile
from datetime import timezone
from pathlib import Path

from aracs.model import InputError, number

DATA = Path(__file__).with_name("measured.json")
PLACEHOLDER = "placeholder"
UNITS = ("ohm", "A", "V", "S", "F", "Hz", "s", "deg", "1")

GENERATOR = ("written by python -m aracs.charz, python -m aracs.study.headroom, python -m aracs.study.loop, "
             "python -m aracs.study.replica, python -m aracs.study.settling, python -m aracs.model.record and "
             "python -m aracs.study.tree; do not edit")
SECTIONS = {
    "charz": "python -m aracs.charz",
    "headroom": "python -m aracs.study.headroom",
    "loop": "python -m aracs.study.loop",
    "replica": "python -m aracs.study.replica",
    "settling": "python -m aracs.study.settling",
    "static": "python -m aracs.model.record static",
    "tree": "python -m aracs.study.tree",
}

# Units of the terms that each section must hold
CHARZ_UNITS = {
    "switch_resistance": "ohm",
    "pair_offset_sigma": "V",
    "sink_current_sigma": "A",
    "m1_transconductance": "S",
    "replica_resistance": "ohm",
    "replica_resistance_sigma": "1",
    "unit_resistance_sigma": "1",
    "driver_offset_sigma": "V",
    "driver_resistance": "ohm",
}
STATIC_UNITS = {"vdda_current": "A", "ibias_current": "A", "supply_current": "A"}
LOOP_UNITS = {"dc_gain": "1", "crossover_hz": "Hz", "phase_margin": "deg"}
HEADROOM_UNIT = "V"

# Pair at zero current in each corner of the headroom section
PAIR_DEVICES = ("m1a", "m1b")
PAIR_NODES = ("sw", "sp", "b", "x", "vcc", "c")
PAIR_UNITS = {"gm": "S", "gds": "S", "gmbs": "S", "id": "A"}
ZERO_UNITS = {"nodes": HEADROOM_UNIT, **PAIR_UNITS}

# Device tables of each corner of the replica section, against the drop below vin
REPLICA_UNITS = {"below_vin": "V", "unit_current": "A", "replica_drop": "V", "replica_drop_wells_on_sources": "V"}

# Settling terms: levels at every point of the step bench, stages at its two currents
SETTLING_POINTS = ("0ma", "10ma", "100ma")
SETTLING_STAGE_POINTS = ("10ma", "100ma")
SETTLING_LEVELS = ("sw", "sp", "g1", "b", "g6")
SETTLING_STAGES = {
    "pedestal_resistance": "ohm",
    "sp_capacitance": "F",
    "g1_capacitance": "F",
    "g1_sp_capacitance": "F",
    "driver_tail_current": "A",
    "driver_crossover": "Hz",
    "g6_capacitance": "F",
    "g6_charge_current": "A",
    "tap_resistance": "ohm",
}
SETTLING_UNITS = {
    "load_capacitance": "F",
    **{f"{node}_level_{point}": "V" for point in SETTLING_POINTS for node in SETTLING_LEVELS},
    **{f"{name}_{point}": unit for point in SETTLING_STAGE_POINTS for name, unit in SETTLING_STAGES.items()},
}

# Tap tree: the worst code of every sign-off corner and step current, and every code at tt
TREE_CORNERS = ("tt", "ff", "ss", "fs", "sf")
TREE_POINTS = ("10ma", "100ma")
TREE_CODES = tuple(range(32))
TREE_UNITS = {"worst_code": "1", "tau_out": "s", "r_source": "ohm", "r_tap": "ohm", "r_tree": "ohm", "c_eff": "F"}

# B loop at the two step currents of the step bench, from the AC loop gain of
# the schematic at each sign-off corner
LOOP_BASIS = ("AC loop gain of the schematic broken at M6's gate with M6's gate load kept on the "
              "driver side, wiring capacitance of the extracted layout lumped to vss (B loop gain, Results)")


def loop_point(dc_gain, crossover, phase_margin, run):
    """Return the measured figures of one loop point as entries."""
    return {
        "dc_gain": {"value": dc_gain, "unit": "1", "run": run, "basis": f"|T| at 100 Hz, {LOOP_BASIS}"},
        "crossover_hz": {"value": crossover, "unit": "Hz", "run": run, "basis": LOOP_BASIS},
        "phase_margin": {"value": phase_margin, "unit": "deg", "run": run, "basis": LOOP_BASIS},
    }


def scaled(value, divisor):
    """Return value / divisor in SI units, rounded to 12 digits to drop the residue of the division."""
    return float(f"{value / divisor:.12g}")


def stamp(moment):
    """Return a time as the sections and documents give it."""
    return moment.astimezone(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# Entries
def check_entry(name, entry, unit=None):
    if not isinstance(entry, dict):
        raise InputError(f"{name}: expected a dict with value, unit and run, got {entry!r}")
    for key in ("value", "unit", "run"):
        if key not in entry:
            raise InputError(f"{name}: {key} missing")
    if entry["unit"] not in UNITS:
        raise InputError(f"{name}: unit {entry['unit']!r} is not one of {', '.join(UNITS)}")
    if unit is not None and entry["unit"] != unit:
        raise InputError(f"{name}: unit {entry['unit']!r}, expected {unit!r}")
    if not isinstance(entry["run"], str) or not entry["run"].strip():
        raise InputError(f"{name}: run must name the run or say {PLACEHOLDER}")
    return number(name, entry["value"])


def values(entries):
    """Return {name: value} of a dict of entries, checking every entry."""
    if not isinstance(entries, dict):
        raise InputError("expected a dict of entries")
    return {name: check_entry(name, entry) for name, entry in entries.items()}


def placeholders(entries, prefix=""):
    """Return the names, with an optional prefix, of entries not measured yet."""
    values(entries)
    return {prefix + name for name, entry in entries.items() if entry["run"] == PLACEHOLDER}


# Data file
def parse(path, note=""):
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: garbled JSON ({error}){note}") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: expected a JSON object of sections{note}")
    return data


def read(path=DATA):
    """Return the data file with every section checked for its command and time."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing; {GENERATOR.split(';')[0]}")
    data = parse(path)
    for name in SECTIONS:
        section(data, name, path)
    return data


def section(data, name, path=DATA):
    if name not in data:
        raise InputError(f"{path}: section {name} missing; {SECTIONS[name]} writes it")
    block = data[name]
    if not isinstance(block, dict):
        raise InputError(f"{path}: section {name} is not an object")
    for key in ("command", "time"):
        if not isinstance(block.get(key), str) or not block[key].strip():
            raise InputError(f"{path}: section {name} does not name its {key}")
    return block


def entries(block, key, units, where):
    """Return block[key] as entries, each term present with its expected unit."""
    found = block.get(key) if isinstance(block, dict) else None
    if not isinstance(found, dict):
        raise InputError(f"{where}: no {key}")
    missing = [name for name in units if name not in found]
    if missing:
        raise InputError(f"{where}: term {', '.join(missing)} missing")
    for name, unit in units.items():
        check_entry(f"{where}/{name}", found[name], unit)
    return {name: found[name] for name in units}


def terms(data):
    """Return the terms of the offset and supply budgets: the charz and static sections."""
    found = entries(section(data, "charz"), "terms", CHARZ_UNITS, "charz")
    found.update(entries(section(data, "static"), "terms", STATIC_UNITS, "static"))
    return found


def settling_terms(data):
    """Return the terms of section settling."""
    return entries(section(data, "settling"), "terms", SETTLING_UNITS, "settling")


def tree_corners(data):
    """Return {corner: {point: entries}} of section tree, each worst code a trim code."""
    corners = section(data, "tree").get("corners")
    if not isinstance(corners, dict):
        raise InputError("tree: no corners")
    found = {}
    for corner in TREE_CORNERS:
        if corner not in corners:
            raise InputError(f"tree: corner {corner} missing")
        found[corner] = {}
        for point in TREE_POINTS:
            where = f"tree/{corner}/{point}"
            terms = entries(corners[corner], point, TREE_UNITS, f"tree/{corner}")
            code = terms["worst_code"]["value"]
            if isinstance(code, bool) or code not in TREE_CODES:
                raise InputError(f"{where}/worst_code: {code!r} is not a trim code")
            found[corner][point] = terms
    return found


def tree_codes(data):
    """Return {point: {code: tau_out}} of section tree at tt, every code present."""
    codes = section(data, "tree").get("codes")
    if not isinstance(codes, dict):
        raise InputError("tree: no codes")
    found = {}
    for point in TREE_POINTS:
        taus = entries(codes, point, {str(code): "s" for code in TREE_CODES}, "tree/codes")
        found[point] = {code: check_entry(f"tree/codes/{point}/{code}", taus[str(code)], "s") for code in TREE_CODES}
    return found


def tree_load(data):
    """Return the load capacitance on out of the tree study."""
    block = section(data, "tree")
    if "load_capacitance" not in block:
        raise InputError("tree: term load_capacitance missing")
    return check_entry("tree/load_capacitance", block["load_capacitance"], "F")


def loop_points(data):
    """Return {point: entries} of the loop section."""
    points = section(data, "loop").get("points")
    if not isinstance(points, dict) or not points:
        raise InputError("loop: no points")
    return {name: entries(points, name, LOOP_UNITS, f"loop/{name}") for name in points}


def headroom_points(data):
    """Return {corner: {device: {vds, vdsat}}} of the headroom section."""
    corners = section(data, "headroom").get("corners")
    if not isinstance(corners, dict) or not corners:
        raise InputError("headroom: no corners")
    points = {}
    for corner, entry in corners.items():
        if not isinstance(entry, dict) or "devices" not in entry:
            raise InputError(f"headroom/{corner}: expected a dict with run, unit and devices")
        if not isinstance(entry.get("run"), str) or not entry["run"].strip():
            raise InputError(f"headroom/{corner}: run must name the run")
        if entry.get("unit") != HEADROOM_UNIT:
            raise InputError(f"headroom/{corner}: unit {entry.get('unit')!r}, expected {HEADROOM_UNIT!r}")
        if not isinstance(entry["devices"], dict) or not entry["devices"]:
            raise InputError(f"headroom/{corner}: no devices")
        points[corner] = entry["devices"]
    return points


def pair_points(data):
    """Return {corner: {nodes, m1a, m1b}} of the pair at zero current in the headroom section."""
    corners = section(data, "headroom").get("corners")
    if not isinstance(corners, dict) or not corners:
        raise InputError("headroom: no corners")
    points = {}
    for corner, entry in corners.items():
        where = f"headroom/{corner}/zero"
        zero = entry.get("zero") if isinstance(entry, dict) else None
        if not isinstance(zero, dict):
            raise InputError(f"{where}: missing; python -m aracs.study.headroom writes it")
        if zero.get("units") != ZERO_UNITS:
            raise InputError(f"{where}: units {zero.get('units')!r}, expected {ZERO_UNITS!r}")
        nodes = zero.get("nodes")
        if not isinstance(nodes, dict):
            raise InputError(f"{where}: no nodes")
        missing = [node for node in PAIR_NODES if node not in nodes]
        if missing:
            raise InputError(f"{where}: node {', '.join(missing)} missing")
        point = {"nodes": {node: number(f"{where}/{node}", nodes[node]) for node in PAIR_NODES}}
        pair = zero.get("pair")
        if not isinstance(pair, dict):
            raise InputError(f"{where}: no pair")
        for device in PAIR_DEVICES:
            terms = pair.get(device)
            if not isinstance(terms, dict):
                raise InputError(f"{where}: device {device} missing")
            missing = [name for name in PAIR_UNITS if name not in terms]
            if missing:
                raise InputError(f"{where}/{device}: {', '.join(missing)} missing")
            point[device] = {name: number(f"{where}/{device}/{name}", terms[name]) for name in PAIR_UNITS}
        points[corner] = point
    return points


def write_section(name, content, command, started, path=DATA):
    """Rewrite one section of the data file and keep every other section as it is."""
    if name not in SECTIONS:
        raise InputError(f"section {name!r} is not one of {', '.join(SECTIONS)}")
    path = Path(path)
    data = parse(path, ", left as it is") if path.exists() else {}
    data[name] = {"command": command, "time": stamp(started), **content}
    store(data, path)


def revise_terms(name, changed, units, path=DATA):
    """Replace some entries of a section's terms and drop every term not in units, then return the dropped.

    The section keeps the command and time of the run that made its other
    terms, and each replaced entry names its own run.
    """
    if name not in SECTIONS:
        raise InputError(f"section {name!r} is not one of {', '.join(SECTIONS)}")
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing; {GENERATOR.split(';')[0]}")
    data = parse(path, ", left as it is")
    block = section(data, name, path)
    terms = block.get("terms")
    if not isinstance(terms, dict):
        raise InputError(f"{path}: section {name} has no terms")
    for term, entry in changed.items():
        if term not in units:
            raise InputError(f"{name}/{term}: not a term of the section")
        check_entry(f"{name}/{term}", entry, units[term])
    dropped = sorted(term for term in terms if term not in units)
    block["terms"] = {term: changed.get(term, entry) for term, entry in terms.items() if term in units}
    block["terms"].update({term: entry for term, entry in changed.items() if term not in terms})
    store(data, path)
    return dropped


def store(data, path):
    # Keep the sections in a fixed order for a readable diff
    ordered = {"generator": GENERATOR}
    ordered.update({key: data[key] for key in SECTIONS if key in data})
    ordered.update({key: value for key, value in data.items() if key not in ordered})

    # Replace the file in one step, so a failed write leaves the old one
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(json.dumps(ordered, indent=2) + "\n")
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write_results(name, content, command, started, data, doc, text):
    """Write a generator's section, then its document, so a garbled data file stops both."""
    write_section(name, content, command, started, data)
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
