"""Datasheet of the current sensor."""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from aracs import design
from aracs.printed import PrintError, printed

RUN = Path("build/signoff/csense")
OUT = Path("doc/datasheet.rst")
CORNERS = ("tt", "ff", "ss", "fs", "sf")
SAMPLES = 40
CODES = range(2 ** design.TRIM_BITS)
AGREEMENT = 1e-6
TRIM_FIGURES = ("code", "trimmed_error_pct", "trimmed_zero_ma", "in_range")
LIMIT_TEXT = re.compile(r"\((?:at least (?P<least>[-+0-9.eE]+))?(?:, )?(?:at most (?P<most>[-+0-9.eE]+))?\)")


class DatasheetError(Exception):
    """A run whose results cannot fill a table."""


def say(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


@dataclass
class Trim:
    where: str
    code: int
    error_pct: float
    zero_ma: float
    in_range: bool
    untrimmed_pct: float


# Run files
class Run:
    """The results of one sign-off run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values_path = self.folder / "spec" / "values.csv"
        self.values = read_values(self.values_path)
        self.report_path = self.folder / "report.json"

    def value(self, row, where, unit):
        """Return the one value of a specification row at a place."""
        lines = self.values.get((row, where), [])
        if not lines:
            raise DatasheetError(f"{self.values_path}: no value of row {row} at {where!r}")
        if len(lines) > 1:
            numbers = " and ".join(str(number) for number, _, _ in lines)
            raise DatasheetError(f"{self.values_path}: row {row} at {where!r} is on lines {numbers}")
        number, text, found_unit = lines[0]
        if found_unit != unit:
            raise DatasheetError(f"{self.values_path}:{number}: row {row} is in {found_unit!r}, not {unit!r}")
        return finite(text, f"{self.values_path}:{number}: row {row} at {where!r}")

    def report(self):
        if not self.report_path.is_file():
            raise DatasheetError(f"{self.report_path}: missing")
        try:
            return json.loads(self.report_path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{self.report_path}: not JSON ({error})") from None

    def stamp(self):
        if not self.report_path.is_file():
            raise DatasheetError(f"{self.report_path}: missing, so the run has no time stamp (or give --stamp)")
        moment = datetime.fromtimestamp(self.report_path.stat().st_mtime, timezone.utc)
        return moment.strftime("%Y-%m-%d %H:%M UTC")

    def limit(self, row):
        """Return the least and most that a row allows, None where it sets no bound.

        The run keeps no copy of the limits file, so the bounds are read from the text of
        the row's item in report.json, for example "0.12 % (at least -2, at most 2) at ss".
        """
        try:
            items = self.report()["checks"]["spec"]["items"]
        except (KeyError, TypeError):
            raise DatasheetError(f"{self.report_path}: no items of the spec check") from None
        texts = [item.get("text", "") for item in items if item.get("name") == row]
        if len(texts) != 1:
            raise DatasheetError(f"{self.report_path}: {len(texts)} items of row {row}, not one")
        for match in LIMIT_TEXT.finditer(texts[0]):
            if match.group("least") or match.group("most"):
                least, most = match.group("least"), match.group("most")
                where = f"{self.report_path}: limit of row {row}"
                return (finite(least, where) if least else None, finite(most, where) if most else None)
        raise DatasheetError(f"{self.report_path}: no limit in the item of row {row}: {texts[0]!r}")

    def trims(self, places, trimmed_row, untrimmed_row):
        """Return the trim results at each place, a (where, run folder) pair."""
        results = []
        for where, folder in places:
            figures = read_trim(self.folder / "spec" / "trim" / folder / "command.log")
            error = self.value(trimmed_row, where, "%")
            if not math.isclose(figures["trimmed_error_pct"], error, rel_tol=AGREEMENT):
                raise DatasheetError(f"trimmed gain error at {where!r}: command.log gives "
                                     f"{figures['trimmed_error_pct']!r} %, values.csv row {trimmed_row} gives "
                                     f"{error!r} %, so the two disagree")
            results.append(Trim(where, figures["code"], error, figures["trimmed_zero_ma"], figures["in_range"],
                                self.value(untrimmed_row, where, "%")))
        return results


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not finite: {text!r}")
    return value


def read_values(path):
    """Return the lines of values.csv by row and place, each as (line number, value, unit)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the run left no specification values")
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise DatasheetError(f"{path}: the header is {reader.fieldnames}, not row,where,value,unit,netlist")
        for number, record in enumerate(reader, start=2):
            values.setdefault((record["row"], record["where"]), []).append(
                (number, record["value"], record["unit"]))
    return values


def read_trim(path):
    """Return the figures of a trim run that the tables use, each printed exactly once."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the trim bench has no result there")
    try:
        found = printed(path.read_text(errors="replace"), TRIM_FIGURES)
    except PrintError as error:
        raise DatasheetError(f"{path}:{error.line}: {error}" if error.line else f"{path}: {error}") from None

    # Check the code and the in-range flag
    number, text = found["code"]
    if not re.fullmatch(r"[+-]?\d+", text):
        raise DatasheetError(f"{path}:{number}: code {text!r} is not an integer")
    code = int(text)
    if code not in CODES:
        raise DatasheetError(f"{path}:{number}: code {code} is outside {CODES[0]} to {CODES[-1]}")
    number, text = found["in_range"]
    if text not in ("0", "1"):
        raise DatasheetError(f"{path}:{number}: in_range is {text!r}, not 0 or 1")

    return {
        "code": code,
        "in_range": text == "1",
        **{name: finite(found[name][1], f"{path}:{found[name][0]}: {name}")
           for name in ("trimmed_error_pct", "trimmed_zero_ma")},
    }


# Picks
def worst(pairs):
    """Return the (where, value) pair of largest magnitude, keeping its sign.

    Of two equal magnitudes of opposite sign the positive value wins, whatever the order.
    Of equal values the first wins.
    """
    pairs = list(pairs)
    if not pairs:
        raise DatasheetError("no values to pick the worst of")
    return max(pairs, key=lambda pair: (abs(pair[1]), pair[1]))


def code_spread(codes):
    """Return the least code, the greatest code and the number of distinct codes."""
    codes = list(codes)
    if not codes:
        raise DatasheetError("no codes")
    return min(codes), max(codes), len(set(codes))


# Text
def percent(value):
    return f"{value:.3f}"


def milliamps(value):
    return f"{value:.2f}"


def bounds(limit):
    least, most = limit
    if least is not None and most is not None:
        return f"{percent(least)} to {percent(most)}"
    return f"at least {percent(least)}" if most is None else f"at most {percent(most)}"


def table(header, rows):
    """Return the lines of a simple reStructuredText table."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def heading(title, mark):
    return [title, mark * len(title), ""]


def corner_places():
    return [(corner, corner) for corner in CORNERS]


def sample_places():
    return [(f"tt sample {number}", f"tt_sample_{number}") for number in range(1, SAMPLES + 1)]


# Tables
def trim_corners(run):
    results = run.trims(corner_places(), "gain_error_trimmed", "gain_error_untrimmed")
    rows = [[result.where, str(result.code), percent(result.error_pct), percent(result.untrimmed_pct),
             milliamps(result.zero_ma), "yes" if result.in_range else "no"] for result in results]
    return [
        *heading("Trim at the corners", "-"),
        "Each trim run reads the block at the reset code, picks a code with the two-point",
        "calibration and reads the block again at that code. The untrimmed gain error is the",
        "static bench's reading at the reset code, and the zero reading is taken at the chosen code.",
        "",
        *table(["Corner", "Code", "Trimmed gain error (%)", "Untrimmed gain error (%)", "Zero reading (mA)",
                "In range"], rows),
    ]


def trim_samples(run):
    results = run.trims(sample_places(), "gain_error_trimmed_mc", "gain_error_untrimmed_mc")
    rows = [[result.where.split()[-1], str(result.code), percent(result.error_pct), percent(result.untrimmed_pct),
             milliamps(result.zero_ma)] for result in results]
    return [
        *heading("Trim of the mismatch samples", "-"),
        "The mismatch samples are run at tt.",
        "",
        *table(["Sample", "Code", "Trimmed gain error (%)", "Untrimmed gain error (%)", "Zero reading (mA)"],
               rows),
    ]


def trim_summary(run):
    corners = run.trims(corner_places(), "gain_error_trimmed", "gain_error_untrimmed")
    samples = run.trims(sample_places(), "gain_error_trimmed_mc", "gain_error_untrimmed_mc")
    corner_where, corner_error = worst((result.where, result.error_pct) for result in corners)
    sample_where, sample_error = worst((result.where, result.error_pct) for result in samples)
    least, greatest, distinct = code_spread(result.code for result in corners + samples)
    runs = f"all {len(corners) + len(samples)} runs"
    rows = [
        ["Worst trimmed gain error of the corners (%)", percent(corner_error), corner_where,
         bounds(run.limit("gain_error_trimmed"))],
        ["Worst trimmed gain error of the samples (%)", percent(sample_error), sample_where,
         bounds(run.limit("gain_error_trimmed_mc"))],
        ["Least chosen code", str(least), runs, ""],
        ["Greatest chosen code", str(greatest), runs, ""],
        ["Distinct chosen codes", str(distinct), runs, ""],
    ]
    return [
        *heading("Trim summary", "-"),
        "The worst error is the one of largest magnitude, given with its sign.",
        "",
        *table(["Figure", "Value", "Where", "Limit"], rows),
    ]


TABLES = [trim_corners, trim_samples, trim_summary]


def page(folder, stamp=None):
    """Return the datasheet's text from a run folder."""
    run = Run(folder)
    stamp = stamp or run.stamp()
    say(f"run {folder}, {stamp}")
    lines = [
        *heading("Current sensor datasheet", "="),
        "This page is generated by ``python -m aracs.datasheet`` from the sign-off run in",
        f"``{Path(folder).as_posix()}`` of {stamp}. You must not edit it by hand, because every",
        "run of the command writes it again.",
    ]
    for builder in TABLES:
        say(f"table {builder.__name__}")
        lines += ["", *builder(run)]
    return "\n".join(lines) + "\n"


# Command
def check(text, path):
    """Fail unless the file on disk holds exactly the text."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    old = path.read_bytes().decode(errors="replace")
    if old == text:
        return
    old_lines, new_lines = old.split("\n"), text.split("\n")
    for number, (was, now) in enumerate(zip(old_lines, new_lines), start=1):
        if was != now:
            raise DatasheetError(f"{path}:{number}: differs from the run, which gives {now!r}")
    raise DatasheetError(f"{path}: {len(old_lines) - 1} line ends, the run gives {len(new_lines) - 1}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aracs.datasheet",
                                     description="Write the datasheet from a sign-off run.")
    parser.add_argument("--run", type=Path, default=RUN, help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=OUT, help="reStructuredText file to write")
    parser.add_argument("--stamp", help="time stamp of the run, in place of report.json's modification time")
    parser.add_argument("--check", action="store_true", help="compare with --out and write nothing")
    args = parser.parse_args(argv)
    try:
        text = page(args.run, args.stamp)
        if args.check:
            check(text, args.out)
            say(f"{args.out} matches the run")
        else:
            args.out.write_text(text)
            say(f"wrote {args.out}")
    except DatasheetError as error:
        say(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
