"""Tests of the replica study."""

import json
import math
import stat
from datetime import datetime, timezone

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


def chain_text(vdd=1.2, grid=replica.GRID, drop=replica_drop, plain=None):
    plain = (lambda v: 1.01 * drop(v)) if plain is None else plain
    return wrdata(["replica_drop", "replica_drop_wells_on_sources"], [(vdd - v, drop(v), plain(v)) for v in grid])


def sweep_rows(vdd=1.2, offset=lambda current: 0.0, currents=replica.CURRENTS):
    """Rows of the schematic's sweep built from the square-law model, B moved by offset beyond the model's.

    The replica is a resistor of its drop at I_b, and M1B divides its current
    between the fingers on sp and on A as the model does.
    """
    rows = []
    for current in currents:
        v_a = transfer.switch_drop(unit_current, current, BIAS, K)
        found = transfer.split(BIAS, replica_drop(v_a) / BIAS)
        i_ms = unit_current(v_a + found.pedestal_voltage - offset(current))
        v_sw = vdd - v_a
        i_m6 = i_ms - BIAS
        row = {"v_sw": v_sw, "v_sp": v_sw - found.replica_drop, "v_b": v_sw - found.pedestal_voltage + offset(current),
               "v_out": 2000.0 * i_m6, "i_vin": -(current + BIAS + i_ms), "i_m6": i_m6, "i_ms": i_ms,
               "i_m1b": BIAS, "i_rep": found.replica_current, "i_m1a": BIAS}
        rows.append([current] + [row[name] for name in replica.sweep_vectors()])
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
    series = design.REPLICA["series"]
    assert len(drawn) == len(plain) == series
    assert drawn[0][1:5] == ["w1", "q", "top", "sp"] and drawn[-1][1:5] == ["sp", "q", f"w{series - 1}", "sp"]
    assert all(fields[4] == "sp" for fields in drawn)
    assert all(fields[4] == fields[3] for fields in plain)

    # I_b over the chains by default
    chain = BIAS / design.REPLICA_CHAINS
    assert f"isp sp 0 {chain:g}" in lines and f"iss ss 0 {chain:g}" in lines
    assert "dc vd 1.2 0.95 -0.005" in lines and "dc vtop 1.2 0.95 -0.005" in lines
    assert len(replica.GRID) == 51 and replica.GRID[-1] == 0.25


def test_table_deck_takes_the_table_current():
    lines = replica.table_deck(TT, 8.1e-6).splitlines()
    chain = 8.1e-6 / design.REPLICA_CHAINS
    print(f"replica: chains at {chain * 1e6:.4f} uA each")
    assert f"isp sp 0 {chain:g}" in lines and f"iss ss 0 {chain:g}" in lines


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
    on_sp = design.PAIR_SP_FINGERS
    assert names == ["xm6_0", "xm6_1", "xms_0", "xms_1"] + fingers + fingers[:on_sp] + ["xm2a"]
    study.check_instances(study.NETLIST.read_text(), names)


def test_replica_current_sums_the_fingers_of_m1b_on_sp():
    # Read each finger's source from the schematic
    sources = {}
    for line in study.NETLIST.read_text().splitlines():
        cells = line.split()
        if cells and cells[0].startswith("xm1b_"):
            sources[cells[0]] = cells[3]
    summed = [instance for instance, _ in replica.SWEEP_DEVICES["i_rep"]]
    print(f"replica: {len(summed)} fingers of M1B on sp, {len(sources) - len(summed)} on sw")
    assert len(sources) == design.PAIR["fingers"]
    assert sorted(summed) == sorted(name for name, source in sources.items() if source == "sp")
    assert sum(source == "sw" for source in sources.values()) == design.PAIR_A_FINGERS


# Device tables
def test_read_tables_gives_the_section_form():
    found = tables()
    assert list(found) == list(measured.REPLICA_UNITS)
    assert found["below_vin"]["values"] == list(replica.GRID)
    assert found["unit_current"]["unit"] == "A"
    assert found["replica_drop"]["values"][10] == pytest.approx(replica_drop(0.05), rel=1e-9)

    # Every finger of M1B on sp gives the square law's fixed pedestal
    growth = transfer.replica_growth(*transfer.table_curves(found, "tt")[:2], BIAS, K, a_fraction=0.0)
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
    (unit_text(), chain_text(drop=lambda v: -replica_drop(v)), "replica_drop leaves 0 to 1.2 V"),
    (unit_text(), chain_text(drop=lambda v: 0.0 if v == 0.1 else replica_drop(v)), "replica_drop leaves 0 to 1.2 V"),
    (unit_text(), chain_text(drop=lambda v: 1.2 if v == 0.1 else replica_drop(v)), "replica_drop leaves 0 to 1.2 V"),
    (unit_text(), chain_text(plain=lambda v: 0.0 if v == 0.25 else replica_drop(v)), "wells_on_sources is not positive"),
    (unit_text(), chain_text(plain=lambda v: -1e-3 if v == 0.2 else replica_drop(v)),
     "wells_on_sources is not positive"),
])
def test_read_tables_fails_on_missing_or_garbled_data(unit, chain, message):
    with pytest.raises(StudyError, match=message):
        replica.read_tables(unit, chain, TT)


def test_read_tables_just_inside_the_limits_of_the_drops():
    # The drawn chain may drop beyond the sweep's span but under the supply, and with each well on its
    # source the chain may drop any positive amount
    inside = chain_text(drop=lambda v: {0.0: 1e-9, 0.1: 1.2 - 1e-9, 0.2: 0.3}.get(v, replica_drop(v)),
                        plain=lambda v: {0.0: 1e-9, 0.25: 1.5}.get(v, replica_drop(v)))
    found = replica.read_tables(unit_text(), inside, TT)
    print("replica: drops of 1 nV, 1.2 V less 1 nV and 1.5 V with the wells on the sources are read")
    assert found["replica_drop"]["values"][20] == pytest.approx(1.2 - 1e-9, abs=1e-12)
    assert found["replica_drop_wells_on_sources"]["values"][-1] == 1.5

    # The supply of the case sets the limit
    low = [case for case in study.COLD_CASES if case.vdd < 1.2][0]
    with pytest.raises(StudyError, match=f"replica_drop leaves 0 to {low.vdd:g} V"):
        replica.read_tables(unit_text(vdd=low.vdd), chain_text(vdd=low.vdd, drop=lambda v: low.vdd if v == 0.1
                                                                                        else replica_drop(v)), low)


# Schematic sweep
def test_read_sweep_gives_every_figure():
    points = replica.read_sweep(sweep_text(offset=lambda current: -1e-3), TT)
    assert [point["current"] for point in points] == list(replica.CURRENTS)
    last = points[-1]
    found = transfer.split(BIAS, replica_drop(last["switch_drop"]) / BIAS)
    print(f"replica: at 100 mA the fingers on sp carry {last['bias_current'] * 1e6:.4f} uA of "
          f"{last['m1b_current'] * 1e6:.4f} uA")

    # The replica's resistance is its drop over the current of the fingers on sp alone
    assert last["bias_current"] == pytest.approx(found.replica_current, rel=1e-9)
    assert last["m1b_current"] == pytest.approx(BIAS, rel=1e-9)
    assert last["pedestal_drop"] == pytest.approx(found.replica_drop, abs=1e-9)
    assert last["pedestal_resistance"] == pytest.approx(replica_drop(last["switch_drop"]) / BIAS, rel=1e-6)

    # B lies V_pe under A, moved here by -1 mV, and sp lies V_p under A
    assert last["pedestal_voltage"] == pytest.approx(found.pedestal_voltage + 1e-3, abs=1e-9)
    assert last["pair_offset"] == pytest.approx(found.replica_drop - found.pedestal_voltage - 1e-3, abs=1e-9)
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
    (changed(6, "i_rep", 0.0), "the fingers of M1B on sp carry no current"),
    (changed(6, "i_rep", -1e-9), "the fingers of M1B on sp carry no current"),
    (changed(7, "i_rep", "garbled"), "garbled"),
    (sweep_text().replace(" i_rep ", " i_other "), "no column i_rep"),
    (changed(4, "v_sp", "garbled"), "garbled"),
    (sweep_text().replace(" v_b ", " v_x "), "no column v_b"),
    ("", "no data rows"),
])
def test_read_sweep_fails_on_missing_or_garbled_data(text, message):
    with pytest.raises(StudyError, match=message):
        replica.read_sweep(text, TT)


def test_read_sweep_takes_a_small_current_of_the_fingers_on_sp():
    points = replica.read_sweep(changed(6, "i_rep", 1e-12), TT)
    assert points[6]["bias_current"] == pytest.approx(1e-12, rel=1e-9)


# Model against the schematic
def test_compare_matches_a_sweep_made_from_the_same_curves():
    offset = lambda current: -3e-3 + 25e-3 * current
    result = replica.compare(tables(), replica.read_sweep(sweep_text(offset=offset), TT))
    assert result["resistance_meets"] and result["pedestal_meets"]
    assert result["resistance"]["schematic"] == pytest.approx(result["resistance"]["model"], rel=1e-6)

    # B rises by 2.5 mV beyond the model's, so MS loses about 2.5 mV of V_SD, a falling pedestal
    assert result["pedestal"]["schematic"] == pytest.approx(result["pedestal"]["model"], abs=1e-11)
    shift = result["pedestal"]["schematic"] - result["pedestal"]["balanced"]
    print(f"replica: the shift of B moves the rise of I_p by {shift * 1e6:+.4f} uA")
    assert shift < -1e-6
    assert result["schematic"].gain == pytest.approx(result["offset"].gain, abs=1e-6)

    # v_out = 2 kohm x i_M6: an output stage of 2 V/A, scaled by the pedestal's gain term
    assert result["transresistance"] == pytest.approx(2.0, rel=1e-9)
    assert result["gain_vpa"] == pytest.approx(2.0 * (1 + result["schematic"].gain), rel=1e-6)


def test_compare_without_a_shift_of_b_is_the_model_alone():
    result = replica.compare(tables(), replica.read_sweep(sweep_text(), TT))
    assert result["pedestal"]["schematic"] == pytest.approx(result["pedestal"]["balanced"], abs=1e-11)
    assert result["schematic"].gain == pytest.approx(result["balanced"].gain, abs=1e-6)
    assert result["offset"].gain == pytest.approx(result["balanced"].gain, abs=1e-9)


def test_compare_scales_tables_made_at_the_table_current():
    # A chain tabled at 8 uA drops 0.8 of its drop at I_b where it acts as a resistor
    at_table = replica.read_tables(unit_text(), chain_text(drop=lambda v: 0.8 * replica_drop(v)), TT)
    points = replica.read_sweep(sweep_text(offset=lambda current: 1e-3 * current), TT)
    scaled = replica.compare(at_table, points, 8e-6)
    plain = replica.compare(tables(), points)
    for key in ("resistance", "pedestal"):
        for source in scaled[key]:
            assert scaled[key][source] == pytest.approx(plain[key][source], rel=1e-9, abs=1e-15)
    assert scaled["resistance_meets"] and scaled["pedestal_meets"]

    # Read at I_b they miss
    assert not replica.compare(at_table, points)["resistance_meets"]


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


@pytest.mark.parametrize("current, message", [(-8e-6, "must be positive"), (-1e-12, "must be positive"),
                                              (float("nan"), "not finite"), (float("inf"), "must be positive")])
def test_compare_fails_on_a_garbled_table_current(current, message):
    with pytest.raises(StudyError, match=message):
        replica.compare(tables(), replica.read_sweep(sweep_text(), TT), current)


# Whole command on a stand-in for ngspice
def fake_ngspice(tmp_path, files, code=0):
    """A stand-in for ngspice that writes the given files into its run folder."""
    script = tmp_path / "fake_ngspice"
    writes = "".join(f"cat > '{name}' <<'DATA'\n{body}DATA\n" for name, body in files.items())
    script.write_text(f"#!/bin/sh\n{writes}echo done\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# Terms of the mismatch characterisation that set the table current, 8.129 uA of I_b at R_on = 0.9165 ohm
# and g_m = 192.1 uS
STAMP = datetime(2026, 12, 1, 8, 30, tzinfo=timezone.utc)
R_ON = 0.9165
G_M = 192.1e-6
TABLE_CURRENT = transfer.split(BIAS, design.REPLICA_RATIO * K * R_ON, transfer.A_FRACTION, BIAS / G_M).replica_current


def terms_file(path, switch_resistance=R_ON, transconductance=G_M, drop=()):
    """Write a data file whose sections name their runs and hold the charz and static terms."""
    def entry(value, unit):
        return {"value": value, "unit": unit, "run": "test run", "basis": "test"}

    charz = {name: entry(1.0, unit) for name, unit in measured.CHARZ_UNITS.items()}
    charz.update(switch_resistance=entry(switch_resistance, "ohm"), m1_transconductance=entry(transconductance, "S"))
    for name in drop:
        charz.pop(name)
    static = {name: entry(1e-6, unit) for name, unit in measured.STATIC_UNITS.items()}
    for name in measured.SECTIONS:
        content = {"terms": charz} if name == "charz" else {"terms": static} if name == "static" else {}
        measured.write_section(name, content, f"python -m {name}", STAMP, path)
    return path


# Chains tabled at the table current, which the model scales back to I_b
FILES = {replica.UNIT_FILE: unit_text(),
         replica.CHAIN_FILE: chain_text(drop=lambda v: TABLE_CURRENT / BIAS * replica_drop(v)),
         replica.SWEEP_FILE: sweep_text()}


def run_main(tmp_path, monkeypatch, files, terms=True):
    monkeypatch.setattr(replica, "ngspice", lambda: fake_ngspice(tmp_path, files))
    data, doc = tmp_path / "measured.json", tmp_path / "replica.rst"
    if terms:
        terms_file(data)
    code = replica.main(["--out", str(tmp_path / "runs"), "--data", str(data), "--doc", str(doc), "--jobs", "2"])
    return code, data, doc


def test_table_current_is_the_replicas_share_at_tt(tmp_path):
    current = replica.table_current(terms_file(tmp_path / "measured.json"))
    print(f"replica: table current {current * 1e6:.4f} uA")
    assert current == pytest.approx(8.129e-6, rel=1e-3)
    assert current == pytest.approx(TABLE_CURRENT, rel=1e-12)

    # A larger switch resistance drops more on the replica and leaves it less of I_b
    assert replica.table_current(terms_file(tmp_path / "other.json", switch_resistance=1.1)) < current


@pytest.mark.parametrize("change, message", [
    ({"drop": ("m1_transconductance",)}, "term m1_transconductance missing"),
    ({"drop": ("switch_resistance",)}, "term switch_resistance missing"),
    ({"switch_resistance": -0.9}, "must be positive"),
    ({"switch_resistance": "0.9"}, "expected a number"),
    ({"transconductance": -192e-6}, "must be positive"),
    ({"transconductance": 0.0}, "m1_transconductance: must be positive, got 0.0"),
], ids=["no g_m", "no R_on", "negative R_on", "text R_on", "negative g_m", "zero g_m"])
def test_table_current_fails_on_missing_or_garbled_terms(tmp_path, change, message):
    path = terms_file(tmp_path / "measured.json", **change)
    with pytest.raises(StudyError, match=message):
        replica.table_current(path)


def test_table_current_fails_without_a_data_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        replica.table_current(tmp_path / "measured.json")


def test_main_writes_the_section_and_the_page(tmp_path, monkeypatch, capsys):
    code, data, doc = run_main(tmp_path, monkeypatch, FILES)
    assert code == 0
    out = capsys.readouterr().out
    assert "the model meets the schematic" in out
    assert f"chains tabled at {TABLE_CURRENT * 1e6:.3f} uA" in out
    section = json.loads(data.read_text())["replica"]
    assert section["command"].startswith("python -m aracs.study.replica --out")
    assert section["table_current"]["value"] == pytest.approx(TABLE_CURRENT, rel=1e-12)
    assert section["table_current"]["unit"] == "A"
    assert set(section["corners"]) == {"tt", "ff", "ss", "fs", "sf"}
    assert {name: block["verdict"] for name, block in section["schematic"].items()} == {"tt": "meets", "sf": "meets"}

    # The decks carry the table current over the chains
    deck = (tmp_path / "runs" / "tables" / "tt" / "tables.sp").read_text()
    assert f"isp sp 0 {TABLE_CURRENT / design.REPLICA_CHAINS:g}" in deck.splitlines()

    # The section reads back as the model takes it
    bias, curves = transfer.replica_curves(measured.read(data))
    assert bias == BIAS
    assert curves["tt"][1](0.05) == pytest.approx(replica_drop(0.05), rel=1e-9)
    text = doc.read_text()
    assert text.startswith("Replica pedestal\n================\n")
    assert f"``{section['command']}`` on {section['time']}" in text and "Points at sf" in text


def test_main_fails_when_the_model_misses(tmp_path, monkeypatch, capsys):
    rows = sweep_rows()
    rows[-1][list(["scale"] + list(replica.sweep_vectors())).index("v_sp")] -= 1e-3
    code, data, _ = run_main(tmp_path, monkeypatch, dict(FILES, **{replica.SWEEP_FILE: sweep_text(rows)}))
    assert code == 1
    assert "the model misses the schematic at tt, sf" in capsys.readouterr().out
    assert "replica" in json.loads(data.read_text())["replica"]["command"]


def test_main_fails_when_the_tables_are_read_at_another_current(tmp_path, monkeypatch, capsys):
    # Chains tabled at I_b read as a replica a fifth larger
    code, _, _ = run_main(tmp_path, monkeypatch, dict(FILES, **{replica.CHAIN_FILE: chain_text()}))
    assert code == 1
    assert "the model misses the schematic at tt, sf" in capsys.readouterr().out


@pytest.mark.parametrize("missing", [replica.UNIT_FILE, replica.CHAIN_FILE, replica.SWEEP_FILE])
def test_main_fails_when_ngspice_writes_no_data(tmp_path, monkeypatch, capsys, missing):
    files = {name: body for name, body in FILES.items() if name != missing}
    before = terms_file(tmp_path / "measured.json").read_text()
    code, data, doc = run_main(tmp_path, monkeypatch, files, terms=False)
    assert code == 1
    assert f"wrote no {missing}" in capsys.readouterr().err
    assert data.read_text() == before and not doc.exists()


@pytest.mark.parametrize("transconductance", [0.0, -192.1e-6])
def test_main_fails_on_a_garbled_g_m_of_the_pair(tmp_path, monkeypatch, capsys, transconductance):
    before = terms_file(tmp_path / "measured.json", transconductance=transconductance).read_text()
    code, data, doc = run_main(tmp_path, monkeypatch, FILES, terms=False)
    error = capsys.readouterr().err
    print(f"replica: g_m {transconductance * 1e6:g} uS gives exit code {code}", flush=True)
    assert code == 1
    assert f"m1_transconductance: must be positive, got {transconductance!r}" in error
    assert data.read_text() == before and not doc.exists()


def test_main_fails_without_the_terms_of_the_table_current(tmp_path, monkeypatch, capsys):
    code, data, doc = run_main(tmp_path, monkeypatch, FILES, terms=False)
    assert code == 1
    assert "no switch resistance or pair g_m of the mismatch characterisation" in capsys.readouterr().err
    assert not data.exists() and not doc.exists()


# Committed tables against the mismatch bench and the schematic
def test_committed_tables_agree_with_the_mismatch_bench():
    data = measured.read()
    bias, curves = transfer.replica_curves(data)
    unit, drop, _ = curves["tt"]
    charz = measured.values(data["charz"]["terms"])
    tabled = data["replica"]["table_current"]["value"]

    # The mismatch bench draws one unit at V_SD = 25 mV, as the tables do
    print(f"R_on {0.025 / unit(0.025) / K:.5f} ohm against {charz['switch_resistance']:.5f} ohm", flush=True)
    assert 0.025 / unit(0.025) / K == pytest.approx(charz["switch_resistance"], rel=1e-3)

    # The chains were tabled at the replica's share of I_b that the model gives from these terms
    print(f"chains tabled at {tabled * 1e6:.4f} uA", flush=True)
    assert tabled == pytest.approx(replica.table_current(), rel=1e-9)

    # The bench draws all of the replica's fingers at I_b, more than the tables' current. A chain in
    # triode gains resistance with its current, so the bench reads a little higher.
    resistance = drop(0.0) / bias
    print(f"R_p {resistance:.2f} ohm at {tabled * 1e6:.3f} uA against {charz['replica_resistance']:.2f} ohm "
          f"at {bias * 1e6:g} uA", flush=True)
    assert resistance < charz["replica_resistance"] < 1.01 * resistance


def test_committed_tables_agree_with_the_schematic_at_zero_current():
    # At tt and zero current the fingers on sp carry nearly the table current, so the two meet closely
    data = measured.read()
    bias, curves = transfer.replica_curves(data)
    _, drop, _ = curves["tt"]
    point = data["replica"]["schematic"]["tt"]["points"][0]
    tabled = data["replica"]["table_current"]["value"]
    print(f"R_p {drop(point['switch_drop']) / bias:.2f} ohm against {point['pedestal_resistance']:.2f} ohm of "
          f"the schematic at {point['bias_current'] * 1e6:.3f} uA", flush=True)
    assert point["bias_current"] == pytest.approx(tabled, rel=0.03)
    assert drop(point["switch_drop"]) / bias == pytest.approx(point["pedestal_resistance"], rel=1e-3)


@pytest.mark.xfail(strict=True, reason="aracs:miss:replica_model_sf: at sf the model's rise of R_p from 0 to 100 mA "
                   "is 3020.7 ohm against the schematic's 2911.4 ohm, 3.8% over against the 2% tolerance, while "
                   "the I_p rise meets (-2.428 uA in both)")
def test_schematic_growth_matches_the_model(tmp_path):
    # Run the tables at the model's table current and the schematic sweeps at tt and sf, and hold the
    # model to its tolerances
    current = replica.table_current()
    print(f"replica: running the device tables at {current * 1e6:.3f} uA and the schematic sweeps", flush=True)
    _, _, comparisons = replica.study(tmp_path, jobs=2, current=current)
    for name, result in comparisons.items():
        resistance, pedestal = result["resistance"], result["pedestal"]
        print(f"replica: {name}: R_p rise {resistance['schematic']:.1f} ohm (model {resistance['model']:.1f}), "
              f"I_p rise {pedestal['schematic'] * 1e6:+.3f} uA (model {pedestal['model'] * 1e6:+.3f})", flush=True)
    for name, result in comparisons.items():
        assert result["resistance_meets"], name
        assert result["pedestal_meets"], name
    assert set(comparisons) == {"tt", "sf"}


def test_measured_shift_is_the_schematics_b_beyond_the_model():
    print("replica: shift of MS's V_SD, the schematic's V_A - V_B less the model's V_pe", flush=True)
    model = transfer.Point(0.05, 0.05, 0.0245, 72.5e-6, 12.5e-6, 8e-6, 0.0210)
    assert replica.measured_shift({"pedestal_voltage": 0.0211}, model) == pytest.approx(0.1e-3, abs=1e-15)
    assert replica.measured_shift({"pedestal_voltage": 0.0209}, model) == pytest.approx(-0.1e-3, abs=1e-15)

    # The model's point without a split takes its replica drop
    plain = transfer.Point(0.05, 0.05, 0.0245, 72.5e-6, 12.5e-6, BIAS)
    assert replica.measured_shift({"pedestal_voltage": 0.0245}, plain) == 0.0
    with pytest.raises(KeyError):
        replica.measured_shift({"pair_offset": 0.0, "pedestal_resistance": 2000.0}, model)
