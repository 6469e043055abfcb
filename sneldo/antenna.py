"""Antenna check of the drawn cells with Magic"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import spice

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "antenna.tcl"
START = "Running antenna checks."
END = "antennacheck finished."
DONE = "antenna: done with {cell}"

# Lines that Magic prints between START and END for each violation
VIOLATION_LINES = [
    re.compile(r"Cell: \S+"),
    re.compile(r"Antenna violation detected at plane (?P<plane>\S+)"),
    re.compile(r"Effective antenna ratio (?P<ratio>[\d.]+) > limit (?P<limit>[\d.]+)"),
    re.compile(r"(Gate|Antenna) rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)"),
]


class AntennaError(Exception):
    """A check that could not run or whose report could not be read."""


@dataclass(frozen=True)
class Violation:
    plane: str
    ratio: float
    limit: float


def magicrc():
    try:
        return spice.kit_file("libs.tech/magic/sky130A.magicrc")
    except spice.SpiceError as error:
        raise AntennaError(str(error)) from None


def parse(log, cell):
    """The violations in Magic's output; anything unread between the markers, or a missing marker, is an error."""
    lines = [line.strip() for line in log.splitlines()]
    for marker in (START, END, DONE.format(cell=cell)):
        if marker not in lines:
            raise AntennaError(f"{cell}: Magic's output lacks {marker!r}; the check did not finish")
    section = lines[lines.index(START) + 1:lines.index(END)]
    found, plane = [], None
    for line in section:
        matches = [pattern.fullmatch(line) for pattern in VIOLATION_LINES]
        match = next((match for match in matches if match), None)
        if match is None:
            raise AntennaError(f"{cell}: can't parse Magic's line {line!r}")
        if "plane" in match.groupdict():
            plane = match["plane"]
        elif "ratio" in match.groupdict():
            if plane is None:
                raise AntennaError(f"{cell}: a ratio {line!r} comes before its violation")
            found.append(Violation(plane, float(match["ratio"]), float(match["limit"])))
            plane = None
    if plane is not None:
        raise AntennaError(f"{cell}: the violation on {plane} has no ratio")
    return found


def check(gds, cell, folder):
    """Run Magic's antennacheck on one cell of a GDS in its own folder; return the violations."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds} is missing: draw the layout first (make layout)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, ANTENNA_GDS=str(gds), ANTENNA_CELL=cell)
    # Unbuffer Magic's output, since it prints violations on stderr and the markers on stdout
    command = ["stdbuf", "-o0", "-e0", "magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise AntennaError(f"cannot run Magic: {error}") from None
    log = done.stdout
    (folder / "antenna.log").write_text(log)
    if done.returncode != 0:
        raise AntennaError(f"{cell}: Magic exited with {done.returncode}; see {folder / 'antenna.log'}")
    return parse(log, cell)
