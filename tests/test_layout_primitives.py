"""Primitive test cells and their schematics."""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from aracs import design
from aracs.layout import primitives, tech
from aracs.rules import check
from aracs.schematic import primitives as schematics

NETLISTS = Path(__file__).parent.parent / "netlists" / "primitives"
LABELS = [(68, 5), (69, 5), (70, 5)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    print(f"drawing the test cells into {folder}")
    primitives.build(folder)
    return folder


def labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = set()
    for number, datatype in LABELS:
        texts |= {shape.text_string for shape in top.shapes(layout.layer(number, datatype)).each()}
    return top.name, texts


def ports(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return line.split()[1], set(line.split()[2:])


@pytest.mark.parametrize("name", primitives.CELLS)
def test_labels_are_the_schematic_ports(built, name):
    top, texts = labels(built / f"{name}.gds")
    subckt, nets = ports(schematics.netlists()[name])
    assert top == subckt == name
    assert texts == nets


@pytest.mark.parametrize("name", primitives.CELLS)
def test_every_cell_has_one_ringed_group(built, name):
    record = json.loads((built / f"{name}.groups.json").read_text())
    assert record["cell"] == name
    assert len(record["groups"]) == 1
    assert record["groups"][0]["guard_ring"] is not None


def test_rule_check_passes_every_cell(built):
    arguments = []
    for name in primitives.CELLS:
        arguments += [str(built / f"{name}.gds"), str(built / f"{name}.groups.json")]
    assert check.main(arguments) == 0


@pytest.mark.parametrize("name, well", [("ring_ntap_test", True), ("ring_ptap_test", False)])
def test_ring_cells_take_the_ring_kind(built, name, well):
    layout = kdb.Layout()
    layout.read(str(built / f"{name}.gds"))
    top = layout.top_cell()
    nwell = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"])))
    assert nwell.is_empty() != well


def test_committed_schematics_equal_the_generator():
    for name, text in schematics.netlists().items():
        assert (NETLISTS / f"{name}.spice").read_text() == text, name


def test_schematics_follow_the_design():
    texts = schematics.netlists()
    per_unit = design.SWITCH["fingers_per_unit"]
    units = design.SWITCH_TEST["rows"] * design.SWITCH_TEST["columns"] - 1
    assert texts["switch_array_test"].count("xmp1_") == units * per_unit
    assert texts["switch_array_test"].count("xms_") == per_unit
    assert texts["ladder_test"].count("res_xhigh_po_5p73") == design.LADDER_TEST["units"]
    assert texts["pair_test"].count("xma_") == texts["pair_test"].count("xmb_") == design.PAIR_TEST["fingers"]
    assert "xm_1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1" in texts["ring_ntap_test"]
    for text in texts.values():
        assert all(line.endswith(" m=1") for line in text.splitlines() if line.startswith("x"))


def test_main_writes_every_cell(tmp_path):
    assert schematics.main([str(tmp_path)]) == 0
    assert sorted(path.stem for path in tmp_path.glob("*.spice")) == sorted(primitives.CELLS)
