"""Measured terms of the sensor budgets."""

# Every entry holds a value in SI units, its unit, the run that produced it
# and the basis of the figure. An entry whose run is PLACEHOLDER is an estimate
# that no recorded run has confirmed, and the printout marks it. Replace the
# run with the bench and corner that measured the value.

from aracs.model import InputError, number

PLACEHOLDER = "placeholder"
UNITS = ("ohm", "A", "V", "S", "F", "Hz", "deg", "1")

# One-point check behind a placeholder, and the mismatch run behind the offset terms
OP_CHECK = ("ngspice operating point of netlists/csense.spice at tt, 27 C, vin = vdda = 1.2 V, "
            "ibias = 10 uA, 200 fF on out; one-point check, deck not kept")
CHARZ = "python -m aracs.charz --seeds 40 --out build/charz, 2026-12-23 00:29 UTC"

TERMS = {
    # Offset
    "switch_resistance": {
        "value": 0.9165, "unit": "ohm", "run": CHARZ,
        "basis": "doc/charz.rst, switch unit R_on 916.5 ohm nominal at V_SD = 25 mV (the pedestal drop "
                 "at zero current), over K = 1000 units"},
    "pair_offset_sigma": {
        "value": 0.2785e-3, "unit": "V", "run": CHARZ,
        "basis": "doc/charz.rst, pair offset V_B - V_A with the wells on A, 96 fingers of 10/1.2 each"},
    "sink_current_sigma": {
        "value": 25.01e-9, "unit": "A", "run": CHARZ,
        "basis": "doc/charz.rst, sink mirror current difference 35.37 nA between two sinks of "
                 "2 fingers of 16/16 at 10 uA, over sqrt(2) for one sink"},
    "m1_transconductance": {
        "value": 192.1e-6, "unit": "S", "run": CHARZ,
        "basis": "doc/charz.rst, pair g_m of one device (96 fingers) at 10 uA"},
    "pedestal_resistance_sigma": {
        "value": 0.004054, "unit": "1", "run": CHARZ,
        "basis": "doc/charz.rst, R_P row, the two 5.73 x 13.8 strips in parallel as drawn"},
    "unit_resistance_sigma": {
        "value": 0.01173, "unit": "1", "run": CHARZ,
        "basis": "doc/charz.rst, one two-finger switch unit at V_SD = 25 mV, V_SG = 1.2 V"},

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

# B loop at the two step currents of the step bench, from the AC loop gain of
# the schematic at each sign-off corner (doc/loop.rst)
LOOP_BASIS = ("AC loop gain of the schematic broken at M6's gate with M6's gate load kept on the "
              "driver side, wiring capacitance of the extracted layout lumped to vss, doc/loop.rst")


def loop_point(dc_gain, crossover, phase_margin, run):
    """Return the measured figures of one loop point as entries."""
    return {
        "dc_gain": {"value": dc_gain, "unit": "1", "run": run, "basis": f"|T| at 100 Hz, {LOOP_BASIS}"},
        "crossover_hz": {"value": crossover, "unit": "Hz", "run": run, "basis": LOOP_BASIS},
        "phase_margin": {"value": phase_margin, "unit": "deg", "run": run, "basis": LOOP_BASIS},
    }


LOOP_POINTS = {
    "tt, 10 mA": loop_point(217.5, 1.368e+07, 81.44, "aracs.study.loop 2026-12-22, tt"),
    "tt, 100 mA": loop_point(421.9, 3.53e+07, 55.21, "aracs.study.loop 2026-12-22, tt"),
    "ff, 10 mA": loop_point(205.1, 1.362e+07, 82.46, "aracs.study.loop 2026-12-22, ff"),
    "ff, 100 mA": loop_point(376.5, 3.181e+07, 61.40, "aracs.study.loop 2026-12-22, ff"),
    "ss, 10 mA": loop_point(227.0, 1.353e+07, 80.54, "aracs.study.loop 2026-12-22, ss"),
    "ss, 100 mA": loop_point(455.9, 3.858e+07, 49.20, "aracs.study.loop 2026-12-22, ss"),
    "fs, 10 mA": loop_point(198.9, 1.32e+07, 81.99, "aracs.study.loop 2026-12-22, fs"),
    "fs, 100 mA": loop_point(370.0, 3.057e+07, 61.50, "aracs.study.loop 2026-12-22, fs"),
    "sf, 10 mA": loop_point(232.9, 1.387e+07, 80.86, "aracs.study.loop 2026-12-22, sf"),
    "sf, 100 mA": loop_point(450.6, 4.027e+07, 48.06, "aracs.study.loop 2026-12-22, sf"),
}

# Operating points at 100 mA: corner -> run and device -> {"vds", "vdsat"} in V
# as ngspice reports them (magnitudes for both device types), from
# python -m aracs.study.headroom (doc/headroom.rst). A corner not run yet has
# run PLACEHOLDER and devices None.
HEADROOM = {
    "tt": {"run": "aracs.study.headroom 2026-12-22, tt", "devices": {
        "m1a": {"vds": 0.4472, "vdsat": 0.04783},
        "m1b": {"vds": 0.3646, "vdsat": 0.04804},
        "m2a": {"vds": 0.3411, "vdsat": 0.07464},
        "m3a": {"vds": 0.2843, "vdsat": 0.1768},
        "m2b": {"vds": 0.4239, "vdsat": 0.07403},
        "m3b": {"vds": 0.2855, "vdsat": 0.1768},
        "m2r": {"vds": 0.3353, "vdsat": 0.07468},
        "m3r": {"vds": 0.2842, "vdsat": 0.1768},
        "m2p": {"vds": 0.4717, "vdsat": 0.0737},
        "m3p": {"vds": 0.2862, "vdsat": 0.1768},
        "m6": {"vds": 0.7713, "vdsat": 0.201},
        "mn": {"vds": 0.4457, "vdsat": 0.1525},
        "mpl": {"vds": 0.7539, "vdsat": 0.08672},
    }},
    "ff": {"run": "aracs.study.headroom 2026-12-22, ff", "devices": {
        "m1a": {"vds": 0.4843, "vdsat": 0.04858},
        "m1b": {"vds": 0.2803, "vdsat": 0.04916},
        "m2a": {"vds": 0.3154, "vdsat": 0.07437},
        "m3a": {"vds": 0.2887, "vdsat": 0.1764},
        "m2b": {"vds": 0.5199, "vdsat": 0.07291},
        "m3b": {"vds": 0.2917, "vdsat": 0.1764},
        "m2r": {"vds": 0.3118, "vdsat": 0.0744},
        "m3r": {"vds": 0.2887, "vdsat": 0.1764},
        "m2p": {"vds": 0.5534, "vdsat": 0.0727},
        "m3p": {"vds": 0.2921, "vdsat": 0.1764},
        "m6": {"vds": 0.7659, "vdsat": 0.2192},
        "mn": {"vds": 0.5381, "vdsat": 0.1511},
        "mpl": {"vds": 0.6615, "vdsat": 0.09324},
    }},
    "ss": {"run": "aracs.study.headroom 2026-12-22, ss", "devices": {
        "m1a": {"vds": 0.4023, "vdsat": 0.04718},
        "m1b": {"vds": 0.4493, "vdsat": 0.04708},
        "m2a": {"vds": 0.3679, "vdsat": 0.07493},
        "m3a": {"vds": 0.2798, "vdsat": 0.1771},
        "m2b": {"vds": 0.3208, "vdsat": 0.0753},
        "m3b": {"vds": 0.2791, "vdsat": 0.1771},
        "m2r": {"vds": 0.359, "vdsat": 0.075},
        "m3r": {"vds": 0.2797, "vdsat": 0.1771},
        "m2p": {"vds": 0.3892, "vdsat": 0.07478},
        "m3p": {"vds": 0.2802, "vdsat": 0.1771},
        "m6": {"vds": 0.7669, "vdsat": 0.1859},
        "mn": {"vds": 0.3431, "vdsat": 0.1546},
        "mpl": {"vds": 0.8565, "vdsat": 0.08116},
    }},
    "fs": {"run": "aracs.study.headroom 2026-12-22, fs", "devices": {
        "m1a": {"vds": 0.4331, "vdsat": 0.04961},
        "m1b": {"vds": 0.2214, "vdsat": 0.05033},
        "m2a": {"vds": 0.3769, "vdsat": 0.0742},
        "m3a": {"vds": 0.2777, "vdsat": 0.1769},
        "m2b": {"vds": 0.5897, "vdsat": 0.07281},
        "m3b": {"vds": 0.2805, "vdsat": 0.1769},
        "m2r": {"vds": 0.3687, "vdsat": 0.07426},
        "m3r": {"vds": 0.2776, "vdsat": 0.1769},
        "m2p": {"vds": 0.619, "vdsat": 0.07264},
        "m3p": {"vds": 0.2808, "vdsat": 0.1769},
        "m6": {"vds": 0.7636, "vdsat": 0.2333},
        "mn": {"vds": 0.5858, "vdsat": 0.1528},
        "mpl": {"vds": 0.6138, "vdsat": 0.09993},
    }},
    "sf": {"run": "aracs.study.headroom 2026-12-22, sf", "devices": {
        "m1a": {"vds": 0.4426, "vdsat": 0.04651},
        "m1b": {"vds": 0.5036, "vdsat": 0.04638},
        "m2a": {"vds": 0.3078, "vdsat": 0.07512},
        "m3a": {"vds": 0.291, "vdsat": 0.1767},
        "m2b": {"vds": 0.2469, "vdsat": 0.07569},
        "m3b": {"vds": 0.2899, "vdsat": 0.1767},
        "m2r": {"vds": 0.3022, "vdsat": 0.07517},
        "m3r": {"vds": 0.2909, "vdsat": 0.1767},
        "m2p": {"vds": 0.3278, "vdsat": 0.07496},
        "m3p": {"vds": 0.2913, "vdsat": 0.1767},
        "m6": {"vds": 0.7629, "vdsat": 0.1756},
        "mn": {"vds": 0.288, "vdsat": 0.1539},
        "mpl": {"vds": 0.9116, "vdsat": 0.0768},
    }},
    "ss_cold": {"run": "aracs.study.headroom 2026-12-22, ss_cold", "devices": {
        "m1a": {"vds": 0.001951, "vdsat": 0.1526},
        "m1b": {"vds": 0.2857, "vdsat": 0.03138},
        "m2a": {"vds": 0.4505, "vdsat": 0.058},
        "m3a": {"vds": 0.2609, "vdsat": 0.142},
        "m2b": {"vds": 6.662e-07, "vdsat": 0.2217},
        "m3b": {"vds": 1.276e-05, "vdsat": 0.142},
        "m2r": {"vds": 0.3968, "vdsat": 0.05834},
        "m3r": {"vds": 0.2602, "vdsat": 0.142},
        "m2p": {"vds": 0.2264, "vdsat": 0.05962},
        "m3p": {"vds": 0.2575, "vdsat": 0.142},
        "m6": {"vds": 0.5784, "vdsat": 0.1145},
        "mn": {"vds": 0.07622, "vdsat": 0.1492},
        "mpl": {"vds": 1.063, "vdsat": 0.06034},
    }},
    "sf_cold": {"run": "aracs.study.headroom 2026-12-22, sf_cold", "devices": {
        "m1a": {"vds": 0.007081, "vdsat": 0.09001},
        "m1b": {"vds": 0.1985, "vdsat": 0.03137},
        "m2a": {"vds": 0.3805, "vdsat": 0.05833},
        "m3a": {"vds": 0.2723, "vdsat": 0.1421},
        "m2b": {"vds": 1.105e-08, "vdsat": 0.2281},
        "m3b": {"vds": 2.269e-07, "vdsat": 0.1421},
        "m2r": {"vds": 0.3403, "vdsat": 0.05861},
        "m3r": {"vds": 0.2717, "vdsat": 0.1421},
        "m2p": {"vds": 0.1641, "vdsat": 0.0602},
        "m3p": {"vds": 0.2684, "vdsat": 0.1421},
        "m6": {"vds": 0.6238, "vdsat": 0.06027},
        "mn": {"vds": 0.07955, "vdsat": 0.1423},
        "mpl": {"vds": 1.06, "vdsat": 0.05677},
    }},
}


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
