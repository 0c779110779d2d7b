"""Common-centroid groups."""

import json

import klayout.db as kdb
import pytest

from aracs.layout import pair, tech


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(cell, name):
    number, datatype = tech.LAYERS[name]
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype)))


def centroid(rows, key):
    places = [(x, y) for y, row in enumerate(rows) for x, item in enumerate(row) if item == key]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def split_pair():
    return {
        "a": {"d": "c", "g": "g1", "s": "b", "fingers": 8},
        "b": {"d": "g1", "g": "g1", "s": "sp", "fingers": 8},
    }


def test_test_cell_layers_and_json(tmp_path):
    print("drawing pair_test")
    assert pair.main([str(tmp_path)]) == 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / "pair_test.gds"))
    top = layout.top_cell()
    assert top.name == "pair_test"
    for name in ("diff", "poly", "licon", "li", "met1", "met2", "met3", "psdm", "lvtn", "nwell", "tap"):
        number, datatype = tech.LAYERS[name]
        assert not kdb.Region(top.begin_shapes_rec(layout.layer(number, datatype))).is_empty(), name
    record = json.loads((tmp_path / "pair_test.groups.json").read_text())
    group = record["groups"][0]
    assert record["cell"] == "pair_test"
    assert group["devices"] == ["ma", "mb"]
    assert group["guard_ring"] is not None
    assert len(group["rows"]) == 2
    assert all(row["dummy_left"] and row["dummy_right"] for row in group["rows"])


@pytest.mark.parametrize("units,rows", [({"a": 8, "b": 8}, 2), ({"a": 2, "b": 2}, 2),
                                        ({"a": 6, "b": 2}, 2), ({"a": 2, "b": 6}, 1),
                                        ({"w": 2, "x": 2, "y": 2, "z": 2}, 2)])
def test_patterns_share_one_centroid(units, rows):
    print(f"pattern of {units} in {rows} rows")
    patterns = pair.row_patterns(units, rows)
    assert len(patterns) == rows
    centres = {key: centroid(patterns, key) for key in units}
    first = next(iter(centres.values()))
    for key, centre in centres.items():
        assert centre == pytest.approx(first), (key, patterns)
        assert sum(row.count(key) for row in patterns) == units[key]


def test_equal_pair_is_abba():
    assert pair.row_patterns({"a": 4, "b": 4}, 2) == [["a", "b", "b", "a"], ["b", "a", "a", "b"]]


def test_split_sources_break_the_diffusion(layout):
    cell, pins, info = pair.matched_group(layout, "split", "pfet_01v8_lvt", 4.0, 0.5, split_pair(), rows=2)
    islands = region(cell, "diff").merged()
    # A|BB|A in each row, the dummies sharing the end islands
    assert islands.count() == 2 * 3
    assert sorted(pins) == ["b", "c", "g1", "sp"]
    assert all(row["order"][0] == pair.DUMMY and row["order"][-1] == pair.DUMMY for row in info["rows"])


def test_shared_source_keeps_one_island_per_row(layout):
    devices = {"a": {"d": "x", "g": "g", "s": "s", "fingers": 4},
               "b": {"d": "y", "g": "g", "s": "s", "fingers": 4}}
    cell, _, _ = pair.matched_group(layout, "shared", "nfet_01v8_lvt", 2.0, 0.5, devices, rows=2)
    assert region(cell, "diff").merged().count() == 2
    assert region(cell, "nwell").is_empty()


def test_ring_is_recorded(layout):
    _, pins, info = pair.matched_group(layout, "ringed", "pfet_01v8_lvt", 4.0, 0.5, split_pair(),
                                       rows=2, ring=("n", "sw"))
    assert info["ring"] is not None
    assert info["ring"].contains(info["rows"][0]["box"].p1)
    assert "sw" in pins


def test_explicit_pattern(layout):
    devices = {key: {"d": f"n{key}", "g": "vb", "s": "vss", "fingers": 1} for key in "abrp"}
    _, _, info = pair.matched_group(layout, "sinks", "nfet_01v8_lvt", 4.0, 1.0, devices, unit=1,
                                    pattern=[["r", "a", "b", "p"]])
    assert info["rows"][0]["order"] == [pair.DUMMY, "r", "a", "b", "p", pair.DUMMY]


@pytest.mark.parametrize("change", [
    {"rows": 0},
    {"rows": 3},
    {"unit": 0},
    {"unit": 3},
    {"pattern": [["a", "a", "b"]]},
    {"devices": {}},
    {"devices": {"a": {"d": "c", "g": "x", "s": "b", "fingers": 8},
                 "b": {"d": "g1", "g": "y", "s": "sp", "fingers": 8}}},
    {"devices": {"a": {"d": "c", "s": "b", "fingers": 8}}},
    {"model": "nokit_fet"},
    {"w": 0.3},
])
def test_bad_arguments_fail(layout, change):
    arguments = {"model": "pfet_01v8_lvt", "w": 4.0, "l": 0.5, "devices": split_pair(), "rows": 2}
    arguments.update(change)
    print(f"expecting a failure for {change}")
    with pytest.raises(ValueError):
        pair.matched_group(layout, "bad", **arguments)


def test_single_fingers_turn_to_share_strips():
    devices = {key: {"d": f"n{key}", "g": "vb", "s": "vss", "fingers": 1} for key in "rabp"}
    fingers = pair.row_fingers(devices, ["r", "a", "b", "p"], 1)
    ends = [(finger[2], finger[3]) for finger in fingers]
    assert ends == [("nr", "nr"), ("nr", "vss"), ("vss", "na"), ("nb", "vss"), ("vss", "np"), ("np", "np")]
    assert len(pair.segments(fingers)) == 2


def test_dummies_on_the_body_stand_apart(layout):
    cell, pins, _ = pair.matched_group(layout, "body", "pfet_01v8_lvt", 4.0, 0.5, split_pair(), rows=2,
                                       dummy_gate="sw")
    # A|BB|A in each row plus one island for each dummy
    assert region(cell, "diff").merged().count() == 2 * 5
    assert "sw" in pins
    fingers = pair.row_fingers(split_pair(), ["a", "b"], 2, "sw")
    assert fingers[0] == (pair.DUMMY, "sw", "sw", "sw")
    assert fingers[-1] == (pair.DUMMY, "sw", "sw", "sw")
