"""Settling split of the g1 path."""

import argparse
import re
import sys
import textwrap
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

from aracs import measure, sim
from aracs.model import measured
from aracs.study import (NETLIST, ROOT, SIGNOFF_CASES, StudyError, bench, command_line, finite, header, ngspice,
                         run_all, simulate, table)

CASE = SIGNOFF_CASES[0]
CURRENTS = (0.01, 0.1)
BENCHES = {"step": ROOT / "benches" / "step.sp", "ramp": ROOT / "benches" / "ramp.sp"}
VECTORS = {"step": measure.STEP_VECTORS, "ramp": measure.RAMP_VECTORS}
OUT = ROOT / "build" / "study" / "g1path"
DOC = ROOT / "doc" / "g1path.rst"
MAX_JOBS = 2

VARIANTS = ("drawn", "forced")
LABELS = {"drawn": "As drawn", "forced": "g1 forced"}
PHRASES = {"drawn": "as drawn", "forced": "with g1 forced"}

# Forcing source
SUBCIRCUIT = "csense"
FOLLOWED = "sp"
FORCED = "g1"
FORCE = "bforce_g1"
GROUND = "vss"

# Loop of the bench decks over the codes, cut to the reset code
CODE = sim.RESET_CODE
LOOP = "foreach code " + " ".join(str(code) for code in measure.CODES)

# ngspice's words for a run that stopped without a figure
FAILURES = ("simulation(s) aborted", "timestep too small", "iteration limit", "no convergence",
            "singular matrix", "gmin stepping failed", "source stepping failed")

STEP_ROWS = [
    ("settle_fall_ns", "ns", 1), ("settle_rise_ns", "ns", 1), ("settle_ns", "ns", 1),
    ("error_fall_ma", "mA", 2), ("error_rise_ma", "mA", 2),
    ("error_end_fall_ma", "mA", 2), ("error_end_rise_ma", "mA", 2),
    ("b_minus_sw_fall_mv", "mV", 2), ("b_minus_sw_rise_mv", "mV", 2),
    ("static_gain_vpa", "V/A", 4),
]
RAMP_ROWS = [("linearity_pct", "%", 3), ("ramp_gain_vpa", "V/A", 4), ("ramp_gain_error_pct", "%", 2),
             ("static_gain_vpa", "V/A", 4)]
SPLIT_FIGURES = (("settle_ns", "step", "ns"), ("ramp_gain_error_pct", "ramp", "%"))


def say(text):
    print(f"g1path: {text}", flush=True)


# Netlist surgery
TERMINALS = {"b": 2, "c": 2, "d": 2, "e": 4, "g": 4, "i": 2, "l": 2, "m": 4, "q": 3, "r": 2, "v": 2}


def element_nets(words):
    """Return the nets of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        return [word for word in words[1:] if "=" not in word][:-1]
    return words[1:1 + TERMINALS.get(kind, 2)]


def subcircuit(lines, name=SUBCIRCUIT):
    """Return the line numbers of the .SUBCKT and .ENDS lines of one subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if not starts:
        raise StudyError(f"netlist: no subcircuit {name}")
    if len(starts) > 1:
        raise StudyError(f"netlist: subcircuit {name} appears {len(starts)} times")
    ends = [index for index in range(starts[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise StudyError(f"netlist: subcircuit {name} has no .ENDS")
    return starts[0], ends[0]


def nets_of(lines, start, end):
    """Return {net: [element, ...]} over the body of a subcircuit."""
    nets = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        for net in element_nets(words):
            nets.setdefault(net, []).append(words[0])
    return nets


def force_g1(text, relation):
    """Return the netlist with g1 held at V(sp) - d(V(sp)) by a controlled source inside csense."""
    offset = finite("offset D of g1 below sp", relation.offset)
    if not offset > 0:
        raise StudyError(f"offset D of g1 below sp must be positive, got {offset:g} V")
    slope = finite("slope S of the offset in V(sp)", relation.slope)
    reference = finite("reference level R of V(sp)", relation.reference)
    lines = text.splitlines()
    start, end = subcircuit(lines)
    nets = nets_of(lines, start, end)

    # Check the nodes and any source already on g1
    for node in (FOLLOWED, FORCED, GROUND):
        if node not in nets:
            raise StudyError(f"netlist: node {node} is not in {SUBCIRCUIT}")
    names = [element for elements in nets.values() for element in elements]
    if FORCE in names:
        raise StudyError(f"netlist: {FORCE} appears already")
    drivers = sorted({element for element in nets[FORCED] if element[0].lower() in "bev"})
    if drivers:
        raise StudyError(f"netlist: {FORCED} is driven already by {', '.join(drivers)}")

    # Add the source
    source = (f"{FORCE} {FORCED} {GROUND} v = v({FOLLOWED}) - "
              f"({offset:.9g} + {slope:.9g} * (v({FOLLOWED}) - {reference:.9g}))")
    return "\n".join(lines[:end] + [source] + lines[end:]) + "\n"


def forcing_sources(text):
    """Return the forcing sources inside csense."""
    lines = text.splitlines()
    start, end = subcircuit(lines)
    return [line.split()[0] for line in lines[start + 1:end] if line.split()[:1] == [FORCE]]


# Deck surgery
def reset_code_only(deck):
    """Return the deck with its loop over the codes cut to the reset code."""
    lines = deck.splitlines()
    loops = [index for index, line in enumerate(lines) if line.split()[:2] == ["foreach", "code"]]
    if len(loops) != 1:
        raise StudyError(f"deck: expected one loop '{LOOP}', found {len(loops)}")
    line = lines[loops[0]]
    if line.split() != LOOP.split():
        raise StudyError(f"deck: the loop reads {line.strip()!r}, expected '{LOOP}'")

    # Keep the loop's indentation
    indent = line[:len(line) - len(line.lstrip())]
    lines[loops[0]] = f"{indent}foreach code {CODE}"
    return "\n".join(lines) + "\n"


def align_nodeset(deck, relation):
    """Return the deck with the node set of g1 moved to that of sp less the offset there."""
    followed = re.compile(rf"v\(xdut\.{FOLLOWED}\)=(\S+)", re.I)
    forced = re.compile(rf"v\(xdut\.{FORCED}\)=\S+", re.I)
    matches = followed.findall(deck)
    if len(matches) != 1 or len(forced.findall(deck)) != 1:
        raise StudyError(f"deck: expected one node set each of {FOLLOWED} and {FORCED}")
    level = matches[0]
    if level.startswith("{") and level.endswith("}"):
        inner = level[1:-1]
        target = (f"{{{inner}-({relation.offset:.9g}+({relation.slope:.9g})*({inner}-"
                  f"{relation.reference:.9g}))}}")
    else:
        try:
            value = float(level)
        except ValueError:
            raise StudyError(f"deck: node set of {FOLLOWED} is not a number: {level!r}") from None
        target = f"{value - relation.at(value):.9g}"
    return forced.sub(f"v(xdut.{FORCED})={target}", deck)


def schematic_deck(deck, netlist, title):
    """Return the bench deck with the model header and the netlist after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise StudyError("deck: the first line must be its title")
    return "\n".join([lines[0]] + header(title, CASE)[1:] + [f".include {netlist}"] + lines[1:]) + "\n"


# Operating points
def tag(current):
    return f"i{current * 1e3:.0f}"


def operating_deck(netlist):
    """Return the deck of V(sp) and V(g1) with q low at each current, and the names it prints."""
    lines = header("g1 path study, operating points", CASE) + bench(netlist, CASE.vdd) + [".control"]
    names = []
    for current in CURRENTS:
        lines += [f"alter il dc={current:g}", "op"]
        for node in (FOLLOWED, FORCED):
            name = f"{node}_{tag(current)}"
            lines += [f"let {name} = v(xdut.{node})", f"print {name}"]
            names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


@dataclass(frozen=True)
class Relation:
    offset: float
    slope: float
    reference: float

    def at(self, level):
        """Return d = D + S (V(sp) - R) at a level of sp."""
        return self.offset + self.slope * (level - self.reference)


@dataclass(frozen=True)
class Point:
    current: float
    followed: float
    forced: float

    @property
    def offset(self):
        return self.followed - self.forced


def relation(values):
    """Return the operating points and the line of V(sp) - V(g1) in V(sp) through them."""
    names = [f"{node}_{tag(current)}" for current in CURRENTS for node in (FOLLOWED, FORCED)]
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"operating points: no value for {', '.join(missing)}")
    points = []
    for current in CURRENTS:
        level = finite(f"V({FOLLOWED}) at {current * 1e3:g} mA", values[f"{FOLLOWED}_{tag(current)}"])
        gate = finite(f"V({FORCED}) at {current * 1e3:g} mA", values[f"{FORCED}_{tag(current)}"])
        points.append(Point(current, level, gate))

    # Fit the line through both points
    low, high = points
    if high.followed == low.followed:
        raise StudyError(f"operating points: V({FOLLOWED}) is {low.followed:.9g} V at both {low.current * 1e3:g} "
                         f"and {high.current * 1e3:g} mA, so the offset has no slope in V({FOLLOWED})")
    slope = (high.offset - low.offset) / (high.followed - low.followed)
    found = Relation((low.offset + high.offset) / 2, slope, (low.followed + high.followed) / 2)
    return points, found


# Split
@dataclass(frozen=True)
class Share:
    value: float
    kind: str

    def text(self, unit, digits, signed=True):
        if self.kind == "unknown":
            return "not known"
        space = "" if unit == "%" else " "
        number = f"{self.value:{'+' if signed else ''}.{digits}f}{space}{unit}"
        return number if self.kind == "exact" else f"{self.kind} {number}"


def figure(value, bound=False):
    return Share(finite("figure", value), "at least" if bound else "exact")


def difference(minuend, subtrahend):
    """Return minuend - subtrahend, where either may be a lower bound."""
    if minuend.kind == "unknown" or subtrahend.kind == "unknown":
        return Share(float("nan"), "unknown")
    if minuend.kind == "at least" and subtrahend.kind == "at least":
        return Share(float("nan"), "unknown")
    kind = "at least" if minuend.kind == "at least" else "at most" if subtrahend.kind == "at least" else "exact"
    return Share(minuend.value - subtrahend.value, kind)


def split(shares):
    """Return the parts of one figure from its {variant: Share} over both variants."""
    missing = [variant for variant in VARIANTS if variant not in shares]
    if missing:
        raise StudyError(f"split: no figure for {', '.join(missing)}")
    return {"g1": difference(shares["drawn"], shares["forced"]), "rest": shares["forced"]}


# Runs
@dataclass
class Result:
    variant: str
    bench: str
    figures: dict
    bounds: list
    attempts: list
    folder: Path = None

    @property
    def done(self):
        return self.figures is not None


def check_log(path):
    text = Path(path).read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES) or lowered.startswith("error"):
            raise StudyError(f"{path}: {line.strip()}")


def study_deck(name, netlist, variant):
    """Return one bench deck on a netlist, at the reset code alone."""
    deck = reset_code_only(BENCHES[name].read_text())
    return schematic_deck(deck, netlist, f"g1 path study, {variant}, {name}, code {CODE}")


def measure_run(folder, name):
    """Return (figures, lower-bound steps) from the files of the reset code."""
    static = measure.read_static(folder / measure.static_name(name, CODE))
    wave = measure.read_wave(folder / measure.wave_name(name, CODE), VECTORS[name])
    if name == "ramp":
        return measure.ramp_figures(wave, static, CASE.vdd), []
    return measure.step_figures(wave, static, CASE.vdd)


def run_once(folder, name, text, program):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (measure.static_name(name, CODE), measure.wave_name(name, CODE), f"{name}.log"):
        (folder / stale).unlink(missing_ok=True)
    simulate(folder, name, text, [], program)
    check_log(folder / f"{name}.log")
    return measure_run(folder, name)


def run_case(variant, name, netlist, line, out, program):
    """Run one bench on one variant, and with g1 forced once more on an aligned node set if it fails."""
    folder = Path(out) / variant / name
    text = study_deck(name, netlist, variant)
    tries = [("bench node set", text)]
    if variant != "drawn":
        tries.append(("g1 node set at sp less d", align_nodeset(text, line)))
    attempts = []
    for label, deck_text in tries:
        try:
            figures, bounds = run_once(folder, name, deck_text, program)
        except (sim.SimError, measure.MeasureError) as error:
            attempts.append((label, str(error)))
            say(f"{variant} {name}: {label} failed: {error}")
            continue
        attempts.append((label, None))
        return Result(variant, name, figures, bounds, attempts, folder)
    return Result(variant, name, None, [], attempts, folder)


def study(out=OUT, jobs=MAX_JOBS, netlist=NETLIST):
    out = Path(out).resolve()
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} is missing")
    if not 1 <= jobs <= MAX_JOBS:
        raise StudyError(f"--jobs must be 1 to {MAX_JOBS}, got {jobs}")
    program = ngspice()

    # Read the offset of g1 below sp
    say(f"operating points of the drawn block at {CASE.label}")
    text, names = operating_deck(netlist)
    values = simulate(out / "drawn" / "op", "op", text, names, program)
    points, line = relation(values)
    for point in points:
        say(f"V(sp) = {point.followed:.5f} V, V(sp) - V(g1) = {point.offset * 1e3:.2f} mV "
            f"at {point.current * 1e3:g} mA")
    say(f"d = D + S (V(sp) - R) with D = {line.offset * 1e3:.2f} mV, S = {line.slope:.4f}, "
        f"R = {line.reference:.5f} V")

    # Write the forced copies into the run folders
    netlists = {"drawn": netlist}
    source = netlist.read_text()
    for variant in VARIANTS[1:]:
        copy = out / variant / "csense_forced.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(force_g1(source, line))
        if len(forcing_sources(copy.read_text())) != 1:
            raise StudyError(f"{copy}: expected exactly one {FORCE}")
        netlists[variant] = copy
        say(f"wrote {copy}")

    # Check every deck before the first run
    for variant in VARIANTS:
        for name in BENCHES:
            deck = study_deck(name, netlists[variant], variant)
            if variant != "drawn":
                align_nodeset(deck, line)

    tasks = {f"{variant} {name}": partial(run_case, variant, name, netlists[variant], line, out, program)
             for variant in VARIANTS for name in BENCHES}
    say(f"{len(tasks)} runs, {jobs} at a time, into {out}")
    results = run_all(tasks, jobs, say)
    return points, line, results


# Tables and document
def is_bound(result, name):
    """Tell whether a settling figure of a run is a lower bound."""
    if name == "settle_ns":
        return any(step in result.bounds for step in ("fall", "rise"))
    return name in {f"settle_{step}_ns" for step in result.bounds}


def cell(result, name, digits):
    if not result.done:
        return "failed"
    text = f"{result.figures[name]:.{digits}f}"
    return f"{text} (bound)" if is_bound(result, name) else text


def results_table(results):
    body = []
    for rows, name in ((STEP_ROWS, "step"), (RAMP_ROWS, "ramp")):
        for figure_name, unit, digits in rows:
            body.append([name, f"``{figure_name}``", unit] +
                        [cell(results[f"{variant} {name}"], figure_name, digits) for variant in VARIANTS])
    return table(["Bench", "Figure", "Unit"] + [LABELS[variant] for variant in VARIANTS], body)


def shares_of(results, figure_name, name):
    """Return {variant: Share} of a figure, leaving out variants whose run failed."""
    shares = {}
    for variant in VARIANTS:
        result = results[f"{variant} {name}"]
        if result.done:
            shares[variant] = figure(result.figures[figure_name], is_bound(result, figure_name))
    return shares


def splits(results):
    """Return {figure: parts}, or None for a figure with a failed variant."""
    found = {}
    for figure_name, name, _ in SPLIT_FIGURES:
        shares = shares_of(results, figure_name, name)
        found[figure_name] = split(shares) if len(shares) == len(VARIANTS) else None
    return found


def split_table(results):
    body = []
    for figure_name, name, unit in SPLIT_FIGURES:
        parts = splits(results)[figure_name]
        if parts is None:
            body.append([f"``{figure_name}``"] + ["failed"] * 2)
            continue
        digits = 1 if unit == "ns" else 2
        signed = unit != "ns"
        body.append([f"``{figure_name}``", parts["g1"].text(unit, digits), parts["rest"].text(unit, digits, signed)])
    return table(["Figure", "g1 path (1 - 2)", "Left with g1 forced (2)"], body)


def attempts_table(results):
    body = []
    for variant in VARIANTS:
        for name in BENCHES:
            for number, (label, error) in enumerate(results[f"{variant} {name}"].attempts, start=1):
                body.append([LABELS[variant], name, str(number), label, "ran" if error is None else error])
    return table(["Variant", "Bench", "Attempt", "Deck", "Outcome"], body)


def fill(text):
    return textwrap.fill(text, 80, break_on_hyphens=False)


SPLIT_NAMES = {"settle_ns": "``settle_ns``", "ramp_gain_error_pct": "the ramp's gain error"}


def split_text(results):
    """Return the paragraphs that read the split."""
    found = splits(results)
    paragraphs = []
    for figure_name, name, unit in SPLIT_FIGURES:
        parts = found[figure_name]
        subject = SPLIT_NAMES[figure_name]
        if parts is None:
            paragraphs.append(f"{subject[0].upper()}{subject[1:]} cannot be split, because a run of the {name} "
                              f"bench failed (see Convergence below).")
            continue
        digits = 1 if unit == "ns" else 2
        signed = unit != "ns"
        drawn = shares_of(results, figure_name, name)["drawn"]
        share = (f"the g1 path's share is not known" if parts["g1"].kind == "unknown"
                 else f"the g1 path accounts for {parts['g1'].text(unit, digits)}")

        # Refuse a share where forcing g1 turns the error's sign, because then the difference measures
        # the turn-on recovery that forcing g1 exposes, not the g1 path
        turned = ("exact" == drawn.kind == parts["rest"].kind and drawn.value * parts["rest"].value < 0)
        if turned:
            share = (f"forcing g1 turns the error's sign, so the difference "
                     f"({parts['g1'].text(unit, digits)}) is no share of the g1 path")
        paragraphs.append(
            f"Of {subject} as drawn ({drawn.text(unit, digits, signed)}), {share}. With g1 forced, the B loop, "
            f"the sp pole and the output node leave {parts['rest'].text(unit, digits, signed)}.")
        bounded = [PHRASES[variant] for variant in VARIANTS if is_bound(results[f"{variant} {name}"], figure_name)]
        if bounded:
            paragraphs[-1] += (f" {subject} is a lower bound {' and '.join(bounded)}, because ``out`` is still "
                               f"outside its band at the end of the window there.")
    profile = forced_profile(results)
    if profile is not None and found["ramp_gain_error_pct"] is not None:
        figures = results["forced ramp"].figures
        gain = figures["static_gain_vpa"]
        late_error = (profile.late_slope_vpa / gain - 1) * 100
        late = (f"Over the second half of the window alone the slope with g1 forced is "
                f"{profile.late_slope_vpa:.4f} V/A, against the static {gain:.4f} V/A ({late_error:+.2f}%).")

        # Claim the turn-on only when the late slope is clearly closer to the static gain
        if abs(late_error) < abs(figures["ramp_gain_error_pct"]) / 2:
            late = (f"Note that the overshoot at turn-on with g1 forced (see Results) lifts the start of the fit "
                    f"window and tilts the fitted line, so much of the gain error left with g1 forced comes from "
                    f"the turn-on. {late}")
        paragraphs.append(late)
    shares = [part for parts in found.values() if parts for part in parts.values()]
    if any(part.kind != "exact" for part in shares):
        paragraphs.append(
            "A settling figure that is a lower bound makes each difference taken from it a bound as well (at "
            "least when the bound is subtracted from, at most when it is subtracted), and a difference of two "
            "bounds is not known.")
    return "\n\n".join(fill(paragraph) for paragraph in paragraphs)


@dataclass(frozen=True)
class Profile:
    peak_mv: float
    peak_ns: float
    opening_mv: float
    worst_mv: float
    worst_ns: float
    late_slope_vpa: float


def ramp_profile(wave, vdd=CASE.vdd, period=measure.RAMP_PERIOD):
    """Return the turn-on peak of out and where it leaves the fitted line over the ramp's measured on-time."""
    periods = measure.on_times(wave, vdd)
    if len(periods) < period - 1 or periods[period - 2][1] is None:
        raise measure.MeasureError(f"no complete on-time {period}")
    start, end = periods[period - 2]

    # Find the peak of out before the fit window opens
    opening = start + measure.RAMP_START_DELAY
    before = [(value, moment) for moment, value in zip(wave.time, wave.vectors["out"]) if start <= moment <= opening]
    if not before:
        raise measure.MeasureError(f"no sample of out from {start * 1e9:.3f} to {opening * 1e9:.3f} ns")
    peak, peak_time = max(before)

    # Refit out against i_L on the measurement's own grid
    last = end - measure.RAMP_END_GUARD
    count = int((last - opening) / measure.RESAMPLE_STEP) + 1
    moments = [opening + index * (last - opening) / (count - 1) for index in range(count)]
    currents = [wave.at("il", moment) for moment in moments]
    outputs = [wave.at("out", moment) for moment in moments]
    slope, intercept = measure.best_fit(currents, outputs)
    deviations = [out - (slope * current + intercept) for current, out in zip(currents, outputs)]
    worst = max(range(count), key=lambda index: abs(deviations[index]))

    # Fit the second half of the window alone, clear of the turn-on
    late_slope, _ = measure.best_fit(currents[count // 2:], outputs[count // 2:])
    return Profile(peak * 1e3, (peak_time - start) * 1e9, deviations[0] * 1e3, deviations[worst] * 1e3,
                   (moments[worst] - start) * 1e9, late_slope)


def forced_profile(results):
    """Return the ramp profile with g1 forced, or None unless forcing g1 makes linearity worse."""
    drawn, forced = results["drawn ramp"], results["forced ramp"]
    if not (drawn.done and forced.done) or forced.figures["linearity_pct"] <= drawn.figures["linearity_pct"]:
        return None
    try:
        return ramp_profile(measure.read_wave(forced.folder / measure.wave_name("ramp", CODE), VECTORS["ramp"]))
    except measure.MeasureError as error:
        raise StudyError(f"linearity with g1 forced: {error}") from None


def linearity_text(results):
    """Return a paragraph on the ramp's linearity when forcing g1 makes it worse."""
    profile = forced_profile(results)
    if profile is None:
        return ""
    delay = measure.RAMP_START_DELAY * 1e9
    overshoot = (f"In the ramp run with g1 forced, ``out`` overshoots to {profile.peak_mv:.0f} mV "
                 f"{profile.peak_ns:.1f} ns after turn-on of the measured on-time and is still "
                 f"{profile.opening_mv:+.1f} mV off the fitted line when the fit window opens {delay:g} ns after "
                 f"turn-on")
    if abs(profile.worst_ns - delay) <= 1:
        return fill(f"Linearity is worse with g1 forced because of the turn-on transient, not because of "
                    f"curvature along the ramp. {overshoot}, and that is the worst deviation of the window.")
    return fill(f"{overshoot}. The worst deviation of the window ({profile.worst_mv:+.1f} mV) lies "
                f"{profile.worst_ns:.1f} ns after turn-on, so the turn-on alone does not explain the worse "
                f"linearity.")


def convergence_text(results):
    if all(len(result.attempts) == 1 and result.done for result in results.values()):
        return "Every run converged at its first attempt, on the bench's own node set."
    failed = [f"{LABELS[result.variant]} {result.bench}" for result in results.values() if not result.done]
    if not failed:
        return "Every run gave its figures, some of them at the second attempt."
    return fill(f"No figures came from {', '.join(failed)}, whose attempts all failed with the errors below.")


def forced_text(points, line, results):
    """Return the paragraphs on the static transfer of the forced copy."""
    low, high = points
    gains = {}
    for variant in VARIANTS:
        for name in BENCHES:
            result = results[f"{variant} {name}"]
            if result.done:
                gains[variant, name] = result.figures["static_gain_vpa"]
    text = (f"As drawn, V(sp) - V(g1) moves by {(high.offset - low.offset) * 1e3:.1f} mV from "
            f"{low.current * 1e3:g} to {high.current * 1e3:g} mA, because the pair's wells sit on vin and its "
            f"V_SG grows with the body effect as A falls. A constant d would let B move against A by that amount "
            f"over the range and lower the static gain, so the forced copy follows the line instead.")
    pairs = [(name, gains.get(("forced", name)), gains.get(("drawn", name))) for name in BENCHES]
    known = [(name, forced, drawn) for name, forced, drawn in pairs if forced is not None and drawn is not None]
    if known:
        readings = " and ".join(f"{forced:.4f} V/A in the {name} deck against {drawn:.4f} V/A as drawn "
                                f"({round((forced / drawn - 1) * 100, 2) + 0.0:+.2f}%)" for name, forced, drawn in known)
        text += f" Its static gain is {readings}."
    text += (" Every settling band and the ramp's gain error are taken against the static readings of the same "
             "deck, so each variant is judged against its own final values.")
    return fill(text)


def relation_table(points, line):
    body = [[f"{point.current * 1e3:g} mA", f"{point.followed:.5f}", f"{point.forced:.5f}",
             f"{point.offset * 1e3:.2f}"] for point in points]
    return table(["Current", "V(sp) (V)", "V(g1) (V)", "V(sp) - V(g1) (mV)"], body), table(
        ["Term", "Value", "Unit"],
        [["D", f"{line.offset * 1e3:.2f}", "mV"], ["S", f"{line.slope:.5f}", "V/V"],
         ["R", f"{line.reference:.5f}", "V"]])


def document(points, line, results, command, started, elapsed):
    stamp = measured.stamp(started)
    runs = len(results) + 1
    operating, terms = relation_table(points, line)
    codes = f"{', '.join(str(code) for code in measure.CODES[:-1])} and {measure.CODES[-1]}"
    results_section = "\n\n".join(part for part in (results_table(results), linearity_text(results)) if part)
    return f"""g1 path settling split
======================

The B loop holds node B at V(g1) + V_SG(M1A), so B learns of a step of node A
only after sp and then g1 have moved. As drawn, g1 carries about 5.2 pF and only
the g1 driver moves it, so g1 is in series with the B loop. This study measures
how much of the settling time and of the ramp's gain error that path costs on
the schematic, and what the B loop, the sp pole and the output node leave once
it is gone.

Variants
--------

{fill(f"The step bench (``benches/step.sp``) and the ramp bench (``benches/ramp.sp``) run at {CASE.label} "
      f"and at the reset code {CODE} in two variants of the schematic:")}

=========  =============================================================
Variant    Schematic
=========  =============================================================
{LABELS['drawn']:<9}  ``netlists/csense.spice``
{LABELS['forced']:<9}  a copy of the netlist with g1 held at V(sp) - d inside csense
=========  =============================================================

{fill("In the forced copy a behavioural voltage source from g1 to ``vss`` holds g1 at V(sp) - d, so g1 "
      "follows sp with no delay. The g1 driver's output stays on g1 and drives into that source. The source "
      "is referred to ``vss`` rather than placed between sp and g1, because a floating source would hang the "
      "5.2 pF of g1 on sp, beside its own 1.05 pF, and slow the sp pole about sixfold. Note that the driver no longer sets M1B's "
      "current, so M1B's drain (node x) can move in the forced copy.")}

{fill("The offset d is a straight line in V(sp), d = D + S (V(sp) - R), through the drawn block's two "
      "operating points with ``q`` low at 10 and 100 mA, read with the static bench's surroundings. D is the "
      "mean offset, R the mean V(sp) and S the change of the offset over the change of V(sp). At the drawn "
      "levels of sp the source therefore puts g1 where the drawn block has it at both static points. The source "
      "line is:")}

.. code-block:: spice

   {FORCE} {FORCED} {GROUND} v = v({FOLLOWED}) - (D + S * (v({FOLLOWED}) - R))

The operating points of the drawn block were:

{operating}

They give the terms of the line:

{terms}

{forced_text(points, line, results)}

{fill("The benches load ``out`` with ``cload`` (200 fF) directly, so the output node seen here is that of "
      "the tap selector at the reset code, and its share stays within both variants. The tree study (Tap tree "
      "output time constant, section Results) gives its time constant at every code.")}

{fill(f"Each bench deck runs codes {codes} in turn within one ngspice run. To keep the run time short, the "
      f"study's copy of each deck has its line ``{LOOP}`` changed to ``foreach code {CODE}``, and the study "
      f"stops before the first run when a deck does not hold exactly one such loop. Each run is measured "
      f"from the files of code {CODE} (``step_static_c{CODE}.txt``, ``step_wave_c{CODE}.txt`` and those of "
      f"the ramp bench) with the functions of the sign-off's own measurement (``aracs.measure``).")}

{fill("Each run writes its deck into a folder of its own under ``build/study/g1path/<variant>/<bench>`` "
      "and reads the decks from ``benches/`` at run time. The netlist copies are written into the run "
      "folders only. The settling "
      "window of each step ends 1 ns before the 50% point of the turn-off edge of ``q``, where "
      "``error_end`` is read. A settling figure marked (bound) reads the whole on-time, 75 ns, because "
      "``out`` was still outside its band at the end of the window, so the figure is a lower bound.")}

Running the study
-----------------

{fill(f"You run the study with ``python -m aracs.study.g1path``. It runs the operating points first and "
      f"then each bench in each variant, at most two runs at a time (``--jobs`` 1 or 2). The figures below "
      f"were made by ``{command}`` started on "
      f"{stamp}, and the {runs} runs took {elapsed:.0f} s.")}

Results
-------

{results_section}

Split
-----

The g1 path's share is the first variant less the second. The second variant is
what the B loop, the sp pole and the output node leave.

{split_table(results)}

{split_text(results)}

Convergence
-----------

A forced variant whose run fails is run once more with the node set of g1 moved
to that of sp less d. Every attempt is listed.

{convergence_text(results)}

{attempts_table(results)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.study.g1path",
                                     description="Split the settling time into the g1 path and the rest.")
    parser.add_argument("--out", default=str(OUT), help="run folders (default build/study/g1path)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, 1 to {MAX_JOBS}")
    parser.add_argument("--doc", default=str(DOC), help="document written here (default doc/g1path.rst)")
    args = parser.parse_args(argv)

    command = command_line("aracs.study.g1path", sys.argv[1:] if argv is None else argv)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    say(f"started {measured.stamp(started)}")
    try:
        points, line, results = study(args.out, args.jobs)
        elapsed = time.monotonic() - clock
        text = document(points, line, results, command, started, elapsed)
    except sim.SimError as error:
        print(f"g1path: error: {error}", file=sys.stderr)
        return 1

    print(results_table(results))
    print(split_table(results))
    Path(args.doc).write_text(text)
    say(f"wrote {args.doc} after {elapsed:.0f} s")
    return 0 if all(result.done for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
