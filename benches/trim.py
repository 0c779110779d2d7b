"""Trim bench of the current sensor."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Put the project root on the path, because running benches/trim.py puts only benches/ there
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aracs import calibrate, design, sim  # noqa: E402
from aracs.printed import PrintError, printed  # noqa: E402

STATIC = ROOT / "benches" / "static.sp"
TITLE = "* csense trim bench"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
SWEEP = "dc il 0 0.1 0.01"
POINTS = 11
STEP_A = 0.01
READINGS = ("v0_v", "v100_v", "gain_vpa")
TARGET_VPA = calibrate.TARGET_VPA
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Undefined parameter|"
                        r"Unable to open|Timestep too small")
VDD_PARAM = re.compile(r"(?i)^\s*\.param\s+vdd\s*=\s*\S+\s*$")


class BenchError(Exception):
    """A deck, run or reading that cannot give the bench's figures."""


class RunFailed(BenchError):
    """An ngspice run that exited with a status of its own."""

    def __init__(self, message, status):
        super().__init__(message)
        self.status = status


def say(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


# Deck
def circuit(static_text):
    """Return the static bench's lines between its comment header and .control.

    The bench's own .param vdd is dropped, because the last definition wins and it would
    override the corner's supply in the header.
    """
    lines = static_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the static bench does not begin with a title line")

    # Skip the title and the comment header
    start = 1
    while start < len(lines) and (not lines[start].strip() or lines[start].lstrip().startswith("*")):
        start += 1

    # Take everything up to .control
    stops = [number for number in range(start, len(lines)) if lines[number].strip().lower() == ".control"]
    if not stops:
        raise BenchError("the static bench has no .control line")
    body = [line for line in lines[start:stops[0]] if not VDD_PARAM.match(line)]

    # Check the reset code's trim sources
    stripped = [line.strip() for line in body]
    for source in sim.trim_sources(sim.RESET_CODE):
        count = stripped.count(source)
        if count != 1:
            raise BenchError(f"the static bench holds the trim source {source!r} {count} times, not once")
    if any(re.match(r"(?i)\s*\.param\b.*\bvdd\s*=", line) for line in body):
        raise BenchError("the static bench defines vdd in a .param line with other parameters")
    return body


def sweep(prefix):
    """Return the control lines of one sweep, its point check and its printed readings."""
    last = POINTS - 1
    return [
        SWEEP,
        "let points = length(v(out))",
        f"if points < {POINTS}",
        f'  echo "trim: the {prefix} sweep stopped after $&points of {POINTS} points"',
        "  quit 1",
        "end",
        f"let il_a = vector({POINTS}) * {STEP_A}",
        f"let x = il_a[1,{last}]",
        f"let y = v(out)[1,{last}]",
        "let xm = mean(x)",
        "let ym = mean(y)",
        f"let {prefix}_v0_v = v(out)[0]",
        f"let {prefix}_v100_v = v(out)[{last}]",
        f"let {prefix}_gain_vpa = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))",
    ] + [f"print {prefix}_{name}" for name in READINGS]


def control(code=None, vdd=None):
    """Return the control section: the reset sweep, then the sweep at code if one is given."""
    lines = [
        ".control",
        "* Newton alone at every point, then leave HSPICE mode so that each point starts from the last",
        "optran 1 0 0 0 1u 0",
        "unset ngbehavior",
        'echo "*ng_script" > compat.cir',
        "source compat.cir",
    ]
    lines += sweep("reset")
    if code is not None:
        lines += sim.trim_alters(code, repr(vdd))
        lines += sweep("chosen")
    return lines + [".endc", ".end"]


def deck(header, netlist, body, code=None, vdd=None):
    """Return a whole deck, the circuit text the same for every code."""
    lines = [TITLE, f'.include "{header}"', f'.include "{netlist}"', *body, *control(code, vdd)]
    return "\n".join(lines) + "\n"


# Readings
def read_values(text, prefix):
    """Read prefix_v0_v, prefix_v100_v and prefix_gain_vpa, each printed exactly once."""
    names = [f"{prefix}_{name}" for name in READINGS]
    try:
        lines = printed(text, names)
    except PrintError as error:
        raise BenchError(str(error)) from None
    found = {}
    for name, (_, raw) in lines.items():
        try:
            value = float(raw)
        except ValueError:
            raise BenchError(f"{name} has no number: {raw!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {raw!r}")
        found[name] = value
    return {name: found[f"{prefix}_{name}"] for name in READINGS}


def check_repeat(first, second):
    """Fail unless the second run's reset readings equal the first run's exactly."""
    differ = [name for name in READINGS if first[name] != second[name]]
    if differ:
        pairs = ", ".join(f"{name} {first[name]!r} then {second[name]!r}" for name in differ)
        raise BenchError(f"the second run does not repeat the reset readings ({pairs}), "
                         "so the two runs do not see the same circuit")


def figures(result, reset, chosen):
    """Return the bench's figures from the calibration and the two sweeps' readings."""
    slope = chosen["gain_vpa"]
    if not slope > 0:
        raise BenchError(f"the slope at code {result.code} is {slope!r} V/A, not positive")
    return {
        "code": result.code,
        "trimmed_error_pct": (slope / TARGET_VPA - 1) * 100,
        "trimmed_gain_vpa": slope,
        "trimmed_zero_ma": chosen["v0_v"] / slope * 1000,
        "reset_gain_vpa": reset["gain_vpa"],
        "reset_gain_error_pct": (reset["gain_vpa"] / TARGET_VPA - 1) * 100,
        "predicted_error_pct": result.predicted_error_pct,
        "in_range": int(result.in_range),
    }


def format_figure(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"


# Runs
def run(folder, name, text):
    """Write a deck into the folder, run ngspice on it and return its output."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    say(f"running {path}")
    try:
        done = subprocess.run([program, "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"cannot start {program}: {error}") from None

    # Keep stderr apart, so that a message cannot land inside a printed number
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        status = done.returncode if done.returncode > 0 else 128 - done.returncode
        stops = [line.strip() for line in done.stdout.splitlines() if line.startswith("trim: ")]
        raise RunFailed(f"ngspice exited with {done.returncode} on {path}{': ' + stops[0] if stops else ''}, "
                        f"see {log}", status)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"ngspice reported {errors[0]!r} on {path}, see {log}")
    return done.stdout


def settings():
    """Return the run folder, header, netlist and supply from the environment."""
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise BenchError(f"{name} {path} is not a file")
    if not any(VDD_PARAM.match(line) for line in header.read_text(errors="replace").splitlines()):
        raise BenchError(f"the header {header} has no .param vdd line")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD is not a positive supply: {os.environ['SIGNOFF_VDD']!r}")
    return folder, header, netlist, vdd


def bench():
    folder, header, netlist, vdd = settings()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    say(f"corner {corner}, process {os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd:g} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C, mismatch seed {seed}, in {folder}")
    body = circuit(STATIC.read_text())
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Read the reset code
    say(f"run 1: sweep at the reset code {design.LADDER['reset_code']}")
    reset = read_values(run(folder, "reset", deck(header, netlist, body)), "reset")
    say(f"run 1: v0 {reset['v0_v']!r} V, v100 {reset['v100_v']!r} V, slope {reset['gain_vpa']!r} V/A")

    # Choose the code
    result = calibrate.calibrate(reset["v0_v"], reset["v100_v"])
    say(calibrate.summary(result))

    # Repeat the reset sweep, then sweep the chosen code
    say(f"run 2: reset sweep again, then code {result.code}")
    text = run(folder, "chosen", deck(header, netlist, body, result.code, vdd))
    repeat = read_values(text, "reset")
    chosen = read_values(text, "chosen")
    check_repeat(reset, repeat)
    say("run 2: the reset readings repeat exactly")
    say(f"run 2: code {result.code} reads v0 {chosen['v0_v']!r} V, slope {chosen['gain_vpa']!r} V/A")

    # Report the figures
    for name, value in figures(result, reset, chosen).items():
        print(format_figure(name, value), flush=True)
    if not result.in_range:
        print(f"trim: out of range: {result.reason}", flush=True)


def main():
    try:
        bench()
    except RunFailed as error:
        say(str(error))
        return error.status
    except (BenchError, calibrate.CalibrationError, sim.SimError) as error:
        say(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
