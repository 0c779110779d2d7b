"""Printed figures."""

import pytest

from aracs.printed import PrintError, printed


def test_reads_each_wanted_line_with_its_number():
    text = "trim: run 1\ncode = 16\nother = 3\n  trimmed_error_pct = -0.27 \n"
    found = printed(text, ("code", "trimmed_error_pct"))
    print(found)
    assert found == {"code": (2, "16"), "trimmed_error_pct": (4, "-0.27")}


@pytest.mark.parametrize("text, message, line", [
    ("code = 16\n", "no line of gain", None),
    ("code = 16\ncode = 17\ngain = 2\n", "code is printed twice, first on line 1", 2),
    ("gain = 2\ncode: 16\n", "garbled line 'code: 16'", 2),
    ("gain = 2 V/A\ncode = 16\n", "garbled line 'gain = 2 V/A'", 1),
    ("gain =\ncode = 16\n", "garbled line 'gain ='", 1),
])
def test_missing_repeated_or_garbled_lines_fail(text, message, line):
    with pytest.raises(PrintError, match=message) as caught:
        printed(text, ("code", "gain"))
    assert caught.value.line == line


def test_a_longer_name_is_not_the_wanted_one():
    assert printed("code_c0 = 3\ncode = 16\n", ("code",)) == {"code": (2, "16")}
