"""Recorder of sign-off figures for the budgets."""

import argparse
import shlex
import sys
from datetime import datetime, timezone
from pathlib import Path

from aracs import sim
from aracs.model import InputError, measured, number

STATIC_LOG = "build/signoff/csense/spec/static/tt/run.log"
STATIC_RUN = "signoff run signoff/csense.toml, static bench, tt, extracted"

# Printed line of the static bench, term of the section and its basis
STATIC_LINES = {
    "vdda_ua": ("vdda_current", "I(vdda) at 100 mA, vdda_ua of the static bench"),
    "ibias_ua": ("ibias_current", "I(ibias) at 100 mA, ibias_ua of the static bench"),
    "supply_ua": ("supply_current", "I(vdda) + I(ibias) + I(vin) minus the inductor current at 100 mA, "
                                    "supply_ua of the static bench"),
}


def say(text):
    print(f"record: {text}", flush=True)


def static_terms(text, run):
    """Return the supply terms in A from the printed lines of a static bench log."""
    try:
        found = sim.parse_values(text, list(STATIC_LINES))
    except sim.SimError as error:
        raise InputError(f"static log: {error}") from None
    terms = {}
    for line, (name, basis) in STATIC_LINES.items():
        value = measured.scaled(number(line, found[line], nonnegative=True), 1e6)
        terms[name] = {"value": value, "unit": "A", "run": run, "basis": basis}
    return terms


def record_static(log, run_name, command, path=measured.DATA):
    """Write section static from a static bench log, named with the log's time."""
    log = Path(log)
    if not log.is_file():
        raise InputError(f"{log}: no such log")
    modified = datetime.fromtimestamp(log.stat().st_mtime, timezone.utc)
    run = f"{run_name}, {measured.stamp(modified)}"
    terms = static_terms(log.read_text(errors="replace"), run)
    measured.write_section("static", {"run": run, "terms": terms}, command, modified, path)
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.model.record",
                                     description="Write figures of a sign-off run into the budget data file.")
    commands = parser.add_subparsers(dest="section", required=True)
    static = commands.add_parser("static", help="supply terms from the static bench's nominal tt log")
    static.add_argument("log", nargs="?", default=STATIC_LOG, help=f"run log (default {STATIC_LOG})")
    static.add_argument("--run", default=STATIC_RUN, help=f"name of the run (default {STATIC_RUN!r})")
    static.add_argument("--data", default=str(measured.DATA), help="data file (default aracs/model/measured.json)")
    args = parser.parse_args(argv)

    command = shlex.join(["python", "-m", "aracs.model.record"] + (sys.argv[1:] if argv is None else list(argv)))
    try:
        terms = record_static(args.log, args.run, command, args.data)
    except InputError as error:
        print(f"record: error: {error}", file=sys.stderr)
        return 1
    for name, entry in terms.items():
        say(f"{name} = {entry['value'] * 1e6:.6g} uA")
    say(f"wrote section static of {args.data}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
