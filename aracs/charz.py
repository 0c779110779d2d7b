"""Mismatch characterisation bench."""

import argparse
import math
import shlex
import statistics
import sys
import textwrap
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

from scipy.stats import f as f_distribution

from aracs import design, sim
from aracs.model import measured, transfer
from aracs.sim import SPICEINIT, ngspice

MAX_JOBS = sim.MAX_JOBS
RUN_TIMEOUT = 300
TEMPERATURE = 27
SUPPLY = 1.2
BIAS = 10e-6
SINK_DRAIN = 0.4
SWITCH_DROP = 0.025
PEDESTAL_DROP = 0.0206    # near B under A at zero current, 20.3 mV at tt
DRIVER_INN = 0.60         # vcc, C's level
DRIVER_OUT = 0.82         # g1 at tt
DRIVER_SERVO = 1e4
RX_CURRENT = 1e-6
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"

# Comparison of the hsa and the default reading
SETTINGS = {"hsa": sim.SPICEINIT, "plain": sim.PLAIN_SPICEINIT}
TEST_LEVEL = 0.01
NOMINAL_DIGITS = 5
NOMINAL_FLOOR = 1e-6


class CharzError(sim.SimError):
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
    Figure("vos_vin_mv", "Pair offset V_B - V_sp, wells on vin", "mV", -20.0, 20.0),
    Figure("gm_pair_us", "Pair g_m of one device, wells on vin", "uS", 10.0, 1000.0),
    Figure("gm_id_pair", "Pair g_m/I of one device, wells on vin", "1/V", 1.0, 40.0),
    Figure("slope_pair", "Pair slope factor n, wells on vin", "V/V", 1.0, 2.0),
    Figure("vos_pair_mv", "Pair offset V_B - V_A, wells on A", "mV", -20.0, 20.0),
    Figure("vsg_diff_mv", "Pair V_SG difference, wells on sources", "mV", -20.0, 20.0),
    Figure("ratio_pct", "Sink mirror current ratio error", "%", -10.0, 10.0),
    Figure("delta_na", "Sink mirror current difference", "nA", -1000.0, 1000.0),
    Figure("gm_id_sink", "Sink g_m/I", "1/V", 1.0, 40.0),
    Figure("vdsat_sink_mv", "Sink V_DSAT", "mV", 20.0, 1000.0),
    Figure("ron_ohm", "Switch unit R_on", "Ohm", 100.0, 10000.0, relative=True),
    Figure("r_replica_ohm", "Replica pedestal R_p", "Ohm", 100.0, 1.0e5, relative=True),
    Figure("r_ladder_ohm", "Ladder unit", "Ohm", 10.0, 1.0e6, relative=True),
    Figure("r_x_ohm", "Driver resistor R_x", "Ohm", 1.0e3, 1.0e6, relative=True),
    Figure("vos_driver_mv", "Driver offset V_inp - V_inn", "mV", -20.0, 20.0),
    Figure("gm_driver_input_us", "Driver g_m of one input", "uS", 1.0, 100.0),
    Figure("gm_driver_load_us", "Driver g_m of one load", "uS", 1.0, 100.0),
    Figure("i_driver_ua", "Driver tail current", "uA", 0.2, 5.0),
]

# Stimulus read back from each run: the sink reference loop and the driver's servo must have settled
STIMULUS = [
    Figure("iref_ua", "Sink reference current", "uA", 9.99, 10.01),
    Figure("out_driver_v", "Driver output", "V", DRIVER_OUT - 1e-4, DRIVER_OUT + 1e-4),
]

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
    return sim.header(f"charz {bench}, {run_name(seed)}, tt, {TEMPERATURE} C", "tt", TEMPERATURE, seed)


def pair_bench(wells):
    """M1B diode-connected, M1A on the common gate with its drain at the gate and its source fed."""
    if wells not in ("vin", "a", "sources"):
        raise CharzError(f"pair wells {wells!r} are not vin, a or sources")
    pair = design.PAIR
    lines = [f"vtop top 0 {SUPPLY}"]

    # Hold M1B's source the pedestal drop below the wells
    if wells == "vin":
        lines.append(f"vsp top sp {PEDESTAL_DROP}")
        lines += mos_lines("m1b", pair, "g1", "g1", "sp", "top")
        lines += mos_lines("m1a", pair, "da", "g1", "sa", "top")
    else:
        lines += mos_lines("m1b", pair, "g1", "g1", "top", "top")
        lines += mos_lines("m1a", pair, "da", "g1", "sa", "sa" if wells == "sources" else "top")
    lines += [f"ibiasb g1 0 {BIAS}", f"ibiasa 0 sa {BIAS}", "eda da 0 g1 0 1"]
    lines += [".control", "op"]

    if wells == "sources":
        lines.append("let vsg_diff_mv = (v(sa) - v(top)) * 1000")
        return lines, ["vsg_diff_mv"]
    if wells == "a":
        lines.append("let vos_pair_mv = (v(sa) - v(top)) * 1000")
        return lines, ["vos_pair_mv"]
    lines.append("let vos_vin_mv = (v(sa) - v(sp)) * 1000")
    lines += device_sum("m1a", pair, "gm", "gm_pair")
    lines += device_sum("m1a", pair, "gmbs", "gmb_pair")
    lines.append("let gm_pair_us = gm_pair * 1e6")
    lines.append(f"let gm_id_pair = gm_pair / {BIAS}")
    lines.append("let slope_pair = (gm_pair + gmb_pair) / gm_pair")
    return lines, ["vos_vin_mv", "gm_pair_us", "gm_id_pair", "slope_pair"]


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


def replica_lines(top, gate, low):
    """The replica pedestal as the schematic draws it, chains of single fingers with the well on the low end."""
    finger = {"model": design.REPLICA["model"], "w": design.REPLICA["w"], "l": design.REPLICA["l"], "fingers": 1}
    stages = design.REPLICA["series"]
    chains = design.REPLICA_CHAINS
    if not isinstance(stages, int) or stages < 1:
        raise CharzError(f"replica series count {stages!r} is not a positive integer")
    if not isinstance(chains, int) or chains < 1:
        raise CharzError(f"replica chain count {chains!r} is not a positive integer")
    model = f"sky130_fd_pr__{finger['model']}"
    lines = []
    for chain in range(chains):
        joints = [top] + [f"rp{chain}_{stage}" for stage in range(1, stages)] + [low]
        lines += [
            f"xmr{chain}_{stage} {joints[stage + 1]} {gate} {joints[stage]} {low} {model} "
            f"w={finger['w']} l={finger['l']} nf=1 mult=1"
            for stage in range(stages)
        ]
    return lines


def replica_bench():
    """Replica from the rail with the gates low, the bias pulled out of its low end."""
    lines = [f"vtop top 0 {SUPPLY}", "vq q 0 0", f"isp sp 0 {BIAS}"]
    lines += replica_lines("top", "q", "sp")
    lines += [".control", "op", f"let r_replica_ohm = (v(top) - v(sp)) / {BIAS}"]
    return lines, ["r_replica_ohm"]


def resistor_bench():
    """Bias current into the ladder unit, low end and substrate at ground."""
    lines = [f"irl 0 rl {BIAS}"]
    lines += res_lines("rl", design.LADDER, "rl", "0")
    lines += [".control", "op", f"let r_ladder_ohm = v(rl) / {BIAS}"]
    return lines, ["r_ladder_ohm"]


def rx_bench():
    """A small current into rx, its low end at vcc's level over the grounded substrate as in the block."""
    lines = [f"vrxl rxl 0 {DRIVER_INN}", f"irx 0 rxh {RX_CURRENT}"]
    lines += res_lines("rx", design.DRIVER_RES, "rxh", "rxl")
    lines += [".control", "op", f"let r_x_ohm = (v(rxh) - v(rxl)) / {RX_CURRENT}"]
    return lines, ["r_x_ohm"]


def driver_bench():
    """The g1 driver alone, out held at g1's level by a servo on inp, inn at vcc's level."""
    first, load = design.DRIVER_INPUT, design.DRIVER_LOAD
    lines = [f"vdda vdda 0 {SUPPLY}", f"vinn inn 0 {DRIVER_INN}", f"vset set 0 {DRIVER_OUT}"]
    lines += mos_lines("mda", first, "oa", "inp", "tail", "0")
    lines += mos_lines("mdb", first, "out", "inn", "tail", "0")
    lines += mos_lines("mla", load, "oa", "oa", "vdda", "vdda")
    lines += mos_lines("mlb", load, "out", "oa", "vdda", "vdda")
    lines += res_lines("rt", design.DRIVER_TAIL_RES, "tail", "0")

    # Servo inp until out sits at g1's level; out misses it by V_os over the servo gain
    lines.append(f"einp inp inn set out {DRIVER_SERVO:g}")

    lines += [".control", "op"]
    lines += [
        "let vos_driver_mv = (v(inp) - v(inn)) * 1000",
        "let out_driver_v = v(out)",
        "let i_driver_ua = -i(vdda) * 1e6",
    ]
    lines += device_sum("mda", first, "gm", "gm_input")
    lines += device_sum("mla", load, "gm", "gm_load")
    lines += ["let gm_driver_input_us = gm_input * 1e6", "let gm_driver_load_us = gm_load * 1e6"]
    return lines, ["vos_driver_mv", "gm_driver_input_us", "gm_driver_load_us", "i_driver_ua", "out_driver_v"]


# Each structure has its own deck, so its draws for a seed do not move
# when another structure changes.
BENCHES = {
    "pair_vin": lambda: pair_bench("vin"),
    "pair_a": lambda: pair_bench("a"),
    "pair_sources": lambda: pair_bench("sources"),
    "mirror": mirror_bench,
    "switch": switch_bench,
    "replica": replica_bench,
    "resistors": resistor_bench,
    "rx": rx_bench,
    "driver": driver_bench,
}


def deck(bench, seed):
    """Netlist of one bench; seed None is the nominal run."""
    body, names = BENCHES[bench]()
    lines = header(bench, seed) + body
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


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


def run(seed, out, program, spiceinit=SPICEINIT):
    """Simulate the decks of one run folder in turn and return the checked values."""
    folder = Path(out) / run_name(seed)
    values = {}
    for bench in BENCHES:
        text, names = deck(bench, seed)
        values.update(sim.simulate(folder, bench, text, names, RUN_TIMEOUT, spiceinit, program))
    missing = [f.name for f in FIGURES + STIMULUS if f.name not in values]
    if missing:
        raise CharzError(f"{folder}: no bench prints {', '.join(missing)}")
    try:
        check_limits(values, FIGURES + STIMULUS)
    except CharzError as error:
        raise CharzError(f"{folder}: {error}") from None
    return values


def say(text):
    print(f"charz: {text}", flush=True)


def characterise(seeds, out, jobs=MAX_JOBS, spiceinit=SPICEINIT, label=None):
    """Run the nominal deck and one deck per seed, at most jobs at a time."""
    if seeds < 2:
        raise CharzError(f"--seeds must be at least 2, got {seeds}")
    if not 1 <= jobs <= MAX_JOBS:
        raise CharzError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    for bench in BENCHES:
        deck(bench, None)
    program = ngspice()
    runs = [None] + list(range(1, seeds + 1))
    tasks = {run_name(seed): partial(run, seed, out, program, spiceinit) for seed in runs}
    report = say if label is None else (lambda text: say(f"{label} {text}"))
    results = sim.run_all(tasks, jobs, report)
    return summarise(results[run_name(None)], {seed: results[run_name(seed)] for seed in runs[1:]})


# Comparison of two settings
def f_bounds(seeds_first, seeds_second, level=TEST_LEVEL):
    """Return the two-sided F bounds of the variance ratio at the given level."""
    low = f_distribution.ppf(level / 2, seeds_first - 1, seeds_second - 1)
    high = f_distribution.ppf(1 - level / 2, seeds_first - 1, seeds_second - 1)
    return float(low), float(high)


def nominals_agree(first, second, digits=NOMINAL_DIGITS, floor=NOMINAL_FLOOR):
    """Return whether two values agree to the given significant digits, or within floor near zero."""
    difference = abs(first - second)
    if difference <= floor:
        return True
    largest = max(abs(first), abs(second))
    return difference <= 0.5 * 10 ** (math.floor(math.log10(largest)) - (digits - 1))


def row_field(row, name, key):
    if not isinstance(row, dict) or key not in row:
        raise CharzError(f"{name}: row has no {key}")
    value = row[key]
    if key == "seeds":
        if isinstance(value, bool) or not isinstance(value, int) or value < 2:
            raise CharzError(f"{name}: seeds must be an integer of at least 2, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharzError(f"{name}: {key} is not a finite number: {value!r}")
    if key == "sigma" and value <= 0:
        raise CharzError(f"{name}: sigma must be positive to compare, got {value!r}")
    return float(value)


def rows_by_name(rows, setting):
    if not isinstance(rows, list):
        raise CharzError(f"{setting}: expected a list of rows, got {type(rows).__name__}")
    found = {}
    for row in rows:
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(figure, Figure):
            raise CharzError(f"{setting}: row without a figure: {row!r}")
        if figure.name in found:
            raise CharzError(f"{setting}: {figure.name} appears twice")
        found[figure.name] = row
    missing = [figure.name for figure in FIGURES if figure.name not in found]
    if missing:
        raise CharzError(f"{setting}: no row for {', '.join(missing)}")
    return found


def compare(hsa, plain):
    """Return one row per figure with both nominals and sigmas, the sigma ratio and the verdicts."""
    tables = [rows_by_name(rows, setting) for setting, rows in zip(SETTINGS, (hsa, plain))]
    compared = []
    for figure in FIGURES:
        first, second = [{key: row_field(table[figure.name], f"{setting} {figure.name}", key)
                          for key in ("nominal", "sigma", "seeds")}
                         for setting, table in zip(SETTINGS, tables)]
        low, high = f_bounds(first["seeds"], second["seeds"])
        ratio = first["sigma"] / second["sigma"]
        compared.append({
            "figure": figure,
            "nominals": (first["nominal"], second["nominal"]),
            "sigmas": (first["sigma"], second["sigma"]),
            "seeds": (first["seeds"], second["seeds"]),
            "sigma_unit": "%" if figure.relative else figure.unit,
            "ratio": ratio,
            "bounds": (low, high),
            "within": low <= ratio * ratio <= high,
            "agrees": nominals_agree(first["nominal"], second["nominal"]),
        })
    return compared


def comparison_fails(rows):
    """Return the names of the figures whose sigma or nominal fails the comparison."""
    return [row["figure"].name for row in rows if not (row["within"] and row["agrees"])]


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
    replica = design.REPLICA
    ladder = design.LADDER
    first, load, tail, rx = design.DRIVER_INPUT, design.DRIVER_LOAD, design.DRIVER_TAIL_RES, design.DRIVER_RES
    bias = f"{BIAS * 1e6:g} uA"
    pair_devices = f"M1A, M1B {pair['model']}"
    pair_fingers = f"{fingers(pair)} each"

    def size(part):
        return f"{part['w']:g} / {part['l']:g}"

    body = [
        ["pair_vin", pair_devices, pair_fingers, size(pair),
         f"{bias} each, wells at {SUPPLY:g} V, M1B source {PEDESTAL_DROP * 1000:g} mV below"],
        ["pair_a", pair_devices, pair_fingers, size(pair),
         f"{bias} each, wells and M1B source at {SUPPLY:g} V"],
        ["pair_sources", pair_devices, pair_fingers, size(pair),
         f"{bias} each, each well on its own source"],
        ["mirror", f"two sinks {sink['model']}", f"{fingers(sink)} each", size(sink),
         f"{bias}, drains at {SINK_DRAIN} V"],
        ["switch", f"one unit {unit['model']}", str(unit["fingers_per_unit"]), size(unit),
         f"V_SG {SUPPLY:g} V, V_SD {SWITCH_DROP * 1000:g} mV"],
        ["replica", f"R_p {replica['model']}",
         f"{design.REPLICA_CHAINS} x {replica['series']}", size(replica),
         f"{bias} out of sp, gates at 0 V, wells on sp"],
        ["resistors", "ladder unit res_xhigh_po", str(ladder.get("strips", 1)), size(ladder),
         f"{bias}, low end at ground"],
        ["rx", "R_x res_xhigh_po", str(rx.get("strips", 1)), size(rx),
         f"{RX_CURRENT * 1e6:g} uA, low end at {DRIVER_INN:g} V, substrate at ground"],
        ["driver", f"MDA, MDB {first['model']}", f"{fingers(first)} each", size(first),
         f"inn at {DRIVER_INN:g} V, out held at {DRIVER_OUT:g} V"],
        ["", f"MLA, MLB {load['model']}", f"{fingers(load)} each", size(load), f"sources at {SUPPLY:g} V"],
        ["", "tail rt res_xhigh_po", str(tail.get("strips", 1)), size(tail), "tail to ground"],
    ]
    return table(["Bench", "Devices", "Fingers or strips", "W / L (um)", "Operating point"], body)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=80, break_on_hyphens=False)


def spiceinit_block(text):
    return "\n".join(f"   {line}" for line in text.splitlines())


def sigma_table(compared):
    body = [[
        row["figure"].label,
        f"{number(row['sigmas'][0])} {row['sigma_unit']}",
        f"{number(row['sigmas'][1])} {row['sigma_unit']}",
        f"{row['ratio']:.3f}",
        "within" if row["within"] else "OUTSIDE",
    ] for row in compared]
    return table(["Figure", "Sigma, hsa", "Sigma, default", "Ratio", "Sampling error"], body)


def nominal_table(compared):
    body = [[
        row["figure"].label,
        f"{row['nominals'][0]:.7g} {row['figure'].unit}",
        f"{row['nominals'][1]:.7g} {row['figure'].unit}",
        "agrees" if row["agrees"] else "DIFFERS",
    ] for row in compared]
    return table(["Figure", "Nominal, hsa", "Nominal, default", "Agreement"], body)


def verdict_text(compared):
    outside = [row["figure"].label for row in compared if not row["within"]]
    differs = [row["figure"].label for row in compared if not row["agrees"]]
    if not outside and not differs:
        return "Every sigma lies within sampling error and every nominal agrees."
    sentences = []
    if outside:
        sentences.append(f"These sigmas lie outside sampling error: {', '.join(outside)}.")
    if differs:
        sentences.append(f"These nominals differ: {', '.join(differs)}.")
    return " ".join(sentences)


def comparison_sections(plain, compared):
    low, high = compared[0]["bounds"]
    first, second = compared[0]["seeds"]
    criteria = paragraph(f"""
        A sigma of the hsa setting is within sampling error of the default one when a two-sided
        F-test of equal variances at the 1% level does not reject it. The test takes
        F = (sigma_hsa / sigma_default)^2 with ({first - 1}, {second - 1}) degrees of freedom, which
        must lie between F(0.005) = {low:.4f} and F(0.995) = {high:.4f} (``scipy.stats.f.ppf``), so
        the ratio of the sigmas (hsa over default) must lie between {math.sqrt(low):.4f} and
        {math.sqrt(high):.4f}. For the resistances the test takes the sigmas in percent of the mean.""")
    nominals = paragraph(f"""
        The nominal runs have the mismatch switch off, so both settings must give the same figures
        there, to {NOMINAL_DIGITS} significant digits or within {NOMINAL_FLOOR:g} in the figure's unit,
        whichever is looser. The looser bound matters only for the figures near zero. The command
        exits with 1 when a sigma lies outside sampling error or a nominal differs.""")
    return f"""

Results with the default reading
--------------------------------

These figures come from the same decks with the default setting. They serve
the comparison only.

{results_table(plain)}

Comparison of the settings
--------------------------

{criteria}

{nominals}

{paragraph(verdict_text(compared))}

{sigma_table(compared)}

{nominal_table(compared)}
"""


def document(rows, command, started, elapsed, plain=None, compared=None):
    seeds = rows[0]["seeds"]
    runs = (seeds + 1) * (1 if compared is None else 2)
    settings = ""
    folders = ""
    if compared is not None:
        settings = "\n" + paragraph("""
            The default setting is ngspice's own reading of the kit, the same lines without
            ``set ng_nomodcheck`` and ``set ngbehavior=hsa``. Under hsa the kit's mismatch draws come
            in another order, so the samples of the two settings differ seed by seed, but their spread
            must be the same. The comparison at the end of this page runs every deck with both
            settings.""") + "\n"
        folders = "The hsa runs are in ``hsa`` and the default runs in ``plain`` below the output folder."
    made = paragraph(f"""
        The tables were made by ``{command}`` on {measured.stamp(started)}, and the {runs} runs took
        {elapsed:.0f} s. To repeat them, you run the same command from the repository root. Each run
        folder (``nominal``, ``seed_01`` and so on) holds one deck and one log per bench. {folders}
        The command also writes the budget's terms from the hsa results into section ``charz`` of
        ``aracs/model/measured.json``.""")
    units = design.REPLICA["series"] * design.REPLICA_CHAINS / design.SWITCH["fingers_per_unit"]
    rx_nominal = row_field(rows_by_name(rows, "hsa")["r_x_ohm"], "r_x_ohm", "nominal")
    rx_model = transfer.xhigh_po_resistance(design.DRIVER_RES)
    pair_text = paragraph(f"""
        In the pair benches M1B is diode-connected with its drain sunk by the bias, and M1A sits on
        the common gate with its drain held at the gate voltage and its source fed from an ideal
        current source. The pair_vin bench has the block's connection. Both wells are on the
        {SUPPLY:g} V rail (vin), and an ideal source holds M1B's source {PEDESTAL_DROP * 1000:g} mV
        below it, about where the pedestal puts node B at zero current (20.3 mV at tt). Its offset
        V_B - V_sp is the budget's pair term, and its g_m is the budget's g_m of M1. The pair_a bench
        has M1B's source and both wells on the rail, as the first block had them on node A, and the
        pair_sources bench puts each well on its own source. These two are kept for comparison.""")
    replica_text = paragraph(f"""
        The replica bench draws the pedestal as the schematic does, {design.REPLICA_CHAINS} parallel
        chains of {design.REPLICA['series']} single fingers from the {SUPPLY:g} V rail to sp, with the
        gates at 0 V and the well of every finger on sp, and pulls the bias out of sp. Its figure is
        ({SUPPLY:g} V - V(sp)) / {BIAS * 1e6:g} uA. The nominal comes out about 1% under
        {design.REPLICA_RATIO:g} times the unit's R_on, because the unit is measured with its well on
        its source at a V_SD of {SWITCH_DROP * 1000:g} mV, while the replica's upper fingers have their
        sources above the well and so a lower threshold. Its relative sigma is near the unit's over
        the square root of {units:g}, the number of units that its fingers make.""")
    driver_text = paragraph(f"""
        The driver bench holds the g1 driver alone at the block's levels. MDB's gate (inn) sits at
        {DRIVER_INN:g} V, the level of vcc, and an ideal servo of gain {DRIVER_SERVO:g} moves MDA's gate
        (inp) until the output sits at {DRIVER_OUT:g} V, the level of g1 at tt. The figure V_inp - V_inn
        is the driver's input-referred offset V_os,d. Its nominal is the systematic part, which the block
        shows as x sitting above vcc, and its sigma is the budget's driver term. In the block V_os,d
        drives a current V_os,d / R_x through rx, which M1B carries on top of I_b, so it reads at B as
        V_os,d / (R_x g_m). The rx bench gives R_x with its low end at vcc's level. Its nominal of
        {rx_nominal / 1e3:.1f} kOhm lies {(rx_nominal / rx_model - 1) * 100:.1f}% above the
        {rx_model / 1e3:.1f} kOhm of the model's res_xhigh_po, because the kit's card narrows strips under
        0.69 um and the model leaves that out, so the budget takes R_x from this bench.""")
    body_text = paragraph("""
        With the wells on a fixed rail the pair's offset is smaller than its V_SG difference, because
        the source of M1A moves against its well and the body effect takes up part of the threshold
        difference. The offset is the V_SG difference over the slope factor n = (g_m + g_mb) / g_m,
        so the wells-on-vin and the wells-on-A rows agree, and both sit near 1/n of the
        wells-on-sources row. The three pair benches have the same instances in the same order, so a
        seed draws the same thresholds in each of them.""")
    return f"""Mismatch characterisation
=========================

The offset budget takes its mismatch figures from the table below. They come
from ngspice at tt and {TEMPERATURE} C with the kit's mismatch switch on
(``MC_MM_SWITCH=1``), one run per seed with ``.option seed=N`` for seeds 1 to {seeds}.
The nominal column is one more run with the switch off. Sigma is the sample
standard deviation over the seeds, and for resistances it is given in percent
of the mean.

Every run folder holds a ``.spiceinit`` of its own. The budget's figures come
from the hsa setting, in which ngspice reads every file in its HSPICE
compatibility mode and skips its check of the model parameters:

.. code-block:: text

{spiceinit_block(SETTINGS["hsa"])}
{settings}
{made}

Benches
-------

{bench_table()}

{pair_text}

{replica_text}

The reference sink of the mirror has its gate servoed until it carries the bias
with its drain held, so both sinks see the same drain voltage. The ladder unit
has its substrate at ground.

{driver_text}

Every finger is a separate kit instance, so that each finger draws its own
mismatch. The kit scales its mismatch term by the subcircuit parameter ``mult``
and not by ``m``, so ``m`` is never used. Each bench is a deck of its own, so the
draws of one bench for a seed do not change when another bench changes.

{body_text}

Results
-------

These figures come from the hsa setting, and the offset budget takes them.

{results_table(rows)}{"" if compared is None else comparison_sections(plain, compared)}"""


# Budget terms
def budget_terms(rows, run):
    """Return the offset terms of the budget from the rows of one setting."""
    found = rows_by_name(rows, "hsa")
    ratio = design.SENSE_RATIO
    pair, sink, replica, unit = design.PAIR, design.SINK, design.REPLICA, design.SWITCH
    first, load, rx = design.DRIVER_INPUT, design.DRIVER_LOAD, design.DRIVER_RES
    source = "Mismatch characterisation, hsa results"
    replica_drawn = (f"{design.REPLICA_CHAINS} chains of {replica['series']} single fingers of "
                     f"{replica['w']:g}/{replica['l']:g} as drawn, wells on sp, at {BIAS * 1e6:g} uA")

    def entry(value, unit_name, basis):
        return {"value": value, "unit": unit_name, "run": run, "basis": f"{source}, {basis}"}

    def sigma(name):
        return row_field(found[name], name, "sigma")

    def nominal(name):
        return row_field(found[name], name, "nominal")

    return {
        "switch_resistance": entry(
            measured.scaled(nominal("ron_ohm"), ratio), "ohm",
            f"switch unit R_on {number(nominal('ron_ohm'))} ohm nominal at V_SD = {SWITCH_DROP * 1000:g} mV "
            f"(near the pedestal drop at zero current), over K = {ratio} units"),
        "pair_offset_sigma": entry(
            measured.scaled(sigma("vos_vin_mv"), 1e3), "V",
            f"pair offset V_B - V_sp with both wells on vin and M1B's source {PEDESTAL_DROP * 1000:g} mV "
            f"below it, {fingers(pair)} fingers of {pair['w']:g}/{pair['l']:g} each"),
        "sink_current_sigma": entry(
            measured.scaled(sigma("delta_na"), 1e9 * math.sqrt(2)), "A",
            f"sink mirror current difference {number(sigma('delta_na'))} nA between two sinks of "
            f"{fingers(sink)} fingers of {sink['w']:g}/{sink['l']:g} at {BIAS * 1e6:g} uA, "
            f"over sqrt(2) for one sink"),
        "m1_transconductance": entry(
            measured.scaled(nominal("gm_pair_us"), 1e6), "S",
            f"pair g_m of one device ({fingers(pair)} fingers) at {BIAS * 1e6:g} uA, wells on vin"),
        "replica_resistance": entry(
            measured.scaled(nominal("r_replica_ohm"), 1), "ohm",
            f"replica pedestal R_p nominal, {replica_drawn}"),
        "replica_resistance_sigma": entry(
            measured.scaled(sigma("r_replica_ohm"), 100), "1",
            f"replica pedestal R_p relative sigma, {replica_drawn}"),
        "unit_resistance_sigma": entry(
            measured.scaled(sigma("ron_ohm"), 100), "1",
            f"one switch unit of {unit['fingers_per_unit']} fingers at V_SD = {SWITCH_DROP * 1000:g} mV, "
            f"V_SG = {SUPPLY:g} V"),
        "driver_offset_sigma": entry(
            measured.scaled(sigma("vos_driver_mv"), 1e3), "V",
            f"g1 driver input offset V_inp - V_inn with inn at {DRIVER_INN:g} V and out at {DRIVER_OUT:g} V, "
            f"inputs {fingers(first)} fingers of {first['w']:g}/{first['l']:g}, loads {fingers(load)} fingers "
            f"of {load['w']:g}/{load['l']:g}"),
        "driver_resistance": entry(
            measured.scaled(nominal("r_x_ohm"), 1), "ohm",
            f"rx nominal, res_xhigh_po {rx['w']:g}/{rx['l']:g} at {RX_CURRENT * 1e6:g} uA, "
            f"low end at {DRIVER_INN:g} V"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.charz",
                                     description="Mismatch figures for the offset budget.")
    parser.add_argument("--seeds", type=int, default=40, help="seeds 1 to N (default 40)")
    parser.add_argument("--out", default="build/charz", help="run folders (default build/charz)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, 1 to {MAX_JOBS}")
    parser.add_argument("--compare", action="store_true",
                        help="run again with ngspice's default reading and compare the figures")
    parser.add_argument("--doc", default="doc/charz.rst", help="tables written here (default doc/charz.rst)")
    parser.add_argument("--data", default=str(measured.DATA), help="budget terms written here (section charz)")
    args = parser.parse_args(argv)

    given = sys.argv[1:] if argv is None else list(argv)
    command = shlex.join(["python", "-m", "aracs.charz"] + given)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    plain = compared = None
    try:
        if args.compare:
            say(f"{args.seeds} seeds and the nominal run with each setting into {args.out}")
            rows = characterise(args.seeds, Path(args.out) / "hsa", args.jobs, SETTINGS["hsa"], "hsa")
            plain = characterise(args.seeds, Path(args.out) / "plain", args.jobs, SETTINGS["plain"], "plain")
            compared = compare(rows, plain)
        else:
            say(f"{args.seeds} seeds and the nominal run into {args.out}")
            rows = characterise(args.seeds, args.out, args.jobs)
        elapsed = time.monotonic() - clock
        text = document(rows, command, started, elapsed, plain, compared)
        terms = budget_terms(rows, f"{command}, {measured.stamp(started)}")
    except sim.SimError as error:
        print(f"charz: error: {error}", file=sys.stderr)
        return 1

    print(results_table(rows))
    if compared is not None:
        print(results_table(plain))
        print(sigma_table(compared))
        print(nominal_table(compared))

    try:
        measured.write_results("charz", {"terms": terms}, command, started, args.data, args.doc, text)
    except measured.InputError as error:
        print(f"charz: error: {error}", file=sys.stderr)
        return 1
    say(f"wrote {args.doc} and section charz of {args.data} after {elapsed:.1f} s")

    if compared is not None:
        failed = comparison_fails(compared)
        if failed:
            say(f"comparison fails on {', '.join(failed)}")
            return 1
        say("comparison: every sigma within sampling error, every nominal agrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
