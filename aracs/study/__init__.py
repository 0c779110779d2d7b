"""Studies of the sensor schematic outside sign-off."""

import math
import shlex
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from aracs import charz, design

NETLIST = Path(__file__).resolve().parents[2] / "netlists" / "csense.spice"
MAX_JOBS = charz.MAX_JOBS
RUN_TIMEOUT = 600
BIAS = 10e-6
LOAD = "200f"
PROCESSES = ("tt", "ff", "ss", "fs", "sf")

# Devices by their schematic names
SIZES = {
    "m1a": design.PAIR, "m1b": design.PAIR,
    "m2a": design.CASCODE, "m3a": design.SINK,
    "m2b": design.CASCODE, "m3b": design.SINK,
    "m2r": design.CASCODE, "m3r": design.SINK,
    "m2p": design.CASCODE, "m3p": design.SINK,
    "m6": design.OUTPUT, "mn": design.INVERTER, "mpl": design.LOAD,
}


class StudyError(Exception):
    """A run or its output that cannot give a figure."""


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    vdd: float
    temperature: float

    @property
    def label(self):
        return f"{self.process}, {self.temperature:g} C, {self.vdd:g} V"


SIGNOFF_CASES = [Case(process, process, 1.2, 27) for process in PROCESSES]
COLD_CASES = [Case("ss_cold", "ss", 1.14, -40), Case("sf_cold", "sf", 1.14, -40)]


# Model header
def corner_files(process):
    """Map the tt model files of the mismatch bench onto another process."""
    if process not in PROCESSES:
        raise StudyError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    return {
        "continuous/parameters_fet_tt.spice": f"continuous/parameters_fet_{process}.spice",
        "corners/tt.spice": f"corners/{process}.spice",
        "corners/tt/specialized_cells.spice": f"corners/{process}/specialized_cells.spice",
    }


def header(title, case):
    """Return the nominal model header of charz at the case's process and temperature."""
    root = charz.model_root()
    swaps = {str(root / old): str(root / new) for old, new in corner_files(case.process).items()}
    lines = [f"* {title}, {case.name}: {case.label}"]
    swapped = 0
    for line in charz.header(title, None)[1:]:
        if line.startswith(".include "):
            path = line.split(None, 1)[1]
            if path in swaps:
                line = f".include {swaps[path]}"
                swapped += 1
        elif line.startswith(".temp "):
            line = f".temp {case.temperature:g}"
        lines.append(line)
    if swapped != len(swaps):
        raise StudyError(f"the charz header names {swapped} of the {len(swaps)} process files")
    return lines


def check_models(lines):
    """Fail on an included model file that does not exist."""
    for line in lines:
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1])
            if not path.is_file():
                raise StudyError(f"model file {path} is missing")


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


def bench(netlist, vdd, current=0.0):
    """Return the static bench's surroundings of the block with q low."""
    return [
        f".include {netlist}",
        "xdut vin sw q vdda 0 ibias out csense",
        f"vvin vin 0 {vdd:g}",
        f"vvdda vdda 0 {vdd:g}",
        f"vbias vbias 0 {vdd:g}",
        f"iibias vbias ibias {BIAS:g}",
        "vq q 0 0",
        f"il sw 0 {current:g}",
        f"cload out 0 {LOAD}",
        ".options reltol=1e-6 vntol=1e-9",
        ".nodeset v(xdut.ntop)=0.05 v(out)=0.04",
    ]


def node_vector(node):
    return f"v({node})" if node == "sw" else f"v(xdut.{node})"


# Runs
def ngspice():
    try:
        return charz.ngspice()
    except charz.CharzError as error:
        raise StudyError(str(error)) from None


def parse(text, names):
    try:
        return charz.parse_values(text, names)
    except charz.CharzError as error:
        raise StudyError(str(error)) from None


def simulate(folder, name, text, names, program):
    """Write one deck into its folder, run it and return its printed values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(charz.SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}/{name}.sp: ngspice ran past {RUN_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{folder}/{name}.sp: ngspice exited with {result.returncode}, see {log}")
    try:
        return parse(result.stdout, names)
    except StudyError as error:
        raise StudyError(f"{folder}/{name}.sp: {error} (see {log})") from None


def run_all(tasks, jobs, say):
    """Run {key: callable} at most jobs at a time and return {key: result}."""
    if not 1 <= jobs <= MAX_JOBS:
        raise StudyError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(task): key for key, task in tasks.items()}
        for done, future in enumerate(as_completed(futures), start=1):
            key = futures[future]
            try:
                results[key] = future.result()
            except StudyError as error:
                errors.append(str(error))
                say(f"{key} failed ({done}/{len(tasks)})")
                continue
            say(f"{key} done ({done}/{len(tasks)})")
    if errors:
        raise StudyError("; ".join(sorted(errors)))
    return results


# Figures and tables
def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def table(header_cells, body):
    return charz.table(header_cells, body)


def command_line(module, argv):
    return shlex.join(["python", "-m", module] + list(argv))
