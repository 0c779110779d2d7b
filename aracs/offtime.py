"""Off-time hold against the wells."""

import argparse
import re
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from aracs import sim

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offtime.sp"
NETLIST = ROOT / "build" / "signoff" / "csense" / "netlists" / "csense.spice"
FOLDER = ROOT / "build" / "offtime" / "extracted"
RUN_TIMEOUT = 300
PORTS = ["vin", "sw", "q", "vdda", "vss", "ibias", "out", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]"]

LIMIT_MV = 20.0
NODES = {"b": "B, M1A source", "sp": "sp, M1B source", "c": "C"}
RUNS = ("step", "level")

# Stimulus as the bench must apply it
SUPPLY = 1.2
LOW = -0.05
STOP_NS = 28.0
TOLERANCE = 1e-3
STOP_TOLERANCE_NS = 1e-3

NAMES = ["g1_on_v"] + [
    f"{name}_{run}"
    for run in RUNS
    for name in ["stop_ns", "b_start", "b_end", "sp_start", "sp_end", "c_start", "c_end",
                 "g1_start", "g1_end", "sw_start", "sw_end", "q_end"]
]

SUBCKT = re.compile(r"^\s*\.subckt\s+csense\s+(.*)$", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


class OfftimeError(sim.SimError):
    """A netlist, run or result that fails the off-time check."""


@dataclass(frozen=True)
class Movement:
    node: str
    start_step: float
    end_step: float
    start_level: float
    end_level: float

    @property
    def move_step_mv(self):
        return (self.end_step - self.start_step) * 1000

    @property
    def move_level_mv(self):
        return (self.end_level - self.start_level) * 1000

    @property
    def difference_mv(self):
        return (self.end_step - self.end_level) * 1000


# Netlist and deck
def subckt_nodes(text):
    """Return the ports and the set of node names of subcircuit csense."""
    ports, nodes, inside = None, set(), False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            ports = match.group(1).split()
            inside = True
            continue
        if not inside:
            continue
        if ENDS.match(line):
            break
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0] == "+":
            words = words[1:]
        elif words[0].startswith("+"):
            words = [words[0][1:]] + words[1:]
        else:
            words = words[1:]
        nodes.update(word.lower() for word in words if "=" not in word)
    return ports, nodes


def check_netlist(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise OfftimeError(f"netlist {netlist} is missing")
    ports, nodes = subckt_nodes(netlist.read_text(errors="replace"))
    if ports is None:
        raise OfftimeError(f"netlist {netlist} has no subcircuit csense")
    if [port.lower() for port in ports] != PORTS:
        raise OfftimeError(f"netlist {netlist}: csense has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    missing = [node for node in list(NODES) + ["g1"] if node not in nodes]
    if missing:
        raise OfftimeError(f"netlist {netlist}: csense has no node {', '.join(missing)}")


def deck(netlist, bench=BENCH):
    """Return the bench with the nominal tt header and the netlist after its title line."""
    bench = Path(bench)
    if not bench.is_file():
        raise OfftimeError(f"bench {bench} is missing")
    lines = bench.read_text().splitlines()
    out = [lines[0]] + sim.header("offtime")[1:] + [f".include {Path(netlist).resolve()}"] + lines[1:]
    return "\n".join(out) + "\n"


# Run and check
def simulate(netlist, folder, program=None, timeout=RUN_TIMEOUT):
    """Run both transients on the netlist and return the printed values."""
    check_netlist(netlist)
    return sim.simulate(folder, "offtime", deck(netlist), NAMES, timeout, program=program)


def check_stimulus(values):
    """Fail unless both runs applied the stimulus and started from the same operating point."""
    targets = {"sw_end_step": LOW, "sw_end_level": SUPPLY, "q_end_step": SUPPLY, "q_end_level": SUPPLY}
    for run in RUNS:
        targets[f"sw_start_{run}"] = SUPPLY
        targets[f"g1_start_{run}"] = values["g1_on_v"]
        targets[f"g1_end_{run}"] = values["g1_on_v"]
    errors = [f"{name} = {values[name]:.6g} V, expected {target:.6g} V"
              for name, target in targets.items() if abs(values[name] - target) > TOLERANCE]
    for run in RUNS:
        stop = values[f"stop_ns_{run}"]
        if abs(stop - STOP_NS) > STOP_TOLERANCE_NS:
            errors.append(f"the {run} run stopped at {stop:.6g} ns, expected {STOP_NS:g} ns")
    for node in NODES:
        step, level = values[f"{node}_start_step"], values[f"{node}_start_level"]
        if abs(step - level) > TOLERANCE:
            errors.append(f"{node} starts at {step:.6g} V in the step run and {level:.6g} V in the level run")
    if errors:
        raise OfftimeError("stimulus wrong: " + "; ".join(errors))


def movements(values):
    return [
        Movement(node, values[f"{node}_start_step"], values[f"{node}_end_step"],
                 values[f"{node}_start_level"], values[f"{node}_end_level"])
        for node in NODES
    ]


def worst(rows):
    if not rows:
        raise OfftimeError("no node to compare")
    return max(rows, key=lambda row: abs(row.difference_mv))


def passes(rows, limit_mv=LIMIT_MV):
    return abs(worst(rows).difference_mv) <= limit_mv


def check(rows, limit_mv=LIMIT_MV):
    """Raise unless every node ends within the limit of its level-run value, and return the worst."""
    row = worst(rows)
    if abs(row.difference_mv) > limit_mv:
        raise OfftimeError(f"{row.node} ends {row.difference_mv:+.1f} mV away from the level run "
                           f"(limit {limit_mv:g} mV)")
    return row


def measure(netlist, folder, program=None, timeout=RUN_TIMEOUT):
    """Run the bench, check its stimulus and return the movement of each node."""
    values = simulate(netlist, folder, program, timeout)
    check_stimulus(values)
    return movements(values)


# Report
def table(rows):
    header = ["node", "start V", "end step V", "end level V", "move step mV", "move level mV", "difference mV"]
    body = [[NODES[row.node], f"{row.start_step:.4f}", f"{row.end_step:.4f}", f"{row.end_level:.4f}",
             f"{row.move_step_mv:+.1f}", f"{row.move_level_mv:+.1f}", f"{row.difference_mv:+.1f}"]
            for row in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header] + body)


def say(text):
    print(f"offtime: {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.offtime",
                                     description="Off-time hold of B, sp and C with sw stepped to -0.05 V.")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="netlist with subcircuit csense")
    parser.add_argument("--out", type=Path, default=FOLDER, help="run folder")
    args = parser.parse_args(argv)

    started = time.monotonic()
    say(f"{args.netlist}, {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, run folder {args.out}")
    try:
        rows = measure(args.netlist, args.out)
    except sim.SimError as error:
        print(f"offtime: error: {error}", file=sys.stderr)
        return 2
    say(f"op and two transients done after {time.monotonic() - started:.1f} s")
    print(table(rows))

    try:
        row = check(rows)
    except OfftimeError as error:
        say(f"FAIL: {error}")
        return 1
    say(f"PASS: the largest difference is {row.difference_mv:+.1f} mV on {row.node} (limit {LIMIT_MV:g} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
