"""Printed figures."""

import re


class PrintError(ValueError):
    """A wanted figure's line that is missing, printed twice or garbled; line is its number or None."""

    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


def printed(text, names):
    """Return {name: (line number, value text)} of the lines "name = value", each name exactly once.

    A line that begins with a wanted name but does not read "name = value" is garbled.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        start = re.match(r"\s*(\w+)", line)
        if not start or start.group(1) not in names:
            continue
        name = start.group(1)
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if not match:
            raise PrintError(f"garbled line {line.strip()!r}", number)
        if name in found:
            raise PrintError(f"{name} is printed twice, first on line {found[name][0]}", number)
        found[name] = (number, match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise PrintError(f"no line of {', '.join(missing)}")
    return found
