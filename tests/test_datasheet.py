"""Datasheet from a sign-off run."""

import csv
import json
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import pytest

from aracs import datasheet
from aracs.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_trim.csv"
STAMP = "2027-01-04 09:30 UTC"
SUMMARY_TEXT = {
    "gain_error_trimmed": "-0.726394 % (at least -2, at most 2) at sf; 5 values from -0.72639 to 0.24509",
    "gain_error_trimmed_mc": "0.917391 % (at least -2, at most 2) at tt sample 32; 40 values from -0.72717 to 0.91739",
}


# Fake run
def records():
    with CASE.open(newline="") as file:
        return list(csv.DictReader(file))


def folder_of(where):
    return where.replace(" ", "_")


def row_of(kind, where):
    return f"gain_error_{kind}" + ("_mc" if "sample" in where else "")


def command_log(record):
    return "\n".join([
        f"trim: corner tt, 1.2 V, 27 C, in /run/spec/trim/{folder_of(record['where'])}",
        "trim: run 1: sweep at the reset code 16",
        "trim: run 1: v0 0.0252 V, v100 0.2452 V, slope 2.2 V/A",
        "trim: run 2: the reset readings repeat exactly",
        f"code = {record['code']}",
        f"trimmed_error_pct = {record['trimmed_error_pct']}",
        "trimmed_gain_vpa = 1.99",
        f"trimmed_zero_ma = {record['trimmed_zero_ma']}",
        "reset_gain_vpa = 2.0",
        f"reset_gain_error_pct = {record['untrimmed_error_pct']}",
        "predicted_error_pct = 0.01",
        f"in_range = {record['in_range']}",
    ]) + "\n"


def make_run(tmp_path):
    """Write values.csv, report.json and one command.log per place from the case file."""
    run = tmp_path / "run"
    spec = run / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for record in records():
        where = record["where"]
        lines.append(f"{row_of('untrimmed', where)},{where},{record['untrimmed_error_pct']},%,layout")
        lines.append(f"{row_of('trimmed', where)},{where},{record['trimmed_error_pct']},%,layout")
        folder = spec / "trim" / folder_of(where)
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(command_log(record))

    # Rows that the tables do not read, one of them twice at a quoted place
    lines += ['offset_3sigma,"tt, 3sigma of 40 samples",-1.5777,mA,layout',
              'offset_3sigma,"tt, 3sigma of 40 samples",1.5324,mA,layout',
              "linearity,tt,6.88452,% of full scale,layout"]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")

    items = [{"name": name, "status": "pass", "text": text} for name, text in SUMMARY_TEXT.items()]
    items.append({"name": "linearity", "status": "fail", "text": "7.03355 % of full scale (at most 3) at sf"})
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    return run


def log_of(run, where):
    return run / "spec" / "trim" / folder_of(where) / "command.log"


def replace(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def set_value(run, row, where, value):
    """Replace the values.csv line of a row at a place, or drop it when value is None."""
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    prefix = f"{row},{where},"
    found = [number for number, line in enumerate(lines) if line.startswith(prefix)]
    assert len(found) == 1
    if value is None:
        del lines[found[0]]
    else:
        lines[found[0]] = f"{prefix}{value},%,layout"
    path.write_text("\n".join(lines) + "\n")


def tables(text):
    """Return the body rows of each simple table in the page, cells split at two or more spaces."""
    found, rules = [], 0
    for line in text.splitlines():
        if re.fullmatch(r"=+(  =+)+", line):
            rules += 1
            if rules % 3 == 2:
                found.append([])
            continue
        if rules % 3 == 2:
            found[-1].append(re.split(r" {2,}", line))
    assert rules % 3 == 0
    return found


# Good run
def test_good_run(tmp_path):
    print("datasheet: good run, cells of the three tables")
    run = make_run(tmp_path)
    out = tmp_path / "datasheet.rst"
    assert datasheet.main(["--run", str(run), "--out", str(out), "--stamp", STAMP]) == 0
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0] == "Current sensor datasheet"
    assert "python -m aracs.datasheet" in text and "must not edit" in text
    assert run.as_posix() in text and STAMP in text

    corners, samples, summary = tables(text)
    assert [row[0] for row in corners] == ["tt", "ff", "ss", "fs", "sf"]
    assert corners[0] == ["tt", "16", "-0.023", "0.036", "12.14", "yes"]
    assert corners[4] == ["sf", "15", "-0.726", "0.832", "12.40", "yes"]
    assert [row[0] for row in samples] == [str(number) for number in range(1, 41)]
    assert samples[6] == ["7", "14", "-0.546", "2.761", "12.39"]
    assert summary[0][1:] == ["-0.726", "sf", "-2.000 to 2.000"]
    assert summary[1][1:] == ["0.917", "tt sample 32", "-2.000 to 2.000"]
    assert [row[1] for row in summary[2:]] == ["14", "17", "4"]


def test_stamp_from_report(tmp_path):
    print("datasheet: time stamp from the modification time of report.json")
    run = make_run(tmp_path)
    moment = datetime(2027, 1, 4, 9, 30, 40, tzinfo=timezone.utc).timestamp()
    os.utime(run / "report.json", (moment, moment))
    assert "of 2027-01-04 09:30 UTC." in datasheet.page(run)


def test_out_of_range_and_code_limits(tmp_path):
    print("datasheet: in_range 0 reads no, codes 0 and 31 are taken")
    run = make_run(tmp_path)
    replace(log_of(run, "ss"), "in_range = 1", "in_range = 0")
    replace(log_of(run, "tt"), "code = 16", "code = 0")
    replace(log_of(run, "tt sample 1"), "code = 17", "code = 31")
    corners, samples, summary = tables(datasheet.page(run, STAMP))
    assert corners[2][-1] == "no"
    assert corners[0][1] == "0" and samples[0][1] == "31"
    assert [row[1] for row in summary[2:]] == ["0", "31", "6"]


def test_agreement_limit(tmp_path):
    print("datasheet: trimmed error of command.log and values.csv within 1e-6 passes, 2e-6 fails")
    run = make_run(tmp_path)
    set_value(run, "gain_error_trimmed_mc", "tt sample 3", repr(0.489725 * (1 + 0.5e-6)))
    datasheet.page(run, STAMP)
    set_value(run, "gain_error_trimmed_mc", "tt sample 3", repr(0.489725 * (1 + 2e-6)))
    with pytest.raises(DatasheetError, match=r"at 'tt sample 3'.*so the two disagree"):
        datasheet.page(run, STAMP)


# Failures
def drop_line(path, start):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines)
    path.write_text("\n".join(kept) + "\n")


def double_line(path, line):
    replace(path, line + "\n", line + "\n" + line + "\n")


FAILURES = {
    "no values.csv": (lambda run: (run / "spec" / "values.csv").unlink(), r"values\.csv: missing"),
    "no row": (lambda run: drop_line(run / "spec" / "values.csv", "gain_error_untrimmed,"),
               r"no value of row gain_error_untrimmed at 'tt'"),
    "no place": (lambda run: set_value(run, "gain_error_trimmed_mc", "tt sample 12", None),
                 r"no value of row gain_error_trimmed_mc at 'tt sample 12'"),
    "row twice": (lambda run: double_line(run / "spec" / "values.csv", "gain_error_trimmed,ss,0.245092,%,layout"),
                  r"row gain_error_trimmed at 'ss' is on lines"),
    "row in another unit": (lambda run: replace(run / "spec" / "values.csv", "fs,-0.244283,%", "fs,-0.244283,mV"),
                            r"row gain_error_trimmed is in 'mV', not '%'"),
    "value not a number": (lambda run: set_value(run, "gain_error_untrimmed", "ff", "n/a"), r"not a number: 'n/a'"),
    "no command.log": (lambda run: log_of(run, "fs").unlink(), r"fs/command\.log: missing"),
    "no code line": (lambda run: drop_line(log_of(run, "ff"), "code ="), r"ff/command\.log: no line of code"),
    "garbled code line": (lambda run: replace(log_of(run, "tt"), "code = 16", "code: 16"),
                          r"tt/command\.log:5: garbled line 'code: 16'"),
    "code a word": (lambda run: replace(log_of(run, "tt"), "code = 16", "code = sixteen"),
                    r"code 'sixteen' is not an integer"),
    "code not whole": (lambda run: replace(log_of(run, "tt"), "code = 16", "code = 16.5"),
                       r"code '16.5' is not an integer"),
    "code over 31": (lambda run: replace(log_of(run, "ss"), "code = 16", "code = 32"), r"code 32 is outside 0 to 31"),
    "code under 0": (lambda run: replace(log_of(run, "ss"), "code = 16", "code = -1"), r"code -1 is outside 0 to 31"),
    "code twice": (lambda run: double_line(log_of(run, "tt sample 9"), "code = 15"),
                   r"tt_sample_9/command\.log:6: code is printed twice, first on line 5"),
    "error twice": (lambda run: double_line(log_of(run, "sf"), "trimmed_error_pct = -0.726394"),
                    r"trimmed_error_pct is printed twice"),
    "no zero reading": (lambda run: drop_line(log_of(run, "tt sample 40"), "trimmed_zero_ma"),
                        r"no line of trimmed_zero_ma"),
    "zero reading nan": (lambda run: replace(log_of(run, "ff"), "trimmed_zero_ma = 11.6824", "trimmed_zero_ma = nan"),
                         r"trimmed_zero_ma: not finite"),
    "in_range 2": (lambda run: replace(log_of(run, "tt"), "in_range = 1", "in_range = 2"), r"in_range is '2'"),
    "disagree": (lambda run: replace(log_of(run, "tt sample 3"), "= 0.489725", "= 0.48973"),
                 r"trimmed gain error at 'tt sample 3'.*the two disagree"),
    "no report.json": (lambda run: (run / "report.json").unlink(), r"report\.json: missing"),
    "no limit": (lambda run: replace(run / "report.json", "(at least -2, at most 2) at sf",
                                     "there is no [[bench]] named trim yet"),
                 r"no limit in the item of row gain_error_trimmed"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_failure(tmp_path, name):
    print(f"datasheet: {name} fails")
    run = make_run(tmp_path)
    change, message = FAILURES[name]
    change(run)
    with pytest.raises(DatasheetError, match=message):
        datasheet.page(run, STAMP)


def test_no_stamp_without_report(tmp_path):
    print("datasheet: no report.json and no --stamp fails")
    run = make_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no time stamp"):
        datasheet.page(run)


def test_command_exit_status(tmp_path):
    print("datasheet: the command exits with 1 and says why")
    run = make_run(tmp_path)
    replace(log_of(run, "tt"), "code = 16", "code = 32")
    out = tmp_path / "datasheet.rst"
    done = subprocess.run([sys.executable, "-m", "aracs.datasheet", "--run", str(run), "--out", str(out),
                           "--stamp", STAMP], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "code 32 is outside 0 to 31" in done.stderr
    assert not out.exists()


# Picks
@pytest.mark.parametrize("pairs, expected", [
    ([("ff", 0.5), ("ss", -1.2)], ("ss", -1.2)),
    ([("ff", 1.3), ("ss", -1.2)], ("ff", 1.3)),
    ([("ff", -0.7), ("ss", 0.7)], ("ss", 0.7)),
])
def test_worst_either_order(pairs, expected):
    print(f"datasheet: worst of {pairs} in both orders is {expected}")
    assert datasheet.worst(pairs) == expected
    assert datasheet.worst(reversed(pairs)) == expected


def test_worst_equal_values_and_none():
    print("datasheet: the first of equal values wins, no values fails")
    assert datasheet.worst([("ff", 0.7), ("ss", 0.7)]) == ("ff", 0.7)
    assert datasheet.worst([("ss", 0.7), ("ff", 0.7)]) == ("ss", 0.7)
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.worst([])


def test_code_spread():
    print("datasheet: least, greatest and distinct codes in both orders")
    assert datasheet.code_spread([3, 17, 9, 17]) == (3, 17, 3)
    assert datasheet.code_spread([17, 9, 17, 3]) == (3, 17, 3)
    assert datasheet.code_spread([5, 5]) == (5, 5, 1)
    with pytest.raises(DatasheetError, match="no codes"):
        datasheet.code_spread([])


# Check mode
def test_check(tmp_path):
    print("datasheet: --check passes on the same text and fails on one changed character")
    run = make_run(tmp_path)
    out = tmp_path / "datasheet.rst"
    arguments = ["--run", str(run), "--out", str(out), "--stamp", STAMP]
    assert datasheet.main(arguments) == 0
    assert datasheet.main(arguments + ["--check"]) == 0

    # Change one character of a cell
    good = out.read_text()
    changed = good.replace("12.14", "12.15", 1)
    assert changed != good
    out.write_text(changed)
    assert datasheet.main(arguments + ["--check"]) == 1
    assert out.read_text() == changed

    # Drop the last line end
    out.write_text(good[:-1])
    assert datasheet.main(arguments + ["--check"]) == 1


def test_check_messages(tmp_path):
    print("datasheet: --check names the line that differs, and a missing file")
    run = make_run(tmp_path)
    out = tmp_path / "datasheet.rst"
    text = datasheet.page(run, STAMP)
    with pytest.raises(DatasheetError, match="datasheet.rst: missing"):
        datasheet.check(text, out)
    out.write_text(text.replace("12.14", "12.15", 1))
    number = text.splitlines().index(next(line for line in text.splitlines() if "12.14" in line)) + 1
    with pytest.raises(DatasheetError, match=rf"datasheet\.rst:{number}: differs from the run"):
        datasheet.check(text, out)
