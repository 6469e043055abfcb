"""Shared test helpers"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
os.chdir(ROOT)

from sneldo import spice  # noqa: E402


@pytest.fixture
def typical():
    """The specification's typical corner."""
    return next(corner for corner in spice.corners() if corner.name == "tt")


@pytest.fixture
def bench(tmp_path, typical):
    """Run a bench at the typical corner on given cells; return its figures."""

    def run(deck, cells, params=(), includes=(CASES / "bench_params.spice",), folder="run"):
        text = spice.deck(ROOT / "benches" / deck, cells, typical, params, includes)
        return spice.run(text, tmp_path / folder)

    return run


def copy_run(tmp_path, source, reverse=False):
    """A copy of a small run folder, with the figures of values.csv in their order or reversed"""
    run = tmp_path / "run"
    shutil.copytree(source, run)
    if reverse:
        header, *lines = (run / "spec" / "values.csv").read_text().splitlines()
        (run / "spec" / "values.csv").write_text("\n".join([header, *reversed(lines)]) + "\n")
    return run


def loop_margins(frequency, loop):
    """Crossover, phase margin and gain margin of a loop gain sampled over rising frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing = np.argmax(magnitude < 0)
    below = np.flatnonzero(phase < -180)
    gain_margin = -magnitude[below[0]] if below.size else -magnitude[-1]
    return frequency[crossing], 180 + phase[crossing], gain_margin
