"""Studies of the sensor schematic outside sign-off."""

import math
import shlex
from dataclasses import dataclass
from pathlib import Path

from aracs import charz, design, sim
from aracs.sim import MAX_JOBS, PROCESSES, SimError, ngspice, run_all  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "netlists" / "csense.spice"
STATIC_BENCH = ROOT / "benches" / "static.sp"
RUN_TIMEOUT = 600
BIAS = 10e-6
LOAD = "200f"

# Devices by their schematic names
SIZES = {
    "m1a": design.PAIR, "m1b": design.PAIR,
    "m2a": design.CASCODE, "m3a": design.SINK,
    "m2b": design.CASCODE, "m3b": design.SINK,
    "m2r": design.CASCODE, "m3r": design.SINK,
    "m2p": design.CASCODE, "m3p": design.SINK,
    "m6": design.OUTPUT, "mn": design.INVERTER, "mpl": design.LOAD,
    "mda": design.DRIVER_INPUT, "mdb": design.DRIVER_INPUT,
    "mla": design.DRIVER_LOAD, "mlb": design.DRIVER_LOAD,
    "mnc": design.DRIVER_COPY, "mpc": design.LOAD,
}


class StudyError(SimError):
    """A run or its output that cannot give a figure."""


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    vdd: float
    temperature: float
    resistors: str = "typical"

    @property
    def label(self):
        text = f"{self.process}, {self.temperature:g} C, {self.vdd:g} V"
        return text if self.resistors == "typical" else f"{text}, {self.resistors} resistors"


SIGNOFF_CASES = [Case(process, process, 1.2, 27) for process in PROCESSES]
COLD_CASES = [Case("ss_cold", "ss", 1.14, -40), Case("sf_cold", "sf", 1.14, -40)]


# Model header
def header(title, case):
    """Return the nominal model header at the case's process and temperature."""
    return sim.header(f"{title}, {case.name}: {case.label}", case.process, case.temperature)


# Devices and the bench around the block
def instances(name, size):
    """Return the schematic's instance names of every finger of a device."""
    count = charz.fingers(size)
    return [f"x{name}_{index}" for index in range(count)] if count > 1 else [f"x{name}"]


def device_vector(instance, size, parameter):
    return f"@m.xdut.{instance}.msky130_fd_pr__{size['model']}[{parameter}]"


def check_instances(text, names):
    """Fail unless the netlist holds every named instance."""
    present = {line.split(None, 1)[0] for line in text.splitlines() if line.startswith("x")}
    missing = [name for name in names if name not in present]
    if missing:
        raise StudyError(f"netlist has no instance {', '.join(missing)}")


def static_lines(path=STATIC_BENCH):
    """Return the .options and .nodeset lines of the static bench, with their continuations."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"static bench {path} is missing")
    kinds = {".option": ".options", ".options": ".options", ".nodeset": ".nodeset"}
    lines, found, current = [], set(), None
    for line in path.read_text().splitlines():
        words = line.split()
        if current and line.startswith("+"):
            lines.append(line)
            continue
        current = kinds.get(words[0].lower()) if words else None
        if current:
            found.add(current)
            lines.append(line)
    missing = [kind for kind in (".options", ".nodeset") if kind not in found]
    if missing:
        raise SimError(f"static bench {path} has no {' or '.join(missing)} line")
    return lines


def bench(netlist, vdd, current=0.0, static=STATIC_BENCH):
    """Return the static bench's surroundings of the block with q low."""
    # Parameters of the static bench, which its .nodeset lines may use
    return [
        f".param vdd={vdd:g}",
        f".param ib={BIAS:g}",
        f".include {netlist}",
        sim.DUT_LINE,
        *sim.trim_sources(sim.RESET_CODE, f"{vdd:g}"),
        f"vvin vin 0 {vdd:g}",
        f"vvdda vdda 0 {vdd:g}",
        f"vbias vbias 0 {vdd:g}",
        f"iibias vbias ibias {BIAS:g}",
        "vq q 0 0",
        f"il sw 0 {current:g}",
        f"cload out 0 {LOAD}",
    ] + static_lines(static)


def node_vector(node):
    return f"v({node})" if node == "sw" else f"v(xdut.{node})"


# Runs
def simulate(folder, name, text, names, program):
    return sim.simulate(folder, name, text, names, RUN_TIMEOUT, program=program)


# Figures and tables
def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def table(header_cells, body):
    return charz.table(header_cells, body)


def command_line(module, argv):
    return shlex.join(["python", "-m", module] + list(argv))
