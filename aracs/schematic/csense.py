"""Current sensor schematic."""

import argparse
import io
import re
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

from aracs import design

TRIM_PORTS = [f"trim[{bit}]" for bit in reversed(range(design.TRIM_BITS))]
PORTS = ["vin", "sw", "q", "vdda", "vss", "ibias", "out"] + TRIM_PORTS
HEADER = "* csense: written by aracs/schematic/csense.py from aracs/design.py, do not edit\n"

MOS = {
    "pfet_01v8": sky.primitives.PMOS_1p8V_STD,
    "pfet_01v8_lvt": sky.primitives.PMOS_1p8V_LOW,
    "nfet_01v8_lvt": sky.primitives.NMOS_1p8V_LOW,
}
XHIGH_PO = {
    0.35: sky.primitives.PM_PREC_0p35,
    0.69: sky.primitives.PM_PREC_0p69,
    1.41: sky.primitives.PM_PREC_1p41,
    2.85: sky.primitives.PM_PREC_2p85,
    5.73: sky.primitives.PM_PREC_5p73,
}


def plain(name):
    """Hdl21 name of a net: trim[4] becomes trim_4, which netlist() turns back."""
    return re.sub(r"\[(\d+)\]$", r"_\1", name)


class Builder:
    """Adds kit devices and nets to one Hdl21 module."""

    def __init__(self, name):
        self.module = h.Module(name=name)
        self.nets = {}
        for port in PORTS:
            self.nets[port] = self.module.add(h.Port(name=plain(port)))

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=plain(name)))
        return self.nets[name]

    def mos(self, name, size, d, g, s, b, fingers=None, first=0):
        """Add one instance per finger, so each finger draws its own mismatch.

        Fingers are numbered from first, so that one device may be added in parts.
        """
        count = size.get("fingers", 1) if fingers is None else fingers
        params = sky.Sky130MosParams(w=size["w"], l=size["l"], nf=1, m=1)
        numbered = count > 1 or first > 0
        for index in range(first, first + count):
            inst = MOS[size["model"]](params)(
                d=self.net(d), g=self.net(g), s=self.net(s), b=self.net(b))
            self.module.add(inst, name=f"{name}_{index}" if numbered else name)

    def res(self, name, size, top, bottom, body="vss"):
        """Add a res_xhigh_po of strips in series, repeated in parallel."""
        strips = size.get("strips", 1)
        parallel = size.get("parallel", 1)
        params = sky.Sky130PrecResParams(l=size["l"], mult=1, m=1)
        for branch in range(parallel):
            inner = [f"{name}_{branch}_{k}" for k in range(1, strips)]
            nodes = [top] + inner + [bottom]
            for index in range(strips):
                inst = XHIGH_PO[size["w"]](params)(
                    p=self.net(nodes[index]), n=self.net(nodes[index + 1]), b=self.net(body))
                suffix = f"_{branch}_{index}" if strips * parallel > 1 else ""
                self.module.add(inst, name=f"{name}{suffix}")

    def mim(self, name, size, top, bottom):
        """Add a MIM capacitor between metal 3 (bottom) and its top plate."""
        params = sky.Sky130MimParams(w=size["w"], l=size["l"])
        inst = sky.primitives.MIM_M3(params)(p=self.net(top), n=self.net(bottom))
        self.module.add(inst, name=name)


def build():
    """Return the csense module."""
    cell = Builder("csense")
    unit = dict(design.SWITCH, fingers=design.SWITCH["fingers_per_unit"])

    # power switch and sense unit
    cell.mos("mp1", unit, "sw", "q", "vin", "vin", fingers=design.SWITCH_UNITS * unit["fingers"])
    cell.mos("ms", unit, "b", "q", "vin", "vin")

    # replica pedestal: chains of single switch fingers from A to sp, N-well on sp
    finger = dict(design.REPLICA, fingers=1)
    stages = design.REPLICA["series"]
    for chain in range(design.REPLICA_CHAINS):
        joints = ["sw"] + [f"rp{chain}_{k}" for k in range(1, stages)] + ["sp"]
        for stage in range(stages):
            cell.mos(f"mr{chain}_{stage}", finger, joints[stage + 1], "q", joints[stage], "sp")

    # matched pair, N-well on vin, M1B's drain on x and its last fingers' sources on A
    cell.mos("m1b", design.PAIR, "x", "g1", "sp", "vin", fingers=design.PAIR_SP_FINGERS)
    cell.mos("m1b", design.PAIR, "x", "g1", "sw", "vin", fingers=design.PAIR_A_FINGERS,
             first=design.PAIR_SP_FINGERS)
    cell.mos("m1a", design.PAIR, "c", "g1", "b", "vin")

    # cascoded sinks and the self-biased reference
    cell.res("rc", design.CASCODE_RES, "ibias", "vb")
    for branch, top in (("a", "c"), ("b", "x"), ("r", "vb"), ("p", "pb")):
        cell.mos(f"m2{branch}", design.CASCODE, top, "ibias", f"n3{branch}", "vss")
        cell.mos(f"m3{branch}", design.SINK, f"n3{branch}", "vb", "vss", "vss")

    # output stage
    cell.mos("mpd", design.LOAD, "pb", "pb", "vdda", "vdda")
    cell.mos("mpl", design.LOAD, "g6", "pb", "vdda", "vdda")
    cell.mos("mn", design.INVERTER, "g6", "c", "vss", "vss")
    cell.mos("m6", design.OUTPUT, "ntop", "g6", "b", "b")

    # g1 driver: copy of C's level, amplifier from x against it to g1, its tail, and x's load to vcc
    cell.mos("mpc", design.LOAD, "vcc", "pb", "vdda", "vdda")
    cell.mos("mnc", design.DRIVER_COPY, "vcc", "vcc", "vss", "vss")
    cell.mos("mda", design.DRIVER_INPUT, "oa", "x", "tail", "vss")
    cell.mos("mdb", design.DRIVER_INPUT, "g1", "vcc", "tail", "vss")
    cell.mos("mla", design.DRIVER_LOAD, "oa", "oa", "vdda", "vdda")
    cell.mos("mlb", design.DRIVER_LOAD, "g1", "oa", "vdda", "vdda")
    cell.res("rt", design.DRIVER_TAIL_RES, "tail", "vss")
    cell.res("rx", design.DRIVER_RES, "x", "vcc")

    # Miller compensation with its nulling resistor
    cell.res("rz", design.COMP_RES, "c", "cz")
    cell.mim("cc", design.COMP_CAP, "cz", "g6")

    # sense resistor and ladder
    cell.res("rs", design.SENSE_RES, "ntop", "vss")
    units = design.LADDER["units"]
    joints = [design.tap_net(k) for k in range(units + 1)]
    unit_res = {"w": design.LADDER["w"], "l": design.LADDER["l"]}
    for index in range(units):
        cell.res(f"rl{index}", unit_res, joints[index + 1], joints[index])

    # tap selector: pass gates from the taps to out, and the inverted select lines
    for name, level, source, drain, gate in design.tree_switches():
        size = dict(design.TREE, w=design.TREE["w"][level])
        cell.mos(name, size, drain, gate, source, "vss")
    for bit in range(design.TRIM_BITS):
        cell.mos(f"mip{bit}", design.TRIM_INVERTER_P, f"trimb{bit}", f"trim[{bit}]", "vdda", "vdda")
        cell.mos(f"min{bit}", design.TRIM_INVERTER_N, f"trimb{bit}", f"trim[{bit}]", "vss", "vss")
    return cell.module


def netlist():
    """Return the SPICE text of the csense subcircuit."""
    module = build()
    buffer = io.StringIO()
    h.netlist(module, dest=buffer, fmt="spice")
    text = buffer.getvalue()

    # drop Hdl21's banner and its junction-area expressions, which the extracted netlist supplies
    text = re.sub(r"^\* (Anonymous|Generated).*\n", "", text, flags=re.M)
    text = re.sub(r" (ad|As|pd|ps|nrd|nrs|sa|sb|sd)='[^']*'", "", text)

    # unquote plain numbers, because ngspice evaluates a quoted value as an expression on every instance
    text = re.sub(r"=\'([0-9.eE+-]+)\'", r"=\1", text)

    # give the trim bits their bus names
    text = re.sub(r"\btrim_(\d+)\b", r"trim[\1]", text)

    # join each instance onto one line
    text = re.sub(r"\n\+ ", " ", text)
    text = re.sub(r"\n\n+", "\n", text)
    return HEADER + text.strip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="netlists/csense.spice")
    args = parser.parse_args(argv)
    print(f"csense: writing {args.out}")
    text = netlist()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"csense: {text.count(chr(10) + 'x')} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
