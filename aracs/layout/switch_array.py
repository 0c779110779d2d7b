"""Ratioed power switch array."""

import json
import math
import sys
from pathlib import Path

import klayout.db as kdb

from aracs import design
from aracs.layout import tech
from aracs.layout.guard_ring import guard_ring
from aracs.layout.mos import (add_label, cut_positions, layer, mos_row, rect, rule, tap_strip,
                              um, write)

# Full-scale inductor current that the vin and sw buses carry, in A
FULL_SCALE = 0.1

DUMMY, SWITCH, SENSE = "D", "P", "S"

# met2 tracks of the sense row that are not vin or sw, width in um
B_TRACK = 1.0
KELVIN_TRACK = 0.4

# margins of the met2 tracks inside the diffusion and between tracks, in um
TRACK_MARGIN = 0.3
TRACK_SPACE = 0.2

# q bus on met2 at the left of the rows, in um
Q_BUS = 1.0
Q_SPACE = 0.6

# met3 stripes: target pitch in um
STRIPE_PITCH = 3.3

# tap rows: clearance above a row's poly and met1, gap to the next row, in um
TAP_CLEARANCE = 0.2
TAP_METAL = 0.12
TAP_TO_ROW = 0.4

# tap rows stop short of the ring so that their nsdm keeps nsd.2 to the ring's
TAP_INSET = 0.3

# distance kept under the latch-up rule's limit, in um
LATCHUP_MARGIN = 2.0

# met3 spines: least height and overhang beyond the ring, in um
MIN_SPINE = 1.0
SPINE_OVERHANG = 0.5

# met2 stubs from the bottom dummy row to the ring, pitch in um
STUB_PITCH = 10.0

# ring clearance from the rows' implant, in um
RING_CLEARANCE = 0.34

# length of the met2 pins outside the ring, in um
PIN_LENGTH = 1.0


def _via_fill(cell, cut, box, size, space, x_margin, y_margin):
    """Fill a box with square cuts, keeping margins to its edges."""
    xs = cut_positions(box.left + x_margin, box.right - x_margin, size, size + space)
    ys = cut_positions(box.bottom + y_margin, box.top - y_margin, size, size + space)
    for x in xs:
        for y in ys:
            rect(cell, cut, (x, y, x + size, y + size))
    return len(xs) * len(ys)


def via1_fill(cell, box, along_x=False):
    """Vias from met1 to met2 over the overlap of a met1 strap and a met2 track.

    The wider met1 enclosure goes on the strap's ends: top and bottom for a
    vertical strap, left and right for one along x.
    """
    narrow, wide = rule("via.4a"), rule("via.5a")
    margins = (wide, narrow) if along_x else (narrow, wide)
    return _via_fill(cell, "via", box, rule("via.1a"), rule("via.2"), *margins)


def via2_fill(cell, box):
    """Via2s from met2 to met3 over the overlap box of a horizontal track and a stripe."""
    return _via_fill(cell, "via2", box, rule("via2.1a"), rule("via2.2"), rule("m3.4"), rule("via2.5"))


def _tap_height():
    """Height of a tap row: a licon with its tap enclosure on both sides."""
    return rule("licon.1") + 2 * rule("licon.7")


def _tap_rows(count, pitch, width):
    """Rows after which an n+ tap row goes, symmetric about the centre.

    None are needed when the ring at the sides is close enough to every
    diffusion. Otherwise the rows are split into an odd number of equal
    runs short enough for the latch-up rule.
    """
    reach = um(tech.RULES["LU.3"] - LATCHUP_MARGIN)
    if width // 2 < reach:
        return set()
    longest = max(1, 2 * reach // pitch)
    runs = -(-count // longest)
    runs += 1 - runs % 2
    sizes = [count // runs] * runs
    extra = count - sum(sizes)
    middle = runs // 2
    if extra % 2:
        sizes[middle] += 1
        extra -= 1
    for step in range(1, middle + 1):
        if extra == 0:
            break
        sizes[middle - step] += 1
        sizes[middle + step] += 1
        extra -= 2
    after, total = set(), 0
    for size in sizes[:-1]:
        total += size
        after.add(total - 1)
    return after


def unit_order(rows, columns, row):
    """Unit kinds of one drawn row (dummy ring included), left to right."""
    if row in (0, rows + 1):
        return DUMMY * (columns + 2)
    kinds = [SWITCH] * columns
    if row - 1 == rows // 2:
        kinds[columns // 2] = SENSE
    return DUMMY + "".join(kinds) + DUMMY


def _split(low, high, widths):
    """Tracks between low and high: fixed widths, None shares what is left."""
    space = um(TRACK_SPACE)
    fixed = sum(um(width) for width in widths if width is not None)
    shared = [width for width in widths if width is None]
    room = high - low - fixed - space * (len(widths) - 1)
    share = room // len(shared) // 10 * 10 if shared else 0
    tracks = []
    y = low
    for width in widths:
        size = um(width) if width is not None else share
        if size < 2 * rule("via.5a") + rule("via.1a"):
            raise ValueError("diffusion too narrow for the met2 tracks")
        tracks.append((y, y + size))
        y += size + space
    return tracks


def _row_cell(layout, name, order, fingers_per_unit, q_left):
    """One row of units with its straps tied to met2 tracks.

    Returns the row cell, its met2 tracks and q bar as a dict of net -> box
    (DBU), and the straps of the sense drain ("b") and of its right
    neighbour's drain ("kelvin").
    """
    gates, diffusions = [], ["vin"]
    for kind in order:
        drain = {DUMMY: "vin", SWITCH: "sw", SENSE: "b"}[kind]
        gate = "vin" if kind == DUMMY else "q"
        for finger in range(fingers_per_unit):
            gates.append(gate)
            diffusions.append(drain if finger % 2 == 0 else "vin")
    w, l = design.SWITCH["w"], design.SWITCH["l"]
    device, pins = mos_row(layout, f"{name}_fingers", design.SWITCH["model"], w, l, gates, diffusions,
                           gate_side="top", nwell=False)
    cell = layout.create_cell(name)
    cell.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    width = um(w)

    # straps by strip index, gate bars by net
    straps, bars = [], {}
    for net, boxes in pins.items():
        for box in boxes:
            if box.bottom >= width:
                bars.setdefault(net, []).append(box)
            else:
                straps.append((box.left, net, box))
    straps = [(net, box) for _, net, box in sorted(straps, key=lambda item: item[0])]
    left, right = straps[0][1].left, straps[-1][1].right

    # met2 tracks over the diffusion
    low, high = um(TRACK_MARGIN), width - um(TRACK_MARGIN)
    if set(order) == {DUMMY}:
        names, spans = ["vin"], _split(low, high, [None])
    elif SENSE in order:
        names, spans = ["vin", "sw", "b", "kelvin"], _split(low, high, [None, None, B_TRACK, KELVIN_TRACK])
    else:
        names, spans = ["vin", "sw"], _split(low, high, [None, None])
    tracks = {}
    for net, (y0, y1) in zip(names, spans):
        tracks[net] = kdb.Box(left, y0, right, y1)
        if net in ("vin", "sw"):
            rect(cell, "met2", tracks[net])

    # vias from each strap to the track of its net
    extra = {}
    sense_unit = order.find(SENSE)
    for index, (net, strap) in enumerate(straps):
        if net in ("vin", "sw"):
            track = tracks[net]
            via1_fill(cell, kdb.Box(strap.left, track.bottom, strap.right, track.top))
        if net == "b":
            extra["b"] = strap
        if sense_unit >= 0 and index == (sense_unit + 1) * fingers_per_unit + 1:
            extra["kelvin"] = strap

    # tie each dummy's gate bar to the strap between its fingers
    for unit, kind in enumerate(order):
        if kind != DUMMY:
            continue
        for finger in range(1, fingers_per_unit, 2):
            strap = straps[unit * fingers_per_unit + finger][1]
            bar = min((box for box in bars["vin"] if box.left < strap.right and box.right > strap.left),
                      key=lambda box: box.bottom)
            rect(cell, "met1", (strap.left, strap.top, strap.right, bar.bottom))

    # q bars doubled on met2 and run out to the q bus
    for bar in bars.get("q", []):
        rect(cell, "met2", (q_left, bar.bottom, bar.right, bar.top))
        via1_fill(cell, bar, True)
        tracks.setdefault("q", bar)
    return cell, tracks, extra


def switch_array(layout, name, rows, columns, label=False, current=None):
    """Draw the switch array and return (cell, pins, group).

    rows x columns units of design.SWITCH (pfet_01v8, its w, l and fingers)
    sit in a ring of dummy units whose terminals are all on vin. The sense
    unit MS takes the centre and keeps its own drain (net b); every other
    unit is MP1 with its drain on sw. The N-well carries an n+ tap ring on
    vin. Straps go to met2 tracks in every row, and met3 stripes collect
    them into a vin spine above and a sw spine below, sized for current
    (A, by default the full-scale current scaled to the unit count). The
    gates are doubled on met2 and meet a q bus at the left, and b and a
    Kelvin wire from the drain of the unit right of MS leave on met2 at
    the right.

    pins maps "vin", "sw", "q", "b" and "sw_kelvin" (a point of net sw) to
    lists of (metal, box) in DBU. group is the matched-group record for the
    JSON (boxes in um). With label the pins are labelled as ports.

    Example, the 24 + 1 unit test array placed in a block:

        cell, pins, group = switch_array(layout, "sw5", 5, 5)
        block.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))
        metal, kelvin = pins["sw_kelvin"][0]     # met2 box at the right edge
    """
    if rows < 1 or columns < 1 or rows % 2 == 0 or columns % 2 == 0:
        raise ValueError(f"rows and columns must be odd and positive, not {rows} x {columns}")
    fingers = design.SWITCH["fingers_per_unit"]
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a unit needs an even number of fingers, not {fingers}")
    units = rows * columns - 1
    if current is None:
        current = FULL_SCALE * units / design.SWITCH_UNITS
    if current <= 0:
        raise ValueError(f"bus current {current} A is not positive")

    top = layout.create_cell(name)
    q_right = -um(Q_SPACE)
    q_left = q_right - um(Q_BUS)

    # row cells and their pitch
    orders = [unit_order(rows, columns, row) for row in range(rows + 2)]
    kinds = {}
    for order in orders:
        if order not in kinds:
            suffix = {True: "dummy", False: "sense" if SENSE in order else "unit"}[set(order) == {DUMMY}]
            kinds[order] = _row_cell(layout, f"{name}_{suffix}_row", order, fingers, q_left)
    sample = kinds[orders[0]][0]
    poly_top = sample.bbox_per_layer(layer(layout, "poly")).top
    metal_top = sample.bbox_per_layer(layer(layout, "met1")).top
    pitch = (poly_top + rule("poly.2") + rule("poly.8") + 9) // 10 * 10

    # n+ tap rows between unit rows where the ring alone is too far
    width = sample.bbox_per_layer(layer(layout, "diff")).width()
    after = _tap_rows(len(orders), pitch, width)
    tap_low = max(poly_top + um(TAP_CLEARANCE), metal_top + um(TAP_METAL)) // 10 * 10 + 10
    tap_height = _tap_height()
    tap_pitch = tap_low + tap_height + um(TAP_TO_ROW)

    # rows: a dummy row, the unit rows, a dummy row
    placed = []
    taps = []
    y = 0
    for row, order in enumerate(orders):
        cell, tracks, extra = kinds[order]
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(0, y)))
        placed.append((row, order, cell, y, {net: box.moved(0, y) for net, box in tracks.items()},
                       {net: box.moved(0, y) for net, box in extra.items()}))
        if row in after:
            taps.append(kdb.Box(um(TAP_INSET), y + tap_low, width - um(TAP_INSET), y + tap_low + tap_height))
            y += tap_pitch
        else:
            y += pitch
    units_box = kdb.Box()
    for _, _, cell, y, _, _ in placed:
        units_box += cell.bbox().moved(0, y)
    unit_rows = placed[1:-1]

    # tap rows tied to the ring's net through the vin stripes below
    tap_straps = [tap_strip(top, box, "n") for box in taps]

    # q bus
    q_bars = [tracks["q"] for _, _, _, _, tracks, _ in unit_rows]
    q_bus = rect(top, "met2", (q_left, q_bars[0].bottom, q_right, q_bars[-1].top))

    # N-well over the rows and the tap ring around them
    rect(top, "nwell", units_box.enlarged(rule("difftap.8"), rule("difftap.8")) + q_bus)
    inside = units_box + q_bus
    ring, ring_pins = guard_ring(top, inside, "n", "vin", clearance=RING_CLEARANCE)
    outer = ring["outer"]
    ring_metal = ring_pins["vin"]
    ring_top = max(ring_metal, key=lambda box: box.top)
    ring_bottom = min(ring_metal, key=lambda box: box.bottom)

    # spines sized for the bus current on met3
    density = tech.CURRENT_DENSITY["met3"]
    spine = max(um(math.ceil(current * 1e3 / density * 10) / 10), um(MIN_SPINE))
    dummy_low, dummy_high = placed[0][4]["vin"], placed[-1][4]["vin"]
    overhang = um(SPINE_OVERHANG)
    vin_low = placed[-1][3] - um(TRACK_SPACE)
    vin_spine = rect(top, "met3", (outer.left, vin_low, outer.right, max(vin_low + spine, outer.top + overhang)))
    sw_high = placed[0][3] + um(design.SWITCH["w"]) + um(TRACK_SPACE)
    sw_spine = rect(top, "met3", (outer.left, min(sw_high - spine, outer.bottom - overhang), outer.right, sw_high))
    pad = rule("via2.1a") + 2 * rule("via2.5")

    # tie the top dummy row and the ring to the vin spine
    via2_fill(top, dummy_high)
    middle = ring_top.center().y // 5 * 5
    strip = rect(top, "met2", (ring_top.left, middle - pad // 2, ring_top.right, middle + pad // 2))
    half = strip.left + strip.width() // 2 // 5 * 5
    via1_fill(top, kdb.Box(strip.left, ring_top.bottom, half, ring_top.top), True)
    via2_fill(top, kdb.Box(half, strip.bottom, strip.right, strip.top))

    # tie the bottom dummy row down to the ring with met2 stubs
    for x in cut_positions(dummy_low.left, dummy_low.right, pad, um(STUB_PITCH)):
        rect(top, "met2", (x, ring_bottom.bottom, x + pad, dummy_low.top))
        via1_fill(top, kdb.Box(x, ring_bottom.bottom, x + pad, ring_bottom.top), True)

    # met3 stripes, vin at both edges, alternating with sw
    left, right = 0, width
    space = rule("m3.3cd")
    count = max(3, int((right - left + space) // um(STRIPE_PITCH)))
    count += 1 - count % 2
    stripe = ((right - left - (count - 1) * space) // count) // 10 * 10
    first_vin = unit_rows[0][4]["vin"]
    last_sw = unit_rows[-1][4]["sw"]
    stripes = {"vin": [], "sw": []}
    for index in range(count):
        x0 = left + index * (stripe + space)
        net = "vin" if index % 2 == 0 else "sw"
        if net == "vin":
            box = rect(top, "met3", (x0, first_vin.bottom, x0 + stripe, vin_spine.bottom))
        else:
            box = rect(top, "met3", (x0, sw_spine.top, x0 + stripe, last_sw.top))
        stripes[net].append(box)
    for _, _, _, _, tracks, _ in unit_rows:
        for net in ("vin", "sw"):
            for box in stripes[net]:
                overlap = box & tracks[net]
                if not overlap.empty():
                    via2_fill(top, overlap)
    for strap in tap_straps:
        middle = strap.center().y // 5 * 5
        for box in stripes["vin"]:
            landing = rect(top, "met2", (box.left, middle - pad // 2, box.right, middle + pad // 2))
            half = landing.left + landing.width() // 2 // 5 * 5
            via1_fill(top, kdb.Box(max(landing.left, strap.left), strap.bottom, min(half, strap.right), strap.top),
                      True)
            via2_fill(top, kdb.Box(half, landing.bottom, landing.right, landing.top))

    # b and the Kelvin wire out to the right
    sense_row = next(item for item in unit_rows if SENSE in item[1])
    _, _, _, _, tracks, extra = sense_row
    pins = {"vin": [("met3", vin_spine)], "sw": [("met3", sw_spine)]}
    end = outer.right + um(PIN_LENGTH)
    for net, key in (("b", "b"), ("sw_kelvin", "kelvin")):
        track, strap = tracks[key], extra[key]
        wire = rect(top, "met2", (strap.left, track.bottom, end, track.top))
        via1_fill(top, kdb.Box(strap.left, track.bottom, strap.right, track.top))
        pins[net] = [("met2", kdb.Box(outer.right, wire.bottom, end, wire.top))]

    # q out to the left from the middle unit row
    bar = unit_rows[len(unit_rows) // 2][4]["q"]
    start = outer.left - um(PIN_LENGTH)
    middle = bar.center().y // 5 * 5
    exit_low, exit_high = middle - um(Q_BUS) // 2, middle + um(Q_BUS) // 2
    rect(top, "met2", (start, exit_low, q_right, exit_high))
    pins["q"] = [("met2", kdb.Box(start, exit_low, outer.left, exit_high))]

    if label:
        for net in ("vin", "sw", "q", "b"):
            metal, box = pins[net][0]
            add_label(top, metal, net, box)

    group = {
        "name": "switch",
        "devices": ["MP1", "MS"],
        "bbox": box_um(units_box),
        "guard_ring": box_um(outer),
        "rows": [{"row": row, "bbox": box_um(cell.bbox().moved(0, y)), "dummy_left": order[0] == DUMMY,
                  "dummy_right": order[-1] == DUMMY, "order": order}
                 for row, order, cell, y, _, _ in placed],
    }
    return top, pins, group


def box_um(box):
    """A DBU box as [left, bottom, right, top] in um."""
    return [round(value * tech.DBU, 4) for value in (box.left, box.bottom, box.right, box.top)]


def build(folder, name, rows, columns):
    """Draw one array, write its GDS and groups JSON."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    print(f"drawing {name}: {rows} x {columns} units")
    cell, pins, group = switch_array(layout, name, rows, columns, label=True)
    folder = Path(folder)
    path = write(cell, folder / f"{name}.gds")
    (folder / f"{name}.groups.json").write_text(json.dumps({"cell": name, "groups": [group]}, indent=1) + "\n")
    size = cell.bbox()
    print(f"wrote {path}, {size.width() * tech.DBU:.2f} x {size.height() * tech.DBU:.2f} um")
    return cell, pins, group


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path("build/gds")
    build(folder, "switch_array_test", 5, 5)
    if "--test-only" not in argv:
        build(folder, "switch_array", design.SWITCH["rows"], design.SWITCH["columns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
