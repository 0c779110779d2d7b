"""Trim bench on a stand-in ngspice."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from aracs import calibrate

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim.py"
STATIC = ROOT / "benches" / "static.sp"

spec = importlib.util.spec_from_file_location("trim_bench", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

RESET_PRINT = "reset_v0_v = 2.520000000e-02\nreset_v100_v = 2.452000000e-01\nreset_gain_vpa = 2.200000000e+00\n"
CHOSEN_PRINT = "chosen_v0_v = 2.276000000e-02\nchosen_v100_v = 2.217000000e-01\nchosen_gain_vpa = 1.990000000e+00\n"
RESET = {"v0_v": 0.0252, "v100_v": 0.2452, "gain_vpa": 2.2}

FAKE_NGSPICE = """#!/bin/sh
here=$(dirname "$0")
deck=${2%.sp}
echo "$PWD $2" >> "$here/calls"
test -f .spiceinit || { echo "no .spiceinit" >&2; exit 9; }
cat "$here/$deck.out"
if [ -f "$here/$deck.status" ]; then exit "$(cat "$here/$deck.status")"; fi
exit 0
"""


# Deck
def test_circuit_from_static_bench():
    print("trim bench: circuit text of the static bench")
    body = trim.circuit(STATIC.read_text())
    assert body[0].startswith(".param ib")
    assert not any(line.startswith("*") and "static transfer" in line for line in body)
    assert not any(line.strip().lower() in (".control", ".endc", ".end") for line in body)
    assert not any(trim.VDD_PARAM.match(line) for line in body)
    for source in ("vtrim4 trim4 0 {vdd}", "vtrim3 trim3 0 0", "vtrim0 trim0 0 0"):
        assert source in body
    assert any(line.startswith(".nodeset") for line in body)
    assert any(line.startswith(".save") for line in body)


def test_deck_order():
    print("trim bench: includes first, the same circuit in both decks")
    body = trim.circuit(STATIC.read_text())
    reset = trim.deck(Path("/h/header.spice"), Path("/n/cells.spice"), body)
    chosen = trim.deck(Path("/h/header.spice"), Path("/n/cells.spice"), body, 10, 1.2)
    lines = reset.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == '.include "/h/header.spice"'
    assert lines[2] == '.include "/n/cells.spice"'
    assert lines[-1] == ".end"
    assert reset.split(".control")[0] == chosen.split(".control")[0]
    assert reset.count(trim.SWEEP) == 1 and chosen.count(trim.SWEEP) == 2
    assert "alter" not in reset

    # code 10 is 01010: trim3 and trim1 at vdd
    alters = [line for line in chosen.splitlines() if line.startswith("alter")]
    assert alters == ["alter vtrim4 dc = 0", "alter vtrim3 dc = 1.2", "alter vtrim2 dc = 0",
                      "alter vtrim1 dc = 1.2", "alter vtrim0 dc = 0"]
    control = chosen.split(".control")[1]
    assert control.index("unset ngbehavior") < control.index(trim.SWEEP) < control.index("alter")
    assert "optran 1 0 0 0 1u 0" in control and "source compat.cir" in control


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vtrim4 trim4 0 {vdd}\n", ""), "vtrim4 trim4 0 {vdd}"),
    (lambda text: text.replace("vtrim0 trim0 0 0\n", "vtrim0 trim0 0 {vdd}\n"), "vtrim0 trim0 0 0"),
    (lambda text: text.replace("vtrim2 trim2 0 0\n", "vtrim2 trim2 0 0\nvtrim2 trim2 0 0\n"), "2 times"),
    (lambda text: text.replace(".control\n", ""), "no .control"),
    (lambda text: text.replace(".param ib=10u", ".param ib=10u vdd=1.2"), "defines vdd"),
    (lambda text: "", "title"),
])
def test_circuit_rejects(change, message):
    print(f"trim bench: static bench that must fail ({message})")
    with pytest.raises(trim.BenchError, match=message.replace("{", r"\{").replace("}", r"\}")):
        trim.circuit(change(STATIC.read_text()))


# Readings
def test_read_values():
    print("trim bench: readings of both sweeps")
    text = "Circuit: csense\n" + RESET_PRINT + "other = 1\n" + CHOSEN_PRINT
    assert trim.read_values(text, "reset") == RESET
    assert trim.read_values(text, "chosen")["gain_vpa"] == 1.99


@pytest.mark.parametrize("text, message", [
    (RESET_PRINT.replace("reset_v100_v", "reset_v100"), "no line of reset_v100_v"),
    ("", "no line of reset_v0_v, reset_v100_v, reset_gain_vpa"),
    (RESET_PRINT + "reset_gain_vpa = 2.200000000e+00\n", "reset_gain_vpa is printed twice"),
    (RESET_PRINT.replace("= 2.520000000e-02", "2.520000000e-02"), "garbled"),
    (RESET_PRINT.replace("2.452000000e-01", "2.452000000e-01 V"), "garbled"),
    (RESET_PRINT.replace("2.452000000e-01", "2.45.2e-01"), "has no number"),
    (RESET_PRINT.replace("2.200000000e+00", "nan"), "not finite"),
])
def test_read_values_rejects(text, message):
    print(f"trim bench: bad readings ({message})")
    with pytest.raises(trim.BenchError, match=message):
        trim.read_values(text, "reset")


# Repeat check
def test_repeat_equal():
    print("trim bench: equal repeat")
    trim.check_repeat(RESET, dict(RESET))


@pytest.mark.parametrize("name", trim.READINGS)
def test_repeat_last_digit(name):
    print(f"trim bench: {name} differs in its last printed digit")
    printed = {"v0_v": "2.520000000e-02", "v100_v": "2.452000000e-01", "gain_vpa": "2.200000000e+00"}
    other = dict(RESET)
    other[name] = float(printed[name][:10] + "1" + printed[name][11:])
    assert other[name] != RESET[name]
    for first, second in ((RESET, other), (other, RESET)):
        with pytest.raises(trim.BenchError, match=f"{name} .* then "):
            trim.check_repeat(first, second)


# Figures
def test_figures_by_hand():
    # 2.2 V/A at the reset code picks code 10 (see the calibration tests). A slope of
    # 1.99 V/A at code 10 is (1.99 / 2 - 1) x 100 = -0.5%, and its zero reading of
    # 22.76 mV is 0.02276 / 1.99 x 1000 = 11.4372 mA. The reset slope is +10% off target.
    print("trim bench: figures against the hand calculation")
    result = calibrate.calibrate(0.0252, 0.2452)
    chosen = {"v0_v": 0.02276, "v100_v": 0.2217, "gain_vpa": 1.99}
    values = trim.figures(result, RESET, chosen)
    assert values["code"] == 10
    assert values["trimmed_error_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert values["trimmed_gain_vpa"] == 1.99
    assert values["trimmed_zero_ma"] == pytest.approx(11.4372, abs=1e-4)
    assert values["reset_gain_error_pct"] == pytest.approx(10.0, abs=1e-9)
    assert values["predicted_error_pct"] == pytest.approx(-0.645, abs=1e-3)
    assert values["in_range"] == 1
    assert trim.format_figure("code", 10) == "code = 10"
    assert trim.format_figure("trimmed_error_pct", -0.5) == "trimmed_error_pct = -0.5"


@pytest.mark.parametrize("slope", [0.0, -1.0, float("nan")])
def test_figures_reject_slope(slope):
    print(f"trim bench: slope {slope} at the chosen code")
    result = calibrate.calibrate(0.0252, 0.2452)
    with pytest.raises(trim.BenchError, match="not positive"):
        trim.figures(result, RESET, {"v0_v": 0.02, "v100_v": 0.2, "gain_vpa": slope})


# Whole command on a stand-in ngspice
@pytest.fixture
def setup(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(FAKE_NGSPICE)
    (fake / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csense vin sw q vdda vss ibias out trim[4] trim[3] trim[2] trim[1] trim[0]\n.ends\n")
    environment = dict(os.environ, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt",
                       SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    return fake, run, environment


def outputs(fake, reset, chosen, statuses=None):
    (fake / "reset.out").write_text(reset)
    (fake / "chosen.out").write_text(chosen)
    for name, status in (statuses or {}).items():
        (fake / f"{name}.status").write_text(str(status))


def command(environment):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr, end="")
    return done


def figures_of(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_command(setup):
    print("trim bench: whole command, in range")
    fake, run, environment = setup
    outputs(fake, RESET_PRINT, RESET_PRINT + CHOSEN_PRINT)
    done = command(environment)
    assert done.returncode == 0, done.stderr
    values = figures_of(done.stdout)
    assert values["code"] == 10
    assert values["trimmed_error_pct"] == pytest.approx(-0.5)
    assert values["trimmed_zero_ma"] == pytest.approx(11.4372, abs=1e-4)
    assert values["in_range"] == 1
    assert "out of range" not in done.stdout
    for name in ("reset.sp", "reset.log", "chosen.sp", "chosen.log"):
        assert (run / name).is_file()
    assert (run / ".spiceinit").read_text() == trim.SPICEINIT
    assert (fake / "calls").read_text().split() == [str(run), "reset.sp", str(run), "chosen.sp"]
    assert "alter vtrim3 dc = 1.2" in (run / "chosen.sp").read_text()
    assert (run / "chosen.log").read_text().startswith(RESET_PRINT)


def test_command_out_of_range(setup):
    print("trim bench: whole command, out of range")
    fake, run, environment = setup
    reset = RESET_PRINT.replace("2.452000000e-01", "3.252000000e-01")
    outputs(fake, reset, reset + CHOSEN_PRINT)
    done = command(environment)
    assert done.returncode == 0, done.stderr
    values = figures_of(done.stdout)
    assert values["code"] == 0
    assert values["in_range"] == 0
    assert values["trimmed_error_pct"] == pytest.approx(-0.5)
    assert "trim: out of range: gain 3.000 V/A" in done.stdout


@pytest.mark.parametrize("swap", [False, True])
def test_command_repeat_differs(setup, swap):
    print("trim bench: whole command, second run reads another reset v0")
    fake, run, environment = setup
    other = RESET_PRINT.replace("2.520000000e-02", "2.520000001e-02")
    first, second = (other, RESET_PRINT) if swap else (RESET_PRINT, other)
    outputs(fake, first, second + CHOSEN_PRINT)
    done = command(environment)
    assert done.returncode == 1
    expected = "v0_v 0.02520000001 then 0.0252" if swap else "v0_v 0.0252 then 0.02520000001"
    assert "does not repeat" in done.stderr and expected in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("deck", ["reset", "chosen"])
def test_command_ngspice_fails(setup, deck):
    print(f"trim bench: whole command, ngspice exits 3 on {deck}.sp")
    fake, run, environment = setup
    outputs(fake, RESET_PRINT, RESET_PRINT + CHOSEN_PRINT, {deck: 3})
    done = command(environment)
    assert done.returncode == 3
    assert "ngspice exited with 3" in done.stderr
    assert " = " not in done.stdout


def test_command_sweep_stops(setup):
    print("trim bench: whole command, the reset sweep stops early")
    fake, run, environment = setup
    outputs(fake, "trim: the reset sweep stopped after 4 of 11 points\n", "", {"reset": 1})
    done = command(environment)
    assert done.returncode == 1
    assert "stopped after 4 of 11 points" in done.stderr


@pytest.mark.parametrize("text, message", [
    ("Error: unknown subckt: xdut\n" + RESET_PRINT, "Error: unknown subckt"),
    (RESET_PRINT.replace("reset_gain_vpa = 2.200000000e+00\n", ""), "no line of reset_gain_vpa"),
])
def test_command_bad_output(setup, text, message):
    print(f"trim bench: whole command, ngspice exits 0 with {message}")
    fake, run, environment = setup
    outputs(fake, text, RESET_PRINT + CHOSEN_PRINT)
    done = command(environment)
    assert done.returncode == 1
    assert message in done.stderr


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_HEADER", "", "SIGNOFF_HEADER not set"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "is not a file"),
    ("SIGNOFF_VDD", "high", "SIGNOFF_VDD is not a number"),
])
def test_command_bad_environment(setup, name, value, message):
    print(f"trim bench: whole command with {name}={value!r}")
    fake, run, environment = setup
    outputs(fake, RESET_PRINT, RESET_PRINT + CHOSEN_PRINT)
    environment[name] = value
    done = command(environment)
    assert done.returncode == 1
    assert message in done.stderr
    assert not (fake / "calls").exists()


def test_command_header_without_vdd(setup, tmp_path):
    print("trim bench: whole command with a header that has no .param vdd")
    fake, run, environment = setup
    outputs(fake, RESET_PRINT, RESET_PRINT + CHOSEN_PRINT)
    Path(environment["SIGNOFF_HEADER"]).write_text("* tt\n.temp 27\n")
    done = command(environment)
    assert done.returncode == 1
    assert "no .param vdd line" in done.stderr


def test_command_without_ngspice(setup):
    print("trim bench: whole command without ngspice on PATH")
    fake, run, environment = setup
    (fake / "ngspice").unlink()
    environment["PATH"] = str(fake)
    done = command(environment)
    assert done.returncode == 1
    assert "ngspice is not on PATH" in done.stderr


# Sign-off run of the trim bench
RUNS = ROOT / "build" / "signoff" / "csense" / "spec" / "trim"
RATIO_TOLERANCE = 2e-3


def run_figures(folder):
    figures = {}
    for line in (folder / "command.log").read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return figures


def test_signoff_codes_move_the_gain_by_the_tap_ratio():
    """Compare the chosen code's gain with the reset code's by hand: the ratio (46 + code) / 62.

    A swapped bit, a reversed select line or a wrong tap would move the gain by a whole step or more.
    """
    folders = sorted(path for path in RUNS.glob("*") if (path / "command.log").is_file())
    assert len(folders) == 45, f"{RUNS} holds {len(folders)} trim runs, not 45; run signoff run signoff/csense.toml"
    moved = 0
    for folder in folders:
        figures = run_figures(folder)
        code = int(figures["code"])
        measured = figures["trimmed_gain_vpa"] / figures["reset_gain_vpa"]
        designed = calibrate.ratio(code) / calibrate.ratio(calibrate.RESET_CODE)
        print(f"{folder.name}: code {code}, gain ratio {measured:.5f} against {designed:.5f}")
        assert measured == pytest.approx(designed, rel=RATIO_TOLERANCE)
        moved += code != calibrate.RESET_CODE
    assert moved > 0, "no run chose a code other than the reset code, so no ratio was compared"
