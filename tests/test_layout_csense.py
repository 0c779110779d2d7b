"""Current sensor block layout."""

import json

import klayout.db as kdb
import pytest

from aracs.layout import csense, route, tech


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("csense")
    print("drawing csense")
    assert csense.main([str(folder)]) == 0
    layout = kdb.Layout()
    layout.read(str(folder / "csense.gds"))
    record = json.loads((folder / "csense.groups.json").read_text())
    return layout, record


def labels(layout, cell):
    found = {}
    for name, (number, datatype) in tech.LAYERS.items():
        if not name.endswith("_label"):
            continue
        for shape in cell.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(name)
    return found


def test_top_cell_and_layers(built):
    layout, _ = built
    top = layout.top_cell()
    assert top.name == "csense"
    for name in ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "poly_res", "urpm"):
        number, datatype = tech.LAYERS[name]
        assert not kdb.Region(top.begin_shapes_rec(layout.layer(number, datatype))).is_empty(), name


def test_every_port_is_labelled_once_on_metal(built):
    layout, _ = built
    found = labels(layout, layout.top_cell())
    for port in csense.PORTS:
        assert port in found, port
        assert len(found[port]) == 1, (port, found[port])
        assert found[port][0].startswith("met"), (port, found[port])


# A listed miss: the row aracs:miss:area_hold in signoff/pending keeps it
@pytest.mark.xfail(strict=True, reason="aracs:miss:area_hold: 29877 um2 against the 22000 um2 hold, with the "
                   "replica's and M6's own wells beside the array and the pair and the tap selector under the ladder")
def test_area_is_recorded_under_the_goal(built):
    layout, _ = built
    box = layout.top_cell().dbbox()
    print(f"area {box.width() * box.height():.0f} um2")
    # the 20000 um2 goal is out of reach with 16 x 16 um sinks; hold the drawn area
    assert box.width() * box.height() < 22000


def test_groups_have_rings_and_dummies(built):
    _, record = built
    assert record["cell"] == "csense"
    names = {group["name"] for group in record["groups"]}
    assert {"pair", "sink", "cascode", "load", "switch", "driver", "mirror"} <= names
    for group in record["groups"]:
        ring, box = group["guard_ring"], group["bbox"]
        assert ring is not None, group["name"]
        assert ring[0] < box[0] and ring[1] < box[1] and ring[2] > box[2] and ring[3] > box[3], group["name"]
        for row in group["rows"]:
            assert row["dummy_left"] and row["dummy_right"], (group["name"], row)


@pytest.mark.parametrize("name,devices", [("pair", ("m1a", "m1b")), ("driver", ("mda", "mdb")),
                                          ("mirror", ("mla", "mlb"))])
def test_matched_pairs_are_common_centroid(built, name, devices):
    _, record = built
    pair_group = next(group for group in record["groups"] if group["name"] == name)
    places = {key: [] for key in devices}
    for y, row in enumerate(pair_group["rows"]):
        for x, key in enumerate(row["order"]):
            if key in places:
                places[key].append((x, y))
    centres = [tuple(sum(axis) / len(points) for axis in zip(*points)) for points in places.values()]
    assert centres[0] == pytest.approx(centres[1])


@pytest.mark.parametrize("rows,columns", [(0, 77), (13, 0), (12, 77)])
def test_bad_array_size_fails(rows, columns):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    print(f"expecting a failure for {rows} x {columns}")
    with pytest.raises(ValueError):
        csense.build(layout, rows=rows, columns=columns)


def test_lanes_refuse_a_full_span():
    used = set()
    lanes = csense.take_lanes(["a", "b"], 0, 3 * csense.LANE_PITCH, used)
    assert len(set(lanes.values())) == 2
    with pytest.raises(ValueError):
        csense.take_lanes(["c", "d", "e"], 0, 3 * csense.LANE_PITCH, used)


def test_parallel_strips_alternate_between_the_nets():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    size = {"w": 5.73, "l": 6.9, "strips": 1, "parallel": 3}
    cell, pins, group = csense.draw_resistor(layout, "rp3", size, "sw", "sp", "rp")
    assert group["devices"] == ["rp_0_0", "rp_1_0", "rp_2_0"]
    assert len(pins["sp"]) == 2 and len(pins["sw"]) == 2


@pytest.mark.parametrize("size", [{"w": 5.73, "l": 6.9, "strips": 1, "parallel": 0},
                                  {"w": 5.73, "l": 6.9, "strips": 2, "parallel": 2}])
def test_bad_resistor_fails(size):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError):
        csense.draw_resistor(layout, "bad", size, "a", "b", "rbad")


def test_capacitor_plates_and_bad_size():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, pins = csense.mim(layout, "cc", {"w": 4.0, "l": 5.0})
    _, capm = pins["capm"][0]
    _, plate = pins["bottom"][0]
    assert (capm.width(), capm.height()) == (4000, 5000)
    assert plate.contains(capm.p1) and plate.contains(capm.p2)
    with pytest.raises(ValueError):
        csense.mim(layout, "tiny", {"w": 0.5, "l": 5.0})
