"""Step and ramp measurements."""

import functools
import math
import subprocess
from pathlib import Path

import pytest

from aracs import measure, sim
from aracs.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
GAIN = 2.0
PEDESTAL = 0.025
STATIC = (PEDESTAL + GAIN * 0.01, PEDESTAL + GAIN * 0.1)
STEP_NS = 0.01


def reading(current):
    return PEDESTAL + GAIN * current


def q_level(moment):
    """Return q of the benches: low from 0, rising at 75 ns, falling at 100 ns, 1 ns edges."""
    phase = moment % 100.0
    if phase < 75.0:
        return 0.0
    if phase < 76.0:
        return VDD * (phase - 75.0)
    if phase < 100.0:
        return VDD
    return 0.0


def q_with_fall(moment):
    """Return q with the falling edge over 100 to 101 ns of each period."""
    phase = moment % 100.0
    if moment >= 100.0 and phase < 1.0:
        return VDD * (1.0 - phase)
    return q_level(moment)


def step_wave(currents, outputs, stop=276.0):
    """Return a Wave of the step bench with one current per period and out given by a function."""
    times = [index * STEP_NS for index in range(int(stop / STEP_NS) + 1)]
    il = [currents[min(int((moment + 0.5) // 100), len(currents) - 1)] for moment in times]
    vectors = {
        "out": [outputs(moment) for moment in times],
        "il": il,
        "q": [q_with_fall(moment) for moment in times],
        "b": [1.1] * len(times),
        "sw": [1.19] * len(times),
    }
    return measure.Wave([moment * 1e-9 for moment in times], vectors)


def exponential(turn_ons, tau):
    """Return out that settles from the reading of the previous period with time constant tau."""
    def out(moment):
        for start, before, after in turn_ons:
            if moment >= start:
                value = reading(after) + (reading(before) - reading(after)) * math.exp(-(moment - start) / tau)
        return value
    return out


RISE_FALL = [(0.0, 0.01, 0.01), (100.5, 0.01, 0.1), (200.5, 0.1, 0.01)]


def test_step_settles_as_tau_log_of_step_over_band():
    tau = 3.0
    wave = step_wave([0.01, 0.1, 0.01], exponential(RISE_FALL, tau))
    figures, bounds = measure.step_figures(wave, STATIC, VDD)
    assert bounds == []
    assert figures["settle_rise_ns"] == pytest.approx(tau * math.log(0.09 / (0.05 * 0.1)), abs=0.02)
    assert figures["settle_fall_ns"] == pytest.approx(tau * math.log(0.09 / (0.05 * 0.01)), abs=0.02)
    assert figures["settle_ns"] == figures["settle_fall_ns"]
    assert figures["error_rise_ma"] == pytest.approx(-90 * math.exp(-10 / tau), rel=1e-3)


def test_step_picks_worse_step_in_both_orders():
    slow_rise = [(0.0, 0.01, 0.01), (100.5, 0.01, 0.1), (200.5, 0.1, 0.01)]
    for taus, worse in (((8.0, 1.0), "rise"), ((1.0, 4.0), "fall")):
        def out(moment, taus=taus):
            tau = taus[0] if moment < 200.5 else taus[1]
            return exponential(slow_rise, tau)(moment)
        figures, _ = measure.step_figures(step_wave([0.01, 0.1, 0.01], out), STATIC, VDD)
        assert figures["settle_ns"] == figures[f"settle_{worse}_ns"]
        other = "fall" if worse == "rise" else "rise"
        assert figures[f"settle_{worse}_ns"] > figures[f"settle_{other}_ns"]


def test_step_measures_fall_first_when_the_run_starts_at_100_ma():
    turn_ons = [(0.0, 0.1, 0.1), (100.5, 0.1, 0.01), (200.5, 0.01, 0.1)]
    figures, _ = measure.step_figures(step_wave([0.1, 0.01, 0.1], exponential(turn_ons, 2.0)), STATIC, VDD)
    assert figures["current_fall_ma"] == pytest.approx(10.0)
    assert figures["current_rise_ma"] == pytest.approx(100.0)


@pytest.mark.parametrize("share, bound", [(0.99, False), (1.01, True)])
def test_step_band_edge_at_end_of_on_time(share, bound):
    band = 0.05 * GAIN * 0.01

    # Settle the rise at once and leave the fall just inside or just outside its band
    def out(moment):
        if moment < 100.5:
            return reading(0.01)
        if moment < 200.5:
            return reading(0.1)
        return reading(0.01) + (share * band if moment > 230.0 else 5 * band)
    figures, bounds = measure.step_figures(step_wave([0.01, 0.1, 0.01], out), STATIC, VDD)
    assert ("fall" in bounds) is bound
    if bound:
        assert figures["settle_fall_ns"] == pytest.approx(75.0, abs=0.05)
    else:
        assert figures["settle_fall_ns"] == pytest.approx(29.5, abs=0.05)


@pytest.mark.parametrize("offset, fails", [(0.99e-3, False), (1.01e-3, True)])
def test_step_current_check(offset, fails):
    wave = step_wave([0.01, 0.1 + offset, 0.01], exponential(RISE_FALL, 1.0))
    if fails:
        with pytest.raises(MeasureError, match="stimulus"):
            measure.step_figures(wave, STATIC, VDD)
    else:
        measure.step_figures(wave, STATIC, VDD)


def test_step_needs_the_other_current_before_each_step():
    wave = step_wave([0.1, 0.1, 0.01], exponential(RISE_FALL, 1.0))
    with pytest.raises(MeasureError, match="same"):
        measure.step_figures(wave, STATIC, VDD)


def test_step_needs_two_on_times():
    wave = step_wave([0.01, 0.1], exponential(RISE_FALL, 1.0), stop=150.0)
    with pytest.raises(MeasureError):
        measure.step_figures(wave, STATIC, VDD)


def test_settle_time_interpolates_the_band_edge():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [1.0, 0.5, 0.0, 0.0]
    settle, bound = measure.settle_time(times, values, 0.0, 3.0, 0.0, 0.25)
    assert (settle, bound) == (pytest.approx(1.5), False)
    assert measure.settle_time(times, [0.0] * 4, 0.0, 3.0, 0.0, 0.25) == (0.0, False)
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 0.0, 3.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 2.0, 1.0, 0.0, 0.25)


# Ramp
def ramp_wave(outputs, stop=276.0):
    times = [index * STEP_NS for index in range(int(stop / STEP_NS) + 1)]

    def current(moment):
        phase = (moment - 0.5) % 100.0
        if phase < 75.0:
            return 0.01 + 0.0012 * phase
        return 0.1 - 0.0036 * (phase - 75.0)
    il = [current(moment) if moment >= 0.5 else 0.01 for moment in times]
    vectors = {"out": [outputs(value) for value in il], "il": il, "q": [q_with_fall(moment) for moment in times]}
    return measure.Wave([moment * 1e-9 for moment in times], vectors)


def test_ramp_bow_gives_two_thirds_of_its_height():
    bow = 6.0
    static = (reading(0.01) + bow * 0.05 ** 2, reading(0.1) + bow * 0.04 ** 2)
    figures = measure.ramp_figures(ramp_wave(lambda current: reading(current) + bow * (current - 0.06) ** 2),
                                   static, VDD)
    half = (figures["window_end_ma"] - figures["window_start_ma"]) / 2 * 1e-3
    gain = (static[1] - static[0]) / 0.09
    assert figures["static_gain_vpa"] == pytest.approx(gain)
    assert figures["linearity_pct"] == pytest.approx(2 / 3 * bow * half ** 2 / (gain * 0.1) * 100, rel=2e-3)
    middle = (figures["window_end_ma"] + figures["window_start_ma"]) / 2 * 1e-3
    assert figures["ramp_gain_vpa"] == pytest.approx(GAIN + 2 * bow * (middle - 0.06), rel=1e-4)


def test_ramp_gain_error_of_a_lower_slope():
    figures = measure.ramp_figures(ramp_wave(lambda current: PEDESTAL + 0.9 * GAIN * current), STATIC, VDD)
    assert figures["ramp_gain_error_pct"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["window_start_ma"] == pytest.approx(22.0, abs=0.02)
    assert figures["window_end_ma"] == pytest.approx(98.8, abs=0.02)


def test_ramp_current_check():
    wave = ramp_wave(reading)
    wave.vectors["il"] = [value + 1.5e-3 for value in wave.vectors["il"]]
    with pytest.raises(MeasureError, match="stimulus"):
        measure.ramp_figures(wave, STATIC, VDD)


# Worst over the codes
@pytest.mark.parametrize("values, signed, expected", [
    ({0: 1.0, 16: 3.0, 31: 2.0}, False, (16, 3.0)),
    ({0: 3.0, 16: 1.0, 31: 2.0}, False, (0, 3.0)),
    ({0: -5.0, 16: 4.0, 31: 1.0}, False, (16, 4.0)),
    ({0: -5.0, 16: 4.0, 31: 1.0}, True, (0, -5.0)),
    ({0: 4.0, 16: -5.0, 31: 1.0}, True, (16, -5.0)),
    ({0: 1.0, 16: 2.0, 31: -2.5}, True, (31, -2.5)),
])
def test_worst_in_both_orders(values, signed, expected):
    assert measure.worst("x", values, signed=signed) == expected


@pytest.mark.parametrize("values, expected", [
    ({0: 2.0, 16: -2.0, 31: 1.0}, (0, 2.0)),
    ({0: -2.0, 16: 2.0, 31: 1.0}, (0, -2.0)),
    ({0: 1.0, 16: -2.0, 31: 2.0}, (16, -2.0)),
    ({31: 2.0, 16: -2.0, 0: 1.0}, (16, -2.0)),
])
def test_worst_tie_goes_to_the_first_code(values, expected):
    assert measure.worst("x", values, signed=True) == expected


@pytest.mark.parametrize("values, match", [
    ({0: 1.0, 16: 2.0}, "code 31"),
    ({}, "code 0, 16, 31"),
    ({0: 1.0, 16: float("nan"), 31: 2.0}, "not finite"),
])
def test_worst_fails_on_a_missing_or_bad_code(values, match):
    with pytest.raises(MeasureError, match=match):
        measure.worst("settle_ns", values)


@pytest.mark.parametrize("errors, code", [((-10.0, -30.0, 20.0), 16), ((-30.0, 10.0, 20.0), 0)])
def test_ramp_gain_follows_the_code_of_the_worst_gain_error(errors, code):
    per_code = {each: {"linearity_pct": 1.0, "ramp_gain_vpa": GAIN * (1 + error / 100), "ramp_gain_error_pct": error}
                for each, error in zip(measure.CODES, errors)}
    figures = measure.combine(per_code)
    assert figures["ramp_gain_error_pct"] == -30.0
    assert figures["ramp_gain_vpa"] == pytest.approx(GAIN * 0.7)
    assert figures[f"ramp_gain_vpa_c{code}"] == figures["ramp_gain_vpa"]


def test_combine_fails_when_a_code_lacks_a_figure():
    per_code = {code: {"settle_ns": 1.0} for code in measure.CODES}
    del per_code[31]["settle_ns"]
    with pytest.raises(MeasureError, match="settle_ns: no figure at code 31"):
        measure.combine(per_code)
    del per_code[31]
    with pytest.raises(MeasureError, match="no run of code 31"):
        measure.combine(per_code)


# Files
def table(wave, names):
    rows = []
    for index, moment in enumerate(wave.time):
        fields = []
        for name in names:
            fields += [f"{moment:.10e}", f"{wave.vectors[name][index]:.10e}"]
        rows.append(" ".join(fields))
    return rows


@functools.lru_cache(maxsize=None)
def step_table(tau):
    return tuple(table(step_wave([0.01, 0.1, 0.01], exponential(RISE_FALL, tau)), measure.STEP_VECTORS))


def write_step(folder, taus=(2.0, 2.0, 2.0)):
    """Write a step run of every code, each settling with its own time constant; return the rows."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = {}
    for code, tau in zip(measure.CODES, taus):
        print(f"writing step code {code}, tau {tau} ns")
        (folder / measure.static_name("step", code)).write_text(f"{reading(0.01)} {reading(0.1)}\n")
        rows[code] = list(step_table(tau))
        (folder / measure.wave_name("step", code)).write_text("\n".join(rows[code]) + "\n")
    return rows


def write_ramp(folder, slopes):
    """Write a ramp run of every code with out at its own share of the static gain."""
    folder.mkdir(parents=True, exist_ok=True)
    for code, slope in zip(measure.CODES, slopes):
        print(f"writing ramp code {code}, slope {slope} of the static gain")
        (folder / measure.static_name("ramp", code)).write_text(f"{reading(0.01)} {reading(0.1)}\n")
        wave = ramp_wave(lambda current, slope=slope: PEDESTAL + slope * GAIN * current)
        (folder / measure.wave_name("ramp", code)).write_text("\n".join(table(wave, measure.RAMP_VECTORS)) + "\n")


def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("taus, code", [((1.0, 4.0, 2.0), 16), ((4.0, 1.0, 2.0), 0)])
def test_command_prints_the_worst_code_and_each_code(tmp_path, capsys, taus, code):
    write_step(tmp_path, taus)
    assert measure.main(["step", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    figures = printed_figures(printed)
    assert "lower bound" not in printed
    for name in ("settle_ns", "settle_rise_ns", "settle_fall_ns"):
        assert figures[name] == figures[f"{name}_c{code}"]
        assert figures[name] == max(figures[f"{name}_c{each}"] for each in measure.CODES)
    for each in measure.CODES:
        assert f"v10_v_c{each}" in figures and f"error_rise_ma_c{each}" in figures

    # The slowest code lags most 10 ns after turn-on, a negative error
    assert figures["error_rise_ma"] == figures[f"error_rise_ma_c{code}"] < 0


@pytest.mark.parametrize("slopes, code", [((0.9, 1.05, 1.0), 0), ((1.0, 1.05, 0.9), 31)])
def test_command_prints_the_ramp_gain_of_the_worst_code(tmp_path, capsys, slopes, code):
    write_ramp(tmp_path, slopes)
    assert measure.main(["ramp", str(tmp_path)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["ramp_gain_error_pct"] == pytest.approx(-10.0, abs=1e-4)
    assert figures["ramp_gain_vpa"] == figures[f"ramp_gain_vpa_c{code}"] == pytest.approx(0.9 * GAIN, rel=1e-5)
    assert figures["ramp_gain_error_pct_c16"] == pytest.approx(5.0, abs=1e-4)


def test_command_names_the_code_of_a_lower_bound(tmp_path, capsys):
    write_step(tmp_path, (2.0, 2.0, 30.0))
    assert measure.main(["step", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed_figures(printed)["settle_ns"] == pytest.approx(75.0, abs=0.05)
    assert "settle_rise_ns is a lower bound at code 31" in printed
    assert "at code 0" not in printed and "at code 16" not in printed


@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("case", ["no_wave", "no_static", "short_row", "word", "nan", "times_differ",
                                  "time_falls", "few_rows", "static_one_value", "static_word", "static_order"])
def test_command_fails_on_missing_or_garbled_input(tmp_path, capsys, case, code):
    rows = write_step(tmp_path)[code]
    wave = tmp_path / measure.wave_name("step", code)
    static = tmp_path / measure.static_name("step", code)
    if case == "no_wave":
        wave.unlink()
    elif case == "no_static":
        static.unlink()
    elif case == "short_row":
        rows[50] = " ".join(rows[50].split()[:-1])
    elif case == "word":
        rows[50] = rows[50].replace(rows[50].split()[3], "oops", 1)
    elif case == "nan":
        rows[50] = rows[50].replace(rows[50].split()[3], "nan", 1)
    elif case == "times_differ":
        fields = rows[50].split()
        fields[2] = "1.0e-6"
        rows[50] = " ".join(fields)
    elif case == "time_falls":
        rows[50], rows[51] = rows[51], rows[50]
    elif case == "few_rows":
        rows[:] = rows[:5]
    elif case == "static_one_value":
        static.write_text("0.045\n")
    elif case == "static_word":
        static.write_text("0.045 high\n")
    elif case == "static_order":
        static.write_text("0.225 0.045\n")
    if case in ("short_row", "word", "nan", "times_differ", "time_falls", "few_rows"):
        wave.write_text("\n".join(rows) + "\n")
    assert measure.main(["step", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"step: code {code}: " in captured.err
    assert " = " not in captured.out


def test_command_fails_on_a_run_of_the_reset_code_alone(tmp_path, capsys):
    write_step(tmp_path)
    for code in (0, 31):
        (tmp_path / measure.static_name("step", code)).unlink()
        (tmp_path / measure.wave_name("step", code)).unlink()
    assert measure.main(["step", str(tmp_path)]) == 1
    assert "code 0" in capsys.readouterr().err


# Stand-ins run through the benches' own stimulus and control lines
def stand_in(bench, block):
    """Return a bench deck with the block and its output load replaced by an ideal stand-in."""
    lines = []
    skipping = False
    for line in (ROOT / "benches" / bench).read_text().splitlines():
        if skipping and line.startswith("+"):
            continue
        skipping = False
        word = line.split()[0].lower() if line.split() else ""
        if word in ("xdut", "cload", ".nodeset"):
            skipping = word == ".nodeset"
            continue
        if word == "istart":
            line = line.replace("istart sw 0", "istart sw forced")
        lines.append(line.replace("v(xdut.b)", "v(sw)"))
    title, rest = lines[0], lines[1:]
    return "\n".join([title] + rest[:1] + block + ["vforced forced 0 0"] + rest[1:]) + "\n"


def run_stand_in(folder, bench, block):
    """Run a stand-in deck and return each code's static outputs and waveform."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(stand_in(bench, block))
    print(f"running {bench} on a stand-in in {folder}")
    done = subprocess.run([sim.ngspice(), "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    name = bench.split(".")[0]
    for code in measure.CODES:
        assert f"{name}: code {code}, transient" in done.stdout
    runs = {}
    for code in measure.CODES:
        wave = measure.read_wave(folder / measure.wave_name(name, code),
                                 measure.STEP_VECTORS if name == "step" else measure.RAMP_VECTORS)
        static = measure.read_static(folder / measure.static_name(name, code))

        # Start each transient at the 10 mA reading, not at the sweep's last point
        assert wave.vectors["out"][0] == pytest.approx(static[0], abs=1e-6), f"code {code}"
        runs[code] = static, wave
    return runs


SWITCH = ["bswitch vin sw i = (1 - v(q) / 1.2) * (v(vin) - v(sw))"]


def test_step_bench_on_a_first_order_stand_in(tmp_path):
    tau = 5e-9
    block = SWITCH + ["bideal ideal 0 v = 0.025 + 2 * (i(vsense) + i(vforced))",
                      "rstand ideal out 1k", f"cstand out 0 {tau / 1e3:g}"]
    runs = run_stand_in(tmp_path, "step.sp", block)
    for code, (static, wave) in runs.items():
        figures, bounds = measure.step_figures(wave, static, VDD)
        assert bounds == []
        assert static == pytest.approx((0.045, 0.225), abs=1e-6)

        # Take the lag at turn-on of an RC behind the 25 ns off-time ramp of 90 mA
        lag = 0.09 / 25e-9 * tau * (1 - math.exp(-25e-9 / tau))
        for step, current in (("rise", 0.1), ("fall", 0.01)):
            expected = tau * math.log(lag / (0.05 * current)) * 1e9
            assert figures[f"settle_{step}_ns"] == pytest.approx(expected, rel=0.02), (code, step)
    assert measure.main(["step", str(tmp_path)]) == 0


def test_ramp_bench_on_a_bowed_stand_in(tmp_path):
    bow = 6.0
    block = SWITCH + [f"bideal out 0 v = 0.025 + 2 * (i(vsense) + i(vforced))"
                      f" + {bow} * (i(vsense) + i(vforced) - 0.06) ^ 2"]
    runs = run_stand_in(tmp_path, "ramp.sp", block)
    for code, (static, wave) in runs.items():
        figures = measure.ramp_figures(wave, static, VDD)
        half = (figures["window_end_ma"] - figures["window_start_ma"]) / 2 * 1e-3
        expected = 2 / 3 * bow * half ** 2 / (figures["static_gain_vpa"] * 0.1) * 100
        assert figures["linearity_pct"] == pytest.approx(expected, rel=0.02), code
        assert figures["static_gain_vpa"] == pytest.approx(2 - 0.01 * bow, rel=1e-4), code
    assert measure.main(["ramp", str(tmp_path)]) == 0


def test_step_window_ends_before_the_turn_off_edge():
    band = 0.05 * GAIN * 0.01

    # Settle both steps, then kick out past the band 0.9 ns or 1.1 ns before turn-off of the fall step
    for kick_at, bound in ((275.5 - 0.9, False), (275.5 - 1.1, True)):
        def out(moment, kick_at=kick_at):
            if moment < 100.5:
                return reading(0.01)
            if moment < 200.5:
                return reading(0.1)
            return reading(0.01) + (2 * band if moment >= kick_at else 0.0)
        figures, bounds = measure.step_figures(step_wave([0.01, 0.1, 0.01], out), STATIC, VDD)
        assert ("fall" in bounds) is bound
        assert figures["settle_fall_ns"] == pytest.approx(75.0 if bound else 0.0, abs=0.05)
