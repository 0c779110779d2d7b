"""Tests of the g1 path study's helpers."""

import dataclasses
import math
import re

import pytest

from aracs import measure
from aracs.study import NETLIST, StudyError, g1path

TEXT = NETLIST.read_text()

DECK = """* toy bench
xdut vin sw q vdda 0 ibias out trim4 trim3 trim2 trim1 trim0 csense
cload out 0 200f
.nodeset v(sw)={vdd} v(xdut.sp)={vdd-0.025} v(xdut.g1)={vdd-0.45}
+ v(out)=0.033
.save v(out)
.control
* foreach code 0 16 31 runs each code in turn
foreach code 0 16 31
  echo "$code" > toy_static_c{$code}.txt
end
.endc
.end
"""


def say(text):
    print(f"g1path test: {text}", flush=True)


def elements(text):
    return [line.split() for line in text.splitlines() if line.strip() and line[0] not in "*+."]


LINE = g1path.Relation(0.37571, -0.30333, 1.12)

# Operating points of a block whose V(sp) falls with current, and one whose V(sp) rises
FALLING = {"sp_i10": 1.165, "g1_i10": 0.803, "sp_i100": 1.075, "g1_i100": 0.685}
RISING = {"sp_i10": 1.075, "g1_i10": 0.713, "sp_i100": 1.165, "g1_i100": 0.775}


def source_line(text):
    return next(line for line in text.splitlines() if line.startswith(g1path.FORCE))


def forced_level(text, level):
    """Evaluate the forcing source's expression at one level of sp."""
    expression = source_line(text).split("v =", 1)[1].replace("v(sp)", repr(level))
    assert re.fullmatch(r"[-+*/() .0-9e]+", expression)
    return eval(expression)


# Forcing source
def test_forced_copy_holds_one_source_inside_csense():
    say("forced copy")
    forced = g1path.force_g1(TEXT, LINE)
    assert g1path.forcing_sources(forced) == [g1path.FORCE]
    assert g1path.forcing_sources(TEXT) == []
    lines = forced.splitlines()
    end = next(index for index, line in enumerate(lines) if line.upper().startswith(".ENDS"))
    assert lines[end - 1] == "bforce_g1 g1 vss v = v(sp) - (0.37571 + -0.30333 * (v(sp) - 1.12))"
    assert [line for line in lines if not line.startswith("bforce")] == TEXT.splitlines()


@pytest.mark.parametrize("values", [FALLING, RISING], ids=["sp falling", "sp rising"])
def test_forced_g1_meets_the_drawn_g1_at_both_points(values):
    say(f"forced g1 at both operating points, {values}")
    points, line = g1path.relation(values)
    forced = g1path.force_g1(TEXT, line)
    for point in points:
        assert forced_level(forced, point.followed) == pytest.approx(point.forced, abs=1e-8)
    assert line.offset == pytest.approx(0.376)
    assert line.reference == pytest.approx(1.12)
    assert line.slope == pytest.approx(-0.028 / 0.09 if values is FALLING else 0.028 / 0.09)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".SUBCKT csense", ".SUBCKT other"), "no subcircuit csense"),
    (lambda text: text + text, "subcircuit csense appears 2 times"),
    (lambda text: text.replace(".ENDS", "* end"), "has no .ENDS"),
    (lambda text: re.sub(r"(?<= )g1(?= )", "g9", text), "node g1 is not in csense"),
    (lambda text: re.sub(r"(?<= )sp(?= )", "sq", text), "node sp is not in csense"),
    (lambda text: text.replace(".ENDS", "vhold g1 vss 0.8\n.ENDS"), "g1 is driven already by vhold"),
    (lambda text: g1path.force_g1(text, LINE), "bforce_g1 appears already"),
])
def test_forcing_fails_on_unexpected_netlist(change, message):
    say(f"forcing on a netlist where {message}")
    with pytest.raises(StudyError, match=message):
        g1path.force_g1(change(TEXT), LINE)


@pytest.mark.parametrize("field, value, message", [
    ("offset", 0.0, "must be positive"),
    ("offset", -1e-12, "must be positive"),
    ("offset", -0.2, "must be positive"),
    ("offset", math.nan, "offset D .* finite"),
    ("offset", math.inf, "offset D .* finite"),
    ("offset", "0.376", "offset D .* finite"),
    ("slope", math.nan, "slope S .* finite"),
    ("slope", math.inf, "slope S .* finite"),
    ("slope", -math.inf, "slope S .* finite"),
    ("reference", math.nan, "reference level R .* finite"),
    ("reference", math.inf, "reference level R .* finite"),
    ("reference", None, "reference level R .* finite"),
])
def test_forcing_fails_on_a_bad_term(field, value, message):
    say(f"forcing with {field} = {value!r}")
    with pytest.raises(StudyError, match=message):
        g1path.force_g1(TEXT, dataclasses.replace(LINE, **{field: value}))


@pytest.mark.parametrize("field, value", [("offset", 1e-12), ("slope", 0.0), ("slope", 1e6), ("reference", 0.0)])
def test_forcing_takes_terms_just_inside_the_limits(field, value):
    say(f"forcing with {field} = {value!r}")
    forced = g1path.force_g1(TEXT, dataclasses.replace(LINE, **{field: value}))
    assert g1path.forcing_sources(forced) == [g1path.FORCE]


# Reset code
def loops(text):
    return [line.strip() for line in text.splitlines() if line.split()[:2] == ["foreach", "code"]]


def test_reset_code_replaces_the_loop_line_alone():
    say("loop cut to the reset code")
    text = g1path.reset_code_only(DECK)
    assert loops(text) == ["foreach code 16"]
    assert [line.strip() for line in text.splitlines()].count("foreach code 16") == 1
    changed = [(before, after) for before, after in zip(DECK.splitlines(), text.splitlines()) if before != after]
    assert changed == [("foreach code 0 16 31", "foreach code 16")]
    assert "* foreach code 0 16 31 runs each code in turn" in text


@pytest.mark.parametrize("bench", sorted(g1path.BENCHES))
def test_reset_code_leaves_the_benches(bench):
    say(f"{bench} bench cut to the reset code")
    deck = g1path.BENCHES[bench].read_text()
    text = g1path.reset_code_only(deck)
    assert [line.strip() for line in text.splitlines()].count("foreach code 16") == 1
    assert loops(text) == ["foreach code 16"]
    assert len(text.splitlines()) == len(deck.splitlines())
    assert f"{bench}_static_c{{$code}}.txt" in text and f"{bench}_wave_c{{$code}}.txt" in text


def test_reset_code_takes_other_spacing():
    say("loop with its own indentation and spacing")
    text = g1path.reset_code_only(DECK.replace("foreach code 0 16 31\n", "  foreach  code 0\t16 31\n"))
    assert "\n  foreach code 16\n" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("foreach code 0 16 31\n", ""), "one loop 'foreach code 0 16 31', found 0"),
    (lambda text: text.replace("foreach code 0 16 31\n", "foreach code 0 16 31\nforeach code 0 16 31\n"),
     "one loop 'foreach code 0 16 31', found 2"),
    (lambda text: text.replace(".endc", "foreach code 16\nend\n.endc"), "found 2"),
    (lambda text: text.replace("foreach code 0 16 31", "foreach code 0 16"), "reads 'foreach code 0 16'"),
    (lambda text: text.replace("foreach code 0 16 31", "foreach code 0 16 31 31"), "reads 'foreach code 0 16 31 31'"),
    (lambda text: g1path.reset_code_only(text), "reads 'foreach code 16'"),
    (lambda text: "", "found 0"),
])
def test_reset_code_fails_on_unexpected_deck(change, message):
    say(f"loop cut where {message}")
    with pytest.raises(StudyError, match=message):
        g1path.reset_code_only(change(DECK))


@pytest.mark.parametrize("bench", sorted(g1path.BENCHES))
def test_study_deck_runs_the_reset_code_on_the_netlist(bench):
    say(f"study deck of the {bench} bench")
    text = g1path.study_deck(bench, "/tmp/csense.spice", "forced")
    lines = text.splitlines()
    assert lines[0] == g1path.BENCHES[bench].read_text().splitlines()[0]
    assert ".include /tmp/csense.spice" in lines
    assert loops(text) == ["foreach code 16"]


# Node set and deck
def test_aligned_node_set_follows_sp():
    say("aligned node set")
    assert ("v(xdut.g1)={vdd-0.025-(0.37571+(-0.30333)*(vdd-0.025-1.12))}"
            in g1path.align_nodeset(DECK, LINE))
    numbers = DECK.replace("{vdd-0.025}", "1.175")
    flat = g1path.Relation(0.375, 0.0, 1.12)
    assert "v(xdut.g1)=0.8\n" in g1path.align_nodeset(numbers, flat)
    expected = 1.175 - (0.37571 - 0.30333 * (1.175 - 1.12))
    assert f"v(xdut.g1)={expected:.9g}\n" in g1path.align_nodeset(numbers, LINE)
    with pytest.raises(StudyError, match="one node set each"):
        g1path.align_nodeset(DECK.replace(" v(xdut.g1)={vdd-0.45}", ""), LINE)
    with pytest.raises(StudyError, match="not a number"):
        g1path.align_nodeset(DECK.replace("{vdd-0.025}", "1.1x"), LINE)


def test_schematic_deck_keeps_the_title_first():
    say("deck on the schematic")
    text = g1path.schematic_deck(DECK, "/tmp/csense.spice", "g1 path study")
    lines = text.splitlines()
    assert lines[0] == "* toy bench"
    assert lines.count("* toy bench") == 1
    assert lines.index(".include /tmp/csense.spice") < lines.index("xdut vin sw q vdda 0 ibias out trim4 trim3 trim2 trim1 trim0 csense")
    assert ".temp 27" in lines
    with pytest.raises(StudyError, match="title"):
        g1path.schematic_deck("\n" + DECK, "/tmp/csense.spice", "g1 path study")


# Split
def shares(drawn, forced):
    return {"drawn": g1path.figure(drawn), "forced": g1path.figure(forced)}


@pytest.mark.parametrize("drawn, forced, g1", [(60.0, 20.0, 40.0), (20.0, 60.0, -40.0)])
def test_split_in_both_orders(drawn, forced, g1):
    say(f"split of {drawn} and {forced}")
    parts = g1path.split(shares(drawn, forced))
    assert set(parts) == {"g1", "rest"}
    assert parts["g1"] == g1path.Share(g1, "exact")
    assert parts["rest"] == g1path.Share(forced, "exact")
    assert parts["g1"].value + parts["rest"].value == pytest.approx(drawn)


def test_split_carries_lower_bounds():
    say("split with lower bounds")
    bound, plain = g1path.figure(75.0, bound=True), g1path.figure(46.0)
    assert g1path.difference(bound, plain) == g1path.Share(29.0, "at least")
    assert g1path.difference(plain, bound) == g1path.Share(-29.0, "at most")
    assert g1path.difference(bound, bound).kind == "unknown"
    assert g1path.difference(bound, bound).text("ns", 1) == "not known"
    assert g1path.Share(29.0, "at least").text("ns", 1) == "at least +29.0 ns"


@pytest.mark.parametrize("variant", g1path.VARIANTS)
def test_split_fails_without_a_variant_or_a_number(variant):
    say(f"split without {variant}")
    parts = shares(60.0, 20.0)
    del parts[variant]
    with pytest.raises(StudyError, match=f"no figure for {variant}"):
        g1path.split(parts)
    with pytest.raises(StudyError, match="finite"):
        g1path.figure(math.nan)


# Operating points
def test_relation_runs_through_both_points():
    say("line of the offset in V(sp)")
    points, line = g1path.relation(FALLING)
    assert [point.current for point in points] == [0.01, 0.1]
    assert points[0].offset == pytest.approx(0.362) and points[1].offset == pytest.approx(0.390)
    for point in points:
        assert line.at(point.followed) == pytest.approx(point.offset)


def test_relation_takes_sp_levels_just_apart():
    say("V(sp) 1 uV apart")
    points, line = g1path.relation({**FALLING, "sp_i100": 1.165 + 1e-6, "g1_i100": 1.165 + 1e-6 - 0.390})
    assert math.isfinite(line.slope)
    assert line.at(points[1].followed) == pytest.approx(0.390)


@pytest.mark.parametrize("change, message", [
    ({"sp_i100": 1.165, "g1_i100": 0.775}, "V\\(sp\\) is 1.165 V at both 10 and 100 mA"),
    ({"g1_i100": math.nan}, "V\\(g1\\) at 100 mA: expected a finite number"),
    ({"sp_i10": math.inf}, "V\\(sp\\) at 10 mA: expected a finite number"),
    ({"sp_i10": "1.1x"}, "V\\(sp\\) at 10 mA: expected a finite number"),
    ({"g1_i10": None}, "V\\(g1\\) at 10 mA: expected a finite number"),
])
def test_relation_fails_on_bad_points(change, message):
    say(f"line through {change}")
    with pytest.raises(StudyError, match=message):
        g1path.relation({**FALLING, **change})


@pytest.mark.parametrize("name", sorted(FALLING))
def test_relation_fails_on_a_missing_point(name):
    say(f"line without {name}")
    values = {key: value for key, value in FALLING.items() if key != name}
    with pytest.raises(StudyError, match=f"no value for {name}"):
        g1path.relation(values)


# Ramp profile
def ramp_wave(kick):
    """Return three ramp periods sampled every 0.1 ns, with out lifted by kick volts 5 ns after each turn-on."""
    ticks = range(2761)
    time = [tick * 1e-10 for tick in ticks]

    # Drive q low for 75 ns of every 100 ns with 1 ns edges, from 0.5 ns
    def q(tick):
        phase = (tick - 5) % 1000
        if tick < 5:
            return 1.2
        if phase < 10:
            return 1.2 * (10 - phase) / 10
        if phase < 750:
            return 0.0
        return 1.2 * (phase - 750) / 10 if phase < 760 else 1.2

    # Ramp i_L from 10 to 100 mA over each on-time
    def current(tick):
        phase = (tick - 10) % 1000
        return 0.01 + 0.09 * min(phase, 750) / 750

    def out(tick):
        phase = (tick - 10) % 1000
        lift = kick * math.exp(-abs(phase - 50) / 20) if phase < 750 else 0.0
        return 2.0 * current(tick) + lift

    return measure.Wave(time, {"out": [out(tick) for tick in ticks], "il": [current(tick) for tick in ticks],
                               "q": [q(tick) for tick in ticks]})


def test_ramp_profile_finds_the_turn_on_overshoot():
    say("ramp profile with a turn-on overshoot")
    profile = g1path.ramp_profile(ramp_wave(0.3))
    assert profile.peak_mv == pytest.approx(2000 * (0.01 + 0.09 * 50 / 750) + 300, abs=1)
    assert profile.peak_ns == pytest.approx(5.0, abs=0.2)
    assert profile.worst_ns == pytest.approx(10.0, abs=0.2)
    assert profile.worst_mv == profile.opening_mv > 0
    assert profile.late_slope_vpa == pytest.approx(2.0, rel=1e-3)


def test_ramp_profile_of_a_clean_ramp():
    say("ramp profile without an overshoot")
    profile = g1path.ramp_profile(ramp_wave(0.0))
    assert abs(profile.worst_mv) < 1e-6
    assert profile.late_slope_vpa == pytest.approx(2.0, rel=1e-6)


def test_ramp_profile_fails_without_the_measured_on_time():
    say("ramp profile of a short run")
    wave = ramp_wave(0.3)
    short = measure.Wave(wave.time[:1500], {name: values[:1500] for name, values in wave.vectors.items()})
    with pytest.raises(measure.MeasureError, match="no complete on-time 3"):
        g1path.ramp_profile(short)


# Reset-code files
def wave_rows(wave, names):
    return "\n".join(" ".join(f"{moment:.6e} {wave.vectors[name][index]:.9e}" for name in names)
                     for index, moment in enumerate(wave.time)) + "\n"


def write_ramp(folder, code, static):
    (folder / f"ramp_static_c{code}.txt").write_text(static)
    (folder / f"ramp_wave_c{code}.txt").write_text(wave_rows(ramp_wave(0.0), g1path.VECTORS["ramp"]))


def test_measure_run_takes_code_16_over_its_neighbours(tmp_path):
    say("ramp figures from code 16 beside codes 0 and 31")
    write_ramp(tmp_path, 0, "0.0 0.36\n")
    write_ramp(tmp_path, 16, "0.02 0.2\n")
    write_ramp(tmp_path, 31, "0.0 0.09\n")
    figures, bounds = g1path.measure_run(tmp_path, "ramp")
    assert bounds == []
    assert figures["static_gain_vpa"] == pytest.approx(2.0)
    assert figures["ramp_gain_error_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("bench", sorted(g1path.BENCHES))
@pytest.mark.parametrize("name", ["{bench}_static.txt", "{bench}_static_c0.txt", "{bench}_static_c31.txt"])
def test_measure_run_fails_without_the_reset_code(tmp_path, bench, name):
    say(f"{bench} figures with only {name.format(bench=bench)}")
    (tmp_path / name.format(bench=bench)).write_text("0.02 0.2\n")
    with pytest.raises(measure.MeasureError, match=f"{bench}_static_c16.txt: missing"):
        g1path.measure_run(tmp_path, bench)


@pytest.mark.parametrize("static, wave, message", [
    ("0.02 0.2x\n", None, "not a number"),
    ("0.02\n", None, "expected the outputs at 10 and 100 mA"),
    ("0.2 0.02\n", None, "not above"),
    ("0.02 0.2\n", "", "ramp_wave_c16.txt: 0 rows"),
    ("0.02 0.2\n", "garbled\n" * 20, "ramp_wave_c16.txt:1: expected 6 columns"),
])
def test_measure_run_fails_on_garbled_files(tmp_path, static, wave, message):
    say(f"ramp figures where {message}")
    write_ramp(tmp_path, 16, static)
    if wave is not None:
        (tmp_path / "ramp_wave_c16.txt").write_text(wave)
    with pytest.raises(measure.MeasureError, match=message):
        g1path.measure_run(tmp_path, "ramp")


# Document helpers
def ramp_result(variant, linearity, folder=None):
    figures = {"linearity_pct": linearity, "ramp_gain_vpa": 1.6, "ramp_gain_error_pct": -20.0,
               "static_gain_vpa": 2.0}
    return g1path.Result(variant, "ramp", figures, [], [("bench node set", None)], folder)


@pytest.mark.parametrize("drawn, forced", [(5.0, 5.0), (5.0, 4.999)])
def test_linearity_text_stays_out_unless_forcing_is_worse(drawn, forced):
    say(f"linearity {drawn}% as drawn, {forced}% forced")
    results = {"drawn ramp": ramp_result("drawn", drawn), "forced ramp": ramp_result("forced", forced)}
    assert g1path.linearity_text(results) == ""


def test_linearity_text_reads_the_forced_wave(tmp_path):
    say("linearity text from a written wave")
    (tmp_path / "ramp_wave_c16.txt").write_text(wave_rows(ramp_wave(0.3), g1path.VECTORS["ramp"]))
    results = {"drawn ramp": ramp_result("drawn", 5.0), "forced ramp": ramp_result("forced", 5.001, tmp_path)}
    text = " ".join(g1path.linearity_text(results).split())
    assert "because of the turn-on transient" in text and "worst deviation of the window" in text


@pytest.mark.parametrize("name, content", [
    ("ramp_wave_c16.txt", None),
    ("ramp_wave_c16.txt", "1 2 3\n"),
    ("ramp_wave_c16.txt", "garbled\n" * 20),
    ("ramp_wave.txt", ""),
    ("ramp_wave_c0.txt", ""),
])
def test_linearity_text_fails_on_a_bad_wave(tmp_path, name, content):
    say(f"linearity text from {name} holding {content!r}")
    if content is not None:
        (tmp_path / name).write_text(content or wave_rows(ramp_wave(0.3), g1path.VECTORS["ramp"]))
    results = {"drawn ramp": ramp_result("drawn", 5.0), "forced ramp": ramp_result("forced", 6.0, tmp_path)}
    with pytest.raises(StudyError, match="linearity with g1 forced.*ramp_wave_c16.txt"):
        g1path.linearity_text(results)


def test_split_text_names_each_lower_bound():
    say("split text with a bound as drawn")
    results = {}
    for variant, settle, bounds in (("drawn", 75.0, ["fall"]), ("forced", 46.0, [])):
        results[f"{variant} step"] = g1path.Result(variant, "step", {"settle_ns": settle}, bounds, [])
        results[f"{variant} ramp"] = g1path.Result(variant, "ramp", {"ramp_gain_error_pct": -10.0,
                                                                     "linearity_pct": 1.0}, [], [])
    text = " ".join(g1path.split_text(results).split())
    assert "``settle_ns`` is a lower bound as drawn," in text
    assert "accounts for at least +29.0 ns" in text
    assert "with g1 forced, because" not in text


def split_results(drawn_error, forced_error):
    results = {}
    for variant, error in (("drawn", drawn_error), ("forced", forced_error)):
        results[f"{variant} step"] = g1path.Result(variant, "step", {"settle_ns": 40.0}, [], [])
        results[f"{variant} ramp"] = g1path.Result(variant, "ramp", {"ramp_gain_error_pct": error,
                                                                     "linearity_pct": 1.0}, [], [])
    return results


@pytest.mark.parametrize("drawn, forced, turned", [(-39.3, 37.8, True), (37.8, -39.3, True),
                                                   (-39.3, -25.5, False), (-39.3, 0.0, False)])
def test_split_text_refuses_a_share_where_the_sign_turns(drawn, forced, turned):
    say(f"ramp gain error {drawn}% as drawn, {forced}% forced")
    text = " ".join(g1path.split_text(split_results(drawn, forced)).split())
    assert ("is no share of the g1 path" in text) is turned
    assert ("the g1 path accounts for" in text.split("ramp's gain error")[1]) is not turned
