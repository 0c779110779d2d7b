"""Step and ramp decks and their sign-off runs."""

import re
from pathlib import Path

import pytest

from aracs.model import transfer

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("step", "ramp")
CORNERS = ("tt", "ff", "ss", "fs", "sf")
RUNS = ROOT / "build" / "signoff" / "csense" / "spec"
SWITCH_RESISTANCE = 0.916
OUTPUT_TAU_LIMIT = 1.5e-9
LOAD = 200e-15
UNITS = {"": 1.0, "k": 1e3, "f": 1e-15, "p": 1e-12}


def value(deck, name):
    """Return the value of a two-terminal element of a deck, once."""
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)([kfp]?)\s*$", deck, re.M)
    assert len(found) == 1, f"{name} stands {len(found)} times"
    number, unit = found[0]
    return float(number) * UNITS[unit]


@pytest.mark.parametrize("bench", BENCHES)
def test_stand_in_is_the_code_0_path(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    sensor = transfer.nominal(SWITCH_RESISTANCE)
    extra = transfer.tap_resistance(0, sensor) - transfer.tap_resistance(sensor.reset_code, sensor)
    print(f"{bench}: tap 46 over the reset tap {extra:.1f} ohm, deck {value(deck, 'rtap'):.1f} ohm")
    assert value(deck, "rtap") == pytest.approx(extra, abs=1.0)
    tau = (transfer.tap_resistance(0, sensor) + value(deck, "rtree")) * (value(deck, "ctree") + value(deck, "cload"))
    assert value(deck, "cload") == pytest.approx(LOAD)
    assert tau <= OUTPUT_TAU_LIMIT


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_saves_what_it_writes(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    saved = re.search(r"^\.save (.*)$", deck, re.M).group(1).split()
    written = re.search(rf"^wrdata {bench}_wave\.txt (.*)$", deck, re.M).group(1).split()
    assert [name for name in written if name != "il"] == [name for name in saved if name != "i(vsense)"]
    assert "i(vsense)" in saved and "il" in written


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("bench", BENCHES)
def test_signoff_run_converged_by_newton_alone(bench, corner):
    log = RUNS / bench / corner / "run.log"
    assert log.is_file(), f"{log} is missing; run signoff run signoff/csense.toml first"
    text = log.read_text(errors="replace")
    for note in ("gmin stepping", "source stepping", "Transient op", "Error"):
        assert note not in text, f"{bench} at {corner}: {note!r} in {log}"
    assert f"{bench}: static output" in text
