"""Transfer function of the sensor as designed."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from aracs import design
from aracs.model import InputError, kcl, measured, number

BIAS_CURRENT = 10e-6
TARGET_GAIN = 2.0
CODES = 32
PEDESTAL_FLOOR = 2e-6

# Share of M1B's fingers whose source is node A, and the slope I / g_m of one pair
# device at I_b (192 uS at 10 uA in the mismatch characterisation), which sets how
# M1B's current divides between its fingers on sp and on A
A_FRACTION = design.PAIR_A_FINGERS / design.PAIR["fingers"]
SLOPE_VOLTAGE = 10e-6 / 192e-6

# res_xhigh_po figures of the kit's model card (sky130_fd_pr__res_xhigh_po at
# tt): rsheet, the effective length and width, and rhead0 for each of the two
# heads. Widths and lengths are in um.
SHEET_RESISTANCE = 2000.0
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056


def end_resistance(width):
    """Return the card's two heads, 2 x 188.2 / (weff + 1.41), of one res_xhigh_po."""
    width = number("width", width, positive=True)
    return 2 * 188.2 / (width - WIDTH_LOSS + 1.41)


def xhigh_po_resistance(size):
    """Return the tt resistance of a res_xhigh_po size from aracs.design."""
    if not isinstance(size, dict) or "w" not in size or "l" not in size:
        raise InputError(f"resistor size needs w and l, got {size!r}")
    width = number("w", size["w"], positive=True)
    length = number("l", size["l"], positive=True)
    strips = size.get("strips", 1)
    if isinstance(strips, bool) or not isinstance(strips, int) or strips < 1:
        raise InputError(f"strips: expected a positive integer, got {strips!r}")
    parallel = size.get("parallel", 1)
    if isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1:
        raise InputError(f"parallel: expected a positive integer, got {parallel!r}")
    body = SHEET_RESISTANCE * (length - LENGTH_LOSS) / (width - WIDTH_LOSS)
    return strips * (body + end_resistance(width)) / parallel


@dataclass(frozen=True)
class Sensor:
    """Values that set the transfer function, in ohm and A."""

    switch_resistance: float
    sense_resistance: float
    unit_resistance: float
    bias_current: float = BIAS_CURRENT
    ratio: float = design.SENSE_RATIO
    replica_ratio: float = design.REPLICA_RATIO
    units: int = design.LADDER["units"]
    base: int = design.LADDER["base"]
    reset_code: int = design.LADDER["reset_code"]
    a_fraction: float = A_FRACTION
    slope_voltage: float = SLOPE_VOLTAGE

    def __post_init__(self):
        for name in ("switch_resistance", "sense_resistance", "unit_resistance",
                     "bias_current", "ratio", "replica_ratio", "slope_voltage"):
            number(name, getattr(self, name), positive=True)
        fraction = number("a_fraction", self.a_fraction, nonnegative=True)
        if fraction >= 1:
            raise InputError(f"a_fraction {fraction:g} leaves no finger of M1B on sp")
        for name in ("units", "base", "reset_code"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise InputError(f"{name}: expected a non-negative integer, got {value!r}")
        if self.base + CODES - 1 > self.units:
            raise InputError(f"tap {self.base + CODES - 1} lies above the {self.units}-unit ladder")
        check_code(self.reset_code)

    @property
    def pedestal_resistance(self):
        """Return R_p of the replica, (N_s / N_p) R_MS with R_MS = K R_on."""
        return self.replica_ratio * self.ratio * self.switch_resistance


def nominal(switch_resistance, **overrides):
    """Return the sensor with design.py sizes and the kit card's resistances."""
    values = {
        "switch_resistance": switch_resistance,
        "sense_resistance": xhigh_po_resistance(design.SENSE_RES),
        "unit_resistance": xhigh_po_resistance(design.LADDER),
    }
    values.update(overrides)
    return Sensor(**values)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise InputError(f"code: expected an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise InputError(f"code {code} outside 0 to {CODES - 1}")
    return code


# Ladder and taps
def tap_ratio(code, units=design.LADDER["units"], base=design.LADDER["base"]):
    """Return the tap's fraction of the top voltage, (base + code) / units."""
    check_code(code)
    if base + code > units:
        raise InputError(f"tap {base + code} lies above the {units}-unit ladder")
    return (base + code) / units


def effective_resistance(sense_resistance, unit_resistance, units=design.LADDER["units"]):
    """Return R_s in parallel with the whole ladder."""
    r_s = number("sense_resistance", sense_resistance, positive=True)
    ladder = units * number("unit_resistance", unit_resistance, positive=True)
    return r_s * ladder / (r_s + ladder)


def tap_resistance(code, sensor):
    """Return the source resistance seen at the selected tap."""
    taps = sensor.base + check_code(code)
    below = taps * sensor.unit_resistance
    above = (sensor.units - taps) * sensor.unit_resistance + sensor.sense_resistance
    return below * above / (below + above)


def gain(code, sensor):
    """Return the transresistance ratio(code) R_eff / K in V/A."""
    r_eff = effective_resistance(sensor.sense_resistance, sensor.unit_resistance, sensor.units)
    return tap_ratio(code, sensor.units, sensor.base) * r_eff / sensor.ratio


def gain_error_pct(code, sensor):
    return (gain(code, sensor) / TARGET_GAIN - 1.0) * 100.0


# Pedestal and currents
@dataclass(frozen=True)
class Split:
    """M1B's current divided between its fingers on sp and on A, in V and A."""

    replica_drop: float
    pedestal_voltage: float
    replica_current: float
    a_current: float


def split(bias_current, replica_resistance, a_fraction=A_FRACTION, slope=SLOPE_VOLTAGE):
    """Return how M1B's I_b divides between its fingers on sp and on A.

    The pair carries I_b in each half with one gate g1. A finger's current grows as
    exp(V_SG / slope), so with a fraction a of M1B's fingers on A and the rest on sp,
    which lies V_p = I_rep R_p under A, B settles V_pe under A where
    exp(-V_pe / slope) = (1 - a) exp(-V_p / slope) + a. The replica carries
    I_rep = (1 - a) I_b exp((V_pe - V_p) / slope). With a = 0, V_pe = V_p = I_b R_p.
    """
    i_b = number("bias_current", bias_current, positive=True)
    r_p = number("replica_resistance", replica_resistance, positive=True)
    a = number("a_fraction", a_fraction, nonnegative=True)
    s = number("slope", slope, positive=True)
    if a >= 1:
        raise InputError(f"a_fraction {a:g} leaves no finger of M1B on sp")

    def share(v_p):
        """Fraction of I_b that the fingers on sp carry when sp lies v_p under A."""
        weight = (1 - a) * math.exp(-v_p / s)
        return weight / (weight + a)

    v_p = brentq(lambda v: v - r_p * i_b * share(v), 0.0, r_p * i_b, xtol=1e-15, rtol=1e-12) if a > 0 else r_p * i_b
    v_pe = -s * math.log((1 - a) * math.exp(-v_p / s) + a)
    i_rep = i_b * share(v_p)
    return Split(v_p, v_pe, i_rep, i_b - i_rep)


def pedestal_split(sensor):
    return split(sensor.bias_current, sensor.pedestal_resistance, sensor.a_fraction, sensor.slope_voltage)


def pedestal_voltage(sensor):
    """Return V_pe, the drop that sets B below A: I_b R_p with every finger of M1B on sp."""
    return pedestal_split(sensor).pedestal_voltage


def sense_unit_current(i_l, sensor):
    """Return the current of MS, equation (4) plus the pedestal term V_pe / (K R_on)."""
    paper = kcl.sense_unit_current(i_l, sensor.bias_current, sensor.ratio)
    return paper + pedestal_voltage(sensor) / (sensor.ratio * sensor.switch_resistance)


def output_current(i_l, sensor):
    """Return the current of M6 by equation (3), M1A taking I_b."""
    return kcl.sense_branch_current(sense_unit_current(i_l, sensor), sensor.bias_current)


def pedestal_current(sensor):
    """Return I_p, the current of M6 at zero current, V_pe / R_MS - I_b + I_b / K."""
    return output_current(0.0, sensor)


def v_out(i_l, code, sensor):
    """Return the output voltage at the selected tap."""
    r_eff = effective_resistance(sensor.sense_resistance, sensor.unit_resistance, sensor.units)
    return tap_ratio(code, sensor.units, sensor.base) * r_eff * output_current(i_l, sensor)


def zero_reading(code, sensor):
    return v_out(0.0, code, sensor)


def offset(code, sensor):
    """Return the input-referred offset in A, the zero reading over the slope."""
    return zero_reading(code, sensor) / gain(code, sensor)


def open_loop_threshold(code, sensor):
    """Return the zero reading under which the static bench fails its run."""
    return zero_reading(code, sensor) / 4.0


def vin_excess_current(i_l, sensor):
    """Return what vin carries beyond i_L: M1B's bias and the current of MS."""
    return sensor.bias_current + sense_unit_current(i_l, sensor)


# Replica growth with the inductor current
FULL_SCALE = 0.1
GROWTH_CURRENTS = tuple(step / 100 for step in range(11))
FIT_RANGE = (0.01, 0.1)
VOLTAGE_SPAN = 0.25


class Curve:
    """Cubic spline through a device table that refuses to extrapolate."""

    def __init__(self, name, x, y):
        if not isinstance(x, (list, tuple)) or not isinstance(y, (list, tuple)):
            raise InputError(f"{name}: expected lists of numbers")
        if len(x) != len(y):
            raise InputError(f"{name}: {len(x)} abscissae against {len(y)} values")
        if len(x) < 4:
            raise InputError(f"{name}: {len(x)} points, a spline needs at least 4")
        x = [number(f"{name} abscissa {index}", value) for index, value in enumerate(x)]
        y = [number(f"{name} value {index}", value) for index, value in enumerate(y)]
        if any(later <= earlier for earlier, later in zip(x, x[1:])):
            raise InputError(f"{name}: abscissae do not rise strictly")
        self.name = name
        self.low, self.high = x[0], x[-1]
        self.spline = CubicSpline(x, y)

    def __call__(self, value):
        value = number(self.name, value)
        margin = 1e-9 * (self.high - self.low)
        if not self.low - margin <= value <= self.high + margin:
            raise InputError(f"{self.name}: {value:g} lies outside the table, {self.low:g} to {self.high:g}")
        return float(self.spline(value))


@dataclass(frozen=True)
class Point:
    """Front end at one inductor current, in V and A.

    pedestal_drop is the replica's drop V_p, bias_current the replica's current
    and pedestal_voltage V_pe, the drop from A to B, which is V_p where every
    finger of M1B sits on sp.
    """

    current: float
    switch_drop: float
    pedestal_drop: float
    sense_current: float
    pedestal: float
    bias_current: float
    pedestal_voltage: float = None

    def __post_init__(self):
        if self.pedestal_voltage is None:
            object.__setattr__(self, "pedestal_voltage", self.pedestal_drop)

    @property
    def pedestal_resistance(self):
        return self.pedestal_drop / self.bias_current


@dataclass(frozen=True)
class Growth:
    """Pedestal over the range, read as a gain and a linearity term of the reading."""

    points: tuple
    gain: float
    linearity: float

    def at(self, current):
        for point in self.points:
            if math.isclose(point.current, current, abs_tol=1e-9):
                return point
        raise InputError(f"no point at {current * 1e3:g} mA")

    @property
    def least(self):
        return min(self.points, key=lambda point: point.pedestal)


def switch_drop(unit_current, current, bias_current, ratio, span=VOLTAGE_SPAN):
    """Return MP1's V_SD where K units carry i_L and the replica's I_b."""
    target = number("i_L", current, nonnegative=True) + bias_current

    def excess(v_sd):
        return ratio * unit_current(v_sd) - target

    if excess(span) <= 0:
        raise InputError(f"the switch cannot carry {current * 1e3:g} mA within V_SD = {span:g} V")
    return brentq(excess, 0.0, span, xtol=1e-12, rtol=1e-12)


def replica_growth(unit_current, replica_drop, bias_current=BIAS_CURRENT, ratio=design.SENSE_RATIO,
                   currents=GROWTH_CURRENTS, pair_offset=None, span=VOLTAGE_SPAN, a_fraction=A_FRACTION,
                   slope=SLOPE_VOLTAGE):
    """Return the pedestal I_p = i_MS - i_L / K - I_b at each inductor current.

    unit_current(v_sd) is the drain current of one switch unit at V_SG = vin, and
    replica_drop(v_a) the drop V_p of the replica carrying I_b with its source v_a
    below vin. The replica is taken as a resistor of replica_drop(v_a) / I_b at each
    v_a, and M1B's current divides between its fingers on sp and on A by split().
    MS sits at V_SD = v_a + V_pe, or further by pair_offset(i_L), how far B sits
    beyond that where the pair has an offset of its own.
    """
    bias_current = number("bias_current", bias_current, positive=True)
    ratio = number("ratio", ratio, positive=True)
    if not currents:
        raise InputError("growth: no currents")
    points = []
    for current in currents:
        v_a = switch_drop(unit_current, current, bias_current, ratio, span)
        drop = number("replica drop", replica_drop(v_a), positive=True)
        found = split(bias_current, drop / bias_current, a_fraction, slope)
        offset = 0.0 if pair_offset is None else number("pair offset", pair_offset(current))
        i_ms = unit_current(v_a + found.pedestal_voltage + offset)
        points.append(Point(current, v_a, found.replica_drop, i_ms, i_ms - current / ratio - bias_current,
                            found.replica_current, found.pedestal_voltage))
    return growth_terms(points, ratio)


def growth_terms(points, ratio=design.SENSE_RATIO, full_scale=FULL_SCALE):
    """Return the best-fit slope and the largest deviation of K I_p over 10 to 100 mA.

    Both are input-referred: the slope is the fraction of the transresistance that
    the pedestal adds, and the deviation is in parts of the full-scale current.
    """
    low, high = FIT_RANGE
    fit = [point for point in points if low - 1e-9 <= point.current <= high + 1e-9]
    if len(fit) < 3:
        raise InputError(f"growth: {len(fit)} points from 10 to 100 mA, the fit needs at least 3")
    x = np.array([point.current for point in fit])
    y = np.array([number("pedestal", point.pedestal) * ratio for point in fit])
    slope, intercept = np.polyfit(x, y, 1)
    deviation = float(np.max(np.abs(y - (slope * x + intercept))))
    return Growth(tuple(points), float(slope), deviation / number("full_scale", full_scale, positive=True))


def fixed_drop(replica_drop):
    """Return a drop that stays at the replica's zero-current value, as a resistor pedestal does."""
    value = number("replica drop", replica_drop(0.0), positive=True)
    return lambda v_a: value


# Device tables of the replica section
def table_curves(tables, where, scale=1.0):
    """Return (unit current, replica drop, drop with the wells on the sources) of one corner.

    The drops are multiplied by scale, I_b over the current at which the chain was
    tabled, so that each reads as the replica's resistance times I_b.
    """
    scale = number("scale", scale, positive=True)
    if not isinstance(tables, dict):
        raise InputError(f"{where}: no tables")
    columns = {}
    for name, unit in measured.REPLICA_UNITS.items():
        table = tables.get(name)
        if not isinstance(table, dict) or not isinstance(table.get("values"), list):
            raise InputError(f"{where}: table {name} missing")
        if table.get("unit") != unit:
            raise InputError(f"{where}/{name}: unit {table.get('unit')!r}, expected {unit!r}")
        columns[name] = table["values"]
    grid = columns["below_vin"]
    for name in ("replica_drop", "replica_drop_wells_on_sources"):
        columns[name] = [value * scale if isinstance(value, (int, float)) and not isinstance(value, bool) else value
                         for value in columns[name]]
    return tuple(Curve(f"{where}/{name}", grid, columns[name])
                 for name in ("unit_current", "replica_drop", "replica_drop_wells_on_sources"))


def replica_curves(data):
    """Return the bias current and {corner: curves} of the replica section.

    The chains are tabled at the replica's share of I_b, table_current, and their
    drops are scaled to I_b.
    """
    block = measured.section(data, "replica")
    bias = measured.check_entry("replica/bias_current", block.get("bias_current"), "A")
    tabled = measured.check_entry("replica/table_current", block.get("table_current"), "A")
    scale = number("replica bias_current", bias, positive=True) / number("replica table_current", tabled,
                                                                          positive=True)
    corners = block.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise InputError("replica: no corners")
    curves = {}
    for corner, entry in corners.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("run"), str) or not entry["run"].strip():
            raise InputError(f"replica/{corner}: expected a dict that names its run")
        curves[corner] = table_curves(entry.get("tables"), f"replica/{corner}", scale)
    return number("replica bias_current", bias, positive=True), curves
