"""Tests of the tap tree study."""

import json
import shutil
import stat
from datetime import datetime, timezone

import pytest

from aracs import design
from aracs.model import InputError, budgets, measured
from aracs.sim import SimError
from aracs.study import NETLIST, SIGNOFF_CASES, StudyError, ngspice, tree

TT = SIGNOFF_CASES[0]
TEXT = NETLIST.read_text()
COUNTS = {"rs": 1, "rl": 77, "mt": 62, "mip": 5, "min": 5}
STAMP = datetime(2026, 12, 1, 8, 30, tzinfo=timezone.utc)


def fake_ngspice(tmp_path, text, code=0):
    """A stand-in for ngspice that prints text."""
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def printout(codes=(0, 1), skip=(), extra=""):
    lines = []
    for code in codes:
        for name, value in ((f"tau_{code}", 2.4e-9 - code * 1e-11), (f"source_{code}", 8600.0 + code),
                            (f"tap_{code}", 4800.0 - code)):
            if name not in skip:
                lines.append(f"{name} = {value:.10e}")
    return "\n".join(lines) + extra


def without(group):
    pattern = tree.GROUPS[group]
    return "\n".join(line for line in TEXT.splitlines() if not (line.split() and pattern.fullmatch(line.split()[0])))


# Instances of the passive part
def test_part_keeps_exactly_the_wanted_instances():
    print("tree: selecting the passive part of the schematic", flush=True)
    groups = tree.select(TEXT)
    assert {group: len(lines) for group, lines in groups.items()} == COUNTS
    names = {line.split()[0] for lines in groups.values() for line in lines}
    assert names == set().union(*tree.expected_names().values())
    assert not any(name.startswith(("xm6", "xrc", "xrt", "xrx", "xrz")) for name in names)


@pytest.mark.parametrize("group", list(tree.GROUPS))
def test_part_fails_when_a_group_is_missing(group):
    print(f"tree: netlist without x{group}", flush=True)
    with pytest.raises(StudyError, match=f"netlist has no x{group} instances"):
        tree.select(without(group))


def test_part_fails_on_a_missing_or_extra_instance():
    lines = [line for line in TEXT.splitlines() if not line.startswith("xrl5 ")]
    with pytest.raises(StudyError, match="netlist lacks xrl5"):
        tree.select("\n".join(lines))
    extra = TEXT.replace(".ENDS", "xmt5_0a out trimb4 tr3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ENDS")
    with pytest.raises(StudyError, match="xmt5_0a, which design.py does not draw"):
        tree.select(extra)


def test_part_fails_when_another_device_sits_on_its_nets():
    for net in ("tap50", "out", "tr2_1", "trimb3"):
        extra = TEXT.replace(".ENDS", f"xextra {net} vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ENDS")
        with pytest.raises(StudyError, match=f"xextra sits on {net},"):
            tree.select(extra)

    # M6 on ntop is the current that the study drives
    tree.select(TEXT.replace(".ENDS", "xextra ntop vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ENDS"))


# Deck
def test_deck_drives_both_copies_and_sets_every_code():
    text, names = tree.deck(tree.select(TEXT), TT, 0.1)
    lines = text.splitlines()
    assert lines[0] == "* tap tree study, tt: tt, 27 C, 1.2 V"
    assert "isense 0 ntop dc 0.0001125 ac 1" in lines and "icopy 0 copy_ntop dc 0.0001125 ac 1" in lines
    assert "cload out 0 2e-13" in lines and "itest 0 out dc 0" in lines
    assert "itest31 0 copy_ntop dc 0" in lines and "itest0 0 copy_tap46 dc 0" in lines
    assert lines.count("ac lin 3 1e+06 3e+06") == 32
    assert "alter vtrim4 dc = 1.2" in lines and "alter vtrim0 dc = 0" in lines
    assert "let ratio = v(out) / v(copy_tap62)" in lines
    assert len(names) == 96 and len(set(names)) == 96

    # The bare copy holds the sense resistor and the ladder alone
    start = lines.index(".subckt ladder_copy ntop vss " + " ".join(f"tap{joint}" for joint in range(46, 77)))
    body = lines[start + 1:lines.index(".ends", start)]
    assert len(body) == 78 and all(line.startswith(("xrs ", "xrl")) for line in body)
    part = lines[lines.index(".subckt tree_part ntop out vdda vss trim[4] trim[3] trim[2] trim[1] trim[0]") + 1:]
    assert len(part[:part.index(".ends")]) == sum(COUNTS.values())


def test_sense_current_adds_the_pedestal():
    assert tree.PEDESTAL == pytest.approx(12.5e-6)
    assert tree.sense_current(0.01) == pytest.approx(22.5e-6)
    assert tree.sense_current(0.1) == pytest.approx(112.5e-6)


# Printed values
def test_run_reads_every_code(tmp_path):
    program = fake_ngspice(tmp_path, printout())
    outputs = tree.run_point(TT, 0.1, tmp_path / "out", program, tree.select(TEXT), (0, 1))
    assert outputs[1].tau == pytest.approx(2.39e-9)
    assert outputs[1].tree == pytest.approx(8601.0 - 4799.0)
    assert outputs[0].capacitance == pytest.approx(2.4e-9 / 8600.0)


@pytest.mark.parametrize("text, message", [
    (printout(skip=("tap_1",)), "no value for tap_1"),
    (printout(skip=("tau_0",), extra="\ntau_0 = 2.4e-09x"), "tau_0 has no number"),
    (printout(extra="\nsource_1 = 8601"), "source_1 is printed twice"),
    (printout(skip=("tau_1",), extra="\ntau_1 = nan"), "tau_1 is not finite"),
])
def test_run_fails_on_missing_garbled_or_repeated_values(tmp_path, text, message):
    print(f"tree: printout that must fail with {message!r}", flush=True)
    with pytest.raises(SimError, match=message):
        tree.run_point(TT, 0.1, tmp_path / "out", fake_ngspice(tmp_path, text), tree.select(TEXT), (0, 1))


def test_run_fails_when_ngspice_fails(tmp_path):
    with pytest.raises(SimError, match="exited with 1"):
        tree.run_point(TT, 0.1, tmp_path / "out", fake_ngspice(tmp_path, printout(), 1), tree.select(TEXT), (0, 1))


def test_run_fails_on_a_value_no_tree_gives(tmp_path):
    text = printout(skip=("tau_1",), extra="\ntau_1 = -1e-10")
    with pytest.raises(StudyError, match="code 1: tau_out = -1e-10, expected a positive value"):
        tree.run_point(TT, 0.1, tmp_path / "out", fake_ngspice(tmp_path, text), tree.select(TEXT), (0, 1))


# Figures
@pytest.mark.parametrize("tap, passes", [(4000.99, True), (4001.01, False)])
def test_negative_tree_resistance_just_past_the_tolerance(tap, passes):
    if passes:
        assert tree.output_of(3, 1e-9, 4000.0, tap).tree == pytest.approx(4000.0 - tap)
    else:
        with pytest.raises(StudyError, match="code 3: R_tree = -1.01 ohm, below -1 ohm"):
            tree.output_of(3, 1e-9, 4000.0, tap)


def outputs(taus):
    return {code: tree.Output(tau, 8000.0, 4000.0) for code, tau in taus.items()}


def test_worst_code_in_both_orders():
    assert tree.worst(outputs({0: 2.0e-9, 16: 2.1e-9}))[0] == 16
    assert tree.worst(outputs({16: 2.1e-9, 0: 2.0e-9}))[0] == 16
    assert tree.worst(outputs({0: 2.1e-9, 16: 2.0e-9}))[0] == 0
    assert tree.worst(outputs({16: 2.0e-9, 0: 2.1e-9}))[0] == 0


def test_worst_code_on_a_tie_is_the_lowest():
    assert tree.worst(outputs({7: 2.0e-9, 3: 2.0e-9, 9: 1.0e-9}))[0] == 3
    assert tree.worst(outputs({3: 2.0e-9, 7: 2.0e-9, 9: 1.0e-9}))[0] == 3


def test_worst_code_fails_without_codes():
    with pytest.raises(StudyError, match="worst code"):
        tree.worst({})


# Section of the data file
def fake_results():
    results = {}
    for case in tree.CASES:
        for current in tree.CURRENTS:
            worst = 4 if case.name == "tt" else 0
            results[case.name, current] = {
                code: tree.Output((2.5e-9 if code == worst else 2.0e-9) + current * 1e-9, 8600.0 + code, 4800.0 - code)
                for code in tree.CODES}
    return results


def data_copy(tmp_path, results=None):
    path = tmp_path / "measured.json"
    shutil.copy(measured.DATA, path)
    content = tree.section(fake_results() if results is None else results, "test run")
    measured.write_section("tree", content, "python -m aracs.study.tree", STAMP, path)
    return path


def test_section_reads_back(tmp_path):
    data = measured.read(data_copy(tmp_path))
    corners = measured.tree_corners(data)
    assert set(corners) == set(measured.TREE_CORNERS)
    tt = measured.values(corners["tt"]["100ma"])
    assert tt["worst_code"] == 4 and tt["tau_out"] == pytest.approx(2.6e-9)
    assert tt["r_tree"] == pytest.approx(8604.0 - 4796.0) and tt["c_eff"] == pytest.approx(2.6e-9 / 8604.0)
    assert measured.values(corners["ff"]["10ma"])["worst_code"] == 0
    codes = measured.tree_codes(data)
    assert set(codes["10ma"]) == set(range(32)) and codes["10ma"][4] == pytest.approx(2.51e-9)
    assert measured.tree_load(data) == pytest.approx(200e-15)


def edited(tmp_path, change):
    path = data_copy(tmp_path)
    data = json.loads(path.read_text())
    change(data["tree"])
    path.write_text(json.dumps(data))
    return measured.read(path)


@pytest.mark.parametrize("change, reader, message", [
    (lambda block: block["corners"].pop("sf"), measured.tree_corners, "tree: corner sf missing"),
    (lambda block: block["corners"]["tt"]["10ma"].pop("r_tap"), measured.tree_corners, "term r_tap missing"),
    (lambda block: block["corners"]["ss"]["100ma"]["worst_code"].update(value=4.5), measured.tree_corners,
     "4.5 is not a trim code"),
    (lambda block: block["corners"]["ss"]["100ma"]["worst_code"].update(value=32), measured.tree_corners,
     "32 is not a trim code"),
    (lambda block: block["corners"]["tt"]["100ma"]["tau_out"].update(unit="F"), measured.tree_corners,
     "expected 's'"),
    (lambda block: block["codes"]["100ma"].pop("31"), measured.tree_codes, "term 31 missing"),
    (lambda block: block["codes"]["10ma"]["7"].update(value="2.1n"), measured.tree_codes, "expected a number"),
    (lambda block: block.pop("codes"), measured.tree_codes, "tree: no codes"),
    (lambda block: block.pop("load_capacitance"), measured.tree_load, "load_capacitance missing"),
])
def test_section_fails_on_missing_or_garbled_entries(tmp_path, change, reader, message):
    with pytest.raises(InputError, match=message):
        reader(edited(tmp_path, change))


def test_study_that_cannot_run_fails_and_leaves_the_data(tmp_path, monkeypatch, capsys):
    path = tmp_path / "measured.json"
    shutil.copy(measured.DATA, path)
    before = path.read_text()

    def broken(*args, **kwargs):
        raise SimError("ngspice exited with 1")

    monkeypatch.setattr(tree, "study", broken)
    assert tree.main(["--out", str(tmp_path / "runs"), "--data", str(path)]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert path.read_text() == before


def test_study_refuses_more_than_two_runs_at_once(tmp_path):
    with pytest.raises(StudyError, match="--jobs must be 1 to 2"):
        tree.study(tmp_path, jobs=3)
    with pytest.raises(StudyError, match="--jobs must be 1 to 2"):
        tree.sizing(tmp_path, jobs=0)


# Sizing attempts
def test_sizing_netlist_changes_the_tree_alone():
    print("tree: netlist of attempt (a)", flush=True)
    drawn = design.TREE
    text = tree.netlist_with(tree.ATTEMPTS["a"])
    assert design.TREE is drawn
    switches = [line for line in text.splitlines() if line.startswith("xmt")]
    assert len(switches) == 62 and all(" w=4 l=0.35 " in line for line in switches)
    others = [line for line in text.splitlines() if not line.startswith("xmt")]
    assert others == [line for line in TEXT.splitlines() if not line.startswith("xmt")]


def test_sizing_netlist_restores_the_tree_after_a_failure(monkeypatch):
    from aracs.schematic import csense

    def broken():
        assert design.TREE["l"] == 0.35
        raise RuntimeError("generator failed")

    drawn = design.TREE
    monkeypatch.setattr(csense, "netlist", broken)
    with pytest.raises(RuntimeError, match="generator failed"):
        tree.netlist_with(tree.ATTEMPTS["a"])
    assert design.TREE is drawn


# Hand calculation
def test_short_in_place_of_the_tree_gives_r_tap_times_the_load(tmp_path):
    # A 1 mOhm resistor from tap 46 to out leaves R_tap and the load as the only time constant
    print("tree: running the part with the tree shorted at tt, 100 mA", flush=True)
    groups = tree.select(TEXT)
    groups["mt"] = ["rshort tap46 out 1m"]
    output = tree.run_point(TT, 0.1, tmp_path, ngspice(), groups, (0,))[0]
    print(f"tree: R_tap {output.tap:.1f} ohm, tau_out {output.tau * 1e9:.4f} ns, "
          f"R_tap x 200 fF {output.tap * 200e-15 * 1e9:.4f} ns", flush=True)
    assert output.tau == pytest.approx(output.tap * 200e-15, rel=0.01)
    assert output.tree == pytest.approx(0.0, abs=0.1)


# A listed miss: the row aracs:miss:tree_time_constant in signoff/pending keeps it
@pytest.mark.xfail(strict=True, reason="aracs:miss:tree_time_constant: the drawn tree gives 2.16 to 2.63 ns at "
                   "its worst code against the 1.5 ns target, and five series pass gates cannot reach it")
def test_output_time_constant_meets_the_target_at_every_corner():
    corners = measured.tree_corners(measured.read())
    worst = max((terms["tau_out"]["value"], corner, point)
                for corner, points in corners.items() for point, terms in points.items())
    print(f"worst output time constant {worst[0] * 1e9:.3f} ns at {worst[1]}, {worst[2]}")
    assert worst[0] <= budgets.OUTPUT_TAU_LIMIT
