"""Measured terms of the sensor budgets."""

# Every entry holds a value in SI units, its unit, the run that produced it
# and the basis of the figure. An entry whose run is PLACEHOLDER is an estimate
# that no recorded run has confirmed, and the printout marks it. Replace the
# run with the bench and corner that measured the value.

from aracs.model import InputError, number

PLACEHOLDER = "placeholder"
UNITS = ("ohm", "A", "V", "S", "F", "1")

# One-point checks that stand behind several placeholders
OP_CHECK = ("ngspice operating point of netlists/csense.spice at tt, 27 C, vin = vdda = 1.2 V, "
            "ibias = 10 uA, 200 fF on out; one-point check, deck not kept")
MISMATCH_CHECK = ("ngspice operating point of 40 copies in one deck with the tt_mm library, "
                  "rndseed 7; one-point check, deck not kept")

TERMS = {
    # Offset
    "switch_resistance": {
        "value": 0.948, "unit": "ohm", "run": PLACEHOLDER,
        "basis": f"V(vin) - V(sw) = 94.8 mV at 100 mA, {OP_CHECK}"},
    "pair_offset_sigma": {
        "value": 0.52e-3, "unit": "V", "run": PLACEHOLDER,
        "basis": "plan figure of a 450 um2 pair in a 40-seed run, not of the drawn pair"},
    "sink_current_sigma": {
        "value": 28e-9, "unit": "A", "run": PLACEHOLDER,
        "basis": "plan allowance of 40 nA on the branch difference, over sqrt(2) for one sink"},
    "m1_transconductance": {
        "value": 187e-6, "unit": "S", "run": PLACEHOLDER,
        "basis": f"M1A, 64 fingers of 2.92 uS at i_L = 0, {OP_CHECK}"},
    "pedestal_resistance_sigma": {
        "value": 0.0057, "unit": "1", "run": PLACEHOLDER,
        "basis": f"res_xhigh_po 5.73 x 6.9 um, {MISMATCH_CHECK}"},
    "unit_resistance_sigma": {
        "value": 0.023, "unit": "1", "run": PLACEHOLDER,
        "basis": f"one two-finger switch unit at V_SD = 25 mV, V_SG = 1.2 V, {MISMATCH_CHECK}"},

    # Settling, g1 node and output node
    "g1_capacitance": {
        "value": 0.2e-12, "unit": "F", "run": PLACEHOLDER,
        "basis": "hand estimate of M1A's gate-drain overlap and the M2B drain"},
    "g1_transconductance": {
        "value": 187e-6, "unit": "S", "run": PLACEHOLDER,
        "basis": "M1B drives g1, taken equal to m1_transconductance"},
    "tree_resistance": {
        "value": 1000.0, "unit": "ohm", "run": PLACEHOLDER,
        "basis": "sizing goal, the tap tree is not drawn"},
    "tree_capacitance": {
        "value": 50e-15, "unit": "F", "run": PLACEHOLDER,
        "basis": "sizing goal, the tap tree is not drawn"},

    # Supply
    "vdda_current": {
        "value": 20.1e-6, "unit": "A", "run": PLACEHOLDER,
        "basis": f"I(vdda) at 100 mA, {OP_CHECK}"},
    "ibias_current": {
        "value": 10e-6, "unit": "A", "run": PLACEHOLDER,
        "basis": "the bench's ideal ibias source"},
}

# B loop at the two step currents of the step bench
LOOP_HAND = "hand estimate from the drawn sizes"
LOOP_POINTS = {
    "10 mA": {
        "switch_resistance": {"value": 0.842, "unit": "ohm", "run": PLACEHOLDER,
                              "basis": f"V(vin) - V(sw) over i_L, {OP_CHECK}"},
        "m1_transconductance": {"value": 187e-6, "unit": "S", "run": PLACEHOLDER, "basis": OP_CHECK},
        "output_transconductance": {"value": 349e-6, "unit": "S", "run": PLACEHOLDER,
                                    "basis": f"M6, 2 fingers of 174 uS, {OP_CHECK}"},
        "inverter_transconductance": {"value": 64e-6, "unit": "S", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "c_node_resistance": {"value": 1.0e6, "unit": "ohm", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "c_node_capacitance": {"value": 0.4e-12, "unit": "F", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "g6_node_resistance": {"value": 0.67e6, "unit": "ohm", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "g6_node_capacitance": {"value": 0.15e-12, "unit": "F", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "b_node_capacitance": {"value": 4.5e-12, "unit": "F", "run": PLACEHOLDER, "basis": LOOP_HAND},
    },
    "100 mA": {
        "switch_resistance": {"value": 0.948, "unit": "ohm", "run": PLACEHOLDER,
                              "basis": f"V(vin) - V(sw) over i_L, {OP_CHECK}"},
        "m1_transconductance": {"value": 187e-6, "unit": "S", "run": PLACEHOLDER, "basis": OP_CHECK},
        "output_transconductance": {"value": 913e-6, "unit": "S", "run": PLACEHOLDER,
                                    "basis": f"M6, 2 fingers of 456 uS, {OP_CHECK}"},
        "inverter_transconductance": {"value": 64e-6, "unit": "S", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "c_node_resistance": {"value": 1.0e6, "unit": "ohm", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "c_node_capacitance": {"value": 0.4e-12, "unit": "F", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "g6_node_resistance": {"value": 0.67e6, "unit": "ohm", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "g6_node_capacitance": {"value": 0.15e-12, "unit": "F", "run": PLACEHOLDER, "basis": LOOP_HAND},
        "b_node_capacitance": {"value": 4.5e-12, "unit": "F", "run": PLACEHOLDER, "basis": LOOP_HAND},
    },
}

# Operating points at 100 mA: corner -> run and device -> {"vds", "vdsat"} in V
# as ngspice reports them (negative for PMOS). None until a run fills it.
HEADROOM = {corner: {"run": PLACEHOLDER, "devices": None}
            for corner in ("tt", "ff", "ss", "fs", "sf", "ss_cold", "sf_cold")}


def check_entry(name, entry):
    if not isinstance(entry, dict):
        raise InputError(f"{name}: expected a dict with value, unit and run, got {entry!r}")
    for key in ("value", "unit", "run"):
        if key not in entry:
            raise InputError(f"{name}: {key} missing")
    if entry["unit"] not in UNITS:
        raise InputError(f"{name}: unit {entry['unit']!r} is not one of {', '.join(UNITS)}")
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


def headroom_points(entries=None):
    """Return (points, placeholder corners) from the headroom table."""
    entries = HEADROOM if entries is None else entries
    if not isinstance(entries, dict):
        raise InputError("headroom: expected a dict of corners")
    points, pending = {}, []
    for corner, entry in entries.items():
        if not isinstance(entry, dict) or "run" not in entry or "devices" not in entry:
            raise InputError(f"headroom/{corner}: expected a dict with run and devices")
        if entry["run"] == PLACEHOLDER:
            pending.append(corner)
        elif not isinstance(entry["run"], str) or not entry["run"].strip():
            raise InputError(f"headroom/{corner}: run must name the run or say {PLACEHOLDER}")
        elif entry["devices"] is None:
            raise InputError(f"headroom/{corner}: a measured corner needs its devices")
        else:
            points[corner] = entry["devices"]
    return points, pending
