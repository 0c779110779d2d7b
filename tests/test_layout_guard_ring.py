"""Tap guard rings."""

import klayout.db as kdb
import pytest

from aracs.layout import guard_ring, tech


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(cell, name):
    layout = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def closed(cell, name):
    """True when a layer forms exactly one loop around a hole."""
    shapes = region(cell, name)
    polygons = list(shapes.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def test_ntap_ring_is_closed_and_fills_its_well(layout):
    print("drawing an ntap ring around a 4 x 3 um box")
    cell = layout.create_cell("ring")
    box = kdb.Box(0, 0, 4000, 3000)
    ring, pins = guard_ring.guard_ring(cell, box, "n", "vdd", clearance=0.3)
    for name in ("tap", "nsdm", "li", "met1"):
        assert closed(cell, name), name
    assert region(cell, "psdm").is_empty()
    well = region(cell, "nwell")
    assert well.bbox().contains(ring["outer"].p1) and well.bbox().contains(ring["outer"].p2)
    assert (kdb.Region(box) - well).is_empty()
    assert ring["inner"] == box.enlarged(300, 300)
    assert ring["outer"] == ring["inner"].enlarged(guard_ring.ring_width(), guard_ring.ring_width())
    assert list(pins) == ["vdd"] and len(pins["vdd"]) == 4


def test_ptap_ring_has_no_well(layout):
    cell = layout.create_cell("ring")
    ring, pins = guard_ring.guard_ring(cell, kdb.Box(0, 0, 2000, 2000), "p", "vss")
    assert closed(cell, "tap") and closed(cell, "psdm")
    assert region(cell, "nwell").is_empty() and region(cell, "nsdm").is_empty()
    assert ring["well"] is None
    licons = region(cell, "licon")
    assert licons.count() > 8
    assert (licons - region(cell, "tap")).is_empty()


def test_ring_width_limit(layout):
    cell = layout.create_cell("ring")
    minimum = guard_ring.ring_width() * tech.DBU
    guard_ring.guard_ring(cell, kdb.Box(0, 0, 2000, 2000), "p", "vss", width=minimum)
    with pytest.raises(ValueError):
        guard_ring.guard_ring(cell, kdb.Box(0, 0, 2000, 2000), "p", "vss", width=minimum - 0.005)


@pytest.mark.parametrize("box, kind, clearance", [
    (kdb.Box(0, 0, 2000, 2000), "x", 0.0),
    (kdb.Box(0, 0, 2000, 2000), "p", -0.1),
    (kdb.Box(), "p", 0.0),
    (kdb.Box(0, 0, 0, 2000), "n", 0.0),
])
def test_bad_arguments_fail(layout, box, kind, clearance):
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError):
        guard_ring.guard_ring(cell, box, kind, "vss", clearance=clearance)


def test_label_marks_the_ring(layout):
    cell = layout.create_cell("ring")
    guard_ring.guard_ring(cell, kdb.Box(0, 0, 2000, 2000), "p", "vss", label=True)
    texts = [shape.text_string for shape in cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).each()]
    assert texts == ["vss"]
