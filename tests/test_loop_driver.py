"""Tests of the g1 driver loop in the loop study."""

import json
import re
import stat
from datetime import datetime, timezone

import numpy as np
import pytest

from aracs import design, study
from aracs.model import measured
from aracs.study import StudyError, loop

TT = study.SIGNOFF_CASES[0]
NETLIST = study.NETLIST.read_text()
M1B = study.instances("m1b", design.PAIR)
M1A = study.instances("m1a", design.PAIR)
ON_SP = design.PAIR_SP_FINGERS
STAMP = datetime(2026, 12, 1, 8, 30, tzinfo=timezone.utc)


def say(text):
    print(f"loop driver: {text}", flush=True)


def fake_ngspice(tmp_path, text, files=None):
    """A stand-in for ngspice that prints text and writes files into the run folder."""
    script = tmp_path / "fake_ngspice"
    writes = "".join(f"cat > '{name}' <<'DATA'\n{body}\nDATA\n" for name, body in (files or {}).items())
    script.write_text(f"#!/bin/sh\n{writes}cat <<'EOF'\n{text}\nEOF\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}


# Break
def test_break_moves_exactly_the_gates_of_m1b():
    say("open break")
    text = loop.break_driver(NETLIST, loaded=False)
    lines = elements(text)

    # The last fingers of M1B take their source from A
    for name in M1B[:ON_SP]:
        assert lines[name][1:5] == ["x", loop.DRIVER_GATE, "sp", "vin"]
    for name in M1B[ON_SP:]:
        assert lines[name][1:5] == ["x", loop.DRIVER_GATE, "sw", "vin"]
    assert len(M1B[ON_SP:]) == design.PAIR_A_FINGERS
    for name in M1A:
        assert lines[name][2] == "g1"
    before, after = NETLIST.splitlines(), text.splitlines()
    end = next(index for index, line in enumerate(before) if line.upper().startswith(".ENDS"))
    changed = [old.split()[0] for old, new in zip(before[:end], after[:end]) if old.split() != new.split()]
    assert sorted(changed) == sorted(M1B)
    assert after[len(after) - len(before) + end:] == before[end:]
    assert lines["lbreak"][1:] == ["g1", loop.DRIVER_GATE, "1e+06"]
    assert lines["cbreak"][1:] == [loop.DRIVER_GATE, loop.DRIVER_SOURCE, "1"]
    assert lines["cwire_g1"][1:] == ["g1", "vss", f"{loop.WIRING['g1']:g}"]
    assert text.index("vbreak") < text.index(".ENDS")
    assert "_copy" not in text


def test_loaded_copies_only_in_the_loaded_variant():
    say("loaded break")
    lines = elements(loop.break_driver(NETLIST, loaded=True))
    for name in M1B[:ON_SP]:
        assert lines[f"{name}_copy"][1:5] == ["x_copy", "g1", "sp_copy", "vin"]
    for name in M1B[ON_SP:]:
        assert lines[f"{name}_copy"][1:5] == ["x_copy", "g1", "sw_copy", "vin"]
    assert lines["ex_copy"][1:] == ["x_copy", "vss", "x", "vss", "1"]
    assert lines["esp_copy"][1:] == ["sp_copy", "vss", "sp", "vss", "1"]
    assert lines["esw_copy"][1:] == ["sw_copy", "vss", "sw", "vss", "1"]
    assert len([name for name in lines if name.endswith("_copy")]) == len(M1B) + 3
    open_lines = elements(loop.break_driver(NETLIST, loaded=False))
    assert not [name for name in open_lines if name.endswith("_copy")]


def on_source(text, names, net):
    """Return the netlist with the named fingers of M1B moved onto another source net."""
    for name in names:
        text = re.sub(rf"^({name} x g1) \S+", rf"\1 {net}", text, flags=re.M)
    return text


def test_sources_that_each_loop_allows():
    say("sources of the loops")
    assert loop.DRIVER_LOOP.allowed_sources == ("sp", "sw")
    assert loop.B_LOOP.allowed_sources == (loop.B_LOOP.pins[2],) == ("b",)


def test_break_takes_a_finger_on_sw_wherever_it_sits():
    # A finger that the schematic has on sp, moved onto sw, follows A in its copy
    say("break with the first finger of M1B on sw")
    lines = elements(loop.break_driver(on_source(NETLIST, M1B[:1], "sw"), loaded=True))
    assert lines[M1B[0]][1:5] == ["x", loop.DRIVER_GATE, "sw", "vin"]
    assert lines[f"{M1B[0]}_copy"][1:5] == ["x_copy", "g1", "sw_copy", "vin"]
    assert lines[f"{M1B[1]}_copy"][1:5] == ["x_copy", "g1", "sp_copy", "vin"]


def test_break_copies_only_the_sources_in_use():
    # Every finger on sp needs no copy of A, and every finger on sw no copy of sp
    for net, other in (("sp", "sw"), ("sw", "sp")):
        say(f"loaded break with every finger of M1B on {net}")
        lines = elements(loop.break_driver(on_source(NETLIST, M1B, net), loaded=True))
        assert lines[f"e{net}_copy"][1:] == [f"{net}_copy", "vss", net, "vss", "1"]
        assert f"e{other}_copy" not in lines
        assert all(lines[f"{name}_copy"][3] == f"{net}_copy" for name in M1B)


@pytest.mark.parametrize("net", ["b", "vin", "x", "c", "g1", "ntop", "vss"])
@pytest.mark.parametrize("finger", [M1B[0], M1B[-1]])
def test_break_refuses_a_finger_on_another_source(net, finger):
    say(f"break with {finger} on {net}")
    for loaded in (False, True):
        with pytest.raises(StudyError, match=rf"{finger} has d g s x g1 {net}, expected x g1 sp or sw"):
            loop.break_driver(on_source(NETLIST, [finger], net), loaded=loaded)


def test_b_loop_break_has_no_driver_break():
    say("B loop break")
    for loaded in (False, True):
        text = loop.break_loop(NETLIST, loaded)
        assert loop.DRIVER_GATE not in text.split()
        assert all(elements(text)[name][2] == "g1" for name in M1B)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(rf"^{M1B[-1]} .*\n", "", text, flags=re.M), f"M1B fingers {M1B[0]}, "),
    (lambda text: re.sub(r"^xm1b_\d+ .*\n", "", text, flags=re.M), "M1B fingers none"),
    (lambda text: text.replace(f"{M1B[0]} x g1 sp", f"{M1B[0]} g1 g1 sp"), "expected x g1 sp"),
    (lambda text: text.replace(f"{M1B[3]} x g1 sp", f"{M1B[3]} x g1 b"), "expected x g1 sp"),
    (lambda text: text.replace(".ENDS", "rextra g1m vss 1\n.ENDS"), "exists already"),
    (lambda text: text.replace(".ENDS", "xextra n1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ENDS"),
     "xextra is on g1"),
    (lambda text: text.replace(".ENDS", "* end"), "no .ENDS"),
    (lambda text: text.replace(".SUBCKT csense", ".SUBCKT other"), "one subcircuit csense"),
])
def test_break_fails_on_unexpected_netlist(change, message):
    say(f"break on a netlist with {message}")
    with pytest.raises(StudyError, match=message):
        loop.break_driver(change(NETLIST), loaded=True)


def test_break_fails_on_wiring_of_a_missing_net(monkeypatch):
    say("wiring on a missing net")
    monkeypatch.setitem(loop.WIRING, "nonet", 1e-15)
    for variant in loop.VARIANTS:
        with pytest.raises(StudyError, match="wiring net nonet"):
            loop.cut_loop(NETLIST, loop.variant_loop(variant), variant.endswith("loaded"))


def test_wiring_entries_need_no_other_change(monkeypatch):
    say("wiring of x, vcc and oa")
    wiring = {name: value for name, value in loop.WIRING.items() if name != "tail"}
    monkeypatch.setattr(loop, "WIRING", {**wiring, "x": 300e-15, "vcc": 120e-15, "oa": 40e-15})
    for variant in loop.VARIANTS:
        lines = elements(loop.cut_loop(NETLIST, loop.variant_loop(variant), variant.endswith("loaded")))
        assert lines["cwire_x"][1:] == ["x", "vss", "3e-13"]
        assert lines["cwire_oa"][1:] == ["oa", "vss", "4e-14"]
    text = loop.document(loop_results({}), "python -m aracs.study.loop", STAMP, 10.0)
    assert re.search(r"^vcc +120$", text, re.M)
    assert "The driver's ``tail`` has no entry" in text
    monkeypatch.setitem(loop.WIRING, "tail", 10e-15)
    assert "no entry" not in loop.document(loop_results({}), "python -m aracs.study.loop", STAMP, 10.0)


def test_variants_pick_their_loop():
    say("variants")
    assert loop.variant_loop("loaded") is loop.B_LOOP
    assert loop.variant_loop("driver_open") is loop.DRIVER_LOOP
    with pytest.raises(StudyError, match="not one of"):
        loop.variant_loop("driver")


def test_driver_deck_reads_the_loop_at_g1():
    say("deck")
    text, names = loop.deck(TT, "csense_loop.spice", loop.DRIVER_LOOP)
    assert text.count(f"let loop_gain = -v(xdut.g1) / v(xdut.{loop.DRIVER_GATE})") == 2
    assert "wrdata i10.txt loop_gain" in text and "wrdata i100.txt loop_gain" in text
    assert names == loop.deck(TT, "csense_loop.spice")[1]


# Results and document
def op_values(current):
    prefix = loop.tag(current)
    values = {f"{prefix}_v_sw": 1.1, f"{prefix}_r_on": 1.0}
    values.update({f"{prefix}_gm_{device}": 1e-4 for device in loop.GAIN_DEVICES})
    return values


def loop_results(margins):
    results = {}
    for case in loop.CASES:
        for variant in loop.VARIANTS:
            results[loop.key(case.name, variant)] = {
                current: loop.read_point(op_values(current), {"dc_gain": 350.0, "crossover_hz": 1.8e6,
                                                              "phase_margin": 70.0}, case, current)
                for current in loop.CURRENTS}
    for (name, variant, current), margin in margins.items():
        results[loop.key(name, variant)][current]["phase_margin"] = margin
    return results


def test_driver_least_margin_in_both_orders():
    for first, second in (("ff", "sf"), ("sf", "ff")):
        say(f"least driver margin, {first} before {second}")
        results = loop_results({(first, "driver_loaded", 0.1): 66.0, (second, "driver_loaded", 0.01): 64.5,
                                ("tt", "driver_open", 0.01): 50.0, ("ss", "loaded", 0.1): 40.0})
        assert loop.least_margin(results, "driver_loaded") == (second, 0.01, 64.5)
        assert loop.least_margin(results) == ("ss", 0.1, 40.0)


def test_driver_least_margin_fails_on_missing_or_bad_results():
    say("least driver margin without results")
    results = loop_results({})
    del results["fs_driver_loaded"]
    with pytest.raises(StudyError, match="fs: no driver_loaded loop result"):
        loop.least_margin(results, "driver_loaded")
    results = loop_results({})
    del results["sf_driver_loaded"][0.1]
    with pytest.raises(StudyError, match="at 100 mA"):
        loop.least_margin(results, "driver_loaded")
    results = loop_results({("ss", "driver_loaded", 0.1): float("nan")})
    with pytest.raises(StudyError, match="finite"):
        loop.least_margin(results, "driver_loaded")


def test_document_gives_the_driver_table_and_judges_the_floor():
    say("document at the floor")
    results = loop_results({("ss", "driver_loaded", 0.1): 60.0, ("ss", "driver_open", 0.1): 52.3})
    results["ss_driver_loaded"][0.1]["crossover_hz"] = 1.49e6
    text = loop.document(results, "python -m aracs.study.loop", STAMP, 100.0)
    section = text[text.index("Driver loop\n-----------\n"):]
    assert "60.0 deg (ss at 100 mA), which\nmeets the same floor of 60 deg" in section
    assert re.search(r"^ss +100 +350 +1\.80 +52\.3 +1\.49 +60\.0$", section, re.M)
    rows = [line for line in section.splitlines() if re.match(r"(tt|ff|ss|fs|sf) ", line)]
    assert len(rows) == len(loop.CASES) * len(loop.CURRENTS)
    assert "the 20 runs took 100 s" in text
    say("document just under the floor")
    results = loop_results({("ss", "driver_loaded", 0.1): 59.9})
    section = loop.document(results, "python -m aracs.study.loop", STAMP, 100.0).split("Driver loop\n")[1]
    assert "59.9 deg (ss at 100 mA), which\nmisses the same floor" in section


def test_document_fails_without_driver_results():
    say("document without driver results")
    results = {name: points for name, points in loop_results({}).items() if "driver" not in name}
    with pytest.raises(StudyError, match="no driver_loaded"):
        loop.document(results, "python -m aracs.study.loop", STAMP, 100.0)


def test_command_keeps_section_loop_to_the_b_loop(tmp_path, monkeypatch, capsys):
    say("command")
    data = tmp_path / "measured.json"
    monkeypatch.setattr(loop, "study", lambda out, jobs: loop_results({("fs", "driver_loaded", 0.01): 61.2}))
    doc = tmp_path / "loop.rst"
    assert loop.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--data", str(data)]) == 0
    assert "driver loop: least phase margin 61.2 deg at fs, 10 mA" in capsys.readouterr().out
    points = json.loads(data.read_text())["loop"]["points"]
    assert len(points) == len(loop.CASES) * len(loop.CURRENTS)
    assert measured.values(points["fs, 10 mA"])["phase_margin"] == 70.0
    assert "Driver loop\n-----------\n" in doc.read_text()


# Runs
def two_pole(gain=350.0, first=5e3, second=8e6, points=40):
    frequency = np.logspace(2, 10, 8 * points + 1)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def ac_text(frequency, gain):
    return "\n".join(f" {f:.10e}  {g.real:.10e} {g.imag:.10e} " for f, g in zip(frequency, gain)) + "\n"


def test_driver_run_reads_values_and_ac_data(tmp_path):
    say("driver run")
    values = {**op_values(0.01), **op_values(0.1)}
    text = "\n".join(f"{name} = {value:.6e}" for name, value in values.items())
    data = ac_text(*two_pole())
    program = fake_ngspice(tmp_path, text, files={"i10.txt": data, "i100.txt": data})
    points = loop.run_corner(TT, "driver_loaded", tmp_path / "out", program, study.NETLIST)
    assert points[0.01]["dc_gain"] == pytest.approx(350, rel=1e-3)
    folder = tmp_path / "out" / "tt_driver_loaded"
    assert f"{M1B[0]}_copy" in (folder / "csense_loop.spice").read_text()
    assert f"v(xdut.{loop.DRIVER_GATE})" in (folder / "loop.sp").read_text()


def test_driver_run_fails_on_missing_or_garbled_ac_data(tmp_path):
    values = {**op_values(0.01), **op_values(0.1)}
    text = "\n".join(f"{name} = {value:.6e}" for name, value in values.items())
    data = ac_text(*two_pole())
    say("driver run without i100.txt")
    program = fake_ngspice(tmp_path, text, files={"i10.txt": data})
    with pytest.raises(StudyError, match="wrote no i100.txt"):
        loop.run_corner(TT, "driver_open", tmp_path / "out", program, study.NETLIST)
    say("driver run with a garbled i10.txt")
    program = fake_ngspice(tmp_path, text, files={"i10.txt": data.replace("e+02", "e+0x", 1), "i100.txt": data})
    with pytest.raises(StudyError, match="i10.txt: AC data: line 1 is garbled"):
        loop.run_corner(TT, "driver_open", tmp_path / "out", program, study.NETLIST)
    say("driver run on a positive loop")
    frequency, gain = two_pole()
    program = fake_ngspice(tmp_path, text, files={"i10.txt": data, "i100.txt": ac_text(frequency, -gain)})
    with pytest.raises(StudyError, match="i100.txt: loop gain: .* not negative"):
        loop.run_corner(TT, "driver_loaded", tmp_path / "out", program, study.NETLIST)
