"""Primitive test cells."""

import sys
from pathlib import Path

import klayout.db as kdb

from aracs import design
from aracs.layout import mos, pair, resistor, route, switch_array, tech

CELLS = ("pair_test", "switch_array_test", "ladder_test", "ring_ntap_test", "ring_ptap_test")

# ring test cells: name, device, ring kind, ring net
RINGS = (
    ("ring_ntap_test", "pfet_01v8", "n", "b"),
    ("ring_ptap_test", "nfet_01v8", "p", "vss"),
)


def ring_test_cell(layout, name, model, kind, net):
    """A two-finger device with its dummies inside a tap ring on net.

    Returns (cell, group record). The ring's net is the device's body.
    """
    devices = {"m": {"d": "d", "g": "g", "s": "s", "fingers": design.RING_TEST["fingers"]}}
    group, pins, info = pair.matched_group(layout, f"{name}_group", model, design.RING_TEST["w"],
                                           design.RING_TEST["l"], devices, ring=(kind, net))
    top = layout.create_cell(name)
    top.insert(kdb.CellInstArray(group.cell_index(), kdb.Trans()))
    for port in ("d", "g", "s", net):
        metal, box = pins[port][0]
        route.label(top, metal, port, box)
    return top, pair.group_json(info)


def test_cells(layout):
    """Every test cell as (cell, matched-group records)."""
    cells = []
    top, info = pair.test_cell(layout)
    cells.append((top, [pair.group_json(info)]))
    cell, _, group = switch_array.switch_array(layout, "switch_array_test", design.SWITCH_TEST["rows"],
                                               design.SWITCH_TEST["columns"], label=True)
    cells.append((cell, [group]))
    cell, _, group = resistor.ladder_test_cell(layout)
    cells.append((cell, [group]))
    for name, model, kind, net in RINGS:
        cell, group = ring_test_cell(layout, name, model, kind, net)
        cells.append((cell, [group]))
    return cells


def build(folder):
    """Write the GDS and matched-group JSON of every test cell into folder."""
    folder = Path(folder)
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    written = []
    for cell, groups in test_cells(layout):
        print(f"drawing {cell.name}")
        path = mos.write(cell, folder / f"{cell.name}.gds")
        pair.write_groups(folder / f"{cell.name}.groups.json", cell.name, groups)
        size = cell.bbox()
        print(f"wrote {path} ({size.width() * tech.DBU:.2f} x {size.height() * tech.DBU:.2f} um)")
        written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build(Path(argv[0]) if argv else Path("build/gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
