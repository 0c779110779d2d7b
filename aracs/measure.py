"""Step and ramp measurements of the switching benches."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

STEP_VECTORS = ("out", "il", "q", "b", "sw")
RAMP_VECTORS = ("out", "il", "q")
STEP_CURRENTS = (0.01, 0.1)
BAND = 0.05
SETTLE_DELAY = 10e-9
CURRENT_CHECK_DELAY = 60e-9
CURRENT_TOLERANCE = 1e-3
RAMP_START_DELAY = 10e-9
RAMP_END_GUARD = 1e-9
END_GUARD = 1e-9
RAMP_PERIOD = 3
RAMP_CURRENTS = (0.01, 0.1)
RESAMPLE_STEP = 0.1e-9
FULL_SCALE = 0.1
MIN_ROWS = 10
CODES = (0, 16, 31)

# Worst over the codes, as the largest value or as the largest magnitude with its sign
LARGEST = ("settle_ns", "settle_rise_ns", "settle_fall_ns", "linearity_pct")
SIGNED = ("error_rise_ma", "error_fall_ma", "error_end_rise_ma", "error_end_fall_ma",
          "b_minus_sw_rise_mv", "b_minus_sw_fall_mv", "ramp_gain_error_pct")


class MeasureError(Exception):
    """A waveform or reading that cannot give a figure."""


@dataclass
class Wave:
    time: list
    vectors: dict

    def at(self, name, moment):
        """Return a vector's value at a time, interpolated linearly."""
        return interpolate(self.time, self.vectors[name], moment)


# Input files
def read_wave(path, names):
    """Read a wrdata table of the named vectors, each in a time and value column pair."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: expected {2 * len(names)} columns for "
                               f"{', '.join(names)}, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        times = values[0::2]
        if any(abs(moment - times[0]) > 1e-15 for moment in times):
            raise MeasureError(f"{path}:{number}: the time columns disagree")
        rows.append((times[0], values[1::2]))
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {MIN_ROWS}")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    vectors = {name: [row[1][index] for row in rows] for index, name in enumerate(names)}
    return Wave(time, vectors)


def read_static(path):
    """Read the static outputs at 10 and 100 mA that the deck wrote before its transient."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    fields = path.read_text(errors="replace").split()
    if len(fields) != 2:
        raise MeasureError(f"{path}: expected the outputs at 10 and 100 mA, got {fields!r}")
    try:
        low, high = (float(field) for field in fields)
    except ValueError:
        raise MeasureError(f"{path}: not a number in {fields!r}") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MeasureError(f"{path}: a static output is not finite")
    if high <= low:
        raise MeasureError(f"{path}: the output at 100 mA ({high} V) is not above the one at 10 mA ({low} V)")
    return low, high


# Waveform helpers
def interpolate(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment * 1e9:.3f} ns lies outside the run, "
                           f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising):
    """Return the times at which the values cross a level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def on_times(wave, vdd):
    """Return (turn-on, turn-off) pairs at the 50% points of q, from each falling edge of q."""
    level = vdd / 2
    falls = crossings(wave.time, wave.vectors["q"], level, rising=False)
    rises = crossings(wave.time, wave.vectors["q"], level, rising=True)
    pairs = []
    for start in falls:
        ends = [moment for moment in rises if moment > start]
        pairs.append((start, ends[0] if ends else None))
    return pairs


def settle_time(time, values, start, end, final, band):
    """Return (seconds after start, lower bound) to the last exit from final +/- band before end.

    A value still outside the band at end gives end - start as a lower bound.
    """
    if not band > 0:
        raise MeasureError(f"band must be positive, got {band}")
    if end <= start:
        raise MeasureError(f"the window ends at {end * 1e9:.3f} ns, before its start at {start * 1e9:.3f} ns")
    if not (time[0] <= start and end <= time[-1]):
        raise MeasureError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the run")
    points = [(start, interpolate(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, interpolate(time, values, end)))
    if abs(points[-1][1] - final) > band:
        return end - start, True
    last = None
    for index, (moment, value) in enumerate(points):
        if abs(value - final) > band:
            last = index
    if last is None:
        return 0.0, False

    # Interpolate the crossing of the band edge after the last sample outside
    (t0, v0), (t1, v1) = points[last], points[last + 1]
    edge = final + band if v0 > final else final - band
    share = (v0 - edge) / (v0 - v1)
    return t0 + share * (t1 - t0) - start, False


def best_fit(xs, ys):
    """Return (slope, intercept) of the least-squares line."""
    count = len(xs)
    if count < 2:
        raise MeasureError("a line needs at least two points")
    x_mean, y_mean = sum(xs) / count, sum(ys) / count
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("the current does not move over the window")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


# Step bench
def nearest_current(current, currents):
    """Return the step current that a measured current is nearest to, within the tolerance."""
    nominal = min(currents, key=lambda level: abs(current - level))
    if abs(current - nominal) > CURRENT_TOLERANCE:
        raise MeasureError(f"stimulus: i_L is {current * 1e3:.3f} mA, more than {CURRENT_TOLERANCE * 1e3:g} mA "
                           f"from {' and '.join(f'{level * 1e3:g}' for level in currents)} mA")
    return nominal


def step_figures(wave, static, vdd, currents=STEP_CURRENTS):
    """Return the figures of the rise and fall steps, the first two on-times after the first.

    Each measured on-time must be preceded by one at the other current. The window ends 1 ns before
    the 50% point of turn-off, because q's rising edge kicks out through MP1 before that point. A step
    still outside its band there reads the whole on-time as a lower bound.
    """
    low_current, high_current = currents
    low, high = static
    gain = (high - low) / (high_current - low_current)
    periods = on_times(wave, vdd)
    rises = crossings(wave.time, wave.vectors["q"], vdd / 2, rising=True)
    if len(periods) < 2:
        raise MeasureError(f"expected two on-times after the first, found {len(periods)} turn-ons")
    figures = {"v10_v": low, "v100_v": high, "static_gain_vpa": gain}
    bounds, seen = [], []
    for start, end in periods[:2]:
        if end is None:
            raise MeasureError(f"the on-time from {start * 1e9:.3f} ns has no end")
        try:
            current = nearest_current(wave.at("il", start + CURRENT_CHECK_DELAY), currents)
            before = [moment for moment in rises if moment < start]
            if not before:
                raise MeasureError(f"no on-time ends before the one from {start * 1e9:.3f} ns")
            previous = nearest_current(wave.at("il", before[-1] - END_GUARD), currents)
        except MeasureError as error:
            raise MeasureError(f"{error} (on-time from {start * 1e9:.3f} ns)") from None
        if previous == current:
            raise MeasureError(f"the on-time from {start * 1e9:.3f} ns follows one at the same "
                               f"{current * 1e3:g} mA")
        step = "rise" if current == high_current else "fall"
        seen.append(step)
        final = high if step == "rise" else low
        band = BAND * gain * current
        settle, bound = settle_time(wave.time, wave.vectors["out"], start, end - END_GUARD, final, band)
        if bound:
            settle = end - start
        probe = start + SETTLE_DELAY
        figures[f"settle_{step}_ns"] = settle * 1e9
        figures[f"band_{step}_mv"] = band * 1e3
        figures[f"error_{step}_ma"] = (wave.at("out", probe) - final) / gain * 1e3
        figures[f"error_end_{step}_ma"] = (wave.at("out", end - END_GUARD) - final) / gain * 1e3
        figures[f"b_minus_sw_{step}_mv"] = (wave.at("b", probe) - wave.at("sw", probe)) * 1e3
        figures[f"current_{step}_ma"] = wave.at("il", start + CURRENT_CHECK_DELAY) * 1e3
        if bound:
            bounds.append(step)
    if sorted(seen) != ["fall", "rise"]:
        raise MeasureError(f"expected a rise and a fall step, found {' and '.join(seen)}")
    figures["settle_ns"] = max(figures["settle_fall_ns"], figures["settle_rise_ns"])
    return figures, bounds


# Ramp bench
def ramp_figures(wave, static, vdd, period=RAMP_PERIOD, currents=RAMP_CURRENTS):
    """Return linearity and the ramp's gain against the static gain over one on-time."""
    low_current, high_current = currents
    low, high = static
    gain = (high - low) / (high_current - low_current)
    periods = on_times(wave, vdd)
    if len(periods) < period - 1:
        raise MeasureError(f"expected on-time {period}, found {len(periods) + 1} on-times")

    # Take on-time 3, whose turn-on is the second falling edge of q
    start, end = periods[period - 2]
    if end is None:
        raise MeasureError(f"on-time {period} from {start * 1e9:.3f} ns has no end")
    for moment, current in ((start, low_current), (end, high_current)):
        there = wave.at("il", moment)
        if abs(there - current) > CURRENT_TOLERANCE:
            raise MeasureError(f"stimulus: i_L is {there * 1e3:.3f} mA at {moment * 1e9:.3f} ns, more than "
                               f"{CURRENT_TOLERANCE * 1e3:g} mA from {current * 1e3:g} mA")

    # Fit out against i_L on an even time grid over the window
    first, last = start + RAMP_START_DELAY, end - RAMP_END_GUARD
    count = int((last - first) / RESAMPLE_STEP) + 1
    moments = [first + index * (last - first) / (count - 1) for index in range(count)]
    currents_there = [wave.at("il", moment) for moment in moments]
    outputs = [wave.at("out", moment) for moment in moments]
    slope, intercept = best_fit(currents_there, outputs)
    deviation = max(abs(out - (slope * current + intercept)) for current, out in zip(currents_there, outputs))
    return {
        "v10_v": low,
        "v100_v": high,
        "static_gain_vpa": gain,
        "linearity_pct": deviation / (gain * FULL_SCALE) * 100,
        "ramp_gain_vpa": slope,
        "ramp_gain_error_pct": (slope / gain - 1) * 100,
        "window_start_ma": currents_there[0] * 1e3,
        "window_end_ma": currents_there[-1] * 1e3,
    }


# Codes
def static_name(bench, code):
    return f"{bench}_static_c{code}.txt"


def wave_name(bench, code):
    return f"{bench}_wave_c{code}.txt"


def worst(name, by_code, signed=False):
    """Return (code, value) of the worst of a figure over CODES.

    The worst is the largest value, or with signed the largest magnitude, returned with its sign.
    On a tie the first code in CODES order wins, so equal magnitudes of opposite sign give the same
    answer whatever order the codes were measured in.
    """
    missing = [code for code in CODES if code not in by_code]
    if missing:
        raise MeasureError(f"{name}: no figure at code {', '.join(str(code) for code in missing)}")
    picked = None
    for code in CODES:
        value = by_code[code]
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {value} at code {code} is not finite")
        size = abs(value) if signed else value
        if picked is None or size > picked[2]:
            picked = (code, value, size)
    return picked[0], picked[1]


def measure_code(bench, folder, code, vdd):
    """Return (figures, lower-bound steps) of one code's run."""
    try:
        static = read_static(folder / static_name(bench, code))
        if bench == "step":
            wave = read_wave(folder / wave_name(bench, code), STEP_VECTORS)
            return step_figures(wave, static, vdd)
        wave = read_wave(folder / wave_name(bench, code), RAMP_VECTORS)
        return ramp_figures(wave, static, vdd), []
    except MeasureError as error:
        raise MeasureError(f"code {code}: {error}") from None


def combine(per_code):
    """Return the worst figures over the codes, then each code's own under <figure>_c<code>."""
    missing = [code for code in CODES if code not in per_code]
    if missing:
        raise MeasureError(f"no run of code {', '.join(str(code) for code in missing)}")

    def by_code(name):
        return {code: values[name] for code, values in per_code.items() if name in values}

    figures = {}
    names = list(per_code[CODES[0]])
    for name in names:
        if name in LARGEST or name in SIGNED:
            figures[name] = worst(name, by_code(name), signed=name in SIGNED)[1]

    # Take the ramp gain of the code whose gain error is the worst
    if "ramp_gain_error_pct" in names:
        code, _ = worst("ramp_gain_error_pct", by_code("ramp_gain_error_pct"), signed=True)
        figures["ramp_gain_vpa"] = per_code[code]["ramp_gain_vpa"]
    for code in CODES:
        for name, value in per_code[code].items():
            figures[f"{name}_c{code}"] = value
    return figures


# Command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.measure",
                                     description="Measure a step or ramp run from its folder.")
    parser.add_argument("bench", choices=("step", "ramp"))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "1.2"))
    except ValueError:
        print(f"{args.bench}: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1
    print(f"{args.bench}: measuring {folder}", file=sys.stderr)

    # Measure every code before printing, so that a bad code prints no figure
    per_code, bounds = {}, []
    try:
        for code in CODES:
            print(f"{args.bench}: code {code}", file=sys.stderr)
            per_code[code], steps = measure_code(args.bench, folder, code, vdd)
            bounds += [(code, step) for step in steps]
        figures = combine(per_code)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for code, step in bounds:
        print(f"{args.bench}: settle_{step}_ns is a lower bound at code {code}, "
              f"out is outside the band at the end of the on-time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
