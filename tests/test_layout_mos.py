"""MOS row generator."""

import json

import klayout.db as kdb
import pytest

from aracs.layout import mos, tech


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(cell, name):
    layout = cell.layout()
    number, datatype = tech.LAYERS[name]
    return kdb.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def test_pfet_row_layers_and_pins(layout):
    print("drawing a 2-finger lvt pfet")
    cell, pins = mos.mos_row(layout, "row", "pfet_01v8_lvt", 2.0, 0.5, ["g", "g"], ["s", "d", "s"])
    for name in ("diff", "poly", "licon", "li", "mcon", "met1", "npc", "psdm", "lvtn", "nwell"):
        assert not region(cell, name).is_empty(), name
    assert region(cell, "nsdm").is_empty()
    assert sorted(pins) == ["d", "g", "s"]
    assert len(pins["s"]) == 2 and len(pins["d"]) == 1
    diff = region(cell, "diff").bbox()
    assert diff.height() == 2000
    assert diff.width() == mos.row_width(0.5, 2)


def test_nfet_row_has_no_well(layout):
    cell, _ = mos.mos_row(layout, "row", "sky130_fd_pr__nfet_01v8", 1.0, 0.15, ["g"], ["s", "d"])
    assert region(cell, "nwell").is_empty()
    assert region(cell, "lvtn").is_empty()
    assert not region(cell, "nsdm").is_empty()


def test_gates_split_by_net_and_side(layout):
    print("drawing an ABBA row")
    cell, pins = mos.mos_row(layout, "abba", "pfet_01v8", 1.0, 0.15,
                             ["a", "b", "b", "a"], ["x", "y", "x", "y", "x"])
    assert len(pins["a"]) == 2 and len(pins["b"]) == 1
    diff = region(cell, "diff").bbox()
    tops = [box for box in pins["a"] if box.bottom > diff.top]
    bottoms = [box for box in pins["b"] if box.top < diff.bottom]
    assert len(tops) == 2 and len(bottoms) == 1


def test_both_sides_draw_two_bars(layout):
    _, pins = mos.mos_row(layout, "both", "nfet_01v8", 1.0, 0.15, ["g", "g"], ["s", "d", "s"],
                          gate_side="both")
    assert len(pins["g"]) == 2


def test_tap_strip_draws_contacts(layout):
    cell = layout.create_cell("tap")
    strap = mos.tap_strip(cell, kdb.Box(0, 0, 3000, 410), "n")
    assert strap.width() > strap.height()
    assert not region(cell, "tap").is_empty()
    assert not region(cell, "nsdm").is_empty()
    with pytest.raises(ValueError):
        mos.tap_strip(cell, kdb.Box(0, 0, 3000, 300), "n")
    with pytest.raises(ValueError):
        mos.tap_strip(cell, kdb.Box(0, 0, 3000, 410), "x")


def test_test_cell_writes(tmp_path):
    print("writing mos_test")
    assert mos.main([str(tmp_path)]) == 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / "mos_test.gds"))
    top = layout.top_cell()
    assert top.name == "mos_test"
    texts = {shape.text_string for shape in top.shapes(layout.layer(68, 5)).each()}
    assert texts == {"dn", "gn", "vss", "dp", "gp", "vdd"}
    groups = json.loads((tmp_path / "mos_test.groups.json").read_text())
    assert groups == {"cell": "mos_test", "groups": []}


@pytest.mark.parametrize("kwargs", [
    {"gates": [], "diffusions": ["s"]},
    {"gates": ["g"], "diffusions": ["s"]},
    {"model": "nfet_nokit"},
    {"w": 0.2},
    {"l": 0.1},
    {"gate_side": "left"},
    {"gate_side": ["top", "top"]},
])
def test_bad_arguments_fail(layout, kwargs):
    args = {"model": "nfet_01v8", "w": 1.0, "l": 0.15, "gates": ["g"], "diffusions": ["s", "d"]}
    args.update(kwargs)
    with pytest.raises(ValueError):
        mos.mos_row(layout, "bad", **args)


def test_colliding_bars_fail(layout):
    # a single short finger between two others on one side leaves no room for its bar
    with pytest.raises(ValueError):
        mos.mos_row(layout, "bad", "nfet_01v8", 1.0, 0.15, ["a", "b", "c"], ["x", "y", "x", "y"],
                    gate_side="top")
