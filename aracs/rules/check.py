"""Guard ring and dummy rule check."""

import json
import math
import sys
from pathlib import Path

import klayout.db as kdb

from aracs.layout import tech

# layers that the check reads
READ = ["nwell", "diff", "tap", "poly", "poly_res", "licon", "li", "mcon", "met1", "via", "met2", "via2",
        "met3", "via3", "met4", "via4", "met5", "nsdm", "psdm"]
LAYERS = {name: tech.LAYERS[name] for name in READ}

# conductors from diffusion and poly up to met5, each joined to the next by its cut
STACK = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]

# devices beside each other in a row differ in W and L by at most this fraction
SIZE_TOLERANCE = 0.01

# largest coordinate of a box in um, far beyond any die and well inside the 32-bit database range
COORDINATE_LIMIT = 100000.0

MESSAGES = {
    "no_ring": "no closed guard ring",
    "wrong_kind": "ring of the wrong tap type",
    "left": "no dummy at the left end",
    "right": "no dummy at the right end",
}


class RuleInputError(Exception):
    """A GDS or matched-group JSON that cannot be checked."""


def _number_box(value, where):
    """A [left, bottom, right, top] list in um, checked."""
    if not isinstance(value, list) or len(value) != 4:
        raise RuleInputError(f"{where}: bbox must be four numbers, not {value!r}")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise RuleInputError(f"{where}: bbox holds {item!r}, not a number")
        if abs(item) > COORDINATE_LIMIT:
            raise RuleInputError(f"{where}: bbox coordinate {item} is beyond {COORDINATE_LIMIT:g} um")
    left, bottom, right, top = value
    if right <= left or top <= bottom:
        raise RuleInputError(f"{where}: bbox {value} is empty")
    return kdb.DBox(left, bottom, right, top)


def read_groups(path):
    """The cell name and matched groups of a JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"{path}: no such matched-group file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleInputError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not data["cell"]:
        raise RuleInputError(f"{path}: needs a cell name")
    groups = data.get("groups")
    if not isinstance(groups, list):
        raise RuleInputError(f"{path}: needs a list of groups")
    if not groups:
        raise RuleInputError(f"{path}: lists no matched group")
    checked = []
    for index, group in enumerate(groups):
        where = f"{path} group {index}"
        if not isinstance(group, dict) or not isinstance(group.get("name"), str) or not group["name"]:
            raise RuleInputError(f"{where}: needs a name")
        where = f"{path} group {group['name']}"
        if any(item["name"] == group["name"] for item in checked):
            raise RuleInputError(f"{where}: two groups share this name")
        rows = group.get("rows")
        if not isinstance(rows, list) or not rows:
            raise RuleInputError(f"{where}: needs a list of rows")
        row_boxes = []
        for number, row in enumerate(rows):
            if not isinstance(row, dict):
                raise RuleInputError(f"{where} row {number}: not a record")
            row_boxes.append(_number_box(row.get("bbox"), f"{where} row {number}"))
        checked.append({"name": group["name"], "bbox": _number_box(group.get("bbox"), where), "rows": row_boxes})
    return data["cell"], checked


def read_layout(path, cell_name):
    """The layout of a GDS and its cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path}: not a readable GDS ({error})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleInputError(f"{path}: has no cell {cell_name}")
    cell.flatten(-1, True)
    return layout, cell


class Extraction:
    """Devices, nets, wells and tap rings of a flat cell."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        l2n.threads = 1
        layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}

        # split poly into resistor bodies and conductors, diffusion into gates and terminals
        body = layers["poly"] & layers["poly_res"]
        conductor = layers["poly"] - layers["poly_res"]
        gate = conductor & layers["diff"]
        terminals = layers["diff"] - layers["poly"]
        for region, name in ((body, "body"), (conductor, "conductor"), (gate, "gate"),
                             (terminals, "terminals")):
            l2n.register(region, name)

        # extract MOS fingers and resistor strips
        l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                            {"SD": terminals, "G": gate, "P": conductor})
        l2n.extract_devices(kdb.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": conductor})

        # connect the stack
        for region in (terminals, conductor, layers["tap"]):
            l2n.connect(region)
            l2n.connect(region, layers["licon"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower])
            l2n.connect(layers[lower], layers[upper])
        l2n.connect(layers["met5"])
        l2n.extract_netlist()

        # collect devices with their centre, size and terminal nets
        netlist = l2n.netlist()
        circuit = netlist.circuit_by_name(cell.name)
        self.devices = []
        for device in circuit.each_device() if circuit is not None else []:
            kind = device.device_class().name
            nets = []
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                nets.append(net.cluster_id if net is not None else None)
            size = (device.parameter("W"), device.parameter("L"))
            centre = kdb.DPoint(device.trans.disp.x, device.trans.disp.y)
            self.devices.append({"kind": kind, "centre": centre, "size": size, "nets": nets})

        # keep the regions that the rules read
        def region(name):
            return kdb.Region(kdb.RecursiveShapeIterator(layout, cell, layout.layer(*LAYERS[name])))

        self.nwell = region("nwell").merged()
        tap = region("tap")
        self.rings = {
            "n": (tap & region("nsdm") & self.nwell).merged(),
            "p": ((tap & region("psdm")) - self.nwell).merged(),
        }
        self.licon = region("licon")
        self.psdm = region("psdm").merged()
        self.nsdm = region("nsdm").merged()

    def in_box(self, box):
        """Devices whose centre lies in a box (um)."""
        return [device for device in self.devices if box.contains(device["centre"])]

    def covers(self, region, device):
        """Whether a region holds a device's centre."""
        centre = device["centre"].to_itype(self.dbu)
        return not region.interacting(kdb.Region(kdb.Box(centre, centre).enlarged(1, 1))).is_empty()

    def body(self, device):
        """Tap type that a device's body needs: n for a pfet or a strip in an N-well, else p."""
        if device["kind"] == "MOS":
            if self.covers(self.psdm, device):
                return "n"
            if self.covers(self.nsdm, device):
                return "p"
        return "n" if self.covers(self.nwell, device) else "p"

    def closed_around(self, kind, box, devices):
        """Whether one contacted tap ring of a kind closes around a box (um) and its devices.

        The box must lie inside the ring's outer edge and every device inside
        a hole of the ring, so that tap strips joined to the ring across the
        group still count.
        """
        target = kdb.Region(box.to_itype(self.dbu))
        for polygon in self.rings[kind].each():
            if not polygon.holes() or self.licon.interacting(kdb.Region(polygon)).is_empty():
                continue
            hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
            holes = kdb.Region([kdb.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
            if (target - hull).is_empty() and all(self.covers(holes, device) for device in devices):
                return True
        return False


def is_dummy(device):
    """A device with every terminal on one net, which LVS drops."""
    nets = device["nets"]
    return None not in nets and len(set(nets)) == 1


def same_size(dummy, beside):
    """A dummy of the kind of the device beside it, its W and L within SIZE_TOLERANCE of that device's."""
    if dummy["kind"] != beside["kind"]:
        return False
    return all(abs(own - other) <= SIZE_TOLERANCE * abs(other) + 1e-9
               for own, other in zip(dummy["size"], beside["size"]))


def check_row(extraction, box):
    """Problems of one row: devices sorted along it, a dummy at each end.

    The row runs along the wider spread of its device centres, because the
    centres of fingers of unequal width differ across the row too.
    """
    devices = extraction.in_box(box)
    if not devices:
        return ["holds no device"]
    xs = [device["centre"].x for device in devices]
    ys = [device["centre"].y for device in devices]
    along_x = max(xs) - min(xs) >= max(ys) - min(ys)
    devices.sort(key=lambda device: (device["centre"].x, device["centre"].y) if along_x
                 else (device["centre"].y, device["centre"].x))
    problems = []
    for side, end, beside in (("left", devices[0], devices[1:2]), ("right", devices[-1], devices[-2:-1])):
        if not is_dummy(end):
            problems.append(MESSAGES[side])
        elif beside and not same_size(end, beside[0]):
            problems.append(f"the {side} dummy differs in size from the device beside it")
    return problems


def check_group(extraction, group):
    """Problems of one matched group: its rows' dummies and its guard ring."""
    problems = []
    members = []
    for number, box in enumerate(group["rows"]):
        problems += [f"row {number}: {problem}" for problem in check_row(extraction, box)]
        members += extraction.in_box(box)
    if not members:
        return problems

    # the ring must tie the body that the devices sit in
    extent = group["bbox"].dup()
    for device in members:
        extent += device["centre"]
    bodies = {extraction.body(device) for device in members}
    if len(bodies) > 1:
        return problems + ["holds devices both in an N-well and on the substrate"]
    kind = bodies.pop()
    other = "p" if kind == "n" else "n"
    if not extraction.closed_around(kind, extent, members):
        if extraction.closed_around(other, extent, members):
            article = "an" if kind == "n" else "a"
            problems.append(f"{MESSAGES['wrong_kind']} ({other}+ tap around devices that need {article} {kind}+ tap)")
        else:
            problems.append(f"{MESSAGES['no_ring']} of {kind}+ tap")
    return problems


def check_cell(gds, groups_json):
    """Check one cell; returns (cell name, device count, {group: problems})."""
    cell_name, groups = read_groups(groups_json)
    layout, cell = read_layout(gds, cell_name)
    extraction = Extraction(layout, cell)
    if not extraction.devices:
        raise RuleInputError(f"{gds}: cell {cell_name} holds no device")
    return cell_name, len(extraction.devices), {group["name"]: check_group(extraction, group) for group in groups}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) % 2:
        print("usage: python -m aracs.rules GDS GROUPS_JSON [GDS GROUPS_JSON ...]")
        return 2
    failed = 0
    cells = 0
    failing_cells = 0
    for gds, groups_json in zip(argv[::2], argv[1::2]):
        try:
            cell_name, count, results = check_cell(gds, groups_json)
        except RuleInputError as error:
            print(f"rules: cannot check: {error}")
            print("RULES FAIL")
            return 2
        cells += 1
        print(f"rules: {cell_name}: {count} devices, {len(results)} matched groups")
        if any(results.values()):
            failing_cells += 1
        for name, problems in results.items():
            if problems:
                failed += len(problems)
                for problem in problems:
                    print(f"rules: FAIL {cell_name} {name}: {problem}")
            else:
                print(f"rules: pass {cell_name} {name}")
    if failed:
        print(f"RULES FAIL: {failed} problems in {failing_cells} of {cells} cells")
        return 1
    print(f"RULES PASS: {cells} cells")
    return 0
