"""Antenna check: a violating case, the drawn cells and bad inputs"""

import os
import subprocess

import pytest

from conftest import CASES, ROOT
from sneldo import antenna
from sneldo.cli import main

CLEAN = """Running antenna checks.
antennacheck finished.
antenna: done with top
"""
ONE = """Running antenna checks.
Cell: top
Antenna violation detected at plane metal1
Effective antenna ratio 2282.74 > limit 400
Gate rect (0 80) to (84 110)
Antenna rect (120 60) to (40000 70)
antennacheck finished.
antenna: done with top
"""


@pytest.fixture(scope="module")
def bad_gds(tmp_path_factory):
    """The violating case drawn in Magic"""
    folder = tmp_path_factory.mktemp("antenna_case")
    gds = folder / "antenna_bad.gds"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(antenna.magicrc()), str(CASES / "antenna_bad.tcl")]
    subprocess.run(command, cwd=folder, env=dict(os.environ, ANTENNA_CASE_GDS=str(gds)), stdin=subprocess.DEVNULL,
                   capture_output=True, check=True)
    assert gds.is_file()
    return gds


# A long metal1 wire on a lone gate breaks the metal1 ratio and fails the command
def test_lone_gate_fails(bad_gds, tmp_path, capsys):
    found = antenna.check(bad_gds, "antenna_bad", tmp_path / "check")
    print(f"antenna_bad: {found}")
    assert [violation.plane for violation in found] == ["metal1"]
    assert found[0].ratio > found[0].limit == 400
    assert main(["antenna", "antenna_bad", "--gds", str(bad_gds), "--work", str(tmp_path / "cli")]) == 2
    assert "antenna check failed for antenna_bad" in capsys.readouterr().err


# The cells that signoff signs off pass, each in its own folder
@pytest.mark.parametrize("cell", ["ldo_core", "ldo_bias", "ldo"])
def test_drawn_cells_clean(cell, tmp_path):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout before the tests"
    assert antenna.check(gds, cell, tmp_path) == []


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(antenna.AntennaError, match="missing"):
        antenna.check(tmp_path / "none.gds", "ldo", tmp_path)
    assert main(["antenna", "ldo", "--gds", str(tmp_path / "{cell}.gds"), "--work", str(tmp_path)]) == 2


def test_wrong_cell_fails(bad_gds, tmp_path):
    with pytest.raises(antenna.AntennaError, match="did not finish"):
        antenna.check(bad_gds, "nocell", tmp_path)


# The parser reads clean and violating reports, and refuses an unread line or a missing marker
def test_parse_reports():
    assert antenna.parse(CLEAN, "top") == []
    assert antenna.parse(ONE, "top") == [antenna.Violation("metal1", 2282.74, 400.0)]


@pytest.mark.parametrize("name, old, new, says", [
    ("unparsed line", "Gate rect", "Gate rectangle", "can't parse"),
    ("no finish", "antennacheck finished.\n", "", "did not finish"),
    ("no start", "Running antenna checks.\n", "", "did not finish"),
    ("no end of script", "antenna: done with top\n", "", "did not finish"),
    ("ratio without violation", "Antenna violation detected at plane metal1\n", "", "before its violation"),
    ("violation without ratio", "Effective antenna ratio 2282.74 > limit 400\n", "", "has no ratio"),
    ("garbled ratio", "2282.74", "22x2.74", "can't parse"),
])
def test_parse_refusals(name, old, new, says):
    print(name)
    assert old in ONE
    with pytest.raises(antenna.AntennaError, match=says):
        antenna.parse(ONE.replace(old, new), "top")
