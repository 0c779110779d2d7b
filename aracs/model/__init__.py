"""Sensor model and budgets."""

import math
import numbers

# Display scales of the units that the model prints
SCALES = {
    "A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9,
    "V": 1.0, "mV": 1e-3,
    "ohm": 1.0, "kohm": 1e3, "Mohm": 1e6,
    "S": 1.0, "uS": 1e-6,
    "F": 1.0, "pF": 1e-12, "fF": 1e-15,
    "s": 1.0, "ns": 1e-9,
    "Hz": 1.0, "MHz": 1e6,
    "H": 1.0, "uH": 1e-6,
    "V/A": 1.0, "deg": 1.0, "%": 1e-2, "1": 1.0,
}


class InputError(ValueError):
    """A model input is missing, of the wrong type or out of range."""


def number(name, value, *, positive=False, nonnegative=False):
    """Return value as a finite float, or raise InputError naming it."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise InputError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise InputError(f"{name}: not finite ({value})")
    if positive and value <= 0:
        raise InputError(f"{name}: must be positive, got {value}")
    if nonnegative and value < 0:
        raise InputError(f"{name}: must not be negative, got {value}")
    return value


def pick(terms, name, **limits):
    """Return terms[name] checked by number(), or raise InputError if absent."""
    if not isinstance(terms, dict):
        raise InputError(f"expected a dict of terms, got {type(terms).__name__}")
    if name not in terms:
        raise InputError(f"{name}: missing")
    return number(name, terms[name], **limits)


def show(value, unit, digits=4):
    """Format an SI value in the given display unit."""
    if unit not in SCALES:
        raise InputError(f"unknown unit {unit!r}")
    if math.isinf(value):
        text = f"{'-' if value < 0 else ''}inf"
        return text if unit == "1" else f"{text} {unit}"
    text = f"{value / SCALES[unit]:.{digits}g}"
    return text if unit == "1" else f"{text} {unit}"
