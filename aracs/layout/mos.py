"""MOS finger rows."""

import json
import sys
from pathlib import Path

import klayout.db as kdb

from aracs.layout import tech

# model name: channel type, low threshold
MODELS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

SIDES = ("top", "bottom")

# smallest width in um that every model here covers (nfet_01v8_lvt)
MIN_WIDTH = 0.42


def um(value):
    """Return a length in um as a DBU integer on the 5 nm grid."""
    return int(round(tech.snap(value) / tech.DBU))


def rule(name):
    return um(tech.RULES[name])


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, box):
    """Draw one box on a named layer and return it."""
    box = kdb.Box(box)
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty box on {name}: {box}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def add_label(cell, metal, net, box):
    """Mark a port on a metal: the drawing, its pin shape and a text."""
    rect(cell, metal, box)
    rect(cell, f"{metal}_pin", box)
    centre = kdb.Box(box).center()
    text = kdb.Text(net, kdb.Trans(centre.x, centre.y))
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(text)


def _snap_down(value):
    return value // 5 * 5


def cut_positions(start, stop, size, pitch):
    """Positions of cuts of a size at a pitch, centred in [start, stop]."""
    room = stop - start
    if room < size:
        return []
    count = (room - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = start + _snap_down((room - span) // 2)
    return [first + index * pitch for index in range(count)]


def _grow_to_area(low, high, other, area):
    """Stretch [low, high] symmetrically until high - low times other reaches area."""
    need = -(-area // other)
    if high - low >= need:
        return low, high
    extra = need - (high - low)
    extra = (extra + 9) // 10 * 10
    return low - extra // 2, high + extra // 2


# contact geometry shared by rows and taps
LICON = rule("licon.1")
LICON_PITCH = LICON + rule("licon.2")
MCON = rule("ct.1")
MCON_PITCH = MCON + rule("ct.2")
LI_END = rule("li.5")
M1_END = rule("m1.5")
# met1 straps take a via with its enclosure on both sides
STRAP = rule("via.1a") + 2 * rule("via.4a")
LI_AREA = int(round(tech.RULES["li.6"] / tech.DBU ** 2))
M1_AREA = int(round(tech.RULES["m1.6"] / tech.DBU ** 2)) + 1


def min_gap():
    """Smallest diffusion between two gates that still takes a licon."""
    return 2 * rule("licon.11") + LICON


def end_length():
    """Diffusion beyond the outer gates."""
    return max(rule("licon.11") + LICON + rule("licon.5c"), rule("poly.7"))


def row_width(l, fingers, gap=None):
    """Width in DBU of the diffusion of a row."""
    gap_dbu = min_gap() if gap is None else max(um(gap), min_gap())
    return 2 * end_length() + fingers * um(l) + (fingers - 1) * gap_dbu


def _strip(cell, x_centre, low, high):
    """Licons, li, mcons and a met1 strap on a vertical strip of diffusion.

    The strip spans [low, high] in y (the diffusion's extent, ends
    included). Returns the met1 box.
    """
    end = rule("licon.5c")
    half = LICON // 2
    licons = cut_positions(low + end, high - end, LICON, LICON_PITCH)
    if not licons:
        raise ValueError("diffusion too narrow for a licon")
    for y in licons:
        rect(cell, "licon", (x_centre - half, y, x_centre + half, y + LICON))
    li_low, li_high = _grow_to_area(licons[0] - LI_END, licons[-1] + LICON + LI_END, LICON, LI_AREA)
    rect(cell, "li", (x_centre - half, li_low, x_centre + half, li_high))
    mcons = cut_positions(max(low + end, li_low), min(high - end, li_high), MCON, MCON_PITCH)
    for y in mcons:
        rect(cell, "mcon", (x_centre - half, y, x_centre + half, y + MCON))
    strap_low, strap_high = _grow_to_area(mcons[0] - M1_END, mcons[-1] + MCON + M1_END, STRAP, M1_AREA)
    return rect(cell, "met1", (x_centre - STRAP // 2, strap_low, x_centre + STRAP // 2, strap_high))


def _gate_groups(gates, gate_side):
    """Split fingers into runs of one gate net and give each run its sides."""
    per_finger = isinstance(gate_side, (list, tuple))
    groups = []
    for index, net in enumerate(gates):
        same_side = not per_finger or gate_side[index] == gate_side[index - 1]
        if groups and groups[-1]["net"] == net and same_side:
            groups[-1]["fingers"].append(index)
        else:
            groups.append({"net": net, "fingers": [index]})
    for number, group in enumerate(groups):
        side = gate_side[group["fingers"][0]] if per_finger else gate_side
        if side == "alternate":
            group["sides"] = (SIDES[number % 2],)
        elif side == "both":
            group["sides"] = SIDES
        else:
            group["sides"] = (side,)
    return groups


def mos_row(layout, name, model, w, l, gates, diffusions, gate_side="alternate",
            gap=None, nwell=True):
    """Draw one row of MOS fingers and return (cell, pins).

    gates lists the gate net of each finger, diffusions the net of each
    diffusion strip from left to right (one more than gates). Neighbouring
    fingers share the strip between them. Every strip gets licons, li and a
    met1 strap; gates of one net next to each other share a poly bar with
    licons under npc, li and a met1 bar, on the side(s) that gate_side
    names ("alternate", "top", "bottom", "both", or a list per finger).
    The diffusion spans x from 0 and y from 0 to w. A pfet row draws its
    own N-well unless nwell is False; a larger well drawn by the caller
    simply merges with it. pins maps each net to its met1 boxes (DBU).

    Example, an ABBA pair of two-finger devices with a dummy at each end
    whose terminals are all on the source net:

        layout = kdb.Layout()
        layout.dbu = tech.DBU
        cell, pins = mos_row(
            layout, "pair", "pfet_01v8_lvt", w=2.0, l=0.5,
            gates=["s", "a", "a", "b", "b", "a", "a", "s"],
            diffusions=["s", "s", "da", "s", "db", "s", "da", "s", "s"],
        )
        pins["da"]     # two met1 boxes to join on met2
    """
    if model.startswith("sky130_fd_pr__"):
        model = model[len("sky130_fd_pr__"):]
    if model not in MODELS:
        raise ValueError(f"unknown device model {model}")
    channel, low_vt = MODELS[model]
    fingers = len(gates)
    if fingers < 1:
        raise ValueError("a row needs at least one finger")
    if len(diffusions) != fingers + 1:
        raise ValueError(f"{fingers} fingers need {fingers + 1} diffusion nets, got {len(diffusions)}")
    if isinstance(gate_side, (list, tuple)):
        if len(gate_side) != fingers or any(side not in SIDES + ("both",) for side in gate_side):
            raise ValueError(f"bad gate sides {gate_side}")
    elif gate_side not in ("alternate", "both") + SIDES:
        raise ValueError(f"bad gate side {gate_side}")
    width, length = um(w), um(l)
    if width < max(um(MIN_WIDTH), 2 * rule("licon.5c") + LICON):
        raise ValueError(f"w = {w} um is too narrow")
    if length < rule("poly.1a"):
        raise ValueError(f"l = {l} um is under the poly width rule")
    gap_dbu = min_gap() if gap is None else max(um(gap), min_gap())
    end = end_length()
    pitch = length + gap_dbu

    cell = layout.create_cell(name)
    pins = {}

    # diffusion and its implant
    total = row_width(l, fingers, gap)
    diff = rect(cell, "diff", (0, 0, total, width))
    rect(cell, "psdm" if channel == "p" else "nsdm", diff.enlarged(rule("psd.5a"), rule("psd.5a")))
    if low_vt:
        rect(cell, "lvtn", diff.enlarged(rule("lvtn.4b"), rule("lvtn.4b")))
    if channel == "p" and nwell:
        well = diff.enlarged(rule("difftap.8"), rule("difftap.8"))
        missing = rule("nwell.1") - well.height()
        if missing > 0:
            well = well.enlarged(0, (missing + 9) // 10 * 5)
        rect(cell, "nwell", well)

    # source and drain straps
    lefts = [end + index * pitch for index in range(fingers)]
    centres = [end - rule("licon.11") - LICON // 2]
    centres += [left + length + rule("licon.11") + LICON // 2 for left in lefts[:-1]]
    centres += [lefts[-1] + length + rule("licon.11") + LICON // 2]
    if fingers > 1 and gap_dbu > min_gap():
        centres[1:-1] = [left + length + gap_dbu // 2 // 5 * 5 for left in lefts[:-1]]
    for centre, net in zip(centres, diffusions):
        strap = _strip(cell, centre, 0, width)
        pins.setdefault(net, []).append(strap)

    # gate bars
    groups = _gate_groups(gates, gate_side)
    endcap = rule("poly.8")
    poly_space = rule("poly.2")
    licon_enclosure = rule("licon.8a")
    bars = {side: [] for side in SIDES}
    finger_sides = [set() for _ in range(fingers)]
    for group in groups:
        for index in group["fingers"]:
            finger_sides[index].update(group["sides"])
    for group in groups:
        first, last = group["fingers"][0], group["fingers"][-1]
        need = LICON + 2 * licon_enclosure
        short = max(0, need - (last - first) * pitch - length)
        for side in group["sides"]:
            x0, x1 = lefts[first], lefts[last] + length

            # widen a short bar away from a neighbouring bar on the same side
            if short:
                left_taken = first > 0 and side in finger_sides[first - 1]
                right_taken = last < fingers - 1 and side in finger_sides[last + 1]
                if left_taken == right_taken:
                    half = (short + 9) // 10 * 5
                    x0, x1 = x0 - half, x1 + half
                elif left_taken:
                    x1 += (short + 4) // 5 * 5
                else:
                    x0 -= (short + 4) // 5 * 5
            bars[side].append((x0, x1, group))

    # keep bars clear of other gates' endcaps and of each other
    offsets = {}
    for side in SIDES:
        offset = rule("licon.14")
        if channel == "p":
            offset = max(offset, rule("licon.9") + rule("psd.5a"))
        owned = {index for _, _, group in bars[side] for index in group["fingers"]}
        capped = [index for index in range(fingers) if index not in owned]
        for x0, x1, group in bars[side]:
            for index in capped:
                gap_x = max(lefts[index] - x1, x0 - lefts[index] - length)
                if gap_x < poly_space:
                    offset = max(offset, endcap + poly_space + rule("licon.8"))
        offsets[side] = offset
        ordered = sorted(bars[side], key=lambda item: item[0])
        for (_, right, one), (left, _, other) in zip(ordered, ordered[1:]):
            if left - right < poly_space and one["net"] != other["net"]:
                raise ValueError(f"gate bars of {one['net']} and {other['net']} collide on the {side}; "
                                 "use another gate_side or a wider gap")

    for side in SIDES:
        if not bars[side]:
            continue
        offset = offsets[side]
        if side == "top":
            licon_low = width + offset
        else:
            licon_low = -offset - LICON
        licon_high = licon_low + LICON
        poly_low, poly_high = licon_low - rule("licon.8"), licon_high + rule("licon.8")
        npc_low, npc_high = licon_low - rule("npc.5"), licon_high + rule("npc.5")
        all_licons = []
        for x0, x1, group in bars[side]:
            rect(cell, "poly", (x0, poly_low, x1, poly_high))
            licons = cut_positions(x0 + licon_enclosure, x1 - licon_enclosure, LICON, LICON_PITCH)
            for x in licons:
                rect(cell, "licon", (x, licon_low, x + LICON, licon_high))
            all_licons += licons
            li_low, li_high = _grow_to_area(licons[0] - LI_END, licons[-1] + LICON + LI_END, LICON, LI_AREA)
            rect(cell, "li", (li_low, licon_low, li_high, licon_high))
            mcons = cut_positions(li_low, li_high, MCON, MCON_PITCH)
            for x in mcons:
                rect(cell, "mcon", (x, licon_low, x + MCON, licon_high))
            bar_low = licon_low - (STRAP - MCON) // 2
            m1_low, m1_high = _grow_to_area(mcons[0] - M1_END, mcons[-1] + MCON + M1_END, STRAP, M1_AREA)
            bar = rect(cell, "met1", (m1_low, bar_low, m1_high, bar_low + STRAP))
            pins.setdefault(group["net"], []).append(bar)
        rect(cell, "npc", (min(all_licons) - rule("npc.5"), npc_low,
                           max(all_licons) + LICON + rule("npc.5"), npc_high))

    # gate fingers
    for group in groups:
        sides = group["sides"]
        for index in group["fingers"]:
            low = -endcap
            high = width + endcap
            if "top" in sides:
                high = width + offsets["top"] + LICON + rule("licon.8")
            if "bottom" in sides:
                low = -offsets["bottom"] - LICON - rule("licon.8")
            rect(cell, "poly", (lefts[index], low, lefts[index] + length, high))

    return cell, pins


def tap_strip(cell, box, kind):
    """Draw a tap with licons, li and a met1 strap over a box (DBU).

    kind "n" is an n+ tap (nsdm, for an N-well that the caller draws),
    "p" a p+ tap (psdm). The contacts run along the longer side. Returns
    the met1 box.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"tap kind must be n or p, not {kind}")
    box = kdb.Box(box)
    across = min(box.width(), box.height())
    if across < max(rule("tap.min_width"), LICON + 2 * rule("licon.7")):
        raise ValueError(f"tap {box} is too narrow")
    rect(cell, "tap", box)
    rect(cell, "nsdm" if kind == "n" else "psdm", box.enlarged(rule("nsd.5a"), rule("nsd.5a")))

    # work along the strip, then turn the boxes back for a vertical one
    horizontal = box.width() >= box.height()
    if horizontal:
        start, stop, centre = box.left, box.right, box.center().y

        def place(low, high, half):
            return (low, centre - half, high, centre + half)
    else:
        start, stop, centre = box.bottom, box.top, box.center().x

        def place(low, high, half):
            return (centre - half, low, centre + half, high)

    enclosure = rule("licon.7")
    licons = cut_positions(start + enclosure, stop - enclosure, LICON, LICON_PITCH)
    for position in licons:
        rect(cell, "licon", place(position, position + LICON, LICON // 2))
    li_low, li_high = _grow_to_area(licons[0] - LI_END, licons[-1] + LICON + LI_END, LICON, LI_AREA)
    rect(cell, "li", place(li_low, li_high, LICON // 2))
    mcons = cut_positions(max(start + enclosure, li_low), min(stop - enclosure, li_high), MCON, MCON_PITCH)
    for position in mcons:
        rect(cell, "mcon", place(position, position + MCON, MCON // 2))
    m1_low, m1_high = _grow_to_area(mcons[0] - M1_END, mcons[-1] + MCON + M1_END, STRAP, M1_AREA)
    return rect(cell, "met1", place(m1_low, m1_high, STRAP // 2))


def test_cell(layout, name="mos_test"):
    """A two-finger nfet and a two-finger pfet with their taps, pins labelled."""
    top = layout.create_cell(name)
    w, l = 1.0, 0.15

    # nfet: drain dn in the middle, sources on vss
    ncell, npins = mos_row(layout, f"{name}_n", "nfet_01v8", w, l, ["gn", "gn"], ["vss", "dn", "vss"],
                           gate_side="top")
    top.insert(kdb.CellInstArray(ncell.cell_index(), kdb.Trans(0, 0)))

    # pfet beside it: drain dp, sources on vdd
    px = ncell.bbox().right + um(2.0)
    pcell, ppins = mos_row(layout, f"{name}_p", "pfet_01v8", w, l, ["gp", "gp"], ["vdd", "dp", "vdd"],
                           gate_side="top")
    top.insert(kdb.CellInstArray(pcell.cell_index(), kdb.Trans(px, 0)))

    # tie sources to a bar under each row and to a tap below it
    bar_top = -um(0.4)
    bar_bottom = bar_top - STRAP
    tap_low = bar_bottom - um(0.9)
    for pins, shift, net, kind in ((npins, 0, "vss", "p"), (ppins, px, "vdd", "n")):
        straps = [box.moved(shift, 0) for box in pins[net]]
        left = min(box.left for box in straps)
        right = max(box.right for box in straps)
        for box in straps:
            rect(top, "met1", (box.left, bar_bottom, box.right, box.bottom))
        rect(top, "met1", (left, bar_bottom, right, bar_top))
        tap = kdb.Box(left, tap_low, right, tap_low + LICON + 2 * rule("licon.7"))
        strap = tap_strip(top, tap, kind)
        rect(top, "met1", (strap.left, strap.bottom, strap.right, bar_top))
        if kind == "n":
            margin = rule("difftap.10")
            right_edge = max(tap.right + margin, shift + row_width(l, 2) + rule("difftap.8"))
            rect(top, "nwell", (tap.left - margin, tap.bottom - margin, right_edge, um(w) + rule("difftap.8")))
        add_label(top, "met1", net, kdb.Box(left, bar_bottom, right, bar_top))

    # label drains and gates
    for pins, shift, nets in ((npins, 0, ("dn", "gn")), (ppins, px, ("dp", "gp"))):
        for net in nets:
            add_label(top, "met1", net, pins[net][0].moved(shift, 0))
    return top


def write(cell, path):
    """Write a cell and everything under it to a GDS file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else Path("build/gds")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    print("drawing mos_test")
    cell = test_cell(layout)
    path = write(cell, out / "mos_test.gds")
    print(f"wrote {path}")

    # the test cell has no matched group, the file says so for the rule check
    groups = out / "mos_test.groups.json"
    groups.write_text(json.dumps({"cell": "mos_test", "groups": []}, indent=1) + "\n")
    print(f"wrote {groups}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
