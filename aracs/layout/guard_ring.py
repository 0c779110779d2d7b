"""Tap guard rings."""

import json
from pathlib import Path

import klayout.db as kdb

from aracs.layout import tech
from aracs.layout.mos import add_label, rect, rule, um

KINDS = ("n", "p")


def _cuts(start, stop, size, pitch):
    """Lower edges of cuts of a size at a pitch, centred in [start, stop]."""
    room = stop - start
    if room < size:
        return []
    count = (room - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = start + (room - span) // 2 // 5 * 5
    return [first + index * pitch for index in range(count)]


def ring_width():
    """Default width of the tap in DBU: a licon with its tap enclosure on both sides."""
    return rule("licon.1") + 2 * rule("licon.7")


def guard_ring(cell, box, kind, net, clearance=0.0, width=None, label=False):
    """Draw a closed tap ring around a box and return (ring, pins).

    kind "n" draws an n+ tap in an N-well that fills the whole ring, so a
    PMOS group inside shares the well and the ring ties it to net. kind "p"
    draws a p+ tap on the substrate. The ring's inner edge sits clearance um
    outside box (DBU); width is the tap width in um. Choose the clearance
    for what the box holds: the tap needs 0.27 um to diffusion and its
    implant 0.13 um to diffusion of the other type. The tap carries licons,
    li and met1 on all four sides. ring holds the boxes "outer", "inner"
    and "well" (None for a p ring); pins maps net to the four met1 sides.

    Example, a ptap ring 0.3 um clear of an nfet row, labelled vss:

        cell, pins = mos_row(layout, "n1", "nfet_01v8", 1.0, 0.15, ["g"], ["s", "d"])
        top = layout.create_cell("top")
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
        ring, ring_pins = guard_ring(top, top.bbox(), "p", "vss", clearance=0.3, label=True)
    """
    if kind not in KINDS:
        raise ValueError(f"ring kind must be n or p, not {kind}")
    box = kdb.Box(box)
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"cannot ring an empty box {box}")
    if clearance < 0:
        raise ValueError(f"clearance {clearance} um is negative")
    tap_width = ring_width() if width is None else um(width)
    if tap_width < ring_width():
        raise ValueError(f"ring width {tap_width * tech.DBU:.3f} um is under {ring_width() * tech.DBU:.3f} um")

    inner = box.enlarged(um(clearance), um(clearance))
    outer = inner.enlarged(tap_width, tap_width)

    # tap and implant, four sides that abut at the corners
    def sides(out_box, in_box):
        return [
            kdb.Box(out_box.left, out_box.bottom, out_box.right, in_box.bottom),
            kdb.Box(out_box.left, in_box.top, out_box.right, out_box.top),
            kdb.Box(out_box.left, in_box.bottom, in_box.left, in_box.top),
            kdb.Box(in_box.right, in_box.bottom, out_box.right, in_box.top),
        ]

    for side in sides(outer, inner):
        rect(cell, "tap", side)
    implant = rule("nsd.5a") if kind == "n" else rule("psd.5a")
    for side in sides(outer.enlarged(implant, implant), inner.enlarged(-implant, -implant)):
        rect(cell, "nsdm" if kind == "n" else "psdm", side)
    well = None
    if kind == "n":
        well = rect(cell, "nwell", outer.enlarged(rule("difftap.10"), rule("difftap.10")))

    # centre lines of the four sides
    half_width = tap_width // 2
    bottom_y, top_y = outer.bottom + half_width, outer.top - half_width
    left_x, right_x = outer.left + half_width, outer.right - half_width

    # licons, along the bottom and top first, then between them on the sides
    licon = rule("licon.1")
    half = licon // 2
    enclosure = rule("licon.7")
    along = _cuts(outer.left + enclosure, outer.right - enclosure, licon, licon + rule("licon.2"))
    up = _cuts(bottom_y + half + rule("licon.2"), top_y - half - rule("licon.2"),
               licon, licon + rule("licon.2"))
    if not along or not up:
        raise ValueError(f"ring around {box} is too small for its contacts")
    for x in along:
        for y in (bottom_y, top_y):
            rect(cell, "licon", (x, y - half, x + licon, y + half))
    for y in up:
        for x in (left_x, right_x):
            rect(cell, "licon", (x - half, y, x + half, y + licon))

    # li loop enclosing every licon by li.5
    li_half = half + rule("li.5")
    for side in sides(kdb.Box(left_x - li_half, bottom_y - li_half, right_x + li_half, top_y + li_half),
                      kdb.Box(left_x + li_half, bottom_y + li_half, right_x - li_half, top_y - li_half)):
        rect(cell, "li", side)

    # mcons on the same centre lines
    mcon = rule("ct.1")
    mcon_half = mcon // 2
    along = _cuts(left_x - mcon_half, right_x + mcon_half, mcon, mcon + rule("ct.2"))
    up = _cuts(bottom_y + mcon_half + rule("ct.2"), top_y - mcon_half - rule("ct.2"),
               mcon, mcon + rule("ct.2"))
    for x in along:
        for y in (bottom_y, top_y):
            rect(cell, "mcon", (x, y - mcon_half, x + mcon, y + mcon_half))
    for y in up:
        for x in (left_x, right_x):
            rect(cell, "mcon", (x - mcon_half, y, x + mcon_half, y + mcon))

    # met1 loop enclosing every mcon by m1.5 all round
    m1_half = mcon_half + rule("m1.5")
    metal = []
    for side in sides(kdb.Box(left_x - m1_half, bottom_y - m1_half, right_x + m1_half, top_y + m1_half),
                      kdb.Box(left_x + m1_half, bottom_y + m1_half, right_x - m1_half, top_y - m1_half)):
        metal.append(rect(cell, "met1", side))
    if label:
        add_label(cell, "met1", net, metal[0])

    return {"outer": outer, "inner": inner, "well": well, "kind": kind, "net": net}, {net: metal}


def box_um(box):
    """A DBU box as [left, bottom, right, top] in um."""
    return [round(value * tech.DBU, 3) for value in (box.left, box.bottom, box.right, box.top)]


def write_groups(cell, groups, folder):
    """Write the matched-group JSON beside the cell's GDS."""
    path = Path(folder) / f"{cell.name}.groups.json"
    path.write_text(json.dumps({"cell": cell.name, "groups": groups}, indent=1) + "\n")
    return path
