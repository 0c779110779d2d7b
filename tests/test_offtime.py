"""Off-time hold of B, sp and C."""

import re
import stat

import pytest

from aracs import offtime, sim
from aracs.offtime import Movement, OfftimeError

BLOCK = """* block
.subckt csense vin sw q vdda vss ibias out trim[4] trim[3] trim[2] trim[1] trim[0]
xm1a c g1 b vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2
xm1b g1 g1 sp vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2
.ends csense
"""


def good_values():
    values = {"g1_on_v": 0.816}
    ends = {"step": {"b": 1.05, "sp": 1.11, "c": 0.43}, "level": {"b": 1.06, "sp": 1.11, "c": 0.43}}
    for run in offtime.RUNS:
        values.update({
            f"stop_ns_{run}": 28.0, f"g1_start_{run}": 0.816, f"g1_end_{run}": 0.816,
            f"sw_start_{run}": 1.2, f"sw_end_{run}": -0.05 if run == "step" else 1.2, f"q_end_{run}": 1.2,
            f"b_start_{run}": 1.176, f"sp_start_{run}": 1.18, f"c_start_{run}": 0.604,
        })
        values.update({f"{node}_end_{run}": value for node, value in ends[run].items()})
    return values


def printout(values):
    return "\n".join(f"{name} = {value!r}" for name, value in values.items())


def fake_ngspice(tmp_path, text):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def block(tmp_path, text=BLOCK):
    path = tmp_path / "csense.spice"
    path.write_text(text)
    return path


def row(difference_mv, node="b"):
    return Movement(node, 1.176, 1.05 + difference_mv / 1000, 1.176, 1.05)


# Decision
@pytest.mark.parametrize("difference_mv", [19.9, -19.9, 10.0])
def test_difference_just_under_limit_passes(difference_mv):
    rows = [row(difference_mv), row(1.0, "sp"), row(-2.0, "c")]
    assert offtime.passes(rows)
    assert offtime.check(rows).node == "b"


@pytest.mark.parametrize("difference_mv", [20.1, -20.1])
def test_difference_just_past_limit_fails(difference_mv):
    rows = [row(difference_mv), row(1.0, "sp"), row(-2.0, "c")]
    assert not offtime.passes(rows)
    with pytest.raises(OfftimeError, match=re.escape(f"b ends {difference_mv:+.1f} mV away") + ".*limit 20 mV"):
        offtime.check(rows)


@pytest.mark.parametrize("first, second, expected", [(25.0, 5.0, "b"), (5.0, 25.0, "sp"), (-5.0, -25.0, "sp")])
def test_worst_node_is_picked_in_either_order(first, second, expected):
    rows = [row(first, "b"), row(second, "sp"), row(0.5, "c")]
    assert offtime.worst(rows).node == expected
    with pytest.raises(OfftimeError, match=rf"^{expected} ends"):
        offtime.check(rows)


def test_movements_and_difference_from_values():
    rows = {row.node: row for row in offtime.movements(good_values())}
    assert rows["b"].move_step_mv == pytest.approx(-126.0)
    assert rows["b"].move_level_mv == pytest.approx(-116.0)
    assert rows["b"].difference_mv == pytest.approx(-10.0)
    assert rows["c"].difference_mv == pytest.approx(0.0)
    print(offtime.table(list(rows.values())))


def test_no_rows_fails():
    with pytest.raises(OfftimeError, match="no node"):
        offtime.worst([])


# Netlist
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OfftimeError, match="csense.spice is missing"):
        offtime.simulate(tmp_path / "csense.spice", tmp_path / "run")


def test_netlist_without_node_fails(tmp_path):
    path = block(tmp_path, BLOCK.replace(" sp ", " sx "))
    with pytest.raises(OfftimeError, match="csense has no node sp"):
        offtime.simulate(path, tmp_path / "run")


def test_netlist_without_subcircuit_fails(tmp_path):
    path = block(tmp_path, BLOCK.replace("csense", "other"))
    with pytest.raises(OfftimeError, match="has no subcircuit csense"):
        offtime.check_netlist(path)


def test_netlist_with_other_ports_fails(tmp_path):
    path = block(tmp_path, BLOCK.replace("ibias out", "out ibias"))
    with pytest.raises(OfftimeError, match="expected vin sw q vdda vss ibias out"):
        offtime.check_netlist(path)


def test_deck_has_title_header_and_netlist(tmp_path):
    path = block(tmp_path)
    text = offtime.deck(path)
    lines = text.splitlines()
    assert lines[0] == offtime.BENCH.read_text().splitlines()[0]
    assert ".param MC_MM_SWITCH=0" in lines
    assert f".include {path.resolve()}" in lines
    assert text.count(".include") == len(sim.MODEL_FILES) + 1
    assert text.rstrip().endswith(".end")


# Printed values
def test_printed_values_are_read(tmp_path):
    program = fake_ngspice(tmp_path, printout(good_values()))
    rows = offtime.measure(block(tmp_path), tmp_path / "run", program=program)
    assert [row.node for row in rows] == list(offtime.NODES)


def test_absent_value_fails(tmp_path):
    values = good_values()
    del values["c_end_level"]
    program = fake_ngspice(tmp_path, printout(values))
    with pytest.raises(sim.SimError, match="no value for c_end_level"):
        offtime.measure(block(tmp_path), tmp_path / "run", program=program)


@pytest.mark.parametrize("raw", ["", "1.0.5", "nan", "garbled"])
def test_garbled_value_fails(tmp_path, raw):
    text = printout(good_values()).replace("b_end_step = 1.05", f"b_end_step = {raw}")
    program = fake_ngspice(tmp_path, text)
    with pytest.raises(sim.SimError, match="b_end_step"):
        offtime.measure(block(tmp_path), tmp_path / "run", program=program)


@pytest.mark.parametrize("name, value, message", [
    ("sw_end_step", 1.2, "sw_end_step = 1.2 V, expected -0.05 V"),
    ("sw_end_level", -0.05, "sw_end_level = -0.05 V, expected 1.2 V"),
    ("q_end_step", 0.0, "q_end_step = 0 V"),
    ("g1_end_level", 0.7, "g1_end_level = 0.7 V, expected 0.816 V"),
    ("stop_ns_level", 12.5, "level run stopped at 12.5 ns"),
    ("sp_start_level", 1.19, "sp starts at 1.18 V in the step run and 1.19 V in the level run"),
])
def test_wrong_stimulus_fails(name, value, message):
    values = good_values()
    values[name] = value
    with pytest.raises(OfftimeError, match="stimulus wrong: .*" + message):
        offtime.check_stimulus(values)


def test_command_exits_nonzero_without_netlist(tmp_path, capsys):
    assert offtime.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 2
    assert "none.spice is missing" in capsys.readouterr().err


# Extracted netlist
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Run the bench on the sign-off run's extracted netlist; keep its rows or its error."""
    folder = tmp_path_factory.mktemp("offtime")
    print(f"offtime: {offtime.NETLIST}, run folder {folder}")
    try:
        return offtime.measure(offtime.NETLIST, folder)
    except sim.SimError as error:
        return error


def test_extracted_nodes_hold_within_limit(extracted):
    if isinstance(extracted, Exception):
        pytest.fail(f"off-time bench on the extracted netlist: {extracted}")
    print(offtime.table(extracted))
    offtime.check(extracted)
