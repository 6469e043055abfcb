"""Transistor flavours of netlists"""

import re
from pathlib import Path

TRANSISTOR = re.compile(r"\bsky130_fd_pr__([np]fet_\w+)", re.I)
FIVE_VOLT = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


class FlavourError(Exception):
    """A netlist that cannot be read, holds no transistor, or holds one of a flavour not allowed."""


def logical_lines(text):
    """The netlist's lines with their '+' continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def transistors(path):
    """(instance, flavour) of every kit transistor placed in a netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlavourError(f"{path}: cannot read ({error.strerror})") from None
    found = []
    for line in logical_lines(text):
        if line[0] not in "xXmM":
            continue
        for match in TRANSISTOR.finditer(line):
            found.append((line.split()[0], match[1].lower()))
    if not found:
        raise FlavourError(f"{path}: no transistor of the kit found")
    return found


def check(paths, allowed=FIVE_VOLT):
    """Count each netlist's transistors; any flavour outside the allowed ones fails, naming the first."""
    counts = {}
    for path in paths:
        found = transistors(path)
        wrong = [(instance, flavour) for instance, flavour in found if flavour not in allowed]
        if wrong:
            instance, flavour = wrong[0]
            raise FlavourError(f"{path}: {len(wrong)} of {len(found)} transistors are not {' or '.join(allowed)}, "
                               f"the first {instance}, {flavour}")
        counts[str(path)] = len(found)
    return counts
