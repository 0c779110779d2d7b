"""Matched device groups in common-centroid rows."""

import json
import sys
from pathlib import Path

import klayout.db as kdb

from aracs import design
from aracs.layout import guard_ring, mos, route, tech
from aracs.layout.route import dbu, rule

DUMMY = "dummy"

# spacing of facing layers between two rows, or a row and a tap strip
ROW_SPACING = {
    ("diff", "diff"): "difftap.3",
    ("diff", "tap"): "difftap.3",
    ("tap", "diff"): "difftap.3",
    ("poly", "poly"): "poly.2",
    ("poly", "tap"): "poly.5",
    ("tap", "poly"): "poly.5",
    ("licon", "tap"): "licon.14",
    ("tap", "licon"): "licon.14",
    ("licon", "licon"): "licon.2",
    ("licon", "psdm"): "licon.9",
    ("psdm", "licon"): "licon.9",
    ("li", "li"): "li.3",
    ("met1", "met1"): "m1.2",
    ("met2", "met2"): "m2.2",
    ("npc", "npc"): "npc.2",
}
ROW_LAYERS = sorted({name for pair_names in ROW_SPACING for name in pair_names})

TRACK_WIDTH = dbu(1.0)
SPINE_WIDTH = dbu(0.5)
SPINE_PITCH = dbu(0.9)
GATE_LINE = dbu(0.5)
RING_CLEARANCE = 0.3

# room a row needs beside its diffusion for the dummy gate bars and a tap
TAP_ROOM = dbu(1.5)


def interleave(counts):
    """Spread units of several devices evenly along one sequence."""
    total = sum(counts.values())
    sequence = []
    placed = {key: 0 for key in counts}
    for step in range(total):
        key = max(counts, key=lambda k: (counts[k] * (step + 1) / total - placed[k], counts[k]))
        sequence.append(key)
        placed[key] += 1
    return sequence


def row_patterns(units, rows):
    """Unit order of every row so that all devices share one centroid.

    units maps a device to its number of units. Each row gets the same
    share of every device. Rows are palindromes where the shares allow;
    otherwise row r and row rows-1-r are mirror images.
    """
    if rows < 1:
        raise ValueError("a group needs at least one row")
    share = {}
    for key, count in units.items():
        if count < 1 or count % rows:
            raise ValueError(f"{count} units of {key} do not split into {rows} rows")
        share[key] = count // rows
    keys = list(units)
    if all(count % 2 == 0 for count in share.values()):
        equal = len(keys) == 2 and share[keys[0]] == share[keys[1]]
        if equal:
            a, b = keys
            block = [a, b, b, a]
            base = (block * (share[a] // 2 + 1))[:2 * share[a]]
            swapped = [b if key == a else a for key in base]
            return [base if index % 2 == 0 else swapped for index in range(rows)]
        half = interleave({key: count // 2 for key, count in share.items()})
        return [half + half[::-1] for _ in range(rows)]
    odd = [key for key, count in share.items() if count % 2]
    if len(odd) == 1:
        half = interleave({key: count // 2 for key, count in share.items() if count >= 2})
        return [half + odd + half[::-1] for _ in range(rows)]
    if rows % 2:
        raise ValueError("odd shares per row need an even number of rows")
    base = interleave(share)
    return [base if index < rows // 2 else base[::-1] for index in range(rows)]


def tap_period(channel, w):
    """Rows between tap strips: two mirrored rows when the far edge of each
    stays within the latch-up distance of its strip, or else one."""
    limit = rule("LU.3" if channel == "p" else "LU.2")
    return 2 if dbu(w) + TAP_ROOM < limit else 1


def unit_fingers(device, key, unit, previous, following):
    """Fingers of one unit as (key, gate, left net, right net).

    A unit of an even count of fingers has its source at both ends. An odd
    one turns to share its left strip with the previous unit, or else its
    right strip with the following device.
    """
    source, drain, gate = device["s"], device["d"], device["g"]
    if unit % 2 == 0:
        start_drain = False
    elif previous in (source, drain):
        start_drain = previous == drain and previous != source
    else:
        start_drain = following is not None and source in (following["s"], following["d"])
    strips = []
    for index in range(unit + 1):
        strips.append(drain if (index % 2 == 1) != start_drain else source)
    return [(key, gate, strips[k], strips[k + 1]) for k in range(unit)]


def row_fingers(devices, pattern, unit, dummy_gate=None):
    """Fingers of a row with a dummy at each end, every terminal on one net.

    The dummy takes dummy_gate, standing apart on its own diffusion when
    that differs from the end strip, or else shares the end strip's net.
    """
    fingers = []
    for index, key in enumerate(pattern):
        previous = fingers[-1][3] if fingers else None
        following = devices[pattern[index + 1]] if index + 1 < len(pattern) else None
        fingers += unit_fingers(devices[key], key, unit, previous, following)
    left = dummy_gate or fingers[0][2]
    right = dummy_gate or fingers[-1][3]
    return [(DUMMY, left, left, left)] + fingers + [(DUMMY, right, right, right)]


def segments(fingers):
    """Split a row where neighbouring strips belong to different nets."""
    runs = [[fingers[0]]]
    for finger in fingers[1:]:
        if finger[2] == runs[-1][-1][3]:
            runs[-1].append(finger)
        else:
            runs.append([finger])
    return runs


def draw_row(layout, name, model, w, l, fingers, gap=None, local=()):
    """Draw the segments of one row side by side and wire it on met1 and met2.

    Strips of a net in local keep only their own straps, with no met2 track.

    Returns (cell, pins, tracks, line, gate) where pins maps nets to met1
    boxes, tracks maps nets to their met2 track boxes (the gate's runs
    over its met1 line) and gate is the active gate net.
    """
    cell = layout.create_cell(name)
    pins = {}
    x = 0
    spacing = rule("difftap.3")
    channel = mos.MODELS[model.replace("sky130_fd_pr__", "")][0]
    for number, run in enumerate(segments(fingers)):
        gates = [finger[1] for finger in run]
        diffusions = [run[0][2]] + [finger[3] for finger in run]
        sides = ["bottom" if finger[0] == DUMMY else "top" for finger in run]
        segment, segment_pins = mos.mos_row(layout, f"{name}_s{number}", model, w, l, gates, diffusions,
                                            gate_side=sides, gap=gap, nwell=False)
        cell.insert(kdb.CellInstArray(segment.cell_index(), kdb.Trans(x, 0)))
        for net, boxes in segment_pins.items():
            pins.setdefault(net, []).extend(box.moved(x, 0) for box in boxes)
        x += mos.row_width(l, len(run), gap) + spacing
    width = dbu(w)

    # cover the whole row with one implant and threshold layer
    diffusion = cell.bbox_per_layer(route.layer(layout, "diff"))
    route.rect(cell, "psdm" if channel == "p" else "nsdm", diffusion.enlarged(rule("psd.5a"), rule("psd.5a")))
    if model.endswith("_lvt"):
        route.rect(cell, "lvtn", diffusion.enlarged(rule("lvtn.4b"), rule("lvtn.4b")))

    # join the active gate bars with one met1 line
    active = {finger[1] for finger in fingers if finger[0] != DUMMY}
    if len(active) != 1:
        raise ValueError(f"devices of a group must share their gate, got {sorted(active)}")
    gate = active.pop()
    bars = [box for box in pins[gate] if box.bottom >= width]
    line = route.bounding(bars)
    line = kdb.Box(line.left, line.bottom, line.right, line.bottom + max(GATE_LINE, line.height()))
    route.rect(cell, "met1", line)
    route.via(cell, line, "met1", "met2")

    # tie the dummy gates to their strips
    for finger in (fingers[0], fingers[-1]):
        net = finger[1]
        for bar in [box for box in pins[net] if box.top <= 0]:
            straps = [box for box in pins[net]
                      if box.bottom >= 0 and box.top <= width
                      and box.right >= bar.left - dbu(0.6) and box.left <= bar.right + dbu(0.6)]
            reach = route.bounding(straps + [bar])
            route.rect(cell, "met1", kdb.Box(reach.left, bar.bottom, reach.right,
                                             min(box.bottom for box in straps) + dbu(0.3)))

    # run one met2 track per strip net over the diffusion
    strip_nets = sorted({net for net, boxes in pins.items()
                         if net not in local and any(box.bottom >= 0 and box.top <= width for box in boxes)})
    margin = dbu(0.2)
    pitch = (width - 2 * margin) // len(strip_nets) // 10 * 10
    track = min(TRACK_WIDTH, (pitch - rule("m2.2")) // 10 * 10)
    if track < dbu(0.32):
        raise ValueError(f"w = {w} um leaves no room for {len(strip_nets)} met2 tracks")
    tracks = {gate: [line]}
    for index, net in enumerate(strip_nets):
        low = margin + index * pitch + (pitch - track) // 2 // 5 * 5
        straps = [box for box in pins[net] if box.bottom >= 0 and box.top <= width]
        span = route.bounding(straps)
        tracks.setdefault(net, []).append(kdb.Box(span.left, low, span.right, low + track))
        for strap in straps:
            route.via(cell, kdb.Box(strap.left, low, strap.right, low + track), "met1", "met2")
    return cell, pins, tracks, line, gate


def spine_positions(nets, extent):
    """x centres of one met3 spine per net, centred over the group.

    Spines that do not fit over the rows overhang both sides, and the
    tracks stretch out to them.
    """
    span = (len(nets) - 1) * SPINE_PITCH
    first = (extent.left + extent.right - span) // 2 // 5 * 5
    return {net: first + index * SPINE_PITCH for index, net in enumerate(nets)}


def matched_group(layout, name, model, w, l, devices, rows=1, unit=2, pattern=None, gap=None,
                  ring=None, spines=None, tap=False, dummy_gate=None, local=()):
    """Draw devices of one gate net as a matched group and return (cell, pins, info).

    devices maps a key to {"d": net, "g": net, "s": net, "fingers": n}.
    Fingers come in units of `unit` neighbours of one device; the units are
    spread over `rows` rows in a common-centroid order (ABBA for two equal
    devices) unless pattern gives the unit order of each row.

    Every row has a dummy finger at each end with all its terminals on one
    net, so that LVS drops it: on dummy_gate (the body net, which keeps the
    dummy's capacitance off the devices' nets) with a diffusion of its own,
    or else on the net of the strip next to it, whose diffusion it shares.

    Strips of one net in a row are joined by a met2 track, and the rows by
    one met3 spine per net, centred over the group or at the x (DBU, group
    coordinates) that spines gives for each net; tracks stretch out to a
    spine beyond the rows. pins maps each net to its spine. ring, if given,
    is (kind, net) for a guard ring around the group. tap puts a tap strip
    of the body (n+ under a pfet, p+ under an nfet) after every second row,
    or after every row where w is too wide for two, so that no diffusion
    lies far from a tap (latch-up rules LU.2 and LU.3) where the ring alone
    is too far. Nets in local (the inner joints of a series chain, each
    within one row) keep to their shared strips and get no track or spine.
    info holds the boxes of the group, its rows and its ring for the
    matched-group JSON.

    Example, the 2 x 4 finger test pair:

        cell, pins, info = matched_group(
            layout, "pair_test", "pfet_01v8_lvt", 10.0, 1.2,
            {"a": {"d": "da", "g": "g", "s": "s", "fingers": 4},
             "b": {"d": "db", "g": "g", "s": "s", "fingers": 4}},
            rows=2, ring=("n", "s"))
    """
    if model.replace("sky130_fd_pr__", "") not in mos.MODELS:
        raise ValueError(f"unknown device model {model}")
    if not devices:
        raise ValueError("a group needs devices")
    if unit < 1:
        raise ValueError("a unit needs at least one finger")
    units = {}
    for key, device in devices.items():
        if key == DUMMY or not set("dgs") <= set(device):
            raise ValueError(f"bad device {key}: {device}")
        if device.get("fingers", 0) < 1 or device["fingers"] % unit:
            raise ValueError(f"{device.get('fingers')} fingers of {key} are not whole units of {unit}")
        units[key] = device["fingers"] // unit
    if pattern is None:
        pattern = row_patterns(units, rows)
    else:
        counted = {key: sum(row.count(key) for row in pattern) for key in units}
        if counted != units or any(key not in units for row in pattern for key in row):
            raise ValueError(f"pattern {pattern} does not place {units}")
    channel = mos.MODELS[model.replace("sky130_fd_pr__", "")][0]

    cell = layout.create_cell(name)
    row_cells = []
    for index, order in enumerate(pattern):
        fingers = row_fingers(devices, order, unit, dummy_gate)
        row_cells.append((fingers,) + draw_row(layout, f"{name}_r{index}", model, w, l, fingers, gap, local))

    # stack the rows, every second one mirrored so gate lines face each other,
    # with a tap strip after every second row (or every row) when asked
    period = tap_period(channel, w)
    placed = []
    tops = None

    def stack(item, trans):
        """Lowest y at which an item clears the rows below it."""
        if tops is None:
            return 0
        lowest = None
        for (below, above), spacing in ROW_SPACING.items():
            box = item.bbox_per_layer(route.layer(layout, above)).transformed(trans)
            if box.empty() or tops[below] is None:
                continue
            need = tops[below] + rule(spacing) - box.bottom
            lowest = need if lowest is None else max(lowest, need)
        return (lowest + 4) // 5 * 5

    def reach(item, trans):
        found = {}
        for name_layer in ROW_LAYERS:
            box = item.bbox_per_layer(route.layer(layout, name_layer)).transformed(trans)
            found[name_layer] = box.top if not box.empty() else None
        return found

    for index, (fingers, row, pins, tracks, line, gate) in enumerate(row_cells):
        if tap and index > 0 and index % period == 0:
            strip = layout.create_cell(f"{name}_tap{index // period}")
            span = placed[-1]["cell"].bbox_per_layer(route.layer(layout, "diff"))
            # hold the ends back so its implant stays clear of a ring's
            inset = rule("nsd.2")
            box = kdb.Box(span.left + inset, 0, span.right - inset, guard_ring.ring_width())
            mos.tap_strip(strip, box, "n" if channel == "p" else "p")
            trans = kdb.Trans(0, stack(strip, kdb.Trans()))
            cell.insert(kdb.CellInstArray(strip.cell_index(), trans))
            tops = reach(strip, trans)
        mirror = index % 2 == 1
        flip = kdb.Trans(kdb.Trans.M0) if mirror else kdb.Trans()
        trans = kdb.Trans(0, stack(row, flip)) * flip
        cell.insert(kdb.CellInstArray(row.cell_index(), trans))
        tops = reach(row, trans)
        placed.append({
            "fingers": fingers,
            "trans": trans,
            "pins": {net: [box.transformed(trans) for box in boxes] for net, boxes in pins.items()},
            "tracks": {net: [box.transformed(trans) for box in boxes] for net, boxes in tracks.items()},
            "line": line.transformed(trans),
            "gate": gate,
            "box": row.bbox().transformed(trans),
            "cell": row,
        })

    # run one met3 spine per net across every row, tracks stretched to reach it
    nets = sorted(set().union(*(row["tracks"] for row in placed)))
    extent = route.bounding([row["box"] for row in placed])
    if spines is None:
        spines = spine_positions(nets, extent)
    elif set(spines) != set(nets):
        raise ValueError(f"spines given for {sorted(spines)}, the group has {nets}")
    half = SPINE_WIDTH // 2
    for (one, x_one), (other, x_other) in zip(sorted(spines.items(), key=lambda item: item[1]),
                                              sorted(spines.items(), key=lambda item: item[1])[1:]):
        if x_other - x_one < SPINE_WIDTH + rule("m3.2"):
            raise ValueError(f"spines of {one} and {other} are too close")
    pins = {}
    for net, x in spines.items():
        spine = kdb.Box(x - half, extent.bottom, x + half, extent.top)
        route.rect(cell, "met3", spine)
        pins[net] = [("met3", spine)]
        for row in placed:
            for track in row["tracks"].get(net, []):
                reach = kdb.Box(x - half, track.bottom, x + half, track.top)
                route.rect(cell, "met2", track + reach)
                route.via(cell, reach, "met2", "met3", vertical=True)

    # draw one well over all rows
    diffusion = kdb.Region()
    for row in placed:
        shapes = row["cell"].begin_shapes_rec(route.layer(layout, "diff"))
        diffusion.insert(kdb.Region(shapes).transformed(row["trans"]))
    core = diffusion.bbox()
    well = core.enlarged(rule("difftap.8"), rule("difftap.8")) if channel == "p" else None

    info = {
        "name": name,
        "devices": sorted(devices),
        "rows": [],
        "ring": None,
    }
    for row in placed:
        fingers = row["fingers"]
        info["rows"].append({
            "box": row["box"],
            "dummy_left": fingers[0][0] == DUMMY,
            "dummy_right": fingers[-1][0] == DUMMY,
            "order": [finger[0] for finger in fingers],
        })

    # draw the guard ring around the group
    if ring is not None:
        kind, net = ring
        drawn, ring_pins = guard_ring.guard_ring(cell, cell.bbox(), kind, net, clearance=RING_CLEARANCE)
        for item_net, boxes in ring_pins.items():
            pins.setdefault(item_net, []).extend(("met1", box) for box in boxes)
        info["ring"] = drawn["outer"]

        # carry a spine of the ring's net across the ring and drop onto it
        if net in spines:
            spine = pins[net][0][1]
            across = kdb.Box(spine.left, drawn["outer"].bottom, spine.right, drawn["outer"].top)
            route.rect(cell, "met3", across)
            pins[net][0] = ("met3", across)
            for side in ring_pins[net]:
                if side.width() > side.height():
                    route.via(cell, kdb.Box(spine.left, side.bottom, spine.right, side.top), "met1", "met3",
                              vertical=True)
        if drawn["well"] is not None:
            well = None
    if well is not None:
        route.rect(cell, "nwell", well)
    info["box"] = route.bounding([row["box"] for row in placed])

    # flatten the group, because Magic reads a parent's well apart from the rows' diffusion
    cell.flatten(-1, True)
    return cell, pins, info


def box_um(box):
    """A DBU box as [left, bottom, right, top] in um."""
    return [round(value * tech.DBU, 4) for value in (box.left, box.bottom, box.right, box.top)]


def group_json(info, trans=None):
    """The JSON record of one group, moved by a transformation."""
    trans = trans or kdb.Trans()

    def move(box):
        return box_um(box.transformed(trans)) if box is not None else None

    return {
        "name": info["name"],
        "devices": info["devices"],
        "bbox": move(info["box"]),
        "guard_ring": move(info["ring"]),
        "rows": [{"row": index, "bbox": move(row["box"]), "dummy_left": row["dummy_left"],
                  "dummy_right": row["dummy_right"], "order": row["order"]}
                 for index, row in enumerate(info["rows"])],
    }


def write_groups(path, cell_name, groups):
    """Write the matched-group JSON of a cell."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell_name, "groups": groups}, indent=1) + "\n")
    return path


def test_cell(layout, name="pair_test"):
    """A 2 x 4 finger pfet_01v8_lvt pair in two rows, its ring on the source net."""
    fingers = design.PAIR_TEST["fingers"]
    devices = {
        "ma": {"d": "da", "g": "g", "s": "s", "fingers": fingers},
        "mb": {"d": "db", "g": "g", "s": "s", "fingers": fingers},
    }
    group, pins, info = matched_group(layout, f"{name}_group", design.PAIR["model"], design.PAIR["w"],
                                      design.PAIR["l"], devices, rows=design.PAIR_TEST["rows"], ring=("n", "s"))
    top = layout.create_cell(name)
    top.insert(kdb.CellInstArray(group.cell_index(), kdb.Trans()))
    for net in ("da", "db", "g", "s"):
        metal, box = pins[net][0]
        route.label(top, metal, net, box)
    return top, info


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else Path("build/gds")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    print("drawing pair_test")
    top, info = test_cell(layout)
    path = mos.write(top, out / "pair_test.gds")
    print(f"wrote {path}")
    groups = write_groups(out / "pair_test.groups.json", "pair_test", [group_json(info)])
    print(f"wrote {groups}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
