"""Static bench at the crossings."""

import os

import pytest

from aracs import sim, study
from aracs.study import STATIC_BENCH, Case, StudyError, crossings

BENCH = STATIC_BENCH.read_text()
COLD = next(case for case in crossings.CASES if case.name == "ss_cold")
HIGH = next(case for case in crossings.CASES if case.name == "tt_res_high")
CI_JOBS = min(3, len(os.sched_getaffinity(0)))

# Cases whose pair offset at zero current is a listed miss, with the row that keeps it
PAIR_OFFSET_MISSES = {"ff_hot": "pair_offset_ff_hot", "fs_hot": "pair_offset_fs_hot"}


# Deck
def test_deck_sets_the_case_and_allows_stepping():
    text = crossings.deck(COLD)
    assert ".param vdd=1.14" in text.splitlines()
    assert ".temp -40" in text.splitlines()
    assert "corners/ss.spice" in text
    assert crossings.NEWTON_LINE not in text.splitlines()
    assert crossings.SUPPLY_LINE not in text.splitlines()
    assert text.splitlines()[0] == BENCH.splitlines()[0]


@pytest.mark.parametrize("change", [
    lambda text: text.replace(crossings.SUPPLY_LINE, ".param vdd=1.3"),
    lambda text: text.replace(crossings.NEWTON_LINE + "\n", ""),
    lambda text: text + crossings.NEWTON_LINE + "\n",
    lambda text: text.replace(crossings.SWEEP_LINE, "dc il 0 0.1 0.02"),
    lambda text: text.replace(".endc", "* no end of control"),
    lambda text: text.replace(".save v(out)", ".save v(out)\n.save v(sw)"),
])
def test_deck_refuses_a_bench_it_does_not_know(change):
    with pytest.raises(StudyError):
        crossings.deck(COLD, bench=change(BENCH))


def test_deck_reads_devices_after_the_bench_figures():
    lines = crossings.deck(COLD).splitlines()
    bench_print = lines.index("print pair_offset_fs_mv")
    assert lines.index("print zero_m1b_vds") > bench_print
    assert lines.index("print full_mlb_vdsat") > bench_print
    assert lines.index(crossings.SWEEP_LINE) < bench_print
    saves = [line for line in lines if line.startswith(".save ")]
    assert len(saves) == 2 and saves[1].startswith(".save v(sw) ")
    assert "xmlb_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in saves[1]
    assert "dc il 0 0.1 0.005" in lines


@pytest.mark.parametrize("case", [COLD, HIGH], ids=["cold", "resistor corner"])
def test_deck_reads_and_saves_every_split_expression(case):
    lines = crossings.deck(case).splitlines()
    expressions = crossings.split_expressions()
    print(f"crossings: {len(expressions)} readings of the pair at zero current in the deck at {case.name}", flush=True)

    # Name the pair's nodes and both first fingers' terms
    assert set(expressions) == ({f"{node}_v" for node in ("sp", "b", "x", "vcc", "c")}
                                | {f"{device}_{parameter}" for device in ("m1a", "m1b")
                                   for parameter in ("id", "gm", "gds", "gmbs")})
    assert crossings.split_names() == [f"zero_split_{name}" for name in expressions]

    # Save, read at zero current and print each after the bench's own figures
    saved = [line for line in lines if line.startswith(".save ")][1].split()
    bench_print = lines.index("print pair_offset_fs_mv")
    for name, expression in expressions.items():
        assert expression in saved, name
        read = lines.index(f"let zero_split_{name} = {expression}[{crossings.ZERO_INDEX}]")
        assert bench_print < read < lines.index(f"print zero_split_{name}"), name


def test_split_expressions_read_fingers_on_sp_and_b():
    # Read M1B at a finger on sp, never one of the last fingers on A
    sources = {line.split()[0]: line.split()[3] for line in study.NETLIST.read_text().splitlines()
               if line.startswith(("xm1a_", "xm1b_"))}
    expressions = crossings.split_expressions()
    for device, source in (("m1a", "b"), ("m1b", "sp")):
        finger = expressions[f"{device}_gm"].split(".")[2]
        print(f"crossings: {device} read at {finger}, source on {sources[finger]}", flush=True)
        assert sources[finger] == source
        assert all(expressions[f"{device}_{parameter}"].split(".")[2] == finger
                   for parameter in ("id", "gds", "gmbs"))
    assert "sw" in {sources[f"xm1b_{index}"] for index in range(84, 96)}


def test_deck_sweeps_finely_only_when_cold():
    assert "dc il 0 0.1 0.005" not in crossings.deck(HIGH).splitlines()
    assert all(crossings.is_cold(case) for case in crossings.COLD_CASES)
    assert not any(crossings.is_cold(case) for case in crossings.HOT_CASES + crossings.RESISTOR_CASES)


def test_deck_takes_the_resistor_corner():
    text = crossings.deck(HIGH)
    assert "continuous/parameters_res_high.spice" in text and "parameters_res_nom" not in text
    assert ".temp 27" in text.splitlines() and ".param vdd=1.2" in text.splitlines()


def test_cases_cover_every_crossing():
    names = [case.name for case in crossings.CASES]
    assert len(names) == len(set(names)) == 18
    assert crossings.CASES[0] == Case("tt", "tt", 1.2, 27)
    assert Case("tt_cold", "tt", 1.14, -40) in crossings.COLD_CASES
    assert Case("ss_cold_1v2", "ss", 1.2, -40) in crossings.COLD_CASES
    assert set(crossings.FOLLOW_CASES) <= {case.name for case in crossings.COLD_CASES}
    assert {(case.process, case.temperature, case.vdd) for case in crossings.HOT_CASES} == {
        ("ff", 125, 1.14), ("fs", 125, 1.14)}
    corners = {(case.process, case.resistors) for case in crossings.RESISTOR_CASES}
    assert corners == {(process, corner) for process in sim.PROCESSES for corner in ("high", "low")}


def test_switch_deck_steps_the_drop():
    text = crossings.switch_deck(COLD)
    assert text.count("sky130_fd_pr__pfet_01v8 w=4 l=0.15") == 2
    for drop, level in ((0.15, "0.99"), (0.2, "0.94"), (0.3, "0.84")):
        assert f"alter vdrain dc={level}" in text
        assert f"print {crossings.switch_name(drop)}" in text


# Figures table
def values(zero):
    return {"v0_v": 0.03, "gain_vpa": 2.0, "gain_error_pct": 0.0, "zero_ma": zero, "offset_ma": 0.0,
            "supply_ua": 160.0, "pair_offset_mv": 0.1, "pair_offset_fs_mv": -0.2, "own_offset_mv": 0.05}


def test_table_lists_every_case_in_order():
    results = {case.name: values(10.0 + index) for index, case in enumerate(crossings.CASES)}
    lines = crossings.table(results).splitlines()
    rows = [line for line in lines if line.split() and line.split()[0] in results]
    assert [row.split()[0] for row in rows] == [case.name for case in crossings.CASES]
    assert "15.00 mA" in rows[0] and "13.00 mA" in rows[3]


def test_table_fails_on_a_missing_case():
    results = {case.name: values(10.0) for case in crossings.CASES[1:]}
    with pytest.raises(StudyError, match="no result"):
        crossings.table(results)


def test_table_compares_zero_with_tt():
    results = {case.name: values(11.0) for case in crossings.CASES}
    results["tt"] = values(10.0)
    lines = crossings.table(results).splitlines()
    assert "+0.0 %" in lines[3] and "+10.0 %" in lines[4]


@pytest.mark.parametrize("reference", [0.0, -12.0, float("nan"), None])
def test_against_fails_on_a_bad_reference(reference):
    with pytest.raises(StudyError):
        crossings.against(12.0, reference)


def test_against_in_percent():
    assert crossings.against(13.2, 12.0) == pytest.approx(10.0)
    assert crossings.against(10.8, 12.0) == pytest.approx(-10.0)


def test_missing_figure_fails(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'v0_v = 0.03'\necho 'zero_ma = 12'\n")
    fake.chmod(0o755)
    with pytest.raises(sim.SimError, match="no value"):
        crossings.run_case(Case("x", "tt", 1.2, 27), tmp_path, program=str(fake))


# Readings of a static run
def static_values(fine=False):
    names = crossings.FIGURES + crossings.point_names() + crossings.split_names() + crossings.sweep_names()
    names += crossings.fine_names() if fine else []
    return {name: 1.0 + index * 1e-3 for index, name in enumerate(names)}


def test_read_static_sorts_the_split_readings():
    values = static_values()
    result = crossings.read_static(values, fine=False)
    print(f"crossings: split readings {sorted(result['split'])}", flush=True)
    assert result["split"] == {name: values[f"zero_split_{name}"] for name in crossings.split_expressions()}


@pytest.mark.parametrize("name", ["zero_split_sp_v", "zero_split_c_v", "zero_split_m1a_id", "zero_split_m1b_gmbs"])
def test_read_static_fails_without_a_split_reading(name):
    values = static_values()
    values.pop(name)
    with pytest.raises(StudyError, match=f"no value for {name}"):
        crossings.read_static(values, fine=False)


def test_run_case_asks_for_every_split_reading(tmp_path):
    values = static_values()
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\ncat <<'EOF'\n" + "\n".join(f"{name} = {value!r}" for name, value in values.items())
                    + "\nEOF\n")
    fake.chmod(0o755)
    result = crossings.run_case(Case("x", "tt", 1.2, 27), tmp_path, program=str(fake), fine=False)
    assert result["split"]["m1b_gm"] == pytest.approx(values["zero_split_m1b_gm"])

    # Drop one reading from what ngspice prints
    values.pop("zero_split_m1b_gm")
    fake.write_text("#!/bin/sh\ncat <<'EOF'\n" + "\n".join(f"{name} = {value!r}" for name, value in values.items())
                    + "\nEOF\n")
    with pytest.raises(sim.SimError, match="zero_split_m1b_gm"):
        crossings.run_case(Case("x", "tt", 1.2, 27), tmp_path, program=str(fake), fine=False)


# Headroom
def point(vds, vdsat):
    return {"vds": vds, "vdsat": vdsat}


def devices(**changed):
    found = {device: point(0.3, 0.1) for device in crossings.DEVICES}
    found.update(changed)
    return found


def test_margins_take_magnitudes():
    found = crossings.margins(devices(m1b=point(-0.45, -0.05), mda=point(0.12, 0.13)))
    assert found["m1b"] == pytest.approx(0.4)
    assert found["mda"] == pytest.approx(-0.01)


@pytest.mark.parametrize("broken", [
    {"m1b": point(0.3, -0.1)},
    {"m1b": point(0.3, 0.0)},
    {"m1b": point(float("nan"), 0.1)},
    {"m1b": point("0.3", 0.1)},
    {"m1b": {"vds": 0.3}},
    {"m1b": 0.3},
])
def test_margins_fail_on_garbled_points(broken):
    with pytest.raises(StudyError):
        crossings.margins(devices(**broken))


def test_margins_fail_on_a_missing_device():
    found = devices()
    del found["mlb"]
    with pytest.raises(StudyError, match="mlb"):
        crossings.margins(found)


@pytest.mark.parametrize("found, expected", [
    ({"m1a": 0.020, "mda": 0.021}, "m1a"),
    ({"mda": 0.021, "m1a": 0.020}, "m1a"),
    ({"m1a": 0.021, "mda": 0.020}, "mda"),
    ({"mda": 0.020, "m1a": 0.021}, "mda"),
])
def test_least_picks_the_smaller_in_either_order(found, expected):
    assert crossings.least(found) == (expected, 0.020)


@pytest.mark.parametrize("found", [{}, {"m1a": float("nan")}, {"m1a": None}])
def test_least_fails_on_nothing_to_compare(found):
    with pytest.raises(StudyError):
        crossings.least(found)


@pytest.mark.parametrize("full, zero, expected", [
    (1.14 - 0.2 + 1e-6, 1.14, "full"),
    (1.14 - 0.2, 1.14, "zero"),
    (0.3, 1.14 - 0.2 + 1e-6, "zero"),
    (0.3, 1.14 - 0.2, None),
])
def test_linear_point_just_past_the_limit(full, zero, expected):
    assert crossings.linear_point(COLD, {"full": full, "zero": zero}) == expected


@pytest.mark.parametrize("sw", [{"full": float("nan"), "zero": 1.14}, {"zero": 1.14}])
def test_linear_point_fails_on_a_garbled_level(sw):
    with pytest.raises(StudyError):
        crossings.linear_point(COLD, sw)


def test_saturation_names_each_state():
    assert crossings.saturation({"zero": 0.01, "full": 0.01}) == "yes"
    assert crossings.saturation({"zero": 0.01, "full": -0.01}) == "at 0 mA only"
    assert crossings.saturation({"zero": -0.01, "full": 0.01}) == "at 100 mA only"
    assert crossings.saturation({"zero": 0.0, "full": 0.0}) == "no"


# Switch limit
def test_units_needed_rounds_up():
    assert crossings.units_needed(1e-4) == 1000
    assert crossings.units_needed(0.99999e-4) == 1001
    assert crossings.units_needed(1.00001e-4) == 1000


@pytest.mark.parametrize("current", [0.0, -1e-4, float("nan"), float("inf"), "1e-4", None])
def test_units_needed_fails_on_a_bad_current(current):
    with pytest.raises(StudyError):
        crossings.units_needed(current)


# Best-fit line and the largest full scale
def test_best_fit_recovers_a_line():
    slope, intercept = crossings.best_fit([0.01, 0.02, 0.05], [0.045, 0.065, 0.125])
    assert slope == pytest.approx(2.0) and intercept == pytest.approx(0.025)


@pytest.mark.parametrize("currents, outputs", [
    ([0.01], [0.04]),
    ([0.01, 0.02], [0.04]),
    ([0.01, 0.01], [0.04, 0.05]),
    ([0.01, 0.02], [0.04, float("nan")]),
    ([0.01, "0.02"], [0.04, 0.05]),
])
def test_best_fit_fails_on_bad_points(currents, outputs):
    with pytest.raises(StudyError):
        crossings.best_fit(currents, outputs)


def sweep(gain=2.0, supply=200.0, bend=None, change=None):
    """Points from 0 to 100 mA in 5 mA steps on a line of the given gain; bend adds a step to the
    output from a current on, change sets one point's output or supply."""
    points = []
    for current_ma in crossings.fine_currents_ma():
        current = current_ma / 1000
        output = 0.025 + gain * current
        if bend and current_ma >= bend[0]:
            output += bend[1]
        level = supply
        if change and current_ma == change[0]:
            output, level = change[1](output, level)
        points.append((current, output, level))
    return points


@pytest.mark.parametrize("gain, meets", [(2.0 * 1.1499, True), (2.0 * 1.1501, False),
                                         (2.0 * 0.8501, True), (2.0 * 0.8499, False)])
def test_rows_gain_error_just_past_the_limit(gain, meets):
    assert crossings.rows_at(sweep(gain), 50)["meets"] is meets


def test_rows_deviation_just_past_the_limit():
    # Raise the 50 mA point over a fit of 10 to 50 mA, whose line follows it by its leverage
    leverage = 1 / 9 + 20 ** 2 / 1500
    limit = 0.03 * 2.0 * 0.05 / (1 - leverage)
    for step, meets in ((limit * 0.999, True), (limit * 1.001, False)):
        points = sweep(change=(50, lambda output, level, step=step: (output + step, level)))
        rows = crossings.rows_at(points, 50)
        assert rows["linearity_pct"] == pytest.approx(3.0, rel=2e-3)
        assert rows["meets"] is meets


@pytest.mark.parametrize("supply, meets", [(299.99, True), (300.0, False)])
def test_rows_supply_just_past_the_limit(supply, meets):
    points = sweep(change=(45, lambda output, level, supply=supply: (output, supply)))
    assert crossings.rows_at(points, 50)["meets"] is meets
    assert crossings.rows_at(points, 40)["meets"] is True


def test_largest_full_scale_takes_the_largest_that_meets():
    assert crossings.largest_full_scale(sweep())["full_scale_ma"] == 100
    collapsed = sweep(bend=(65, -0.05))
    assert crossings.largest_full_scale(collapsed)["full_scale_ma"] == 60
    assert crossings.largest_full_scale(sweep(gain=1.0)) is None


def test_largest_full_scale_in_either_order_of_candidates():
    points = sweep(change=(65, lambda output, level: (output, 400.0)))
    assert crossings.largest_full_scale(points)["full_scale_ma"] == 60
    assert crossings.largest_full_scale(points, reversed(crossings.CANDIDATES_MA))["full_scale_ma"] == 60


@pytest.mark.parametrize("points", [
    sweep()[:-1],
    sweep() + [sweep()[3]],
    [entry[:2] for entry in sweep()],
    sweep(change=(30, lambda output, level: (float("nan"), level))),
    sweep(change=(30, lambda output, level: (output, "200"))),
])
def test_largest_full_scale_fails_on_garbled_points(points):
    with pytest.raises(StudyError):
        crossings.largest_full_scale(points)


# Reading that follows the current
def line_points(slope_low=2.0, slope_high=None, change=None):
    """The bench's 11 points on a line, bent to slope_high from 80 mA, one output replaced by change."""
    slope_high = slope_low if slope_high is None else slope_high
    points = []
    for current_ma in crossings.sweep_currents_ma():
        current = current_ma / 1000
        output = 0.025 + slope_low * min(current, 0.08) + slope_high * max(0.0, current - 0.08)
        if change and current_ma == change[0]:
            output = change[1]
        points.append((current, output))
    return points


def test_follow_ratio_of_a_line_is_one():
    assert crossings.follow_ratio(line_points()) == pytest.approx(1.0)
    assert crossings.follow_ratio(line_points(2.0, 1.0)) == pytest.approx(0.5)


@pytest.mark.parametrize("high, follows", [(2.0 * 0.5001, True), (2.0 * 0.4999, False), (0.0, False),
                                           (-0.5, False)])
def test_follows_just_past_the_limit(high, follows):
    assert crossings.follows(line_points(2.0, high)) is follows


def test_follow_ratio_in_either_order_of_points():
    points = line_points(2.0, 0.9)
    assert crossings.follow_ratio(points[::-1]) == pytest.approx(crossings.follow_ratio(points))
    assert crossings.follow_ratio(points) == pytest.approx(0.45)


def test_follow_ratio_reads_the_slopes_not_the_ends():
    # Raise 70 mA alone: the low slope rises by 0.025 V x (70 - 40) / 2800 mA2 over 10 to 70 mA
    points = line_points(change=(70, 0.025 + 2.0 * 0.07 + 0.025))
    low = 2.0 + 0.025 * 30 / 2800 * 1000
    assert crossings.follow_ratio(points) == pytest.approx(2.0 / low)


@pytest.mark.parametrize("points", [
    line_points()[:-1],
    [point for point in line_points() if round(point[0] * 1000) != 10],
    [point for point in line_points() if round(point[0] * 1000) != 80],
    [point for point in line_points() if round(point[0] * 1000) != 40],
    line_points() + [line_points()[3]],
    [(point[0],) for point in line_points()],
    line_points(change=(90, float("nan"))),
    line_points(change=(20, "0.1")),
    [],
])
def test_follow_ratio_fails_on_garbled_points(points):
    with pytest.raises(StudyError):
        crossings.follow_ratio(points)


def test_follow_ratio_fails_when_the_reading_falls():
    with pytest.raises(StudyError, match="falls"):
        crossings.follow_ratio(line_points(-1.0, 2.0))


def test_cold_tables_fail_without_their_runs():
    results = {case.name: {} for case in crossings.CASES}
    with pytest.raises(StudyError, match="no switch unit result for tt_cold"):
        crossings.switch_table(results)
    with pytest.raises(StudyError, match="no fine sweep for tt_cold"):
        crossings.full_scale_table(results)


def test_full_scale_table_says_none():
    results = {case.name: {"fine": sweep(gain=1.0), "sweep": line_points()} for case in crossings.COLD_CASES}
    rows = crossings.full_scale_table(results).splitlines()[3:-1]
    assert len(rows) == 5 and all(row.split()[1] == "none" for row in rows)
    assert all(row.split()[-1] == "1.00" for row in rows)


def test_full_scale_table_fails_without_the_bench_sweep():
    results = {case.name: {"fine": sweep()} for case in crossings.COLD_CASES}
    with pytest.raises(StudyError, match="no sweep of the bench for tt_cold"):
        crossings.full_scale_table(results)


# CI run of every case
@pytest.fixture(scope="module")
def runs(request, tmp_path_factory):
    """Run the selected cases a few at a time and keep each result or error."""
    wanted = {item.callspec.params["case"].name for item in request.session.items
              if item.module is request.module and hasattr(item, "callspec") and "case" in item.callspec.params}
    folder = tmp_path_factory.mktemp("crossings")

    def task(case):
        try:
            return crossings.run_case(case, folder)
        except sim.SimError as error:
            return error

    cases = [case for case in crossings.CASES if case.name in wanted]
    print(f"\ncrossings: running {len(cases)} cases, {CI_JOBS} at a time", flush=True)
    tasks = {case.name: (lambda case=case: task(case)) for case in cases}
    return sim.run_all(tasks, CI_JOBS, lambda text: print(f"crossings: {text}", flush=True))


def check_case(case, runs):
    found = runs[case.name]
    if isinstance(found, Exception):
        raise found
    row = crossings.summary(case, found)
    figures = found["figures"]
    print(f"crossings: {case.name} v0 {figures['v0_v'] * 1e3:.2f} mV, gain error {figures['gain_error_pct']:+.2f} %, "
          f"V(sp) - V(b) {figures['pair_offset_mv']:+.3f} mV, own offset {row['own_offset_mv']:+.3f} mV, "
          f"M1B {row['m1b']['zero'] * 1e3:.0f} mV at 0 mA",
          flush=True)

    # Compare the zero-current output with 25.7 mV, the designed pedestal of 12.5 uA through 2.55 kOhm at
    # tap 62/77 before R_s was shortened (25.2 mV since), so a quarter to twice that
    assert 0.25 * 0.0257 < figures["v0_v"] < 2.0 * 0.0257

    # Check the cold cases' fine sweep and switch unit
    if crossings.is_cold(case):
        assert len(found["fine"]) == crossings.FINE_POINTS
        assert all(crossings.units_needed(found["switch"][drop]) >= 1 for drop in crossings.SWITCH_DROPS)

    # M1B must be saturated at zero current
    assert row["m1b"]["zero"] > 0

    # Judge the pair offset where the switch is linear
    assert row["linear"] is not None, f"the switch is saturated at zero current too: {row['sw']}"
    misses = []
    offset = row["own_offset_mv"]
    if case.name in PAIR_OFFSET_MISSES and abs(offset) >= crossings.OFFSET_LIMIT_MV:
        misses.append(f"aracs:miss:{PAIR_OFFSET_MISSES[case.name]}: own pair offset {offset:+.3f} mV at zero current")
    else:
        assert abs(offset) < crossings.OFFSET_LIMIT_MV

    # A listed miss where the gain error leaves the row: aracs:miss:static_crossing_<case> in signoff/pending
    if abs(figures["gain_error_pct"]) > 15.0:
        misses.append(f"aracs:miss:static_crossing_{case.name}: gain error {figures['gain_error_pct']:+.2f} %")
    if misses:
        pytest.xfail("; ".join(misses))


@pytest.mark.parametrize("case", crossings.COLD_CASES, ids=[case.name for case in crossings.COLD_CASES])
def test_cold_crossing_static(case, runs):
    check_case(case, runs)


FOLLOW = [case for case in crossings.COLD_CASES if case.name in crossings.FOLLOW_CASES]


@pytest.mark.parametrize("case", FOLLOW, ids=[case.name for case in FOLLOW])
def test_reading_follows_the_current(case, runs):
    found = runs[case.name]
    if isinstance(found, Exception):
        raise found
    ratio = crossings.follow_ratio(found["sweep"])
    readings = ", ".join(f"{current * 1e3:.0f} mA {output * 1e3:.2f} mV" for current, output in found["sweep"][7:])
    print(f"crossings: {case.name} slope at 80 to 100 mA {ratio:.2f} of the slope at 10 to 70 mA ({readings})",
          flush=True)
    assert crossings.follows(found["sweep"])


OTHER_CASES = [crossings.REFERENCE] + crossings.HOT_CASES + crossings.RESISTOR_CASES


@pytest.mark.parametrize("case", OTHER_CASES, ids=[case.name for case in OTHER_CASES])
def test_crossing_static(case, runs):
    check_case(case, runs)
