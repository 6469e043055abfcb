"""Probe report: miss marks, refusals and unreadable runs"""

import numpy as np
import pytest

from sneldo import report
from sneldo.design import load

from conftest import ROOT


def evaluation(fc_hz=60e3, pm_deg=60.0):
    found = {"fc_hz": fc_hz, "pm_deg": pm_deg, "gm_db": 20.0, "crossed": True}
    return {"case": 2, "wp_over_wo22": 0.1, "exact": found, "paper": found, "poles": [], "bad_poles": []}


def run(fc_hz=60e3, pm_deg=60.0, refused=False):
    return {"corner": "tt", "iload": "1m", "cload": "470p", "refused": refused,
            "figures": {"fc_hz": fc_hz, "pm_deg": pm_deg, "gm_db": 15.0, "pm_refused": float(refused)}}


# Ratios of 1.49 and 1.51, with the prediction above and below the probe
@pytest.mark.parametrize("predicted, probed, missed", [
    (60 * 1.49, 60, False), (60 * 1.51, 60, True), (60, 60 * 1.49, False), (60, 60 * 1.51, True)])
def test_miss_mark(predicted, probed, missed):
    for key in ("pm_deg", "fc_hz"):
        row = report.compare(run(**{key: probed}), evaluation(**{key: predicted}))
        print(f"{key}: predicted {predicted:.2f}, probed {probed:.2f}, ratio {row[key[:2] + '_ratio']:.3f}, missed {row['missed']}")
        assert row["missed"] == missed


# Finding R15: refused points printed as 44, 0 and -1 degrees are refusals, never ratios
@pytest.mark.parametrize("printed", [44.0, 0.0, -1.0])
def test_refusals_counted(printed):
    rows = [report.compare(run(pm_deg=printed, refused=True), evaluation(pm_deg=60.0)),
            report.compare(run(), evaluation())]
    totals = report.summary(rows)
    print(f"printed {printed}: {totals}")
    assert totals["refusals"] == 1 and totals["misses"] == 0 and totals["points"] == 2
    assert totals["worst"]["refused"] is False


# The worst point is the one with the largest ratio either way, in both orders
@pytest.mark.parametrize("order", [0, 1])
def test_worst_point(order):
    rows = [report.compare(run(), evaluation(pm_deg=70.0)), report.compare(run(), evaluation(pm_deg=40.0))]
    if order:
        rows.reverse()
    worst = report.summary(rows)["worst"]
    assert worst["exact"]["pm_deg"] == 40.0


def write_run(folder, log="pm_refused = 0\npm_deg = 80\ngm_db = 15\nfc_hz = 6e4\n", curve=True):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if curve:
        hz = np.logspace(-2, 9, 50)
        np.savetxt(folder / "loop_gain.txt", np.column_stack([hz, 60 - 20 * np.log10(1 + hz / 1e3), hz, -90 * np.ones_like(hz)]))
    return folder


def test_run_read(tmp_path):
    found = report.read_run(write_run(tmp_path / "tt_cload_470p_iload_1m"))
    assert found["corner"] == "tt" and found["cload"] == "470p" and found["iload"] == "1m" and not found["refused"]


@pytest.mark.parametrize("name, log, curve, message", [
    ("tt_cload_470p_iload_1m", "pm_deg = 80\ngm_db = 15\nfc_hz = 6e4\n", True, "no figure pm_refused"),
    ("tt_cload_470p_iload_1m", "pm_refused = 0.5\npm_deg = 80\ngm_db = 15\nfc_hz = 6e4\n", True, "not a flag"),
    ("tt_cload_470p_iload_1m", "pm_refused = 0\npm_deg = 80\ngm_db = 15\nfc_hz = 6e4\n", False, "loop-gain curve"),
    ("tt_470p", "pm_refused = 0\n", True, "not a stability run folder")])
def test_unreadable_run_fails(tmp_path, name, log, curve, message):
    folder = write_run(tmp_path / name, log, curve)
    with pytest.raises(report.ReportError, match=message):
        report.read_run(folder)


def test_garbled_curve_fails(tmp_path):
    folder = write_run(tmp_path / "tt_cload_470p_iload_1m")
    (folder / "loop_gain.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(report.ReportError, match="loop-gain curve"):
        report.read_run(folder)


def test_missing_runs_write_no_report(tmp_path):
    design = load(ROOT / "designs" / "ldo.toml")
    text = tmp_path / "probe_report.txt"
    with pytest.raises(report.ReportError, match="no stability runs"):
        report.report(tmp_path / "absent", design, [], [], tmp_path / "out", text)
    (tmp_path / "empty").mkdir()
    with pytest.raises(report.ReportError, match="no run folders"):
        report.report(tmp_path / "empty", design, [], [], tmp_path / "out", text)
    assert not text.exists()
