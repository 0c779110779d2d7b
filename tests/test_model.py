"""Tests of the sensor model and budgets."""

import copy
import math

import numpy as np
import pytest

from aracs.model import InputError, budgets, kcl, measured, number, show, transfer
from aracs.model import __main__ as printout

# Hand values of the brief's example: R_s = 3018 ohm, 77 x 182.2 ohm ladder,
# R_p = 2460 ohm, R_on = 1 ohm, I_b = 10 uA, K = 1000.
HAND = transfer.Sensor(switch_resistance=1.0, sense_resistance=3018.0, unit_resistance=182.2,
                       pedestal_resistance=2460.0, bias_current=10e-6, ratio=1000)


def close(value, expected, rel=1e-4):
    return value == pytest.approx(expected, rel=rel)


# Value checks
@pytest.mark.parametrize("bad", [None, "1.0", True, float("nan"), float("inf"), [1.0]])
def test_number_rejects_garbled(bad):
    with pytest.raises(InputError):
        number("x", bad)


def test_number_limits():
    assert number("x", np.float64(2.5)) == 2.5
    with pytest.raises(InputError):
        number("x", 0.0, positive=True)
    with pytest.raises(InputError):
        number("x", -1e-12, nonnegative=True)
    assert number("x", 0.0, nonnegative=True) == 0.0


def test_show_units():
    assert show(1.5e-9, "ns") == "1.5 ns"
    assert show(1624.2, "1") == "1624"
    assert show(-math.inf, "deg") == "-inf deg"
    with pytest.raises(InputError):
        show(1.0, "furlong")


# Paper KCL
def test_transresistance_two_volts_per_amp():
    assert kcl.transresistance(2000.0, 1000) == 2.0


def test_kcl_hand_values():
    result = kcl.solve(0.1, 10e-6, 10e-6, 1000, 2000.0)
    assert close(result["i_MS"], 100.01e-6)
    assert close(result["i_MP1"], 100.01e-3)
    assert close(result["i_L"], 0.1)
    assert close(result["i_M3"], 90.01e-6)
    assert close(result["v_sense"], 0.18002)
    assert close(result["v_sense_eq7"], 0.18)
    assert result["R_m"] == 2.0


def test_kcl_equation_5_matches_3_and_4():
    for i_l in (0.0, 0.01, 0.1):
        for i_m1a, i_m1b in ((10e-6, 12e-6), (12e-6, 10e-6)):
            result = kcl.solve(i_l, i_m1a, i_m1b, 1000, 2000.0)
            assert close(result["i_M3_eq5"], result["i_M3"], 1e-9)
            assert result["i_L"] == pytest.approx(i_l, rel=1e-9, abs=1e-15)
            assert close(result["v_sense"] - result["v_sense_eq7"], 2000.0 * i_m1b / 1000, 1e-6)


@pytest.mark.parametrize("args", [(0.1, 10e-6, 10e-6, 0, 2000.0), (0.1, 10e-6, 10e-6, 1000, -1.0),
                                  ("0.1", 10e-6, 10e-6, 1000, 2000.0), (0.1, None, 10e-6, 1000, 2000.0)])
def test_kcl_rejects_garbled(args):
    with pytest.raises(InputError):
        kcl.solve(*args)


def test_peak_comparison():
    peak = kcl.peak_comparison()
    assert close(peak["on_time"], 50e-9)
    assert close(peak["computed"], 0.06)
    assert peak["claimed"] == 0.6
    assert close(peak["claim_over_computed"], 10.0)
    assert close(peak["time_for_claim"], 500e-9)
    assert close(kcl.peak_comparison(inductance=0.1e-6)["claim_over_computed"], 1.0)


@pytest.mark.parametrize("kwargs", [{"frequency": 0}, {"inductance": -1e-6}, {"voltage": "1.2"},
                                    {"voltage": 0.0}])
def test_peak_comparison_rejects_garbled(kwargs):
    with pytest.raises(InputError):
        kcl.peak_comparison(**kwargs)


# Transfer function
def test_tap_ratios():
    assert close(transfer.tap_ratio(16), 62 / 77)
    assert close(transfer.tap_ratio(0), 0.597403)
    assert transfer.tap_ratio(31) == 1.0


@pytest.mark.parametrize("code", [-1, 32, 1.5, True, "16", None])
def test_tap_ratio_rejects_bad_code(code):
    with pytest.raises(InputError):
        transfer.tap_ratio(code)


def test_tap_above_ladder_fails():
    with pytest.raises(InputError):
        transfer.tap_ratio(31, units=76, base=46)
    with pytest.raises(InputError):
        transfer.Sensor(1.0, 3018.0, 182.2, 2460.0, base=47)


def test_effective_resistance_and_gains():
    assert close(transfer.effective_resistance(3018.0, 182.2), 2483.706)
    assert close(transfer.gain(16, HAND), 1.99987)
    assert close(transfer.gain(0, HAND), 1.48377)
    assert close(transfer.gain(31, HAND), 2.48371)
    assert abs(transfer.gain_error_pct(16, HAND)) < 0.01


def test_pedestal_and_offset():
    assert close(transfer.pedestal_voltage(HAND), 24.6e-3)
    assert close(transfer.sense_unit_current(0.0, HAND), 24.61e-6)
    assert close(transfer.pedestal_current(HAND), 14.61e-6)
    assert close(transfer.zero_reading(16, HAND), 29.2181e-3)
    assert close(transfer.offset(16, HAND), 14.61e-3)
    assert close(transfer.v_out(0.1, 16, HAND), 0.229205)
    assert close(transfer.open_loop_threshold(16, HAND), 7.3045e-3)
    assert close(transfer.vin_excess_current(0.1, HAND), 134.61e-6)


def test_offset_matches_static_bench_definition():
    currents = np.arange(10, 101, 10) * 1e-3
    for code in (0, 16, 31):
        readings = [transfer.v_out(i_l, code, HAND) for i_l in currents]
        slope = np.polyfit(currents, readings, 1)[0]
        assert close(slope, transfer.gain(code, HAND), 1e-9)
        assert close(transfer.zero_reading(code, HAND) / slope, transfer.offset(code, HAND), 1e-9)


def test_tap_resistance_hand_values():
    assert close(transfer.tap_resistance(0, HAND), 4260.66)
    assert close(transfer.tap_resistance(16, HAND), 3810.88)
    assert close(transfer.tap_resistance(31, HAND), 2483.706)


def test_kit_card_resistance():
    # hand values: 2 x 188.2 / (5.674 + 1.41) and 2000 x 8.4108 / 5.674 plus the heads
    assert close(transfer.end_resistance(5.73), 53.1338)
    assert close(transfer.xhigh_po_resistance({"w": 5.73, "l": 8.47}), 3017.81)
    assert close(transfer.xhigh_po_resistance({"w": 5.73, "l": 8.47, "strips": 2}), 6035.63)
    assert close(transfer.xhigh_po_resistance({"w": 5.73, "l": 13.8, "parallel": 2}), 2448.28)


@pytest.mark.parametrize("size", [{"w": 5.73}, {"w": 0.0, "l": 1.0}, {"w": 5.73, "l": 1.0, "strips": 0},
                                  {"w": 5.73, "l": "1"}, None])
def test_kit_card_resistance_rejects_garbled(size):
    with pytest.raises(InputError):
        transfer.xhigh_po_resistance(size)


@pytest.mark.parametrize("field", ["switch_resistance", "sense_resistance", "unit_resistance",
                                   "pedestal_resistance", "bias_current", "ratio"])
def test_sensor_rejects_bad_values(field):
    values = {"switch_resistance": 1.0, "sense_resistance": 3018.0, "unit_resistance": 182.2,
              "pedestal_resistance": 2460.0}
    with pytest.raises(InputError):
        transfer.Sensor(**dict(values, **{field: -1.0}))
    with pytest.raises(InputError):
        transfer.Sensor(**dict(values, **{field: None}))


# Offset budget
OFFSET_TERMS = {
    "switch_resistance": 1.0, "pedestal_resistance": 2460.0, "bias_current": 10e-6,
    "m1_transconductance": 200e-6, "pair_offset_sigma": 0.5e-3, "sink_current_sigma": 30e-9,
    "pedestal_resistance_sigma": 0.005, "unit_resistance_sigma": 0.02,
}


def terms_of(budget):
    return {term.name: term.value for term in budget.terms}


def test_offset_budget_hand_values():
    budget = budgets.offset_budget(OFFSET_TERMS, 1000)
    values = terms_of(budget)
    assert close(values["pair V_os"], 0.5e-3)
    assert close(values["M1B sink x (R_p + 1/g_m + R_on)"], 0.22383e-3)
    assert close(values["M1A sink x (1/g_m + K R_on)"], 0.18e-3)
    assert close(values["R_p mismatch x I_b"], 0.123e-3)
    assert close(values["MS unit R_on mismatch x K R_on i_MS(0)"], 0.4922e-3)
    assert close(values["sigma, root-sum-square"], 0.768043e-3)
    assert close(values["3 sigma at R_on"], 2.30413e-3)
    assert not budget.meets


def test_offset_sink_terms_reduce_to_difference_over_gm():
    terms = dict(OFFSET_TERMS, pedestal_resistance=0.0, switch_resistance=1e-9, pair_offset_sigma=0.0,
                 pedestal_resistance_sigma=0.0, unit_resistance_sigma=0.0)
    values = terms_of(budgets.offset_budget(terms, 1000))
    difference_sigma = math.sqrt(2) * 30e-9
    assert close(values["sigma, root-sum-square"], difference_sigma / 200e-6, 1e-5)


def test_offset_budget_limits():
    only_pair = dict(OFFSET_TERMS, sink_current_sigma=0.0, pedestal_resistance_sigma=0.0,
                     unit_resistance_sigma=0.0, switch_resistance=1.0)
    checks = {c.name: c.meets for c in budgets.offset_budget(
        dict(only_pair, pair_offset_sigma=2e-3 / 3 * 0.9999), 1000).checks}
    assert checks == {"3 sigma offset (design target)": False, "3 sigma offset (specification)": True}
    assert not budgets.offset_budget(dict(only_pair, pair_offset_sigma=2e-3 / 3 * 1.0001), 1000).meets
    assert budgets.offset_budget(dict(only_pair, pair_offset_sigma=1.6e-3 / 3 * 0.9999), 1000).meets
    assert not budgets.offset_budget(dict(only_pair, pair_offset_sigma=1.6e-3 / 3 * 1.0001), 1000).meets


@pytest.mark.parametrize("change", [{"pair_offset_sigma": None}, {"m1_transconductance": 0.0},
                                    {"unit_resistance_sigma": "2%"}, {"sink_current_sigma": -1e-9},
                                    {"switch_resistance": float("nan")}])
def test_offset_budget_rejects_garbled(change):
    with pytest.raises(InputError):
        budgets.offset_budget(dict(OFFSET_TERMS, **change))


def test_offset_budget_rejects_missing():
    for name in OFFSET_TERMS:
        terms = dict(OFFSET_TERMS)
        del terms[name]
        with pytest.raises(InputError):
            budgets.offset_budget(terms)
    with pytest.raises(InputError):
        budgets.offset_budget([("pair_offset_sigma", 1e-3)])


# Settling budget
LOOP = {
    "switch_resistance": 1.0, "m1_transconductance": 0.5e-3, "output_transconductance": 0.5e-3,
    "inverter_transconductance": 1e-3, "c_node_resistance": 1e6, "c_node_capacitance": 1.591549e-12,
    "g6_node_resistance": 8e3, "g6_node_capacitance": 10e-15, "b_node_capacitance": 10e-15,
}
SETTLING_TERMS = {"g1_capacitance": 0.2e-12, "g1_transconductance": 200e-6,
                  "tree_resistance": 1000.0, "tree_capacitance": 50e-15}


def test_b_loop_hand_values():
    loop = budgets.b_loop(LOOP, 1000)
    assert close(loop["r_b"], 500.0)
    assert close(loop["dc_gain"], 1000.0)
    assert close(loop["poles_hz"]["C"], 100e3)
    assert loop["crossover_hz"] == pytest.approx(100e6, rel=0.01)
    assert loop["phase_margin"] == pytest.approx(87.0, abs=0.5)
    assert loop["tau"] == pytest.approx(1.5915e-9, rel=0.01)


def test_b_loop_two_high_impedance_nodes_lose_margin():
    loop = budgets.b_loop(dict(LOOP, g6_node_resistance=0.5e6, g6_node_capacitance=0.2e-12,
                               inverter_transconductance=64e-6), 1000)
    assert loop["phase_margin"] < 60


def test_b_loop_without_gain_has_no_crossover():
    loop = budgets.b_loop(dict(LOOP, c_node_resistance=1e3), 1000)
    assert loop["crossover_hz"] is None
    assert loop["tau"] == math.inf
    budget = budgets.settling_budget({"weak": dict(LOOP, c_node_resistance=1e3)}, SETTLING_TERMS, {0: 4000.0})
    assert not budget.meets


@pytest.mark.parametrize("change", [{"b_node_capacitance": 0.0}, {"c_node_resistance": None},
                                    {"output_transconductance": "1m"}])
def test_b_loop_rejects_garbled(change):
    with pytest.raises(InputError):
        budgets.b_loop(dict(LOOP, **change))


def test_b_loop_rejects_missing():
    for name in LOOP:
        point = dict(LOOP)
        del point[name]
        with pytest.raises(InputError):
            budgets.b_loop(point)


def test_worst_output_in_both_orders():
    assert budgets.worst_output({0: 4000.0, 16: 3000.0}, 1000.0, 50e-15) == (0, pytest.approx(1.25e-9))
    assert budgets.worst_output({0: 3000.0, 16: 4000.0}, 1000.0, 50e-15) == (16, pytest.approx(1.25e-9))
    taps = {code: transfer.tap_resistance(code, HAND) for code in range(32)}
    assert budgets.worst_output(taps, 0.0, 0.0)[0] == 1


@pytest.mark.parametrize("taps", [{}, {"0": 4000.0}, {0: -1.0}, {0: None}, [4000.0]])
def test_worst_output_rejects_garbled(taps):
    with pytest.raises(InputError):
        budgets.worst_output(taps, 1000.0, 50e-15)


def settling_checks(budget):
    return {check.name.split(",")[0].split(" at ")[0]: check.meets for check in budget.checks}


def test_settling_budget_hand_values():
    budget = budgets.settling_budget({"10 mA": LOOP}, SETTLING_TERMS, {0: 4000.0, 31: 2500.0}, 1000)
    values = terms_of(budget)
    tau_loop = budgets.b_loop(LOOP, 1000)["tau"]
    assert close(values["g1 node C_g1 / g_m"], 1e-9)
    assert close(values["output node at code 0, (R_tap + R_tree)(C_tree + 200 fF)"], 1.25e-9)
    assert close(values["time to 5%, ln(20) x sum"], math.log(20) * (tau_loop + 2.25e-9))
    assert budget.meets is False


def test_settling_budget_output_limit():
    fast = dict(LOOP, c_node_capacitance=0.1e-12)
    near = budgets.settling_budget({"p": fast}, dict(SETTLING_TERMS, tree_resistance=999.0,
                                                     g1_capacitance=1e-15), {0: 5000.0})
    past = budgets.settling_budget({"p": fast}, dict(SETTLING_TERMS, tree_resistance=1001.0,
                                                     g1_capacitance=1e-15), {0: 5000.0})
    assert settling_checks(near)["output time constant"] is True
    assert settling_checks(past)["output time constant"] is False


@pytest.mark.parametrize("limit, name", [(7e-9, "time to 5% (design target)"),
                                         (10e-9, "time to 5% (specification)")])
def test_settling_budget_time_limits(limit, name):
    tau_loop = budgets.b_loop(LOOP, 1000)["tau"]
    tau_out = (100.0 + 0.0) * (0.0 + 200e-15)
    spare = limit / math.log(20) - tau_loop - tau_out
    for scale, expected in ((0.999, True), (1.001, False)):
        terms = dict(SETTLING_TERMS, tree_resistance=0.0, tree_capacitance=0.0,
                     g1_capacitance=spare * scale * 1e-3, g1_transconductance=1e-3)
        budget = budgets.settling_budget({"p": LOOP}, terms, {0: 100.0}, 1000)
        assert {c.name: c.meets for c in budget.checks}[name] is expected


def test_settling_budget_picks_worst_point_in_both_orders():
    slow = dict(LOOP, c_node_capacitance=3.2e-12)
    for points in ({"a": LOOP, "b": slow}, {"b": slow, "a": LOOP}):
        values = terms_of(budgets.settling_budget(points, SETTLING_TERMS, {0: 100.0}, 1000))
        assert close(values["B loop, slowest point (b)"], budgets.b_loop(slow, 1000)["tau"])
    poor = dict(LOOP, g6_node_resistance=0.5e6, g6_node_capacitance=0.2e-12, inverter_transconductance=64e-6)
    for points in ({"good": LOOP, "poor": poor}, {"poor": poor, "good": LOOP}):
        budget = budgets.settling_budget(points, SETTLING_TERMS, {0: 100.0}, 1000)
        assert "least at poor" in budget.checks[0].name
        assert not budget.checks[0].meets


def test_phase_margin_check_edge():
    assert budgets.Check("pm", 60.0, 60.0, "deg", False).meets
    assert not budgets.Check("pm", 59.999, 60.0, "deg", False).meets
    assert not budgets.Check("pm", float("nan"), 60.0, "deg", False).meets


MEASURED_LOOP = {"dc_gain": 300.0, "crossover_hz": 10e6, "phase_margin": 60.0}


def test_settling_budget_takes_measured_loop():
    values = terms_of(budgets.settling_budget({"tt, 10 mA": MEASURED_LOOP}, SETTLING_TERMS, {0: 100.0}))
    assert close(values["B loop at tt, 10 mA: crossover"], 10e6)
    assert close(values["B loop, slowest point (tt, 10 mA)"], 1 / (2 * math.pi * 10e6))
    assert not any("R_B" in name for name in values)
    edge = budgets.settling_budget({"p": MEASURED_LOOP}, SETTLING_TERMS, {0: 100.0})
    assert edge.checks[0].meets
    short = budgets.settling_budget({"p": dict(MEASURED_LOOP, phase_margin=59.99)}, SETTLING_TERMS, {0: 100.0})
    assert not short.checks[0].meets


def test_settling_budget_mixes_measured_and_hand_points_in_both_orders():
    poor = dict(MEASURED_LOOP, phase_margin=27.0, crossover_hz=1e6)
    for points in ({"hand": LOOP, "ac": poor}, {"ac": poor, "hand": LOOP}):
        budget = budgets.settling_budget(points, SETTLING_TERMS, {0: 100.0}, 1000)
        assert "least at ac" in budget.checks[0].name
        assert "B loop, slowest point (ac)" in terms_of(budget)


@pytest.mark.parametrize("change", [{"phase_margin": None}, {"crossover_hz": 0.0}, {"dc_gain": 1.0},
                                    {"dc_gain": "300"}, {"crossover_hz": float("nan")}])
def test_measured_loop_rejects_garbled(change):
    with pytest.raises(InputError):
        budgets.measured_loop(dict(MEASURED_LOOP, **change))
    with pytest.raises(InputError):
        budgets.settling_budget({"p": dict(MEASURED_LOOP, **change)}, SETTLING_TERMS, {0: 100.0})


def test_measured_loop_rejects_missing():
    for name in budgets.LOOP_FIGURES:
        point = dict(MEASURED_LOOP)
        del point[name]
        with pytest.raises(InputError):
            budgets.loop_of(point)


@pytest.mark.parametrize("change", [{"g1_capacitance": None}, {"tree_resistance": -1.0},
                                    {"g1_transconductance": 0.0}])
def test_settling_budget_rejects_garbled(change):
    with pytest.raises(InputError):
        budgets.settling_budget({"p": LOOP}, dict(SETTLING_TERMS, **change), {0: 100.0})


def test_settling_budget_rejects_missing():
    for name in SETTLING_TERMS:
        terms = dict(SETTLING_TERMS)
        del terms[name]
        with pytest.raises(InputError):
            budgets.settling_budget({"p": LOOP}, terms, {0: 100.0})
    with pytest.raises(InputError):
        budgets.settling_budget({}, SETTLING_TERMS, {0: 100.0})


# Headroom budget
def headroom_points(margin=0.3):
    point = {"vds": -0.5, "vdsat": -(0.5 - margin)}
    nmos = {"vds": 0.4, "vdsat": 0.4 - margin}
    devices = {"m1a": point, "m1b": point, "m6": point,
               "m2a": nmos, "m3a": nmos, "m2b": nmos, "m3b": nmos}
    return {corner: copy.deepcopy(devices) for corner in budgets.HEADROOM_CORNERS}


def test_headroom_hand_values():
    points = headroom_points()
    points["ss_cold"]["m1a"] = {"vds": -0.28, "vdsat": -0.13}
    budget = budgets.headroom_budget(points)
    values = terms_of(budget)
    assert close(values["ss_cold least margin (m1a)"], 0.15)
    assert close(values["tt least margin (m1a)"], 0.3)
    assert close(values["ss_cold m1a"], 0.15)
    assert close(values["ss_cold m6"], 0.3)
    assert budget.checks[0].name == "least V_DS - V_DSAT, m1a at ss_cold"
    assert budget.meets


def test_headroom_limit():
    points = headroom_points()
    points["sf_cold"]["m6"] = {"vds": -0.3, "vdsat": -0.1999}
    assert budgets.headroom_budget(points).meets
    points["sf_cold"]["m6"] = {"vds": -0.3, "vdsat": -0.2001}
    assert not budgets.headroom_budget(points).meets


def test_headroom_picks_worst_in_both_orders():
    for first, second in (("ss_cold", "sf_cold"), ("sf_cold", "ss_cold")):
        points = headroom_points()
        points[first]["m3a"] = {"vds": 0.25, "vdsat": 0.1}
        points[second]["m6"] = {"vds": -0.3, "vdsat": -0.18}
        check = budgets.headroom_budget(points).checks[0]
        assert check.name == f"least V_DS - V_DSAT, m6 at {second}"
        assert close(check.value, 0.12)
    points = headroom_points()
    points["tt"]["m2b"] = {"vds": 0.3, "vdsat": 0.25}
    points["tt"]["m1b"] = {"vds": -0.3, "vdsat": -0.24}
    assert "m2b at tt" in budgets.headroom_budget(points).checks[0].name


def test_headroom_rejects_missing_and_garbled():
    points = headroom_points()
    del points["sf_cold"]
    with pytest.raises(InputError):
        budgets.headroom_budget(points)
    points = headroom_points()
    del points["tt"]["m3b"]
    with pytest.raises(InputError):
        budgets.headroom_budget(points)
    for bad in ({"vds": 0.3}, {"vds": "0.3", "vdsat": 0.1}, {"vds": -0.3, "vdsat": 0.1},
                {"vds": 0.3, "vdsat": 0.0}, None):
        points = headroom_points()
        points["ff"]["m2a"] = bad
        with pytest.raises(InputError):
            budgets.headroom_budget(points)
    with pytest.raises(InputError):
        budgets.headroom_budget(None)


# Supply budget
def test_supply_hand_values_and_limit():
    budget = budgets.supply_budget({"vdda": 20e-6, "ibias": 10e-6, "vin": 134.61e-6})
    assert close(terms_of(budget)["total"], 164.61e-6)
    assert budget.meets
    assert budgets.supply_budget({"vdda": 100e-6, "ibias": 10e-6, "vin": 189.9e-6}).meets
    assert not budgets.supply_budget({"vdda": 100e-6, "ibias": 10e-6, "vin": 190.1e-6}).meets


def test_supply_rejects_missing_and_garbled():
    with pytest.raises(InputError):
        budgets.supply_budget({"vdda": 20e-6, "ibias": 10e-6})
    with pytest.raises(InputError):
        budgets.supply_budget({"vdda": -20e-6, "ibias": 10e-6, "vin": 1e-4})
    with pytest.raises(InputError):
        budgets.supply_budget({"vdda": "20u", "ibias": 10e-6, "vin": 1e-4})


# Measured terms and the printout
def test_measured_entries_are_valid():
    assert set(measured.values(measured.TERMS)) >= {"switch_resistance", "unit_resistance_sigma"}
    assert "pair_offset_sigma" not in measured.placeholders(measured.TERMS)
    assert "tree_resistance" in measured.placeholders(measured.TERMS)
    for name, point in measured.LOOP_POINTS.items():
        assert set(measured.values(point)) == set(budgets.LOOP_FIGURES)
        assert not measured.placeholders(point, f"{name}/")
    points, pending = measured.headroom_points()
    assert not pending and set(points) == set(budgets.HEADROOM_CORNERS)
    assert all(set(budgets.HEADROOM_DEVICES) <= set(devices) for devices in points.values())


@pytest.mark.parametrize("entry", [{"value": 1.0, "unit": "ohm"}, {"value": 1.0, "unit": "mohm", "run": "x"},
                                   {"value": "1", "unit": "ohm", "run": "x"},
                                   {"value": 1.0, "unit": "ohm", "run": " "}, 1.0])
def test_measured_rejects_garbled(entry):
    with pytest.raises(InputError):
        measured.values({"switch_resistance": entry})


def test_headroom_table():
    points, pending = measured.headroom_points({"tt": {"run": measured.PLACEHOLDER, "devices": None},
                                                "ff": {"run": "op at ff", "devices": {"m6": {}}}})
    assert pending == ["tt"] and points == {"ff": {"m6": {}}}
    with pytest.raises(InputError):
        measured.headroom_points({"ff": {"run": "op at ff", "devices": None}})
    with pytest.raises(InputError):
        measured.headroom_points({"ff": {"devices": {}}})


def test_printout_marks_placeholders(monkeypatch, capsys):
    monkeypatch.setattr(measured, "HEADROOM", {corner: {"run": measured.PLACEHOLDER, "devices": None}
                                               for corner in budgets.HEADROOM_CORNERS})
    assert printout.main() == 0
    text = capsys.readouterr().out
    assert "R_m = 2 V/A" in text
    assert "claimed 600 mA" in text and "gives 60 mA" in text
    assert "(placeholder)" in text
    assert "headroom: tt, 27 C, 1.2 V: placeholder, not measured" in text


def test_printout_runs_on_recorded_tables(capsys):
    assert printout.main() in (0, 1)
    text = capsys.readouterr().out
    assert "least V_DS - V_DSAT" in text
    assert "B loop phase margin, least at" in text


def test_printout_fails_on_measured_miss(monkeypatch, capsys):
    terms = {name: dict(entry, run="test run") for name, entry in measured.TERMS.items()}
    terms["pair_offset_sigma"]["value"] = 5e-3
    monkeypatch.setattr(measured, "TERMS", terms)
    assert printout.main() == 1
    assert "measured inputs miss in offset" in capsys.readouterr().out


def test_printout_rejects_garbled_entry(monkeypatch):
    terms = copy.deepcopy(measured.TERMS)
    terms["m1_transconductance"]["value"] = "187u"
    monkeypatch.setattr(measured, "TERMS", terms)
    with pytest.raises(InputError):
        printout.main()


def test_printout_runs_measured_headroom(monkeypatch, capsys):
    points = headroom_points()
    table = {corner: {"run": f"op at {corner}", "devices": points[corner]} for corner in points}
    monkeypatch.setattr(measured, "HEADROOM", table)
    assert printout.main() == 0
    assert "least V_DS - V_DSAT, m1a at tt: 300 mV >= 100 mV, meets" in capsys.readouterr().out
    table["ss_cold"]["devices"]["m2b"] = {"vds": 0.2, "vdsat": 0.15}
    assert printout.main() == 1
    assert "measured inputs miss in headroom" in capsys.readouterr().out
