"""Tap selector layout."""

import klayout.db as kdb
import pytest

from aracs import design
from aracs.layout import guard_ring, tech, tree
from aracs.layout.route import dbu
from aracs.layout.tree import PIN_SPACE, TRACK_GAP, TreeError


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def test_left_edge_shares_a_track_only_past_the_gap():
    print("two spans a gap apart share a track, one less apart does not")
    apart = tree.left_edge({"a": (0, 1000), "b": (1000 + TRACK_GAP, 3000)})
    assert apart == {"a": 0, "b": 0}
    close = tree.left_edge({"a": (0, 1000), "b": (1000 + TRACK_GAP - 5, 3000)})
    assert close == {"a": 0, "b": 1}


def test_left_edge_does_not_follow_the_order_given():
    spans = {"a": (0, 1000), "b": (500, 2000), "c": (1700, 2500)}
    reversed_spans = dict(reversed(list(spans.items())))
    print("tracks", tree.left_edge(spans), tree.left_edge(reversed_spans))
    assert tree.left_edge(spans) == tree.left_edge(reversed_spans) == {"a": 0, "b": 1, "c": 0}


def test_verticals_of_two_nets_just_inside_the_space_fail():
    tree.check_verticals({"a": [0]}, {"b": [PIN_SPACE]})
    tree.check_verticals({"a": [0]}, {"a": [5]})
    with pytest.raises(TreeError, match="too close"):
        tree.check_verticals({"a": [0]}, {"b": [PIN_SPACE - 5]})
    with pytest.raises(TreeError, match="too close"):
        tree.check_verticals({"b": [PIN_SPACE - 5]}, {"a": [0]})


def test_row_keeps_inputs_clear_of_verticals_from_above():
    offsets = [100, 900]
    placed = tree.place_row({0: 0, 1: 500}, 1200, 0, 10000, offsets, avoid=[100])
    print("placed", placed)
    assert placed[1] >= placed[0] + 1200
    for x in placed.values():
        assert all(abs(x + offset - 100) >= PIN_SPACE for offset in offsets)


def test_row_wider_than_its_room_fails():
    with pytest.raises(TreeError, match="needs"):
        tree.place_row({0: 0, 1: 0}, 1200, 0, 2000, [100], avoid=[])


def test_tree_needs_a_joint_for_every_code(layout):
    joints = {code: kdb.Box(0, 0, 1000, 1000) for code in range(2 ** design.TRIM_BITS - 1)}
    with pytest.raises(TreeError, match="expected 0 to 31"):
        tree.Tree(layout.create_cell("tree"), joints, 0, 0, 10000)


def test_tree_draws_every_switch_and_pin(layout):
    print("drawing a tree under 32 joints in two rows of 16")
    pitch = dbu(6.2)
    start = dbu(8.0)
    joints = {code: kdb.Box(start + (code % 16) * pitch, dbu(5.0) + (code // 16) * dbu(3.0),
                            start + (code % 16) * pitch + dbu(5.0), dbu(6.0) + (code // 16) * dbu(3.0))
              for code in range(2 ** design.TRIM_BITS)}
    cell = layout.create_cell("tree")
    built = tree.Tree(cell, joints, guard_ring.ring_width(), 0, start + 16 * pitch + dbu(2.0)).build()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    gates = (poly & diff).count()
    print(f"{gates} gates, pins {sorted(built.pins)}")
    assert gates == len(design.tree_switches()) + 2 * design.TRIM_BITS
    assert sorted(built.pins) == sorted(["out", "vdda", "vss"] + [f"trim[{bit}]" for bit in range(5)])
    assert len(set(built.tap_x.values())) == 2 ** design.TRIM_BITS
