"""Tap selector layout."""

import klayout.db as kdb

from aracs import design
from aracs.layout import guard_ring, mos, route
from aracs.layout.route import dbu, rule

# met2 verticals, met1 channel tracks and the least distance between the verticals of two nets
WIRE = dbu(0.14)
TRACK = dbu(0.17)
TRACK_PITCH = dbu(0.42)
TRACK_GAP = dbu(0.6)
PIN_SPACE = dbu(0.45)
PIN_STEP = dbu(0.05)

# gaps in um between muxes, rows, channels and the inverters
MUX_GAP = 0.6
ROW_GAP = 0.3
COLUMN_GAP = 1.0
RING_CLEARANCE = 0.5
PLATE_ROOM = 1.8
STRIPS = (1, 3)
PLATE = (2.4, 1.0)


class TreeError(ValueError):
    """A tree that cannot be drawn with the taps and room it was given."""


def mux_cell(layout, name, level):
    """Two fingers of one level sharing their output diffusion.

    Finger a (gate on the top bar, the inverted line) passes when the bit is
    0, finger b (gate on the bottom bar, the trim pin) when it is 1.
    """
    size = design.TREE
    return mos.mos_row(layout, name, size["model"], size["w"][level], size["l"], ["sa", "sb"], ["a", "o", "b"],
                       gate_side=["top", "bottom"])


def inverter_cells(layout, name):
    """The nfet and pfet of one inverter, each a finger with its gate bar below."""
    nsize, psize = design.TRIM_INVERTER_N, design.TRIM_INVERTER_P
    n = mos.mos_row(layout, f"{name}_n", nsize["model"], nsize["w"], nsize["l"], ["g"], ["d", "s"],
                    gate_side="bottom")
    p = mos.mos_row(layout, f"{name}_p", psize["model"], psize["w"], psize["l"], ["g"], ["s", "d"],
                    gate_side="bottom", nwell=False)
    return n, p


def centre_x(box):
    return box.center().x


def place_row(desired, width, left, right, pins, avoid):
    """Place muxes in the order of their desired left edges without overlap.

    desired maps mux to the left edge that centres it under its inputs.
    pins gives each mux's input x offsets and avoid the x of every vertical
    of another net that the muxes' inputs must keep PIN_SPACE from. Returns
    {mux: left edge}.
    """
    order = sorted(desired, key=lambda mux: (desired[mux], mux))
    placed = {}
    edge = left
    for mux in order:
        x = max(desired[mux], edge)
        x = -(-x // PIN_STEP) * PIN_STEP
        while any(abs(x + offset - other) < PIN_SPACE for offset in pins for other in avoid):
            x += PIN_STEP
        placed[mux] = x
        edge = x + width
    if edge > right:
        raise TreeError(f"the row needs {edge - left} DBU of {right - left}")
    return placed


def left_edge(nets):
    """Give every net a track: the least track whose last segment ends clear of the net's span.

    nets maps net to (low, high) x. Returns {net: track}, track 0 the first.
    """
    ends = []
    tracks = {}
    for net in sorted(nets, key=lambda item: (nets[item][0], item)):
        low, high = nets[net]
        for track, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                tracks[net] = track
                ends[track] = high
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks


def check_verticals(tops, bottoms):
    """Fail when a vertical from above and one from below of two nets come closer than PIN_SPACE."""
    for net, xs in tops.items():
        for other, others in bottoms.items():
            if other == net:
                continue
            for x in xs:
                for y in others:
                    if abs(x - y) < PIN_SPACE:
                        raise TreeError(f"verticals of {net} and {other} at {x} and {y} DBU are too close")


class Tree:
    """Draws the tap selector into a cell placed without a transformation.

    joints maps each code to the met1 box of its tap's joint in the ladder
    above. The tree spans left to right, the outer edges of its guard ring,
    and its ring's top side lies from top - ring width to top, where the
    ladder's ring lies too. A tap's met2 vertical keeps out of the x ranges
    in keep_out where it can.
    """

    def __init__(self, cell, joints, top, left, right, keep_out=()):
        if sorted(joints) != list(range(2 ** design.TRIM_BITS)):
            raise TreeError(f"tap joints for codes {sorted(joints)}, expected 0 to {2 ** design.TRIM_BITS - 1}")
        self.cell = cell
        self.layout = cell.layout()
        self.joints = dict(joints)
        self.keep_out = list(keep_out)
        self.top = top
        self.left = left
        self.right = right
        self.pins = {}
        self.tap_x = {}

    def pick_taps(self, lowest):
        """Choose each tap's vertical: the free x nearest its joint's centre, clear of keep_out first."""
        chosen = []
        for code, joint in sorted(self.joints.items()):
            low = max(joint.left + dbu(0.3), lowest)
            high = joint.right - dbu(0.3)
            candidates = [x for x in range(-(-low // PIN_STEP) * PIN_STEP, high + 1, PIN_STEP)
                          if all(abs(x - other) >= PIN_SPACE for other in chosen)]
            if not candidates:
                raise TreeError(f"no room for the vertical of code {code} over {joint}")
            clear = [x for x in candidates if not any(a - PIN_SPACE < x < b + PIN_SPACE for a, b in self.keep_out)]
            pool = clear or candidates
            x = min(pool, key=lambda value: (abs(value - joint.center().x), value))
            chosen.append(x)
            self.tap_x[code] = x
            y = joint.center().y
            route.segment(self.cell, "met2", (x, y), (x, self.top), WIRE)
            route.via_at(self.cell, x, y, "met1", "met2")

    def build(self):
        layout = self.layout
        ring_w = guard_ring.ring_width()
        inner_left = self.left + ring_w + dbu(RING_CLEARANCE)
        inner_right = self.right - ring_w - dbu(RING_CLEARANCE)
        y = self.top - ring_w - dbu(RING_CLEARANCE) - dbu(PLATE_ROOM)

        # inverter column beside the ring's left side
        inverters = [inverter_cells(layout, f"{self.cell.name}_inv{bit}") for bit in range(design.TRIM_BITS)]
        column = self.inverter_column(inverters, inner_left)
        mux_left = column["right"] + dbu(COLUMN_GAP)
        self.pick_taps(mux_left)

        # rows of muxes with a channel above each
        inputs = {f"tap{code}": [self.tap_x[code]] for code in self.tap_x}
        names = [design.tap_net(design.tap_of(code)) for code in range(2 ** design.TRIM_BITS)]
        rows = []
        for level in range(design.TRIM_BITS):
            cell, pins = mux_cell(layout, f"{self.cell.name}_mux{level}", level)
            count = len(names) // 2
            outputs = ["out" if level == design.TRIM_BITS - 1 else f"tr{level}_{pair}" for pair in range(count)]
            sources = {pair: (names[2 * pair], names[2 * pair + 1]) for pair in range(count)}
            top_pins = {net: inputs[key] for key, net in zip(inputs, names)}
            start = self.top if level == 0 else rows[-1]["bottom"] - dbu(ROW_GAP)
            row = self.draw_level(level, cell, pins, sources, outputs, top_pins, mux_left, inner_right, y, start)
            rows.append(row)
            y = row["bottom"] - dbu(ROW_GAP)

            # add a substrate tap under every second row, for the latch-up distance to the ring
            if level in STRIPS:
                tap_w = mos.LICON + 2 * rule("licon.7")
                inner_edge = self.right - ring_w
                strip = kdb.Box(column["n_left"], y - dbu(0.1) - tap_w, inner_edge - dbu(1.0), y - dbu(0.1))
                strap = mos.tap_strip(self.cell, strip, "p")

                # join the strip's tap to the ring's without contacts, which would crowd the ring's li
                bridge = kdb.Box(strip.right - dbu(0.05), strip.bottom, inner_edge + dbu(0.05), strip.top)
                route.rect(self.cell, "tap", bridge)
                route.rect(self.cell, "psdm", bridge.enlarged(rule("psd.5a"), rule("psd.5a")))
                route.rect(self.cell, "met1", kdb.Box(strap.right - dbu(0.1), strap.bottom, self.right - ring_w
                                                      + dbu(0.2), strap.top))
                y = strip.bottom - dbu(0.1) - dbu(ROW_GAP)
            inputs = {net: [x] for net, x in row["outputs"].items()}
            names = outputs

        # out below the last row
        out_x = rows[-1]["outputs"]["out"]
        pad_y = y - dbu(0.6)
        route.segment(self.cell, "met2", (out_x, rows[-1]["out_via"]), (out_x, pad_y), WIRE)
        pad = route.via_at(self.cell, out_x, pad_y, "met2", "met3")
        self.pins["out"] = [("met3", pad)]
        bottom = pad.bottom - dbu(0.4)

        # inverters joined to their rows' buses
        for level, row in enumerate(rows):
            self.join_inverter(level, row, column)

        # guard ring, the nfet sources and the ntap
        content_bottom = min(bottom, column["bottom"])
        outer = kdb.Box(self.left, content_bottom - dbu(RING_CLEARANCE) - ring_w, self.right, self.top)
        ring, ring_pins = guard_ring.guard_ring(self.cell, outer.enlarged(-ring_w, -ring_w), "p", "vss")
        self.ring = ring
        self.pins["vss"] = [("met1", box) for box in ring_pins["vss"]]
        self.spines(column, ring)
        return self

    def inverter_column(self, inverters, inner_left):
        """Place the inverters' pfets in one N-well with its ntap and the nfets beside it.

        Each inverter is aligned with its row later; this only fixes x.
        """
        tap_w = mos.LICON + 2 * rule("licon.7")
        well_margin = rule("difftap.10")
        ntap_left = inner_left + well_margin + rule("difftap.11")
        p_left = ntap_left + tap_w + dbu(0.4)
        p_width = max(cells[1][0].bbox().width() for cells in inverters)
        n_left = p_left + p_width + rule("difftap.8") + rule("difftap.9") + dbu(0.2)
        n_width = max(cells[0][0].bbox().width() for cells in inverters)
        return {"cells": inverters, "ntap_left": ntap_left, "tap_w": tap_w, "p_left": p_left, "n_left": n_left,
                "right": n_left + n_width, "placed": [], "bottom": None}

    def draw_level(self, level, cell, pins, sources, outputs, top_pins, left, right, channel_top, start):
        """Draw one channel and the row of muxes under it; the verticals from above start at start."""
        offsets = [centre_x(pins["a"][0]) - cell.bbox().left, centre_x(pins["b"][0]) - cell.bbox().left]
        width = cell.bbox().width() + dbu(MUX_GAP)

        # place the muxes under their inputs, clear of the verticals from above
        desired = {}
        for pair, (net_a, net_b) in sources.items():
            middle = (top_pins[net_a][0] + top_pins[net_b][0]) // 2
            desired[pair] = middle - (offsets[0] + offsets[1]) // 2
        avoid = [x for xs in top_pins.values() for x in xs]
        placed = place_row(desired, width, left, right, offsets, avoid)

        # route the channel
        bottoms = {}
        for pair, (net_a, net_b) in sources.items():
            bottoms.setdefault(net_a, []).append(placed[pair] + offsets[0])
            bottoms.setdefault(net_b, []).append(placed[pair] + offsets[1])
        check_verticals(top_pins, bottoms)
        spans = {net: (min(top_pins[net] + bottoms[net]), max(top_pins[net] + bottoms[net])) for net in bottoms}
        tracks = left_edge(spans)
        count = max(tracks.values()) + 1
        first = channel_top - dbu(0.3)
        track_y = {net: first - track * TRACK_PITCH for net, track in tracks.items()}
        row_top = first - (count - 1) * TRACK_PITCH - dbu(0.45)

        # place the row under the channel, its top bar under row_top
        box = cell.bbox()
        dy = row_top - box.top
        for pair, x in placed.items():
            self.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - box.left, dy)))
        moved = {pair: {name: [item.moved(x - box.left, dy) for item in boxes] for name, boxes in pins.items()}
                 for pair, x in placed.items()}

        # draw tracks, the verticals from above and the drops to the inputs
        for net, (low, high) in spans.items():
            y = track_y[net]
            if high > low:
                route.segment(self.cell, "met1", (low, y), (high, y), TRACK)
            for x in top_pins[net]:
                route.segment(self.cell, "met2", (x, start), (x, y), WIRE)
                route.via_at(self.cell, x, y, "met1", "met2")
        for pair, (net_a, net_b) in sources.items():
            for key, net in (("a", net_a), ("b", net_b)):
                strap = moved[pair][key][0]
                x = centre_x(strap)
                via_y = strap.top - dbu(0.2)
                route.segment(self.cell, "met2", (x, track_y[net]), (x, via_y), WIRE)
                route.via_at(self.cell, x, track_y[net], "met1", "met2")
                route.via_at(self.cell, x, via_y, "met1", "met2")

        # take each output down from the bottom of its strap
        outputs_x, out_via = {}, None
        for pair, net in enumerate(outputs):
            strap = moved[pair]["o"][0]
            x = centre_x(strap)
            out_via = strap.bottom + dbu(0.2)
            route.via_at(self.cell, x, out_via, "met1", "met2")
            outputs_x[net] = x

        # gate buses along the bars
        top_bars = [item for pair in moved for item in moved[pair]["sa"]]
        bottom_bars = [item for pair in moved for item in moved[pair]["sb"]]
        top_bus = route.rect(self.cell, "met1", route.bounding(top_bars))
        bottom_bus = route.rect(self.cell, "met1", route.bounding(bottom_bars))

        # implants over the whole row, so that neighbours share them
        diffs = [item.moved(x - box.left, dy) for x in placed.values() for item in self.diffusion(cell)]
        span = route.bounding(diffs)
        route.rect(self.cell, "nsdm", span.enlarged(rule("nsd.5a"), rule("nsd.5a")))
        route.rect(self.cell, "lvtn", span.enlarged(rule("lvtn.4b"), rule("lvtn.4b")))

        # drop the outputs past the bottom bus into the next channel
        bottom = min(item.bottom for item in bottom_bars + [span])
        bottom = min(bottom, box.bottom + dy)
        for net, x in outputs_x.items():
            if net != "out":
                route.segment(self.cell, "met2", (x, out_via), (x, bottom - dbu(ROW_GAP)), WIRE)
        return {"outputs": outputs_x, "out_via": out_via, "top_bus": top_bus, "bottom_bus": bottom_bus,
                "bottom": bottom, "diff_top": span.top, "diff_bottom": span.bottom}

    def diffusion(self, cell):
        layer = route.layer(self.layout, "diff")
        return [shape.bbox() for shape in cell.shapes(layer).each()]

    def join_inverter(self, level, row, column):
        """Place inverter level beside its row: gates on the trim bus, drains up to the inverted bus."""
        n, p = column["cells"][level]
        top_bus, bottom_bus = row["top_bus"], row["bottom_bus"]
        placed = {}
        for key, (cell, pins), left in (("n", n, column["n_left"]), ("p", p, column["p_left"])):
            bar = pins["g"][0]
            box = cell.bbox()
            trans = kdb.Trans(left - box.left, bottom_bus.bottom - bar.bottom)
            self.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))
            placed[key] = {name: [item.transformed(trans) for item in boxes] for name, boxes in pins.items()}
            placed[key]["box"] = box.transformed(trans)
        column["placed"].append(placed)

        # gate bus out to both gates, drains up to the inverted bus
        gates = placed["p"]["g"] + placed["n"]["g"] + [bottom_bus]
        route.rect(self.cell, "met1", route.bounding(gates))
        drains = [placed["p"]["d"][0], placed["n"]["d"][0]]
        route.rect(self.cell, "met1", kdb.Box(drains[0].left, top_bus.bottom, top_bus.left, top_bus.top))
        for drain in drains:
            route.rect(self.cell, "met1", kdb.Box(drain.left, drain.bottom, drain.right, top_bus.top))
        self.pins[f"trim[{level}]"] = [("met1", bottom_bus)]
        lowest = min(placed["p"]["box"].bottom, placed["n"]["box"].bottom)
        column["bottom"] = lowest if column["bottom"] is None else min(column["bottom"], lowest)

    def spines(self, column, ring):
        """Tie the nfets' sources to the ring and the pfets' sources to the ntap, with the N-well."""
        inner = ring["inner"]

        # vss spine over the nfet sources, landing on the ring's bottom side
        sources = [placed["n"]["s"][0] for placed in column["placed"]]
        x = centre_x(sources[0])
        if any(centre_x(box) != x for box in sources):
            raise TreeError("the inverters' nfet sources are not in one column")
        highest = max(box.center().y for box in sources)
        route.segment(self.cell, "met2", (x, inner.bottom - dbu(0.2)), (x, highest), WIRE)
        route.via_at(self.cell, x, inner.bottom - dbu(0.2), "met1", "met2")
        for box in sources:
            route.via_at(self.cell, x, box.center().y, "met1", "met2")

        # ntap column on vdda, joined to the pfet sources on met1
        wells = [placed["p"]["box"] for placed in column["placed"]]
        low = min(box.bottom for box in wells)
        high = max(box.top for box in wells)
        left = column["ntap_left"]
        tap = kdb.Box(left, low, left + column["tap_w"], high)
        strap = mos.tap_strip(self.cell, tap, "n")
        for placed in column["placed"]:
            source = placed["p"]["s"][0]
            route.rect(self.cell, "met1", kdb.Box(strap.left, source.bottom, source.right, source.top))
        diffs = [placed["p"]["box"] for placed in column["placed"]]
        pdiff = route.bounding(diffs)
        well = route.bounding([tap.enlarged(rule("difftap.10"), rule("difftap.10")),
                               pdiff.enlarged(rule("difftap.8"), rule("difftap.8"))])
        route.rect(self.cell, "nwell", well)

        # vdda plate on met3 over the column, above the first row's channel
        plate_y = inner.top - dbu(RING_CLEARANCE) - dbu(PLATE[1]) // 2
        if plate_y - dbu(PLATE[1]) < strap.top:
            raise TreeError("no room for the vdda plate above the inverters")
        route.rect(self.cell, "met1", kdb.Box(strap.left, strap.top - dbu(0.1), strap.right, plate_y))
        x = centre_x(strap)
        route.via_at(self.cell, x, plate_y, "met1", "met3")
        half_w, half_h = dbu(PLATE[0]) // 2, dbu(PLATE[1]) // 2
        plate = route.rect(self.cell, "met3", kdb.Box(x - half_w, plate_y - half_h, x + half_w, plate_y + half_h))
        self.pins["vdda"] = [("met3", plate)]
