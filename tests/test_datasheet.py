"""Datasheet: statuses, worst figures and refusals"""

import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT, copy_run

SCRIPT = ROOT / "doc" / "datasheet.py"
SMALL = CASES / "datasheet_small"
SMALL_LIMITS = SMALL / "ldo.limits.toml"

# Made-up load step logs at 100 pF, kept as text since the checkout ignores logs
RELEASE = CASES / "datasheet_release"

# Real runs as signoff wrote them, sized on ldo_core with the verdict FAIL and hand without report.json
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
LIMITS = FIXTURES / "ldo.limits.toml"

SPEC_COLUMNS = ["measures", "limit", "worst", "unit", "where", "status"]


def run_script(tmp_path, run, limits, *options):
    """Run the script on a run folder with further options; return its result and output path"""
    out = tmp_path / "datasheet.md"
    command = [sys.executable, str(SCRIPT), "--run", str(run), "--limits", str(limits), "--out", str(out), *options]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done, out


def edit(path, old, new, count=1):
    """Replace a text that a file holds count times"""
    text = path.read_text()
    assert text.count(old) == count, f"{old!r} is not in {path.name} {count} times"
    path.write_text(text.replace(old, new))


def sized_run(tmp_path):
    """The real run, with the area's where naming the top cell as a run on ldo would"""
    run = tmp_path / "run"
    shutil.copytree(FIXTURES / "sized", run)
    for name in ("table.md", "values.csv"):
        edit(run / "spec" / name, "the bounding box of ldo_core", "the bounding box of ldo")
    return run


def small_run(tmp_path, reverse=False):
    """The small case, with the figures of values.csv in their order or reversed"""
    return copy_run(tmp_path, SMALL, reverse)


def release_log(run, corner, source):
    """Place a made-up log as a corner's load step log at 100 pF"""
    folder = run / "spec" / "load_step" / f"{corner}_cload_100p"
    folder.mkdir(parents=True)
    shutil.copy(RELEASE / f"{source}_cload_100p.txt", folder / "run.log")


def release_run(tmp_path):
    """The small case with a load step log at 100 pF at each corner"""
    run = small_run(tmp_path)
    for corner in ("tt", "ss_cold", "ff_hot"):
        release_log(run, corner, corner)
    return run


def table_lines(text, heading):
    """Cells of each line of the Markdown table under a heading"""
    lines = text.split(f"\n{heading}\n", 1)[1].split("\n#", 1)[0].splitlines()
    records = [[cell.strip() for cell in line.strip("|").split(" | ")] for line in lines if line.startswith("| ")]
    return records[0], records[2:]


def sections(text):
    """Spec rows of the datasheet by name, each with its section and its cells"""
    found = {}
    for section in ("Binding rows", "Stretch rows"):
        for cells in table_lines(text, f"### {section}")[1]:
            assert cells[0] not in found, f"{cells[0]} comes twice"
            found[cells[0]] = {"section": section, **dict(zip(SPEC_COLUMNS, cells[1:]))}
    return found


def corner_table(text):
    """Worst figure at each corner, by row and corner"""
    header, records = table_lines(text, "## Worst figure at each corner")
    assert header[:2] == ["Row", "Unit"]
    return {cells[0]: dict(zip(header[2:], cells[2:])) for cells in records}


def passing(tmp_path, run, limits=LIMITS, *options):
    """The datasheet of a run that the script accepts"""
    done, out = run_script(tmp_path, run, limits, *options)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def refused(tmp_path, run, says, limits=LIMITS, *options):
    """Check that the script fails with a message and writes nothing"""
    done, out = run_script(tmp_path, run, limits, *options)
    assert done.returncode != 0
    assert says in done.stderr
    assert not out.exists()


# Met, missed and not measured rows, binding before stretch
def test_statuses(tmp_path):
    rows = sections(passing(tmp_path, sized_run(tmp_path)))
    expected = {"quiescent_current": ("Binding rows", "met"), "undershoot": ("Binding rows", "MISSED"),
                "startup_time": ("Binding rows", "NOT MEASURED"), "phase_margin_1n": ("Stretch rows", "MISSED"),
                "gain_margin_1n": ("Stretch rows", "met"), "psrr_10k": ("Stretch rows", "MISSED")}
    for name, (section, status) in expected.items():
        print(f"{name}: {rows[name]['section']}, {rows[name]['status']}")
        assert (rows[name]["section"], rows[name]["status"]) == (section, status)
    assert list(rows)[-4:] == ["phase_margin_1n", "gain_margin_1n", "psrr_10k", "settling_1n"]
    assert all(row["section"] == "Binding rows" for row in list(rows.values())[:11])


# A stretch row without a limit, measured
def test_measured_stretch(tmp_path):
    row = sections(passing(tmp_path, small_run(tmp_path), SMALL_LIMITS))["psrr_10k"]
    print(f"psrr_10k: {row}")
    assert (row["section"], row["limit"], row["worst"], row["status"]) == ("Stretch rows", "no limit", "35", "measured")


# Every row of the limits, with table.md's worst, unit and where
def test_worst_and_where(tmp_path):
    run = sized_run(tmp_path)
    rows = sections(passing(tmp_path, run))
    assert sorted(rows) == sorted(row["name"] for row in tomllib.loads(LIMITS.read_text())["spec"])
    phase_margin, undershoot = rows["phase_margin"], rows["undershoot"]
    mismatch = rows["output_error_mismatch"]
    assert [phase_margin[key] for key in ("worst", "unit", "where")] == ["56.913", "deg", "ff_hot cload=470p iload=0"]
    assert [undershoot[key] for key in ("worst", "limit", "where")] == ["261.17", "at most 150", "tt cload=100p"]
    assert [mismatch[key] for key in ("worst", "where")] == ["8.0083", "tt sample 11"]
    assert (rows["startup_time"]["worst"], rows["startup_time"]["where"]) == ("", "")

    # Compare every line of table.md
    for line in (run / "spec" / "table.md").read_text().splitlines()[2:]:
        label, limit, worst, unit, where = [cell.strip() for cell in line.strip("|").split(" | ")][:5]
        row = next(row for name, row in rows.items() if label in (name, row["measures"]))
        print(f"{label}: {worst} {unit} at {where}")
        assert (row["limit"], row["worst"], row["unit"], row["where"]) == (limit, worst, unit, where)


# The least of a min row and the greatest of a max row at each corner, in both orders
@pytest.mark.parametrize("reverse", [False, True])
def test_corner_worst(tmp_path, reverse):
    corners = corner_table(passing(tmp_path, small_run(tmp_path, reverse), SMALL_LIMITS))
    print(corners)
    assert list(corners) == ["quiescent_current", "phase_margin", "output_error_mismatch", "area"]
    assert corners["quiescent_current"] == {"tt": "11.5", "ss_cold": "12", "ff_hot": "13.25"}
    assert corners["phase_margin"] == {"tt": "50.5", "ss_cold": "55", "ff_hot": "61.25"}
    assert corners["output_error_mismatch"] == {"tt": "8.25", "ss_cold": "-", "ff_hot": "-"}
    assert corners["area"] == {"tt": "-", "ss_cold": "-", "ff_hot": "-"}


# A corner whose name begins another's takes none of its figures
def test_corner_prefix(tmp_path):
    limits = tmp_path / "ldo.limits.toml"
    corner = '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.65\ntemp = 27\n\n'
    limits.write_text(SMALL_LIMITS.read_text().replace("[[spec]]", corner + "[[spec]]", 1))
    corners = corner_table(passing(tmp_path, small_run(tmp_path), limits))
    print(corners)
    assert [corners[name]["ss"] for name in corners] == ["-"] * 4
    assert corners["phase_margin"]["ss_cold"] == "55"


# A row with both a min and a max shows its least and greatest
def test_corner_both_ends(tmp_path):
    limits = tmp_path / "ldo.limits.toml"
    limits.write_text(SMALL_LIMITS.read_text().replace("min = 45\n", "min = 45\nmax = 100\n"))
    corners = corner_table(passing(tmp_path, small_run(tmp_path), limits))
    print(corners["phase_margin"])
    assert corners["phase_margin"] == {"tt": "50.5 to 72.25", "ss_cold": "55 to 80", "ff_hot": "61.25 to 90"}


# The real run's corners, taken by hand from its values.csv
def test_corner_worst_sized(tmp_path):
    corners = corner_table(passing(tmp_path, sized_run(tmp_path)))
    expected = {"quiescent_current": ["11.987", "11.428", "11.38", "12.723", "12.634"],
                "phase_margin": ["58.572", "59.795", "61.781", "61.294", "56.913"],
                "undershoot": ["261.17", "171.07", "120.68", "104.35", "213.27"],
                "settling": ["10.85", "16.7", "8.0822", "11.427", "7.6721"],
                "output_error_mismatch": ["8.0083", "-", "-", "-", "-"], "startup_time": ["-"] * 5}
    for name, cells in expected.items():
        print(f"{name}: {corners[name]}")
        assert corners[name] == dict(zip(["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"], cells))
    assert "phase_margin_1n" not in corners


# Corners, load points, area and the run
def test_conditions_area_and_run(tmp_path):
    run = sized_run(tmp_path)
    done, out = run_script(tmp_path, run, LIMITS)
    text = out.read_text()
    first = text.splitlines()[0]
    assert "doc/datasheet.py" in first and "at commit unknown, 20" in first and "Do not edit" in first
    assert str(run) not in text
    for line in ["| ss_hot | ss | 1.65 | 85 | high, high |", "| tt | tt | 1.8 | 27 | typical, typical |",
                 "| Load current (A) | iload | 0, 100u, 1m, 10m |",
                 "| Load capacitance (F) | cload | 10p, 100p, 470p, 1n |",
                 "The layout of `ldo` takes 18077 um2, the area of its bounding box.", "| signoff version | 1.6c |",
                 "| Verdict | FAIL |", "| Commit | unknown |",
                 "The run's verdict is FAIL, so these figures are not signed off."]:
        print(f"found {line}")
        assert line in text, line
    for line in [f"read {LIMITS}: 15 rows, 5 corners", f"read {run}/spec/table.md: 15 rows",
                 f"read {run}/spec/values.csv: 201 figures", f"read {run}/report.json: signoff 1.6c, verdict FAIL",
                 f"wrote {out}"]:
        assert line in done.stdout.splitlines(), line
    assert "Checks not run" not in text


# A passing run, checks not run and an area not measured
def test_small_run(tmp_path):
    run = small_run(tmp_path)
    text = passing(tmp_path, run, SMALL_LIMITS)
    assert "not signed off" not in text
    assert "The layout of `ldo` takes 20000 um2, the area of its bounding box." in text
    edit(run / "report.json", '"not_run": []', '"not_run": ["lvs", "pex"]')
    edit(run / "spec" / "table.md", "| 20000 | um2 | the bounding box of ldo | 20000 | 20000 | met |",
         "|  | um2 |  |  |  | not measured |")
    text = passing(tmp_path, run, SMALL_LIMITS)
    for line in ["| Checks not run | lvs, pex |", "The area of `ldo` was not measured in this run."]:
        print(f"found {line}")
        assert line in text


# The commit of the checkout that holds the run, and its uncommitted changes
def test_commit(tmp_path):
    run = sized_run(tmp_path)
    git = ["git", "-C", str(run), "-c", "user.name=datasheet test", "-c", "user.email=test@example.invalid"]
    for words in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "run"]):
        subprocess.run(git + words, check=True)
    head = subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    assert f"| Commit | {head} |" in passing(tmp_path, run)
    edit(run / "report.json", '"release": false', '"release": true')
    assert f"| Commit | {head} with uncommitted changes |" in passing(tmp_path, run)


UNDERSHOOT = "| IL from 0 to 10 mA in 1 us | at most 150 | 261.17 | mV | tt cload=100p | 104.35 | 261.17 | missed |\n"
PHASE_MARGIN = "| phase_margin | at least 45 | 56.913 | deg | ff_hot cload=470p iload=0 | 56.913 | 93.099 | met |\n"
BOGUS = "| bogus | at most 1 | 1 | V | tt | 1 | 1 | met |\n"
TABLE, VALUES, REPORT = "spec/table.md", "spec/values.csv", "report.json"


# Each garbled or missing input fails and writes nothing: a file, the text to replace (None for the whole file)
# and the new text (None to remove the file)
@pytest.mark.parametrize("name, file, old, new, says", [
    ("missing table.md", TABLE, None, None, "table.md is missing"),
    ("missing values.csv", VALUES, None, None, "values.csv is missing"),
    ("missing report.json", REPORT, None, None, "report.json is missing"),
    ("garbled worst", TABLE, "| 56.913 | deg", "| 56.9l3 | deg", "'56.9l3' is not a number"),
    ("worst nan", TABLE, "| 56.913 | deg", "| nan | deg", "'nan' is not a number"),
    ("worst of a measured row missing", TABLE, "| 56.913 | deg", "|  | deg", "'' is not a number"),
    ("garbled value", VALUES, ",56.9131,", ",56.91.31,", "'56.91.31' is not a number"),
    ("value nan", VALUES, ",56.9131,", ",nan,", "'nan' is not a number"),
    ("value too large", VALUES, ",56.9131,", ",1e999,", "'1e999' is not a number"),
    ("row left out", TABLE, UNDERSHOOT, "", "lacks the rows undershoot"),
    ("unparsed table line", TABLE, "| area |", "see the log\n| area |", "can't parse 'see the log'"),
    ("blank table line", TABLE, "| area |", "\n| area |", "can't parse ''"),
    ("unparsed values line", VALUES, "area,", "area,the layout,1,um2\narea,", "can't parse 'area,the layout,1,um2'"),
    ("values of an unknown row", VALUES, "area,", "bogus,tt,1,um2,layout\narea,", "row 'bogus' is not in the limits"),
    ("unknown status", TABLE, "| 12.723 | met |", "| 12.723 | passed |", "unknown status 'passed'"),
    ("row not in the limits", TABLE, "| area |", BOGUS + "| area |", "row 'bogus' is not in the limits"),
    ("row twice", TABLE, "| phase_margin_1n |", PHASE_MARGIN + "| phase_margin_1n |", "comes twice"),
    ("empty table.md", TABLE, None, "", "table.md does not begin with signoff's header"),
    ("empty values.csv", VALUES, None, "", "values.csv does not begin with signoff's header"),
    ("garbled report.json", REPORT, None, "{", "report.json: Expecting"),
    ("report.json without a verdict", REPORT, '"verdict": "FAIL",', "", "lacks version, verdict or not_run"),
    ("area of another cell", TABLE, "bounding box of ldo", "bounding box of ldo_bias",
     "the area row measured 'the bounding box of ldo_bias', not ldo"),
])
def test_refusals(tmp_path, name, file, old, new, says):
    print(name)
    run = sized_run(tmp_path)
    if old is not None:
        edit(run / file, old, new)
    elif new is not None:
        (run / file).write_text(new)
    else:
        (run / file).unlink()
    refused(tmp_path, run, says)


# A limits row that table.md lacks, a missing limits file, a garbled grid point
@pytest.mark.parametrize("text, says", [
    (LIMITS.read_text() + '\n[[spec]]\nname = "dropout"\nfigure = "regulation.dropout_mv"\nmax = 200\nunit = "mV"\n',
     "lacks the rows dropout"),
    (None, "ldo.limits.toml is missing"),
    (LIMITS.read_text().replace('cload = ["100p"]', 'cload = ["100q"]'),
     "undershoot: cload point '100q' is not a SPICE number"),
])
def test_limit_refusals(tmp_path, text, says):
    print(says)
    limits = tmp_path / "ldo.limits.toml"
    if text is not None:
        limits.write_text(text)
    refused(tmp_path, sized_run(tmp_path), says, limits)


# The real runs as they are, one on ldo_core and one without report.json
@pytest.mark.parametrize("run, says", [
    (FIXTURES / "sized", "the area row measured 'the bounding box of ldo_core', not ldo"),
    (FIXTURES / "hand", "report.json is missing")])
def test_real_runs_refused(tmp_path, run, says):
    refused(tmp_path, run, says)


# A configuration's own corner and row join the specification's; without it the row is unknown
def test_configuration_rows_and_corners(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "crossings_small", run)
    with open(run / "spec" / "table.md", "a") as table, open(run / "spec" / "values.csv", "a") as values:
        table.write("| area | at most 100000 | 20000 | um2 | the bounding box of ldo | 20000 | 20000 | met |\n")
        values.write("area,the bounding box of ldo,20000,um2,layout\n")
    out = tmp_path / "datasheet.md"
    command = [sys.executable, str(SCRIPT), "--run", str(run), "--limits", str(run / "ldo.limits.toml"),
               "--config", str(run / "project.toml"), "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| ss_lowrc_hot | ss | 1.95 | 85 | low, low |" in text
    assert sections(text)["quiescent_current_mismatch"]["worst"] == "13.9"
    assert corner_table(text)["quiescent_current"]["ss_lowrc_hot"] == "19.4"
    out.unlink()
    refused(tmp_path, run, "over mismatch samples' is not in the limits", run / "ldo.limits.toml")


# Release at 10 pF: each corner's two figures in their columns, and no section without the option
def test_release(tmp_path):
    run = release_run(tmp_path)
    done, out = run_script(tmp_path, run, SMALL_LIMITS, "--release")
    assert done.returncode == 0, done.stderr
    assert f"read {run}/spec/load_step: release at 10 pF at 3 corners" in done.stdout.splitlines()
    text = out.read_text()
    header, records = table_lines(text, "## Release at 10 pF")
    print(records)
    assert header == ["Corner", "Ringing 2 us to 4 us after the release (mV, peak to peak)", "Fall below VREF (mV)"]
    assert records == [["tt", "18.4", "0.038"], ["ss_cold", "24.1", "1.25"], ["ff_hot", "12.8", "0"]]
    assert text.index("## Worst figure at each corner") < text.index("## Release at 10 pF") < text.index("## Area")
    assert "Release at 10 pF" not in passing(tmp_path, run, SMALL_LIMITS)


# A configuration's corner needs its own log
def test_release_configuration_corner(tmp_path):
    run = release_run(tmp_path)
    config = tmp_path / "project.toml"
    config.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.65\ntemp = 85\n')
    options = ["--config", str(config), "--release"]
    refused(tmp_path, run, "ss_hot_cload_100p/run.log is missing", SMALL_LIMITS, *options)
    release_log(run, "ss_hot", "ss_cold")
    records = table_lines(passing(tmp_path, run, SMALL_LIMITS, *options), "## Release at 10 pF")[1]
    print(records)
    assert records[-1] == ["ss_hot", "24.1", "1.25"]


# Each missing log or garbled figure fails and writes nothing: the corner's log, the text to replace (None to
# remove the log) and the new text
@pytest.mark.parametrize("name, corner, old, new, says", [
    ("missing log", "ss_cold", None, None, "ss_cold_cload_100p/run.log is missing"),
    ("figure left out", "ff_hot", "release_10p_below_mv = 0.0000000000e+00\n", "",
     "ff_hot_cload_100p/run.log lacks release_10p_below_mv"),
    ("figure twice", "tt", "release_10p_ring_mv = 1.8436000000e+01\n",
     "release_10p_ring_mv = 1.8436000000e+01\nrelease_10p_ring_mv = 1.8436000000e+01\n",
     "tt_cload_100p/run.log prints release_10p_ring_mv 2 times"),
    ("garbled value", "ss_cold", "2.4107000000e+01", "2.41O7000000e+01", "'2.41O7000000e+01' is not a number"),
    ("value nan", "tt", "3.8000000000e-02", "nan", "'nan' is not a number"),
])
def test_release_refusals(tmp_path, name, corner, old, new, says):
    print(name)
    run = release_run(tmp_path)
    log = run / "spec" / "load_step" / f"{corner}_cload_100p" / "run.log"
    if old is None:
        log.unlink()
    else:
        edit(log, old, new)
    refused(tmp_path, run, says, SMALL_LIMITS, "--release")
