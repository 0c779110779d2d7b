"""Two-point gain calibration."""

import math
from fractions import Fraction

import pytest

from aracs import calibrate, design
from aracs.calibrate import CalibrationError

V0 = 0.0252
RESET_RATIO = calibrate.ratio(design.LADDER["reset_code"])

# Gain range that the trim covers within 2%: code 0 predicts +2% at the top, code 31 -2% at the bottom
TOP_VPA = 2.0 * 1.02 * RESET_RATIO / calibrate.ratio(0)
BOTTOM_VPA = 2.0 * 0.98 * RESET_RATIO / calibrate.ratio(31)


def readings(gain):
    return V0, V0 + gain * calibrate.FULL_SCALE_A


def half_step_gain(code):
    """Return the exact gain whose ideal tap lies halfway between code and code + 1."""
    reset_tap = design.LADDER["base"] + design.LADDER["reset_code"]
    return Fraction(4 * reset_tap, 2 * (design.LADDER["base"] + code) + 1)


# Hand calculations
def test_reset_gain_keeps_reset_code():
    # (0.2252 - 0.0252) V / 0.1 A = 2.000 V/A, already on target, so the reset code 16 (tap 62)
    # stays, and zero_v is v0 itself
    print("calibrate: 2.000 V/A at the reset code")
    result = calibrate.calibrate(0.0252, 0.2252)
    assert result.code == 16
    assert result.gain_vpa == pytest.approx(2.0, rel=1e-12)
    assert result.predicted_error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.in_range and result.reason == ""
    assert result.zero_v == pytest.approx(0.0252, rel=1e-12)


def test_high_gain_by_hand():
    # (0.2452 - 0.0252) V / 0.1 A = 2.2 V/A. The ideal tap is 62 x 2 / 2.2 = 56.36, nearer
    # tap 56 (code 10) than tap 57 (code 11). Code 10 predicts 2.2 x 56 / 62 = 1.98710 V/A,
    # so (1.98710 / 2 - 1) x 100 = -0.645%, and zero_v = 0.0252 x 56 / 62 = 0.022761 V.
    print("calibrate: 2.2 V/A against the hand calculation")
    result = calibrate.calibrate(0.0252, 0.2452)
    assert result.code == 10
    assert result.gain_vpa == pytest.approx(2.2, rel=1e-12)
    assert result.predicted_vpa == pytest.approx(1.98710, abs=1e-5)
    assert result.predicted_error_pct == pytest.approx(-0.645, abs=1e-3)
    assert result.zero_v == pytest.approx(0.022761, abs=1e-6)
    assert result.in_range


def test_ratio_from_ladder():
    print("calibrate: ratios of the end and reset codes")
    assert calibrate.ratio(0) == 46 / 77
    assert calibrate.ratio(16) == 62 / 77
    assert calibrate.ratio(31) == 77 / 77


# Ends of the range
@pytest.mark.parametrize("gain, code, in_range", [
    (TOP_VPA * (1 - 1e-6), 0, True),
    (TOP_VPA * (1 + 1e-6), 0, False),
    (BOTTOM_VPA * (1 + 1e-6), 31, True),
    (BOTTOM_VPA * (1 - 1e-6), 31, False),
])
def test_range_ends(gain, code, in_range):
    print(f"calibrate: {gain:.6f} V/A at the end of the range")
    result = calibrate.calibrate(*readings(gain))
    assert result.code == code
    assert result.in_range is in_range
    assert abs(result.predicted_error_pct) == pytest.approx(2.0, abs=1e-3)
    if in_range:
        assert result.reason == ""
    else:
        assert f"Code {code} leaves" in result.reason and "past the 2% limit" in result.reason


def test_out_of_range_reason():
    print("calibrate: reasons at 3 and 1 V/A")
    high = calibrate.calibrate(*readings(3.0))
    assert (high.code, high.in_range) == (0, False)
    assert "needs 0.667 of the reset code's ratio, below code 0's 0.742" in high.reason
    assert "+11.29%" in high.reason
    low = calibrate.calibrate(*readings(1.0))
    assert (low.code, low.in_range) == (31, False)
    assert "above code 31's 1.242" in low.reason


# Nearest code
@pytest.mark.parametrize("code", [0, 10, 15, 16, 30])
def test_half_step(code):
    print(f"calibrate: ideal just either side of the half step above code {code}")
    middle = float(half_step_gain(code))
    below = calibrate.calibrate(*readings(middle * (1 + 1e-9)))
    above = calibrate.calibrate(*readings(middle * (1 - 1e-9)))
    assert below.code == code
    assert above.code == code + 1


@pytest.mark.parametrize("gain", [float(half_step_gain(10)) * 1.000001, float(half_step_gain(10)) * 0.999999, 2.2])
def test_order_of_codes(gain):
    print(f"calibrate: code order at {gain:.6f} V/A")
    forward = calibrate.nearest_code(gain, list(calibrate.CODES))
    backward = calibrate.nearest_code(gain, list(reversed(calibrate.CODES)))
    assert forward == backward
    predicted = {code: gain * calibrate.ratio(code) / RESET_RATIO for code in calibrate.CODES}
    assert abs(predicted[forward] - 2.0) == min(abs(value - 2.0) for value in predicted.values())


def test_exact_tie_takes_lower_code():
    print("calibrate: exact tie between codes 10 and 11")
    gain = half_step_gain(10)
    assert gain * 56 / 62 - 2 == 2 - gain * 57 / 62
    assert calibrate.nearest_code(gain, list(calibrate.CODES)) == 10
    assert calibrate.nearest_code(gain, list(reversed(calibrate.CODES))) == 10
    assert calibrate.nearest_code(gain, [11, 10]) == 10


# Invalid readings
@pytest.mark.parametrize("v0, v100, message", [
    (None, 0.2252, "v0 is missing"),
    (0.0252, None, "v100 is missing"),
    (math.nan, 0.2252, "v0 is not finite"),
    (0.0252, math.inf, "v100 is not finite"),
    (0.0252, -math.inf, "v100 is not finite"),
    ("0.0252x", 0.2252, "v0 is not a number"),
    (0.0252, "", "v100 is not a number"),
    (True, 0.2252, "v0 is a bool"),
    (0.0252, False, "v100 is a bool"),
    (0.0252, [0.2252], "v100 is not a number"),
    (0.0252, 0.0252, "zero gain"),
    (0.2252, 0.0252, "negative gain"),
    (0.0252, 0.0251999, "negative gain"),
])
def test_invalid_readings(v0, v100, message):
    print(f"calibrate: invalid readings {v0!r}, {v100!r}")
    with pytest.raises(CalibrationError, match=message):
        calibrate.calibrate(v0, v100)


def test_readings_as_text():
    print("calibrate: readings given as strings")
    assert calibrate.calibrate("0.0252", "0.2452").code == 10


def test_error_is_value_error():
    assert issubclass(CalibrationError, ValueError)


@pytest.mark.parametrize("code", [-1, 32, 1.0, 16.5, "16", True, None])
def test_ratio_rejects(code):
    print(f"calibrate: ratio of {code!r}")
    with pytest.raises(CalibrationError):
        calibrate.ratio(code)


# Readings in text
def test_parse_readings():
    print("calibrate: readings in text")
    text = "run 1\nv0_v = 2.52e-02\n  v100_v=0.2452  \nother = 3\n"
    assert calibrate.parse_readings(text) == (0.0252, 0.2452)


@pytest.mark.parametrize("text, message", [
    ("v100_v = 0.2452\n", "no line of v0_v"),
    ("v0_v = 0.0252\n", "no line of v100_v"),
    ("", "no line of v0_v, v100_v"),
    ("v0_v = 0.0252\nv0_v = 0.0252\nv100_v = 0.2452\n", "v0_v is printed twice"),
    ("v0_v = 0.0252\nv100_v = 0.2452\nv100_v = 0.2453\n", "v100_v is printed twice"),
    ("v0_v = 0.0252 V\nv100_v = 0.2452\n", "garbled"),
    ("v0_v 0.0252\nv100_v = 0.2452\n", "garbled"),
    ("v0_v = 0.0252\nv100_v = \n", "garbled"),
    ("v0_v = 0.0252\nv100_v = abc\n", "not a number"),
    ("v0_v = nan\nv100_v = 0.2452\n", "not finite"),
])
def test_parse_readings_rejects(text, message):
    print(f"calibrate: bad readings text {text!r}")
    with pytest.raises(CalibrationError, match=message):
        calibrate.parse_readings(text)


# Command line
def test_command_line(capsys):
    print("calibrate: command line in range")
    assert calibrate.main(["0.0252", "0.2452"]) == 0
    out = capsys.readouterr().out
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert lines["code"] == "10"
    assert lines["in_range"] == "1"
    assert float(lines["predicted_error_pct"]) == pytest.approx(-0.645, abs=1e-3)
    assert float(lines["zero_v"]) == pytest.approx(0.022761, abs=1e-6)
    assert float(lines["gain_vpa"]) == pytest.approx(2.2)
    assert "code 10 predicts 1.9871 V/A (-0.645%)" in out


def test_command_line_out_of_range(capsys):
    print("calibrate: command line out of range")
    assert calibrate.main(["0.0252", "0.3252"]) == 0
    out = capsys.readouterr().out
    assert "in_range = 0" in out
    assert "code = 0" in out
    assert "out of range: gain 3.000 V/A" in out


@pytest.mark.parametrize("arguments", [["0.0252", "nan"], ["0.2252", "0.0252"], ["0.0252", "x"]])
def test_command_line_fails(capsys, arguments):
    print(f"calibrate: command line with {arguments}")
    assert calibrate.main(arguments) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert captured.err.startswith("calibrate: ")
