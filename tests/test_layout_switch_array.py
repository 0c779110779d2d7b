"""Switch array generator."""

import json

import klayout.db as kdb
import pytest

from aracs import design
from aracs.layout import switch_array, tech
from aracs.schematic import primitives


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(cell, name):
    number, datatype = tech.LAYERS[name]
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype))).merged()


def gate_count(cell):
    return (region(cell, "poly") & region(cell, "diff")).count()


def test_small_array(layout):
    print("drawing a 3 x 3 array")
    cell, pins, group = switch_array.switch_array(layout, "sw3", 3, 3)
    fingers = design.SWITCH["fingers_per_unit"]
    assert gate_count(cell) == 5 * 5 * fingers
    for name in ("nwell", "tap", "diff", "poly", "met1", "met2", "met3", "via", "via2"):
        assert not region(cell, name).is_empty(), name
    assert sorted(pins) == ["b", "q", "sw", "sw_kelvin", "vin"]
    assert pins["vin"][0][0] == "met3" and pins["sw"][0][0] == "met3"
    assert pins["b"][0][0] == "met2" and pins["sw_kelvin"][0][0] == "met2"
    assert group["devices"] == ["MP1", "MS"]
    assert len(group["rows"]) == 5
    assert all(row["dummy_left"] and row["dummy_right"] for row in group["rows"])
    assert group["rows"][2]["order"] == "DPSPD"


def test_pins_leave_the_ring(layout):
    cell, pins, group = switch_array.switch_array(layout, "sw3", 3, 3)
    ring = group["guard_ring"]
    assert pins["b"][0][1].left * tech.DBU >= ring[2] - 1e-6
    assert pins["sw_kelvin"][0][1].left * tech.DBU >= ring[2] - 1e-6
    assert pins["q"][0][1].right * tech.DBU <= ring[0] + 1e-6
    kelvin, b = pins["sw_kelvin"][0][1], pins["b"][0][1]
    assert not kelvin.overlaps(b)


def test_spine_follows_current(layout):
    _, small, _ = switch_array.switch_array(layout, "low", 3, 3, current=0.01)
    _, large, _ = switch_array.switch_array(layout, "high", 3, 3, current=0.1)
    density = tech.CURRENT_DENSITY["met3"]
    assert small["sw"][0][1].height() < large["sw"][0][1].height()
    assert large["sw"][0][1].height() * tech.DBU * density >= 100.0
    assert large["vin"][0][1].height() * tech.DBU * density >= 100.0


def test_netlist_counts_fingers():
    text = "\n".join(primitives.switch_array_test("sw5", 5, 5))
    fingers = design.SWITCH["fingers_per_unit"]
    assert text.count("xmp1_") == 24 * fingers
    assert f"xms_0 b q vin vin sky130_fd_pr__{design.SWITCH['model']}" in text
    assert ".subckt sw5 vin sw q b" in text.splitlines()


def test_main_writes_test_cell(tmp_path):
    print("writing switch_array_test")
    assert switch_array.main([str(tmp_path), "--test-only"]) == 0
    loaded = kdb.Layout()
    loaded.read(str(tmp_path / "switch_array_test.gds"))
    assert loaded.top_cell().name == "switch_array_test"
    texts = {shape.text_string for shape in loaded.top_cell().shapes(loaded.layer(70, 5)).each()}
    assert texts == {"vin", "sw"}
    groups = json.loads((tmp_path / "switch_array_test.groups.json").read_text())
    assert groups["cell"] == "switch_array_test"
    assert groups["groups"][0]["rows"][3]["order"] == "DPPSPPD"


@pytest.mark.parametrize("rows, columns", [(0, 5), (5, 0), (4, 5), (5, 6), (-1, 3)])
def test_bad_sizes_fail(layout, rows, columns):
    with pytest.raises(ValueError):
        switch_array.switch_array(layout, "bad", rows, columns)


def test_bad_current_fails(layout):
    with pytest.raises(ValueError):
        switch_array.switch_array(layout, "bad", 3, 3, current=0.0)


def test_full_array_matches_design(layout):
    print("drawing the full array")
    rows, columns = design.SWITCH["rows"], design.SWITCH["columns"]
    cell, pins, group = switch_array.switch_array(layout, "full", rows, columns)
    fingers = design.SWITCH["fingers_per_unit"]
    assert gate_count(cell) == (rows + 2) * (columns + 2) * fingers
    sense = group["rows"][design.SWITCH["sense_row"] + 1]["order"]
    assert sense[design.SWITCH["sense_column"] + 1] == "S"
    assert sum(row["order"].count("P") for row in group["rows"]) == design.SWITCH_UNITS
    assert pins["sw"][0][1].height() * tech.DBU * tech.CURRENT_DENSITY["met3"] >= 100.0


def test_tap_rows_split_evenly():
    assert switch_array._tap_rows(15, 4800, 68000) == {4, 9}
    assert switch_array._tap_rows(13, 4800, 68000) == {3, 8}
    # a narrow array is reached from the ring's sides, a short one from its ends
    assert switch_array._tap_rows(15, 4800, 6000) == set()
    assert switch_array._tap_rows(3, 4800, 68000) == set()
