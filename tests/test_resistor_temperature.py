"""Sense resistor over temperature."""

import math
import re

import pytest

from aracs import design, sim
from aracs.sim import SimError

TEMPERATURES = [-40, 27, 125]
ROOM = 27
CURRENT = 10e-6
TOLERANCE = 0.005
RUN_TIMEOUT = 120
NAME = "resistor"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANALYSIS = re.compile(rf"Doing analysis at TEMP = ({NUMBER})")
MODEL = re.compile(rf"\.model\s+\S*:(resbody|reshead)\s+r\s+tc1\s*=\s*({NUMBER})\s+tc2\s*=\s*({NUMBER})"
                   rf"\s+tnom\s*=\s*({NUMBER})", re.IGNORECASE)


def subcircuit(width):
    return f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")


def deck(temperature, control_temperature=None, listing=False):
    size = design.SENSE_RES
    if size.get("strips", 1) != 1 or size.get("parallel", 1) != 1:
        raise SimError("the deck draws R_s as one strip, but design.SENSE_RES has more")
    lines = sim.header(f"sense resistor at {temperature} C", temperature=temperature)
    lines += [
        f"irs 0 top {CURRENT}",
        f"xrs top 0 0 {subcircuit(size['w'])} l={size['l']} mult=1",
        ".control",
        "op",
        f"let r_ohm = v(top) / {CURRENT}",
        "print r_ohm",
    ]
    if control_temperature is not None:
        lines += [
            f"set temp = {control_temperature}",
            "op",
            f"let r_control_ohm = v(top) / {CURRENT}",
            "print r_control_ohm",
        ]
    if listing:
        lines.append("listing expand")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def positive(values):
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise SimError(f"{name} is not a positive resistance: {value:g}")
    return values


def read_resistances(text, names):
    return positive(sim.parse_values(text, names))


def read_temperatures(text):
    return [float(value) for value in ANALYSIS.findall(text)]


def read_coefficients(text):
    """tc1, tc2 and tnom of the body and head models as ngspice evaluated them."""
    found = {}
    for match in MODEL.finditer(text):
        kind = match.group(1).lower()
        values = tuple(float(value) for value in match.groups()[1:])
        if found.setdefault(kind, values) != values:
            raise SimError(f"{kind} has two sets of coefficients")
    missing = [kind for kind in ("resbody", "reshead") if kind not in found]
    if missing:
        raise SimError(f"no model card for {', '.join(missing)} in the listing")
    return found


def card_value(relative_path, name):
    path = sim.model_root() / relative_path
    if not path.is_file():
        raise SimError(f"model file {path} is missing")
    match = re.search(rf"{name}\s*=\s*\{{?\s*({NUMBER})", path.read_text())
    if match is None:
        raise SimError(f"{name} is not in {path}")
    return float(match.group(1))


def run(folder, text, names, program=None):
    """Run one deck and return its resistances with the log that ngspice wrote."""
    values = positive(sim.simulate(folder, NAME, text, names, RUN_TIMEOUT, program=program))
    return values, (folder / f"{NAME}.log").read_text()


def deviation(measured, expected):
    return measured / expected - 1


def check_ratio(label, measured, expected, tolerance):
    error = deviation(measured, expected)
    assert abs(error) <= tolerance, (
        f"{label}: R(T)/R({ROOM}) = {measured:.6f} against {expected:.6f} "
        f"({error * 100:+.3f}%, limit {tolerance * 100:g}%)")


def polynomial(coefficients, temperature, reference):
    tc1, tc2 = coefficients
    step = temperature - reference
    return 1 + tc1 * step + tc2 * step * step


def split(size):
    """Body and two heads of one strip from the card at the nominal sheet."""
    sheet = card_value("continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    length = size["l"] - 0.0592
    width = size["w"] - 0.056
    return sheet * length / width, 2 * 188.2 / (width + 1.41)


# Parsing

def test_values_read_each_name():
    text = "Note: banner\nr_ohm = 3.2398e+03\nother = 1\n"
    assert read_resistances(text, ["r_ohm"]) == {"r_ohm": 3239.8}


def test_values_fail_when_missing():
    with pytest.raises(SimError, match="no value for r_ohm"):
        read_resistances("Error: incomplete or empty netlist\n", ["r_ohm"])


@pytest.mark.parametrize("raw", ["abc", "1.2.3", "nan", "inf", "0", "-3.2e+03"])
def test_values_fail_when_garbled(raw):
    with pytest.raises(SimError):
        read_resistances(f"r_ohm = {raw}\n", ["r_ohm"])


def test_values_fail_when_repeated():
    with pytest.raises(SimError, match="twice"):
        read_resistances("r_ohm = 1\nr_ohm = 1\n", ["r_ohm"])


def test_coefficients_read_both_models():
    text = ("  3415 : .model xrs.x0:resbody r tc1=   -2.47e-03     tc2=2.7e-6 tnom=25\n"
            "  3416 : .model xrs.x0:reshead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25\n")
    assert read_coefficients(text) == {"resbody": (-2.47e-3, 2.7e-6, 25.0),
                                       "reshead": (-4.3e-4, -1.3e-5, 25.0)}


def test_coefficients_fail_without_head():
    with pytest.raises(SimError, match="reshead"):
        read_coefficients(".model xrs:resbody r tc1=-2.47e-3 tc2=2.7e-6 tnom=25\n")


def test_coefficients_fail_on_two_sets():
    text = (".model a:resbody r tc1=-2.47e-3 tc2=2.7e-6 tnom=25\n"
            ".model b:resbody r tc1=-1.47e-3 tc2=2.7e-6 tnom=25\n"
            ".model a:reshead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25\n")
    with pytest.raises(SimError, match="two sets"):
        read_coefficients(text)


def test_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match="missing"):
        card_value("continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")


def test_deck_refuses_more_than_one_strip(monkeypatch):
    monkeypatch.setattr(design, "SENSE_RES", dict(design.SENSE_RES, strips=2))
    with pytest.raises(SimError, match="one strip"):
        deck(ROOM)


def fake_ngspice(folder, output):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\n")
    script.chmod(0o755)
    return str(script)


def test_run_returns_values_and_log(tmp_path):
    program = fake_ngspice(tmp_path, "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nr_ohm = 3.2e+03")
    values, log = run(tmp_path / "run", "* sense resistor\n.end\n", ["r_ohm"], program)
    assert values == {"r_ohm": 3200.0}
    assert read_temperatures(log) == [27.0]


@pytest.mark.parametrize("raw", ["0", "-3.2e+03"])
def test_run_fails_on_non_positive_resistance(tmp_path, raw):
    program = fake_ngspice(tmp_path, f"r_ohm = {raw}")
    with pytest.raises(SimError, match="not a positive resistance"):
        run(tmp_path / "run", "* sense resistor\n.end\n", ["r_ohm"], program)


# Tolerance

@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_passes_at_tolerance(sign):
    check_ratio("edge", 1 + sign * 0.9999 * TOLERANCE, 1.0, TOLERANCE)


@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_fails_just_past_tolerance(sign):
    with pytest.raises(AssertionError, match="limit 0.5%"):
        check_ratio("past", 1 + sign * 1.0001 * TOLERANCE, 1.0, TOLERANCE)


def test_ratio_catches_missing_tc2():
    coefficients = (-1.47e-3, 2.7e-6)
    with pytest.raises(AssertionError):
        check_ratio("no tc2", polynomial((coefficients[0], 0.0), -40, ROOM),
                    polynomial(coefficients, -40, ROOM), TOLERANCE)


def test_ratio_catches_swapped_sign():
    with pytest.raises(AssertionError):
        check_ratio("sign", polynomial((1.47e-3, 2.7e-6), 125, ROOM),
                    polynomial((-1.47e-3, 2.7e-6), 125, ROOM), TOLERANCE)


# Runs in ngspice

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    program = sim.ngspice()
    out = tmp_path_factory.mktemp("resistor_temperature")
    resistances = {}
    outputs = {}
    for temperature in TEMPERATURES:
        print(f"running R_s with .temp {temperature}")
        folder = out / f"temp_{temperature}".replace("-", "minus_")
        values, output = run(folder, deck(temperature, listing=temperature == ROOM), ["r_ohm"], program)
        resistances[temperature] = values["r_ohm"]
        outputs[temperature] = output
        print(f"  R_s = {values['r_ohm']:.1f} Ohm")
    return resistances, outputs


@pytest.fixture(scope="module")
def control_run(tmp_path_factory):
    program = sim.ngspice()
    out = tmp_path_factory.mktemp("resistor_control_temperature")
    print(f"running R_s with .temp {ROOM}, then set temp = 125 inside .control")
    values, output = run(out / "control", deck(ROOM, control_temperature=125),
                         ["r_ohm", "r_control_ohm"], program)
    print(f"  R_s = {values['r_ohm']:.1f} Ohm, then {values['r_control_ohm']:.1f} Ohm")
    return values, output


def test_each_deck_runs_at_its_temperature(runs):
    _, outputs = runs
    for temperature in TEMPERATURES:
        assert read_temperatures(outputs[temperature]) == [temperature]


def test_room_value_matches_card(runs):
    resistances, outputs = runs
    body, heads = split(design.SENSE_RES)
    head = read_coefficients(outputs[ROOM])["reshead"]
    expected = body + heads * polynomial(head[:2], ROOM, head[2])
    print(f"R_s at {ROOM} C: {resistances[ROOM]:.2f} Ohm, card {expected:.2f} Ohm")
    assert resistances[ROOM] == pytest.approx(expected, rel=1e-3)


def test_deck_temperature_moves_heads_only(runs):
    # ngspice turns a resistor whose value reads v() into a B source and drops its model, so
    # the body keeps its value at every temperature and only the two heads follow their card.
    resistances, outputs = runs
    body, heads = split(design.SENSE_RES)
    head = read_coefficients(outputs[ROOM])["reshead"]
    room = body + heads * polynomial(head[:2], ROOM, head[2])
    for temperature in TEMPERATURES:
        expected = (body + heads * polynomial(head[:2], temperature, head[2])) / room
        measured = resistances[temperature] / resistances[ROOM]
        print(f"{temperature} C: ratio {measured:.6f}, heads only {expected:.6f}")
        check_ratio(f"{temperature} C, heads only", measured, expected, 1e-4)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="ngspice drops the body's tc1 and tc2 when it rewrites the body as a B source")
def test_deck_temperature_applies_card_coefficient(runs):
    resistances, outputs = runs
    tc1, tc2, _ = read_coefficients(outputs[ROOM])["resbody"]
    print(f"body card as evaluated: tc1 = {tc1:g}, tc2 = {tc2:g} per K")
    failures = []
    for temperature in TEMPERATURES:
        measured = resistances[temperature] / resistances[ROOM]
        expected = polynomial((tc1, tc2), temperature, ROOM)
        print(f"{temperature} C: ratio {measured:.6f}, card {expected:.6f}")
        try:
            check_ratio(f"{temperature} C", measured, expected, TOLERANCE)
        except AssertionError as error:
            failures.append(str(error))
    assert not failures, "; ".join(failures)


def test_control_temperature_moves_resistor_as_deck_temperature(runs, control_run):
    resistances, _ = runs
    values, output = control_run
    assert read_temperatures(output) == [ROOM, 125]
    assert values["r_ohm"] == pytest.approx(resistances[ROOM], rel=1e-7)
    assert values["r_control_ohm"] == pytest.approx(resistances[125], rel=1e-7)
    assert values["r_control_ohm"] != pytest.approx(values["r_ohm"], rel=1e-4)
