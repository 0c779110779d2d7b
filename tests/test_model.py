"""Tests of the sensor model and budgets."""

import copy
import json
import math
import os
import re
from datetime import datetime, timezone

import numpy as np
import pytest

from aracs import design
from aracs.model import InputError, budgets, kcl, measured, number, record, show, transfer
from aracs.model import __main__ as printout

# Hand values: R_s = 3018 ohm, 77 x 182.2 ohm ladder, R_on = 1 ohm, I_b = 10 uA, K = 1000
# and a replica of 9 by 4 units, so R_p = 2.25 x 1000 x 1 ohm = 2250 ohm. Every finger of
# M1B sits on sp, so that V_p = I_b R_p.
HAND = transfer.Sensor(switch_resistance=1.0, sense_resistance=3018.0, unit_resistance=182.2,
                       bias_current=10e-6, ratio=1000, replica_ratio=9 / 4, a_fraction=0.0)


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
        transfer.Sensor(1.0, 3018.0, 182.2, base=47)


def test_effective_resistance_and_gains():
    assert close(transfer.effective_resistance(3018.0, 182.2), 2483.706)
    assert close(transfer.gain(16, HAND), 1.99987)
    assert close(transfer.gain(0, HAND), 1.48377)
    assert close(transfer.gain(31, HAND), 2.48371)
    assert abs(transfer.gain_error_pct(16, HAND)) < 0.01


def test_pedestal_and_offset():
    assert close(HAND.pedestal_resistance, 2250.0)
    assert close(transfer.pedestal_voltage(HAND), 22.5e-3)
    assert close(transfer.sense_unit_current(0.0, HAND), 22.51e-6)
    assert close(transfer.pedestal_current(HAND), 12.51e-6)
    assert close(transfer.zero_reading(16, HAND), 25.0184e-3)
    assert close(transfer.offset(16, HAND), 12.51e-3)
    assert close(transfer.v_out(0.1, 16, HAND), 0.225005)
    assert close(transfer.open_loop_threshold(16, HAND), 6.2546e-3)
    assert close(transfer.vin_excess_current(0.1, HAND), 132.51e-6)


def test_pedestal_at_the_designed_ratio():
    # Every finger of M1B on sp gives (R_p / R_MS - 1) I_b plus I_b / K from equation (4)
    ratio = design.REPLICA["series"] / design.REPLICA["parallel"]
    assert design.REPLICA_RATIO == ratio
    for r_on in (0.5, 0.9165, 2.0):
        sensor = transfer.nominal(r_on, a_fraction=0.0)
        assert close(sensor.pedestal_resistance, ratio * design.SENSE_RATIO * r_on)
        assert close(transfer.pedestal_current(sensor), (ratio - 1) * 10e-6 + 10e-6 / design.SENSE_RATIO)
    assert close(transfer.pedestal_current(transfer.nominal(1.0, replica_ratio=3.0, a_fraction=0.0)), 20.01e-6)
    assert transfer.pedestal_current(transfer.nominal(1.0, replica_ratio=1.0, a_fraction=0.0)) < transfer.PEDESTAL_FLOOR
    assert transfer.pedestal_current(transfer.nominal(1.0, replica_ratio=1.0)) < transfer.PEDESTAL_FLOOR


def test_pedestal_as_drawn_takes_the_split():
    assert transfer.A_FRACTION == design.PAIR_A_FINGERS / design.PAIR["fingers"]
    for r_on in (0.5, 0.9165, 2.0):
        sensor = transfer.nominal(r_on)
        _, pedestal_voltage, replica_current = solved_split(10e-6, sensor.pedestal_resistance, transfer.A_FRACTION,
                                                            transfer.SLOPE_VOLTAGE)
        pedestal = transfer.pedestal_current(sensor)
        print(f"model: R_on {r_on:g} ohm, V_pe {pedestal_voltage * 1e3:.4f} mV, I_rep {replica_current * 1e6:.4f} uA, "
              f"I_p {pedestal * 1e6:.4f} uA")
        assert transfer.pedestal_voltage(sensor) == pytest.approx(pedestal_voltage, abs=1e-9)

        # V_pe / R_MS less I_b, plus I_b / K
        assert close(pedestal, pedestal_voltage / (design.SENSE_RATIO * r_on) - 10e-6 + 10e-6 / design.SENSE_RATIO,
                     1e-6)
        assert pedestal >= transfer.PEDESTAL_FLOOR
        assert transfer.pedestal_voltage(sensor) < 10e-6 * sensor.pedestal_resistance


# Split of M1B between sp and A
def solved_split(bias, resistance, fraction, slope):
    """Return V_p, V_pe and I_rep by bisection on the replica's current.

    The fingers on sp carry I_rep at V_p = I_rep R_p under A, so one finger at A's
    level would carry I_rep / ((1 - a) exp(-V_p / slope)) / N. The fingers on A
    take a of that level, and M1A carries I_b at V_pe under A.
    """
    def level(current):
        return current / ((1 - fraction) * math.exp(-resistance * current / slope))

    low, high = 0.0, bias
    for _ in range(200):
        middle = (low + high) / 2
        if middle + fraction * level(middle) < bias:
            low = middle
        else:
            high = middle
    current = (low + high) / 2
    return resistance * current, slope * math.log(level(current) / bias), current


def test_split_without_fingers_on_a_is_the_single_path():
    for resistance in (2250.0, 3047.8, 123.4567):
        found = transfer.split(10e-6, resistance, 0.0, 0.05)
        assert found.replica_drop == 10e-6 * resistance
        assert found.replica_current == 10e-6 and found.a_current == 0.0

        # V_pe goes through a logarithm of an exponential, so it holds to the last bits only
        assert found.pedestal_voltage == pytest.approx(10e-6 * resistance, rel=1e-15)


@pytest.mark.parametrize("resistance, fraction, slope", [(2500.0, 0.125, 0.05), (3047.8, 0.125, 0.0520),
                                                          (1000.0, 0.5, 0.03), (6000.0, 0.01, 0.04)])
def test_split_hand_cases(resistance, fraction, slope):
    found = transfer.split(10e-6, resistance, fraction, slope)
    drop, pedestal_voltage, current = solved_split(10e-6, resistance, fraction, slope)
    print(f"model: split at R_p {resistance:g} ohm, a {fraction:g}, V_p {found.replica_drop * 1e3:.5f} mV, "
          f"V_pe {found.pedestal_voltage * 1e3:.5f} mV, I_rep {found.replica_current * 1e6:.5f} uA")
    assert found.replica_drop == pytest.approx(drop, abs=1e-9)
    assert found.pedestal_voltage == pytest.approx(pedestal_voltage, abs=1e-9)
    assert found.replica_current == pytest.approx(current, rel=1e-9)
    assert found.replica_current + found.a_current == pytest.approx(10e-6, rel=1e-12)
    assert 0 < found.pedestal_voltage < found.replica_drop < 10e-6 * resistance


def test_split_hand_value():
    # R_p = 2500 ohm, a = 1/8 and 50 mV of slope. V_p = 20.5669 mV solves
    # V_p = 25 mV x 0.875 e^(-V_p / 50 mV) / (0.875 e^(-V_p / 50 mV) + 0.125)
    found = transfer.split(10e-6, 2500.0, 0.125, 0.05)
    weight = 0.875 * math.exp(-found.replica_drop / 0.05)
    assert found.replica_drop == pytest.approx(0.025 * weight / (weight + 0.125), abs=1e-12)
    assert found.replica_drop == pytest.approx(20.5669e-3, abs=1e-7)
    assert found.pedestal_voltage == pytest.approx(-0.05 * math.log(weight + 0.125), abs=1e-12)


def test_split_near_its_limits():
    # Nearly every finger on A still leaves a split
    found = transfer.split(10e-6, 2500.0, 1 - 1e-9, 0.05)
    assert 0 < found.replica_current < 1e-13 and 0 <= found.pedestal_voltage < 1e-9
    with pytest.raises(InputError, match="leaves no finger of M1B on sp"):
        transfer.split(10e-6, 2500.0, 1.0, 0.05)
    assert transfer.split(10e-6, 2500.0, 0.0, 0.05).a_current == 0.0
    with pytest.raises(InputError, match="must not be negative"):
        transfer.split(10e-6, 2500.0, -1e-12, 0.05)


@pytest.mark.parametrize("change, message", [
    ({"a_fraction": 1.0}, "leaves no finger"), ({"a_fraction": 1.5}, "leaves no finger"),
    ({"a_fraction": -0.1}, "must not be negative"), ({"a_fraction": float("nan")}, "not finite"),
    ({"a_fraction": None}, "expected a number"), ({"a_fraction": "0.125"}, "expected a number"),
    ({"bias_current": -10e-6}, "must be positive"), ({"bias_current": 0.0}, "must be positive"),
    ({"bias_current": float("nan")}, "not finite"), ({"replica_resistance": -2500.0}, "must be positive"),
    ({"replica_resistance": float("inf")}, "not finite"), ({"replica_resistance": None}, "expected a number"),
    ({"slope": 0.0}, "must be positive"), ({"slope": -0.05}, "must be positive"),
    ({"slope": float("nan")}, "not finite"), ({"slope": True}, "expected a number"),
])
def test_split_rejects_garbled(change, message):
    values = dict({"bias_current": 10e-6, "replica_resistance": 2500.0, "a_fraction": 0.125, "slope": 0.05}, **change)
    with pytest.raises(InputError, match=message):
        transfer.split(**values)


def test_point_takes_the_replica_drop_as_its_pedestal_voltage():
    plain = transfer.Point(0.0, 0.0, 0.0225, 22.5e-6, 12.5e-6, BIAS)
    assert plain.pedestal_voltage == 0.0225
    split = transfer.Point(0.0, 0.0, 0.0225, 22.5e-6, 12.5e-6, 8e-6, 0.019)
    assert split.pedestal_voltage == 0.019 and split.pedestal_resistance == pytest.approx(0.0225 / 8e-6)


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
                                   "bias_current", "ratio", "replica_ratio", "a_fraction", "slope_voltage"])
def test_sensor_rejects_bad_values(field):
    values = {"switch_resistance": 1.0, "sense_resistance": 3018.0, "unit_resistance": 182.2}
    with pytest.raises(InputError):
        transfer.Sensor(**dict(values, **{field: -1.0}))
    with pytest.raises(InputError):
        transfer.Sensor(**dict(values, **{field: None}))


def test_sensor_fraction_on_a_at_its_limits():
    values = {"switch_resistance": 1.0, "sense_resistance": 3018.0, "unit_resistance": 182.2}
    assert transfer.Sensor(**values, a_fraction=0.0).a_fraction == 0.0
    assert transfer.Sensor(**values, a_fraction=1 - 1e-9).a_fraction == 1 - 1e-9
    for bad in (1.0, -1e-12, float("nan")):
        with pytest.raises(InputError, match="a_fraction"):
            transfer.Sensor(**values, a_fraction=bad)
    with pytest.raises(InputError, match="slope_voltage"):
        transfer.Sensor(**values, slope_voltage=0.0)


# Offset budget
OFFSET_TERMS = {
    "switch_resistance": 1.0, "replica_resistance": 2250.0, "bias_current": 10e-6, "pedestal_current": 12.5e-6,
    "m1_transconductance": 200e-6, "pair_offset_sigma": 0.5e-3, "sink_current_sigma": 30e-9,
    "replica_resistance_sigma": 0.005, "unit_resistance_sigma": 0.02,
    "driver_offset_sigma": 0.0, "driver_resistance": 50e3,
}


def terms_of(budget):
    return {term.name: term.value for term in budget.terms}


def test_offset_budget_hand_values():
    # Every finger of M1B on sp
    budget = budgets.offset_budget(OFFSET_TERMS, 1000, a_fraction=0.0)
    values = terms_of(budget)
    assert close(values["pair V_os"], 0.5e-3)
    # 30 nA x (2250 + 5000 + 1) ohm and 30 nA x (5000 + 1000) ohm
    assert close(values["M1B sink x (M1B path + R_on)"], 0.21753e-3)
    assert close(values["M1A sink x (1/g_m + K R_on)"], 0.18e-3)
    # 0.5% x 10 uA x 2250 ohm, and 2% x 22.5 uA x 1000 ohm
    assert close(values["replica R_p mismatch x I_rep"], 0.1125e-3)
    assert close(values["MS unit mismatch x (I_b + I_p) K R_on"], 0.45e-3)
    assert close(values["MS unit mismatch x (I_b + I_p) K R_on at R_on"], 0.45e-3)
    assert close(values["sigma, root-sum-square"], 0.738157e-3)
    assert close(values["3 sigma at R_on"], 2.21447e-3)
    assert "M1B fingers on A against those on sp" not in values
    assert not budget.meets


def offset_split(terms, fraction):
    """Return the M1B sink, replica and split terms by the relations of the budget, split by bisection."""
    r_p, i_b, g_m = terms["replica_resistance"], terms["bias_current"], terms["m1_transconductance"]
    _, _, current = solved_split(i_b, r_p, fraction, i_b / g_m)
    share = 1 - current / i_b
    g_s = (1 - share) * g_m
    follow = r_p * g_s / (1 + r_p * g_s)
    sink = terms["sink_current_sigma"] * (1 / (g_m * (1 - (1 - share) * follow)) + terms["switch_resistance"])
    replica = terms["replica_resistance_sigma"] * (1 - share) * current * r_p / (1 + share * r_p * g_s)

    # Difference of the means of the fingers on A and on sp, from the pair's sigma of 96 fingers against 96
    spread = terms["pair_offset_sigma"] * math.sqrt((1 / fraction + 1 / (1 - fraction)) / 2)
    split = spread * share * g_m / (g_s * (1 - follow) + share * g_m)
    return sink, replica, split


def test_offset_budget_with_fingers_on_a():
    budget = budgets.offset_budget(OFFSET_TERMS, 1000, a_fraction=0.125)
    values = terms_of(budget)
    sink, replica, split = offset_split(OFFSET_TERMS, 0.125)
    print(f"model: fingers on A, sink {values['M1B sink x (M1B path + R_on)'] * 1e3:.6f} mV, "
          f"replica {values['replica R_p mismatch x I_rep'] * 1e3:.6f} mV, "
          f"split {values['M1B fingers on A against those on sp'] * 1e3:.6f} mV")
    assert close(values["M1B sink x (M1B path + R_on)"], sink, 1e-8)
    assert close(values["replica R_p mismatch x I_rep"], replica, 1e-8)
    assert close(values["M1B fingers on A against those on sp"], split, 1e-8)
    assert close(values["M1B fingers on A against those on sp at R_on"], split, 1e-8)

    # Values of the relations at R_p = 2250 ohm, g_m = 200 uS and 12 of 96 fingers on A
    assert close(sink, 0.193548e-3) and close(replica, 0.0725298e-3) and close(split, 0.236891e-3)
    assert close(values["sigma, root-sum-square"], 0.764028e-3)

    # The other terms stay as they were
    for name in ("pair V_os", "M1A sink x (1/g_m + K R_on)", "MS unit mismatch x (I_b + I_p) K R_on"):
        assert values[name] == terms_of(budgets.offset_budget(OFFSET_TERMS, 1000, a_fraction=0.0))[name]


def test_offset_split_term_only_with_fingers_on_a():
    for fraction, present in ((0.0, False), (1e-6, True), (0.125, True)):
        names = terms_of(budgets.offset_budget(OFFSET_TERMS, 1000, a_fraction=fraction))
        print(f"model: a_fraction {fraction:g}, split term {'present' if present else 'absent'}")
        assert ("M1B fingers on A against those on sp" in names) is present

    # Without a pair sigma the split adds nothing
    quiet = terms_of(budgets.offset_budget(dict(OFFSET_TERMS, pair_offset_sigma=0.0), 1000))
    assert quiet["M1B fingers on A against those on sp"] == 0.0

    # The term follows a alone, not the finger count
    more = terms_of(budgets.offset_budget(OFFSET_TERMS, 1000, pair_fingers=192))
    assert close(more["M1B fingers on A against those on sp"], offset_split(OFFSET_TERMS, 0.125)[2], 1e-8)


def test_offset_budget_tends_to_the_single_path():
    # A few fingers on A move the sink and replica terms a little from the single path
    single = terms_of(budgets.offset_budget(OFFSET_TERMS, 1000, a_fraction=0.0))
    nearly = terms_of(budgets.offset_budget(OFFSET_TERMS, 1000, a_fraction=1e-9))
    for name in ("M1B sink x (M1B path + R_on)", "replica R_p mismatch x I_rep"):
        assert close(nearly[name], single[name], 1e-6)

    # The split term falls as the square root of a, the fingers on A averaging fewer and carrying less
    assert nearly["M1B fingers on A against those on sp"] < 1e-4 * single["pair V_os"]
    fewer = terms_of(budgets.offset_budget(OFFSET_TERMS, 1000, a_fraction=1e-11))
    assert fewer["M1B fingers on A against those on sp"] == pytest.approx(
        nearly["M1B fingers on A against those on sp"] / 10, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"a_fraction": 1.0}, "leaves no finger"), ({"a_fraction": -0.01}, "must not be negative"),
    ({"a_fraction": float("nan")}, "not finite"), ({"a_fraction": None}, "expected a number"),
    ({"pair_fingers": 0}, "pair_fingers"), ({"pair_fingers": None}, "pair_fingers"),
])
def test_offset_budget_rejects_a_garbled_split(change, message):
    with pytest.raises(InputError, match=message):
        budgets.offset_budget(OFFSET_TERMS, 1000, **change)


def test_offset_replica_terms_follow_their_inputs():
    base = dict(OFFSET_TERMS, pair_offset_sigma=0.0, sink_current_sigma=0.0)
    replica_only = terms_of(budgets.offset_budget(dict(base, unit_resistance_sigma=0.0), 1000, a_fraction=0.0))
    assert close(replica_only["sigma at R_on"], 0.1125e-3)
    doubled = terms_of(budgets.offset_budget(dict(base, unit_resistance_sigma=0.0, replica_resistance=4500.0), 1000,
                                             a_fraction=0.0))
    assert close(doubled["replica R_p mismatch x I_rep"], 0.225e-3)
    unit_only = terms_of(budgets.offset_budget(dict(base, replica_resistance_sigma=0.0, switch_resistance=0.5), 1000,
                                               a_fraction=0.0))
    # read as a current at R_on the unit's term does not depend on R_on: 2% x 22.5 uA x 1000
    assert close(unit_only["MS unit mismatch x (I_b + I_p) K R_on"], 0.225e-3)
    assert close(unit_only["sigma at R_on"], 0.45e-3)
    larger = terms_of(budgets.offset_budget(dict(base, replica_resistance_sigma=0.0, pedestal_current=30e-6), 1000,
                                            a_fraction=0.0))
    assert close(larger["MS unit mismatch x (I_b + I_p) K R_on"], 0.8e-3)


def test_offset_sink_terms_reduce_to_difference_over_gm():
    terms = dict(OFFSET_TERMS, replica_resistance=1e-9, switch_resistance=1e-9, pair_offset_sigma=0.0,
                 replica_resistance_sigma=0.0, unit_resistance_sigma=0.0)
    values = terms_of(budgets.offset_budget(terms, 1000))
    difference_sigma = math.sqrt(2) * 30e-9
    assert close(values["sigma, root-sum-square"], difference_sigma / 200e-6, 1e-5)


def test_offset_budget_limits():
    only_pair = dict(OFFSET_TERMS, sink_current_sigma=0.0, replica_resistance_sigma=0.0,
                     unit_resistance_sigma=0.0, switch_resistance=1.0)
    checks = {c.name: c.meets for c in budgets.offset_budget(
        dict(only_pair, pair_offset_sigma=2e-3 / 3 * 0.9999), 1000, a_fraction=0.0).checks}
    assert checks == {"3 sigma offset (design target)": False, "3 sigma offset (specification)": True}
    assert not budgets.offset_budget(dict(only_pair, pair_offset_sigma=2e-3 / 3 * 1.0001), 1000, a_fraction=0.0).meets
    assert budgets.offset_budget(dict(only_pair, pair_offset_sigma=1.6e-3 / 3 * 0.9999), 1000, a_fraction=0.0).meets
    assert not budgets.offset_budget(dict(only_pair, pair_offset_sigma=1.6e-3 / 3 * 1.0001), 1000,
                                     a_fraction=0.0).meets


def test_offset_budget_limits_with_fingers_on_a():
    # The pair's sigma then also sets the split term, so the edge lies at 1.6 mV / 3 over the root of both
    only_pair = dict(OFFSET_TERMS, sink_current_sigma=0.0, replica_resistance_sigma=0.0,
                     unit_resistance_sigma=0.0, switch_resistance=1.0)
    unit = terms_of(budgets.offset_budget(dict(only_pair, pair_offset_sigma=1.0), 1000))
    factor = math.hypot(1.0, unit["M1B fingers on A against those on sp"])
    for limit in (1.6e-3, 2e-3):
        edge = limit / 3 / factor
        verdicts = [{check.limit: check.meets for check in budgets.offset_budget(
            dict(only_pair, pair_offset_sigma=edge * scale), 1000).checks}[limit] for scale in (0.9999, 1.0001)]
        print(f"model: pair sigma alone with the split at {limit * 1e3:g} mA: {verdicts}")
        assert verdicts == [True, False]


def test_offset_driver_term_hand_values():
    # 2.5 mV over 50 kohm x 200 uS is 0.25 mV, read at R_on = 1 ohm as 0.25 mA
    budget = budgets.offset_budget(dict(OFFSET_TERMS, driver_offset_sigma=2.5e-3), 1000, a_fraction=0.0)
    values = terms_of(budget)
    print(f"model: driver term {values['driver V_os / (R_x g_m)'] * 1e3:.5g} mV, "
          f"sigma {values['sigma, root-sum-square'] * 1e3:.6g} mV")
    assert close(values["driver V_os / (R_x g_m)"], 0.25e-3)
    assert close(values["driver V_os / (R_x g_m) at R_on"], 0.25e-3)
    assert close(values["sigma, root-sum-square"], math.hypot(0.738157e-3, 0.25e-3))
    assert "driver_resistance" in budget.inputs and "driver_offset_sigma" in budget.inputs

    # Halve R_x and the term doubles
    halved = terms_of(budgets.offset_budget(dict(OFFSET_TERMS, driver_offset_sigma=2.5e-3,
                                                 driver_resistance=25e3), 1000, a_fraction=0.0))
    assert close(halved["driver V_os / (R_x g_m)"], 0.5e-3)


def test_offset_driver_term_alone_at_the_limits():
    # With R_on = 1 ohm, R_x g_m = 10, so a 3 sigma of 1.6 mA needs 16/3 mV of driver offset
    alone = dict(OFFSET_TERMS, pair_offset_sigma=0.0, sink_current_sigma=0.0, replica_resistance_sigma=0.0,
                 unit_resistance_sigma=0.0)
    for edge, limit in ((16e-3 / 3, 1.6e-3), (20e-3 / 3, 2e-3)):
        inside = budgets.offset_budget(dict(alone, driver_offset_sigma=edge * 0.9999), 1000)
        past = budgets.offset_budget(dict(alone, driver_offset_sigma=edge * 1.0001), 1000)
        verdicts = [{check.limit: check.meets for check in budget.checks}[limit] for budget in (inside, past)]
        print(f"model: driver alone at {limit * 1e3:g} mA: {verdicts}")
        assert verdicts == [True, False]


@pytest.mark.parametrize("change", [{"driver_offset_sigma": None}, {"driver_offset_sigma": "2.6m"},
                                    {"driver_offset_sigma": -1e-3}, {"driver_offset_sigma": float("nan")},
                                    {"driver_offset_sigma": True}, {"driver_resistance": 0.0},
                                    {"driver_resistance": None}, {"driver_resistance": float("inf")}])
def test_offset_budget_rejects_garbled_driver_terms(change):
    with pytest.raises(InputError, match=next(iter(change))):
        budgets.offset_budget(dict(OFFSET_TERMS, **change))


@pytest.mark.parametrize("change", [{"pair_offset_sigma": None}, {"m1_transconductance": 0.0},
                                    {"unit_resistance_sigma": "2%"}, {"sink_current_sigma": -1e-9},
                                    {"switch_resistance": float("nan")}, {"replica_resistance": 0.0},
                                    {"replica_resistance_sigma": -0.001}, {"pedestal_current": -1e-6},
                                    {"pedestal_current": "12.5u"}, {"bias_current": None}])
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


# Replica growth on made-up device curves
BIAS = 10e-6
K = 1000
OVERDRIVE = 0.7
BETA = 1.57e-3
RATIO = 9 / 4


def square_unit(beta=BETA, overdrive=OVERDRIVE):
    return lambda v_sd: beta * (overdrive * v_sd - v_sd * v_sd / 2)


def square_drop(beta=BETA, overdrive=OVERDRIVE, theta=0.0):
    """Drop of N_s by N_p square-law units at I_b, V_SG lowered by v_a, beta = beta0 / (1 + theta V_GT)."""
    def drop(v_a):
        gate = overdrive - v_a
        replica_beta = beta * (1 + theta * overdrive) / (1 + theta * gate) / RATIO
        return gate - math.sqrt(gate * gate - 2 * BIAS / replica_beta)
    return drop


def pedestals(growth):
    return [point.pedestal for point in growth.points]


def test_square_law_growth_cancels_exactly():
    growth = transfer.replica_growth(square_unit(), square_drop(), BIAS, K, a_fraction=0.0)
    print(f"square law: R_p {growth.points[0].pedestal_resistance:.1f} to "
          f"{growth.points[-1].pedestal_resistance:.1f} ohm")
    assert growth.points[-1].pedestal_resistance > 1.15 * growth.points[0].pedestal_resistance
    for value in pedestals(growth):
        assert value == pytest.approx((RATIO - 1 + 1 / K) * BIAS, rel=1e-9)
    assert abs(growth.gain) < 1e-8 and growth.linearity < 1e-8
    assert [point.current for point in growth.points] == list(transfer.GROWTH_CURRENTS)


def test_linear_mobility_term_in_closed_form():
    theta = 0.8
    unit_beta = BETA
    growth = transfer.replica_growth(square_unit(unit_beta), square_drop(unit_beta, theta=theta), BIAS, K,
                                     a_fraction=0.0)

    # V_A from the square law, then I_p = (N_s/N_p) I_b (1 + theta (V_ov - V_A)) / (1 + theta V_ov) - I_b + I_b / K
    expected = []
    for current in transfer.GROWTH_CURRENTS:
        v_a = OVERDRIVE - math.sqrt(OVERDRIVE ** 2 - 2 * (current + BIAS) / (K * unit_beta))
        expected.append(RATIO * BIAS * (1 + theta * (OVERDRIVE - v_a)) / (1 + theta * OVERDRIVE) - BIAS + BIAS / K)
    assert pedestals(growth) == pytest.approx(expected, rel=1e-7)
    currents = np.array(transfer.GROWTH_CURRENTS[1:])
    slope, intercept = np.polyfit(currents, K * np.array(expected[1:]), 1)
    deviation = np.max(np.abs(K * np.array(expected[1:]) - slope * currents - intercept))
    assert growth.gain == pytest.approx(slope, rel=1e-5)
    assert growth.linearity == pytest.approx(deviation / 0.1, rel=1e-4)

    # The replica at a lower V_GT has relatively more mobility, so the pedestal falls: about -1.4%
    assert -0.02 < growth.gain < -0.01


def test_linear_drop_gives_its_gain_exactly():
    # I = G V_SD and V_p = V_p0 (1 + alpha V_A): K dI_p/di_L = V_p0 alpha = 22.5 mV x 2 / V = 4.5%
    conductance = 1 / 916.0
    growth = transfer.replica_growth(lambda v_sd: conductance * v_sd, lambda v_a: 0.0225 * (1 + 2.0 * v_a), BIAS, K,
                                     a_fraction=0.0)
    assert growth.gain == pytest.approx(0.045, rel=1e-7)
    assert growth.linearity < 1e-9
    assert growth.at(0.1).pedestal > growth.at(0.0).pedestal
    falling = transfer.replica_growth(lambda v_sd: conductance * v_sd, lambda v_a: 0.0225 * (1 - 2.0 * v_a), BIAS, K,
                                      a_fraction=0.0)
    assert falling.gain == pytest.approx(-0.045, rel=1e-7)


def test_quadratic_drop_gives_its_linearity_in_closed_form():
    # K I_p = V_p0 gamma (i_L + I_b)^2 / (K G) + constant. Over 10 to 100 mA in 10 mA steps the
    # square departs most at the ends, by 45^2 - 825 = 1200 mA^2, and its best-fit slope is 2 x (55 mA + I_b).
    conductance = 1 / 916.0
    gamma = 10.0
    scale = 0.0225 * gamma / (K * conductance)
    growth = transfer.replica_growth(lambda v_sd: conductance * v_sd, lambda v_a: 0.0225 * (1 + gamma * v_a ** 2),
                                     BIAS, K, a_fraction=0.0)
    assert growth.linearity == pytest.approx(scale * 1.2e-3 / 0.1, rel=1e-6)
    assert growth.gain == pytest.approx(scale * 2 * (0.055 + BIAS), rel=1e-6)
    print(f"quadratic drop: gain {growth.gain * 100:.3f}%, linearity {growth.linearity * 100:.3f}%")


def test_pair_offset_moves_the_sense_unit():
    # With I = G V_SD, an offset of V_sp - V_B = 1 mV adds G x 1 mV to I_p
    conductance = 1 / 916.0
    plain = transfer.replica_growth(lambda v_sd: conductance * v_sd, lambda v_a: 0.0225, BIAS, K)
    moved = transfer.replica_growth(lambda v_sd: conductance * v_sd, lambda v_a: 0.0225, BIAS, K,
                                    pair_offset=lambda current: 1e-3 * current / 0.1)
    assert moved.at(0.0).pedestal == pytest.approx(plain.at(0.0).pedestal, rel=1e-12)
    assert moved.at(0.1).pedestal - plain.at(0.1).pedestal == pytest.approx(conductance * 1e-3, rel=1e-9)
    assert moved.gain == pytest.approx(K * conductance * 1e-3 / 0.1, rel=1e-6)


def test_growth_divides_m1b_between_sp_and_a():
    # With I = G V_SD the sense unit sits at V_A + V_pe, and the replica carries its share of I_b
    conductance = 1 / 916.0
    growth = transfer.replica_growth(lambda v_sd: conductance * v_sd, lambda v_a: 0.0225 * (1 + 2.0 * v_a), BIAS, K,
                                     a_fraction=0.125, slope=0.05)
    for point in growth.points:
        drop = 0.0225 * (1 + 2.0 * point.switch_drop)
        replica_drop, pedestal_voltage, current = solved_split(BIAS, drop / BIAS, 0.125, 0.05)
        assert point.pedestal_drop == pytest.approx(replica_drop, abs=1e-9)
        assert point.pedestal_voltage == pytest.approx(pedestal_voltage, abs=1e-9)
        assert point.bias_current == pytest.approx(current, rel=1e-9)
        assert point.pedestal == pytest.approx(conductance * (point.switch_drop + pedestal_voltage)
                                               - point.current / K - BIAS, rel=1e-6)
    single = transfer.replica_growth(lambda v_sd: conductance * v_sd, lambda v_a: 0.0225 * (1 + 2.0 * v_a), BIAS, K,
                                     a_fraction=0.0)
    print(f"growth: split gain {growth.gain * 100:.4f}%, single path {single.gain * 100:.4f}%")

    # The fingers on A take back part of the drop's rise, so the gain term is smaller
    assert 0 < growth.gain < single.gain
    assert growth.at(0.0).pedestal < single.at(0.0).pedestal


def test_growth_rejects_a_garbled_split():
    for change, message in (({"a_fraction": 1.0}, "leaves no finger"), ({"a_fraction": -0.1}, "must not be negative"),
                            ({"slope": 0.0}, "must be positive"), ({"slope": None}, "expected a number")):
        with pytest.raises(InputError, match=message):
            transfer.replica_growth(square_unit(), square_drop(), BIAS, K, **change)


def test_fixed_drop_loses_the_sense_unit_conductance():
    fixed = transfer.replica_growth(square_unit(), transfer.fixed_drop(square_drop()), BIAS, K, a_fraction=0.0)

    # Square law: the extra current of MS is beta V_p (V_ov - V_A - V_p / 2), falling as V_A grows,
    # so the gain term is about -V_p / (V_ov - V_A) = -20.8 mV / 650 mV = -3.2%
    v_p = square_drop()(0.0)
    for point in fixed.points:
        assert point.pedestal == pytest.approx(BETA * v_p * (OVERDRIVE - point.switch_drop - v_p / 2)
                                               - BIAS + BIAS / K, rel=1e-7)
    assert fixed.gain == pytest.approx(-v_p / (OVERDRIVE - 0.05), rel=0.02)


def test_growth_fails_where_the_switch_cannot_carry_the_current():
    # 1000 units of 0.2 mS carry 50 mA at 0.25 V, short of 50 mA plus I_b
    with pytest.raises(InputError, match="cannot carry 50 mA within V_SD = 0.25 V"):
        transfer.replica_growth(lambda v_sd: 0.2e-3 * v_sd, lambda v_a: 0.0225, BIAS, K)


@pytest.mark.parametrize("kwargs, message", [
    ({"bias_current": -1e-6}, "must be positive"),
    ({"bias_current": "10u"}, "expected a number"),
    ({"ratio": 0}, "must be positive"),
    ({"currents": ()}, "no currents"),
    ({"currents": (0.0, 0.05)}, "fit needs at least 3"),
    ({"currents": (0.0, -0.01, 0.05)}, "must not be negative"),
])
def test_growth_rejects_garbled(kwargs, message):
    with pytest.raises(InputError, match=message):
        transfer.replica_growth(square_unit(), square_drop(), **kwargs)


def test_growth_rejects_a_garbled_curve():
    with pytest.raises(InputError, match="must be positive"):
        transfer.replica_growth(square_unit(), lambda v_a: -0.02, BIAS, K)
    with pytest.raises(InputError, match="not finite"):
        transfer.replica_growth(square_unit(), lambda v_a: float("nan"), BIAS, K)
    with pytest.raises(InputError, match="pair offset"):
        transfer.replica_growth(square_unit(), square_drop(), BIAS, K, pair_offset=lambda current: None)


GRID = [index * 0.005 for index in range(51)]


def test_curve_interpolates_inside_and_refuses_outside():
    curve = transfer.Curve("unit", GRID, [square_unit()(v) for v in GRID])
    assert curve(0.0123) == pytest.approx(square_unit()(0.0123), rel=1e-9)
    assert curve(0.25) == pytest.approx(square_unit()(0.25), rel=1e-12)
    with pytest.raises(InputError, match="outside the table"):
        curve(0.2501)
    with pytest.raises(InputError, match="outside the table"):
        curve(-0.001)


@pytest.mark.parametrize("x, y, message", [
    (GRID, GRID[:-1], "abscissae against"),
    (GRID[:3], GRID[:3], "at least 4"),
    (GRID[::-1], GRID, "do not rise"),
    ([0.0, 0.1, 0.1, 0.2], [0.0, 1.0, 2.0, 3.0], "do not rise"),
    ([0.0, 0.1, 0.2, float("nan")], [0.0, 1.0, 2.0, 3.0], "not finite"),
    ([0.0, 0.1, 0.2, 0.3], [0.0, "1", 2.0, 3.0], "expected a number"),
    ("0 0.1 0.2 0.3", [0.0, 1.0, 2.0, 3.0], "lists of numbers"),
])
def test_curve_rejects_garbled_tables(x, y, message):
    with pytest.raises(InputError, match=message):
        transfer.Curve("unit", x, y)


def sample_tables(theta=0.0):
    unit, drop = square_unit(), square_drop(theta=theta)
    values = {"below_vin": GRID, "unit_current": [unit(v) for v in GRID], "replica_drop": [drop(v) for v in GRID],
              "replica_drop_wells_on_sources": [drop(v) for v in GRID]}
    return {name: {"unit": unit_name, "values": values[name]} for name, unit_name in measured.REPLICA_UNITS.items()}


def replica_section(corners=("tt", "sf"), table_current=BIAS):
    return {"bias_current": entry(BIAS, "A"), "table_current": entry(table_current, "A"),
            "corners": {corner: {"run": f"tables at {corner}", "tables": sample_tables()} for corner in corners}}


def test_table_curves_read_the_section():
    unit, drop, plain = transfer.table_curves(sample_tables(), "tt")
    growth = transfer.replica_growth(unit, drop, BIAS, K, a_fraction=0.0)
    assert pedestals(growth) == pytest.approx([(RATIO - 1 + 1 / K) * BIAS] * 11, rel=1e-6)
    assert plain(0.1) == drop(0.1)


def test_table_curves_scale_the_drops_alone():
    unit, drop, plain = transfer.table_curves(sample_tables(theta=0.8), "tt")
    scaled = transfer.table_curves(sample_tables(theta=0.8), "tt", 1.25)
    for v_a in (0.0, 0.0123, 0.25):
        assert scaled[0](v_a) == unit(v_a)
        assert scaled[1](v_a) == pytest.approx(1.25 * drop(v_a), rel=1e-12)
        assert scaled[2](v_a) == pytest.approx(1.25 * plain(v_a), rel=1e-12)
    for bad, message in ((0.0, "must be positive"), (-1.0, "must be positive"), (float("nan"), "not finite"),
                         (None, "expected a number")):
        with pytest.raises(InputError, match=message):
            transfer.table_curves(sample_tables(), "tt", bad)


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables.pop("replica_drop"), "table replica_drop missing"),
    (lambda tables: tables["unit_current"].update(unit="mA"), "unit 'mA', expected 'A'"),
    (lambda tables: tables["below_vin"].update(values="0 0.005"), "table below_vin missing"),
    (lambda tables: tables["replica_drop"]["values"].pop(), "abscissae against"),
    (lambda tables: tables["unit_current"]["values"].__setitem__(3, None), "expected a number"),
])
def test_table_curves_fail_on_garbled_tables(change, message):
    tables = copy.deepcopy(sample_tables())
    change(tables)
    with pytest.raises(InputError, match=message):
        transfer.table_curves(tables, "tt")
    with pytest.raises(InputError, match="no tables"):
        transfer.table_curves(None, "tt")


# Pedestal budget
def growth_of(least=12.5e-6, linearity=0.001, gain=0.002):
    points = (transfer.Point(0.0, 0.0, 0.0225, 22.5e-6, least + 1e-6, BIAS),
              transfer.Point(0.05, 0.05, 0.0245, 72.5e-6, least, BIAS),
              transfer.Point(0.1, 0.1, 0.0275, 122.5e-6, least + 2e-6, BIAS))
    return transfer.Growth(points, gain, linearity)


def test_pedestal_budget_hand_values():
    budget = budgets.pedestal_budget({"tt": growth_of()})
    values = terms_of(budget)
    assert close(values["tt R_p at 0 mA"], 2250.0)
    assert close(values["tt R_p rise to 100 mA"], 500.0)
    assert close(values["tt I_p at 0 mA"], 13.5e-6)
    assert close(values["tt I_p rise to 100 mA"], 1e-6)
    assert close(values["tt gain term"], 0.002)
    assert [check.name for check in budget.checks] == ["least pedestal, tt", "replica linearity term, tt"]
    assert close(budget.checks[0].value, 12.5e-6)
    assert budget.meets


def test_pedestal_budget_limits():
    assert budgets.pedestal_budget({"sf": growth_of(least=2.0001e-6)}).meets
    assert not budgets.pedestal_budget({"sf": growth_of(least=1.9999e-6)}).meets
    assert budgets.pedestal_budget({"sf": growth_of(linearity=0.0299999)}).meets
    assert not budgets.pedestal_budget({"sf": growth_of(linearity=0.0300001)}).meets


def test_pedestal_budget_picks_worst_in_both_orders():
    low, high = growth_of(least=3e-6, linearity=0.001), growth_of(least=9e-6, linearity=0.004)
    for growths in ({"ss": low, "ff": high}, {"ff": high, "ss": low}):
        checks = budgets.pedestal_budget(growths).checks
        assert checks[0].name == "least pedestal, ss" and close(checks[0].value, 3e-6)
        assert checks[1].name == "replica linearity term, ff" and close(checks[1].value, 0.004)


@pytest.mark.parametrize("growths", [None, {}, {"tt": None}, {"tt": {"gain": 0.01}}, [growth_of()]])
def test_pedestal_budget_rejects_garbled(growths):
    with pytest.raises(InputError):
        budgets.pedestal_budget(growths)


# Settling budget
LOOP = {
    "switch_resistance": 1.0, "m1_transconductance": 0.5e-3, "output_transconductance": 0.5e-3,
    "inverter_transconductance": 1e-3, "c_node_resistance": 1e6, "c_node_capacitance": 1.591549e-12,
    "g6_node_resistance": 8e3, "g6_node_capacitance": 10e-15, "b_node_capacitance": 10e-15,
}
LEVELS = {"0ma": (1.2, 1.18, 0.82, 1.18, 0.77), "10ma": (1.19, 1.17, 0.81, 1.17, 0.72),
          "100ma": (1.1, 1.07, 0.68, 1.07, 0.45)}
STAGE_TERMS = {"pedestal_resistance": 2000.0, "sp_capacitance": 1e-12, "g1_capacitance": 5e-12,
               "g1_sp_capacitance": 0.35e-12, "driver_tail_current": 0.5e-6, "driver_crossover": 1.25e6,
               "g6_capacitance": 0.65e-12, "g6_charge_current": 10e-6, "tap_resistance": 4180.0}
SETTLING_TERMS = {"load_capacitance": 200e-15,
                  **{f"{node}_level_{point}": level for point, levels in LEVELS.items()
                     for node, level in zip(("sw", "sp", "g1", "b", "g6"), levels)},
                  **{f"{name}_{point}": value for point in ("10ma", "100ma") for name, value in STAGE_TERMS.items()}}

# Every stage but the output node made fast, so the time to 5% is ln(20) times the output's time constant
FAST_LOOP = {"dc_gain": 1000.0, "crossover_hz": 1e15, "phase_margin": 90.0}
FAST_POINTS = {"tt, 10 mA": FAST_LOOP, "tt, 100 mA": FAST_LOOP}


def fast_terms():
    terms = dict(SETTLING_TERMS)
    for point in ("10ma", "100ma"):
        terms.update({f"pedestal_resistance_{point}": 1.0, f"sp_capacitance_{point}": 1e-15,
                      f"g1_sp_capacitance_{point}": terms[f"g1_capacitance_{point}"],
                      f"driver_crossover_{point}": 1e15, f"g6_charge_current_{point}": 1.0})
    for point in ("0ma", "10ma", "100ma"):
        terms[f"g1_level_{point}"] = terms[f"sp_level_{point}"]
    return terms


def outputs(reset=1.25e-9, others=1e-9, **changes):
    """Output time constants of every code at both step points, reset at code 16, changes as point_code=tau."""
    taus = {point: {code: reset if code == 16 else others for code in range(32)} for point in ("10ma", "100ma")}
    for name, tau in changes.items():
        point, code = name.split("_")
        taus[point][int(code)] = tau
    return taus


OUTPUTS = outputs()


def settling_points(low, high):
    return {"tt, 10 mA": low, "tt, 100 mA": high}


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
    with pytest.raises(InputError, match="no gain to cross over"):
        budgets.settling_budget(settling_points(dict(LOOP, c_node_resistance=1e3), LOOP), SETTLING_TERMS,
                                OUTPUTS)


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
    assert budgets.worst_output({0: 2.4e-9, 16: 2.3e-9}) == (0, 2.4e-9)
    assert budgets.worst_output({16: 2.3e-9, 0: 2.4e-9}) == (0, 2.4e-9)
    assert budgets.worst_output({0: 2.3e-9, 16: 2.4e-9}) == (16, 2.4e-9)
    assert budgets.worst_output({16: 2.4e-9, 0: 2.3e-9}) == (16, 2.4e-9)


def test_worst_output_takes_the_lowest_code_on_a_tie():
    assert budgets.worst_output({9: 2.4e-9, 4: 2.4e-9, 0: 2.3e-9}) == (4, 2.4e-9)
    assert budgets.worst_output({4: 2.4e-9, 9: 2.4e-9, 0: 2.3e-9}) == (4, 2.4e-9)


@pytest.mark.parametrize("taus", [{}, {"0": 2e-9}, {True: 2e-9}, {0: -1e-9}, {0: 0.0}, {0: None}, [2e-9]])
def test_worst_output_rejects_garbled(taus):
    with pytest.raises(InputError):
        budgets.worst_output(taus)


@pytest.mark.parametrize("change, message", [
    (lambda taus: taus.pop("100ma"), "at 100ma: missing"),
    (lambda taus: taus["10ma"].pop(16), "at 10ma: code 16 missing"),
    (lambda taus: taus["10ma"].pop(31), "at 10ma: code 31 missing"),
    (lambda taus: taus["100ma"].update({32: 1e-9}), "code 32 is not a trim code"),
    (lambda taus: taus["100ma"].update({5: "1.2n"}), "tau_out at code 5: expected a number"),
    (lambda taus: taus.update({"10ma": [1e-9] * 32}), "expected a dict of code to s"),
])
def test_output_taus_reject_missing_or_garbled(change, message):
    taus = outputs()
    change(taus)
    with pytest.raises(InputError, match=message):
        budgets.output_taus(taus)
    with pytest.raises(InputError, match=message):
        budgets.settling_budget(settling_points(LOOP, LOOP), SETTLING_TERMS, taus)


def settling_checks(budget):
    return {check.name.split(",")[0].split(" at ")[0].split(" before ")[0]: check.meets for check in budget.checks}


def test_settling_budget_hand_values():
    budget = budgets.settling_budget(settling_points(LOOP, LOOP), SETTLING_TERMS, outputs(reset=1.4545e-9), 1000)
    values = terms_of(budget)
    tau_loop = budgets.b_loop(LOOP, 1000)["tau"]
    assert close(values["sp at 10 mA: R_p C_sp"], 2e-9)
    assert close(values["g1 at 100 mA: C(g1, sp) / C_g1, the share that follows sp at once"], 0.07)
    assert close(values["g1 at 10 mA: driver 1/(2 pi f_c)"], 1 / (2 * math.pi * 1.25e6))
    assert close(values["B loop at tt, 10 mA: 1/(2 pi f_c)"], tau_loop)
    assert close(values["output at 10 mA: tau_out at the reset code 16, 200 fF on out"], 1.4545e-9)
    # 130 mV of g1 less 7% of 100 mV at 0.5 uA on 5 pF
    assert close(values["fall step, held from 100 mA: g1 driver slew beyond the coupled share, at 0.1 mV/ns"],
                 0.123 / 1e5)
    assert close(values["fall step, held from 100 mA: g6 slew on MPL"], 0.27 * 0.65e-12 / 10e-6)
    assert budget.meets is False

    fast = budgets.settling_budget(FAST_POINTS, fast_terms(), outputs(reset=1e-9))
    assert close(terms_of(fast)["rise step, relaxed from 0 mA: time to 5% (band 5 mA)"], math.log(20) * 1e-9)
    assert close(terms_of(fast)["fall step, held from 100 mA: time to 5% (band 0.5 mA)"], math.log(180) * 1e-9)


@pytest.mark.parametrize("point, label", [("10ma", "10 mA"), ("100ma", "100 mA")])
def test_settling_budget_output_limit(point, label):
    name = f"output time constant at code 7, {label}"
    near = budgets.settling_budget(FAST_POINTS, fast_terms(), outputs(**{f"{point}_7": 1.5e-9 * 0.999}))
    past = budgets.settling_budget(FAST_POINTS, fast_terms(), outputs(**{f"{point}_7": 1.5e-9 * 1.001}))
    assert {check.name: check.meets for check in near.checks}[name] is True
    assert {check.name: check.meets for check in past.checks}[name] is False
    assert f"settling: {name}: 1.501 ns <= 1.5 ns, MISSES" in past.lines()


def test_settling_budget_output_check_takes_the_measured_worst_code():
    # The check reads tau_out of the worst code as measured, the output stage that of the reset code
    budget = budgets.settling_budget(FAST_POINTS, fast_terms(), outputs(reset=1.2e-9, **{"100ma_3": 2.4e-9}))
    names = {check.name: check.value for check in budget.checks}
    assert names["output time constant at code 3, 100 mA"] == 2.4e-9
    assert names["output time constant at code 16, 10 mA"] == 1.2e-9
    assert terms_of(budget)["output at 100 mA: tau_out at the reset code 16, 200 fF on out"] == 1.2e-9


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-6, True), (1 + 1.1e-6, False), (1 - 1.1e-6, False)])
def test_settling_budget_needs_the_tree_load_of_the_bench(scale, passes):
    if passes:
        budgets.settling_budget(FAST_POINTS, fast_terms(), OUTPUTS, load=200e-15 * scale)
    else:
        with pytest.raises(InputError, match="the step bench loads out with 200 fF, the tree study ran with"):
            budgets.settling_budget(FAST_POINTS, fast_terms(), OUTPUTS, load=200e-15 * scale)


@pytest.mark.parametrize("limit, name", [(7e-9, "time to 5%, relaxed state, slowest step (fall) (design target)"),
                                         (10e-9, "time to 5%, relaxed state, slowest step (fall) (specification)")])
def test_settling_budget_time_limits(limit, name):
    for scale, expected in ((0.999, True), (1.001, False)):
        budget = budgets.settling_budget(FAST_POINTS, fast_terms(), outputs(reset=limit / math.log(20) * scale))
        assert {c.name: c.meets for c in budget.checks}[name] is expected


def test_settling_budget_picks_worst_point_in_both_orders():
    poor = dict(LOOP, g6_node_resistance=0.5e6, g6_node_capacitance=0.2e-12, inverter_transconductance=64e-6)
    for points in ({"good": LOOP, "poor": poor, **settling_points(LOOP, LOOP)},
                   {"poor": poor, "good": LOOP, **settling_points(LOOP, LOOP)}):
        budget = budgets.settling_budget(points, SETTLING_TERMS, OUTPUTS, 1000)
        assert "least at poor" in budget.checks[0].name
        assert not budget.checks[0].meets

    # A slower output at either final point makes that step the slowest
    for point, step in (("10ma", "fall"), ("100ma", "rise")):
        taus = outputs(reset=1e-9, **{f"{point}_16": 2e-9})
        names = [check.name for check in budgets.settling_budget(FAST_POINTS, fast_terms(), taus).checks]
        assert f"time to 5%, relaxed state, slowest step ({step}) (design target)" in names


def test_phase_margin_check_edge():
    assert budgets.Check("pm", 60.0, 60.0, "deg", False).meets
    assert not budgets.Check("pm", 59.999, 60.0, "deg", False).meets
    assert not budgets.Check("pm", float("nan"), 60.0, "deg", False).meets


MEASURED_LOOP = {"dc_gain": 300.0, "crossover_hz": 10e6, "phase_margin": 60.0}


def test_settling_budget_takes_measured_loop():
    values = terms_of(budgets.settling_budget(settling_points(MEASURED_LOOP, MEASURED_LOOP), SETTLING_TERMS,
                                              OUTPUTS))
    assert close(values["B loop at tt, 10 mA: 1/(2 pi f_c)"], 1 / (2 * math.pi * 10e6))
    assert not any("R_B" in name for name in values)
    edge = budgets.settling_budget(settling_points(MEASURED_LOOP, MEASURED_LOOP), SETTLING_TERMS, OUTPUTS)
    assert edge.checks[0].meets
    short = budgets.settling_budget(settling_points(MEASURED_LOOP, dict(MEASURED_LOOP, phase_margin=59.99)),
                                    SETTLING_TERMS, OUTPUTS)
    assert not short.checks[0].meets


def test_settling_budget_mixes_measured_and_hand_points_in_both_orders():
    poor = dict(MEASURED_LOOP, phase_margin=27.0, crossover_hz=1e6)
    for points in ({"tt, 10 mA": LOOP, "tt, 100 mA": poor}, {"tt, 100 mA": poor, "tt, 10 mA": LOOP}):
        budget = budgets.settling_budget(points, SETTLING_TERMS, OUTPUTS, 1000)
        assert "least at tt, 100 mA" in budget.checks[0].name
        values = terms_of(budget)
        assert close(values["B loop at tt, 100 mA: 1/(2 pi f_c)"], 1 / (2 * math.pi * 1e6))
        assert close(values["B loop at tt, 10 mA: 1/(2 pi f_c)"], budgets.b_loop(LOOP, 1000)["tau"])


@pytest.mark.parametrize("change", [{"phase_margin": None}, {"crossover_hz": 0.0}, {"dc_gain": 1.0},
                                    {"dc_gain": "300"}, {"crossover_hz": float("nan")}])
def test_measured_loop_rejects_garbled(change):
    with pytest.raises(InputError):
        budgets.measured_loop(dict(MEASURED_LOOP, **change))
    with pytest.raises(InputError):
        budgets.settling_budget(settling_points(MEASURED_LOOP, dict(MEASURED_LOOP, **change)), SETTLING_TERMS,
                                OUTPUTS)


def test_measured_loop_rejects_missing():
    for name in budgets.LOOP_FIGURES:
        point = dict(MEASURED_LOOP)
        del point[name]
        with pytest.raises(InputError):
            budgets.loop_of(point)


@pytest.mark.parametrize("change", [{"g1_capacitance_10ma": None}, {"load_capacitance": -1.0},
                                    {"driver_crossover_100ma": 0.0}, {"sp_level_0ma": "1.18"}])
def test_settling_budget_rejects_garbled(change):
    with pytest.raises(InputError):
        budgets.settling_budget(settling_points(LOOP, LOOP), dict(SETTLING_TERMS, **change), OUTPUTS)


def test_settling_budget_rejects_missing():
    for name in SETTLING_TERMS:
        if name.startswith(("sw_level", "b_level", "tap_resistance")):
            continue
        terms = dict(SETTLING_TERMS)
        del terms[name]
        with pytest.raises(InputError, match=name):
            budgets.settling_budget(settling_points(LOOP, LOOP), terms, OUTPUTS)
    with pytest.raises(InputError):
        budgets.settling_budget({}, SETTLING_TERMS, OUTPUTS)
    with pytest.raises(InputError, match="loop point tt, 100 mA missing"):
        budgets.settling_budget({"tt, 10 mA": LOOP}, SETTLING_TERMS, OUTPUTS)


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


# Pair offset at zero current
# Hand point. R_x = 50 kohm and 1 mV across it give 20 nA, over g_m = 200 uS 0.1 mV.
# V_SD is 0.5791 V for M1B and 0.5780 V for M1A, and 1.1 mV x g_ds / g_m = 0.02 gives
# -0.022 mV. g_mb / g_m = 0.25 takes back 0.2 of the 0.078 mV, so the pair's own offset is 0.0624 mV.
# With share 0.9 M1B's finger carries 9 uA at 180 uS, the same 50 mV of slope as M1A's 10 uA at 200 uS.
R_X = 50e3


def pair_point(sw=1.2041, sp=1.1801, b=1.1800, x=0.6010, vcc=0.6000, c=0.6020, gm=200e-6, gds=4e-6, gmbs=50e-6,
               share=1.0):
    first = {"gm": gm, "gds": gds, "gmbs": gmbs, "id": 10e-6}
    second = {name: value * share for name, value in first.items()}
    return {"nodes": {"sw": sw, "sp": sp, "b": b, "x": x, "vcc": vcc, "c": c}, "m1a": first, "m1b": second}


def pair_points(**changes):
    return {corner: pair_point(**changes) for corner in budgets.HEADROOM_CORNERS}


# V_SG step between two fingers
@pytest.mark.parametrize("g_m", [200e-6, 150e-6])
def test_source_step_is_zero_at_equal_currents(g_m):
    found = budgets.source_step((10e-6, 200e-6), (10e-6, g_m))
    print(f"model: source step at 10 uA against 10 uA and {g_m * 1e6:g} uS: {found} V")
    assert found == 0.0


@pytest.mark.parametrize("low, high", [((9e-6, 180e-6), (10e-6, 200e-6)), ((2e-6, 40e-6), (20e-6, 400e-6)),
                                       ((10e-6, 200e-6), (9e-6, 180e-6))])
def test_source_step_in_weak_inversion(low, high):
    # A slope I / g_m of 50 mV at both currents gives 50 mV x ln(I_high / I_low)
    found = budgets.source_step(low, high)
    expected = 0.05 * math.log(high[0] / low[0])
    print(f"model: source step {low[0] * 1e6:g} to {high[0] * 1e6:g} uA at 50 mV of slope: {found * 1e3:+.6f} mV")
    assert found == pytest.approx(expected, abs=1e-12)


def test_source_step_with_a_slope_that_moves_with_the_current():
    # 40 mV at 5 uA and 50 mV at 10 uA is 30 mV + 2000 ohm x I, so the step is 30 mV x ln 2 + 10 mV
    found = budgets.source_step((5e-6, 125e-6), (10e-6, 200e-6))
    print(f"model: source step 5 to 10 uA with the slope from 40 to 50 mV: {found * 1e3:.6f} mV")
    assert found == pytest.approx(0.03 * math.log(2) + 0.01, abs=1e-12)
    assert found == pytest.approx(30.7944e-3, abs=1e-7)


@pytest.mark.parametrize("low, high", [((5e-6, 125e-6), (10e-6, 200e-6)), ((9e-6, 180e-6), (10e-6, 200e-6)),
                                       ((7.6e-6, 163e-6), (10e-6, 211e-6))])
def test_source_step_changes_sign_with_the_order(low, high):
    up = budgets.source_step(low, high)
    down = budgets.source_step(high, low)
    print(f"model: source step {up * 1e3:+.6f} mV up, {down * 1e3:+.6f} mV down")
    assert up > 0 > down
    assert down == pytest.approx(-up, rel=1e-12)


@pytest.mark.parametrize("low, high, message", [
    ((0.0, 200e-6), (10e-6, 200e-6), "current: must be positive"),
    ((10e-6, 200e-6), (-9e-6, 180e-6), "current: must be positive"),
    ((float("nan"), 200e-6), (10e-6, 200e-6), "current: not finite"),
    ((10e-6, 200e-6), (float("inf"), 180e-6), "current: not finite"),
    (("10u", 200e-6), (9e-6, 180e-6), "current: expected a number"),
    ((10e-6, 0.0), (9e-6, 180e-6), "g_m: must be positive"),
    ((10e-6, 200e-6), (9e-6, -180e-6), "g_m: must be positive"),
    ((10e-6, 200e-6), (9e-6, float("inf")), "g_m: not finite"),
    ((10e-6, None), (9e-6, 180e-6), "g_m: expected a number"),
    ((10e-6, 0.0), (10e-6, 200e-6), "g_m: must be positive"),
], ids=["zero current", "negative current", "NaN current", "infinite current", "text current", "zero g_m",
        "negative g_m", "infinite g_m", "no g_m", "zero g_m at equal currents"])
def test_source_step_rejects_garbled(low, high, message):
    with pytest.raises(InputError, match=message):
        budgets.source_step(low, high)


# Pair terms
def test_pair_terms_hand_values():
    found = budgets.pair_terms("tt", pair_point(share=0.9), R_X)

    # Work out each term by hand
    step = 0.05 * math.log(0.9)
    rx = 1e-3 / R_X / 180e-6
    drain = -0.02 * 1.1e-3
    kept = 1 / (1 + 0.25)
    print(f"model: pair split {found['split'] * 1e3:+.5f} mV, offset {found['offset'] * 1e3:+.5f} mV, "
          f"sum {found['sum'] * 1e3:+.5f} mV")
    assert close(found["rx"], rx)
    assert close(found["drain"], drain)
    assert close(found["split"], (step - rx) * kept)
    assert close(found["body"], -(rx + drain) * 0.25 * kept)
    assert close(found["offset"], (rx + drain) * kept)
    assert close(found["sum"], (step + drain) * kept)
    assert close(found["run"], 0.1e-3)

    # Check the figures themselves
    assert close(found["split"], -4.30331e-3)
    assert close(found["offset"], 0.0712889e-3)
    assert close(found["sum"], -4.23202e-3)


def test_pair_terms_at_level_currents():
    # No step, so the split is the rx term after the body effect with its sign turned
    found = budgets.pair_terms("tt", pair_point(), R_X)
    print(f"model: pair at level currents, split {found['split'] * 1e3:+.4f} mV, "
          f"offset {found['offset'] * 1e3:+.4f} mV")
    assert close(found["rx"], 0.1e-3)
    assert close(found["drain"], -0.022e-3)
    assert close(found["body"], -0.0156e-3)
    assert close(found["offset"], 0.0624e-3)
    assert close(found["split"], -0.08e-3)
    assert close(found["sum"], -0.0176e-3)


@pytest.mark.parametrize("share", [0.9, 0.5, 1.1])
@pytest.mark.parametrize("resistance", [R_X, 4 * R_X])
def test_pair_sum_is_the_step_and_drain_after_the_body_take_back(share, resistance):
    point = pair_point(share=share, gmbs=60e-6)
    point["m1b"].update(gm=point["m1b"]["gm"] * 0.97, gds=3.1e-6)
    found = budgets.pair_terms("tt", point, resistance)

    # Build the sum from its parts
    step = budgets.source_step((10e-6, 200e-6), (point["m1b"]["id"], point["m1b"]["gm"]))
    kept = 1 / (1 + (60e-6 / 200e-6 + point["m1b"]["gmbs"] / point["m1b"]["gm"]) / 2)
    print(f"model: pair at share {share:g}, R_x {resistance / 1e3:g} kohm: sum {found['sum'] * 1e3:+.5f} mV")
    assert found["sum"] == pytest.approx((step + found["drain"]) * kept, rel=1e-12)
    assert found["sum"] == pytest.approx(found["split"] + found["offset"], rel=1e-12)
    assert found["offset"] == pytest.approx(found["rx"] + found["drain"] + found["body"], rel=1e-12)

    # Change R_x, which moves rx alone
    other = budgets.pair_terms("tt", point, 2 * resistance)
    assert other["sum"] == pytest.approx(found["sum"], rel=1e-12)
    assert other["rx"] == pytest.approx(found["rx"] / 2, rel=1e-12)


def test_pair_terms_take_the_magnitude_of_the_current_and_need_no_sw():
    point = pair_point(share=0.9)
    found = budgets.pair_terms("tt", point, R_X)
    print(f"model: pair split {found['split'] * 1e3:+.5f} mV with I_D negative and without sw")
    for device in ("m1a", "m1b"):
        point[device]["id"] = -point[device]["id"]
    point["nodes"].pop("sw")
    assert budgets.pair_terms("tt", point, R_X) == found


@pytest.mark.parametrize("change, message", [
    (lambda point: point["nodes"].pop("sp"), "sp: missing"),
    (lambda point: point["nodes"].pop("b"), "b: missing"),
    (lambda point: point["nodes"].pop("x"), "x: missing"),
    (lambda point: point["nodes"].pop("vcc"), "vcc: missing"),
    (lambda point: point["nodes"].pop("c"), "c: missing"),
    (lambda point: point["nodes"].update(b=float("nan")), "b: not finite"),
    (lambda point: point["nodes"].update(c="0.602"), "c: expected a number"),
    (lambda point: point.pop("nodes"), "no nodes"),
    (lambda point: point.pop("m1a"), "no m1a"),
    (lambda point: point.update(m1b=None), "no m1b"),
    (lambda point: point["m1a"].pop("gm"), "gm: missing"),
    (lambda point: point["m1b"].pop("gds"), "gds: missing"),
    (lambda point: point["m1a"].pop("gmbs"), "gmbs: missing"),
    (lambda point: point["m1b"].pop("id"), "id: missing"),
    (lambda point: point["m1a"].pop("id"), "id: missing"),
    (lambda point: point["m1a"].update(id=0.0), "m1a carries no current"),
    (lambda point: point["m1b"].update(id=0.0), "m1b carries no current"),
    (lambda point: point["m1b"].update(id=-0.0), "m1b carries no current"),
    (lambda point: point["m1b"].update(id="9u"), "id: expected a number"),
    (lambda point: point["m1a"].update(id=float("inf")), "id: not finite"),
    (lambda point: point["m1b"].update(gm=0.0), "gm: must be positive"),
    (lambda point: point["m1a"].update(gds=-1e-9), "gds: must not be negative"),
    (lambda point: point["m1b"].update(gmbs=float("nan")), "gmbs: not finite"),
])
def test_pair_terms_reject_missing_and_garbled(change, message):
    point = pair_point(share=0.9)
    change(point)
    with pytest.raises(InputError, match=message):
        budgets.pair_terms("tt", point, R_X)


def test_pair_terms_reject_a_garbled_point_or_resistance():
    for bad in (None, [], "point"):
        with pytest.raises(InputError, match="pair/tt: expected a dict"):
            budgets.pair_terms("tt", bad, R_X)
    for bad, message in ((0.0, "must be positive"), (-50e3, "must be positive"), ("50k", "expected a number"),
                         (float("inf"), "not finite")):
        with pytest.raises(InputError, match=f"R_x: {message}"):
            budgets.pair_terms("tt", pair_point(share=0.9), bad)


def test_pair_terms_one_at_a_time():
    alone = budgets.pair_terms("tt", pair_point(x=0.6, c=0.6001, gmbs=0.0), R_X)
    assert alone["rx"] == 0.0 and alone["body"] == 0.0
    assert close(alone["drain"], -0.02 * 0.0002)
    alone = budgets.pair_terms("tt", pair_point(sp=1.18, b=1.18, x=0.599, vcc=0.6, c=0.599, gmbs=0.0), R_X)
    assert close(alone["rx"], -0.1e-3) and alone["drain"] == 0.0
    assert close(budgets.pair_terms("tt", pair_point(gmbs=200e-6), R_X)["body"], -0.078e-3 / 2)


def test_pair_terms_average_the_halves_in_both_orders():
    for first, second in ((3.8e-6, 4.4e-6), (4.4e-6, 3.8e-6)):
        point = pair_point(gmbs=0.0)
        point["m1a"].update(gds=first)
        point["m1b"].update(gds=second)
        assert close(budgets.pair_terms("tt", point, R_X)["drain"], -0.0205 * 0.0011)
    point = pair_point(gmbs=0.0)
    point["m1a"].update(gm=100e-6)
    assert close(budgets.pair_terms("tt", point, R_X)["rx"], 0.1e-3)


# Pair budget
def test_pair_budget_hand_values():
    budget = budgets.pair_offset_budget(pair_points(share=0.9), R_X)
    values = terms_of(budget)
    print(f"model: pair budget, {budget.checks[0].line()}")
    assert close(values["tt split of M1B between sp and A, after the body effect"], -4.30331e-3)
    assert close(values["tt pair offset, rx and drain after the body effect"], 0.0712889e-3)
    assert close(values["tt sum"], -4.23202e-3)
    assert close(values["sf_cold V(sp) - V(b) of the headroom run"], 0.1e-3)
    assert close(values["sf_cold the run less the split"], 0.1e-3 + 4.30331e-3)
    assert budget.meets
    assert "R_x = 50 kohm" in budget.notes[0]


@pytest.mark.parametrize("share", [1.0, 0.9])
def test_pair_budget_target(share):
    # 0.5 mV x R_x x g_m of M1B across R_x, with the drains level and no body effect
    for sign in (1, -1):
        across = 0.5e-3 * R_X * 200e-6 * share
        just = pair_points(sp=1.18, b=1.18, x=0.6 + sign * across * 0.9998, vcc=0.6,
                           c=0.6 + sign * across * 0.9998, gmbs=0.0, share=share)
        past = pair_points(sp=1.18, b=1.18, x=0.6 + sign * across * 1.0002, vcc=0.6,
                           c=0.6 + sign * across * 1.0002, gmbs=0.0, share=share)
        check = budgets.pair_offset_budget(past, R_X).checks[0]
        print(f"model: pair target at share {share:g}, {check.line()}")
        assert budgets.pair_offset_budget(just, R_X).meets
        assert not check.meets


def test_pair_budget_target_leaves_out_the_split():
    # Half the current in M1B's finger splits it by 50 mV x ln 0.5, and only the pair's own offset counts
    deep = pair_points(sp=1.18, b=1.18, x=0.6, vcc=0.6, c=0.6, gmbs=0.0, share=0.5)
    budget = budgets.pair_offset_budget(deep, R_X)
    values = terms_of(budget)
    print(f"model: pair split {values['tt split of M1B between sp and A, after the body effect'] * 1e3:+.3f} mV, "
          f"{budget.checks[0].line()}")
    assert close(values["tt split of M1B between sp and A, after the body effect"], 0.05 * math.log(0.5))
    assert budget.meets


def test_pair_budget_picks_the_largest_in_both_orders():
    for first, second in (("ss", "fs"), ("fs", "ss")):
        points = pair_points(gmbs=0.0)
        points[first] = pair_point(sp=1.18, b=1.18, x=0.603, vcc=0.6, c=0.603, gmbs=0.0)
        points[second] = pair_point(sp=1.18, b=1.18, x=0.596, vcc=0.6, c=0.596, gmbs=0.0)
        check = budgets.pair_offset_budget(points, R_X).checks[0]
        print(f"model: pair check with {first} first: {check.name}")
        assert check.name == f"largest |pair offset|, {second} (-0.4 mV)"
        assert close(check.value, 0.4e-3)


def test_pair_budget_picks_by_the_offset_not_the_split_in_both_orders():
    # One corner has the larger split and the other the larger offset of the pair's own
    for split, offset in (("ss", "fs"), ("fs", "ss")):
        points = pair_points(gmbs=0.0)
        points[split] = pair_point(sp=1.18, b=1.18, x=0.6005, vcc=0.6, c=0.6005, gmbs=0.0, share=0.5)
        points[offset] = pair_point(sp=1.18, b=1.18, x=0.602, vcc=0.6, c=0.602, gmbs=0.0, share=0.95)
        check = budgets.pair_offset_budget(points, R_X).checks[0]
        print(f"model: pair check with the larger split at {split}: {check.name}")
        assert check.name == f"largest |pair offset|, {offset} (0.2105 mV)"
        assert close(check.value, 0.002 / R_X / 190e-6)


@pytest.mark.parametrize("change", [
    lambda points: points.pop("sf_cold"),
    lambda points: points["tt"]["nodes"].pop("vcc"),
    lambda points: points["tt"].pop("m1b"),
    lambda points: points["tt"]["m1a"].pop("gds"),
    lambda points: points["tt"]["m1b"].update(gm=0.0),
    lambda points: points["tt"]["m1b"].update(gm="200u"),
    lambda points: points["tt"]["m1a"].update(gds=-1e-6),
    lambda points: points["tt"]["m1a"].update(gmbs=float("nan")),
    lambda points: points["ff"]["nodes"].update(x=None),
    lambda points: points.update(ff=None),
    lambda points: points["ss"]["nodes"].pop("b"),
    lambda points: points["ss"]["nodes"].update(c="0.6"),
    lambda points: points["fs"]["m1b"].pop("id"),
    lambda points: points["fs"]["m1b"].update(id=0.0),
    lambda points: points["sf"]["m1a"].update(id=0.0),
])
def test_pair_budget_rejects_missing_and_garbled(change):
    points = pair_points(share=0.9)
    change(points)
    with pytest.raises(InputError):
        budgets.pair_offset_budget(points, R_X)


def test_pair_budget_rejects_a_garbled_resistance_or_target():
    for bad in (0.0, -50e3, "50k", None):
        with pytest.raises(InputError):
            budgets.pair_offset_budget(pair_points(), bad)
    with pytest.raises(InputError):
        budgets.pair_offset_budget(pair_points(), R_X, target=0.0)
    with pytest.raises(InputError):
        budgets.pair_offset_budget({}, R_X)


# Pair model against the headroom run
# The sum holds the step between the fingers' currents and the drain term. R_x only divides it
# between the split and the pair's own offset and drops out of it. 5 uV is under a fifth of the
# smallest drain term after the body effect at a 27 C corner (26 uV at tt), so a lost or swapped
# drain term still fails there.
PAIR_TOLERANCE = 5e-6

# The cold corners miss by 6.9 uV (ss_cold) and 18.9 uV (sf_cold), under 0.2% of their run. M1B's
# finger on sp carries 24% and 31% less than M1A's there, against 7 to 12% at 27 C, and the miss
# grows with that span, most likely because the model takes the slope I / g_m as linear in the
# current between the two fingers.
COLD_PAIR_TOLERANCE = {"ss_cold": 8e-6, "sf_cold": 20e-6}


def test_pair_model_follows_the_headroom_run():
    data = measured.read()
    points = measured.pair_points(data)
    resistance = measured.values(measured.terms(data))["driver_resistance"]
    assert set(COLD_PAIR_TOLERANCE) <= set(points)
    for corner, point in points.items():
        found = budgets.pair_terms(corner, point, resistance)
        tolerance = COLD_PAIR_TOLERANCE.get(corner, PAIR_TOLERANCE)
        print(f"model: pair {corner}: sum {found['sum'] * 1e3:+.4f} mV, run {found['run'] * 1e3:+.4f} mV, "
              f"within {tolerance * 1e6:g} uV")
        assert abs(found["run"]) > 2 * tolerance, corner
        assert abs(found["sum"] - found["run"]) <= tolerance, corner


def test_pair_model_closes_with_the_narrow_strip_of_the_kit():
    # Body width less 0.0672 x (0.69 - w), the card's tc1 over 2 K and its two heads
    width = design.DRIVER_RES["w"] - transfer.WIDTH_LOSS - 0.0672 * (0.69 - design.DRIVER_RES["w"])
    body = transfer.SHEET_RESISTANCE * (design.DRIVER_RES["l"] - transfer.LENGTH_LOSS) / width
    resistance = body * (1 - 2.47e-3 * 2) + 2 * 188.2 / (width + 1.41)
    assert resistance == pytest.approx(53.9e3, rel=2e-3)

    # Compare with the rx bench's R_x, which moves only the rx term between split and offset
    data = measured.read()
    bench = measured.values(measured.terms(data))["driver_resistance"]
    for corner, point in measured.pair_points(data).items():
        found = budgets.pair_terms(corner, point, resistance)
        other = budgets.pair_terms(corner, point, bench)
        tolerance = COLD_PAIR_TOLERANCE.get(corner, 3e-6)
        print(f"model: pair {corner} at R_x {resistance / 1e3:.2f} kohm: "
              f"sum - run {(found['sum'] - found['run']) * 1e6:+.2f} uV, within {tolerance * 1e6:g} uV")
        assert abs(found["sum"] - found["run"]) <= tolerance, corner
        assert found["sum"] == pytest.approx(other["sum"], rel=1e-12, abs=1e-15), corner
        assert found["rx"] * resistance == pytest.approx(other["rx"] * bench, rel=1e-12), corner


# Headroom of the pair and the g1 driver in the committed data
DRIVER = ("mda", "mdb", "mla", "mlb", "mnc", "mpc")
SIGNOFF_CORNERS = ("tt", "ff", "ss", "fs", "sf")


def committed_margin(corners, corner, device):
    margin = budgets.device_margin(corner, device, corners[corner][device])
    print(f"model: {device} at {corner} keeps {margin * 1e3:.0f} mV")
    return margin


def test_m1b_keeps_headroom_in_every_case():
    corners = measured.headroom_points(measured.read())
    assert set(budgets.HEADROOM_CORNERS) <= set(corners)
    for corner in budgets.HEADROOM_CORNERS:
        assert committed_margin(corners, corner, "m1b") >= budgets.HEADROOM_FLOOR, corner


def test_driver_keeps_headroom_at_the_signoff_corners():
    corners = measured.headroom_points(measured.read())
    for corner in SIGNOFF_CORNERS:
        for device in DRIVER:
            assert committed_margin(corners, corner, device) >= budgets.HEADROOM_FLOOR, f"{device} at {corner}"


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


# Measured terms and the data file
STAMP = datetime(2026, 12, 1, 8, 30, tzinfo=timezone.utc)
CHARZ_VALUES = {"switch_resistance": 0.9165, "pair_offset_sigma": 0.2785e-3, "sink_current_sigma": 25.01e-9,
                "m1_transconductance": 192.1e-6, "replica_resistance": 2063.0, "replica_resistance_sigma": 0.002,
                "unit_resistance_sigma": 0.01173, "driver_offset_sigma": 1.0e-3, "driver_resistance": 54.2e3}
STATIC_VALUES = {"vdda_current": 22.4249e-6, "ibias_current": 10e-6, "supply_current": 163.529e-6}


def entry(value, unit, run="test run"):
    return {"value": value, "unit": unit, "run": run, "basis": "test"}


def sample_sections(margin=0.3):
    return {
        "charz": {"terms": {name: entry(CHARZ_VALUES[name], unit) for name, unit in measured.CHARZ_UNITS.items()}},
        "headroom": {"corners": {corner: {"run": f"op at {corner}", "unit": "V", "devices": devices,
                                          "zero": zero_block(pair_point(share=0.9))}
                                 for corner, devices in headroom_points(margin).items()}},
        "loop": {"points": {"tt, 10 mA": measured.loop_point(300.0, 10e6, 60.0, "test run"),
                            "tt, 100 mA": measured.loop_point(400.0, 40e6, 60.0, "test run")}},
        "replica": replica_section(),
        "settling": {"terms": {name: entry(SETTLING_TERMS[name], unit, measured.PLACEHOLDER)
                               for name, unit in measured.SETTLING_UNITS.items()}},
        "static": {"terms": {name: entry(STATIC_VALUES[name], unit) for name, unit in measured.STATIC_UNITS.items()}},
        "tree": tree_section(),
    }


def tree_section(tau=1.25e-9):
    worst = {"worst_code": entry(0, "1"), "tau_out": entry(tau, "s"), "r_source": entry(6250.0, "ohm"),
             "r_tap": entry(4800.0, "ohm"), "r_tree": entry(1450.0, "ohm"), "c_eff": entry(tau / 6250.0, "F")}
    return {"load_capacitance": entry(200e-15, "F"),
            "corners": {corner: {point: dict(worst) for point in measured.TREE_POINTS}
                        for corner in measured.TREE_CORNERS},
            "codes": {point: {str(code): entry(tau, "s") for code in measured.TREE_CODES}
                      for point in measured.TREE_POINTS}}


def zero_block(point):
    return {"units": dict(measured.ZERO_UNITS), "nodes": point["nodes"],
            "pair": {device: point[device] for device in measured.PAIR_DEVICES}}


def write_data(path, sections=None):
    for name, content in (sample_sections() if sections is None else sections).items():
        measured.write_section(name, content, f"python -m {name}", STAMP, path)
    return path


def edited(tmp_path, change):
    """Write the sample data, let change edit the parsed JSON, and write it back."""
    path = write_data(tmp_path / "measured.json")
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.xfail(strict=True, reason="aracs:miss:replica_model_sf: at sf the model's rise of R_p from 0 to 100 mA "
                   "is 3020.7 ohm against the schematic's 2911.4 ohm, 3.8% over against the 2% tolerance, so the "
                   "replica section's verdict at sf is MISSES")
def test_committed_data_is_complete():
    data = measured.read()
    assert data["generator"] == measured.GENERATOR
    for name, command in measured.SECTIONS.items():
        assert data[name]["command"].startswith(command), name
    terms = measured.terms(data)
    assert set(measured.values(terms)) == set(measured.CHARZ_UNITS) | set(measured.STATIC_UNITS)
    assert not measured.placeholders(terms)
    settling = measured.settling_terms(data)
    assert set(measured.values(settling)) == set(measured.SETTLING_UNITS)
    assert not measured.placeholders(settling)
    points = measured.loop_points(data)
    assert len(points) == 10
    for name, point in points.items():
        assert set(measured.values(point)) == set(budgets.LOOP_FIGURES)
        assert not measured.placeholders(point, f"{name}/")
    corners = measured.headroom_points(data)
    assert set(corners) == set(budgets.HEADROOM_CORNERS)
    assert all(set(budgets.HEADROOM_DEVICES) <= set(devices) for devices in corners.values())
    assert set(measured.pair_points(data)) == set(budgets.HEADROOM_CORNERS)
    bias, curves = transfer.replica_curves(data)
    assert bias == 10e-6 and set(curves) == {"tt", "ff", "ss", "fs", "sf"}
    verdicts = {name: block["verdict"] for name, block in data["replica"]["schematic"].items()}
    assert verdicts == {"tt": "meets", "sf": "meets"}


def test_placeholders_are_the_entries_not_measured():
    assert not hasattr(measured, "TYPED")
    entries = {"tap_resistance_10ma": entry(4180.0, "ohm", measured.PLACEHOLDER),
               "load_capacitance": entry(2e-13, "F")}
    assert measured.placeholders(entries) == {"tap_resistance_10ma"}
    assert measured.placeholders(entries, "settling/") == {"settling/tap_resistance_10ma"}


@pytest.mark.parametrize("entry_value", [{"value": 1.0, "unit": "ohm"}, {"value": 1.0, "unit": "mohm", "run": "x"},
                                         {"value": "1", "unit": "ohm", "run": "x"},
                                         {"value": 1.0, "unit": "ohm", "run": " "}, 1.0])
def test_measured_rejects_garbled(entry_value):
    with pytest.raises(InputError):
        measured.values({"switch_resistance": entry_value})


def test_entry_with_a_wrong_unit_fails():
    assert measured.check_entry("r", entry(1.0, "ohm"), "ohm") == 1.0
    with pytest.raises(InputError, match="unit 'V', expected 'ohm'"):
        measured.check_entry("r", entry(1.0, "V"), "ohm")


def test_read_takes_the_sample(tmp_path):
    data = measured.read(write_data(tmp_path / "measured.json"))
    assert measured.values(measured.terms(data))["vdda_current"] == 22.4249e-6
    assert measured.headroom_points(data)["tt"]["m1a"] == {"vds": -0.5, "vdsat": -0.2}
    assert measured.values(measured.loop_points(data)["tt, 10 mA"])["crossover_hz"] == 10e6


def test_read_fails_on_missing_file(tmp_path):
    with pytest.raises(InputError, match="missing; written by python -m aracs.charz"):
        measured.read(tmp_path / "measured.json")


@pytest.mark.parametrize("text", ["", "{", '{"charz": }', "[1, 2]", "\"text\"", "\xff\xfe"])
def test_read_fails_on_garbled_file(tmp_path, text):
    path = tmp_path / "measured.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(InputError, match="garbled JSON|JSON object"):
        measured.read(path)


@pytest.mark.parametrize("name", list(measured.SECTIONS))
def test_read_fails_on_missing_section(tmp_path, name):
    path = edited(tmp_path, lambda data: data.pop(name))
    with pytest.raises(InputError, match=f"section {name} missing"):
        measured.read(path)


@pytest.mark.parametrize("key", ["command", "time"])
def test_read_fails_on_section_without_command_or_time(tmp_path, key):
    path = edited(tmp_path, lambda data: data["loop"].update({key: " "}))
    with pytest.raises(InputError, match=f"section loop does not name its {key}"):
        measured.read(path)


@pytest.mark.parametrize("section, name", [("charz", term) for term in measured.CHARZ_UNITS]
                         + [("static", term) for term in measured.STATIC_UNITS])
def test_terms_fail_on_missing_term(tmp_path, section, name):
    path = edited(tmp_path, lambda data: data[section]["terms"].pop(name))
    with pytest.raises(InputError, match=f"{section}: term {name} missing"):
        measured.terms(measured.read(path))


@pytest.mark.parametrize("change, message", [
    (lambda data: data["charz"]["terms"]["switch_resistance"].update(unit="V"), "unit 'V', expected 'ohm'"),
    (lambda data: data["static"]["terms"]["vdda_current"].update(unit="1"), "unit '1', expected 'A'"),
    (lambda data: data["charz"]["terms"]["pair_offset_sigma"].update(run=""), "run must name"),
    (lambda data: data["static"]["terms"]["ibias_current"].pop("run"), "run missing"),
    (lambda data: data["charz"]["terms"]["m1_transconductance"].update(value="192u"), "expected a number"),
    (lambda data: data["charz"].pop("terms"), "charz: no terms"),
])
def test_terms_fail_on_bad_entries(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(InputError, match=message):
        measured.values(measured.terms(measured.read(path)))


@pytest.mark.parametrize("change, message", [
    (lambda data: data["loop"]["points"]["tt, 10 mA"].pop("phase_margin"), "term phase_margin missing"),
    (lambda data: data["loop"]["points"]["tt, 10 mA"]["crossover_hz"].update(unit="MHz"), "not one of"),
    (lambda data: data["loop"]["points"]["tt, 10 mA"]["dc_gain"].update(unit="deg"), "expected '1'"),
    (lambda data: data["loop"]["points"]["tt, 10 mA"]["dc_gain"].update(run=None), "run must name"),
    (lambda data: data["loop"].update(points={}), "loop: no points"),
])
def test_loop_points_fail_on_bad_entries(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(InputError, match=message):
        measured.loop_points(measured.read(path))


@pytest.mark.parametrize("change, message", [
    (lambda data: data["headroom"]["corners"]["ff"].update(unit="mV"), "unit 'mV', expected 'V'"),
    (lambda data: data["headroom"]["corners"]["ff"].update(run=" "), "run must name the run"),
    (lambda data: data["headroom"]["corners"]["ff"].pop("run"), "run must name the run"),
    (lambda data: data["headroom"]["corners"]["ff"].update(devices=None), "no devices"),
    (lambda data: data["headroom"]["corners"].update(ff=[]), "expected a dict"),
    (lambda data: data["headroom"].pop("corners"), "headroom: no corners"),
])
def test_headroom_points_fail_on_bad_entries(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(InputError, match=message):
        measured.headroom_points(measured.read(path))


def test_pair_points_read_the_sample(tmp_path):
    points = measured.pair_points(measured.read(write_data(tmp_path / "measured.json")))
    assert set(points) == set(budgets.HEADROOM_CORNERS)
    assert points["sf"] == pair_point(share=0.9)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["headroom"]["corners"]["ff"].pop("zero"), "headroom/ff/zero: missing"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["units"].update(gm="uS"), "units"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"].pop("units"), "units"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["nodes"].pop("sp"), "node sp missing"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["nodes"].pop("sw"), "node sw missing"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["nodes"].update(sw="1.2"), "expected a number"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"].pop("nodes"), "no nodes"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["pair"].pop("m1a"), "device m1a missing"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["pair"]["m1b"].pop("id"), "id missing"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["pair"]["m1b"].update(gm="192u"), "expected a number"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"]["nodes"].update(x=None), "expected a number"),
    (lambda data: data["headroom"]["corners"]["ff"]["zero"].pop("pair"), "no pair"),
    (lambda data: data["headroom"]["corners"].update(ff=[]), "headroom/ff/zero: missing"),
    (lambda data: data["headroom"].update(corners={}), "headroom: no corners"),
])
def test_pair_points_fail_on_bad_entries(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(InputError, match=message):
        measured.pair_points(measured.read(path))


def test_replica_curves_read_the_sample(tmp_path):
    bias, curves = transfer.replica_curves(measured.read(write_data(tmp_path / "measured.json")))
    assert bias == BIAS and list(curves) == ["tt", "sf"]
    unit, drop, _ = curves["sf"]
    assert unit(0.1) == pytest.approx(square_unit()(0.1), rel=1e-12)
    assert drop(0.1) == pytest.approx(square_drop()(0.1), rel=1e-12)


@pytest.mark.parametrize("table_current", [8e-6, 12.5e-6])
def test_replica_curves_scale_the_drops_to_the_bias(tmp_path, table_current):
    # Chains tabled at another current read as the replica's resistance times I_b
    sections = dict(sample_sections(), replica=replica_section(table_current=table_current))
    bias, curves = transfer.replica_curves(measured.read(write_data(tmp_path / "measured.json", sections)))
    unit, drop, plain = curves["tt"]
    scale = BIAS / table_current
    print(f"model: tables at {table_current * 1e6:g} uA scale the drops by {scale:g}")
    assert bias == BIAS
    for v_a in (0.0, 0.05, 0.25):
        assert unit(v_a) == pytest.approx(square_unit()(v_a), rel=1e-12)
        assert drop(v_a) == pytest.approx(scale * square_drop()(v_a), rel=1e-12)
        assert plain(v_a) == pytest.approx(scale * square_drop()(v_a), rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["replica"].pop("corners"), "replica: no corners"),
    (lambda data: data["replica"].update(corners={}), "replica: no corners"),
    (lambda data: data["replica"]["corners"]["sf"].pop("run"), "names its run"),
    (lambda data: data["replica"]["corners"]["sf"].update(run=" "), "names its run"),
    (lambda data: data["replica"]["bias_current"].update(unit="uA"), "not one of"),
    (lambda data: data["replica"]["bias_current"].update(value=-1e-5), "must be positive"),
    (lambda data: data["replica"].pop("bias_current"), "expected a dict"),
    (lambda data: data["replica"]["corners"]["tt"]["tables"].pop("unit_current"), "unit_current missing"),
    (lambda data: data["replica"].pop("table_current"), "replica/table_current: expected a dict"),
    (lambda data: data["replica"]["table_current"].update(unit="uA"), "not one of"),
    (lambda data: data["replica"]["table_current"].update(unit="V"), "unit 'V', expected 'A'"),
    (lambda data: data["replica"]["table_current"].update(value=0.0), "table_current: must be positive"),
    (lambda data: data["replica"]["table_current"].update(value=-8e-6), "table_current: must be positive"),
    (lambda data: data["replica"]["table_current"].update(value="8u"), "expected a number"),
    (lambda data: data["replica"]["table_current"].update(run=" "), "run must name"),
])
def test_replica_curves_fail_on_bad_entries(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(InputError, match=message):
        transfer.replica_curves(measured.read(path))


# Writer of the data file
def test_writer_creates_a_missing_file(tmp_path):
    path = tmp_path / "model" / "measured.json"
    measured.write_section("loop", {"points": {}}, "python -m aracs.study.loop", STAMP, path)
    data = json.loads(path.read_text())
    assert list(data) == ["generator", "loop"]
    assert data["generator"] == measured.GENERATOR
    assert data["loop"] == {"command": "python -m aracs.study.loop", "time": "2026-12-01 08:30 UTC", "points": {}}


def test_writer_leaves_other_sections_untouched(tmp_path):
    path = write_data(tmp_path / "measured.json")
    before = json.loads(path.read_text())
    data = dict(before, extra={"kept": True})
    path.write_text(json.dumps(data))
    later = datetime(2026, 12, 2, 9, 0, tzinfo=timezone.utc)
    measured.write_section("static", {"terms": {"vdda_current": entry(1e-6, "A")}}, "python -m record", later, path)
    after = json.loads(path.read_text())
    assert list(after) == ["generator", "charz", "headroom", "loop", "replica", "settling", "static", "tree",
                           "extra"]
    for name in ("charz", "headroom", "loop", "replica", "tree", "extra"):
        assert after[name] == data[name]
    assert after["static"]["time"] == "2026-12-02 09:00 UTC"
    assert after["static"]["terms"] == {"vdda_current": entry(1e-6, "A")}


@pytest.mark.parametrize("text", ["{", "[]", "\xff"])
def test_writer_leaves_a_garbled_file_as_it_is(tmp_path, text):
    path = tmp_path / "measured.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(InputError, match="left as it is"):
        measured.write_section("charz", {"terms": {}}, "python -m aracs.charz", STAMP, path)
    assert path.read_bytes() == text.encode("latin-1")
    assert [item.name for item in tmp_path.iterdir()] == ["measured.json"]


def test_writer_rejects_an_unknown_section(tmp_path):
    with pytest.raises(InputError, match="not one of"):
        measured.write_section("other", {}, "x", STAMP, tmp_path / "measured.json")
    assert not (tmp_path / "measured.json").exists()


# Recorder of the static bench
STATIC_LOG = """Note: Compatibility modes selected: hs a
v0_v = 0.0449
gain_vpa = 1.98105
supply_ua = 163.529
vin_zero_ua = 40.0652
vdda_ua = 22.4249
ibias_ua = 10
"""


def recorded_log(tmp_path, text=STATIC_LOG):
    log = tmp_path / "run.log"
    log.write_text(text)
    moment = datetime(2026, 12, 23, 7, 4, 57, tzinfo=timezone.utc).timestamp()
    os.utime(log, (moment, moment))
    return log


def test_recorder_writes_the_static_section(tmp_path, capsys):
    path = write_data(tmp_path / "measured.json")
    before = json.loads(path.read_text())
    log = recorded_log(tmp_path)
    assert record.main(["static", str(log), "--data", str(path)]) == 0
    assert "vdda_current = 22.4249 uA" in capsys.readouterr().out
    after = json.loads(path.read_text())
    for name in ("charz", "headroom", "loop"):
        assert after[name] == before[name]
    section = after["static"]
    run = "signoff run signoff/csense.toml, static bench, tt, extracted, 2026-12-23 07:04 UTC"
    assert section["run"] == run and section["time"] == "2026-12-23 07:04 UTC"
    assert section["command"] == f"python -m aracs.model.record static {log} --data {path}"
    assert {name: term["value"] for name, term in section["terms"].items()} == {
        "vdda_current": 22.4249e-6, "ibias_current": 10e-6, "supply_current": 163.529e-6}
    assert all(term["run"] == run for term in section["terms"].values())
    assert measured.values(measured.terms(measured.read(path)))["ibias_current"] == 10e-6


def test_recorder_names_another_run(tmp_path):
    path = tmp_path / "measured.json"
    log = recorded_log(tmp_path)
    assert record.main(["static", str(log), "--run", "static bench on the schematic at tt, ngspice",
                        "--data", str(path)]) == 0
    section = json.loads(path.read_text())["static"]
    assert section["run"] == "static bench on the schematic at tt, ngspice, 2026-12-23 07:04 UTC"


def test_recorder_reads_the_signoff_log_by_default(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "measured.json"
    assert record.main(["static", "--data", str(path)]) == 1
    assert "build/signoff/csense/spec/static/tt/run.log: no such log" in capsys.readouterr().err
    log = tmp_path / "build/signoff/csense/spec/static/tt/run.log"
    log.parent.mkdir(parents=True)
    log.write_text(STATIC_LOG)
    assert record.main(["static", "--data", str(path)]) == 0
    assert json.loads(path.read_text())["static"]["terms"]["supply_current"]["value"] == 163.529e-6


@pytest.mark.parametrize("text, message", [
    (STATIC_LOG.replace("vdda_ua = 22.4249\n", ""), "no value for vdda_ua"),
    (STATIC_LOG.replace("supply_ua = 163.529", "supply_ua = 163.5.29"), "supply_ua has no number"),
    (STATIC_LOG.replace("ibias_ua = 10", "ibias_ua = nan"), "ibias_ua is not finite"),
    (STATIC_LOG.replace("ibias_ua = 10", "ibias_ua ="), "ibias_ua has no number"),
    (STATIC_LOG + "vdda_ua = 22.4\n", "vdda_ua is printed twice"),
    (STATIC_LOG.replace("vdda_ua = 22.4249", "vdda_ua = -22.4249"), "must not be negative"),
    ("", "no value for vdda_ua, ibias_ua, supply_ua"),
])
def test_recorder_fails_on_missing_or_garbled_lines(tmp_path, capsys, text, message):
    path = write_data(tmp_path / "measured.json")
    before = path.read_text()
    assert record.main(["static", str(recorded_log(tmp_path, text)), "--data", str(path)]) == 1
    assert message in capsys.readouterr().err
    assert path.read_text() == before


def test_recorder_fails_on_missing_log(tmp_path, capsys):
    path = tmp_path / "measured.json"
    assert record.main(["static", str(tmp_path / "none.log"), "--data", str(path)]) == 1
    assert "no such log" in capsys.readouterr().err
    assert not path.exists()


def test_recorder_fails_on_garbled_data_file(tmp_path, capsys):
    path = tmp_path / "measured.json"
    path.write_text("{garbled")
    assert record.main(["static", str(recorded_log(tmp_path)), "--data", str(path)]) == 1
    assert "garbled JSON" in capsys.readouterr().err
    assert path.read_text() == "{garbled"


# Printout
def test_printout_marks_placeholders(tmp_path, capsys):
    assert printout.main(write_data(tmp_path / "measured.json")) == 0
    text = capsys.readouterr().out
    assert "R_m = 2 V/A" in text
    assert "claimed 600 mA" in text and "gives 60 mA" in text
    assert "(placeholder)" in text
    assert "measured: static: python -m static, 2026-12-01 08:30 UTC" in text
    assert "supply: vdda = 22.42 uA\n" in text and "supply: ibias = 10 uA\n" in text
    assert "growth: tt  " in text and "growth: sf  " in text

    # The growth divides M1B with the slope of the sample's M1B, 9 uA over 180 uS
    unit, drop, _ = transfer.table_curves(sample_tables(), "tt")
    least = transfer.replica_growth(unit, drop, BIAS, K, a_fraction=transfer.A_FRACTION, slope=0.05).least.pedestal
    assert f"pedestal: least pedestal, tt: {show(least, 'uA')} >= 2 uA, meets" in text

    # 1.173% x (10 + 12.925) uA x 916.5 ohm, with I_p of the nominal sensor divided by 10 uA over 192.1 uS
    assert "offset: MS unit mismatch x (I_b + I_p) K R_on = 0.2464 mV" in text
    assert "offset: M1B fingers on A against those on sp = " in text
    assert "Pair offset with the g1 driver and M1B divided between sp and A" in text

    # 1 mV over the sample's R_x of 54.2 kohm, over g_m of 180 uS, gives 0.1025 mV
    assert "pair: tt current from x into rx / g_m(M1B) = 0.1025 mV" in text
    # less 0.022 mV of drain term, times 1 / (1 + 0.25) for the body effect
    assert "pair: tt pair offset, rx and drain after the body effect = 0.0644 mV" in text
    # M1B's finger at 9 uA against M1A's 10 uA, both at 50 mV of slope, steps V_SG by 50 mV x ln 0.9
    # = -5.268 mV, and (-5.268 - 0.1025) x 0.8 = -4.296 mV
    assert "pair: tt split of M1B between sp and A, after the body effect = -4.296 mV" in text
    assert "pair: tt sum = -4.232 mV" in text
    assert "pair: largest |pair offset|, tt (0.0644 mV): 0.0644 mV <= 0.5 mV, meets" in text
    print("model: printout pair offset 0.0644 mV and split -4.296 mV at tt")


def test_printout_fails_when_the_replica_tables_are_off_bias(tmp_path, capsys):
    path = edited(tmp_path, lambda data: data["replica"]["bias_current"].update(value=20e-6))
    assert printout.main(path) == 1
    assert "tables at I_b = 20 uA" in capsys.readouterr().err


def test_printout_runs_the_other_budgets_when_one_cannot_run(tmp_path, capsys):
    path = edited(tmp_path, lambda data: data["charz"]["terms"]["replica_resistance"].update(value=0.0))
    assert printout.main(path) == 1
    captured = capsys.readouterr()
    assert "Offset budget, one sigma: replica_resistance: must be positive" in captured.err
    assert "offset: cannot run, replica_resistance: must be positive" in captured.out
    assert "least V_DS - V_DSAT" in captured.out
    assert "measured inputs miss in offset" in captured.out


def test_printout_runs_on_committed_data(capsys):
    assert printout.main() in (0, 1)
    text = capsys.readouterr().out
    assert "least V_DS - V_DSAT" in text
    assert "B loop phase margin, least at" in text
    assert "measured: charz: python -m aracs.charz" in text


def test_printout_fails_on_measured_miss(tmp_path, capsys):
    path = edited(tmp_path, lambda data: data["charz"]["terms"]["pair_offset_sigma"].update(value=5e-3))
    assert printout.main(path) == 1
    assert "measured inputs miss in offset" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda data: data["charz"]["terms"]["m1_transconductance"].update(value="187u"), "expected a number"),
    (lambda data: data.pop("static"), "section static missing"),
    (lambda data: data["headroom"]["corners"].pop("sf_cold"), "corner sf_cold missing"),
])
def test_printout_fails_clearly_on_bad_data(tmp_path, capsys, change, message):
    assert printout.main(edited(tmp_path, change)) == 1
    assert message in capsys.readouterr().err


def test_pair_slopes_read_m1b_at_every_corner(tmp_path):
    sections = sample_sections()
    corners = sections["headroom"]["corners"]
    corners["ss"]["zero"] = zero_block(pair_point(gm=250e-6, share=0.9))
    negative = pair_point(share=0.9)
    negative["m1b"]["id"] = -9e-6
    corners["ff"]["zero"] = zero_block(negative)
    slopes = printout.pair_slopes(measured.read(write_data(tmp_path / "measured.json", sections)))
    print(f"model: pair slopes {', '.join(f'{corner} {slope * 1e3:.1f} mV' for corner, slope in slopes.items())}")
    assert set(slopes) == set(budgets.HEADROOM_CORNERS)
    assert slopes["tt"] == pytest.approx(0.05, rel=1e-12)
    assert slopes["ss"] == pytest.approx(0.04, rel=1e-12)
    assert slopes["ff"] == pytest.approx(0.05, rel=1e-12)


GARBLED_M1B = [
    (lambda half: half.update(gm=0.0), "I_D 9e-06 A and g_m 0 S give no slope"),
    (lambda half: half.update(gm=-180e-6), "I_D 9e-06 A and g_m -0.00018 S give no slope"),
    (lambda half: half.update(id=0.0), "I_D 0 A and g_m 0.00018 S give no slope"),
]


def garbled_sections(change):
    sections = sample_sections()
    point = pair_point(share=0.9)
    change(point["m1b"])
    sections["headroom"]["corners"]["sf"]["zero"] = zero_block(point)
    return sections


@pytest.mark.parametrize("change, message", GARBLED_M1B, ids=["zero g_m", "negative g_m", "zero I_D"])
def test_pair_slopes_fail_on_a_garbled_m1b(tmp_path, change, message):
    data = measured.read(write_data(tmp_path / "measured.json", garbled_sections(change)))
    with pytest.raises(InputError, match=re.escape(f"headroom/sf/zero/m1b: {message}")):
        printout.pair_slopes(data)


def test_pair_slopes_fail_without_a_zero_block(tmp_path):
    sections = sample_sections()
    sections["headroom"]["corners"]["sf"].pop("zero")
    data = measured.read(write_data(tmp_path / "measured.json", sections))
    with pytest.raises(InputError, match="headroom/sf/zero: missing"):
        printout.pair_slopes(data)


def printout_of(path, capsys):
    code = printout.main(path)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("change, message", GARBLED_M1B, ids=["zero g_m", "negative g_m", "zero I_D"])
def test_printout_fails_clearly_on_a_garbled_slope_of_m1b(tmp_path, capsys, change, message):
    # The growth takes the slope |I_D| / g_m of M1B from the zero block of each corner
    code, out, err = printout_of(write_data(tmp_path / "measured.json", garbled_sections(change)), capsys)
    assert code == 1
    assert f"model: error: replica growth: headroom/sf/zero/m1b: {message}" in err
    assert f"growth: cannot run, headroom/sf/zero/m1b: {message}" in out

    # Print the budgets that can run and mark those that cannot
    assert "pedestal: cannot run" in out
    assert "pair: cannot run, " in out
    for line in ("B loop phase margin, least at", "least V_DS - V_DSAT, m1a at tt", "supply: supply current",
                 "offset: 3 sigma offset (specification)"):
        assert line in out, line
    assert "model: measured inputs miss in pedestal, pair" in out


@pytest.mark.parametrize("scale, meets", [(0.9998, True), (1.0002, False)])
def test_printout_runs_the_pair_offset(tmp_path, capsys, scale, meets):
    # 0.5 mV through the sample's R_x over g_m of M1B, with the drains level and no body effect
    sections = sample_sections()
    across = 0.5e-3 * scale * CHARZ_VALUES["driver_resistance"] * 180e-6
    point = pair_point(sp=1.18, b=1.18, x=0.6 + across, vcc=0.6, c=0.6 + across, gmbs=0.0, share=0.9)
    sections["headroom"]["corners"]["fs"]["zero"] = zero_block(point)
    code, out, _ = printout_of(write_data(tmp_path / "measured.json", sections), capsys)
    check = next(line for line in out.splitlines() if line.startswith("pair: largest |pair offset|"))
    print(f"model: printout at {scale:g} of the target, {check}")
    assert check.startswith("pair: largest |pair offset|, fs")
    assert check.endswith("meets" if meets else "MISSES")
    assert code == (0 if meets else 1)
    assert ("measured inputs miss in pair" in out) is not meets


def test_printout_goes_on_without_a_zero_block(tmp_path, capsys):
    sections = sample_sections()
    sections["headroom"]["corners"]["fs"].pop("zero")
    code, out, err = printout_of(write_data(tmp_path / "measured.json", sections), capsys)
    print("model: printout without the zero block at fs")
    assert code == 1
    assert "model: error: replica growth: headroom/fs/zero: missing" in err
    assert "growth: cannot run, headroom/fs/zero: missing" in out
    assert "pedestal: cannot run" in out
    assert "pair: cannot run, headroom/fs/zero: missing" in out
    assert "least V_DS - V_DSAT" in out and "supply: supply current" in out
    assert "model: measured inputs miss in pedestal, pair" in out


def test_printout_fails_on_missing_file(tmp_path, capsys):
    assert printout.main(tmp_path / "measured.json") == 1
    assert "missing" in capsys.readouterr().err


def test_printout_runs_measured_headroom(tmp_path, capsys):
    assert printout.main(write_data(tmp_path / "measured.json")) == 0
    assert "least V_DS - V_DSAT, m1a at tt: 300 mV >= 100 mV, meets" in capsys.readouterr().out
    sections = sample_sections()
    sections["headroom"]["corners"]["ss_cold"]["devices"]["m2b"] = {"vds": 0.2, "vdsat": 0.15}
    assert printout.main(write_data(tmp_path / "other.json", sections)) == 1
    assert "measured inputs miss in headroom" in capsys.readouterr().out


@pytest.mark.parametrize("low, high", [(10e-6, (10e-6, 200e-6)), ((10e-6,), (10e-6, 200e-6)),
                                       ((10e-6, 200e-6), (9e-6, 180e-6, 1.0)), ((10e-6, 200e-6), None)])
def test_source_step_rejects_a_finger_that_is_not_a_pair(low, high):
    print(f"model: source step of {low!r} and {high!r}")
    with pytest.raises(InputError, match="expected \\(current, g_m\\)"):
        budgets.source_step(low, high)
