"""Static bench against hand figures."""

import subprocess
from pathlib import Path

import pytest

from aracs import charz
from aracs.model import transfer

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["gain_vpa", "gain_error_pct", "offset_ma", "supply_ua", "vin_zero_ua", "vdda_ua", "ibias_ua",
           "ms_zero_ua", "ms_full_ua"]
MS = "@m.xdut.xms_{}.msky130_fd_pr__pfet_01v8[id]"
MS_SUM = f"({MS.format(0)} + {MS.format(1)})"


def static_deck():
    """The static bench with the sign-off header and the schematic, nominal tt."""
    bench = (ROOT / "benches" / "static.sp").read_text().splitlines()
    header = charz.header("static", None)[1:]
    lines = [bench[0]] + header + [f".include {ROOT / 'netlists' / 'csense.spice'}"]

    # probe the sense unit's current at zero and at 100 mA, which the bench itself does not print
    for line in bench[1:]:
        lines.append(line)
        if line.startswith(".save"):
            lines.append(f".save {MS.format(0)} {MS.format(1)}")
        elif line.startswith("let v0_op"):
            lines += [f"let ms_zero = {MS_SUM} * 1e6", 'echo "ms_zero_ua = $&ms_zero"']
        elif line.startswith("dc "):
            lines += [f"let ms_full = {MS_SUM}[0] * 1e6", 'echo "ms_full_ua = $&ms_full"']
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("static")
    (folder / ".spiceinit").write_text(charz.SPICEINIT)
    (folder / "static.sp").write_text(static_deck())
    print("running the static bench on the schematic at tt")
    result = subprocess.run([charz.ngspice(), "-b", "static.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return charz.parse_values(result.stdout, FIGURES)


def test_supply_matches_zero_current_draw_plus_sense_current(figures):
    # the sense current is the rise of the sense unit's current from zero to 100 mA
    sense_ua = figures["ms_full_ua"] - figures["ms_zero_ua"]
    assert 80 < sense_ua < 120
    expected = figures["vin_zero_ua"] + sense_ua + figures["vdda_ua"] + figures["ibias_ua"]
    print(f"supply {figures['supply_ua']:.2f} uA, hand sum {expected:.2f} uA")
    assert figures["supply_ua"] == pytest.approx(expected, abs=2.0)
    assert figures["ibias_ua"] == pytest.approx(10.0, abs=0.01)


def test_gain_matches_model(figures):
    # The model takes K = 1000. The simulated K is about 1100, because MS runs V_p further into
    # triode than the MP1 units (about 10%) and the loop leaves a 1.8 mV tracking error at 100 mA
    # (about 2%), so the bound is 15%: loose for those terms, tight for a factor of 2 or a swapped tap.
    model = transfer.gain(transfer.nominal(1.0).reset_code, transfer.nominal(1.0))
    print(f"gain {figures['gain_vpa']:.4f} V/A, model {model:.4f} V/A")
    assert figures["gain_vpa"] == pytest.approx(model, rel=0.15)
    assert figures["gain_error_pct"] == pytest.approx((figures["gain_vpa"] / 2 - 1) * 100, abs=1e-3)


def test_offset_is_zero_reading_over_gain(figures):
    assert figures["offset_ma"] > 0
    assert figures["offset_ma"] < 100
