"""Tests of the headroom, loop and crossing studies."""

import json
import math
import re
import stat
from datetime import datetime, timezone

import numpy as np
import pytest
from scipy.optimize import brentq

from aracs import design, study
from aracs.model import measured
from aracs.sim import SimError
from aracs.study import StudyError, crossings, headroom, loop

TT = study.SIGNOFF_CASES[0]
COLD = study.COLD_CASES[0]
NETLIST = study.NETLIST.read_text()
M6 = study.instances("m6", design.OUTPUT)


def fake_ngspice(tmp_path, text, code=0, files=None):
    """A stand-in for ngspice that prints text and writes files into the run folder."""
    script = tmp_path / "fake_ngspice"
    writes = "".join(f"cat > '{name}' <<'DATA'\n{body}\nDATA\n" for name, body in (files or {}).items())
    script.write_text(f"#!/bin/sh\n{writes}cat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# Header and devices
def test_header_swaps_process_files_and_temperature():
    lines = study.header("headroom study", COLD)
    text = "\n".join(lines)
    assert lines[0] == "* headroom study, ss_cold: ss, -40 C, 1.14 V"
    for name in ("continuous/parameters_fet_ss.spice", "corners/ss.spice", "corners/ss/specialized_cells.spice"):
        assert name in text
    assert "_tt" not in text and "corners/tt" not in text
    assert ".temp -40" in lines and ".param MC_MM_SWITCH=0" in lines
    assert "rescap/res_typical__cap_typical.spice" in text


def test_header_rejects_unknown_process():
    with pytest.raises(SimError, match="'xx' is not one of"):
        study.header("headroom study", study.Case("x", "xx", 1.2, 27))


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimError, match="model file"):
        study.header("headroom study", TT)
    with pytest.raises(SimError, match="model file"):
        headroom.deck(TT)


# Lines of the static bench
STATIC = """* static bench
.param vdd=1.2
.OPTIONS reltol=1e-6 klu
+ vntol=1e-9
* a comment
.nodeset v(sw)={vdd} v(xdut.b)={vdd-0.028}
+ v(xdut.ntop)=0.054
.save v(out)
+ i(vvin)
.control
op
.endc
"""


def test_static_lines_follow_the_bench(tmp_path):
    bench = tmp_path / "static.sp"
    bench.write_text(STATIC)
    assert study.static_lines(bench) == [".OPTIONS reltol=1e-6 klu", "+ vntol=1e-9",
                                         ".nodeset v(sw)={vdd} v(xdut.b)={vdd-0.028}", "+ v(xdut.ntop)=0.054"]
    lines = study.bench("csense.spice", 1.14, 0.1, bench)
    assert lines[:2] == [".param vdd=1.14", ".param ib=1e-05"]
    assert lines[-4:] == study.static_lines(bench)
    assert "il sw 0 0.1" in lines


def test_static_lines_of_the_committed_bench():
    text = study.STATIC_BENCH.read_text()
    lines = study.static_lines()
    assert any(line.startswith(".options") for line in lines)
    assert any(line.startswith(".nodeset") for line in lines)
    assert all(line in text.splitlines() for line in lines)
    deck, _ = headroom.deck(TT)
    assert "\n".join(lines) in deck


@pytest.mark.parametrize("drop, message", [(".OPTIONS", r"no \.options line"), (".nodeset", r"no \.nodeset line")])
def test_static_lines_fail_without_options_or_nodeset(tmp_path, drop, message):
    bench = tmp_path / "static.sp"
    bench.write_text(STATIC.replace(drop, "* " + drop))
    with pytest.raises(SimError, match=message):
        study.static_lines(bench)
    bench.write_text("* static bench\n.end\n")
    with pytest.raises(SimError, match=r"no \.options or \.nodeset line"):
        study.static_lines(bench)
    with pytest.raises(SimError, match="is missing"):
        study.static_lines(tmp_path / "none.sp")


def test_instance_names_follow_the_schematic():
    assert study.instances("m1a", design.PAIR)[0] == "xm1a_0"
    assert len(study.instances("m1a", design.PAIR)) == design.PAIR["fingers"]
    assert study.instances("mn", dict(design.INVERTER, fingers=1)) == ["xmn"]
    assert study.instances("mn", dict(design.INVERTER, fingers=2)) == ["xmn_0", "xmn_1"]
    study.check_instances(NETLIST, [name for device in headroom.DEVICES
                                    for name in study.instances(device, study.SIZES[device])])
    with pytest.raises(StudyError, match="xm9"):
        study.check_instances(NETLIST, ["xm1a_0", "xm9"])


# Headroom deck and parsers
def test_headroom_deck_prints_every_name():
    text, names = headroom.deck(TT, "/tmp/csense.spice")
    assert all(f"print {name}" in text for name in names)
    assert "@m.xdut.xm1a_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in text
    assert f"@m.xdut.{study.instances('mn', design.INVERTER)[0]}.msky130_fd_pr__nfet_01v8_lvt[vds]" in text
    assert text.index("il sw 0 0.1") < text.index("alter il dc=0")
    assert "dc il 0.1 0.01 -0.01" in text and "wrdata sweep.txt" in text


PAIR_VALUES = {f"zero_{device}_{name}": value for device in headroom.PAIR
               for name, value in (("gm", 190e-6), ("gds", 3.6e-6), ("gmbs", 52e-6), ("id", 10e-6))}


def test_headroom_deck_reads_the_driver_and_the_pair():
    text, names = headroom.deck(TT, "/tmp/csense.spice")
    assert "let mda_vds = @m.xdut.xmda_0.msky130_fd_pr__nfet_01v8_lvt[vds]" in text
    assert "let mnc_vdsat = @m.xdut.xmnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in text
    assert "let zero_m1b_gm = 96 * @m.xdut.xm1b_0.msky130_fd_pr__pfet_01v8_lvt[gm]" in text
    saved = next(line for line in text.splitlines() if line.startswith(".save all"))
    assert " + " not in saved and "xm1a_0.msky130_fd_pr__pfet_01v8_lvt[gmbs]" in saved
    assert "xmda_0.msky130_fd_pr__nfet_01v8_lvt[vds]" in saved
    assert text.index("alter il dc=0") < text.index("let zero_m1a_id")
    assert {"zero_v_sp", "zero_v_x", "zero_v_vcc", "zero_m1a_gds", "zero_m1b_id"} <= set(names)


def operating_values(case=TT, margin=0.3):
    values = {f"v_{node}": 0.5 for node in headroom.NODES}
    values["v_sw"] = case.vdd - 0.1
    for device in headroom.DEVICES:
        values[f"{device}_vds"] = 0.5
        values[f"{device}_vdsat"] = 0.5 - margin
    values["i_pedestal"] = 10e-6
    values.update({f"zero_v_{node}": 0.5 for node in headroom.NODES})
    values["zero_v_sw"] = case.vdd
    values["zero_v_ntop"] = 0.04
    values.update(PAIR_VALUES)
    return values


def sweep_text(currents=(0.1, 0.05), margin=0.3):
    lines = [" i-sweep " + " ".join(headroom.device_names())]
    for current in currents:
        cells = [0.5, 0.5 - margin] * len(headroom.DEVICES)
        lines.append(" ".join(f"{value:.6e}" for value in [current] + cells))
    return "\n".join(lines) + "\n"


def test_parse_sweep_reads_every_device():
    points = headroom.parse_sweep(sweep_text())
    assert sorted(points) == [0.05, 0.1]
    assert points[0.1]["m6"] == {"vds": 0.5, "vdsat": pytest.approx(0.2)}


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    (" i-sweep m1a_vds\n0.1 0.5\n", "no column"),
    (sweep_text().replace("5.000000e-02", "garbled"), "garbled"),
    (sweep_text().rstrip() + " 0.3\n", "values, expected"),
    (sweep_text().replace("2.000000e-01", "nan", 1), "finite"),
    (sweep_text(currents=(0.1, 0.1)), "appears twice"),
])
def test_parse_sweep_fails_on_bad_data(text, message):
    with pytest.raises(StudyError, match=message):
        headroom.parse_sweep(text)


def test_read_case_fails_on_missing_or_garbled_values():
    sweep = headroom.parse_sweep(sweep_text())
    values = operating_values()
    del values["m3p_vdsat"]
    with pytest.raises(StudyError, match="m3p_vdsat"):
        headroom.read_case(values, sweep, TT)
    with pytest.raises(StudyError, match="finite"):
        headroom.read_case(dict(operating_values(), m6_vds=float("inf")), sweep, TT)


def test_headroom_read_case_fails_without_the_pair():
    sweep = headroom.parse_sweep(sweep_text())
    values = operating_values()
    del values["zero_m1b_gds"]
    with pytest.raises(StudyError, match="no value for zero_m1b_gds"):
        headroom.read_case(values, sweep, TT)
    with pytest.raises(StudyError, match="finite"):
        headroom.read_case(dict(operating_values(), zero_m1a_gm=float("nan")), sweep, TT)
    result = headroom.read_case(operating_values(), sweep, TT)
    assert result["zero_pair"]["m1b"] == {"gm": 190e-6, "gds": 3.6e-6, "gmbs": 52e-6, "id": 10e-6}


def test_read_case_fails_on_a_far_off_zero_point():
    sweep = headroom.parse_sweep(sweep_text())
    with pytest.raises(StudyError, match="far-off"):
        headroom.read_case(dict(operating_values(), zero_v_ntop=-300.0), sweep, TT)
    with pytest.raises(StudyError, match="not at vin"):
        headroom.read_case(dict(operating_values(), zero_v_sw=1.0), sweep, TT)


def results_of(margin=0.3, pedestal=10e-6):
    sweep = headroom.parse_sweep(sweep_text(margin=margin))
    results = {}
    for case in headroom.CASES:
        values = dict(operating_values(case, margin), i_pedestal=pedestal)
        results[case.name] = headroom.read_case(values, sweep, case)
    return results


def test_headroom_limits_just_past_the_floor():
    rows = {row["case"].name: row for row in headroom.summary(results_of(margin=0.1001))}
    assert rows["tt"]["headroom_meets"]
    rows = {row["case"].name: row for row in headroom.summary(results_of(margin=0.0999))}
    assert not rows["tt"]["headroom_meets"]
    assert headroom.summary(results_of(pedestal=2e-6))[0]["pedestal_meets"]
    assert not headroom.summary(results_of(pedestal=1.999e-6))[0]["pedestal_meets"]


def test_headroom_least_margin_in_both_orders():
    assert headroom.least({"m3p": 0.08, "m1a": 0.2}) == ("m3p", 0.08)
    assert headroom.least({"m1a": 0.2, "m3p": 0.08}) == ("m3p", 0.08)
    results = results_of()
    for first, second in (("m2b", "mpl"), ("mpl", "m2b")):
        results["ss_cold"]["devices"][first] = {"vds": 0.3, "vdsat": 0.25}
        results["ss_cold"]["devices"][second] = {"vds": 0.3, "vdsat": 0.24}
        row = [row for row in headroom.summary(results) if row["case"].name == "ss_cold"][0]
        assert row["device"] == first and row["margin"] == pytest.approx(0.05)
    with pytest.raises(StudyError):
        headroom.least({})


def test_margins_fail_on_signs_that_disagree():
    with pytest.raises(StudyError, match="disagree"):
        headroom.margins({"m6": {"vds": -0.3, "vdsat": 0.1}})


def test_headroom_document_and_tables():
    results = results_of()
    results["sf_cold"]["pedestal"] = 0.0
    results["sf_cold"]["devices"]["m2b"] = {"vds": 0.01, "vdsat": 0.24}
    text = headroom.document(results, "python -m aracs.study.headroom", datetime.now(timezone.utc), 60.0)
    assert text.startswith("Headroom at full scale\n======================\n")
    assert "``python -m aracs.study.headroom``" in text
    words = " ".join(text.split())
    assert "-230 mV (M2B at sf_cold)" in words
    assert "falls under 2 uA at sf_cold, so M6 is off" in words
    assert "sf_cold  M2B" in text
    for case in headroom.CASES:
        assert case.name in text
    assert text.count("MISSES") == 2


def test_sweep_table_needs_the_same_currents_everywhere():
    results = results_of()
    results["sf"]["sweep"] = headroom.parse_sweep(sweep_text(currents=(0.1, 0.04)))
    with pytest.raises(StudyError, match="swept currents"):
        headroom.sweep_table(results)


STAMP = datetime(2026, 12, 1, 8, 30, tzinfo=timezone.utc)
OTHER_SECTIONS = {"charz": {"terms": {"switch_resistance": "as before"}}, "static": {"terms": {}}}


def data_with_others(tmp_path):
    data = tmp_path / "measured.json"
    for name, content in OTHER_SECTIONS.items():
        measured.write_section(name, content, f"python -m {name}", STAMP, data)
    return data


def test_headroom_section_loads_into_the_model(tmp_path):
    data = data_with_others(tmp_path)
    measured.write_section("headroom", headroom.headroom_section(results_of(), "run"), "python -m h", STAMP, data)
    points = measured.headroom_points(json.loads(data.read_text()))
    assert set(points) == {case.name for case in headroom.CASES}
    assert points["tt"]["m1a"] == {"vds": 0.5, "vdsat": pytest.approx(0.2)}
    assert set(points["sf_cold"]) == set(headroom.DEVICES)


def test_headroom_section_holds_the_pair_at_zero(tmp_path):
    results = results_of()
    results["fs"]["zero_nodes"].update(sp=1.1802, b=1.18, x=0.601, vcc=0.6, c=0.602)
    data = data_with_others(tmp_path)
    measured.write_section("headroom", headroom.headroom_section(results, "run"), "python -m h", STAMP, data)
    points = measured.pair_points(json.loads(data.read_text()))
    assert set(points) == {case.name for case in headroom.CASES}
    assert points["fs"]["nodes"] == {"sw": 1.2, "sp": 1.1802, "b": 1.18, "x": 0.601, "vcc": 0.6, "c": 0.602}
    assert points["tt"]["m1a"] == {"gm": 190e-6, "gds": 3.6e-6, "gmbs": 52e-6, "id": 10e-6}


def test_headroom_document_gives_the_pair():
    results = results_of()
    results["fs"]["zero_nodes"].update(sp=1.1802, b=1.18, x=0.601, vcc=0.6, c=0.602)
    results["fs"]["zero_pair"]["m1b"]["id"] = 10.05e-6
    text = headroom.document(results, "python -m aracs.study.headroom", datetime.now(timezone.utc), 60.0, 50.02e3)
    assert "Pair at zero current\n--------------------" in text
    assert "R_x at 50.02 kOhm" in " ".join(text.split())
    # M1B's finger carries 50 nA more than M1A's at the same 190 uS, 0.2632 mV more V_SG. Less
    # 1.2 mV x 3.6 / 190 of drain term, over 1 + 52 / 190 for the body effect, the model gives
    # 0.1888 mV, whatever R_x takes of it
    model = (0.05e-6 / 190e-6 - 1.2e-3 * 3.6 / 190) / (1 + 52 / 190)
    print(f"headroom: fs model {model * 1e3:+.4f} mV")
    assert f"{model * 1e3:+.4f}" == "+0.1888"
    assert re.search(r"fs +\+0\.2000 +\+0\.1888 +\+1\.000 +578\.0 +579\.2 +10\.0000 / 10\.0500 +190\.0 / 190\.0",
                     text)
    words = " ".join(text.split())
    assert "M1B keeps at least 300 mV at full scale (tt)" in words
    results["ss"]["zero_pair"]["m1a"]["gm"] = 0.0
    with pytest.raises(StudyError, match="gm: must be positive"):
        headroom.document(results, "python -m aracs.study.headroom", datetime.now(timezone.utc), 60.0, 50.02e3)


def test_headroom_takes_r_x_of_the_mismatch_characterisation(tmp_path):
    print("headroom: R_x from section charz", flush=True)
    assert headroom.driver_resistance() == pytest.approx(54.2e3, rel=0.01)
    with pytest.raises(StudyError, match="no driver resistance"):
        headroom.driver_resistance(data_with_others(tmp_path))
    with pytest.raises(StudyError, match="no driver resistance"):
        headroom.driver_resistance(tmp_path / "none.json")


def test_headroom_least_of_a_device_in_both_orders():
    for first, second in (("ss", "sf_cold"), ("sf_cold", "ss")):
        results = results_of()
        results[first]["devices"]["m1b"] = {"vds": 0.3, "vdsat": 0.1}
        results[second]["devices"]["m1b"] = {"vds": 0.3, "vdsat": 0.15}
        assert headroom.least_of(results, "m1b") == (second, pytest.approx(0.15))


def test_headroom_command_writes_its_section_only(tmp_path, monkeypatch, capsys):
    data = data_with_others(tmp_path)
    before = json.loads(data.read_text())
    monkeypatch.setattr(headroom, "study", lambda out, jobs: results_of())
    monkeypatch.setattr(headroom, "driver_resistance", lambda path: 54.2e3)
    doc = tmp_path / "headroom.rst"
    assert headroom.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--data", str(data)]) == 0
    assert "and section headroom of" in capsys.readouterr().out
    after = json.loads(data.read_text())
    assert {name: after[name] for name in OTHER_SECTIONS} == {name: before[name] for name in OTHER_SECTIONS}
    section = after["headroom"]
    assert section["command"].startswith("python -m aracs.study.headroom --out")
    assert section["corners"]["ss_cold"]["run"] == f"{section['command']}, {section['time']}, ss_cold"
    assert doc.read_text().startswith("Headroom at full scale")


def test_headroom_command_leaves_a_garbled_data_file(tmp_path, monkeypatch, capsys):
    data = tmp_path / "measured.json"
    data.write_text("{garbled")
    monkeypatch.setattr(headroom, "study", lambda out, jobs: results_of())
    doc = tmp_path / "headroom.rst"
    assert headroom.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--data", str(data)]) == 1
    assert "garbled JSON" in capsys.readouterr().err
    assert data.read_text() == "{garbled" and not doc.exists()


def test_headroom_run_reads_values_and_sweep(tmp_path):
    values = operating_values()
    text = "\n".join(f"{name} = {value:.6e}" for name, value in values.items())
    program = fake_ngspice(tmp_path, text, files={headroom.SWEEP_FILE: sweep_text()})
    result = headroom.run_case(TT, tmp_path / "out", program, study.NETLIST)
    assert result["pedestal"] == pytest.approx(10e-6)
    assert sorted(result["sweep"]) == [0.05, 0.1]


def test_headroom_run_fails_without_sweep_or_on_exit_code(tmp_path):
    text = "\n".join(f"{name} = {value:.6e}" for name, value in operating_values().items())
    with pytest.raises(StudyError, match="wrote no sweep.txt"):
        headroom.run_case(TT, tmp_path / "out", fake_ngspice(tmp_path, text), study.NETLIST)
    with pytest.raises(SimError, match="exited with 1"):
        headroom.run_case(TT, tmp_path / "out", fake_ngspice(tmp_path, text, code=1), study.NETLIST)
    with pytest.raises(SimError, match="no value for"):
        headroom.run_case(TT, tmp_path / "out", fake_ngspice(tmp_path, "v_sw = 1.1"), study.NETLIST)


def test_study_commands_fail_without_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    for module in (headroom, loop):
        doc, data = tmp_path / "study.rst", tmp_path / "measured.json"
        assert module.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--data", str(data)]) == 1
        assert "model file" in capsys.readouterr().err
        assert not doc.exists() and not data.exists()


# Loop netlist and deck
def test_break_loop_renames_only_the_gates_of_m6():
    text = loop.break_loop(NETLIST, loaded=False)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    for name in study.instances("m6", design.OUTPUT):
        assert lines[name][1:4] == ["ntop", loop.GATE, "b"]
    for device in ("mn", "mpl"):
        assert all(lines[name][1] == "g6" for name in study.instances(device, study.SIZES[device]))
    assert lines["lbreak"][1:] == ["g6", loop.GATE, "1e+06"]
    assert lines["cwire_g1"][1:] == ["g1", "vss", f"{loop.WIRING['g1']:g}"]
    assert text.index("vbreak") < text.index(".ENDS")
    assert "_copy" not in text


def test_break_loop_keeps_the_gate_load_when_loaded():
    text = loop.break_loop(NETLIST, loaded=True)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    for name in M6:
        assert lines[f"{name}_copy"][1:5] == ["ntop_copy", "g6", "b_copy", "b_copy"]
    assert lines["eb_copy"][1:] == ["b_copy", "vss", "b", "vss", "1"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"{M6[-1]} ", "xm7_1 "), "M6 fingers"),
    (lambda text: text.replace(".ENDS", "rextra g6m vss 1\n.ENDS"), "exists already"),
    (lambda text: text.replace(".ENDS", "* end"), "no .ENDS"),
    (lambda text: text.replace(f"{M6[0]} ntop g6 b", f"{M6[0]} ntop g6 sp"), "expected ntop g6 b"),
    (lambda text: text.replace(".SUBCKT csense", ".SUBCKT other"), "one subcircuit csense"),
])
def test_break_loop_fails_on_unexpected_netlist(change, message):
    with pytest.raises(StudyError, match=message):
        loop.break_loop(change(NETLIST), loaded=True)


def test_loop_deck_sweeps_both_currents():
    text, names = loop.deck(TT, "csense_loop.spice")
    assert all(f"print {name}" in text for name in names)
    assert text.count("ac dec 20 100 1e+10") == 2
    assert "alter il dc=0.01" in text and "alter il dc=0.1" in text
    assert "wrdata i10.txt loop_gain" in text and "wrdata i100.txt loop_gain" in text
    assert text.count("@m.xdut.xm1a_") == 2 * design.PAIR["fingers"]


# Loop gain figures
def two_pole(gain=1000.0, first=1e3, second=1e6, points=40):
    frequency = np.logspace(0, 10, 10 * points + 1)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def ac_text(frequency, gain):
    return "\n".join(f" {f:.10e}  {g.real:.10e} {g.imag:.10e} " for f, g in zip(frequency, gain)) + "\n"


def test_loop_figures_match_a_two_pole_loop():
    frequency, gain = two_pole()
    figures = loop.loop_figures(*loop.parse_ac(ac_text(frequency, gain)))
    crossover = brentq(lambda f: abs(1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))) - 1, 1e3, 1e9)
    margin = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6))
    assert figures["dc_gain"] == pytest.approx(1000, rel=1e-3)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["phase_margin"] == pytest.approx(margin, abs=0.3)


def test_loop_figures_fail_on_loops_without_margin():
    frequency, gain = two_pole()
    with pytest.raises(StudyError, match="not negative"):
        loop.loop_figures(frequency, -gain)
    with pytest.raises(StudyError, match="no gain"):
        loop.loop_figures(frequency, gain / 2000)
    with pytest.raises(StudyError, match="no unity-gain crossing"):
        loop.loop_figures(frequency[:100], gain[:100])
    peaked = gain * (1 + 500 * np.exp(-((np.log10(frequency) - 7) ** 2) / 0.01))
    with pytest.raises(StudyError, match="more than once"):
        loop.loop_figures(frequency, peaked)


@pytest.mark.parametrize("text, message", [
    ("1e2 1 0\n1e3 1 0\n", "at least 3"),
    ("1e2 1 0\n1e3 1\n1e4 1 0\n", "expected 3"),
    ("1e2 1 0\n1e3 x 0\n1e4 1 0\n", "garbled"),
    ("1e2 1 0\n1e3 nan 0\n1e4 1 0\n", "not finite"),
    ("1e2 1 0\n1e4 1 0\n1e3 1 0\n", "rising"),
])
def test_parse_ac_fails_on_bad_data(text, message):
    with pytest.raises(StudyError, match=message):
        loop.parse_ac(text)


def op_values(current, v_sw=1.1):
    prefix = loop.tag(current)
    values = {f"{prefix}_v_sw": v_sw, f"{prefix}_r_on": 1.0}
    values.update({f"{prefix}_gm_{device}": 1e-4 for device in loop.GAIN_DEVICES})
    return values


def test_read_point_fails_on_missing_values_and_a_saturated_switch():
    figures = {"dc_gain": 300.0, "crossover_hz": 1e7, "phase_margin": 50.0}
    point = loop.read_point(op_values(0.1), figures, TT, 0.1)
    assert point["switch_resistance"] == 1.0 and point["phase_margin"] == 50.0
    values = op_values(0.1)
    del values["i100_gm_mn"]
    with pytest.raises(StudyError, match="i100_gm_mn"):
        loop.read_point(values, figures, TT, 0.1)
    with pytest.raises(StudyError, match="does not carry"):
        loop.read_point(op_values(0.1, v_sw=0.3), figures, TT, 0.1)


def loop_results(margins):
    results = {}
    for case in loop.CASES:
        for variant in loop.VARIANTS:
            results[loop.key(case.name, variant)] = {
                current: dict(loop.read_point(op_values(current), {"dc_gain": 300.0, "crossover_hz": 1e7,
                                                                  "phase_margin": 70.0}, case, current))
                for current in loop.CURRENTS}
    for (name, current), margin in margins.items():
        results[loop.key(name, "loaded")][current]["phase_margin"] = margin
    return results


def test_least_margin_in_both_orders():
    for first, second in (("ss", "sf"), ("sf", "ss")):
        results = loop_results({(first, 0.1): 30.0, (second, 0.01): 27.0})
        assert loop.least_margin(results) == (second, 0.01, 27.0)
    results = loop_results({})
    del results["tt_loaded"]
    with pytest.raises(StudyError, match="no loaded"):
        loop.least_margin(results)


def test_slowest_crossover_in_both_orders():
    for first, second in (("ff", "fs"), ("fs", "ff")):
        results = loop_results({})
        results[loop.key(first, "loaded")][0.01]["crossover_hz"] = 9e6
        results[loop.key(second, "loaded")][0.1]["crossover_hz"] = 8e6
        results[loop.key("tt", "open")][0.01]["crossover_hz"] = 1e6
        assert loop.slowest(results) == (second, 0.1, 8e6)


def test_loop_document_judges_the_floor():
    stamp = datetime.now(timezone.utc)
    text = loop.document(loop_results({("ss", 0.1): 60.0}), "python -m aracs.study.loop", stamp, 100.0)
    assert text.startswith("B loop gain\n===========\n")
    assert "which meets\nthe floor of 60 deg" in text
    for node, value in loop.WIRING.items():
        assert re.search(rf"^{node} +{value * 1e15:.0f}$", text, re.M)
    text = loop.document(loop_results({("ss", 0.1): 59.9}), "python -m aracs.study.loop", stamp, 100.0)
    assert "59.9 deg (ss at 100 mA), which misses" in text


def test_loop_section_loads_into_the_model(tmp_path):
    data = data_with_others(tmp_path)
    section = loop.loop_section(loop_results({("tt", 0.1): 30.4}), "run")
    measured.write_section("loop", section, "python -m l", STAMP, data)
    points = measured.loop_points(json.loads(data.read_text()))
    assert len(points) == len(loop.CASES) * len(loop.CURRENTS)
    assert measured.values(points["tt, 100 mA"]) == {"dc_gain": 300.0, "crossover_hz": 1e7, "phase_margin": 30.4}
    assert points["sf, 10 mA"]["phase_margin"]["run"] == "run, sf"


def test_loop_command_writes_its_section_only(tmp_path, monkeypatch, capsys):
    data = data_with_others(tmp_path)
    before = json.loads(data.read_text())
    monkeypatch.setattr(loop, "study", lambda out, jobs: loop_results({("ss", 0.1): 48.0}))
    doc = tmp_path / "loop.rst"
    assert loop.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--data", str(data)]) == 0
    assert "least phase margin 48.0 deg at ss" in capsys.readouterr().out
    after = json.loads(data.read_text())
    assert {name: after[name] for name in OTHER_SECTIONS} == {name: before[name] for name in OTHER_SECTIONS}
    assert after["loop"]["points"]["ss, 100 mA"]["phase_margin"]["value"] == 48.0
    assert after["loop"]["command"].startswith("python -m aracs.study.loop --out")


def test_loop_run_reads_values_and_ac_data(tmp_path):
    values = {**op_values(0.01), **op_values(0.1)}
    text = "\n".join(f"{name} = {value:.6e}" for name, value in values.items())
    data = ac_text(*two_pole())
    program = fake_ngspice(tmp_path, text, files={"i10.txt": data, "i100.txt": data})
    points = loop.run_corner(TT, "loaded", tmp_path / "out", program, study.NETLIST)
    assert sorted(points) == [0.01, 0.1]
    assert points[0.1]["dc_gain"] == pytest.approx(1000, rel=1e-3)
    assert f"{M6[0]}_copy" in (tmp_path / "out" / "tt_loaded" / "csense_loop.spice").read_text()
    program = fake_ngspice(tmp_path, text, files={"i10.txt": data})
    with pytest.raises(StudyError, match="wrote no i100.txt"):
        loop.run_corner(TT, "open", tmp_path / "out", program, study.NETLIST)


# Own offset of the pair at the crossings
# Hand reading at zero current. M1A at 10 uA and 200 uS, M1B at 9 uA and 180 uS, g_ds / g_m = 0.02
# and g_mb / g_m = 0.25 in both, 1 mV across R_x = 50 kohm and V_SD 0.5791 V for M1B against
# 0.5780 V for M1A. rx gives 1 mV / 50 kohm / 180 uS = 0.1111 mV, the drains -0.022 mV, and
# 1 / 1.25 of their sum leaves 0.07129 mV of the pair's own offset. The run reads the first finger
# of each half, so the reading holds the device's terms over its finger count.
FINGERS = {device: len(study.instances(device, study.SIZES[device])) for device in ("m1a", "m1b")}
DEVICE_TERMS = {"m1a_id": -10e-6, "m1a_gm": 200e-6, "m1a_gds": 4e-6, "m1a_gmbs": 50e-6,
                "m1b_id": -9e-6, "m1b_gm": 180e-6, "m1b_gds": 3.6e-6, "m1b_gmbs": 45e-6}


def split_reading(**changes):
    reading = {"sp_v": 1.1801, "b_v": 1.18, "x_v": 0.601, "vcc_v": 0.6, "c_v": 0.602}
    reading.update({name: value / FINGERS[name[:3]] for name, value in DEVICE_TERMS.items()})
    reading.update(changes)
    return reading


def crossing_result(**changes):
    return {"figures": {"pair_offset_mv": 0.1}, "sw": {"zero": 1.2, "full": 1.08}, "split": split_reading(**changes)}


def test_own_offset_hand_value():
    own = crossings.own_offset(crossings.REFERENCE, crossing_result(), r_x=50e3)
    expected = (1e-3 / 50e3 / 180e-6 - 0.02 * 1.1e-3) / 1.25 * 1e3
    print(f"crossings: own offset {own:+.5f} mV at R_x 50 kohm", flush=True)
    assert own == pytest.approx(expected, rel=1e-12)
    assert own == pytest.approx(0.0712889, abs=1e-7)

    # Leave the designed split out, however far M1B's finger sits under M1A's
    fingers = FINGERS["m1b"]
    deeper = crossings.own_offset(crossings.REFERENCE,
                                  crossing_result(m1b_id=-5e-6 / fingers, m1b_gm=100e-6 / fingers,
                                                  m1b_gds=2e-6 / fingers, m1b_gmbs=25e-6 / fingers), r_x=50e3)
    print(f"crossings: own offset {deeper:+.5f} mV with M1B's finger at 5 uA", flush=True)
    assert deeper == pytest.approx((1e-3 / 50e3 / 100e-6 - 0.02 * 1.1e-3) / 1.25 * 1e3, rel=1e-12)

    # Turn the driver's error round
    turned = crossings.own_offset(crossings.REFERENCE, crossing_result(x_v=0.599, c_v=0.600), r_x=50e3)
    assert turned == pytest.approx((-1e-3 / 50e3 / 180e-6 - 0.02 * 1.1e-3) / 1.25 * 1e3, rel=1e-12)


def test_own_offset_takes_r_x_of_the_data_file():
    resistance = measured.values(measured.terms(measured.read()))["driver_resistance"]
    own = crossings.own_offset(crossings.REFERENCE, crossing_result())
    print(f"crossings: own offset {own:+.5f} mV at R_x {resistance / 1e3:.2f} kohm of the data file", flush=True)
    assert own == pytest.approx(crossings.own_offset(crossings.REFERENCE, crossing_result(), r_x=resistance),
                                rel=1e-12)
    assert own != pytest.approx(crossings.own_offset(crossings.REFERENCE, crossing_result(), r_x=50e3), rel=1e-3)


def test_own_offset_fails_without_r_x_in_the_data_file(monkeypatch):
    monkeypatch.setattr(measured, "read", lambda path=None: {})
    with pytest.raises(StudyError, match="tt: .*section charz missing"):
        crossings.own_offset(crossings.REFERENCE, crossing_result())


@pytest.mark.parametrize("change, message", [
    (lambda result: result.pop("split"), "no reading of the pair at zero current"),
    (lambda result: result.update(split=None), "no reading of the pair at zero current"),
    (lambda result: result["split"].pop("sp_v"), "V\\(sp\\) at zero"),
    (lambda result: result["split"].pop("vcc_v"), "V\\(vcc\\) at zero"),
    (lambda result: result["split"].pop("m1a_gmbs"), "gmbs of m1a"),
    (lambda result: result["split"].pop("m1b_id"), "id of m1b"),
    (lambda result: result["split"].update(x_v=float("nan")), "V\\(x\\) at zero"),
    (lambda result: result["split"].update(m1a_id=float("nan")), "id of m1a"),
    (lambda result: result["split"].update(m1b_gm=float("inf")), "gm of m1b"),
    (lambda result: result["split"].update(c_v="0.602"), "V\\(c\\) at zero"),
    (lambda result: result["split"].update(m1b_gds=None), "gds of m1b"),
    (lambda result: result["split"].update(m1b_id=0.0), "m1b carries no current"),
    (lambda result: result["split"].update(m1a_id=0.0), "m1a carries no current"),
    (lambda result: result["split"].update(m1a_gm=0.0), "gm: must be positive"),
    (lambda result: result["split"].update(m1b_gm=-1.875e-6), "gm: must be positive"),
    (lambda result: result["split"].update(m1b_gmbs=-1e-9), "gmbs: must not be negative"),
], ids=["no split", "split None", "no sp", "no vcc", "no gmbs of m1a", "no id of m1b", "NaN x", "NaN id of m1a",
        "infinite gm of m1b", "text c", "gds of m1b None", "zero id of m1b", "zero id of m1a", "zero gm of m1a",
        "negative gm of m1b", "negative gmbs of m1b"])
def test_own_offset_fails_on_missing_or_garbled_readings(change, message):
    result = crossing_result()
    change(result)
    with pytest.raises(StudyError, match=f"tt: .*{message}"):
        crossings.own_offset(crossings.REFERENCE, result, r_x=50e3)


@pytest.mark.parametrize("resistance", [0.0, -50e3, float("nan"), "50k"])
def test_own_offset_fails_on_a_garbled_r_x(resistance):
    with pytest.raises(StudyError, match="tt: R_x"):
        crossings.own_offset(crossings.REFERENCE, crossing_result(), r_x=resistance)


def summary_rows(offsets):
    rows = {case.name: {"m1b": {"zero": 0.4, "full": 0.3}, "own_offset_mv": 0.1, "least": {"zero": ("m3b", 0.1)}}
            for case in crossings.CASES}
    for name, offset in offsets.items():
        rows[name]["own_offset_mv"] = offset
    return rows


@pytest.mark.parametrize("offsets, named", [
    ({"fs_hot": crossings.OFFSET_LIMIT_MV}, True),
    ({"ff_hot": -crossings.OFFSET_LIMIT_MV * 1.01}, True),
    ({"ff_hot": crossings.OFFSET_LIMIT_MV * 0.99}, False),
    ({"ss_cold": crossings.OFFSET_LIMIT_MV * 2}, False),
    ({"ss_cold": crossings.OFFSET_LIMIT_MV * 2, "fs_hot": crossings.OFFSET_LIMIT_MV * 3}, True),
    ({}, False),
], ids=["fs at the target", "ff turned past", "ff just under", "cold only", "cold and hot", "none over"])
def test_findings_name_the_higher_supply_only_when_a_hot_case_is_over(monkeypatch, offsets, named):
    monkeypatch.setattr(crossings, "summaries", lambda results: summary_rows(offsets))
    text = " ".join(crossings.findings({}).split())
    assert (crossings.HIGH_SUPPLY_NOTE in text) is named
