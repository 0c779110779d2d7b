"""Primitive test cell schematics."""

import sys
from pathlib import Path

from aracs import design

KIT = "sky130_fd_pr__"
CELLS = ("pair_test", "switch_array_test", "ladder_test", "ring_ntap_test", "ring_ptap_test")


def header(name, text):
    return [f"* {name}: {text}", "* written by aracs/schematic/primitives.py from aracs/design.py, do not edit"]


def finger_lines(name, count, terminals, model, size):
    """One instance per drawn finger, as the block's schematic writes them."""
    return [f"x{name}_{index} {terminals} {model} {size} m=1" for index in range(count)]


def pair_test():
    """Two equal PAIR devices on one gate and source, the source also their body."""
    fingers = design.PAIR_TEST["fingers"]
    size = f"w={design.PAIR['w']:g} l={design.PAIR['l']:g}"
    model = KIT + design.PAIR["model"]
    return header("pair_test", f"2 x {fingers} finger common-centroid pair") + [
        ".subckt pair_test da db g s",
        *finger_lines("ma", fingers, "da g s s", model, size),
        *finger_lines("mb", fingers, "db g s s", model, size),
        ".ends",
    ]


def switch_array_test(name="switch_array_test", rows=None, columns=None):
    """MP1 and MS of a rows x columns array with the sense unit at the centre."""
    rows = design.SWITCH_TEST["rows"] if rows is None else rows
    columns = design.SWITCH_TEST["columns"] if columns is None else columns
    per_unit = design.SWITCH["fingers_per_unit"]
    model = KIT + design.SWITCH["model"]
    size = f"w={design.SWITCH['w']:g} l={design.SWITCH['l']:g}"
    return header(name, f"{rows} x {columns} switch array, {rows * columns - 1} + 1 units") + [
        f".subckt {name} vin sw q b",
        *finger_lines("mp1", (rows * columns - 1) * per_unit, "sw q vin vin", model, size),
        *finger_lines("ms", per_unit, "b q vin vin", model, size),
        ".ends",
    ]


def ladder_test():
    """LADDER units in series from vss to ntop, a port at every joint."""
    units = design.LADDER_TEST["units"]
    joints = ["vss"] + [f"tap{index}" for index in range(1, units)] + ["ntop"]
    model = KIT + f"res_xhigh_po_{design.LADDER['w']:.2f}".replace(".", "p")
    lines = header("ladder_test", f"{units} res_xhigh_po units in series") + [f".subckt ladder_test {' '.join(joints)}"]
    for index in range(units):
        lines.append(f"xrl{index} {joints[index + 1]} {joints[index]} vss {model} l={design.LADDER['l']:g} m=1")
    return lines + [".ends"]


def ring_test(name, model, body):
    """A ring test cell's device, its body on the ring's net."""
    size = f"w={design.RING_TEST['w']:g} l={design.RING_TEST['l']:g}"
    return header(name, f"{model} of {design.RING_TEST['fingers']} fingers in a tap ring on {body}") + [
        f".subckt {name} s d g {body}",
        *finger_lines("m", design.RING_TEST["fingers"], f"d g s {body}", KIT + model, size),
        ".ends",
    ]


def netlists():
    """Text of every test cell's schematic by cell name."""
    lines = {
        "pair_test": pair_test(),
        "switch_array_test": switch_array_test(),
        "ladder_test": ladder_test(),
        "ring_ntap_test": ring_test("ring_ntap_test", "pfet_01v8", "b"),
        "ring_ptap_test": ring_test("ring_ptap_test", "nfet_01v8", "vss"),
    }
    return {name: "\n".join(text) + "\n" for name, text in lines.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path("netlists/primitives")
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in netlists().items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
