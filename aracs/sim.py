"""ngspice runs of the benches and studies."""

import math
import os
import re
import shutil
import signal
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from aracs import design

MAX_JOBS = 4
PROCESSES = ("tt", "ff", "ss", "fs", "sf")

SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n"
)

# ngspice's own reading of the kit, which the sign-off runs used before the hsa lines
PLAIN_SPICEINIT = (
    "set num_threads=1\n"
    "set norefvalue\n"
    "set numdgt=10\n"
)

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

# Resistor corners. The res_xhigh_po sheet and head values sit in the
# continuous parameter files. The rescap files of the same corner hold only
# diffusion, contact and metal values and the capacitor corner, so they stay.
RESISTORS = {
    "typical": "continuous/parameters_res_nom.spice",
    "high": "continuous/parameters_res_high.spice",
    "low": "continuous/parameters_res_low.spice",
}

# Instance of the block in every deck, with its trim pins on nets trim4 to trim0
DUT_LINE = "xdut vin sw q vdda 0 ibias out trim4 trim3 trim2 trim1 trim0 csense"
RESET_CODE = design.LADDER["reset_code"]
TRIM_BITS = design.TRIM_BITS


def trim_sources(code=RESET_CODE, high="{vdd}"):
    """Return the sources of the trim pins at a code, each bit at 0 V or at high."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
        raise SimError(f"trim code {code!r} is not an integer from 0 to {2 ** TRIM_BITS - 1}")
    return [f"vtrim{bit} trim{bit} 0 {high if (code >> bit) & 1 else 0}" for bit in reversed(range(TRIM_BITS))]


def trim_alters(code, high):
    """Return the control lines that set the trim sources to a code, each bit at 0 V or at high."""
    return [f"alter {source.split()[0]} dc = {source.split()[-1]}" for source in trim_sources(code, high)]


LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class SimError(Exception):
    """A run or its output that cannot give a figure."""


# Model header
def model_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def process_files(process, resistors="typical"):
    """Return MODEL_FILES with the FET files of the tt process and the resistor corner swapped."""
    if process not in PROCESSES:
        raise SimError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if resistors not in RESISTORS:
        raise SimError(f"resistor corner {resistors!r} is not one of {', '.join(RESISTORS)}")
    swaps = {
        "continuous/parameters_fet_tt.spice": f"continuous/parameters_fet_{process}.spice",
        "corners/tt.spice": f"corners/{process}.spice",
        "corners/tt/specialized_cells.spice": f"corners/{process}/specialized_cells.spice",
        RESISTORS["typical"]: RESISTORS[resistors],
    }
    return [swaps.get(name, name) for name in MODEL_FILES]


def header(title, process="tt", temperature=27, seed=None, resistors="typical"):
    """Return the model header as the sign-off tool writes it, mismatch off for the nominal run."""
    root = model_root()
    paths = [root / name for name in process_files(process, resistors)]
    for path in paths:
        if not path.is_file():
            raise SimError(f"model file {path} is missing")
    lines = [
        f"* {title}",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in paths]
    lines += [f".option seed={1 if seed is None else seed}", f".temp {temperature:g}", ""]
    return lines


# Runs
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimError("ngspice is not on PATH")
    return path


def parse_values(text, names):
    """Read the name = value lines of the given names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if name in found:
            raise SimError(f"{name} is printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise SimError(f"{name} has no number: {raw!r}") from None
        if not math.isfinite(value):
            raise SimError(f"{name} is not finite: {raw!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"no value for {', '.join(missing)}")
    return found


def simulate(folder, name, text, names, timeout, spiceinit=SPICEINIT, program=None):
    """Write one deck into its folder, run it and return its printed values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    program = ngspice() if program is None else program

    # Run in a session of its own, so that a time-out ends the whole run and
    # no child is left holding the output pipes open.
    try:
        process = subprocess.Popen([program, "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace",
                                   start_new_session=True)
    except OSError as error:
        raise SimError(f"{folder}/{name}.sp: cannot start {program}: {error}") from None
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        stdout, stderr = process.communicate()
        log.write_text(stdout + stderr)
        raise SimError(f"{folder}/{name}.sp: ngspice ran past {timeout:g} s, see {log}") from None
    log.write_text(stdout + stderr)
    if process.returncode != 0:
        raise SimError(f"{folder}/{name}.sp: ngspice exited with {process.returncode}, see {log}")
    try:
        return parse_values(stdout, names)
    except SimError as error:
        raise SimError(f"{folder}/{name}.sp: {error} (see {log})") from None


def run_all(tasks, jobs, say):
    """Run {key: callable} at most jobs at a time and return {key: result}."""
    if not 1 <= jobs <= MAX_JOBS:
        raise SimError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(task): key for key, task in tasks.items()}
        for done, future in enumerate(as_completed(futures), start=1):
            key = futures[future]
            try:
                results[key] = future.result()
            except SimError as error:
                errors.append(str(error))
                say(f"{key} failed ({done}/{len(tasks)})")
                continue
            say(f"{key} done ({done}/{len(tasks)})")
    if errors:
        raise SimError("; ".join(sorted(errors)))
    return results
