"""res_xhigh_po strips, chains and the tap ladder."""

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from aracs import design
from aracs.layout import resistor, tech

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(cell, name):
    layout = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def labels(cell):
    layout = cell.layout()
    return {shape.text_string for shape in cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).each()}


def test_strip_draws_body_heads_and_pads(layout):
    print("drawing one 5.73 x 1.0 um strip")
    cell = layout.create_cell("strip")
    pads = resistor.strip(cell, 0, 0, 5.73, 1.0)
    for name in ("poly", "poly_res", "licon", "li", "mcon", "met1", "npc"):
        assert not region(cell, name).is_empty(), name
    body = region(cell, "poly_res").bbox()
    assert (body.width(), body.height()) == (5730, 1000)
    slots = list(region(cell, "licon").each())
    assert len(slots) == 2 * 8
    assert {(slot.bbox().width(), slot.bbox().height()) for slot in slots} == {(190, 2000)}
    assert pads["top"].bottom < body.top < pads["top"].top
    assert pads["bottom"].bottom < body.bottom < pads["bottom"].top


@pytest.mark.parametrize("w, slots", sorted(tech.XHIGH_PO_SLOTS.items()))
def test_slots_follow_the_width(layout, w, slots):
    cell = layout.create_cell("strip")
    resistor.strip(cell, 0, 0, w, 1.0)
    assert region(cell, "licon").count() == 2 * slots
    assert (region(cell, "licon") - region(cell, "poly")).is_empty()


def test_length_limit(layout):
    cell = layout.create_cell("strip")
    resistor.strip(cell, 0, 0, 5.73, 0.51)
    with pytest.raises(ValueError, match="p\\+poly.1a"):
        resistor.strip(cell, 20000, 0, 5.73, 0.505)


def test_unknown_width_fails(layout):
    cell = layout.create_cell("strip")
    with pytest.raises(ValueError):
        resistor.strip(cell, 0, 0, 1.0, 2.0)


def test_chain_joints_dummies_and_ring(layout):
    print("drawing a 7-unit chain in rows of 3")
    nets = ["vss", "a", "b", "c", "d", "e", "f", "top"]
    cell, pins, group = resistor.chain(layout, "chain", 5.73, 1.0, nets, per_row=3, labels=["a", "top", "vss"])
    assert set(nets) <= set(pins)
    assert labels(cell) == {"a", "top", "vss"}
    assert region(cell, "poly_res").count() == 7 + 3 * 2
    assert [row["order"].count("dummy") for row in group["rows"]] == [2, 2, 2]
    assert all(row["dummy_left"] and row["dummy_right"] for row in group["rows"])
    assert group["guard_ring"] is not None
    assert len(group["devices"]) == 7
    ring = region(cell, "tap")
    assert ring.count() == 1 and list(ring.each())[0].holes() == 1
    assert not region(cell, "urpm").is_empty() and not region(cell, "psdm").is_empty()


def test_chain_without_dummies_or_ring(layout):
    cell, pins, group = resistor.chain(layout, "bare", 0.35, 2.0, ["p", "n"], dummies=False, ring=False)
    assert region(cell, "poly_res").count() == 1
    assert region(cell, "tap").is_empty()
    assert group["guard_ring"] is None
    assert group["rows"][0]["dummy_left"] is False and group["rows"][0]["dummy_right"] is False
    assert region(cell, "urpm").bbox().width() >= round(tech.RULES["urpm.1a"] / tech.DBU)


def test_neighbour_tie_connects_dummies_to_joints(layout):
    nets = ["x", "y", "z", "w"]
    cell, pins, group = resistor.chain(layout, "tied", 5.73, 1.0, nets, tie="neighbour", ring=False)
    met1 = region(cell, "met1")
    # both dummies join their neighbour's joint, so the pads of x and w grow
    for net in ("x", "w"):
        joint = kdb.Region(pins[net][0])
        touching = met1.interacting(joint)
        assert touching.bbox().width() > pins[net][0].width()


@pytest.mark.parametrize("options", [
    {"joints": ["a"]},
    {"per_row": 0},
    {"per_row": 2},
    {"tie": "floating"},
    {"devices": ["r0"]},
    {"labels": ["nowhere"]},
    {"strip_gap": 0.1},
])
def test_bad_chain_arguments_fail(layout, options):
    arguments = {"joints": ["a", "b", "c", "d", "e"], "per_row": None}
    arguments.update(options)
    joints = arguments.pop("joints")
    with pytest.raises(ValueError):
        resistor.chain(layout, "bad", 5.73, 1.0, joints, **arguments)


def test_ladder_taps_and_out(layout):
    print("drawing a 15-unit ladder with out at joint 4")
    cell, pins, group = resistor.ladder(layout, "lad", units=15, per_row=5, tap_names={4: "out"}, l=0.6)
    assert labels(cell) == {"vss", "ntop", "out"}
    assert "out" in pins and "tap4" not in pins
    assert all(f"tap{index}" in pins for index in range(1, 15) if index != 4)
    assert group["devices"] == [f"rl{index}" for index in range(15)]
    with pytest.raises(ValueError):
        resistor.ladder(layout, "lad2", units=15, per_row=5, tap_names={15: "out"}, l=0.6)


def test_resistor_names_its_device(layout):
    cell, pins, group = resistor.resistor(layout, "res", {"w": 0.35, "l": 2.9}, "ibias", "vb", device="rc")
    assert group["devices"] == ["rc"]
    assert labels(cell) == {"ibias", "vb", "vss"}
    with pytest.raises(ValueError):
        resistor.resistor(layout, "res2", {"w": 0.35, "l": 2.9, "strips": 0}, "ibias", "vb")


def case_lengths(name):
    """The l of every resistor in a netlist of tests/cases."""
    text = (CASES / f"{name}.spice").read_text()
    return [float(value) for value in re.findall(r"res_xhigh_po_\w+ .*?l=([0-9.]+)", text)]


def test_cases_follow_the_design():
    assert case_lengths("ladder") == [design.LADDER["l"]] * design.LADDER["units"]
    for name, size, *_ in resistor.SINGLES:
        assert case_lengths(name) == [size["l"]] * size.get("strips", 1), name


def test_cells_write(tmp_path):
    print("writing the resistor cells of design.py")
    assert resistor.main([str(tmp_path)]) == 0
    for name in ["ladder_test", "ladder"] + [single[0] for single in resistor.SINGLES]:
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert layout.top_cell().name == name
        groups = json.loads((tmp_path / f"{name}.groups.json").read_text())
        assert groups["groups"][0]["guard_ring"] is not None
    layout = kdb.Layout()
    layout.read(str(tmp_path / "ladder.gds"))
    assert labels(layout.top_cell()) == {"vss", "ntop", "out"}
