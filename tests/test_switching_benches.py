"""Step and ramp decks and their sign-off runs."""

import re
from pathlib import Path

import pytest

from aracs import design, measure

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("step", "ramp")
CORNERS = ("tt", "ff", "ss", "fs", "sf")
RUNS = ROOT / "build" / "signoff" / "csense" / "spec"
CODES = (0, 16, 31)
LOAD = 200e-15
LEVELS = {"0": 0, "trim_high": 1}
UNITS = {"": 1.0, "k": 1e3, "f": 1e-15, "p": 1e-12}


def value(deck, name):
    """Return the value of a two-terminal element of a deck, once."""
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)([kfp]?)\s*$", deck, re.M)
    assert len(found) == 1, f"{name} stands {len(found)} times"
    number, unit = found[0]
    return float(number) * UNITS[unit]


def deck_of(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def loop_of(deck):
    """Return the codes of the control section's loop and the loop's body."""
    found = re.search(r"^foreach code ([0-9 ]+)\n(.*?)^end$", deck.split("\n.control\n", 1)[1], re.M | re.S)
    assert found, "no foreach loop over the codes"
    return [int(word) for word in found.group(1).split()], found.group(2)


def trim_codes(body):
    """Decode the alter lines of each if block of the loop into the code that they set."""
    codes = {}
    for code, block in re.findall(r"^\s*if \$code = (\d+)\n((?:\s*alter vtrim.*\n)+)\s*end$", body, re.M):
        levels = re.findall(r"^\s*alter vtrim(\d) dc = (\S+)\s*$", block, re.M)
        assert len(levels) == len(block.strip().splitlines()), f"code {code}: an alter line is not read"
        bits = [int(bit) for bit, _ in levels]
        assert sorted(bits) == list(range(design.TRIM_BITS)), f"code {code}: trim bits {bits}"
        assert all(level in LEVELS for _, level in levels), f"code {code}: levels {levels}"
        assert int(code) not in codes, f"code {code} is set twice"
        codes[int(code)] = sum(LEVELS[level] << int(bit) for bit, level in levels)
    return codes


def test_trim_decoding_sees_a_wrong_bit_or_level():
    _, body = loop_of(deck_of("step"))
    block = re.search(r"^  if \$code = 16\n(?:.*\n)*?  end$", body, re.M).group(0)
    print("decoding code 16 with vtrim0 high, with a bare 1.2 and with vtrim0 missing")
    flipped = block.replace("alter vtrim0 dc = 0", "alter vtrim0 dc = trim_high")
    assert trim_codes(body.replace(block, flipped))[16] == 17
    with pytest.raises(AssertionError, match="levels"):
        trim_codes(body.replace(block, block.replace("alter vtrim4 dc = trim_high", "alter vtrim4 dc = 1.2")))
    with pytest.raises(AssertionError, match="trim bits"):
        trim_codes(body.replace(block, block.replace("    alter vtrim0 dc = 0\n", "")))


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_loads_out_without_a_stand_in(bench):
    deck = deck_of(bench)
    print(f"{bench}: checking the output load")
    for name in ("rtap", "rtree", "ctree", "outc", "tap46"):
        assert not re.search(rf"\b{name}\b", deck, re.I), f"{bench}: {name} is still in the deck"
    assert re.findall(r"^cload\s+(\S+)\s+(\S+)\s+\S+\s*$", deck, re.M) == [("out", "0")]
    assert value(deck, "cload") == pytest.approx(LOAD)


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_drives_every_trim_pin_at_the_reset_code(bench):
    deck = deck_of(bench)
    print(f"{bench}: checking the trim sources")
    pins = [f"trim{bit}" for bit in reversed(range(design.TRIM_BITS))]
    assert re.search(rf"^xdut vin sw q vdda 0 ibias out {' '.join(pins)} csense$", deck, re.M)
    assert re.findall(r"^\.csparam trim_high=(\S+)$", deck, re.M) == ["{vdd}"]
    code = 0
    for bit in range(design.TRIM_BITS):
        levels = re.findall(rf"^vtrim{bit} trim{bit} 0 (\S+)$", deck, re.M)
        assert len(levels) == 1 and levels[0] in ("0", "{vdd}"), f"vtrim{bit}: {levels}"
        code += (levels[0] == "{vdd}") << bit
    assert code == design.LADDER["reset_code"]


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_loops_over_codes_0_16_and_31(bench):
    deck = deck_of(bench)
    codes, body = loop_of(deck)
    set_codes = trim_codes(body)
    print(f"{bench}: loop over {codes}, alter lines set {set_codes}")
    assert codes == list(CODES) == list(measure.CODES)
    assert set_codes == {code: code for code in CODES}

    # Set the code, then sweep, re-set istart and run the transient, in that order
    steps = [body.rfind("alter vtrim"), body.index("\n  dc istart 0 0.1 0.01\n"),
             body.index("alter istart dc = "), body.index("\n  tran ")]
    assert steps == sorted(steps)
    start = re.search(r"^\s*alter istart dc = (\S+)$", body, re.M).group(1)
    assert re.findall(r"^\.param ilow=(\S+)$", deck, re.M) == [start]
    assert f"> {measure.static_name(bench, '{$code}')}" in body
    assert f"wrdata {measure.wave_name(bench, '{$code}')} " in body


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_saves_what_it_writes(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    saved = re.search(r"^\.save (.*)$", deck, re.M).group(1).split()
    wave = re.escape(measure.wave_name(bench, "{$code}"))
    written = re.search(rf"^\s*wrdata {wave} (.*)$", deck, re.M).group(1).split()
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
