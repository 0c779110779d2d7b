"""Guard ring and dummy rule check."""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from aracs import design
from aracs.layout import guard_ring, mos, pair, resistor, switch_array, tech
from aracs.layout.route import bounding
from aracs.rules import check

ROOT = Path(__file__).resolve().parents[1]
SIDES = ("bottom", "top", "left", "right")
CLEAN = ("pair_test", "ladder_test", "switch_3x3")

# ring tap that each clean cell needs
RING_KIND = {"pair_test": "n", "ladder_test": "p", "switch_3x3": "n"}


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def to_dbu(values):
    return kdb.DBox(*values).to_itype(tech.DBU)


def save(folder, cell, groups):
    """Write a cell's GDS and its matched-group JSON, return both paths."""
    gds = mos.write(cell, Path(folder) / f"{cell.name}.gds")
    record = Path(folder) / f"{cell.name}.groups.json"
    record.write_text(json.dumps({"cell": cell.name, "groups": groups}, indent=1) + "\n")
    return str(gds), str(record)


def group_record(name, box, rows):
    rows = [{"bbox": guard_ring.box_um(row)} for row in rows]
    return {"name": name, "bbox": guard_ring.box_um(box), "rows": rows}


def problems(gds, record):
    return check.check_cell(gds, record)[2]


def run(capsys, *paths):
    code = check.main([str(path) for path in paths])
    return code, capsys.readouterr().out


def patch(source, target, cell_name, layer_name, change):
    """Copy a GDS flat, with one layer's shapes replaced by change(region)."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    cell.flatten(-1, True)
    shapes = cell.shapes(layout.layer(*tech.LAYERS[layer_name]))
    edited = change(kdb.Region(shapes))
    shapes.clear()
    shapes.insert(edited)
    layout.write(str(target))
    return str(target)


def ring_frame(outer):
    width = guard_ring.ring_width()
    return outer, outer.enlarged(-width, -width)


def gap(outer, side, size=1):
    """A cut of size DBU straight across one side of a ring, a quarter along it."""
    outer, inner = ring_frame(outer)
    x = outer.left + outer.width() // 4
    y = outer.bottom + outer.height() // 4
    return {
        "bottom": kdb.Box(x, outer.bottom, x + size, inner.bottom),
        "top": kdb.Box(x, inner.top, x + size, outer.top),
        "left": kdb.Box(outer.left, y, inner.left, y + size),
        "right": kdb.Box(inner.right, y, outer.right, y + size),
    }[side]


def bare_group(layout, name, model, w=4.0, l=0.5, **options):
    """A two-row matched group of two four-finger devices, with no ring."""
    devices = {"a": {"d": "x", "g": "g", "s": "s", "fingers": 4},
               "b": {"d": "y", "g": "g", "s": "s", "fingers": 4}}
    cell, _, info = pair.matched_group(layout, name, model, w, l, devices, rows=2, **options)
    return cell, info


def dummy_cell(layout, name, model, w, l, tie="all", wider=0, longer=0):
    """One finger on its own diffusion, its nets tied on met1, resized by DBU."""
    cell, pins = mos.mos_row(layout, name, model, w, l, ["gate"], ["left", "right"], gate_side="bottom")
    nets = {"all": ("gate", "left", "right"), "gate apart": ("left", "right"),
            "strip apart": ("gate", "right")}[tie]
    mos.rect(cell, "met1", bounding(box for net in nets for box in pins[net]))

    # stretch the diffusion up and the gate finger to the right
    width = mos.um(w)
    for shape in list(cell.shapes(mos.layer(layout, "diff")).each()):
        box = shape.box
        shape.box = kdb.Box(box.left, box.bottom, box.right, box.top + wider)
    for shape in list(cell.shapes(mos.layer(layout, "poly")).each()):
        box = shape.box
        if box.bottom < 0 and box.top > width:
            shape.box = kdb.Box(box.left, box.bottom, box.right + longer, box.top)
    return cell


def finger_row(layout, name, model="nfet_01v8", w=2.0, l=1.0, left=None, right=None, ring=True):
    """A dummy, two active fingers and a dummy, each on its own diffusion.

    left and right hold dummy_cell options, or False for no dummy. The
    active fingers' terminals are left on nets of their own.
    """
    top = layout.create_cell(name)
    devices, _ = mos.mos_row(layout, f"{name}_devices", model, w, l, ["g", "g"], ["s", "d", "s"],
                             gate_side="top")
    cells = []
    if left is not False:
        cells.append(dummy_cell(layout, f"{name}_left", model, w, l, **(left or {})))
    cells.append(devices)
    if right is not False:
        cells.append(dummy_cell(layout, f"{name}_right", model, w, l, **(right or {})))

    # place side by side, clear of difftap.3
    x = 0
    for cell in cells:
        diffusion = cell.bbox_per_layer(mos.layer(layout, "diff"))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - diffusion.left, 0)))
        x += diffusion.width() + mos.rule("difftap.3") + mos.um(0.1)
    box = top.bbox()
    if ring:
        kind = "n" if model.startswith("pfet") else "p"
        guard_ring.guard_ring(top, box, kind, "body", clearance=0.34)
    return top, box


def row_case(folder, name, **options):
    layout = new_layout()
    cell, box = finger_row(layout, name, **options)
    return save(folder, cell, [group_record("row", box, [box])])


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The pair test cell, the ladder test cell and a 3 x 3 switch array."""
    folder = tmp_path_factory.mktemp("clean")
    cells = {}

    print("drawing pair_test")
    layout = new_layout()
    top, info = pair.test_cell(layout)
    cells["pair_test"] = save(folder, top, [pair.group_json(info)])

    print("drawing ladder_test")
    layout = new_layout()
    cell, _, group = resistor.ladder_test_cell(layout)
    cells["ladder_test"] = save(folder, cell, [group])

    print("drawing switch_3x3")
    layout = new_layout()
    cell, _, group = switch_array.switch_array(layout, "switch_3x3", 3, 3)
    cells["switch_3x3"] = save(folder, cell, [group])
    return cells


def first_group(record):
    return json.loads(Path(record).read_text())["groups"][0]


# clean layouts

def test_clean_cells_pass(clean, capsys):
    print("checking the three clean cells in one run")
    paths = [path for name in CLEAN for path in clean[name]]
    code, output = run(capsys, *paths)
    assert code == 0, output
    assert output.splitlines()[-1] == "RULES PASS: 3 cells"
    for name, group in (("pair_test", "pair_test_group"), ("ladder_test", "ladder_test"),
                        ("switch_3x3", "switch")):
        assert f"rules: pass {name} {group}" in output


def test_command_line(clean):
    print("running python -m aracs.rules on pair_test, then with no arguments")
    command = [sys.executable, "-m", "aracs.rules"]
    done = subprocess.run(command + list(clean["pair_test"]), cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "RULES PASS: 1 cells" in done.stdout
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2


# guard ring

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name", CLEAN)
def test_tap_gap_of_one_unit_opens_the_ring(clean, tmp_path, name, side):
    gds, record = clean[name]
    group = first_group(record)
    cut = gap(to_dbu(group["guard_ring"]), side)
    print(f"{name}: cutting the ring tap on the {side} side at {cut}")
    opened = patch(gds, tmp_path / f"{name}.gds", name, "tap", lambda region: region - kdb.Region(cut))
    found = problems(opened, record)
    assert found == {group["name"]: [f"no closed guard ring of {RING_KIND[name]}+ tap"]}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name", CLEAN)
def test_met1_gap_leaves_the_tap_ring_closed(clean, tmp_path, name, side):
    gds, record = clean[name]
    group = first_group(record)
    outer, inner = ring_frame(to_dbu(group["guard_ring"]))
    cut = gap(outer, side)
    print(f"{name}: cutting the ring met1 on the {side} side")
    opened = patch(gds, tmp_path / f"{name}.gds", name, "met1", lambda region: region - kdb.Region(cut))

    # make sure the met1 loop is open before reading the check
    layout = kdb.Layout()
    layout.read(opened)
    met1 = kdb.Region(layout.cell(name).shapes(layout.layer(*tech.LAYERS["met1"])))
    frame = kdb.Region(outer) - kdb.Region(inner)
    assert all(polygon.holes() == 0 for polygon in (met1 & frame).merged().each())
    assert problems(opened, record) == {group["name"]: []}


@pytest.mark.parametrize("keep", [0, 1])
def test_ring_needs_a_contact(clean, tmp_path, keep):
    gds, record = clean["pair_test"]
    group = first_group(record)
    outer, inner = ring_frame(to_dbu(group["guard_ring"]))
    frame = kdb.Region(outer) - kdb.Region(inner)

    def strip(region):
        ring = list(region.inside(frame).each())
        assert len(ring) > 8
        return region.outside(frame) + kdb.Region(ring[:keep])

    print(f"pair_test: keeping {keep} licon on the ring")
    edited = patch(gds, tmp_path / "pair_test.gds", "pair_test", "licon", strip)
    expected = [] if keep else ["no closed guard ring of n+ tap"]
    assert problems(edited, record) == {group["name"]: expected}


def annular_well(cell, drawn):
    """Shrink an n ring's N-well to a band around the tap."""
    layer = mos.layer(cell.layout(), "nwell")
    margin = mos.rule("difftap.10")
    band = kdb.Region(drawn["outer"].enlarged(margin, margin))
    band -= kdb.Region(drawn["inner"].enlarged(-margin, -margin))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(band)


@pytest.mark.parametrize("model, kind, well, expected", [
    ("pfet_01v8", "n", "drawn", None),
    ("pfet_01v8", "p", "none", "ring of the wrong tap type (p+ tap around devices that need an n+ tap)"),
    ("nfet_01v8", "p", "none", None),
    ("nfet_01v8", "n", "band", "ring of the wrong tap type (n+ tap around devices that need a p+ tap)"),
])
def test_ring_tap_type(tmp_path, model, kind, well, expected):
    print(f"{model} group in a {kind} ring")
    layout = new_layout()
    cell, info = bare_group(layout, "group", model)
    drawn, _ = guard_ring.guard_ring(cell, cell.bbox(), kind, "s", clearance=0.3)
    if well == "band":
        annular_well(cell, drawn)
    found = problems(*save(tmp_path, cell, [pair.group_json(info)]))
    assert found == {"group": [expected] if expected else []}


def test_nfet_group_in_an_n_ring_fails(tmp_path):
    print("nfet group inside an n ring that draws its own N-well over the group")
    layout = new_layout()
    cell, info = bare_group(layout, "group", "nfet_01v8")
    guard_ring.guard_ring(cell, cell.bbox(), "n", "s", clearance=0.3)
    found = problems(*save(tmp_path, cell, [pair.group_json(info)]))["group"]
    assert len(found) == 1 and found[0].startswith("ring of the wrong tap type")


@pytest.mark.parametrize("model, kind", [("pfet_01v8", "n"), ("nfet_01v8", "p")])
def test_no_ring(tmp_path, model, kind):
    print(f"{model} group with ring=None")
    layout = new_layout()
    cell, info = bare_group(layout, "group", model, ring=None)
    found = problems(*save(tmp_path, cell, [pair.group_json(info)]))
    assert found == {"group": [f"no closed guard ring of {kind}+ tap"]}


def test_ring_around_one_row_only(tmp_path):
    print("n ring around row 0 of a two-row pfet group")
    layout = new_layout()
    cell, info = bare_group(layout, "group", "pfet_01v8")
    guard_ring.guard_ring(cell, info["rows"][0]["box"], "n", "s", clearance=0.3)
    found = problems(*save(tmp_path, cell, [pair.group_json(info)]))
    assert found == {"group": ["no closed guard ring of n+ tap"]}


@pytest.mark.parametrize("inset", [0, 1])
@pytest.mark.parametrize("side", SIDES)
def test_ring_inner_edge_on_the_group_box(tmp_path, side, inset):
    print(f"ring drawn with its inner edge {inset} DBU inside the group box on the {side}")
    layout = new_layout()
    cell, info = bare_group(layout, "group", "pfet_01v8")
    box = kdb.Box(info["box"])
    if side == "bottom":
        box.bottom += inset
    elif side == "top":
        box.top -= inset
    elif side == "left":
        box.left += inset
    else:
        box.right -= inset
    guard_ring.guard_ring(cell, box, "n", "s", clearance=0.0)
    assert problems(*save(tmp_path, cell, [pair.group_json(info)])) == {"group": []}


@pytest.mark.parametrize("side", ["left", "right"])
def test_ring_edge_past_an_end_device(tmp_path, side):
    past = 1
    print(f"ring inner edge {past} DBU past the centre of the {side} end device")
    layout = new_layout()
    cell, info = bare_group(layout, "group", "pfet_01v8")
    record = pair.group_json(info)
    gds, groups = save(tmp_path / "clean", cell, [record])
    extraction = check.Extraction(*check.read_layout(gds, cell.name))
    centres = sorted(round(device["centre"].x / tech.DBU) for device in extraction.devices)
    box = kdb.Box(info["box"])
    if side == "left":
        box.left = centres[0] + past
    else:
        box.right = centres[-1] - past
    guard_ring.guard_ring(cell, box, "n", "s", clearance=0.0)
    assert problems(*save(tmp_path / "ringed", cell, [record])) == {"group": ["no closed guard ring of n+ tap"]}


def test_ring_with_a_strip_across(tmp_path):
    print("pfet group with a tap strip between its rows, joined to the ring at both ends")
    layout = new_layout()
    cell, info = bare_group(layout, "group", "pfet_01v8", w=14.0, ring=("n", "s"), tap=True)
    tap = kdb.Region(cell.shapes(mos.layer(layout, "tap")))
    ring = to_dbu(pair.group_json(info)["guard_ring"])
    _, inner = ring_frame(ring)
    strips = [polygon.bbox() for polygon in tap.merged().each() if polygon.holes() == 0]
    assert len(strips) == 1
    strip = strips[0]

    # join the strip to the ring at both ends
    for box in (kdb.Box(inner.left, strip.bottom, strip.left, strip.top),
                kdb.Box(strip.right, strip.bottom, inner.right, strip.top)):
        mos.rect(cell, "tap", box)
        mos.rect(cell, "nsdm", box.enlarged(mos.rule("nsd.5a"), mos.rule("nsd.5a")))
    assert problems(*save(tmp_path, cell, [pair.group_json(info)])) == {"group": []}


def test_ring_with_a_strip_inside(tmp_path):
    print("pfet group with a tap strip between its rows, apart from the ring")
    layout = new_layout()
    cell, info = bare_group(layout, "group", "pfet_01v8", w=14.0, ring=("n", "s"), tap=True)
    assert problems(*save(tmp_path, cell, [pair.group_json(info)])) == {"group": []}


# dummies

@pytest.mark.parametrize("side", ["left", "right"])
def test_pair_missing_one_dummy(tmp_path, monkeypatch, side):
    print(f"pair_test with the {side} dummy of row 0 left out")
    original = pair.row_fingers
    calls = []

    # drop one end dummy from the first row drawn only
    def drop(*arguments, **options):
        fingers = original(*arguments, **options)
        calls.append(len(fingers))
        if len(calls) > 1:
            return fingers
        return fingers[1:] if side == "left" else fingers[:-1]

    monkeypatch.setattr(pair, "row_fingers", drop)
    layout = new_layout()
    top, info = pair.test_cell(layout)
    assert [row["dummy_" + side] for row in info["rows"]] == [False, True]
    found = problems(*save(tmp_path, top, [pair.group_json(info)]))
    assert found == {"pair_test_group": [f"row 0: no dummy at the {side} end"]}


@pytest.mark.parametrize("side", ["left", "right"])
def test_row_missing_one_dummy(tmp_path, side):
    print(f"mos_row fingers with no {side} dummy")
    found = problems(*row_case(tmp_path, "row", **{side: False}))
    assert found == {"row": [f"row 0: no dummy at the {side} end"]}


@pytest.mark.parametrize("tie", ["all", "gate apart", "strip apart"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_end_finger_ties(tmp_path, side, tie):
    print(f"{side} end finger with its nets tied: {tie}")
    found = problems(*row_case(tmp_path, "row", **{side: {"tie": tie}}))
    expected = [] if tie == "all" else [f"row 0: no dummy at the {side} end"]
    assert found == {"row": expected}


@pytest.mark.parametrize("longer, fails", [
    (0, False), (9, False), (-9, False), (10, False), (-10, False), (11, True), (-11, True),
])
@pytest.mark.parametrize("side", ["left", "right"])
def test_end_dummy_length(tmp_path, side, longer, fails):
    print(f"{side} dummy {longer:+d} DBU longer than the 1.0 um fingers")
    found = problems(*row_case(tmp_path, "row", l=1.0, **{side: {"longer": longer}}))
    expected = [f"row 0: the {side} dummy differs in size from the device beside it"] if fails else []
    assert found == {"row": expected}


# A dummy drawn from y = 0 with another W moves its centre in y, so the
# row's direction must come from the spread of the centres in rows taller
# than wide too.
@pytest.mark.parametrize("w, side, wider, fails", [
    (2.0, "left", 0, False), (2.0, "left", 19, False), (2.0, "left", -19, False),
    (2.0, "left", 21, True), (2.0, "left", -21, True),
    (2.0, "right", 19, False), (2.0, "right", -19, False),
    (2.0, "right", 21, True), (2.0, "right", -21, True),
    (10.0, "left", 0, False), (10.0, "left", -99, False), (10.0, "left", -101, True),
    (10.0, "right", 99, False), (10.0, "right", 102, True),
    (10.0, "left", 2, False),
    (10.0, "left", 99, False),
    (10.0, "left", 102, True),
    (10.0, "right", -2, False),
    (10.0, "right", -99, False),
    (10.0, "right", -101, True),
])
def test_end_dummy_width(tmp_path, w, side, wider, fails):
    print(f"w = {w} um row, {side} dummy {wider:+d} DBU wider")
    gds, record = row_case(tmp_path, "row", w=w, **{side: {"wider": wider}})
    box = to_dbu(first_group(record)["bbox"])
    assert (box.height() > box.width()) == (w > 5)
    expected = [f"row 0: the {side} dummy differs in size from the device beside it"] if fails else []
    assert problems(gds, record) == {"row": expected}


# rows and groups

def test_row_box_with_no_device(clean, tmp_path):
    gds, record = clean["pair_test"]
    data = json.loads(Path(record).read_text())
    left, bottom = data["groups"][0]["bbox"][:2]
    data["groups"][0]["rows"].append({"bbox": [left, bottom, left + 0.1, bottom + 0.1]})
    print("pair_test with an empty third row box in the group's corner")
    edited = tmp_path / "pair_test.groups.json"
    edited.write_text(json.dumps(data))
    assert problems(gds, edited) == {"pair_test_group": ["row 2: holds no device"]}


@pytest.mark.parametrize("reach, expected", [(-1, ["row 2: holds no device"]), (1, [])])
def test_row_box_edge_at_a_device(clean, tmp_path, reach, expected):
    gds, record = clean["pair_test"]
    data = json.loads(Path(record).read_text())
    row = to_dbu(data["groups"][0]["rows"][0]["bbox"])

    # the leftmost gate of row 0 is its left dummy
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell("pair_test")
    gates = (kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
             & kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))).merged()
    centres = [polygon.bbox().center() for polygon in gates.each()]
    centre = min((point for point in centres if row.contains(point)), key=lambda point: point.x)
    box = kdb.Box(row.left, row.bottom, centre.x + reach, row.top)
    data["groups"][0]["rows"].append({"bbox": guard_ring.box_um(box)})
    print(f"third row box ending {reach:+d} DBU from the left dummy's centre")
    edited = tmp_path / "pair_test.groups.json"
    edited.write_text(json.dumps(data))
    assert problems(gds, edited) == {"pair_test_group": expected}


@pytest.mark.parametrize("first", ["nfet_01v8", "pfet_01v8"])
def test_group_across_well_and_substrate(tmp_path, first):
    print(f"one group of an nfet row and a pfet row, {first} listed first")
    layout = new_layout()
    top = layout.create_cell("mixed")
    boxes = {}

    # stack a pfet row above an nfet row
    y = 0
    for model in ("nfet_01v8", "pfet_01v8"):
        row, box = finger_row(layout, f"mixed_{model}", model=model, ring=False)
        top.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(0, y)))
        boxes[model] = box.moved(0, y)
        y += box.height() + mos.um(3.0)
    order = [boxes[first]] + [box for model, box in boxes.items() if model != first]
    guard_ring.guard_ring(top, top.bbox(), "p", "vss", clearance=0.5)
    found = problems(*save(tmp_path, top, [group_record("mixed", bounding(order), order)]))
    assert found == {"mixed": ["holds devices both in an N-well and on the substrate"]}


def test_groups_sharing_a_name(clean, tmp_path, capsys):
    gds, record = clean["pair_test"]
    data = json.loads(Path(record).read_text())
    good = data["groups"][0]
    bad = json.loads(json.dumps(good))
    left, bottom = good["bbox"][:2]
    bad["rows"].append({"bbox": [left, bottom, left + 0.1, bottom + 0.1]})
    data["groups"] = [bad, good]
    print("a failing group and a clean group under one name")
    edited = tmp_path / "pair_test.groups.json"
    edited.write_text(json.dumps(data))
    code, output = run(capsys, gds, edited)
    assert code != 0, output


# unreadable input

def change_record(source, target, change):
    data = json.loads(Path(source).read_text())
    change(data)
    Path(target).write_text(json.dumps(data))
    return str(target)


def write_bytes(path, data):
    Path(path).write_bytes(data)
    return str(path)


def broken_gds(content):
    def build(folder, gds, record):
        return [write_bytes(folder / "broken.gds", content(Path(gds).read_bytes())), record]
    return build


def broken_json(content):
    def build(folder, gds, record):
        return [gds, write_bytes(folder / "broken.json", content(Path(record).read_bytes()))]
    return build


def edited_json(change):
    def build(folder, gds, record):
        return [gds, change_record(record, folder / "edited.json", change)]
    return build


def set_box(value, row=None):
    def change(data):
        group = data["groups"][0]
        (group if row is None else group["rows"][row])["bbox"] = value
    return change


BAD_BOXES = {
    "three numbers": [0.0, 0.0, 1.0],
    "NaN": [0.0, float("nan"), 1.0, 1.0],
    "infinity": [0.0, 0.0, float("inf"), 1.0],
    "left past right": [1.0, 0.0, 0.0, 1.0],
    "bottom past top": [0.0, 1.0, 1.0, 0.0],
    "no width": [1.0, 0.0, 1.0, 1.0],
    "bool": [0.0, 0.0, True, 1.0],
    "text": [0.0, 0.0, "1.0", 1.0],
    "missing": None,
}

UNREADABLE = {
    "missing GDS": lambda folder, gds, record: [folder / "absent.gds", record],
    "garbage GDS": broken_gds(lambda data: bytes(range(256)) * 8),
    "empty GDS": broken_gds(lambda data: b""),
    "truncated GDS": broken_gds(lambda data: data[:len(data) // 2]),
    "missing JSON": lambda folder, gds, record: [gds, folder / "absent.json"],
    "JSON cut short": broken_json(lambda data: data[:40]),
    "JSON not text": broken_json(lambda data: b"\xff\xfe\x00{"),
    "JSON a list": broken_json(lambda data: b"[]"),
    "no cell": edited_json(lambda data: data.pop("cell")),
    "cell not in GDS": edited_json(lambda data: data.update(cell="absent_cell")),
    "no groups": edited_json(lambda data: data.pop("groups")),
    "empty groups": edited_json(lambda data: data.update(groups=[])),
    "group without a name": edited_json(lambda data: data["groups"][0].pop("name")),
    "group without rows": edited_json(lambda data: data["groups"][0].pop("rows")),
    "group with empty rows": edited_json(lambda data: data["groups"][0].update(rows=[])),
    "row not a record": edited_json(lambda data: data["groups"][0]["rows"].append([0, 0, 1, 1])),
}
UNREADABLE.update({f"group bbox {label}": edited_json(set_box(value)) for label, value in BAD_BOXES.items()})
UNREADABLE.update({f"row bbox {label}": edited_json(set_box(value, 0)) for label, value in BAD_BOXES.items()})


@pytest.mark.parametrize("label", list(UNREADABLE))
def test_unreadable_input(clean, tmp_path, capsys, label):
    print(f"checking {label}")
    arguments = UNREADABLE[label](tmp_path, *clean["pair_test"])
    with pytest.raises(check.RuleInputError):
        check.check_cell(*arguments)
    code, output = run(capsys, *arguments)
    assert code == 2
    assert "rules: cannot check: " in output
    assert output.splitlines()[-1] == "RULES FAIL"


def test_cell_with_no_device(tmp_path, capsys):
    print("a lone ptap ring")
    layout = new_layout()
    cell = layout.create_cell("ring_only")
    guard_ring.guard_ring(cell, kdb.Box(0, 0, 2000, 2000), "p", "vss")
    box = kdb.Box(0, 0, 2000, 2000)
    gds, record = save(tmp_path, cell, [group_record("none", box, [box])])
    code, output = run(capsys, gds, record)
    assert code == 2 and "holds no device" in output and "cannot check" in output


@pytest.mark.parametrize("arguments", [[], ["one.gds"], ["one.gds", "one.json", "two.gds"]])
def test_argument_count(capsys, arguments):
    print(f"main with {len(arguments)} arguments")
    assert check.main(arguments) == 2


def test_unreadable_cell_stops_the_run(clean, tmp_path, capsys):
    print("a clean cell and then a missing GDS")
    code, output = run(capsys, *clean["pair_test"], tmp_path / "absent.gds", clean["pair_test"][1])
    assert code == 2
    assert "rules: pass pair_test pair_test_group" in output
    assert output.splitlines()[-1] == "RULES FAIL"


@pytest.mark.parametrize("right", [
    100000.001, 2147483.6, 2147484.0, 1e30,
])
def test_group_box_beyond_the_database_range(clean, tmp_path, capsys, right):
    gds, record = clean["pair_test"]
    print(f"group box stretched to {right} um on the right")
    left, bottom, _, top = first_group(record)["bbox"]
    edited = change_record(record, tmp_path / "edited.json", set_box([left, bottom, right, top]))
    code, output = run(capsys, gds, edited)
    assert code != 0, output


def test_group_box_at_the_largest_coordinate(clean, tmp_path):
    gds, record = clean["pair_test"]
    left, bottom, _, top = first_group(record)["bbox"]
    edited = change_record(record, tmp_path / "edited.json", set_box([left, bottom, 2147483.647, top]))
    print("group box right edge at 2147483.647 um, in a child process with a 10 s limit")
    done = subprocess.run([sys.executable, "-m", "aracs.rules", gds, edited], cwd=ROOT, capture_output=True,
                          text=True, timeout=10)
    assert done.returncode in (1, 2), done.stdout + done.stderr


# several cells

@pytest.fixture(scope="module")
def open_ladder(tmp_path_factory):
    print("drawing ladder_open with no ring")
    layout = new_layout()
    cell, _, group = resistor.ladder_test_cell(layout, name="ladder_open", ring=False)
    return save(tmp_path_factory.mktemp("open"), cell, [group])


@pytest.mark.parametrize("clean_first", [True, False])
def test_clean_and_failing_cells(clean, open_ladder, capsys, clean_first):
    print(f"pair_test and ladder_open, clean cell first: {clean_first}")
    cells = [clean["pair_test"], open_ladder]
    if not clean_first:
        cells.reverse()
    code, output = run(capsys, *cells[0], *cells[1])
    assert code == 1, output
    assert "rules: pass pair_test pair_test_group" in output
    assert "rules: FAIL ladder_open ladder_open: no closed guard ring of p+ tap" in output
    assert output.splitlines()[-1].startswith("RULES FAIL: 1 problems in ")


# extraction

def test_pair_extraction_matches_the_generator(clean):
    gds, record = clean["pair_test"]
    devices = {"ma": {"d": "da", "g": "g", "s": "s", "fingers": 4},
               "mb": {"d": "db", "g": "g", "s": "s", "fingers": 4}}
    rows = [pair.row_fingers(devices, order, 2) for order in pair.row_patterns({"ma": 2, "mb": 2}, 2)]
    fingers = sum(len(row) for row in rows)
    dummies = sum(finger[0] == pair.DUMMY for row in rows for finger in row)
    print(f"generator: {fingers} fingers, {dummies} dummies")
    assert (fingers, dummies) == (12, 4)

    _, groups = check.read_groups(record)
    layout, cell = check.read_layout(gds, "pair_test")
    extraction = check.Extraction(layout, cell)
    found = [check.is_dummy(device) for device in extraction.devices]
    print(f"extraction: {len(found)} devices, {sum(found)} dummies")
    assert (len(found), sum(found)) == (fingers, dummies)
    assert {device["kind"] for device in extraction.devices} == {"MOS"}
    for device in extraction.devices:
        assert device["size"] == pytest.approx((design.PAIR["w"], design.PAIR["l"]))

    # the dummies sit at the two ends of each row
    for box, generated in zip(groups[0]["rows"], rows):
        placed = sorted(extraction.in_box(box), key=lambda device: device["centre"].x)
        expected = [finger[0] == pair.DUMMY for finger in generated]
        assert [check.is_dummy(device) for device in placed] == expected
