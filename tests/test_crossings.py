"""Crossing study tables: worst figures at each crossing and refusals"""

import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, copy_run

SCRIPT = ROOT / "doc" / "crossings.py"
SMALL = CASES / "crossings_small"


def small_run(tmp_path, reverse=False):
    """The small case, with the figures of values.csv in their order or reversed"""
    return copy_run(tmp_path, SMALL, reverse)


def run_script(run, configs=("project.toml", "crossings.toml")):
    """Run the script on a run folder; return its result"""
    command = [sys.executable, str(SCRIPT), "--run", str(run), "--limits", str(run / "ldo.limits.toml")]
    command += [word for config in configs for word in ("--config", str(run / config))]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def rows(text):
    """Cells of each Markdown table line, by its first cell"""
    found = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| ---"):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            found[cells[0]] = cells
    return found


# The least phase margin and the greatest Iq at each crossing, whatever the order of the figures
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_at_each_crossing(tmp_path, reverse):
    done = run_script(small_run(tmp_path, reverse))
    assert done.returncode == 0, done.stderr
    found = rows(done.stdout)
    assert found["Row"] == ["Row", "Limit", "Unit", "ss_lowrc_hot", "ss_lowrc_cold", "ff_highrc_hot", "Whole run", "Worst at"]
    assert found["phase_margin"] == ["phase_margin", "at least 45", "deg", "60", "52", "48", "met",
                                     "ff_highrc_hot cload=10p iload=0"]
    assert found["quiescent_current"][3:6] == ["19.4", "14", "10.5"]
    assert found["psrr_10k"][3:7] == ["33 to 33", "31 to 31", "36 to 36", "measured (stretch)"]

    # Leave out rows with no figure at any crossing, as the mismatch rows run at their own corners
    assert "output_error_mismatch" not in found and "quiescent_current_mismatch" not in found

    # Give Iq at every corner and crossing, in the configurations' order
    assert found["tt"] == ["tt", "ss_cold", "ff_hot", "ss_lowrc_hot", "ss_lowrc_cold", "ff_highrc_hot"]
    assert found["11.5"] == ["11.5", "12", "13.25", "19.4", "14", "10.5"]
    assert re.search(r"at commit \S+.*, \d{4}-\d\d-\d\d\.", done.stdout)
    assert str(tmp_path) not in next(line for line in done.stdout.splitlines() if line.startswith("Typed out"))


# Each missing or garbled input fails and prints no table
@pytest.mark.parametrize("name, file, old, new, says", [
    ("missing table.md", "spec/table.md", None, None, "table.md is missing"),
    ("missing values.csv", "spec/values.csv", None, None, "values.csv is missing"),
    ("crossing not run", "spec/values.csv", "ff_highrc_hot", "ff_hot_elsewhere", "no figure at ff_highrc_hot"),
    ("garbled value", "spec/values.csv", "ss_lowrc_cold,14,", "ss_lowrc_cold,1.4.0,", "'1.4.0' is not a number"),
    ("unparsed table line", "spec/table.md", "| psrr_10k |", "see the log\n| psrr_10k |", "can't parse 'see the log'"),
    ("row left out", "spec/table.md", "| phase_margin |", "| phase_margin_left_out |", "not in the limits"),
    ("garbled configuration", "crossings.toml", "[[corner]]", "[[corner]", "crossings.toml"),
    ("corner twice", "crossings.toml", 'name = "ss_lowrc_cold"', 'name = "ss_lowrc_hot"', "corner ss_lowrc_hot comes twice"),
])
def test_refusals(tmp_path, name, file, old, new, says):
    print(name)
    run = small_run(tmp_path)
    path = run / file
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1) if name != "crossing not run" else text.replace(old, new))
    done = run_script(run)
    assert done.returncode != 0
    assert says in done.stderr
    assert "| Row |" not in done.stdout


# The project's own row is unknown without its configuration, and a study names its configurations
def test_configuration_needed(tmp_path):
    run = small_run(tmp_path)
    done = run_script(run, configs=("crossings.toml",))
    assert done.returncode != 0 and "is not in the limits" in done.stderr
    done = run_script(run, configs=())
    assert done.returncode != 0 and "name the configurations with --config" in done.stderr
