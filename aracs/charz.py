"""Mismatch characterisation bench."""

import argparse
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from aracs import design

MAX_JOBS = 4
RUN_TIMEOUT = 300
TEMPERATURE = 27
SUPPLY = 1.2
BIAS = 10e-6
SINK_DRAIN = 0.4
SWITCH_DROP = 0.025

SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n"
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

XHIGH_PO = "sky130_fd_pr__res_xhigh_po"


class CharzError(Exception):
    """A run or its output that cannot give a figure."""


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str
    low: float
    high: float
    relative: bool = False


# Limits bound what one run may print. A value outside means the bench or its
# stimulus is broken, so the whole command fails instead of averaging it in.
FIGURES = [
    Figure("vsg_diff_mv", "Pair V_SG difference, wells on sources", "mV", -20.0, 20.0),
    Figure("vos_pair_mv", "Pair offset V_B - V_A, wells on A", "mV", -20.0, 20.0),
    Figure("gm_pair_us", "Pair g_m of one device", "uS", 10.0, 1000.0),
    Figure("gm_id_pair", "Pair g_m/I of one device", "1/V", 1.0, 40.0),
    Figure("ratio_pct", "Sink mirror current ratio error", "%", -10.0, 10.0),
    Figure("delta_na", "Sink mirror current difference", "nA", -1000.0, 1000.0),
    Figure("gm_id_sink", "Sink g_m/I", "1/V", 1.0, 40.0),
    Figure("vdsat_sink_mv", "Sink V_DSAT", "mV", 20.0, 1000.0),
    Figure("ron_ohm", "Switch unit R_on", "Ohm", 100.0, 10000.0, relative=True),
    Figure("r_pedestal_ohm", "Pedestal resistor R_P", "Ohm", 10.0, 1.0e6, relative=True),
    Figure("r_ladder_ohm", "Ladder unit", "Ohm", 10.0, 1.0e6, relative=True),
]

# Stimulus read back from each run: the sink reference loop must have settled
STIMULUS = [
    Figure("iref_ua", "Sink reference current", "uA", 9.99, 10.01),
]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


def model_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def run_name(seed):
    return "nominal" if seed is None else f"seed_{seed:02d}"


def fingers(size):
    count = size.get("fingers", 1)
    if not isinstance(count, int) or count < 1:
        raise CharzError(f"finger count {count!r} is not a positive integer")
    return count


def mos_lines(name, size, drain, gate, source, body):
    """One instance per finger, so that each finger draws its own mismatch."""
    model = f"sky130_fd_pr__{size['model']}"
    return [
        f"x{name}_{index} {drain} {gate} {source} {body} {model} "
        f"w={size['w']} l={size['l']} nf=1 mult=1"
        for index in range(fingers(size))
    ]


def res_lines(name, size, top, bottom, body="0"):
    strips = size.get("strips", 1)
    if not isinstance(strips, int) or strips < 1:
        raise CharzError(f"strip count {strips!r} of {name} is not a positive integer")
    parallel = size.get("parallel", 1)
    if not isinstance(parallel, int) or parallel < 1:
        raise CharzError(f"parallel count {parallel!r} of {name} is not a positive integer")
    lines = []
    for branch in range(parallel):
        prefix = f"{name}_{branch}" if parallel > 1 else name
        nodes = [top] + [f"{prefix}_{index}" for index in range(1, strips)] + [bottom]
        lines += [
            f"x{prefix}_{index} {nodes[index]} {nodes[index + 1]} {body} {XHIGH_PO} "
            f"w={size['w']} l={size['l']} mult=1"
            for index in range(strips)
        ]
    return lines


def device_sum(name, size, parameter, vector):
    model = f"sky130_fd_pr__{size['model']}"
    lines = [f"let {vector} = 0"]
    for index in range(fingers(size)):
        lines.append(f"let {vector} = {vector} + @m.x{name}_{index}.m{model}[{parameter}]")
    return lines


def header(bench, seed):
    """Model header as the sign-off tool writes it, mismatch off for the nominal run."""
    root = model_root()
    lines = [
        f"* charz {bench}, {run_name(seed)}, tt, {TEMPERATURE} C",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {root / name}" for name in MODEL_FILES]
    lines += [f".option seed={1 if seed is None else seed}", f".temp {TEMPERATURE}", ""]
    return lines


def pair_bench(source_wells):
    """M1B diode from the rail, M1A on the common gate fed from its source."""
    pair = design.PAIR
    well = "sa" if source_wells else "top"
    lines = [f"vtop top 0 {SUPPLY}"]
    lines += mos_lines("m1b", pair, "g1", "g1", "top", "top")
    lines += mos_lines("m1a", pair, "da", "g1", "sa", well)
    lines += [f"ibiasb g1 0 {BIAS}", f"ibiasa 0 sa {BIAS}", "eda da 0 g1 0 1"]
    lines += [".control", "op"]
    if source_wells:
        lines.append("let vsg_diff_mv = (v(sa) - v(top)) * 1000")
        return lines, ["vsg_diff_mv"]
    lines.append("let vos_pair_mv = (v(sa) - v(top)) * 1000")
    lines += device_sum("m1a", pair, "gm", "gm_pair")
    lines.append("let gm_pair_us = gm_pair * 1e6")
    lines.append(f"let gm_id_pair = gm_pair / {BIAS}")
    return lines, ["vos_pair_mv", "gm_pair_us", "gm_id_pair"]


def mirror_bench():
    """Sink mirror with both drains held; the reference gate is servoed to the bias."""
    sink = design.SINK
    model = f"sky130_fd_pr__{sink['model']}"
    lines = [f"vdref dref 0 {SINK_DRAIN}", f"vdout dout 0 {SINK_DRAIN}"]
    lines += mos_lines("m3r", sink, "dref", "gs", "0", "0")
    lines += mos_lines("m3o", sink, "dout", "gs", "0", "0")

    # Pull the reference drain current out of the gate node against the bias
    lines += [f"iref 0 gs {BIAS}", "fref gs 0 vdref -1", "rgs gs 0 1e12"]

    lines += [".control", "op"]
    lines += [
        "let iref = -i(vdref)",
        "let iout = -i(vdout)",
        "let iref_ua = iref * 1e6",
        "let ratio_pct = (iout / iref - 1) * 100",
        "let delta_na = (iout - iref) * 1e9",
    ]
    lines += device_sum("m3o", sink, "gm", "gm_sink")
    lines.append("let gm_id_sink = gm_sink / iout")
    lines.append(f"let vdsat_sink_mv = @m.xm3o_0.m{model}[vdsat] * 1000")
    return lines, ["ratio_pct", "delta_na", "gm_id_sink", "vdsat_sink_mv", "iref_ua"]


def switch_bench():
    unit = {"model": design.SWITCH["model"], "w": design.SWITCH["w"],
            "l": design.SWITCH["l"], "fingers": design.SWITCH["fingers_per_unit"]}
    lines = [f"vsws sws 0 {SUPPLY}", f"vswd swd 0 {SUPPLY - SWITCH_DROP}"]
    lines += mos_lines("sw", unit, "swd", "0", "sws", "sws")
    lines += [".control", "op", f"let ron_ohm = {SWITCH_DROP} / i(vswd)"]
    return lines, ["ron_ohm"]


def resistor_bench():
    """Bias current into each resistor, low end and substrate at ground."""
    lines = [f"irp 0 rp {BIAS}"]
    lines += res_lines("rp", design.PEDESTAL_RES, "rp", "0")
    lines.append(f"irl 0 rl {BIAS}")
    lines += res_lines("rl", design.LADDER, "rl", "0")
    lines += [".control", "op",
              f"let r_pedestal_ohm = v(rp) / {BIAS}",
              f"let r_ladder_ohm = v(rl) / {BIAS}"]
    return lines, ["r_pedestal_ohm", "r_ladder_ohm"]


# Each structure has its own deck, so its draws for a seed do not move
# when another structure changes.
BENCHES = {
    "pair": lambda: pair_bench(source_wells=False),
    "pair_wells": lambda: pair_bench(source_wells=True),
    "mirror": mirror_bench,
    "switch": switch_bench,
    "resistors": resistor_bench,
}


def deck(bench, seed):
    """Netlist of one bench; seed None is the nominal run."""
    body, names = BENCHES[bench]()
    lines = header(bench, seed) + body
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def parse_values(text, names):
    """Read the name = value lines of the given names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if name in found:
            raise CharzError(f"{name} is printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise CharzError(f"{name} has no number: {raw!r}") from None
        if not math.isfinite(value):
            raise CharzError(f"{name} is not finite: {raw!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharzError(f"no value for {', '.join(missing)}")
    return found


def check_limits(values, figures):
    for figure in figures:
        value = values[figure.name]
        if not figure.low <= value <= figure.high:
            raise CharzError(
                f"{figure.name} = {value:g} {figure.unit} is outside "
                f"{figure.low:g} to {figure.high:g}")


def spread(samples, relative=False):
    """Mean and sample standard deviation, sigma in percent of the mean if relative."""
    values = [float(value) for value in samples]
    if len(values) < 2:
        raise CharzError(f"sigma needs at least 2 samples, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise CharzError("a sample is not finite")
    mean = math.fsum(values) / len(values)
    sigma = statistics.stdev(values)
    if relative:
        if mean <= 0:
            raise CharzError(f"relative sigma needs a positive mean, got {mean:g}")
        sigma = sigma / mean * 100
    return mean, sigma


def summarise(nominal, samples):
    """One row per figure from the nominal values and a {seed: values} map."""
    seeds = sorted(samples)
    rows = []
    for figure in FIGURES:
        for seed in [None] + seeds:
            values = nominal if seed is None else samples[seed]
            if figure.name not in values:
                raise CharzError(f"{run_name(seed)} has no value for {figure.name}")
        mean, sigma = spread([samples[seed][figure.name] for seed in seeds], figure.relative)
        rows.append({
            "figure": figure,
            "nominal": nominal[figure.name],
            "mean": mean,
            "sigma": sigma,
            "sigma_unit": "%" if figure.relative else figure.unit,
            "seeds": len(seeds),
        })
    return rows


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise CharzError("ngspice is not on PATH")
    return path


def run(seed, out, program):
    """Write one run folder, simulate its decks in turn and return the checked values."""
    folder = out / run_name(seed)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    values = {}
    for bench in BENCHES:
        text, names = deck(bench, seed)
        (folder / f"{bench}.sp").write_text(text)
        log = folder / f"{bench}.log"
        try:
            result = subprocess.run([program, "-b", f"{bench}.sp"], cwd=folder,
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise CharzError(f"{folder}/{bench}.sp: ngspice ran past {RUN_TIMEOUT} s") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise CharzError(f"{folder}/{bench}.sp: ngspice exited with {result.returncode}, see {log}")
        try:
            values.update(parse_values(result.stdout, names))
        except CharzError as error:
            raise CharzError(f"{folder}/{bench}.sp: {error} (see {log})") from None
    missing = [f.name for f in FIGURES + STIMULUS if f.name not in values]
    if missing:
        raise CharzError(f"{folder}: no bench prints {', '.join(missing)}")
    try:
        check_limits(values, FIGURES + STIMULUS)
    except CharzError as error:
        raise CharzError(f"{folder}: {error}") from None
    return values


def characterise(seeds, out, jobs=MAX_JOBS):
    """Run the nominal deck and one deck per seed, at most jobs at a time."""
    if seeds < 2:
        raise CharzError(f"--seeds must be at least 2, got {seeds}")
    if not 1 <= jobs <= MAX_JOBS:
        raise CharzError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    root = model_root()
    for name in MODEL_FILES:
        if not (root / name).is_file():
            raise CharzError(f"model file {root / name} is missing")
    program = ngspice()
    out = Path(out)
    runs = [None] + list(range(1, seeds + 1))
    results = {}
    errors = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run, seed, out, program): seed for seed in runs}
        for done, future in enumerate(as_completed(futures), start=1):
            seed = futures[future]
            try:
                results[seed] = future.result()
            except CharzError as error:
                errors.append(str(error))
                print(f"charz: {run_name(seed)} failed ({done}/{len(runs)})", flush=True)
                continue
            print(f"charz: {run_name(seed)} done ({done}/{len(runs)})", flush=True)
    if errors:
        raise CharzError("; ".join(sorted(errors)))
    nominal = results.pop(None)
    return summarise(nominal, results)


def number(value):
    return f"{value:.4g}"


def table(header, body):
    """reStructuredText simple table."""
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, format_line(header), rule] + [format_line(line) for line in body] + [rule])


def results_table(rows):
    body = [[
        row["figure"].label,
        f"{number(row['nominal'])} {row['figure'].unit}",
        f"{number(row['mean'])} {row['figure'].unit}",
        f"{number(row['sigma'])} {row['sigma_unit']}",
        str(row["seeds"]),
    ] for row in rows]
    return table(["Figure", "Nominal", "Mean", "Sigma", "Seeds"], body)


def bench_table():
    pair = design.PAIR
    sink = design.SINK
    unit = design.SWITCH
    pedestal = design.PEDESTAL_RES
    ladder = design.LADDER
    bias = f"{BIAS * 1e6:g} uA"

    def size(part):
        return f"{part['w']:g} / {part['l']:g}"

    body = [
        ["pair", f"M1A, M1B {pair['model']}", f"{fingers(pair)} each", size(pair),
         f"{bias} each, wells at {SUPPLY} V"],
        ["pair_wells", f"M1A, M1B {pair['model']}", f"{fingers(pair)} each", size(pair),
         f"{bias} each, M1A well on its source"],
        ["mirror", f"two sinks {sink['model']}", f"{fingers(sink)} each", size(sink),
         f"{bias}, drains at {SINK_DRAIN} V"],
        ["switch", f"one unit {unit['model']}", str(unit["fingers_per_unit"]), size(unit),
         f"V_SG {SUPPLY} V, V_SD {SWITCH_DROP * 1000:g} mV"],
        ["resistors", "R_P res_xhigh_po", str(pedestal.get("strips", 1) * pedestal.get("parallel", 1)), size(pedestal),
         f"{bias}, low end at ground"],
        ["resistors", "ladder unit res_xhigh_po", str(ladder.get("strips", 1)), size(ladder),
         f"{bias}, low end at ground"],
    ]
    return table(["Bench", "Devices", "Fingers or strips", "W / L (um)", "Operating point"], body)


def document(rows, command, started, elapsed):
    stamp = started.strftime("%Y-%m-%d %H:%M UTC")
    seeds = rows[0]["seeds"]
    return f"""Mismatch characterisation
=========================

The offset budget takes its mismatch figures from the table below. They come
from ngspice at tt and {TEMPERATURE} C with the kit's mismatch switch on
(``MC_MM_SWITCH=1``), one run per seed with ``.option seed=N`` for seeds 1 to {seeds}.
The nominal column is one more run with the switch off. Sigma is the sample
standard deviation over the seeds, and for resistances it is given in percent
of the mean.

The table was made by ``{command}``
on {stamp}, and the {seeds + 1} runs took {elapsed:.0f} s. To repeat it, you run the
same command from the repository root. Each run folder under the output folder
(``nominal``, ``seed_01`` and so on) holds one deck and one log per bench.

Benches
-------

{bench_table()}

In the pair benches M1B is diode-connected from the {SUPPLY} V rail, and M1A sits
on the common gate with its drain held at the gate voltage and its source fed
from an ideal current source. The reference sink of the mirror has its gate
servoed until it carries the bias with its drain held, so both sinks see the
same drain voltage. The resistors have their substrate at ground.

Every finger is a separate kit instance, so that each finger draws its own
mismatch. The kit scales its mismatch term by the subcircuit parameter ``mult``
and not by ``m``, so ``m`` is never used. Each bench is a deck of its own, so the
draws of one bench for a seed do not change when another bench changes.

The pair's offset between B and A with both wells on A is smaller than its V_SG
difference, because the source of M1A then moves against its well and the body
effect takes up part of the threshold difference (by the slope factor n in weak
inversion). The block ties both wells to A, so the offset budget uses that row.

Results
-------

{results_table(rows)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.charz",
                                     description="Mismatch figures for the offset budget.")
    parser.add_argument("--seeds", type=int, default=40, help="seeds 1 to N (default 40)")
    parser.add_argument("--out", default="build/charz", help="run folders (default build/charz)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, 1 to {MAX_JOBS}")
    parser.add_argument("--doc", default="doc/charz.rst", help="table written here (default doc/charz.rst)")
    args = parser.parse_args(argv)

    given = sys.argv[1:] if argv is None else list(argv)
    command = shlex.join(["python", "-m", "aracs.charz"] + given)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    print(f"charz: {args.seeds} seeds and the nominal run into {args.out}", flush=True)
    try:
        rows = characterise(args.seeds, args.out, args.jobs)
    except CharzError as error:
        print(f"charz: error: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - clock

    print(results_table(rows))
    doc = Path(args.doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(document(rows, command, started, elapsed))
    print(f"charz: wrote {doc} after {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
