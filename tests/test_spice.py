"""ngspice runner"""

import os

import pytest

from sneldo import spice


def test_corners_come_from_limits():
    names = [corner.name for corner in spice.corners()]
    print(f"corners: {names}")
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def test_missing_or_garbled_limits(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(spice.SpiceError):
        spice.corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(spice.SpiceError, match="no corner"):
        spice.corners(empty)


def test_wrong_kit_fails(monkeypatch, typical):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.header(typical)



def test_figure_parsing():
    found = spice.figures("pm_deg = 5.1e+01\nnoise\ngm_db = nan\nvout = 1.4 V\n")
    print(found)
    assert spice.value(found, "pm_deg") == 51.0
    with pytest.raises(spice.SpiceError, match="printed as"):
        spice.value(found, "gm_db")
    with pytest.raises(spice.SpiceError, match="no figure"):
        spice.value(found, "fc_hz")
    with pytest.raises(spice.SpiceError, match="printed as"):
        spice.value(spice.figures("pm_deg = 1\npm_deg = 2\n"), "pm_deg")


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n", tmp_path / "broken")


def test_failed_measure_raises(tmp_path):
    deck = "* measure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\ntran 1n 10n\nmeas tran x when v(a)=5\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(deck, tmp_path / "measure")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run("* x\n.end\n", tmp_path / "none")
