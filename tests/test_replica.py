"""Tests of the replica study."""

import json
import math
import stat

import pytest

from aracs import design, study
from aracs.model import measured, transfer
from aracs.study import StudyError, replica

TT = study.SIGNOFF_CASES[0]
SF = [case for case in study.SIGNOFF_CASES if case.name == "sf"][0]
BIAS = 10e-6
K = design.SENSE_RATIO
OVERDRIVE = 0.7
BETA = 1.57e-3
RATIO = design.REPLICA_RATIO


def unit_current(v_sd):
    return BETA * (OVERDRIVE * v_sd - v_sd * v_sd / 2)


def replica_drop(v_a):
    gate = OVERDRIVE - v_a
    return gate - math.sqrt(gate * gate - 2 * BIAS * RATIO / BETA)


# Text that ngspice's wrdata writes with a single scale and vector names
def wrdata(names, rows):
    lines = [" v-sweep " + " ".join(names)]
    lines += [" ".join(value if isinstance(value, str) else f"{value:.10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def unit_text(vdd=1.2, grid=replica.GRID, current=unit_current):
    return wrdata(["unit_current"], [(vdd - v, current(v)) for v in grid])


def chain_text(vdd=1.2, grid=replica.GRID, drop=replica_drop):
    return wrdata(["replica_drop", "replica_drop_wells_on_sources"],
                  [(vdd - v, drop(v), 1.01 * drop(v)) for v in grid])


def sweep_rows(vdd=1.2, offset=lambda current: 0.0, currents=replica.CURRENTS):
    """Rows of the schematic's sweep built from the square-law model with a pair offset V_B - V_sp."""
    rows = []
    for current in currents:
        v_a = transfer.switch_drop(unit_current, current, BIAS, K)
        v_p = replica_drop(v_a)
        i_ms = unit_current(v_a + v_p - offset(current))
        v_sw = vdd - v_a
        i_m6 = i_ms - BIAS
        rows.append([current, v_sw, v_sw - v_p, v_sw - v_p + offset(current), 2000.0 * i_m6,
                     -(current + BIAS + i_ms), i_m6, i_ms, BIAS, BIAS])
    return rows


def sweep_text(rows=None, **kwargs):
    return wrdata(list(replica.sweep_vectors()), sweep_rows(**kwargs) if rows is None else rows)


def tables():
    return replica.read_tables(unit_text(), chain_text(), TT)


# Decks
def test_table_deck_holds_a_unit_and_two_chains():
    text = replica.table_deck(TT)
    lines = text.splitlines()
    assert lines[0] == "* replica device tables, tt: tt, 27 C, 1.2 V"
    units = [line for line in lines if line.startswith("xunit_")]
    assert units == [f"xunit_{index} d q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1" for index in (0, 1)]
    drawn = [line.split() for line in lines if line.startswith("xw_")]
    plain = [line.split() for line in lines if line.startswith("xs_")]
    assert len(drawn) == len(plain) == design.REPLICA["series"] == 9
    assert drawn[0][1:5] == ["w1", "q", "top", "sp"] and drawn[-1][1:5] == ["sp", "q", "w8", "sp"]
    assert all(fields[4] == "sp" for fields in drawn)
    assert all(fields[4] == fields[3] for fields in plain)
    assert "isp sp 0 1.25e-06" in lines and "iss ss 0 1.25e-06" in lines
    assert "dc vd 1.2 0.95 -0.005" in lines and "dc vtop 1.2 0.95 -0.005" in lines
    assert len(replica.GRID) == 51 and replica.GRID[-1] == 0.25


def test_sweep_deck_follows_the_static_bench():
    text = replica.sweep_deck(TT, "/tmp/csense.spice")
    assert "\n".join(study.static_lines()) in text
    assert "il sw 0 0" in text and "dc il 0 0.1 0.01" in text
    assert text.index("optran 1 0 0 0 1u 0") < text.index("unset ngbehavior") < text.index("dc il")
    assert "@m.xdut.xm6_1.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "@m.xdut.xms_1.msky130_fd_pr__pfet_01v8[id]" in text
    assert "@m.xdut.xm1b_95.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "wrdata sweep.txt " + " ".join(replica.sweep_vectors()) in text


def test_sweep_deck_takes_another_bench(tmp_path):
    static = tmp_path / "static.sp"
    static.write_text(".options reltol=1e-6 klu\n.nodeset v(sw)={vdd} v(xdut.sp)={vdd-0.021}\n")
    text = replica.sweep_deck(SF, "/tmp/csense.spice", static)
    assert ".nodeset v(sw)={vdd} v(xdut.sp)={vdd-0.021}" in text
    static.write_text("* no lines\n")
    with pytest.raises(study.SimError, match="no .options or .nodeset line"):
        replica.sweep_deck(SF, "/tmp/csense.spice", static)


def test_sweep_devices_are_in_the_schematic():
    names = [instance for parts in replica.SWEEP_DEVICES.values() for instance, _ in parts]
    fingers = [f"xm1b_{index}" for index in range(design.PAIR["fingers"])]
    assert names == ["xm6_0", "xm6_1", "xms_0", "xms_1"] + fingers + ["xm2a"]
    study.check_instances(study.NETLIST.read_text(), names)


# Device tables
def test_read_tables_gives_the_section_form():
    found = tables()
    assert list(found) == list(measured.REPLICA_UNITS)
    assert found["below_vin"]["values"] == list(replica.GRID)
    assert found["unit_current"]["unit"] == "A"
    assert found["replica_drop"]["values"][10] == pytest.approx(replica_drop(0.05), rel=1e-9)
    growth = transfer.replica_growth(*transfer.table_curves(found, "tt")[:2], BIAS, K)
    assert growth.at(0.1).pedestal == pytest.approx((RATIO - 1 + 1 / K) * BIAS, rel=1e-6)


@pytest.mark.parametrize("unit, chain, message", [
    ("", chain_text(), "no data rows"),
    (unit_text().replace("unit_current", "other"), chain_text(), "no column unit_current"),
    (unit_text(), chain_text().replace(" replica_drop_wells_on_sources", ""), "no column"),
    (unit_text().replace("1.1950000000e+00", "1.19.5"), chain_text(), "garbled"),
    (unit_text(), chain_text().replace("1.1950000000e+00", "nan"), "finite"),
    (unit_text().rstrip() + " 0.1\n", chain_text(), "values, expected"),
    (unit_text(grid=replica.GRID[:-1]), chain_text(), "50 points, expected 51"),
    (unit_text(grid=[round(v + 0.001, 9) for v in replica.GRID]), chain_text(), "was due"),
    (unit_text(current=lambda v: -unit_current(v)), chain_text(), "does not rise"),
    (unit_text(current=lambda v: unit_current(v) + 1e-6), chain_text(), "does not rise"),
    (unit_text(), chain_text(drop=lambda v: -replica_drop(v)), "leaves 0 to 0.25 V"),
])
def test_read_tables_fails_on_missing_or_garbled_data(unit, chain, message):
    with pytest.raises(StudyError, match=message):
        replica.read_tables(unit, chain, TT)


# Schematic sweep
def test_read_sweep_gives_every_figure():
    points = replica.read_sweep(sweep_text(offset=lambda current: -1e-3), TT)
    assert [point["current"] for point in points] == list(replica.CURRENTS)
    last = points[-1]
    assert last["pedestal_resistance"] == pytest.approx(replica_drop(last["switch_drop"]) / BIAS, rel=1e-6)
    assert last["pair_offset"] == pytest.approx(-1e-3, abs=1e-12)
    assert last["pedestal"] == pytest.approx(last["output_current"] - 0.1 / K, rel=1e-12)


def changed(row_index, column, value):
    rows = sweep_rows()
    rows[row_index][list(["scale"] + list(replica.sweep_vectors())).index(column)] = value
    return sweep_text(rows)


@pytest.mark.parametrize("column, message", [("i_vin", "from vin"), ("i_m6", "against M1A and M6")])
@pytest.mark.parametrize("shift, passes", [(4.9e-9, True), (5.1e-9, False), (-4.9e-9, True), (-5.1e-9, False)])
def test_kcl_just_inside_and_past_the_tolerance(column, message, shift, passes):
    rows = sweep_rows()
    rows[5][(["scale"] + list(replica.sweep_vectors())).index(column)] += shift
    if passes:
        replica.read_sweep(sweep_text(rows), TT)
    else:
        with pytest.raises(StudyError, match=message):
            replica.read_sweep(sweep_text(rows), TT)


@pytest.mark.parametrize("text, message", [
    (sweep_text(currents=replica.CURRENTS[:10]), "stopped after 10 of 11 points"),
    (changed(3, "scale", 0.031), "swept current 0.031"),
    (changed(0, "i_m6", 0.0), "the loop is open"),
    (changed(2, "i_m1b", -1e-6), "the loop is open"),
    (changed(4, "v_sp", "garbled"), "garbled"),
    (sweep_text().replace(" v_b ", " v_x "), "no column v_b"),
    ("", "no data rows"),
])
def test_read_sweep_fails_on_missing_or_garbled_data(text, message):
    with pytest.raises(StudyError, match=message):
        replica.read_sweep(text, TT)


# Model against the schematic
def test_compare_matches_a_sweep_made_from_the_same_curves():
    offset = lambda current: -3e-3 + 25e-3 * current
    result = replica.compare(tables(), replica.read_sweep(sweep_text(offset=offset), TT))
    assert result["resistance_meets"] and result["pedestal_meets"]
    assert result["pedestal"]["balanced"] == pytest.approx(0.0, abs=1e-12)

    # B rises by 2.5 mV towards sp, so MS loses about 2.5 mV of V_SD, a falling pedestal
    assert result["pedestal"]["schematic"] == pytest.approx(result["pedestal"]["model"], abs=1e-11)
    assert result["pedestal"]["schematic"] < -1e-6
    assert result["schematic"].gain == pytest.approx(result["offset"].gain, abs=1e-6)

    # v_out = 2 kohm x i_M6: an output stage of 2 V/A, scaled by the pedestal's gain term
    assert result["transresistance"] == pytest.approx(2.0, rel=1e-9)
    assert result["gain_vpa"] == pytest.approx(2.0 * (1 + result["schematic"].gain), rel=1e-6)


@pytest.mark.parametrize("scale, meets", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_resistance_rise_just_inside_and_past_the_tolerance(scale, meets):
    points = replica.read_sweep(sweep_text(), TT)
    model = replica.compare(tables(), points)["resistance"]["model"]
    points[-1]["pedestal_drop"] = (points[0]["pedestal_resistance"] + model / scale) * points[-1]["bias_current"]
    result = replica.compare(tables(), points)
    assert result["resistance_meets"] is meets
    assert result["pedestal_meets"]


@pytest.mark.parametrize("shift, meets", [(0.049e-6, True), (0.051e-6, False), (-0.049e-6, True),
                                          (-0.051e-6, False)])
def test_pedestal_rise_just_inside_and_past_the_tolerance(shift, meets):
    points = replica.read_sweep(sweep_text(), TT)
    points[-1]["pedestal"] += shift
    result = replica.compare(tables(), points)
    assert result["pedestal_meets"] is meets
    assert result["resistance_meets"]


def test_compare_fails_on_an_unreadable_table():
    broken = tables()
    broken["unit_current"]["values"] = broken["unit_current"]["values"][:-1]
    with pytest.raises(StudyError, match="abscissae against"):
        replica.compare(broken, replica.read_sweep(sweep_text(), TT))


# Whole command on a stand-in for ngspice
def fake_ngspice(tmp_path, files, code=0):
    """A stand-in for ngspice that writes the given files into its run folder."""
    script = tmp_path / "fake_ngspice"
    writes = "".join(f"cat > '{name}' <<'DATA'\n{body}DATA\n" for name, body in files.items())
    script.write_text(f"#!/bin/sh\n{writes}echo done\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


FILES = {replica.UNIT_FILE: unit_text(), replica.CHAIN_FILE: chain_text(), replica.SWEEP_FILE: sweep_text()}


def run_main(tmp_path, monkeypatch, files):
    monkeypatch.setattr(replica, "ngspice", lambda: fake_ngspice(tmp_path, files))
    data, doc = tmp_path / "measured.json", tmp_path / "replica.rst"
    code = replica.main(["--out", str(tmp_path / "runs"), "--data", str(data), "--doc", str(doc), "--jobs", "2"])
    return code, data, doc


def test_main_writes_the_section_and_the_page(tmp_path, monkeypatch, capsys):
    code, data, doc = run_main(tmp_path, monkeypatch, FILES)
    assert code == 0
    assert "the model meets the schematic" in capsys.readouterr().out
    section = json.loads(data.read_text())["replica"]
    assert section["command"].startswith("python -m aracs.study.replica --out")
    assert set(section["corners"]) == {"tt", "ff", "ss", "fs", "sf"}
    assert {name: block["verdict"] for name, block in section["schematic"].items()} == {"tt": "meets", "sf": "meets"}
    text = doc.read_text()
    assert text.startswith("Replica pedestal\n================\n")
    assert f"``{section['command']}`` on {section['time']}" in text and "Points at sf" in text


def test_main_fails_when_the_model_misses(tmp_path, monkeypatch, capsys):
    rows = sweep_rows()
    rows[-1][list(["scale"] + list(replica.sweep_vectors())).index("v_sp")] -= 1e-3
    code, data, _ = run_main(tmp_path, monkeypatch, dict(FILES, **{replica.SWEEP_FILE: sweep_text(rows)}))
    assert code == 1
    assert "the model misses the schematic at tt, sf" in capsys.readouterr().out
    assert data.is_file()


@pytest.mark.parametrize("missing", [replica.UNIT_FILE, replica.CHAIN_FILE, replica.SWEEP_FILE])
def test_main_fails_when_ngspice_writes_no_data(tmp_path, monkeypatch, capsys, missing):
    files = {name: body for name, body in FILES.items() if name != missing}
    code, data, doc = run_main(tmp_path, monkeypatch, files)
    assert code == 1
    assert f"wrote no {missing}" in capsys.readouterr().err
    assert not data.exists() and not doc.exists()


# Committed tables against the mismatch bench
def test_committed_tables_agree_with_the_mismatch_bench():
    data = measured.read()
    bias, curves = transfer.replica_curves(data)
    unit, drop, _ = curves["tt"]
    charz = measured.values(data["charz"]["terms"])

    # The mismatch bench draws all 72 fingers of the replica at 10 uA and one unit at V_SD = 25 mV
    print(f"R_p {drop(0.0) / bias:.2f} ohm against {charz['replica_resistance']:.2f} ohm, "
          f"R_on {0.025 / unit(0.025) / K:.5f} ohm against {charz['switch_resistance']:.5f} ohm")
    assert drop(0.0) / bias == pytest.approx(charz["replica_resistance"], rel=1e-3)
    assert 0.025 / unit(0.025) / K == pytest.approx(charz["switch_resistance"], rel=1e-3)


def test_schematic_growth_matches_the_model(tmp_path):
    # Run the tables and the schematic sweeps at tt and sf, and hold the model to its tolerances
    print("replica: running the device tables and the schematic sweeps", flush=True)
    _, _, comparisons = replica.study(tmp_path, jobs=2)
    for name, result in comparisons.items():
        resistance, pedestal = result["resistance"], result["pedestal"]
        print(f"replica: {name}: R_p rise {resistance['schematic']:.1f} ohm (model {resistance['model']:.1f}), "
              f"I_p rise {pedestal['schematic'] * 1e6:+.3f} uA (model {pedestal['model'] * 1e6:+.3f})", flush=True)
        assert result["resistance_meets"], name
        assert result["pedestal_meets"], name
    assert set(comparisons) == {"tt", "sf"}


def test_measured_shift_adds_the_pair_offset_and_the_bias_drift():
    print("replica: shift of MS's V_SD from the pair offset and M1B's current", flush=True)
    point = {"pair_offset": -0.1e-3, "bias_current": replica.BIAS + 20e-9, "pedestal_resistance": 2000.0}
    assert replica.measured_shift(point) == pytest.approx(0.1e-3 + 40e-6)
    point = {"pair_offset": 0.1e-3, "bias_current": replica.BIAS - 20e-9, "pedestal_resistance": 2000.0}
    assert replica.measured_shift(point) == pytest.approx(-0.1e-3 - 40e-6)
    with pytest.raises(KeyError):
        replica.measured_shift({"pair_offset": 0.0, "pedestal_resistance": 2000.0})
