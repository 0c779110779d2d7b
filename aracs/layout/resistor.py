"""res_xhigh_po strips, chains and the tap ladder."""

import sys
from pathlib import Path

import klayout.db as kdb

from aracs import design
from aracs.layout import tech
from aracs.layout.guard_ring import box_um, guard_ring, write_groups
from aracs.layout.mos import add_label, rect, rule, um, write

# Magic reads the body of a res_xhigh_po as the poly_res marker less the
# 0.08 um contact surround at each end and adds 0.16 um back, so the l it
# reports is the drawn marker length. Draw the marker at exactly the
# schematic's l.

TIES = ("vss", "neighbour")


def head_length():
    """Poly beyond the body at each end: the slotted licon and its poly enclosure."""
    return rule("licon.1c") + rule("licon.8a")


def min_length():
    """Shortest body in DBU that Magic's uhrpoly width check accepts."""
    return rule("p+poly.1a") + 2 * rule("licon.8a")


def slot_count(w):
    """Slotted licons in each head of a strip of width w (um)."""
    for width, count in tech.XHIGH_PO_SLOTS.items():
        if abs(width - w) < 1e-6:
            return count
    raise ValueError(f"res_xhigh_po has no {w} um strip; widths are {sorted(tech.XHIGH_PO_SLOTS)}")


def _cuts(start, stop, size, pitch):
    """Lower edges of cuts of a size at a pitch, centred in [start, stop]."""
    room = stop - start
    if room < size:
        return []
    count = (room - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = start + (room - span) // 2 // 5 * 5
    return [first + index * pitch for index in range(count)]


def strip(cell, x, y, w, l):
    """Draw one strip with its body's lower left corner at (x, y) (DBU).

    The strip runs up. Each head carries its slotted licons, an li pad and a
    met1 pad over mcons. Returns {"bottom": met1 box, "top": met1 box,
    "poly": poly box}. The caller draws urpm and psdm over the whole array.
    """
    width, length = um(w), um(l)
    if length < min_length():
        raise ValueError(f"l = {l} um is under {min_length() * tech.DBU:.2f} um: Magic sees the body "
                         f"0.16 um shorter and checks it against p+poly.1a")
    slots = slot_count(w)
    head = head_length()

    # poly, body marker and nitride cut
    poly = rect(cell, "poly", (x, y - head, x + width, y + length + head))
    rect(cell, "poly_res", (x, y, x + width, y + length))
    rect(cell, "npc", poly.enlarged(rule("rpm.5"), rule("rpm.5")))

    # slotted licons from the body edge outwards
    slot, slot_len = rule("licon.1b"), rule("licon.1c")
    pitch = slot + rule("licon.2c")
    span = slots * slot + (slots - 1) * rule("licon.2c")
    first = x + (width - span) // 2 // 5 * 5
    for index in range(slots):
        left = first + index * pitch
        rect(cell, "licon", (left, y - slot_len, left + slot, y))
        rect(cell, "licon", (left, y + length, left + slot, y + length + slot_len))

    # li and met1 pads over mcons
    pads = {}
    enclosure = rule("m1.5")
    mcon, mcon_pitch = rule("ct.1"), rule("ct.1") + rule("ct.2")
    for side, (low, high) in (("bottom", (y - head, y + rule("li.5"))),
                              ("top", (y + length - rule("li.5"), y + length + head))):
        pad = kdb.Box(x, low, x + width, high)
        rect(cell, "li", pad)
        for cx in _cuts(pad.left + enclosure, pad.right - enclosure, mcon, mcon_pitch):
            for cy in _cuts(pad.bottom + enclosure, pad.top - enclosure, mcon, mcon_pitch):
                rect(cell, "mcon", (cx, cy, cx + mcon, cy + mcon))
        pads[side] = rect(cell, "met1", pad)
    pads["poly"] = poly
    return pads


def _plan(units, per_row):
    """Place a chain of units in rows, folding back and forth.

    Returns per unit (row, column, entry side) and per row its unit columns.
    Column 0 is left free for the row's first dummy.
    """
    rows = -(-units // per_row)
    if rows > 1 and per_row % 2 == 0:
        raise ValueError(f"a chain that folds needs an odd number of units per row, not {per_row}")
    places, row_columns = [], []
    for row in range(rows):
        count = min(per_row, units - row * per_row)
        if row % 2 == 0:
            columns = [1 + index for index in range(count)]
        else:
            columns = [per_row - index for index in range(count)]
        row_columns.append(sorted(columns))
        for index, column in enumerate(columns):
            places.append((row, column, "bottom" if index % 2 == 0 else "top"))
    return places, row_columns


def chain(layout, name, w, l, joints, per_row=None, dummies=True, tie="vss", ring=True,
          labels=(), devices=None, strip_gap=None, row_gap=None):
    """Draw res_xhigh_po units in series and return (cell, pins, group).

    joints lists the net of every joint from the start of the chain to its
    end, one more than the units. Unit k runs from joints[k] to
    joints[k + 1]. The units stand in rows of per_row (all in one row by
    default), folding back and forth, and every joint is a met1 pad or a
    met1 bridge between two heads. With dummies, each row gets one dummy
    unit at both ends, tied by tie: "vss" ties both heads to the ring (or
    to a met1 strap when there is no ring), "neighbour" ties both heads to
    the nearer joint of the unit beside it. ring draws a ptap guard ring on
    vss. labels names the nets to mark as ports on met1. pins maps each net
    to its met1 boxes (DBU). group is the matched-group record.

    Example, a 5-unit ladder with its joints on ports:

        layout = kdb.Layout()
        layout.dbu = tech.DBU
        nets = ["vss", "t1", "t2", "t3", "t4", "top"]
        cell, pins, group = chain(layout, "lad5", 5.73, 1.0, nets, labels=nets)
    """
    units = len(joints) - 1
    if units < 1:
        raise ValueError("a chain needs at least one unit")
    per_row = units if per_row is None else per_row
    if per_row < 1:
        raise ValueError(f"per_row must be at least 1, not {per_row}")
    if tie not in TIES:
        raise ValueError(f"tie must be one of {TIES}, not {tie}")
    if devices is not None and len(devices) != units:
        raise ValueError(f"{units} units need {units} device names, got {len(devices)}")
    slot_count(w)
    width, length = um(w), um(l)
    head = head_length()
    pitch_x = width + (rule("poly.9") if strip_gap is None else um(strip_gap))
    pitch_y = length + 2 * head + (rule("poly.9") if row_gap is None else um(row_gap))
    if pitch_x - width < rule("poly.9") or pitch_y - length - 2 * head < rule("poly.9"):
        raise ValueError("strips closer than poly.9")

    cell = layout.create_cell(name)
    places, row_columns = _plan(units, per_row)

    def body_origin(row, column):
        return column * pitch_x, row * pitch_y + head

    # units
    device_names = list(devices) if devices else [f"unit{index}" for index in range(units)]
    heads = []
    row_strips = [{} for _ in row_columns]
    for (row, column, entry), device in zip(places, device_names):
        pads = strip(cell, *body_origin(row, column), w, l)
        exit_side = "top" if entry == "bottom" else "bottom"
        heads.append((pads[entry], pads[exit_side]))
        row_strips[row][column] = (device, pads["poly"])

    # dummies at both ends of every row
    dummy_pads = []
    for row, columns in enumerate(row_columns):
        if dummies:
            for column, side in ((columns[0] - 1, "left"), (columns[-1] + 1, "right")):
                pads = strip(cell, *body_origin(row, column), w, l)
                dummy_pads.append((row, column, side, pads))
                row_strips[row][column] = ("dummy", pads["poly"])
    row_records = []
    for row, strips in enumerate(row_strips):
        order = [strips[column][0] for column in sorted(strips)]
        row_box = kdb.Box()
        for _, poly_box in strips.values():
            row_box = row_box + poly_box
        row_records.append({"row": row, "bbox": box_um(row_box), "dummy_left": order[0] == "dummy",
                            "dummy_right": order[-1] == "dummy", "order": order})

    # joints: a pad at each end of the chain, a bridge between heads inside
    pins = {}
    for index, net in enumerate(joints):
        boxes = []
        if index > 0:
            boxes.append(heads[index - 1][1])
        if index < units:
            boxes.append(heads[index][0])
        joint = boxes[0]
        for box in boxes[1:]:
            joint = joint + box
        if len(boxes) > 1:
            rect(cell, "met1", joint)
        pins.setdefault(net, []).append(joint)

    # implants over the whole array
    poly = kdb.Box()
    for shape in cell.shapes(layout.layer(*tech.LAYERS["poly"])).each():
        poly = poly + shape.bbox()
    rect(cell, "psdm", poly.enlarged(rule("rpm.4"), rule("rpm.4")))
    marker = poly.enlarged(rule("rpm.3"), rule("rpm.3"))
    short = rule("urpm.1a") - min(marker.width(), marker.height())
    if short > 0:
        grow = (short + 9) // 10 * 5
        marker = marker.enlarged(grow if marker.width() < rule("urpm.1a") else 0,
                                 grow if marker.height() < rule("urpm.1a") else 0)
    rect(cell, "urpm", marker)

    # guard ring on vss, clear of poly.9 and with its psdm apart from the array's
    ring_record = None
    if ring:
        clearance = max(rule("poly.9"), rule("rpm.4") + rule("psd.2") + rule("psd.5a"),
                        rule("rpm.3") + rule("rpm.6"))
        ring_info, ring_pins = guard_ring(cell, poly, "p", "vss", clearance=clearance * tech.DBU)
        ring_record = box_um(ring_info["outer"])
        for net, boxes in ring_pins.items():
            pins.setdefault(net, []).extend(boxes)
        ring_inner = ring_info["inner"]

    # tie the dummies
    for row, column, side, pads in dummy_pads:
        if tie == "vss":
            net = "vss"
        else:
            # the nearer joint of the unit beside sits on the side where the
            # chain enters or leaves the row
            neighbour_column = column + 1 if side == "left" else column - 1
            index = next(index for index, (unit_row, unit_column, _) in enumerate(places)
                         if unit_row == row and unit_column == neighbour_column)
            entry_pad, exit_pad = heads[index]
            first_in_row = index == 0 or places[index - 1][0] != row
            pad = entry_pad if first_in_row else exit_pad
            net = joints[index] if first_in_row else joints[index + 1]
            joint_pad = pads["bottom"] if pad.bottom < pads["poly"].center().y else pads["top"]
            rect(cell, "met1", joint_pad + pad)
        if ring and net == "vss":
            for pad in (pads["bottom"], pads["top"]):
                if side == "left":
                    bridge = kdb.Box(ring_inner.left - rule("licon.7"), pad.bottom, pad.right, pad.top)
                else:
                    bridge = kdb.Box(pad.left, pad.bottom, ring_inner.right + rule("licon.7"), pad.top)
                rect(cell, "met1", bridge)
        else:
            strap = rect(cell, "met1", pads["bottom"] + pads["top"])
            if net == "vss":
                pins.setdefault(net, []).append(strap)

    # a joint on vss next to a vss dummy bridges to it
    if dummies and tie == "vss" and "vss" in joints:
        for box in list(pins["vss"]):
            for _, _, _, pads in dummy_pads:
                for pad in (pads["bottom"], pads["top"]):
                    if pad.bottom == box.bottom and pad.top == box.top and \
                            abs(pad.center().x - box.center().x) == pitch_x:
                        rect(cell, "met1", pad + box)

    # ports
    labelled = set()
    for net in labels:
        if net not in pins:
            raise ValueError(f"no net {net} to label")
        if net not in labelled:
            add_label(cell, "met1", net, pins[net][0])
            labelled.add(net)

    group = {
        "name": name,
        "devices": device_names,
        "bbox": box_um(poly),
        "guard_ring": ring_record,
        "rows": row_records,
    }
    return cell, pins, group


def resistor(layout, name, size, top, bottom, device=None, **options):
    """One resistor of a design size (w, l, strips in series) from top to bottom.

    device is the schematic's instance name (default name); strips in
    series are named device_0 from the top down, as the schematic does.
    """
    strips = size.get("strips", 1)
    if strips < 1:
        raise ValueError(f"{name} needs at least one strip, not {strips}")
    device = name if device is None else device
    joints = [bottom] + [f"{device}_{index}" for index in range(strips - 1, 0, -1)] + [top]
    devices = [device] if strips == 1 else [f"{device}_{index}" for index in range(strips - 1, -1, -1)]
    options.setdefault("labels", (top, bottom, "vss"))
    return chain(layout, name, size["w"], size["l"], joints, devices=devices, **options)


def ladder(layout, name="ladder", units=None, per_row=11, tap_names=None, labels=None, w=None, l=None,
           **options):
    """The tap ladder of design.LADDER from vss (joint 0) to ntop.

    Joint k is named tap<k> unless tap_names gives it a name; by default
    the reset-code joint is out. Only vss, ntop and out are labelled
    unless labels says otherwise. w and l default to design.LADDER.
    """
    units = design.LADDER["units"] if units is None else units
    w = design.LADDER["w"] if w is None else w
    l = design.LADDER["l"] if l is None else l
    joints = ["vss"] + [f"tap{index}" for index in range(1, units)] + ["ntop"]
    names = {design.RESET_TAP: "out"} if tap_names is None else tap_names
    for index, net in names.items():
        if not 0 < index < units:
            raise ValueError(f"tap {index} is not a joint inside a {units}-unit ladder")
        joints[index] = net
    if labels is None:
        labels = ["vss", "ntop"] + sorted(set(names.values()))
    devices = [f"rl{index}" for index in range(units)]
    return chain(layout, name, w, l, joints, per_row=per_row, labels=labels, devices=devices, **options)


def ladder_test_cell(layout, name="ladder_test", **options):
    """A 9-unit ladder of three rows with every tap on a port."""
    units = 9
    names = {index: f"tap{index}" for index in range(1, units)}
    labels = ["vss", "ntop"] + list(names.values())
    return ladder(layout, name, units=units, per_row=3, tap_names=names, labels=labels, **options)


# cell name, design size, top net, bottom net, schematic instance
SINGLES = [
    ("res_sense", design.SENSE_RES, "ntop", "vss", "rs"),
    ("res_cascode", design.CASCODE_RES, "ibias", "vb", "rc"),
]


def save(built, folder):
    """Write a cell's GDS and its matched-group JSON."""
    cell, _, group = built
    path = write(cell, Path(folder) / f"{cell.name}.gds")
    write_groups(cell, [group], folder)
    size = cell.bbox()
    print(f"wrote {path} ({size.width() * tech.DBU:.2f} x {size.height() * tech.DBU:.2f} um)")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path("build/gds")
    layout = kdb.Layout()
    layout.dbu = tech.DBU

    # single resistors with their dummies, then the ladders
    for cell_name, size, top, bottom, device in SINGLES:
        print(f"drawing {cell_name}: w {size['w']} l {size['l']} um, {top} to {bottom}")
        save(resistor(layout, cell_name, size, top, bottom, device=device), folder)
    print(f"drawing ladder_test: 9 units of w {design.LADDER['w']} l {design.LADDER['l']} um")
    save(ladder_test_cell(layout), folder)
    print(f"drawing ladder: {design.LADDER['units']} units, out at tap {design.RESET_TAP}")
    save(ladder(layout), folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
