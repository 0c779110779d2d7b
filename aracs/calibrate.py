"""Two-point gain calibration."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from fractions import Fraction

from aracs import design
from aracs.printed import PrintError, printed

TARGET_VPA = 2.0
FULL_SCALE_A = 0.1
LIMIT_PCT = 2.0
CODES = range(2 ** design.TRIM_BITS)
RESET_CODE = design.LADDER["reset_code"]
READING_NAMES = ("v0_v", "v100_v")


class CalibrationError(ValueError):
    """Readings that cannot give a trim code."""


@dataclass(frozen=True)
class Calibration:
    """Trim code chosen from the reset-code readings.

    zero_v is the reset-code reading at zero current scaled by the designed ratio of the
    chosen code to the reset code. It is the zero reading that the converter subtracts at
    that code, not a measurement at it.
    """

    code: int
    gain_vpa: float
    predicted_vpa: float
    predicted_error_pct: float
    in_range: bool
    reason: str
    zero_v: float


def tap(code):
    """Return the ladder unit that a code joins to out, counted from vss."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise CalibrationError(f"trim code {code!r} is not an integer")
    if code not in CODES:
        raise CalibrationError(f"trim code {code} is outside {CODES[0]} to {CODES[-1]}")
    return design.LADDER["base"] + int(code)


def ratio(code):
    """Return the fraction of the ladder voltage that a code puts on out."""
    return tap(code) / design.LADDER["units"]


def reading(name, value):
    """Return a reading as a finite float, or raise CalibrationError."""
    if value is None:
        raise CalibrationError(f"{name} is missing")
    if isinstance(value, bool):
        raise CalibrationError(f"{name} is a bool ({value!r}), not a voltage")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise CalibrationError(f"{name} is not finite: {value!r}")
    return number


def nearest_code(gain_vpa, codes=CODES):
    """Return the code whose predicted gain lies nearest the target, the lower code on a tie.

    The distances are compared as exact fractions of the float gain, so a tie is a true tie
    and the order of codes does not matter.
    """
    exact = Fraction(gain_vpa)
    reset_tap = tap(RESET_CODE)

    def distance(code):
        return abs(exact * tap(code) - Fraction(TARGET_VPA) * reset_tap), code

    return min(codes, key=distance)


def calibrate(v0, v100):
    """Choose the trim code from the readings at the reset code at zero and full-scale current."""
    v0 = reading("v0", v0)
    v100 = reading("v100", v100)

    # Measure the gain at the reset code
    if v100 == v0:
        raise CalibrationError(f"v0 and v100 are both {v0!r} V, which is zero gain")
    gain = (v100 - v0) / FULL_SCALE_A
    if gain < 0:
        raise CalibrationError(f"v100 {v100!r} V is below v0 {v0!r} V, a negative gain of {gain:.4g} V/A")

    # Predict the gain at the nearest code
    code = nearest_code(gain)
    scale = ratio(code) / ratio(RESET_CODE)
    predicted = gain * scale
    error_pct = (predicted / TARGET_VPA - 1) * 100
    in_range = abs(error_pct) <= LIMIT_PCT

    # Explain a gain that no code brings within the limit
    reason = ""
    if not in_range:
        needed = TARGET_VPA / gain
        side = "below" if needed < scale else "above"
        reason = (f"gain {gain:.3f} V/A needs {needed:.3f} of the reset code's ratio, {side} code {code}'s "
                  f"{scale:.3f}. Code {code} leaves {error_pct:+.2f}%, past the {LIMIT_PCT:g}% limit.")

    return Calibration(code=code, gain_vpa=gain, predicted_vpa=predicted, predicted_error_pct=error_pct,
                       in_range=in_range, reason=reason, zero_v=v0 * scale)


def parse_readings(text):
    """Read exactly one v0_v = number and one v100_v = number line; return (v0, v100)."""
    try:
        found = printed(text, READING_NAMES)
    except PrintError as error:
        raise CalibrationError(f"line {error.line}: {error}" if error.line else str(error)) from None
    return tuple(reading(f"{name} on line {found[name][0]}", found[name][1]) for name in READING_NAMES)


def summary(result):
    """Return the readable line of a result."""
    if not result.in_range:
        return f"out of range: {result.reason}"
    return (f"code {result.code} predicts {result.predicted_vpa:.4f} V/A ({result.predicted_error_pct:+.3f}%) "
            f"from {result.gain_vpa:.4f} V/A at the reset code")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.calibrate",
                                     description="Choose the trim code from the reset-code readings.")
    parser.add_argument("v0", help="out at zero inductor current, V")
    parser.add_argument("v100", help="out at 100 mA, V")
    args = parser.parse_args(argv)
    try:
        result = calibrate(args.v0, args.v100)
    except CalibrationError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"gain_vpa = {result.gain_vpa:.10g}")
    print(f"predicted_vpa = {result.predicted_vpa:.10g}")
    print(f"predicted_error_pct = {result.predicted_error_pct:.10g}")
    print(f"in_range = {int(result.in_range)}")
    print(f"zero_v = {result.zero_v:.10g}")
    print(summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
