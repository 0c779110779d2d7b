"""Current sensor block layout."""

import sys
from pathlib import Path

import klayout.db as kdb

from aracs import design
from aracs.layout import guard_ring, mos, pair, resistor, route, switch_array, tech, tree
from aracs.layout.route import dbu, rule

NAME = "csense"
TRIM_PORTS = [f"trim[{bit}]" for bit in reversed(range(design.TRIM_BITS))]
PORTS = ["vin", "sw", "q", "vdda", "vss", "ibias", "out"] + TRIM_PORTS

# rows of the M1 pair and of the load mirror
PAIR_ROWS = 6
LOAD_ROWS = 2

# gaps between blocks, in um: two N-wells apart (nwell.2a with both wells'
# tap enclosure), a tap ring beside anything else, and groups in one ring
WELL_GAP = 1.7
RING_GAP = 1.0
GROUP_GAP = 1.5
RING_CLEARANCE = 0.3

# met3 lanes and met4 trunks
LANE_PITCH = dbu(0.9)
LANE = pair.SPINE_WIDTH
TRUNK = dbu(0.5)
TRUNK_PITCH = dbu(0.9)


def mos_size(size):
    return size["model"], size["w"], size["l"]


def branch_pattern(keys, fingers):
    """Rows of single fingers of a matched set, each row the mirror of the one before."""
    return [keys if index % 2 == 0 else keys[::-1] for index in range(fingers)]


def replica_devices():
    """Fingers of the replica pedestal by chain and stage, with the chains' own joints."""
    stages = design.REPLICA["series"]
    devices, joints = {}, []
    for chain in range(design.REPLICA_CHAINS):
        nets = ["sw"] + [f"rp{chain}_{k}" for k in range(1, stages)] + ["sp"]
        joints += nets[1:-1]
        for stage in range(stages):
            devices[f"mr{chain}_{stage}"] = {"d": nets[stage + 1], "g": "q", "s": nets[stage], "fingers": 1}
    return devices, joints


def replica_pattern():
    """Two chains a row, the first from sp to sw and the second back, so sw sits mid-row."""
    stages = design.REPLICA["series"]
    rows = design.REPLICA["rows"]
    chains = design.REPLICA_CHAINS
    if chains % rows:
        raise ValueError(f"{chains} replica chains do not split into {rows} rows")
    per_row = chains // rows
    if per_row != 2:
        raise ValueError(f"the replica row holds two chains, not {per_row}")
    pattern = []
    for row in range(rows):
        first, second = 2 * row, 2 * row + 1
        pattern.append([f"mr{first}_{stage}" for stage in reversed(range(stages))]
                       + [f"mr{second}_{stage}" for stage in range(stages)])
    return pattern


def group_specs():
    """Every MOS group of the sense side: design size, devices and order."""
    branches = ["r", "a", "b", "p"]
    tops = {"a": "c", "b": "x", "r": "vb", "p": "pb"}
    cascode_fingers = design.CASCODE["fingers"]
    sink_fingers = design.SINK["fingers"]
    output_unit = 2 if design.OUTPUT["fingers"] % 2 == 0 else 1
    load_rows = LOAD_ROWS if design.LOAD["fingers"] % LOAD_ROWS == 0 else 1
    replica, joints = replica_devices()
    driver_fingers = design.DRIVER_INPUT["fingers"]
    if driver_fingers % 2:
        raise ValueError(f"the driver's inputs need an even finger count, not {driver_fingers}")
    half = driver_fingers // 2
    return {
        "replica": {
            "size": design.REPLICA, "rows": design.REPLICA["rows"], "unit": 1, "ring": ("n", "sp"),
            "body": "sp", "devices": replica, "pattern": replica_pattern(), "local": joints,
        },
        "pair": {
            "size": design.PAIR, "rows": PAIR_ROWS, "unit": 2, "tap": True, "body": "vin",
            "devices": {
                "m1a": {"d": "c", "g": "g1", "s": "b", "fingers": design.PAIR["fingers"]},
                "m1b": {"d": "x", "g": "g1", "s": "sp", "fingers": design.PAIR_SP_FINGERS},
                "m1b_a": {"d": "x", "g": "g1", "s": "sw", "fingers": design.PAIR_A_FINGERS},
            },
        },
        "output": {
            "size": design.OUTPUT, "rows": 1, "unit": output_unit, "body": "b", "ring": ("n", "b"),
            "devices": {"m6": {"d": "ntop", "g": "g6", "s": "b", "fingers": design.OUTPUT["fingers"]}},
        },
        "load": {
            "size": design.LOAD, "rows": load_rows, "unit": 1, "ring": ("n", "vdda"),
            "body": "vdda",
            "devices": {
                "mpd": {"d": "pb", "g": "pb", "s": "vdda", "fingers": design.LOAD["fingers"]},
                "mpl": {"d": "g6", "g": "pb", "s": "vdda", "fingers": design.LOAD["fingers"]},
                "mpc": {"d": "vcc", "g": "pb", "s": "vdda", "fingers": design.LOAD["fingers"]},
            },
        },
        "driver": {
            "size": design.DRIVER_INPUT, "rows": 4, "unit": 1, "tap": True, "body": "vss",
            "devices": {
                "mda": {"d": "oa", "g": "x", "s": "tail", "fingers": driver_fingers},
                "mdb": {"d": "g1", "g": "vcc", "s": "tail", "fingers": driver_fingers},
            },
            # one gate net a row, so the inputs stack ABBA in rows
            "pattern": [["mda"] * half, ["mdb"] * half, ["mdb"] * half, ["mda"] * half],
        },
        "mirror": {
            "size": design.DRIVER_LOAD, "rows": 2, "unit": 1, "ring": ("n", "vdda"), "body": "vdda",
            "devices": {
                "mla": {"d": "oa", "g": "oa", "s": "vdda", "fingers": design.DRIVER_LOAD["fingers"]},
                "mlb": {"d": "g1", "g": "oa", "s": "vdda", "fingers": design.DRIVER_LOAD["fingers"]},
            },
            "pattern": branch_pattern(["mla", "mlb"], design.DRIVER_LOAD["fingers"]),
        },
        "copy": {
            "size": design.DRIVER_COPY, "rows": 1, "unit": 1, "body": "vss",
            "devices": {"mnc": {"d": "vcc", "g": "vcc", "s": "vss", "fingers": design.DRIVER_COPY["fingers"]}},
        },
        "cascode": {
            "size": design.CASCODE, "rows": cascode_fingers, "unit": 1, "body": "vss",
            "devices": {f"m2{key}": {"d": tops[key], "g": "ibias", "s": f"n3{key}", "fingers": cascode_fingers}
                        for key in branches},
            "pattern": branch_pattern([f"m2{key}" for key in branches], cascode_fingers),
        },
        "sink": {
            "size": design.SINK, "rows": sink_fingers, "unit": 1, "tap": True, "body": "vss",
            "devices": {f"m3{key}": {"d": f"n3{key}", "g": "vb", "s": "vss", "fingers": sink_fingers}
                        for key in branches},
            "pattern": branch_pattern([f"m3{key}" for key in branches], sink_fingers),
        },
        "inverter": {
            "size": design.INVERTER, "rows": 1, "unit": 1, "body": "vss",
            "devices": {"mn": {"d": "g6", "g": "c", "s": "vss", "fingers": design.INVERTER["fingers"]}},
        },
    }


def draw_group(layout, name, spec, spines=None):
    model, w, l = mos_size(spec["size"])
    return pair.matched_group(layout, name, model, w, l, spec["devices"], rows=spec["rows"],
                              unit=spec["unit"], pattern=spec.get("pattern"), ring=spec.get("ring"),
                              spines=spines, tap=spec.get("tap", False), dummy_gate=spec["body"],
                              local=spec.get("local", ()))


class Block:
    """A placed cell with its pins moved into the top cell."""

    def __init__(self, name, cell, pins, trans=None):
        self.name = name
        self.cell = cell
        self.raw_pins = pins
        self.trans = trans or kdb.Trans()

    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def pins(self, net):
        found = []
        for item in self.raw_pins.get(net, []):
            metal, box = item if isinstance(item, tuple) else ("met1", item)
            found.append((metal, box.transformed(self.trans)))
        return found


def lane_grid(left, right, used):
    """Free lane centres on the global grid between two x, nearest the middle first."""
    first = -(-(left + LANE // 2) // LANE_PITCH)
    last = (right - LANE // 2) // LANE_PITCH
    centre = (left + right) / 2
    free = [k * LANE_PITCH for k in range(first, last + 1) if k not in used]
    return sorted(free, key=lambda x: abs(x - centre))


def take_lanes(nets, left, right, used, reach=0, low=None, high=None):
    """Give each net a free lane over [left, right], widening by reach if needed
    but never past the lane centres low and high."""
    for grow in range(0, reach + 1, LANE_PITCH):
        start = left - grow if low is None else max(left - grow, low - LANE // 2)
        stop = right + grow if high is None else min(right + grow, high + LANE // 2)
        free = lane_grid(start, stop, used)
        if len(free) >= len(nets):
            chosen = sorted(free[:len(nets)])
            for x in chosen:
                used.add(x // LANE_PITCH)
            return dict(zip(nets, chosen))
    raise ValueError(f"no room for {len(nets)} lanes over {left}..{right}")


def group_nets(layout, name, spec):
    """Spine nets and extent of a group, from a trial drawing."""
    scratch = kdb.Layout()
    scratch.dbu = layout.dbu
    cell, pins, _ = draw_group(scratch, name, spec)
    spine_nets = sorted(net for net, items in pins.items() if items and items[0][0] == "met3")
    rows = cell.bbox()
    return spine_nets, rows


class Floorplan:
    """Places the array, the sense side and the resistors, then wires them."""

    def __init__(self, layout, rows=None, columns=None, ladder_row=None):
        self.layout = layout
        self.top = layout.create_cell(NAME)
        self.router = route.Router(self.top)
        self.rows = design.SWITCH["rows"] if rows is None else rows
        self.columns = design.SWITCH["columns"] if columns is None else columns
        if self.rows < 1 or self.columns < 1:
            raise ValueError(f"the switch array needs rows and columns, not {self.rows} x {self.columns}")
        self.ladder_row = ladder_row
        self.blocks = {}
        self.groups = []
        self.used_lanes = set()
        self.nets = {}

    def place(self, name, cell, pins, x, y, box=None, mirror=False):
        """Insert a cell with the lower left corner of its bbox (or of box) at (x, y).

        mirror flips the cell about the x axis first.
        """
        flip = kdb.Trans(kdb.Trans.M0) if mirror else kdb.Trans()
        box = (box or cell.bbox()).transformed(flip)
        trans = kdb.Trans(x - box.left, y - box.bottom) * flip
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        block = Block(name, cell, pins, trans)
        self.blocks[name] = block
        return block

    def add_pin(self, net, kind, metal, box):
        self.nets.setdefault(net, []).append((kind, metal, kdb.Box(box)))

    def build(self):
        layout = self.layout
        specs = group_specs()
        gap = dbu(GROUP_GAP)
        ring_room = dbu(RING_CLEARANCE) + guard_ring.ring_width()

        # draw the switch array, the resistors and the compensation capacitor
        array_cell, array_pins, array_group = switch_array.switch_array(
            layout, f"{NAME}_switch", self.rows, self.columns)
        self.array_group = array_group
        resistors = {}
        for device, size, top_net, bottom_net in RESISTORS:
            resistors[device] = draw_resistor(layout, f"{NAME}_{device}", size, top_net, bottom_net, device)
        cap_cell, cap_pins = mim(layout, f"{NAME}_cc", design.COMP_CAP)

        # measure the MOS groups on a trial drawing
        trial = {key: group_nets(layout, key, spec) for key, spec in specs.items()}
        size = {key: box for key, (_, box) in trial.items()}

        # size the upper band: the array (upside down, so the quiet vin bus
        # faces down), the replica pedestal in its own well on sp, the pair in
        # a vin ring and the output device in its own well on b
        flip = kdb.Trans(kdb.Trans.M0)
        array_ring = um_box(array_group["guard_ring"]).transformed(flip)
        array_box = array_cell.bbox().transformed(flip)
        pair_outer = size["pair"].enlarged(ring_room, ring_room)
        replica_w = size["replica"].width() + dbu(WELL_GAP)
        upper_w = (array_box.width() + dbu(WELL_GAP) + replica_w + pair_outer.width() + dbu(WELL_GAP)
                   + size["output"].width())

        # size the middle band: the NMOS ring (sinks, cascodes under the
        # inverter, the driver's inputs and the copy of C) and beside it the
        # driver's mirror in its own well under the driver's two resistors
        # keep the column wide enough for the lanes of both its groups, because a lane's x is taken
        # over the whole block
        lanes_needed = len(trial["cascode"][0]) + len(trial["inverter"][0]) + 1
        column_w = max(size["cascode"].width(), size["inverter"].width(), lanes_needed * LANE_PITCH)
        column_h = size["cascode"].height() + gap + size["inverter"].height()
        columns_w = column_w + gap + size["driver"].width() + gap + size["copy"].width()
        columns_h = max(column_h, size["driver"].height(), size["copy"].height())
        nmos_inner = kdb.Box(0, 0, size["sink"].width() + gap + columns_w, max(size["sink"].height(), columns_h))
        nmos_outer = nmos_inner.enlarged(ring_room, ring_room)
        rx_box = resistors["rx"][0].bbox()
        rt_box = resistors["rt"][0].bbox()
        side_w = max(size["mirror"].width(), rx_box.width() + dbu(RING_GAP) + rt_box.width())
        side_h = size["mirror"].height() + dbu(RING_GAP) + max(rx_box.height(), rt_box.height())
        middle_w = nmos_outer.width() + dbu(WELL_GAP) + side_w
        middle_h = max(nmos_outer.height(), side_h)

        # pick the ladder's rows for the least area: ladder, the other
        # resistors and the load ring in the lower band
        lower = ["rs", "rc", "rz"]
        best = None
        for per_row in (self.ladder_row,) if self.ladder_row else range(25, 6, -2):
            cell, pins, group = resistor.ladder(layout, f"{NAME}_ladder_{per_row}", per_row=per_row, labels=[],
                                                tap_names={})
            row_w = cell.bbox().width() + sum(resistors[key][0].bbox().width() + dbu(RING_GAP) for key in lower)
            row_w += dbu(RING_GAP) + size["load"].width()
            lower_h = max([cell.bbox().height(), size["load"].height()]
                          + [resistors[key][0].bbox().height() for key in lower])
            width = max(upper_w, middle_w, row_w)
            height = lower_h + middle_h + 2 * dbu(RING_GAP) + array_ring.height() + (array_box.top - array_ring.top)
            area = width * height
            if cell.bbox().width() < cap_cell.bbox().width() + 2 * CAP_KEEP:
                area = None
            if area is not None and (best is None or area < best[0]):
                if best is not None:
                    best[1][0].delete()
                best = (area, (cell, pins, group), per_row, lower_h)
            else:
                cell.delete()
        (ladder_cell, ladder_pins, ladder_group), lower_h = best[1], best[3]
        print(f"{NAME}: ladder of {best[2]} units per row")

        # place the lower band
        self.place("ladder", ladder_cell, ladder_pins, 0, 0)
        self.groups.append(shift_group(ladder_group, self.blocks["ladder"].trans, "ladder"))
        ladder_box = self.blocks["ladder"].box()
        x = ladder_box.right + dbu(RING_GAP)
        for key in lower:
            cell, pins, group = resistors[key]
            block = self.place(key, cell, pins, x, 0)
            self.groups.append(shift_group(group, block.trans, key))
            x += cell.bbox().width() + dbu(RING_GAP)
        spots = {"load": (x, 0)}

        # put the capacitor over the right end of the ladder, whose only metal is met1
        cap_box = cap_cell.bbox()
        cap = self.place("cc", cap_cell, cap_pins, ladder_box.right - CAP_KEEP - cap_box.width(),
                         (ladder_box.height() - cap_box.height()) // 2 // 5 * 5)

        # hang the tap selector under the ladder, its ring's top side on the ladder ring's bottom side
        ladder_ring = um_box(ladder_group["guard_ring"]).transformed(self.blocks["ladder"].trans)
        joints = {code: self.blocks["ladder"].pins(design.tap_net(design.tap_of(code)))[0][1]
                  for code in range(2 ** design.TRIM_BITS)}
        keep_out = [(cap.box().left - CAP_KEEP, cap.box().right + CAP_KEEP)]
        tree_cell = layout.create_cell(f"{NAME}_tree")
        self.top.insert(kdb.CellInstArray(tree_cell.cell_index(), kdb.Trans()))
        self.tree = tree.Tree(tree_cell, joints, ladder_ring.bottom + guard_ring.ring_width(), ladder_ring.left,
                              ladder_ring.right, keep_out).build()
        print(f"{NAME}: tap selector under the ladder, {tree_cell.bbox().height() * tech.DBU:.2f} um tall")

        # place the middle band
        middle = lower_h + dbu(RING_GAP)
        inner = nmos_inner.moved(ring_room, middle + ring_room)
        spots["sink"] = (inner.left, inner.bottom)
        spots["cascode"] = (inner.left + size["sink"].width() + gap, inner.bottom)
        spots["inverter"] = (spots["cascode"][0], inner.bottom + size["cascode"].height() + gap)
        spots["driver"] = (spots["cascode"][0] + column_w + gap, inner.bottom)
        spots["copy"] = (spots["driver"][0] + size["driver"].width() + gap, inner.bottom)
        side_x = nmos_inner.width() + 2 * ring_room + dbu(WELL_GAP)
        spots["mirror"] = (side_x, middle)
        x = side_x
        for key in ("rx", "rt"):
            cell, pins, group = resistors[key]
            block = self.place(key, cell, pins, x, middle + size["mirror"].height() + dbu(RING_GAP))
            self.groups.append(shift_group(group, block.trans, key))
            x += cell.bbox().width() + dbu(RING_GAP)

        # plan the upper band
        upper = middle + middle_h + dbu(RING_GAP)
        array_y = upper - (array_ring.bottom - array_box.bottom)
        replica_left = array_box.width() + dbu(WELL_GAP)
        pair_left = replica_left + replica_w
        spots["pair"] = (pair_left + ring_room, upper + ring_room)
        spots["output"] = (pair_left + pair_outer.width() + dbu(WELL_GAP), upper)
        array = self.place("array", array_cell, array_pins, 0, array_y, mirror=True)
        self.groups.append(shift_group(array_group, array.trans))

        # centre the replica on the sense row, beside the array's b and Kelvin exits
        sense_y = array.pins("b")[0][1].center().y
        spots["replica"] = (replica_left, (sense_y - size["replica"].height() // 2) // 5 * 5)
        band = array.cell.bbox_per_layer(route.layer(layout, "met3")).transformed(array.trans)

        # give every group's spines their lanes, the narrow groups first and
        # none under the array's buses
        # keep the met2 tracks that stretch out to a lane clear of the
        # neighbouring group across the gap between sinks and column
        sink_right = spots["sink"][0] + size["sink"].width()
        column_left = spots["cascode"][0]
        driver_left = spots["driver"][0]
        driver_right = driver_left + size["driver"].width()
        copy_left = spots["copy"][0]
        clearance = rule("m2.2") + LANE // 2
        bounds = {"sink": (None, column_left - clearance),
                  "cascode": (sink_right + clearance, driver_left - clearance),
                  "inverter": (sink_right + clearance, driver_left - clearance),
                  "driver": (column_left + column_w + clearance, copy_left - clearance),
                  "copy": (driver_right + clearance, None)}
        lanes = {}
        for key in ("replica", "copy", "driver", "cascode", "inverter", "mirror", "output", "load", "sink",
                    "pair"):
            nets, box = trial[key]
            left = spots[key][0]
            right = left + box.width()
            bottom, top = spots[key][1], spots[key][1] + box.height()
            if bottom < band.top and top > band.bottom:
                left = max(left, band.right + rule("m3.2") + LANE)
            low, high = bounds.get(key, (None, None))
            lanes[key] = take_lanes(nets, left, right, self.used_lanes, reach=dbu(3.0), low=low, high=high)

        # draw and place the groups with their spines on the lanes
        infos = {}
        for key, spec in specs.items():
            x, y = spots[key]
            box = trial[key][1]
            relative = {net: lane - x + box.left for net, lane in lanes[key].items()}
            cell, pins, info = draw_group(layout, f"{NAME}_{key}", spec, spines=relative)
            self.place(key, cell, pins, x, y, box)
            infos[key] = info

        # draw the guard rings of the sense side
        nmos_content = kdb.Box()
        for key in ("sink", "cascode", "inverter", "driver", "copy"):
            nmos_content += self.blocks[key].box()
        nmos_ring, nmos_ring_pins = guard_ring.guard_ring(self.top, nmos_content, "p", "vss",
                                                          clearance=RING_CLEARANCE)
        pair_content = self.blocks["pair"].box()
        pair_ring, pair_ring_pins = guard_ring.guard_ring(self.top, pair_content, "n", "vin",
                                                          clearance=RING_CLEARANCE)
        for key, ring_box in (("sink", nmos_ring["outer"]), ("cascode", nmos_ring["outer"]),
                              ("driver", nmos_ring["outer"]), ("pair", pair_ring["outer"]),
                              ("replica", None), ("output", None), ("load", None), ("mirror", None)):
            record = pair.group_json(infos[key], self.blocks[key].trans)
            record["name"] = key
            if ring_box is not None:
                record["guard_ring"] = pair.box_um(ring_box)
            self.groups.append(record)

        # record what the router must avoid and the pins it joins
        self.record(array, nmos_ring, nmos_ring_pins, pair_ring, pair_ring_pins)
        return self

    def record(self, array, nmos_ring, nmos_ring_pins, pair_ring, pair_ring_pins):
        router = self.router

        # keep out of the array's metal except its pins outside the ring
        ring = um_box(self.array_group["guard_ring"]).transformed(array.trans)
        self.array_ring = ring
        for metal in ("met1", "met2"):
            drawn = array.cell.bbox_per_layer(route.layer(self.layout, metal)).transformed(array.trans)
            router.keep(metal, drawn & ring)
        self.array_pins = {net: array.pins(net) for net in ("b", "sw_kelvin", "vin", "sw", "q")}

        # own the array's met3 by net, so that a vin lane may land on the vin bus
        buses = {net: self.array_pins[net][0][1] for net in ("vin", "sw")}
        met3 = array.cell.begin_shapes_rec(route.layer(self.layout, "met3"))
        while not met3.at_end():
            box = met3.shape().bbox().transformed(met3.trans()).transformed(array.trans)
            owner = next((net for net, bus in buses.items() if box.touches(bus)), None)
            router.keep("met3", box, owner)
            met3.next()
        for net in ("b", "sw_kelvin", "q"):
            metal, box = self.array_pins[net][0]
            router.keep(metal, box, "sw" if net == "sw_kelvin" else net)
        for net in ("b", "sw_kelvin", "q"):
            metal, box = self.array_pins[net][0]
            self.add_pin("sw" if net == "sw_kelvin" else net, "point", metal, box)

        # take the right end of the vin bus as the pin of the pair's well
        bus = buses["vin"]
        self.add_pin("vin", "plate3", "met3", kdb.Box(bus.right - dbu(4.0), bus.bottom, bus.right, bus.top))

        # take the capacitor's plates as pins, met3 at the bottom and met4 on top
        block = self.blocks["cc"]
        _, capm = block.pins("capm")[0]
        _, plate = block.pins("bottom")[0]
        _, top = block.pins("top")[0]
        router.keep("met3", capm.enlarged(CAP_KEEP - spacing_of("met3"), CAP_KEEP - spacing_of("met3")), "g6")
        router.keep("met4", top, "cz")
        router.keep("met2", capm)
        self.add_pin("g6", "plate3", "met3", plate)
        self.add_pin("cz", "plate4", "met4", top)

        # take the groups' spines as pins and keep out of their met1 and met2
        for key in ("replica", "pair", "output", "load", "cascode", "sink", "inverter", "driver", "mirror",
                    "copy"):
            block = self.blocks[key]
            for metal in ("met1", "met2"):
                router.keep(metal, block.box())
            for net in block.raw_pins:
                for metal, box in block.pins(net):
                    if metal == "met3":
                        router.keep("met3", box, net)
                        self.add_pin(net, "spine", "met3", box)
                    else:
                        router.keep(metal, box, net)

        # take one horizontal side of each ring as its pin
        for ring_pins, side in ((nmos_ring_pins, "top"), (pair_ring_pins, "bottom")):
            for net, boxes in ring_pins.items():
                for box in boxes:
                    router.keep("met1", box, net)
                self.add_pin(net, "pad", "met1", ring_side(boxes, side))

        # keep out of the tap selector's metal, and take its vdda plate as a pin
        owned = {metal: [(box, net) for net in ("vdda", "out") for kind, box in self.tree.pins[net] if kind == metal]
                 for metal in ("met1", "met2", "met3")}
        for metal in ("met1", "met2", "met3"):
            shapes = self.tree.cell.begin_shapes_rec(route.layer(self.layout, metal))
            while not shapes.at_end():
                box = shapes.shape().bbox().transformed(shapes.trans())
                router.keep(metal, box, next((net for plate, net in owned[metal] if plate.overlaps(box)), None))
                shapes.next()
        for metal, box in self.tree.pins["vdda"]:
            self.add_pin("vdda", "plate3", metal, box)

        # take each resistor's ring top and its named joints as pins
        for key in ("ladder", "rs", "rc", "rz", "rx", "rt"):
            block = self.blocks[key]
            named = [(net, box) for net in block.raw_pins for _, box in block.pins(net)]
            shapes = kdb.Region(block.cell.begin_shapes_rec(route.layer(self.layout, "met1")))
            for polygon in shapes.transformed(block.trans).each():
                box = polygon.bbox()
                owner = next((net for net, pin in named if pin.contains(box.p1) and pin.contains(box.p2)), None)
                router.keep("met1", box, owner)
            ring_boxes = [box for metal, box in block.pins("vss")]
            self.add_pin("vss", "pad", "met1", ring_side(ring_boxes, "top"))
            for net in block.raw_pins:
                if net == "vss" or (key == "ladder" and net != "ntop"):
                    continue
                for metal, box in block.pins(net):
                    self.add_pin(net, "pad", metal, box)

    def wire(self):
        """Join every net of more than one pin with a met4 trunk and met3 lanes."""
        fixed = [net for net, pins in self.nets.items() if any(kind == "point" for kind, _, _ in pins)]
        others = sorted((net for net in self.nets if net not in fixed), key=lambda net: -len(self.nets[net]))
        self.trunks = {}
        for net in fixed + others:
            pins = self.nets[net]
            if len(pins) < 2:
                continue
            self.connect(net, pins)
        return self

    def connect(self, net, pins):
        points = [box for kind, _, box in pins if kind == "point"]
        low = min(box.bottom for _, _, box in pins)
        high = max(box.top for _, _, box in pins)
        plates = [box for kind, _, box in pins if kind == "plate4"]
        if points:
            candidates = [points[0].center().y // 5 * 5]
        elif plates:
            plate = plates[0]
            first = -(-(plate.bottom + TRUNK) // TRUNK_PITCH)
            last = (plate.top - TRUNK) // TRUNK_PITCH
            candidates = [k * TRUNK_PITCH for k in range(first, last + 1)]
        else:
            start = (low - dbu(6.0)) // TRUNK_PITCH
            stop = (high + dbu(6.0)) // TRUNK_PITCH + 1
            candidates = [k * TRUNK_PITCH for k in range(start, stop)]

            def cost(y):
                return sum(max(0, box.bottom - y, y - box.top) for _, _, box in pins)

            candidates.sort(key=cost)
        for y in candidates:
            plan = self.plan_trunk(net, pins, y)
            if plan is not None:
                self.draw_trunk(net, y, plan)
                return
        raise ValueError(f"no trunk found for {net}, last: {self.failure}")

    def plan_trunk(self, net, pins, y):
        """Lanes that join every pin to a trunk at y, or None."""
        router = self.router
        trunk_low, trunk_high = y - TRUNK // 2, y - TRUNK // 2 + TRUNK
        plan = []
        taken = []

        def lane_free(x, y0, y1):
            box = kdb.Box(x - LANE // 2, min(y0, trunk_low), x + LANE // 2, max(y1, trunk_high))
            if not router.free("met3", box, net):
                return None
            for other in taken:
                if other.overlaps(box.enlarged(rule("m3.2"), 0)):
                    return None
            return box

        for kind, metal, box in pins:
            if kind == "spine":
                x = box.center().x
                lane = lane_free(x, box.bottom, box.top)
                if lane is None:
                    self.failure = f"spine at {box} at y {y}: {router.clash('met3', kdb.Box(x - LANE // 2, min(box.bottom, trunk_low), x + LANE // 2, max(box.top, trunk_high)), net)}"
                    return None
                plan.append(("spine", x, lane, None))
                taken.append(lane)
            elif kind == "plate4":
                plan.append(("plate4", box.center().x, box, None))
            elif kind == "plate3":
                found = None
                for x in pad_lanes(box):
                    lane = lane_free(x, box.bottom, box.top)
                    if lane is not None:
                        found = ("spine", x, lane, None)
                        break
                if found is None:
                    self.failure = f"plate at {box}"
                    return None
                plan.append(found)
                taken.append(found[2])
            elif kind == "point":
                # stack at the pin's free end, away from the array it leaves
                free_x = box.left if box.right <= self.array_ring.left else box.right - LANE
                pad = kdb.Box(free_x, y - TRUNK // 2, free_x + LANE, y - TRUNK // 2 + TRUNK)
                if not router.stack_fits(pad, metal, "met4", net):
                    self.failure = f"point at {box}"
                    return None
                plan.append(("point", pad.center().x, pad, metal))
            else:
                found = None
                for x in pad_lanes(box):
                    stack = kdb.Box(x - LANE // 2, box.bottom, x + LANE // 2, box.top)
                    if not router.stack_fits(stack, metal, "met3", net, vertical=True):
                        continue
                    lane = lane_free(x, stack.bottom, stack.top)
                    if lane is not None:
                        found = ("pad", x, lane, (metal, stack))
                        break
                if found is None:
                    found = self.plan_jog(net, metal, box, lane_free)
                if found is None:
                    self.failure = f"pad at {box}"
                    return None
                plan.append(found)
                taken.append(found[2])
        xs = [item[1] for item in plan]
        trunk = kdb.Box(min(xs) - LANE // 2, trunk_low, max(xs) + LANE // 2, trunk_high)
        if not router.free("met4", trunk, net):
            self.failure = f"trunk {trunk} hits {router.clash('met4', trunk, net)}"
            return None
        return plan

    def plan_jog(self, net, metal, box, lane_free):
        """A met2 jog from a pad to a free lane beside it, or None."""
        router = self.router
        centre = box.center()
        via_box = kdb.Box(centre.x - LANE // 2, centre.y - LANE // 2, centre.x + LANE // 2, centre.y + LANE // 2)
        if not router.stack_fits(via_box, metal, "met2", net):
            return None
        for step in range(1, 60):
            for sign in (1, -1):
                x = (centre.x + sign * step * LANE_PITCH) // 5 * 5
                jog = kdb.Box(min(centre.x, x) - LANE // 2, centre.y - LANE // 2,
                              max(centre.x, x) + LANE // 2, centre.y + LANE // 2)
                if not router.free("met2", jog, net):
                    continue
                up = kdb.Box(x - LANE // 2, jog.bottom, x + LANE // 2, jog.top)
                if not router.stack_fits(up, "met2", "met3", net, vertical=True):
                    continue
                lane = lane_free(x, up.bottom, up.top)
                if lane is not None:
                    return ("jog", x, lane, (metal, via_box, jog, up))
        return None

    def draw_trunk(self, net, y, plan):
        router = self.router
        trunk_low = y - TRUNK // 2
        xs = [item[1] for item in plan]
        trunk = router.draw("met4", kdb.Box(min(xs) - LANE // 2, trunk_low, max(xs) + LANE // 2,
                                            trunk_low + TRUNK), net)
        self.trunks[net] = trunk
        for kind, x, shape, extra in plan:
            drop = kdb.Box(x - LANE // 2, trunk.bottom, x + LANE // 2, trunk.top)
            if kind == "plate4":
                continue
            if kind == "point":
                router.stack(shape, extra, "met4", net)
                continue
            if kind == "pad":
                router.stack(extra[1], extra[0], "met3", net, vertical=True)
            if kind == "jog":
                metal, via_box, jog, up = extra
                router.stack(via_box, metal, "met2", net)
                router.draw("met2", jog, net)
                router.stack(up, "met2", "met3", net, vertical=True)
            router.draw("met3", shape, net)
            router.stack(drop, "met3", "met4", net, vertical=False)

    def ports(self):
        """Label the block's ports on metal in the top cell."""
        metal, box = self.array_pins["vin"][0]
        route.label(self.top, metal, "vin", box)
        metal, box = self.array_pins["sw"][0]
        route.label(self.top, metal, "sw", box)
        metal, box = self.array_pins["q"][0]
        route.label(self.top, metal, "q", box)
        for net in ("vss", "ibias"):
            route.label(self.top, "met4", net, self.trunks[net])
        vdda = [box for kind, metal, box in self.nets["vdda"] if kind == "spine"]
        route.label(self.top, "met3", "vdda", vdda[0])
        metal, box = self.tree.pins["out"][0]
        route.label(self.top, metal, "out", box)
        for port in TRIM_PORTS:
            metal, box = self.tree.pins[port][0]
            route.label(self.top, metal, port, box)
        return self


# device, design size, top net, bottom net
RESISTORS = [
    ("rs", design.SENSE_RES, "ntop", "vss"),
    ("rc", design.CASCODE_RES, "ibias", "vb"),
    ("rz", design.COMP_RES, "c", "cz"),
    ("rx", design.DRIVER_RES, "x", "vcc"),
    ("rt", design.DRIVER_TAIL_RES, "tail", "vss"),
]

# room kept free of other met3 around the capacitor: Magic's deck keeps
# unrelated met3 1.34 um from capm (capm.11), the KLayout deck only 0.5 um
CAP_KEEP = dbu(1.4)


def draw_resistor(layout, name, size, top, bottom, device):
    """A resistor of design size: strips in series, or single strips in parallel.

    Parallel strips are drawn as one chain that runs back and forth between
    the two nets, so the joints alternate between them.
    """
    parallel = size.get("parallel", 1)
    if parallel < 1:
        raise ValueError(f"{device} needs at least one strip in parallel, not {parallel}")
    if parallel == 1:
        return resistor.resistor(layout, name, size, top, bottom, device=device, labels=())
    if size.get("strips", 1) != 1:
        raise ValueError(f"{device}: strips in series and in parallel together are not drawn")
    joints = [bottom if index % 2 == 0 else top for index in range(parallel + 1)]
    devices = [f"{device}_{index}_0" for index in range(parallel)]
    return resistor.chain(layout, name, size["w"], size["l"], joints, devices=devices, labels=())


def mim(layout, name, size):
    """A cap_mim_m3_1: met3 bottom plate, capm and a met4 top plate over via3s.

    Returns the cell and its pins: "top" on met4 and "bottom" on met3.
    """
    width, length = dbu(size["w"]), dbu(size["l"])
    if width < rule("capm.1") or length < rule("capm.1"):
        raise ValueError(f"MIM capacitor {size['w']} x {size['l']} um is under capm.1")
    cell = layout.create_cell(name)
    capm = route.rect(cell, "capm", kdb.Box(0, 0, width, length))
    plate = route.rect(cell, "met3", capm.enlarged(rule("capm.3"), rule("capm.3")))
    cuts = capm.enlarged(-rule("capm.4"), -rule("capm.4"))
    size_cut, pitch = rule("via3.1"), rule("via3.1") + rule("via3.2")
    for x in range(cuts.left, cuts.right - size_cut + 1, pitch):
        for y in range(cuts.bottom, cuts.top - size_cut + 1, pitch):
            route.rect(cell, "via3", kdb.Box(x, y, x + size_cut, y + size_cut))
    top = route.rect(cell, "met4", capm)
    return cell, {"top": [("met4", top)], "bottom": [("met3", plate)], "capm": [("capm", capm)]}


def spacing_of(metal):
    return route.spacing(metal)


def ring_side(boxes, side):
    """The top or bottom side of a ring from its met1 boxes."""
    flat = [box for box in boxes if box.width() > box.height()]
    widest = max(box.width() for box in flat)
    sides = [box for box in flat if box.width() >= widest * 0.8]
    return max(sides, key=lambda box: box.top) if side == "top" else min(sides, key=lambda box: box.bottom)


def pad_lanes(box):
    """Lane centres on the global grid over a pad, from its middle out."""
    margin = LANE // 2 + dbu(0.1)
    first = -(-(box.left + margin) // LANE_PITCH)
    last = (box.right - margin) // LANE_PITCH
    centre = box.center().x
    return sorted((k * LANE_PITCH for k in range(first, last + 1)), key=lambda x: abs(x - centre))


def um_box(values):
    return kdb.Box(*[int(round(value / tech.DBU)) for value in values])


def shift_group(group, trans, name=None):
    """Move a matched-group record in um by a placement, renamed if asked."""

    def move(box):
        if box is None:
            return None
        return pair.box_um(um_box(box).transformed(trans))

    moved = dict(group)
    if name:
        moved["name"] = name
    for key in ("bbox", "guard_ring"):
        moved[key] = move(group.get(key))
    moved["rows"] = [dict(row, bbox=move(row["bbox"])) if "bbox" in row else dict(row)
                     for row in group.get("rows", [])]
    return moved


def build(layout, rows=None, columns=None, ladder_row=None):
    """Draw, wire and label the block; return its floorplan."""
    plan = Floorplan(layout, rows, columns, ladder_row).build()
    print(f"{NAME}: wiring {sum(len(pins) > 1 for pins in plan.nets.values())} nets")
    return plan.wire().ports()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else Path("build/gds")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    print(f"{NAME}: placing")
    plan = build(layout)
    box = plan.top.bbox()
    print(f"{NAME}: {box.width() * tech.DBU:.2f} x {box.height() * tech.DBU:.2f} um, "
          f"{box.width() * box.height() * tech.DBU ** 2:.0f} um2")
    path = mos.write(plan.top, out / f"{NAME}.gds")
    print(f"wrote {path}")
    groups = pair.write_groups(out / f"{NAME}.groups.json", NAME, plan.groups)
    print(f"wrote {groups} ({len(plan.groups)} groups)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
