"""Transfer function of the sensor as designed."""

from dataclasses import dataclass

from aracs import design
from aracs.model import InputError, kcl, number

BIAS_CURRENT = 10e-6
TARGET_GAIN = 2.0
CODES = 32
PEDESTAL_FLOOR = 2e-6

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
    pedestal_resistance: float
    bias_current: float = BIAS_CURRENT
    ratio: float = design.SENSE_RATIO
    units: int = design.LADDER["units"]
    base: int = design.LADDER["base"]
    reset_code: int = design.LADDER["reset_code"]

    def __post_init__(self):
        for name in ("switch_resistance", "sense_resistance", "unit_resistance",
                     "pedestal_resistance", "bias_current", "ratio"):
            number(name, getattr(self, name), positive=True)
        for name in ("units", "base", "reset_code"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise InputError(f"{name}: expected a non-negative integer, got {value!r}")
        if self.base + CODES - 1 > self.units:
            raise InputError(f"tap {self.base + CODES - 1} lies above the {self.units}-unit ladder")
        check_code(self.reset_code)


def nominal(switch_resistance, **overrides):
    """Return the sensor with design.py sizes and the kit card's resistances."""
    values = {
        "switch_resistance": switch_resistance,
        "sense_resistance": xhigh_po_resistance(design.SENSE_RES),
        "unit_resistance": xhigh_po_resistance(design.LADDER),
        "pedestal_resistance": xhigh_po_resistance(design.PEDESTAL_RES),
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
def pedestal_voltage(sensor):
    """Return V_p = I_b R_p, the drop that sets B below A."""
    return sensor.bias_current * sensor.pedestal_resistance


def sense_unit_current(i_l, sensor):
    """Return the current of MS, equation (4) plus the pedestal term V_p / (K R_on)."""
    paper = kcl.sense_unit_current(i_l, sensor.bias_current, sensor.ratio)
    return paper + pedestal_voltage(sensor) / (sensor.ratio * sensor.switch_resistance)


def output_current(i_l, sensor):
    """Return the current of M6 by equation (3), M1A taking I_b."""
    return kcl.sense_branch_current(sense_unit_current(i_l, sensor), sensor.bias_current)


def pedestal_current(sensor):
    """Return I_p, the current of M6 at zero inductor current."""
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
