"""Tests of the settling model and its study."""

import dataclasses
import json
import math
import shutil
from datetime import datetime, timezone

import numpy as np
import pytest

from aracs.model import InputError, budgets, measured
from aracs.model import __main__ as printout
from aracs.sim import SimError
from aracs.study import NETLIST, StudyError
from aracs.study import settling as study
from test_model import LEVELS, OUTPUTS, SETTLING_TERMS as TERMS, outputs

NS = 1e-9
LOOP = {"dc_gain": 300.0, "crossover_hz": 10e6, "phase_margin": 60.0}
POINTS = {"tt, 10 mA": LOOP, "tt, 100 mA": LOOP}

# A held fall step with every stage fast; each test slows the stages it checks
FAST = budgets.Stages(error=90e-3, band=0.5e-3, sp_tau=1e-15, sp_move=0.1, g1_share=1.0, g1_move=0.1,
                      driver_tau=1e-15, driver_slew=1e9, loop_tau=1e-15, g6_move=-0.2, g6_slew=1e9,
                      output_tau=1e-15)


def stages(**change):
    return dataclasses.replace(FAST, **change)


def figures(**change):
    return budgets.settle(stages(**change))


def terms_of(budget):
    return {term.name: term.value for term in budget.terms}


# Stages by hand
@pytest.mark.parametrize("name", ["sp_tau", "loop_tau", "output_tau"])
def test_one_pole_stage_decays_exponentially(name):
    found = figures(**{name: 5 * NS})
    assert found["early"] == pytest.approx(90e-3 * math.exp(-2), rel=1e-6)
    assert found["end"] == pytest.approx(90e-3 * math.exp(-74 / 5), rel=1e-6)
    assert found["time"] == pytest.approx(5 * NS * math.log(180), rel=1e-6)


def test_g1_takes_its_coupled_share_at_once_and_the_driver_the_rest():
    found = figures(g1_share=0.2, driver_tau=5 * NS)
    assert found["early"] == pytest.approx(90e-3 * 0.8 * math.exp(-2), rel=1e-6)
    assert found["time"] == pytest.approx(5 * NS * math.log(180 * 0.8), rel=1e-6)


def test_g1_coupling_scales_with_the_moves_of_sp_and_g1():
    # 20% of an sp move half as large as g1's move is 10% of g1's move
    found = figures(g1_share=0.2, sp_move=0.05, driver_tau=20 * NS)
    assert found["early"] == pytest.approx(90e-3 * 0.9 * math.exp(-0.5), rel=1e-6)


def test_g1_driver_slews_on_its_tail():
    # 2 mV/ns over a move of 100 mV takes 50 ns
    found = figures(g1_share=0.0, driver_slew=2e6)
    assert found["early"] == pytest.approx(72e-3, rel=1e-6)
    assert found["end"] == pytest.approx(0.0, abs=1e-12)
    assert found["time"] == pytest.approx(50 * NS * (1 - 1 / 180), rel=1e-6)
    assert stages(g1_share=0.2, driver_slew=2e6).driver_time == pytest.approx(40 * NS)


def test_g6_slews_on_mpl_while_it_rises():
    rising = stages(g6_move=0.2, g6_slew=4e6)
    assert rising.g6_time == pytest.approx(50 * NS)
    found = budgets.settle(rising)
    assert found["early"] == pytest.approx(72e-3, rel=1e-6)
    assert found["time"] == pytest.approx(50 * NS * (1 - 1 / 180), rel=1e-6)


def test_two_equal_poles_in_series():
    tau = 5 * NS
    times, errors = budgets.reading_errors(stages(sp_tau=tau, output_tau=tau))
    index = int(round(10 * NS / budgets.TIME_STEP))
    assert errors[index] == pytest.approx(90e-3 * 3 * math.exp(-2), rel=2e-3)
    assert times[index] == pytest.approx(10 * NS)


def test_rise_step_reads_low():
    found = figures(error=-90e-3, band=5e-3, output_tau=5 * NS)
    assert found["early"] == pytest.approx(-90e-3 * math.exp(-2), rel=1e-6)
    assert found["time"] == pytest.approx(5 * NS * math.log(18), rel=1e-6)


def test_step_stages_from_the_terms_by_hand():
    held = budgets.step_stages(TERMS, 4 * NS, "fall", "held", 1.45 * NS)
    assert held.error == pytest.approx(90e-3) and held.band == pytest.approx(0.5e-3)
    assert held.sp_tau == pytest.approx(2 * NS)
    assert held.sp_move == pytest.approx(0.1) and held.g1_move == pytest.approx(0.13)
    assert held.g1_share == pytest.approx(0.07)
    assert held.driver_tau == pytest.approx(1 / (2 * math.pi * 1.25e6))
    assert held.driver_slew == pytest.approx(0.1e6)
    assert held.g6_move == pytest.approx(0.27) and held.g6_slew == pytest.approx(10e-6 / 0.65e-12)
    assert held.output_tau == 1.45 * NS
    assert held.loop_tau == 4 * NS

    relaxed = budgets.step_stages(TERMS, 4 * NS, "rise", "relaxed", 1.45 * NS)
    assert relaxed.error == pytest.approx(-100e-3) and relaxed.band == pytest.approx(5e-3)
    assert relaxed.sp_move == pytest.approx(-0.11) and relaxed.g1_move == pytest.approx(-0.14)
    assert relaxed.g6_move == pytest.approx(-0.32) and relaxed.g6_time == 0.0


def test_budget_prints_every_stage_and_figure():
    budget = budgets.settling_budget(POINTS, TERMS, OUTPUTS)
    values = terms_of(budget)
    assert values["sp at 100 mA: R_p C_sp"] == pytest.approx(2 * NS)
    for step, start in (("fall", 100), ("rise", 10)):
        for state, origin in (("held", start), ("relaxed", 0)):
            title = f"{step} step, {state} from {origin} mA"
            assert f"{title}: reading error at 10 ns" in values
            assert f"{title}: reading error at 74 ns" in values
    lines = "\n".join(budget.lines())
    assert "fall step, held from 100 mA: time to 5% (band 0.5 mA) = beyond 75 ns" in lines
    assert "g6 slew on MPL = none, MN pulls g6 down" in lines
    assert "slowest step (fall) (specification): beyond 75 ns <= 10 ns, MISSES" in lines


# Limits and thresholds
@pytest.mark.parametrize("scale, beyond", [(0.999, False), (1.001, True)])
def test_band_at_the_end_of_the_on_time(scale, beyond):
    rest = 0.5e-3 * scale / 90e-3
    found = figures(g1_share=0.0, driver_slew=0.1 * (1 - rest) / (75 * NS))
    assert math.isinf(found["time"]) is beyond
    if not beyond:
        assert found["time"] == pytest.approx(75 * NS, rel=1e-3)


@pytest.mark.parametrize("move, early", [(1e-6, 45e-3), (-1e-6, 0.0)])
def test_g6_slew_only_when_g6_rises(move, early):
    # 1 uV at 100 V/s takes 10 ns when MPL must charge g6, and nothing when MN pulls it down
    times, errors = budgets.reading_errors(stages(g6_move=move, g6_slew=100.0))
    assert budgets.error_at(times, errors, 5 * NS) == pytest.approx(early, abs=1e-9)


@pytest.mark.parametrize("gap, most, expected", [(1.0, 0.0999, 0.0999), (1.0, 0.1001, 0.1), (-1.0, 0.0999, -0.0999)])
def test_limited_step_switches_from_linear_to_slew(gap, most, expected):
    assert budgets.limited(gap, 0.9, most) == pytest.approx(expected)


@pytest.mark.parametrize("scale, meets", [(0.999, True), (1.001, False)])
def test_g6_preset_against_the_off_time(scale, meets):
    # 0.32 V at 10 uA on 0.65 pF is 20.8 ns, scaled to 25 ns through the capacitance
    terms = dict(TERMS, g6_capacitance_100ma=0.65e-12 * 25 / 20.8 * scale)
    assert budgets.preset_time(terms, "fall") == pytest.approx(25 * NS * scale)
    checks = {check.name: check.meets for check in budgets.settling_budget(POINTS, terms, OUTPUTS).checks}
    assert checks["g6 preset in the off-time before the fall step"] is meets


def test_preset_needs_no_time_when_g6_falls():
    assert budgets.preset_time(dict(TERMS, g6_level_0ma=0.7), "rise") == 0.0


@pytest.mark.parametrize("scale", [1.0, 1.001])
def test_coupling_cannot_exceed_the_whole_capacitance(scale):
    terms = dict(TERMS, g1_sp_capacitance_10ma=5e-12 * scale)
    if scale == 1.0:
        assert budgets.step_stages(terms, NS, "fall", "held", NS).g1_share == 1.0
    else:
        with pytest.raises(InputError, match="more than the whole capacitance on g1"):
            budgets.step_stages(terms, NS, "fall", "held", NS)


# Slowest step
@pytest.mark.parametrize("slow, fast", [("10ma", "100ma"), ("100ma", "10ma")])
def test_slowest_step_in_both_orders(slow, fast):
    terms = dict(TERMS)
    for point in ("10ma", "100ma"):
        terms.update({f"g1_sp_capacitance_{point}": terms[f"g1_capacitance_{point}"],
                      f"pedestal_resistance_{point}": 1.0})
    for point in LEVELS:
        terms[f"g1_level_{point}"] = terms[f"sp_level_{point}"]
    taus = outputs(**{f"{slow}_16": 2.5 * NS, f"{fast}_16": 0.5 * NS})
    step = "fall" if slow == "10ma" else "rise"
    budget = budgets.settling_budget({"tt, 10 mA": {**LOOP, "crossover_hz": 1e12},
                                      "tt, 100 mA": {**LOOP, "crossover_hz": 1e12}}, terms, taus)
    names = [check.name for check in budget.checks]
    assert f"time to 5%, relaxed state, slowest step ({step}) (design target)" in names
    check = next(check for check in budget.checks if "slowest" in check.name)
    assert check.value == pytest.approx(math.log(20) * 2.5 * NS, rel=1e-3)


# Garbled and missing terms
@pytest.mark.parametrize("change, message", [
    ({"sp_capacitance_10ma": -1e-12}, "sp_capacitance_10ma: must be positive"),
    ({"driver_crossover_100ma": "1.2 MHz"}, "driver_crossover_100ma: expected a number"),
    ({"g6_level_0ma": float("nan")}, "g6_level_0ma: not finite"),
    ({"g1_level_0ma": 1.18, "sp_level_0ma": 1.18, "g1_level_10ma": 1.18}, "g1_move: the node does not move"),
])
def test_budget_rejects_garbled_terms(change, message):
    with pytest.raises(InputError, match=message):
        budgets.settling_budget(POINTS, dict(TERMS, **change), OUTPUTS)


@pytest.mark.parametrize("name", ["pedestal_resistance_10ma", "g6_level_0ma", "load_capacitance",
                                  "driver_tail_current_100ma"])
def test_budget_rejects_a_missing_term(name):
    terms = dict(TERMS)
    del terms[name]
    with pytest.raises(InputError, match=f"{name}: missing"):
        budgets.settling_budget(POINTS, terms, OUTPUTS)


def committed_copy(tmp_path, change):
    path = tmp_path / "measured.json"
    shutil.copy(measured.DATA, path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data["settling"]["terms"].pop("sp_capacitance_10ma"), "term sp_capacitance_10ma missing"),
    (lambda data: data["settling"]["terms"]["tap_resistance_100ma"].update(unit="V"), "expected 'ohm'"),
    (lambda data: data["settling"]["terms"]["g6_capacitance_10ma"].update(value="0.6p"), "expected a number"),
    (lambda data: data["settling"].pop("terms"), "settling: no terms"),
    (lambda data: data["tree"]["codes"]["100ma"].pop("16"), "tree/codes: term 16 missing"),
    (lambda data: data["tree"]["codes"]["10ma"]["3"].update(value=None), "expected a number"),
    (lambda data: data["tree"]["load_capacitance"].update(value=100e-15),
     "the step bench loads out with 200 fF, the tree study ran with 100 fF"),
])
def test_printout_names_a_missing_or_garbled_settling_term(tmp_path, capsys, change, message):
    assert printout.main(committed_copy(tmp_path, change)) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "settling: cannot run" in captured.out
    assert "least V_DS - V_DSAT" in captured.out


def test_data_without_the_settling_section_fails(tmp_path):
    path = committed_copy(tmp_path, lambda data: data.pop("settling"))
    with pytest.raises(InputError, match="section settling missing; python -m aracs.study.settling writes it"):
        measured.read(path)


def test_committed_settling_section_reads_back():
    terms = measured.values(measured.settling_terms(measured.read()))
    assert set(terms) == set(measured.SETTLING_UNITS)
    assert terms["load_capacitance"] == pytest.approx(200e-15)
    assert 0 < terms["g1_sp_capacitance_10ma"] < terms["g1_capacitance_10ma"]


def test_committed_data_prints_the_output_check_as_missed(capsys):
    # The drawn tree misses the 1.5 ns of the architecture at its worst code
    print("settling: model printout of the committed data", flush=True)
    printout.main()
    lines = [line for line in capsys.readouterr().out.splitlines() if "output time constant at code" in line]
    assert len(lines) == 2
    assert all(line.endswith("<= 1.5 ns, MISSES") for line in lines)


# Study helpers, which must fail rather than give a figure
@pytest.mark.parametrize("text, value", [("638", 638.0), ("1k", 1e3), ("50f", 50e-15), ("200f", 200e-15),
                                         ("1meg", 1e6), ("2.5e3", 2.5e3)])
def test_spice_numbers(text, value):
    assert study.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k1", "1.2.3", "{r}"])
def test_spice_number_rejects_garbled(text):
    with pytest.raises(StudyError):
        study.spice_number(text)


STEP = """* step bench
xdut vin sw q vdda 0 ibias out trim4 trim3 trim2 trim1 trim0 csense
cload out 0 200f
.end
"""


def test_load_of_a_step_bench(tmp_path):
    bench = tmp_path / "step.sp"
    bench.write_text(STEP)
    assert study.bench_load(bench) == ("cload out 0 200f", pytest.approx(200e-15))
    entry = study.load_entry("test run", bench)
    assert entry["value"] == pytest.approx(200e-15) and entry["unit"] == "F" and entry["run"] == "test run"


@pytest.mark.parametrize("text, message", [
    (STEP.replace("cload out 0 200f\n", ""), "no cload line"),
    (STEP.replace("cload out 0 200f", "cload out 0 200f\ncload out 0 100f"), "cload appears twice"),
    (STEP.replace("cload out 0 200f", "cload outc 0 200f"), "cload sits on outc and 0, expected out and 0"),
    (STEP.replace("cload out 0 200f", "cload out 0 {load}"), "'{load}' is not a number"),
    (STEP.replace("cload out 0 200f", "cload out 0"), "expected name, two nodes and a value"),
])
def test_load_fails_on_a_missing_or_garbled_line(tmp_path, text, message):
    bench = tmp_path / "step.sp"
    bench.write_text(text)
    with pytest.raises(StudyError, match=message):
        study.bench_load(bench)


def test_load_fails_without_the_bench(tmp_path):
    with pytest.raises(StudyError, match="is missing"):
        study.bench_load(tmp_path / "none.sp")


def test_load_renewal_keeps_the_other_terms(tmp_path, monkeypatch, capsys):
    print("settling: renewing the load term of a copy of the data", flush=True)
    path = tmp_path / "measured.json"
    shutil.copy(measured.DATA, path)
    data = json.loads(path.read_text())
    data["settling"]["terms"]["tree_resistance"] = {"value": 1e3, "unit": "ohm", "run": "old", "basis": "old"}
    path.write_text(json.dumps(data))
    bench = tmp_path / "step.sp"
    bench.write_text(STEP.replace("200f", "210f"))
    monkeypatch.setattr(study, "STEP_BENCH", bench)

    assert study.main(["--load", "--data", str(path)]) == 0
    dropped = [line for line in capsys.readouterr().out.splitlines() if "which the model no longer reads" in line]
    assert len(dropped) == 1 and "tree_resistance" in dropped[0]

    # A bench that cannot give the load leaves the data as it is
    before = path.read_text()
    bench.write_text(STEP.replace("cload out 0 200f", "cload outc 0 200f"))
    assert study.main(["--load", "--data", str(path)]) == 1
    assert "cload sits on outc" in capsys.readouterr().err
    assert path.read_text() == before
    after = json.loads(path.read_text())
    terms = after["settling"]["terms"]
    assert terms["load_capacitance"]["value"] == pytest.approx(210e-15)
    assert terms["load_capacitance"]["run"].startswith("python -m aracs.study.settling --load --data")
    assert "tree_resistance" not in terms
    assert set(terms) == set(measured.SETTLING_UNITS)
    assert {key: after["settling"][key] for key in ("command", "time")} == \
        {key: data["settling"][key] for key in ("command", "time")}
    assert {name: entry for name, entry in terms.items() if name != "load_capacitance"} == \
        {name: entry for name, entry in data["settling"]["terms"].items()
         if name in measured.SETTLING_UNITS and name != "load_capacitance"}


def ac_file(path, resistance, capacitance, frequencies=None):
    frequency = np.logspace(3, 9, 13) if frequencies is None else frequencies
    impedance = 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)
    path.write_text("".join(f"{f:.12e} {z.real:.12e} {z.imag:.12e}\n" for f, z in zip(frequency, impedance)))
    return path


def test_probe_reads_resistance_and_capacitance(tmp_path):
    resistance, capacitance = study.probe_terms(ac_file(tmp_path / "sp.txt", 2000.0, 1.1e-12))
    assert resistance == pytest.approx(2000.0, rel=1e-9)
    assert capacitance == pytest.approx(1.1e-12, rel=1e-9)


def test_probe_fails_rather_than_reading_zero(tmp_path):
    with pytest.raises(StudyError, match="wrote no"):
        study.probe_terms(tmp_path / "none.txt")
    with pytest.raises(StudyError, match="not a resistance with a capacitance"):
        study.probe_terms(ac_file(tmp_path / "negative.txt", 2000.0, -1e-12))
    with pytest.raises(StudyError, match="no point at"):
        study.probe_terms(ac_file(tmp_path / "coarse.txt", 2000.0, 1e-12, np.logspace(3, 9, 7)))
    (tmp_path / "garbled.txt").write_text("1e3 2000\n")
    with pytest.raises(StudyError):
        study.probe_terms(tmp_path / "garbled.txt")


def test_summed_nodes_hold_only_the_listed_devices(tmp_path):
    text = NETLIST.read_text()
    study.check_node(text, "g1", study.G1_DEVICES)
    study.check_node(text, "g6", study.G6_DEVICES, (study.MILLER,))
    extra = text.replace(".ENDS", "xextra g1 vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ENDS")
    with pytest.raises(StudyError, match="xextra on g1"):
        study.check_node(extra, "g1", study.G1_DEVICES)


def fake_results():
    points = {}
    for current in study.CURRENTS:
        prefix = study.tag(current)
        for node in study.LEVEL_NODES:
            points[f"{prefix}_{node}"] = 1.0 - current
        if current in study.STAGE_CURRENTS:
            points.update({f"{prefix}_{name}": 1e-12 for name in ("c_g1", "c_g1sp", "c_g6", "c_miller", "c_sp",
                                                                  "c_out")})
            points.update({f"{prefix}_i_tail": 0.5e-6, f"{prefix}_i_charge": 10e-6, f"{prefix}_r_sp": 2000.0,
                           f"{prefix}_r_out": 4180.0})
    driver = {current: {"crossover_hz": 1.2e6} for current in study.STAGE_CURRENTS}
    return {"points": points, "driver": driver}


def test_study_writes_every_term_the_model_reads(tmp_path):
    path = tmp_path / "measured.json"
    shutil.copy(measured.DATA, path)
    terms = study.section_terms(fake_results(), "test run")
    assert set(terms) == set(measured.SETTLING_UNITS)
    measured.write_section("settling", {"terms": terms}, "python -m aracs.study.settling",
                           datetime(2026, 12, 1, 8, 30, tzinfo=timezone.utc), path)
    read = measured.values(measured.settling_terms(measured.read(path)))
    assert read["g1_capacitance_10ma"] == pytest.approx(1e-12 + 425e-15)
    assert read["g6_capacitance_100ma"] == pytest.approx(2e-12 + 82e-15)


def test_study_that_cannot_run_fails_and_leaves_the_data(tmp_path, monkeypatch, capsys):
    path = tmp_path / "measured.json"
    shutil.copy(measured.DATA, path)
    before = path.read_text()

    def broken(*args, **kwargs):
        raise SimError("ngspice exited with 1")

    monkeypatch.setattr(study, "study", broken)
    assert study.main(["--out", str(tmp_path / "runs"), "--data", str(path)]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert path.read_text() == before


def test_study_refuses_more_than_two_runs_at_once(tmp_path):
    with pytest.raises(StudyError, match="--jobs must be 1 to 2"):
        study.study(tmp_path, jobs=3)
