"""Re-step study table from signoff's run logs"""

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "doc" / "restep.py"
FIXTURES = ROOT / "tests" / "fixtures" / "restep"


def run_folder(tmp_path):
    """The fixture's logs, kept as .txt since the checkout ignores .log, back under their signoff names"""
    run = tmp_path / "run"
    shutil.copytree(FIXTURES, run)
    for log in run.rglob("run.log.txt"):
        log.rename(log.with_name("run.log"))
    return run


def table(run, corners=("tt", "ff_hot")):
    done = subprocess.run([sys.executable, str(SCRIPT), "--run", str(run), *corners], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def cells(text):
    return {line.split(" | ")[0].strip("| "): [cell.strip(" |") for cell in line.split(" | ")]
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| ---")}


# The dips of the real run at tt, as its log prints them, in the order of the grid
def test_real_run(tmp_path):
    done = table(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    found = cells(done.stdout)
    assert found["Corner"][:4] == ["Corner", "from rest", "50n", "82n"] and found["Corner"][14] == "20u"
    assert found["tt"] == ["tt", "111", "44", "46", "48", "49", "52", "55", "60", "66", "91", "106", "110", "111", "111",
                           "25", "107", "0 to 93"]
    assert "ff_hot" in found and "at commit" in done.stdout


# Each missing, refused or garbled log fails and prints no table
@pytest.mark.parametrize("name, old, new, says", [
    ("missing log", None, None, "run.log is missing"),
    ("garbled step", "dips 41.794 mV", "dips 41.7x4 mV", "can't parse"),
    ("refused run", "load_step_refused = 0.0000000000e+00", "load_step_refused = 1.0000000000e+00", "refused the run"),
    ("figure missing", "restep_jump_mv = 3.7956000000e+01\n", "", "restep_jump_mv is printed 0 times"),
    ("other delays", "load_step: delay 50 ns", "load_step: delay 51 ns", "other delays"),
])
def test_refusals(tmp_path, name, old, new, says):
    print(name)
    run = run_folder(tmp_path)
    log = run / "spec" / "load_step" / "ff_hot_cload_100p" / "run.log"
    if old is None:
        log.unlink()
    else:
        text = log.read_text()
        if old not in text:
            log = run / "spec" / "load_step" / "tt_cload_100p" / "run.log"
            text = log.read_text()
        assert old in text
        log.write_text(text.replace(old, new, 1))
    done = table(run, ("ff_hot", "tt") if name == "other delays" else ("tt", "ff_hot"))
    assert done.returncode != 0 and says in done.stderr and "| Corner |" not in done.stdout
