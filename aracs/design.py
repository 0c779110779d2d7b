"""Device sizes of the current sensor as drawn."""

# Sizes are in um. A "finger" count is the number of separate gates of
# width w that the layout draws and the schematic repeats as instances.

# Power switch array: pfet_01v8 units of two fingers
SWITCH = {
    "model": "pfet_01v8",
    "w": 4.0,
    "l": 0.15,
    "fingers_per_unit": 2,
    "rows": 13,
    "columns": 77,
    "sense_row": 6,        # zero-based, the centre row
    "sense_column": 38,    # zero-based, the centre column
}
SWITCH_UNITS = SWITCH["rows"] * SWITCH["columns"] - 1   # MP1 units, 1000
SENSE_RATIO = SWITCH_UNITS                              # K

# Replica pedestal R_p: switch units (pfet_01v8, gate on q) from node A
# (sw) to the pedestal node sp, "series" units in series and "parallel" in
# parallel, so R_p = series / parallel R_u and I_p = (series / parallel - 1) I_b.
# One unit is fingers_per_unit fingers of the switch's w and l. The units are
# drawn as chains of single fingers, parallel x fingers_per_unit chains of
# `series` fingers each, with the joints of each chain its own. The N-well
# sits on sp, the replica's low end.
REPLICA = {"model": "pfet_01v8", "w": SWITCH["w"], "l": SWITCH["l"], "series": 10, "parallel": 3,
           "rows": 3}
REPLICA_CHAINS = REPLICA["parallel"] * SWITCH["fingers_per_unit"]
REPLICA_RATIO = REPLICA["series"] / REPLICA["parallel"]   # R_p / R_MS, 3.33

# Matched pair M1A (source at B) and M1B (source at the pedestal node sp),
# one N-well on vin. M1B's drain is node x, held at vcc by the g1 driver.
# The last PAIR_A_FINGERS fingers of M1B take their source from node A
# instead of sp. They carry part of M1B's current, and all of it when the
# replica's units run out of overdrive (cold, A low), so that sp, g1 and B
# cannot fall away from A.
PAIR = {"model": "pfet_01v8_lvt", "w": 10.0, "l": 1.2, "fingers": 96}
PAIR_A_FINGERS = 12
PAIR_SP_FINGERS = PAIR["fingers"] - PAIR_A_FINGERS

# g1 driver: an NMOS-input amplifier from x (M1B's drain) against vcc to g1.
# vcc is a copy of C's level: MNC, a diode of MN's length, fed by MPC, a leg
# of the load mirror of MPL's size. MNC is wider than MN because MPC's V_SD
# exceeds MPL's and MPC carries more current; at MN's width vcc sat 12 to 20 mV
# above C. DRIVER_RES from x to vcc sets x's impedance, so that the pair's gate
# capacitance on g1 is the driver loop's dominant pole. DRIVER_TAIL_RES from
# the inputs' sources to vss sets the amplifier's current, about 0.5 uA. A sink
# from vb in its place kept only 11 to 29 mV over V_DSAT, because the tail sits
# only about 0.19 V above vss.
DRIVER_INPUT = {"model": "nfet_01v8_lvt", "w": 5.0, "l": 2.0, "fingers": 4}
DRIVER_LOAD = {"model": "pfet_01v8_lvt", "w": 4.0, "l": 2.0, "fingers": 2}
DRIVER_COPY = {"model": "nfet_01v8_lvt", "w": 7.0, "l": 2.0, "fingers": 1}

# Branch sinks M3 and their cascodes M2, the reference and the load bias
SINK = {"model": "nfet_01v8_lvt", "w": 16.0, "l": 16.0, "fingers": 2}
CASCODE = {"model": "nfet_01v8_lvt", "w": 10.0, "l": 0.5, "fingers": 1}

# Output stage: PMOS load mirror, inverting NMOS and the output device M6
# (M6 in its own N-well on its source b)
LOAD = {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.5, "fingers": 4}
INVERTER = {"model": "nfet_01v8_lvt", "w": 6.0, "l": 2.0, "fingers": 1}
OUTPUT = {"model": "pfet_01v8_lvt", "w": 20.0, "l": 0.5, "fingers": 2}

# Miller compensation from g6 to c: MIM capacitor (top plate on the
# resistor side) in series with a res_xhigh_po nulling resistor
COMP_CAP = {"model": "cap_mim_m3_1", "w": 15.8, "l": 15.8}
COMP_RES = {"w": 0.35, "l": 2.9, "strips": 1, "parallel": 1}
DRIVER_RES = {"w": 0.35, "l": 7.38, "strips": 1, "parallel": 1}
DRIVER_TAIL_RES = {"w": 0.35, "l": 8.7, "strips": 6, "parallel": 1}

# res_xhigh_po resistors: strip width, strip length, strips in series,
# strips in parallel
CASCODE_RES = {"w": 0.35, "l": 3.4, "strips": 1, "parallel": 1}
SENSE_RES = {"w": 5.73, "l": 8.36, "strips": 1, "parallel": 1}
LADDER = {"w": 5.73, "l": 0.51, "units": 77, "base": 46, "reset_code": 16}

# Tap of the output at the reset code, counted in units from vss
RESET_TAP = LADDER["base"] + LADDER["reset_code"]

# Tap selector: a binary tree of nfet_01v8_lvt pass gates, one level per
# trim bit, level 0 (trim[0]) at the taps and level 4 (trim[4]) at out.
# Code c joins out to tap base + c of the ladder; tap 77 is ntop. Each
# switch is one finger of its level's width, widening toward out. The body
# is vss. The gates carry no DC current and need no matching, so they take
# the kit's shortest length: at 4 um and 0.35 um the output time constant at
# code 0 was 4.1 ns, at these widths and 0.15 um 2.4 ns (python -m
# aracs.study.tree --sizing).
TRIM_BITS = 5
TREE = {"model": "nfet_01v8_lvt", "l": 0.15, "w": (1.5, 2.0, 2.5, 3.0, 3.5)}

# Inverters of the complementary select lines, one per bit, on vdda
TRIM_INVERTER_N = {"model": "nfet_01v8_lvt", "w": 0.42, "l": 0.35}
TRIM_INVERTER_P = {"model": "pfet_01v8_lvt", "w": 0.84, "l": 0.35}

# Test cells of the layout primitives: the pair takes PAIR's device, the
# switch array SWITCH's unit and the ladder LADDER's unit
PAIR_TEST = {"fingers": 4, "rows": 2}
SWITCH_TEST = {"rows": 5, "columns": 5}
LADDER_TEST = {"units": 9, "per_row": 3}
RING_TEST = {"w": 2.0, "l": 0.15, "fingers": 2}


def tap_of(code):
    """Ladder joint that code joins to out."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    return LADDER["base"] + code


def tap_net(joint):
    """Net name of a ladder joint: vss at 0, ntop at the top, tap<k> between."""
    if joint == 0:
        return "vss"
    if joint == LADDER["units"]:
        return "ntop"
    if 0 < joint < LADDER["units"]:
        return f"tap{joint}"
    raise ValueError(f"joint {joint} is outside the {LADDER['units']}-unit ladder")


def tree_switches():
    """Every pass gate of the tap tree as (name, level, input net, output net, gate net).

    Switch a of a pair passes when its bit is 0 (gate on the inverted line),
    switch b when it is 1 (gate on the trim pin).
    """
    switches = []
    leaves = [tap_net(tap_of(code)) for code in range(2 ** TRIM_BITS)]
    for level in range(TRIM_BITS):
        outputs = []
        for pair in range(len(leaves) // 2):
            out = "out" if level == TRIM_BITS - 1 else f"tr{level}_{pair}"
            switches.append((f"mt{level}_{pair}a", level, leaves[2 * pair], out, f"trimb{level}"))
            switches.append((f"mt{level}_{pair}b", level, leaves[2 * pair + 1], out, f"trim[{level}]"))
            outputs.append(out)
        leaves = outputs
    return switches
