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
STEP_POINTS = ("10ma", "100ma")
CODES = tuple(range(2 ** design.TRIM_BITS))
RESET_CODE = design.LADDER["reset_code"]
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
    text: str = None

    def shown(self):
        return self.text if self.text is not None else show(self.value, self.unit)


@dataclass
class Check:
    name: str
    value: float
    limit: float
    unit: str
    upper: bool
    text: str = None

    @property
    def meets(self):
        if math.isnan(self.value):
            return False
        return self.value <= self.limit if self.upper else self.value >= self.limit

    def line(self):
        sign = "<=" if self.upper else ">="
        verdict = "meets" if self.meets else "MISSES"
        value = self.text if self.text is not None else show(self.value, self.unit)
        return f"{self.name}: {value} {sign} {show(self.limit, self.unit)}, {verdict}"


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
            lines.append(f"{self.name}: {term.name} = {term.shown()}{tag}")
        for note in self.notes:
            lines.append(f"{self.name}: {note}")
        tag = "  (placeholder inputs)" if self.inputs & set(placeholders) else ""
        for check in self.checks:
            lines.append(f"{self.name}: {check.line()}{tag}")
        return lines


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# Offset
def offset_budget(terms, ratio=design.SENSE_RATIO, a_fraction=transfer.A_FRACTION,
                  pair_fingers=design.PAIR["fingers"]):
    """Return the one-sigma offset terms as voltages between A and B and in mA at R_on.

    Sigmas of the two resistances are relative. The sink sigma is that of one
    branch sink's current. M1B's sink moves the pedestal drop and g1, M1A's
    sink moves B and also leaves M6 directly, where K R_on turns it into a voltage.
    The replica's mismatch moves V_p, and the sense unit's moves its current
    I_b + I_p, which reads at B through R_MS = K R_on. The g1 driver's offset
    holds x off vcc, so M1B carries V_os,d / R_x beyond I_b.

    A fraction a_fraction of M1B's fingers takes its source from A. They carry
    the share c of I_b that transfer.split gives, with transconductance c g_m,
    and the fingers on sp the rest. An extra current in M1B then moves B by
    1 / (g_m (1 - (1 - c) k)) with k = R_p g_S / (1 + R_p g_S) and g_S = (1 - c) g_m,
    which is R_p + 1 / g_m for c = 0. The replica's mismatch moves B by
    (1 - c) I_rep dR_p / (1 + c R_p g_S). A threshold difference v between the
    fingers on A and those on sp moves B by c g_m v / (g_S (1 - k) + c g_m),
    where v takes the pair's sigma over sqrt(2) for 96 fingers and scales with
    the square root of the fingers it averages.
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
    fingers = number("pair_fingers", pair_fingers, positive=True)

    # Divide M1B's current between its fingers on sp and on A
    found = transfer.split(i_b, r_p, a_fraction, i_b / g_m)
    share = found.a_current / i_b
    g_s = (1 - share) * g_m
    follow = r_p * g_s / (1 + r_p * g_s)
    m1b_path = 1 / (g_m * (1 - (1 - share) * follow))
    replica = (1 - share) * found.replica_current * r_p / (1 + share * r_p * g_s)
    on_a = a_fraction * fingers
    split_sigma = 0.0 if on_a == 0 else (pair / math.sqrt(2) * math.sqrt(fingers / on_a + fingers / (fingers - on_a))
                                         * share * g_m / (g_s * (1 - follow) + share * g_m))

    # Voltage terms at node B
    parts = [
        Term("pair V_os", pair, "mV", ("pair_offset_sigma",)),
        Term("M1B sink x (M1B path + R_on)", sink * (m1b_path + r_on), "mV",
             ("sink_current_sigma", "replica_resistance", "m1_transconductance", "switch_resistance")),
        Term("M1A sink x (1/g_m + K R_on)", sink * (1 / g_m + k * r_on), "mV",
             ("sink_current_sigma", "m1_transconductance", "switch_resistance")),
        Term("replica R_p mismatch x I_rep", r_p_sigma * replica, "mV",
             ("replica_resistance_sigma", "replica_resistance", "bias_current", "m1_transconductance")),
        Term("MS unit mismatch x (I_b + I_p) K R_on", unit_sigma * (i_b + i_p) * k * r_on, "mV",
             ("unit_resistance_sigma", "bias_current", "pedestal_current", "switch_resistance")),

        # Leave out M1A's body effect, which takes back g_mb / (g_m + g_mb) of this term
        # (about a fifth with the wells on vin), so the term errs high.
        Term("driver V_os / (R_x g_m)", driver / (r_x * g_m), "mV",
             ("driver_offset_sigma", "driver_resistance", "m1_transconductance")),
    ]
    if on_a:
        parts.append(Term("M1B fingers on A against those on sp", split_sigma, "mV",
                          ("pair_offset_sigma", "replica_resistance", "m1_transconductance")))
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


def worst_output(taus):
    """Return (code, tau) of the code with the slowest output node, the lowest code on a tie."""
    if not isinstance(taus, dict) or not taus:
        raise InputError("output time constants: expected a non-empty dict of code to s")
    for code in taus:
        if isinstance(code, bool) or not isinstance(code, int):
            raise InputError(f"output code: expected an integer, got {code!r}")
    worst = None
    for code in sorted(taus):
        tau = number(f"tau_out at code {code}", taus[code], positive=True)
        if worst is None or tau > worst[1]:
            worst = (code, tau)
    return worst


def output_taus(outputs, codes=CODES):
    """Return {point: {code: tau}} of the tree study at both step currents, every code present."""
    if not isinstance(outputs, dict):
        raise InputError("output time constants: expected a dict of point to codes")
    found = {}
    for point in STEP_POINTS:
        if point not in outputs:
            raise InputError(f"output time constants at {point}: missing")
        taus = outputs[point]
        if not isinstance(taus, dict):
            raise InputError(f"output time constants at {point}: expected a dict of code to s")
        missing = [str(code) for code in codes if code not in taus]
        if missing:
            raise InputError(f"output time constants at {point}: code {', '.join(missing)} missing")
        extra = [repr(code) for code in taus if code not in codes]
        if extra:
            raise InputError(f"output time constants at {point}: code {', '.join(extra)} is not a trim code")
        worst_output(taus)
        found[point] = {code: float(taus[code]) for code in codes}
    return found


# Settling model of the step bench
ON_TIME = 75e-9
OFF_TIME = 25e-9
EARLY_PROBE = 10e-9
END_GUARD = 1e-9
TIME_STEP = 5e-12
STEPS = {"fall": (0.1, 0.01), "rise": (0.01, 0.1)}
STATES = ("held", "relaxed")
POINTS = {0.0: "0ma", 0.01: "10ma", 0.1: "100ma"}


@dataclass
class Stages:
    """Four series stages and the g6 slew of one step, moves in V and times in s.

    error is the reading error at turn-on and band the 5% band, both in A of
    input current. g1_share is the part of a step of sp that g1 takes at once.
    """
    error: float
    band: float
    sp_tau: float
    sp_move: float
    g1_share: float
    g1_move: float
    driver_tau: float
    driver_slew: float
    loop_tau: float
    g6_move: float
    g6_slew: float
    output_tau: float

    @property
    def driver_time(self):
        """Return the time the driver's tail needs for the part of g1's move that coupling leaves."""
        rest = abs(self.g1_move - self.g1_share * self.sp_move)
        return rest / self.driver_slew

    @property
    def g6_time(self):
        """Return the time MPL needs to charge g6 through its move, none when MN pulls g6 down."""
        return self.g6_move / self.g6_slew if self.g6_move > 0 else 0.0


def limited(gap, decay, most):
    """Return one time step of a first-order lag toward gap, at most most in size."""
    move = gap * (1 - decay)
    return max(-most, min(most, move))


def reading_errors(stages, on_time=ON_TIME, step=TIME_STEP):
    """Return the reading error at every time step of the on-time, starting at turn-on.

    Each stage is tracked as the fraction of its own move that it has made.
    sp follows A, g1 takes its coupled share of sp at once and its driver
    moves the rest toward sp, slewing on its tail current. The B loop follows
    g1 and slews on MPL's current while g6 must rise, and the output node
    follows the B loop.
    """
    for name in ("sp_tau", "driver_tau", "loop_tau", "output_tau", "driver_slew", "g6_slew"):
        number(name, getattr(stages, name), positive=True)
    for name in ("sp_move", "g1_move"):
        if number(name, getattr(stages, name)) == 0:
            raise InputError(f"{name}: the node does not move between the two points, so the stage has no scale")
    error = number("error", stages.error)
    number("g1_share", stages.g1_share, nonnegative=True)
    number("g6_move", stages.g6_move)
    count = int(round(number("on_time", on_time, positive=True) / number("step", step, positive=True)))

    sp_decay, driver_decay, loop_decay, output_decay = (
        math.exp(-step / tau) for tau in (stages.sp_tau, stages.driver_tau, stages.loop_tau, stages.output_tau))
    coupled = stages.g1_share * stages.sp_move / stages.g1_move
    driver_most = stages.driver_slew * step / abs(stages.g1_move)
    loop_most = stages.g6_slew * step / abs(stages.g6_move) if stages.g6_move > 0 else math.inf

    # Step the stages in series
    sp = driver = loop = output = 0.0
    errors = [error]
    for _ in range(count):
        sp = 1 - (1 - sp) * sp_decay
        driver += limited(sp - coupled * sp - driver, driver_decay, driver_most)
        g1 = coupled * sp + driver
        gap = g1 - loop
        loop += min(gap * (1 - loop_decay), loop_most) if gap > 0 else gap * (1 - loop_decay)
        output += (loop - output) * (1 - output_decay)
        errors.append(error * (1 - output))
    return [index * step for index in range(count + 1)], errors


def error_at(times, errors, moment):
    step = times[1] - times[0]
    index = int(round(moment / step))
    if not 0 <= index < len(times) or abs(times[index] - moment) > 1e-3 * step:
        raise InputError(f"no reading at {moment * 1e9:g} ns in an on-time of {times[-1] * 1e9:g} ns")
    return errors[index]


def band_time(times, errors, band):
    """Return the time after which the error stays within the band, inf if it is outside at the end."""
    number("band", band, positive=True)
    outside = [index for index, error in enumerate(errors) if abs(error) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(errors) - 1:
        return math.inf

    # Interpolate the crossing of the band edge after the last step outside
    before, after = abs(errors[last]), abs(errors[last + 1])
    share = (before - band) / (before - after)
    return times[last] + share * (times[last + 1] - times[last])


def settle(stages, on_time=ON_TIME, step=TIME_STEP):
    """Return the reading errors 10 ns after turn-on and 1 ns before turn-off, and the time to 5%."""
    times, errors = reading_errors(stages, on_time, step)
    return {
        "early": error_at(times, errors, EARLY_PROBE),
        "end": error_at(times, errors, on_time - END_GUARD),
        "time": band_time(times, errors, stages.band),
    }


def step_stages(terms, loop_tau, name, state, output_tau):
    """Return the stages of a step from the held or the relaxed state, each at the step's final point.

    output_tau is the output node's time constant at the step's final point.
    """
    if name not in STEPS:
        raise InputError(f"step {name!r} is not one of {', '.join(STEPS)}")
    if state not in STATES:
        raise InputError(f"state {state!r} is not one of {', '.join(STATES)}")
    before, final = STEPS[name]
    start = before if state == "held" else 0.0
    at, origin = POINTS[final], POINTS[start]

    def move(node):
        return pick(terms, f"{node}_level_{at}") - pick(terms, f"{node}_level_{origin}")

    c_g1 = pick(terms, f"g1_capacitance_{at}", positive=True)
    coupling = pick(terms, f"g1_sp_capacitance_{at}", nonnegative=True)
    if coupling > c_g1:
        raise InputError(f"g1_sp_capacitance_{at}: {coupling} F is more than the whole capacitance on g1, {c_g1} F")
    return Stages(
        error=start - final,
        band=SETTLING_BAND * final,
        sp_tau=pick(terms, f"pedestal_resistance_{at}", positive=True) * pick(terms, f"sp_capacitance_{at}",
                                                                              positive=True),
        sp_move=move("sp"),
        g1_share=coupling / c_g1,
        g1_move=move("g1"),
        driver_tau=1 / (2 * math.pi * pick(terms, f"driver_crossover_{at}", positive=True)),
        driver_slew=pick(terms, f"driver_tail_current_{at}", positive=True) / c_g1,
        loop_tau=number("loop_tau", loop_tau, positive=True),
        g6_move=move("g6"),
        g6_slew=pick(terms, f"g6_charge_current_{at}", positive=True) / pick(terms, f"g6_capacitance_{at}",
                                                                              positive=True),
        output_tau=number("output_tau", output_tau, positive=True),
    )


def preset_time(terms, name):
    """Return the off-time that MPL needs to raise g6 from the last on-time's level to the zero-current one."""
    before, _ = STEPS[name]
    at = POINTS[before]
    rise = pick(terms, f"g6_level_{POINTS[0.0]}") - pick(terms, f"g6_level_{at}")
    slew = pick(terms, f"g6_charge_current_{at}", positive=True) / pick(terms, f"g6_capacitance_{at}", positive=True)
    return max(rise, 0.0) / slew


def step_inputs(name, state):
    """Return the names of the settling terms that a step reads."""
    before, final = STEPS[name]
    points = {POINTS[final], POINTS[before if state == "held" else 0.0]}
    names = {f"{node}_level_{point}" for node in ("sp", "g1", "g6") for point in points}
    at = POINTS[final]
    names |= {f"{term}_{at}" for term in ("pedestal_resistance", "sp_capacitance", "g1_capacitance",
                                          "g1_sp_capacitance", "driver_crossover", "driver_tail_current",
                                          "g6_charge_current", "g6_capacitance")}
    return tuple(sorted(names | {"load_capacitance", output_input(at, RESET_CODE)}))


def output_input(point, code):
    return f"tree/tt/{point}/code {code}"


def check_load(terms, load):
    """Fail unless the tree study ran with the load that the step bench puts on out."""
    bench = pick(terms, "load_capacitance", positive=True)
    tree = number("tree load", load, positive=True)
    if abs(tree - bench) > 1e-6 * bench:
        raise InputError(f"load_capacitance: the step bench loads out with {show(bench, 'fF')}, "
                         f"the tree study ran with {show(tree, 'fF')}")


def settling_budget(loop_points, terms, outputs, ratio=design.SENSE_RATIO, corner="tt", load=LOAD_CAPACITANCE):
    """Return the four series stages, the g6 slew and the predicted step figures at one corner.

    loop_points maps a point named "corner, current mA" to the AC figures of a
    loop-gain run (LOOP_FIGURES) or to the small-signal terms of b_loop. terms
    holds section settling. outputs maps each step point ("10ma", "100ma") to
    the tree study's tau_out of every code at tt, measured with the load
    capacitance load. The held state starts each on-time from the last one's
    operating point, the relaxed state from the zero-current one.
    """
    if not isinstance(loop_points, dict) or not loop_points:
        raise InputError("loop points: expected a non-empty dict of operating points")
    if not isinstance(terms, dict):
        raise InputError("settling terms: expected a dict of terms")

    # B loop at every point and at the step currents of the corner
    loops = {name: loop_of(point, ratio) for name, point in loop_points.items()}
    least_margin = min(loops, key=lambda name: loops[name]["phase_margin"])
    taus = {}
    for current in (0.01, 0.1):
        name = f"{corner}, {current * 1e3:.0f} mA"
        if name not in loops:
            raise InputError(f"loop point {name} missing")
        if loops[name]["crossover_hz"] is None:
            raise InputError(f"loop point {name}: the loop has no gain to cross over with")
        taus[current] = (loops[name]["tau"], tuple(f"{name}/{key}" for key in loop_points[name]))

    # Output node at the reset code, measured with the bench's load
    taus_out = output_taus(outputs)
    check_load(terms, load)
    reset = {point: taus_out[point][RESET_CODE] for point in STEP_POINTS}

    # Stages at each step's final point
    parts, results = [], {}
    for name, (_, final) in STEPS.items():
        stages = step_stages(terms, taus[final][0], name, "held", reset[POINTS[final]])
        at, label = POINTS[final], f"{final * 1e3:.0f} mA"
        parts += [
            Term(f"sp at {label}: R_p", pick(terms, f"pedestal_resistance_{at}"), "ohm",
                 (f"pedestal_resistance_{at}",)),
            Term(f"sp at {label}: C_sp", pick(terms, f"sp_capacitance_{at}"), "fF", (f"sp_capacitance_{at}",)),
            Term(f"sp at {label}: R_p C_sp", stages.sp_tau, "ns",
                 (f"pedestal_resistance_{at}", f"sp_capacitance_{at}")),
            Term(f"g1 at {label}: C(g1, sp) / C_g1, the share that follows sp at once", stages.g1_share, "%",
                 (f"g1_sp_capacitance_{at}", f"g1_capacitance_{at}")),
            Term(f"g1 at {label}: driver 1/(2 pi f_c)", stages.driver_tau, "ns", (f"driver_crossover_{at}",)),
            Term(f"g1 at {label}: driver tail current", pick(terms, f"driver_tail_current_{at}"), "uA",
                 (f"driver_tail_current_{at}",)),
            Term(f"g1 at {label}: C_g1", pick(terms, f"g1_capacitance_{at}"), "pF", (f"g1_capacitance_{at}",)),
            Term(f"B loop at {corner}, {label}: 1/(2 pi f_c)", stages.loop_tau, "ns", taus[final][1]),
            Term(f"output at {label}: tau_out at the reset code {RESET_CODE}, {show(load, 'fF')} on out",
                 stages.output_tau, "ns", (output_input(at, RESET_CODE), "load_capacitance")),
        ]

    # Each step from each state
    for name, (before, final) in STEPS.items():
        for state in STATES:
            stages = step_stages(terms, taus[final][0], name, state, reset[POINTS[final]])
            inputs = step_inputs(name, state) + taus[final][1]
            figures = settle(stages)
            results[name, state] = figures
            start = before if state == "held" else 0.0
            title = f"{name} step, {state} from {start * 1e3:.0f} mA"
            parts += [
                Term(f"{title}: sp move", stages.sp_move, "mV", inputs),
                Term(f"{title}: g1 move", stages.g1_move, "mV", inputs),
                Term(f"{title}: g1 driver slew beyond the coupled share, at {show(stages.driver_slew * 1e-9, 'mV')}"
                     f"/ns", stages.driver_time, "ns", inputs),
                Term(f"{title}: g6 move", stages.g6_move, "mV", inputs),
                Term(f"{title}: g6 slew on MPL", stages.g6_time, "ns", inputs,
                     None if stages.g6_move > 0 else "none, MN pulls g6 down"),
                Term(f"{title}: reading error at 10 ns", figures["early"], "mA", inputs),
                Term(f"{title}: reading error at 74 ns", figures["end"], "mA", inputs),
                Term(f"{title}: time to 5% (band {show(stages.band, 'mA')})", figures["time"], "ns", inputs,
                     f"beyond {ON_TIME * 1e9:g} ns" if math.isinf(figures["time"]) else None),
            ]

    # Checks on the relaxed state, which the architecture keeps
    checks = [Check(f"B loop phase margin, least at {least_margin}", loops[least_margin]["phase_margin"],
                    PHASE_MARGIN_FLOOR, "deg", False)]
    for current in (0.01, 0.1):
        code, tau_out = worst_output(taus_out[POINTS[current]])
        checks.append(Check(f"output time constant at code {code}, {current * 1e3:.0f} mA", tau_out,
                            OUTPUT_TAU_LIMIT, "ns", True))
    for name in STEPS:
        checks.append(Check(f"g6 preset in the off-time before the {name} step", preset_time(terms, name),
                            OFF_TIME, "ns", True))
    slowest = max(STEPS, key=lambda name: results[name, "relaxed"]["time"])
    settle_time = results[slowest, "relaxed"]["time"]
    beyond = f"beyond {ON_TIME * 1e9:g} ns" if math.isinf(settle_time) else None
    checks += [
        Check(f"time to 5%, relaxed state, slowest step ({slowest}) (design target)", settle_time, SETTLING_TARGET,
              "ns", True, beyond),
        Check(f"time to 5%, relaxed state, slowest step ({slowest}) (specification)", settle_time,
              SETTLING_LIMIT, "ns", True, beyond),
    ]
    notes = ["each stage is taken at the step's final operating point; the B loop as one pole at its crossover "
             "holds only above the phase margin floor",
             "the held state is the dropped option of the architecture and is printed without a check"]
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
def source_step(low, high):
    """Return V_SG at the current of high less that at low, for two fingers of one size, in V.

    Each is (current, g_m). The slope I / g_m is taken to move linearly with the
    current between the two, which holds from weak into moderate inversion.
    """
    for pair in (low, high):
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise InputError(f"expected (current, g_m) of a finger, got {pair!r}")
    (i_low, g_low), (i_high, g_high) = low, high
    for name, value in (("current", i_low), ("current", i_high), ("g_m", g_low), ("g_m", g_high)):
        number(name, value, positive=True)
    if i_low == i_high:
        return 0.0
    s_low, s_high = i_low / g_low, i_high / g_high
    rate = (s_high - s_low) / (i_high - i_low)
    return (s_low - rate * i_low) * math.log(i_high / i_low) + (s_high - s_low)


def pair_terms(corner, point, r_x):
    """Return the terms of V(sp) - V(b) at zero current and the run's own value, in V.

    A finger of M1B on sp carries less than a finger of M1A, because the fingers
    of M1B on A take part of M1B's current, and it needs that much less V_SG: the
    current term, read from the two fingers' currents and g_m in the run. Part of
    that difference is the current that flows from x into rx, which the driver's
    input error sets, and the rest is the designed split of M1B between sp and A.
    The half with the larger V_SD needs less V_SG for the same current. Both
    N-wells are on vin, so the half whose source sits higher has less body bias,
    which takes back g_mb / (g_m + g_mb) of every term. The pair's own offset is
    the rx and drain terms after that take-back.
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
    current = {name: abs(pick(half, "id")) for name, half in (("m1a", first), ("m1b", second))}
    for name, value in current.items():
        if value == 0:
            raise InputError(f"pair/{corner}: {name} carries no current")

    # Read the V_SG that M1B's finger on sp saves on its smaller current
    step = source_step((current["m1a"], g_m["m1a"]), (current["m1b"], g_m["m1b"]))

    # Take the driver's input error through rx out of it
    rx = (v_x - v_vcc) / resistance / g_m["m1b"]

    # Weigh the drain levels of the halves
    ratio = (g_ds["m1a"] / g_m["m1a"] + g_ds["m1b"] / g_m["m1b"]) / 2
    drain = -ratio * ((v_sp - v_x) - (v_b - v_c))

    # Give back the body effect
    body_ratio = (g_mb["m1a"] / g_m["m1a"] + g_mb["m1b"] / g_m["m1b"]) / 2
    kept = 1 / (1 + body_ratio)
    split = (step - rx) * kept
    body = -(rx + drain) * body_ratio * kept
    return {"split": split, "rx": rx, "drain": drain, "body": body, "offset": (rx + drain) * kept,
            "sum": (step + drain) * kept, "run": v_sp - v_b}


def pair_offset_budget(points, r_x, target=PAIR_OFFSET_TARGET, corners=HEADROOM_CORNERS):
    """Return the terms of V(sp) - V(b) at each corner and the largest systematic offset against the target.

    The split of M1B between sp and A is designed, so the target holds the rest, the
    pair's own offset.
    """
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
            Term(f"{corner} split of M1B between sp and A, after the body effect", found["split"], "mV", inputs),
            Term(f"{corner} current from x into rx / g_m(M1B)", found["rx"], "mV", inputs),
            Term(f"{corner} -(V_SD(M1B) - V_SD(M1A)) g_ds / g_m", found["drain"], "mV", inputs),
            Term(f"{corner} body effect, -g_mb / (g_m + g_mb) of both", found["body"], "mV", inputs),
            Term(f"{corner} pair offset, rx and drain after the body effect", found["offset"], "mV", inputs),
            Term(f"{corner} sum", found["sum"], "mV", inputs),
            Term(f"{corner} V(sp) - V(b) of the headroom run", found["run"], "mV", inputs),
            Term(f"{corner} the run less the split", found["run"] - found["split"], "mV", inputs),
        ]
        if worst is None or abs(found["offset"]) > abs(worst[1]):
            worst = (corner, found["offset"])
    corner, largest = worst
    check = Check(f"largest |pair offset|, {corner} ({show(largest, 'mV')})", abs(largest), limit, "mV", True)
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
