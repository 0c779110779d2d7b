"""Offset, settling, headroom and supply budgets."""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from aracs import design
from aracs.model import InputError, number, pick, show, transfer

OFFSET_LIMIT = 2e-3
OFFSET_TARGET = 1.6e-3
SETTLING_LIMIT = 10e-9
SETTLING_TARGET = 7e-9
SETTLING_BAND = 0.05
OUTPUT_TAU_LIMIT = 1.5e-9
PHASE_MARGIN_FLOOR = 60.0
LOAD_CAPACITANCE = 200e-15
HEADROOM_FLOOR = 0.1
SUPPLY_LIMIT = 300e-6
PAIR_OFFSET_TARGET = 0.5e-3

HEADROOM_CORNERS = {
    "tt": "tt, 27 C, 1.2 V",
    "ff": "ff, 27 C, 1.2 V",
    "ss": "ss, 27 C, 1.2 V",
    "fs": "fs, 27 C, 1.2 V",
    "sf": "sf, 27 C, 1.2 V",
    "ss_cold": "ss, -40 C, 1.14 V",
    "sf_cold": "sf, -40 C, 1.14 V",
}
HEADROOM_DEVICES = ("m1a", "m2a", "m3a", "m1b", "m2b", "m3b", "m6")
SUPPLY_TERMS = ("vdda", "ibias", "vin")


@dataclass
class Term:
    name: str
    value: float
    unit: str
    inputs: tuple = ()


@dataclass
class Check:
    name: str
    value: float
    limit: float
    unit: str
    upper: bool

    @property
    def meets(self):
        if math.isnan(self.value):
            return False
        return self.value <= self.limit if self.upper else self.value >= self.limit

    def line(self):
        sign = "<=" if self.upper else ">="
        verdict = "meets" if self.meets else "MISSES"
        return f"{self.name}: {show(self.value, self.unit)} {sign} {show(self.limit, self.unit)}, {verdict}"


@dataclass
class Budget:
    name: str
    terms: list
    checks: list
    notes: list = field(default_factory=list)

    @property
    def meets(self):
        return all(check.meets for check in self.checks)

    @property
    def inputs(self):
        return {name for term in self.terms for name in term.inputs}

    def lines(self, placeholders=frozenset()):
        """Return the printout, marking terms that rest on placeholder inputs."""
        lines = []
        for term in self.terms:
            tag = "  (placeholder)" if set(term.inputs) & set(placeholders) else ""
            lines.append(f"{self.name}: {term.name} = {show(term.value, term.unit)}{tag}")
        for note in self.notes:
            lines.append(f"{self.name}: {note}")
        tag = "  (placeholder inputs)" if self.inputs & set(placeholders) else ""
        for check in self.checks:
            lines.append(f"{self.name}: {check.line()}{tag}")
        return lines


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# Offset
def offset_budget(terms, ratio=design.SENSE_RATIO):
    """Return the one-sigma offset terms as voltages between A and B and in mA at R_on.

    Sigmas of the two resistances are relative. The sink sigma is that of one
    branch sink's current. M1B's sink moves the pedestal drop and g1, M1A's
    sink moves B and also leaves M6 directly, where K R_on turns it into a voltage.
    The replica's mismatch moves V_p = I_b R_p, and the sense unit's moves its
    current I_b + I_p, which reads at B through R_MS = K R_on. The g1 driver's
    offset holds x off vcc, so M1B carries V_os,d / R_x beyond I_b.
    """
    r_on = pick(terms, "switch_resistance", positive=True)
    r_p = pick(terms, "replica_resistance", positive=True)
    i_b = pick(terms, "bias_current", positive=True)
    i_p = pick(terms, "pedestal_current", nonnegative=True)
    g_m = pick(terms, "m1_transconductance", positive=True)
    pair = pick(terms, "pair_offset_sigma", nonnegative=True)
    sink = pick(terms, "sink_current_sigma", nonnegative=True)
    r_p_sigma = pick(terms, "replica_resistance_sigma", nonnegative=True)
    unit_sigma = pick(terms, "unit_resistance_sigma", nonnegative=True)
    driver = pick(terms, "driver_offset_sigma", nonnegative=True)
    r_x = pick(terms, "driver_resistance", positive=True)
    k = number("ratio", ratio, positive=True)

    # Voltage terms at node B
    parts = [
        Term("pair V_os", pair, "mV", ("pair_offset_sigma",)),
        Term("M1B sink x (R_p + 1/g_m + R_on)", sink * (r_p + 1 / g_m + r_on), "mV",
             ("sink_current_sigma", "replica_resistance", "m1_transconductance", "switch_resistance")),
        Term("M1A sink x (1/g_m + K R_on)", sink * (1 / g_m + k * r_on), "mV",
             ("sink_current_sigma", "m1_transconductance", "switch_resistance")),
        Term("replica R_p mismatch x I_b", r_p_sigma * r_p * i_b, "mV",
             ("replica_resistance_sigma", "replica_resistance", "bias_current")),
        Term("MS unit mismatch x (I_b + I_p) K R_on", unit_sigma * (i_b + i_p) * k * r_on, "mV",
             ("unit_resistance_sigma", "bias_current", "pedestal_current", "switch_resistance")),

        # Leave out M1A's body effect, which takes back g_mb / (g_m + g_mb) of this term
        # (about a fifth with the wells on vin), so the term errs high.
        Term("driver V_os / (R_x g_m)", driver / (r_x * g_m), "mV",
             ("driver_offset_sigma", "driver_resistance", "m1_transconductance")),
    ]
    inputs = tuple(sorted({name for part in parts for name in part.inputs}))
    total = root_sum_square(part.value for part in parts)

    # Input-referred currents
    currents = [Term(f"{part.name} at R_on", part.value / r_on, "mA", part.inputs) for part in parts]
    summary = [
        Term("sigma, root-sum-square", total, "mV", inputs),
        Term("sigma at R_on", total / r_on, "mA", inputs),
        Term("3 sigma at R_on", 3 * total / r_on, "mA", inputs),
    ]
    checks = [
        Check("3 sigma offset (design target)", 3 * total / r_on, OFFSET_TARGET, "mA", True),
        Check("3 sigma offset (specification)", 3 * total / r_on, OFFSET_LIMIT, "mA", True),
    ]
    return Budget("offset", parts + currents + summary, checks)


# Pedestal over the range
LINEARITY_LIMIT = 0.03
PEDESTAL_FLOOR = transfer.PEDESTAL_FLOOR


def pedestal_budget(growths):
    """Return the replica's pedestal, gain and linearity terms at each corner and the worst of them.

    growths maps a corner to a transfer.Growth of the replica model.
    """
    if not isinstance(growths, dict) or not growths:
        raise InputError("pedestal: expected a non-empty dict of corner to growth")
    parts = []
    lowest = steepest = None
    for corner, growth in growths.items():
        if not isinstance(growth, transfer.Growth):
            raise InputError(f"pedestal: {corner} is not a growth of the replica model")
        inputs = (f"replica/{corner}",)
        first, last, least = growth.points[0], growth.points[-1], growth.least
        parts += [
            Term(f"{corner} R_p at {first.current * 1e3:g} mA", first.pedestal_resistance, "ohm", inputs),
            Term(f"{corner} R_p rise to {last.current * 1e3:g} mA",
                 last.pedestal_resistance - first.pedestal_resistance, "ohm", inputs),
            Term(f"{corner} I_p at {first.current * 1e3:g} mA", first.pedestal, "uA", inputs),
            Term(f"{corner} I_p rise to {last.current * 1e3:g} mA", last.pedestal - first.pedestal, "uA", inputs),
            Term(f"{corner} gain term", growth.gain, "%", inputs),
            Term(f"{corner} linearity term", growth.linearity, "%", inputs),
        ]
        if lowest is None or least.pedestal < lowest[1]:
            lowest = (corner, least.pedestal)
        if steepest is None or growth.linearity > steepest[1]:
            steepest = (corner, growth.linearity)
    checks = [
        Check(f"least pedestal, {lowest[0]}", lowest[1], PEDESTAL_FLOOR, "uA", False),
        Check(f"replica linearity term, {steepest[0]}", steepest[1], LINEARITY_LIMIT, "%", True),
    ]
    notes = ["the pair is taken as balanced; its systematic offset and its drift with i_L are not in these terms"]
    return Budget("pedestal", parts, checks, notes)


# Settling
def b_loop(terms, ratio=design.SENSE_RATIO):
    """Return the B loop's gain, poles, crossover and phase margin.

    The loop runs from B through M1A into C, through MN into g6 and through M6
    back into B. B is loaded by MS (K R_on), M1A's source (1/g_m) and M6's
    source (1/g_m6), so R_B includes M6 as well.
    """
    r_on = pick(terms, "switch_resistance", positive=True)
    g_m1a = pick(terms, "m1_transconductance", positive=True)
    g_m6 = pick(terms, "output_transconductance", positive=True)
    g_mn = pick(terms, "inverter_transconductance", positive=True)
    r_c = pick(terms, "c_node_resistance", positive=True)
    c_c = pick(terms, "c_node_capacitance", positive=True)
    r_g6 = pick(terms, "g6_node_resistance", positive=True)
    c_g6 = pick(terms, "g6_node_capacitance", positive=True)
    c_b = pick(terms, "b_node_capacitance", positive=True)
    k = number("ratio", ratio, positive=True)

    r_b = 1 / (1 / (k * r_on) + g_m1a + g_m6)
    dc_gain = g_m6 * r_b * g_m1a * r_c * g_mn * r_g6
    poles = {"C": 1 / (r_c * c_c), "g6": 1 / (r_g6 * c_g6), "B": 1 / (r_b * c_b)}

    # Find the unity-gain frequency on a log scale
    def log_gain(log_w):
        w = math.exp(log_w)
        return math.log(dc_gain) - sum(0.5 * math.log1p((w / p) ** 2) for p in poles.values())

    if dc_gain <= 1:
        crossover = None
        phase_margin = -math.inf
        tau = math.inf
    else:
        low = math.log(min(poles.values()) * 1e-6)
        high = math.log(dc_gain * min(poles.values()) * 2)
        crossover = math.exp(brentq(log_gain, low, high, xtol=1e-12))
        phase_margin = 180.0 - sum(math.degrees(math.atan(crossover / p)) for p in poles.values())
        tau = 1 / crossover
    return {
        "r_b": r_b,
        "dc_gain": dc_gain,
        "poles_hz": {name: p / (2 * math.pi) for name, p in poles.items()},
        "crossover_hz": None if crossover is None else crossover / (2 * math.pi),
        "phase_margin": phase_margin,
        "tau": tau,
    }


LOOP_FIGURES = ("dc_gain", "crossover_hz", "phase_margin")


def measured_loop(figures):
    """Return the B loop figures of an AC run in the form that b_loop gives."""
    dc_gain = pick(figures, "dc_gain", positive=True)
    crossover = pick(figures, "crossover_hz", positive=True)
    phase_margin = pick(figures, "phase_margin")
    if dc_gain <= 1:
        raise InputError(f"dc_gain: a measured crossover needs a gain above 1, got {dc_gain}")
    return {
        "dc_gain": dc_gain,
        "poles_hz": {},
        "crossover_hz": crossover,
        "phase_margin": phase_margin,
        "tau": 1 / (2 * math.pi * crossover),
    }


def loop_of(point, ratio=design.SENSE_RATIO):
    """Return the B loop of a point given by AC figures or by small-signal terms."""
    if isinstance(point, dict) and any(name in point for name in LOOP_FIGURES):
        return measured_loop(point)
    return b_loop(point, ratio)


def worst_output(tap_resistances, tree_resistance, tree_capacitance, load=LOAD_CAPACITANCE):
    """Return (code, tau) of the code with the slowest output node."""
    if not isinstance(tap_resistances, dict) or not tap_resistances:
        raise InputError("tap resistances: expected a non-empty dict of code to ohm")
    r_tree = number("tree_resistance", tree_resistance, nonnegative=True)
    c_total = (number("tree_capacitance", tree_capacitance, nonnegative=True)
               + number("load", load, nonnegative=True))
    worst = None
    for code, resistance in tap_resistances.items():
        if isinstance(code, bool) or not isinstance(code, int):
            raise InputError(f"tap code: expected an integer, got {code!r}")
        tau = (number(f"tap {code}", resistance, positive=True) + r_tree) * c_total
        if worst is None or tau > worst[1]:
            worst = (code, tau)
    return worst


def settling_budget(loop_points, terms, tap_resistances, ratio=design.SENSE_RATIO):
    """Return the three settling time constants and the time to 5% that they give.

    A loop point holds either the AC figures of a loop-gain run (LOOP_FIGURES)
    or the small-signal terms of b_loop. The time constants add as an Elmore
    sum. The g1 term counts only the capacitance of g1 to nodes that do not
    follow A, because the part to A moves g1 with A and takes nothing from the
    driver.
    """
    if not isinstance(loop_points, dict) or not loop_points:
        raise InputError("loop points: expected a non-empty dict of operating points")

    # B loop at each operating point
    loops = {name: loop_of(point, ratio) for name, point in loop_points.items()}
    slowest = max(loops, key=lambda name: loops[name]["tau"])
    least_margin = min(loops, key=lambda name: loops[name]["phase_margin"])
    parts = []
    for name, loop in loops.items():
        inputs = tuple(f"{name}/{key}" for key in loop_points[name])
        if "r_b" in loop:
            parts.append(Term(f"B loop at {name}: R_B", loop["r_b"], "ohm", inputs))
        parts.append(Term(f"B loop at {name}: DC loop gain", loop["dc_gain"], "1", inputs))
        for pole, frequency in loop["poles_hz"].items():
            parts.append(Term(f"B loop at {name}: pole at {pole}", frequency, "MHz", inputs))
        if loop["crossover_hz"] is not None:
            parts.append(Term(f"B loop at {name}: crossover", loop["crossover_hz"], "MHz", inputs))
        parts.append(Term(f"B loop at {name}: phase margin", loop["phase_margin"], "deg", inputs))
        parts.append(Term(f"B loop at {name}: 1/crossover", loop["tau"], "ns", inputs))
    loop_inputs = tuple(f"{slowest}/{key}" for key in loop_points[slowest])

    # g1 node
    c_g1 = pick(terms, "g1_capacitance", positive=True)
    g_g1 = pick(terms, "g1_transconductance", positive=True)
    tau_g1 = c_g1 / g_g1

    # Output node at the slowest code
    code, tau_out = worst_output(tap_resistances, pick(terms, "tree_resistance", nonnegative=True),
                                 pick(terms, "tree_capacitance", nonnegative=True))
    total = loops[slowest]["tau"] + tau_g1 + tau_out
    settle = math.log(1 / SETTLING_BAND) * total
    everything = tuple(sorted(set(loop_inputs) | {"g1_capacitance", "g1_transconductance",
                                                  "tree_resistance", "tree_capacitance"}))
    parts += [
        Term(f"B loop, slowest point ({slowest})", loops[slowest]["tau"], "ns", loop_inputs),
        Term("g1 node C_g1 / g_m", tau_g1, "ns", ("g1_capacitance", "g1_transconductance")),
        Term(f"output node at code {code}, (R_tap + R_tree)(C_tree + 200 fF)", tau_out, "ns",
             ("tree_resistance", "tree_capacitance")),
        Term("sum of time constants", total, "ns", everything),
        Term("time to 5%, ln(20) x sum", settle, "ns", everything),
    ]
    checks = [
        Check(f"B loop phase margin, least at {least_margin}",
              loops[least_margin]["phase_margin"], PHASE_MARGIN_FLOOR, "deg", False),
        Check(f"output time constant at code {code}", tau_out, OUTPUT_TAU_LIMIT, "ns", True),
        Check("time to 5% (design target)", settle, SETTLING_TARGET, "ns", True),
        Check("time to 5% (specification)", settle, SETTLING_LIMIT, "ns", True),
    ]
    notes = ["the first-order estimate holds only above the phase margin floor"]
    return Budget("settling", parts, checks, notes)


# Headroom
def device_margin(corner, device, point):
    """Return |V_DS| - |V_DSAT| of one device's operating point."""
    if not isinstance(point, dict):
        raise InputError(f"{corner}/{device}: expected a dict with vds and vdsat, got {point!r}")
    vds = pick(point, "vds")
    vdsat = pick(point, "vdsat")
    if vdsat == 0 or vds * vdsat < 0:
        raise InputError(f"{corner}/{device}: vds {vds} and vdsat {vdsat} disagree in sign")
    return abs(vds) - abs(vdsat)


def headroom_budget(points, corners=HEADROOM_CORNERS, devices=HEADROOM_DEVICES):
    """Return V_DS - V_DSAT of every device, the least of each corner and of all."""
    if not isinstance(points, dict):
        raise InputError("headroom: expected a dict of corner to device operating points")
    names = list(corners) + [corner for corner in points if corner not in corners]
    parts = []
    worst = None
    for corner in names:
        if corner not in points:
            raise InputError(f"headroom: corner {corner} missing")
        operating = points[corner]
        if not isinstance(operating, dict):
            raise InputError(f"headroom: corner {corner} is not a dict of devices")
        missing = [device for device in devices if device not in operating]
        if missing:
            raise InputError(f"headroom: {corner} lacks {', '.join(missing)}")
        margins = {device: device_margin(corner, device, point) for device, point in operating.items()}
        for name, margin in margins.items():
            parts.append(Term(f"{corner} {name}", margin, "mV", (f"headroom/{corner}",)))
        device = min(margins, key=margins.get)
        parts.append(Term(f"{corner} least margin ({device})", margins[device], "mV", (f"headroom/{corner}",)))
        if worst is None or margins[device] < worst[2]:
            worst = (corner, device, margins[device])
    corner, device, margin = worst
    check = Check(f"least V_DS - V_DSAT, {device} at {corner}", margin, HEADROOM_FLOOR, "mV", False)
    return Budget("headroom", parts, [check])


# Pair offset at zero current
def pair_terms(corner, point, r_x):
    """Return the terms of V(sp) - V(b) at zero current and the run's own value, in V.

    M1B carries I(M2B) plus the current that flows from x into rx, and V_SG of
    a pfet rises with its current, so that current lifts sp. The half with the
    larger V_SD needs less V_SG for the same current. Both N-wells are on vin,
    so the half whose source sits higher has less body bias, which takes back
    g_mb / (g_m + g_mb) of the other two terms.
    """
    if not isinstance(point, dict):
        raise InputError(f"pair/{corner}: expected a dict of nodes, m1a and m1b, got {point!r}")
    for key in ("nodes", "m1a", "m1b"):
        if not isinstance(point.get(key), dict):
            raise InputError(f"pair/{corner}: no {key}")
    nodes, first, second = point["nodes"], point["m1a"], point["m1b"]
    v_sp, v_b, v_x, v_vcc, v_c = (pick(nodes, node) for node in ("sp", "b", "x", "vcc", "c"))
    resistance = number("R_x", r_x, positive=True)
    g_m = {name: pick(half, "gm", positive=True) for name, half in (("m1a", first), ("m1b", second))}
    g_ds = {name: pick(half, "gds", nonnegative=True) for name, half in (("m1a", first), ("m1b", second))}
    g_mb = {name: pick(half, "gmbs", nonnegative=True) for name, half in (("m1a", first), ("m1b", second))}

    # Add the driver's input error through rx
    rx = (v_x - v_vcc) / resistance / g_m["m1b"]

    # Weigh the drain levels of the halves
    ratio = (g_ds["m1a"] / g_m["m1a"] + g_ds["m1b"] / g_m["m1b"]) / 2
    drain = -ratio * ((v_sp - v_x) - (v_b - v_c))

    # Give back the body effect
    body_ratio = (g_mb["m1a"] / g_m["m1a"] + g_mb["m1b"] / g_m["m1b"]) / 2
    body = -(rx + drain) * body_ratio / (1 + body_ratio)
    return {"rx": rx, "drain": drain, "body": body, "sum": rx + drain + body, "run": v_sp - v_b}


def pair_offset_budget(points, r_x, target=PAIR_OFFSET_TARGET, corners=HEADROOM_CORNERS):
    """Return the pair's systematic offset terms at each corner and the largest sum against the target."""
    if not isinstance(points, dict) or not points:
        raise InputError("pair: expected a non-empty dict of corner to the pair at zero current")
    limit = number("target", target, positive=True)
    resistance = number("R_x", r_x, positive=True)
    names = list(corners) + [corner for corner in points if corner not in corners]
    parts = []
    worst = None
    for corner in names:
        if corner not in points:
            raise InputError(f"pair: corner {corner} missing")
        found = pair_terms(corner, points[corner], resistance)
        inputs = (f"headroom/{corner}",)
        parts += [
            Term(f"{corner} current from x into rx / g_m(M1B)", found["rx"], "mV", inputs),
            Term(f"{corner} -(V_SD(M1B) - V_SD(M1A)) g_ds / g_m", found["drain"], "mV", inputs),
            Term(f"{corner} body effect, -g_mb / (g_m + g_mb) of both", found["body"], "mV", inputs),
            Term(f"{corner} sum", found["sum"], "mV", inputs),
            Term(f"{corner} V(sp) - V(b) of the headroom run", found["run"], "mV", inputs),
        ]
        if worst is None or abs(found["sum"]) > abs(worst[1]):
            worst = (corner, found["sum"])
    corner, largest = worst
    check = Check(f"largest |sum|, {corner} ({show(largest, 'mV')})", abs(largest), limit, "mV", True)
    notes = [f"R_x = {show(resistance, 'kohm')}, the rx bench of the mismatch characterisation"]
    return Budget("pair", parts, [check], notes)


# Supply current
def supply_budget(currents, limit=SUPPLY_LIMIT):
    """Return the supply terms beyond the inductor current and their sum."""
    values = {name: pick(currents, name, nonnegative=True) for name in SUPPLY_TERMS}
    parts = [Term(name, value, "uA", (f"supply/{name}",)) for name, value in values.items()]
    total = sum(values.values())
    parts.append(Term("total", total, "uA", tuple(f"supply/{name}" for name in SUPPLY_TERMS)))
    return Budget("supply", parts, [Check("supply current", total, number("limit", limit, positive=True),
                                          "uA", True)])
