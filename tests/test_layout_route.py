"""Wires, via stacks and the router's record."""

import klayout.db as kdb
import pytest

from aracs.layout import route, tech


@pytest.fixture
def cell():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    yield layout.create_cell("route")
    layout.clear()


def count(cell, name):
    number, datatype = tech.LAYERS[name]
    return kdb.Region(cell.shapes(cell.layout().layer(number, datatype))).count()


def test_stack_draws_every_level(cell):
    print("via stack from li to met4")
    top = route.via_at(cell, 0, 0, "li", "met4")
    for name in ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"):
        assert count(cell, name) >= 1, name
    area = top.width() * top.height() * tech.DBU ** 2
    assert area >= tech.RULES["m4.4a"]


def test_cut_array_fills_a_wide_box(cell):
    cuts = route.cut_array(cell, kdb.Box(0, 0, 2000, 500), "met1")
    assert cuts == 6 * 1


def test_cuts_keep_the_wider_enclosure_along_the_strap():
    margin_x, margin_y = route.enclosures("met1", along_x=False)
    assert margin_y == route.dbu(tech.RULES["via.5a"])
    assert margin_x == route.dbu(tech.RULES["via.4a"])
    assert route.enclosures("met1", along_x=True) == (margin_y, margin_x)


def test_grid_and_bad_wires(cell):
    assert route.dbu(0.1234) == 125
    with pytest.raises(ValueError):
        route.segment(cell, "met2", (0, 0), (100, 100), 300)
    with pytest.raises(ValueError):
        route.segment(cell, "met3", (0, 0), (1000, 0), 200)
    with pytest.raises(ValueError):
        route.via(cell, kdb.Box(0, 0, 500, 500), "met2", "met2")
    with pytest.raises(ValueError):
        route.rect(cell, "met1", kdb.Box(0, 0, 0, 100))


def test_router_refuses_another_net_and_takes_its_own(cell):
    router = route.Router(cell)
    router.draw("met3", kdb.Box(0, 0, 500, 5000), "a")
    assert router.free("met3", kdb.Box(600, 0, 1100, 5000), "a")
    assert not router.free("met3", kdb.Box(600, 0, 1100, 5000), "b")
    assert router.free("met3", kdb.Box(800, 0, 1300, 5000), "b")
    with pytest.raises(ValueError):
        router.draw("met3", kdb.Box(700, 0, 1200, 5000), "b")


def test_router_keepout_blocks_every_net(cell):
    router = route.Router(cell)
    router.keep("met2", kdb.Box(0, 0, 1000, 1000))
    assert not router.free("met2", kdb.Box(1100, 0, 1500, 400), "a")
    assert not router.stack_fits(kdb.Box(1050, 0, 1550, 500), "met1", "met3", "a")
    assert router.stack_fits(kdb.Box(2000, 0, 2500, 500), "met1", "met3", "a")


def test_wide_metal_needs_more_space(cell):
    router = route.Router(cell)
    router.keep("met3", kdb.Box(0, 0, 5000, 5000), "a")
    assert not router.free("met3", kdb.Box(5350, 0, 5850, 1000), "b")
    assert router.free("met3", kdb.Box(5400, 0, 5900, 1000), "b")


def test_label_marks_a_pin(cell):
    route.label(cell, "met3", "vin", kdb.Box(0, 0, 1000, 1000))
    assert count(cell, "met3_pin") == 1
    number, datatype = tech.LAYERS["met3_label"]
    texts = [shape.text.string for shape in cell.shapes(cell.layout().layer(number, datatype)).each()]
    assert texts == ["vin"]
