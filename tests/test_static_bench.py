"""Static bench on the schematic."""

import re
import tomllib
from pathlib import Path

import pytest

from aracs import sim
from aracs.model import transfer

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "static.sp"
NETLIST = ROOT / "netlists" / "csense.spice"
RUN_TIMEOUT = 300
FIGURES = ["v0_v", "gain_vpa", "gain_error_pct", "zero_ma", "p_typ_ma", "offset_ma", "supply_ua",
           "vin_zero_ua", "vdda_ua", "ibias_ua"]
PROBES = ["ms_zero_ua", "ms_full_ua"]
MS = "@m.xdut.xms_{}.msky130_fd_pr__pfet_01v8[id]"
STATED = re.compile(r"^\.csparam stated_pedestal_ma=(\S+)$", re.M)
DESIGNED = re.compile(r"^\.csparam v0_design=(\S+)$", re.M)
SWEEP = "dc il 0 0.1 0.01"


def deck(bench):
    """Return the bench text with the nominal tt header, the schematic and the sense-unit probes."""
    lines = bench.splitlines()
    out = [lines[0]] + sim.header("static")[1:] + [f".include {NETLIST}"]
    for line in lines[1:]:
        out.append(line)
        if line.startswith(".save"):
            out.append(f".save {MS.format(0)} {MS.format(1)}")
        elif line == SWEEP:
            for name, index in (("ms_zero_ua", 0), ("ms_full_ua", 10)):
                out += [f"let {name} = ({MS.format(0)}[{index}] + {MS.format(1)}[{index}]) * 1e6",
                        f"print {name}"]
    return "\n".join(out) + "\n"


def replace_once(pattern, text, value):
    new, count = pattern.subn(lambda match: match.group(0).replace(match.group(1), value), text)
    assert count == 1, f"{pattern.pattern} stands {count} times in the bench"
    return new


def variants(bench, v0):
    """Copies of the bench: stated pedestal 1 mA higher, the open-loop limit on both sides of v0,
    a short sweep and no stated pedestal."""
    stated = float(STATED.search(bench).group(1))
    assert SWEEP in bench
    return {
        "nominal": bench,
        "stated_plus_1": replace_once(STATED, bench, repr(stated + 1.0)),
        "open_limit_inside": replace_once(DESIGNED, bench, repr(4 * v0 * 0.999)),
        "open_limit_past": replace_once(DESIGNED, bench, repr(4 * v0 * 1.001)),
        "short_sweep": bench.replace(SWEEP, "dc il 0 0.05 0.01"),
        "no_stated": STATED.sub("", bench),
    }


def run(folder, name, text, names=FIGURES + PROBES):
    return sim.simulate(folder, name, deck(text), names, RUN_TIMEOUT)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run the nominal bench, then its copies two at a time; keep each result or its error."""
    folder = tmp_path_factory.mktemp("static")
    bench = BENCH.read_text()
    print("static bench: nominal run on the schematic at tt")
    nominal = run(folder / "nominal", "static", bench)
    tasks = {}
    for name, text in variants(bench, nominal["v0_v"]).items():
        if name != "nominal":
            tasks[name] = (lambda name=name, text=text: outcome(folder / name, text))
    results = sim.run_all(tasks, 2, lambda message: print(f"static bench: {message}"))
    results["nominal"] = nominal
    results["folder"] = folder
    return results


def outcome(folder, text):
    try:
        return run(folder, "static", text)
    except sim.SimError as error:
        return error


def log(runs, name):
    return (runs["folder"] / name / "static.log").read_text()


def test_init_lines_match_signoff():
    config = tomllib.loads((ROOT / "signoff" / "csense.toml").read_text())
    for line in config["spice"]["init"]:
        assert line in sim.SPICEINIT.splitlines(), f"{line!r} is in the sign-off init but not in sim.SPICEINIT"


def test_every_point_converges_by_newton_alone(runs):
    text = log(runs, "nominal")
    for note in ("gmin stepping", "source stepping", "Transient op"):
        assert note not in text


def test_offset_recomputed_from_printed_figures(runs):
    figures = runs["nominal"]
    zero = figures["v0_v"] / figures["gain_vpa"] * 1000
    print(f"v0 {figures['v0_v']:.6g} V, slope {figures['gain_vpa']:.6g} V/A, P_typ {figures['p_typ_ma']} mA")
    assert figures["zero_ma"] == pytest.approx(zero, rel=1e-8)
    assert figures["offset_ma"] == pytest.approx(zero - figures["p_typ_ma"], abs=1e-7)
    assert figures["p_typ_ma"] == float(STATED.search(BENCH.read_text()).group(1))


def test_stated_pedestal_one_higher_reads_one_lower(runs):
    nominal, higher = runs["nominal"], runs["stated_plus_1"]
    assert not isinstance(higher, Exception), higher
    assert higher["zero_ma"] == nominal["zero_ma"]
    assert higher["offset_ma"] - nominal["offset_ma"] == pytest.approx(-1.0, abs=1e-8)


def test_open_loop_limit_just_inside_passes(runs):
    inside = runs["open_limit_inside"]
    assert not isinstance(inside, Exception), inside
    assert inside["v0_v"] == runs["nominal"]["v0_v"]


def test_open_loop_limit_just_past_fails(runs):
    assert isinstance(runs["open_limit_past"], sim.SimError)
    assert "loop open" in log(runs, "open_limit_past")


def test_short_sweep_fails(runs):
    assert isinstance(runs["short_sweep"], sim.SimError)
    assert "the sweep stopped after 6 of 11 points" in log(runs, "short_sweep")


def test_missing_stated_pedestal_fails(runs):
    assert isinstance(runs["no_stated"], sim.SimError)


def test_supply_matches_zero_current_draw_plus_sense_current(runs):
    figures = runs["nominal"]

    # the sense current is the rise of the sense unit's current from zero to 100 mA
    sense_ua = figures["ms_full_ua"] - figures["ms_zero_ua"]
    assert 80 < sense_ua < 120
    expected = figures["vin_zero_ua"] + sense_ua + figures["vdda_ua"] + figures["ibias_ua"]
    print(f"supply {figures['supply_ua']:.2f} uA, hand sum {expected:.2f} uA")
    assert figures["supply_ua"] == pytest.approx(expected, abs=2.0)
    assert figures["ibias_ua"] == pytest.approx(10.0, abs=0.01)


def test_gain_matches_model(runs):
    # The model takes K = 1000. The simulated K is about 1100, because MS runs V_p further into
    # triode than the MP1 units (about 10%) and the loop leaves a 1.8 mV tracking error at 100 mA
    # (about 2%), so the bound is 15%: loose for those terms, tight for a factor of 2 or a swapped tap.
    figures = runs["nominal"]
    model = transfer.gain(transfer.nominal(1.0).reset_code, transfer.nominal(1.0))
    print(f"gain {figures['gain_vpa']:.4f} V/A, model {model:.4f} V/A")
    assert figures["gain_vpa"] == pytest.approx(model, rel=0.15)
    assert figures["gain_error_pct"] == pytest.approx((figures["gain_vpa"] / 2 - 1) * 100, abs=1e-6)
