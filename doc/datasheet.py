"""Sneldo regulator datasheet"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

TOP = "ldo"
TABLE_HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUSES = {"met": "met", "missed": "MISSED", "measured": "measured", "not measured": "NOT MEASURED"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
CONDITIONS = {"iload": "Load current (A)", "cload": "Load capacitance (F)",
              "ipush": "Current fed into VOUT (A), a stimulus of the sink loop bench only: the load must never feed "
                       "current into VOUT"}
SENSES = {"min": "at least", "max": "at most"}
RELEASE_FIGURES = ["release_10p_ring_mv", "release_10p_below_mv"]
RELEASE_HEADER = ["Corner", "Ringing 2 us to 4 us after the release (mV, peak to peak)", "Fall below VREF (mV)"]
RELEASE_TEXT = (
    "In its run at 100 pF at each corner, the load step bench also releases 10 mA to 0 in 1 us with 10 pF of load and "
    "prints two figures that no row covers, the ringing of VOUT from 2 us to 4 us after the release and how far VOUT "
    "falls below VREF after it (0 where it stays above VREF)."
)
PORTS = [["VIN", "supply", "Input supply"], ["VSS", "ground", "Ground"],
         ["VREF", "input", "Reference from the SoC, which VOUT follows"],
         ["FB", "input", "Feedback. Tie it to VOUT at the load. It stays a port so that the stability bench can break "
          "the loop"],
         ["VOUT", "output", "Regulated output, 0 mA to 10 mA drawn by the load. The load must never feed current into it"]]
DESCRIPTION = (
    f"`{TOP}` is a low-dropout regulator built in SKY130 (sky130A) that holds VOUT at VREF, the 1.4 V reference from "
    "the SoC. Indirect-direct nested Miller compensation keeps its loop stable without an output capacitor, so you "
    "connect VOUT straight to the load. The block holds the core `ldo_core` and `ldo_bias`, a self-biased current "
    "reference with start-up that biases the core."
)


class Refusal(Exception):
    """A reason to write nothing"""


def need(condition, message):
    """Refuse unless the condition holds"""
    if not condition:
        raise Refusal(message)


def number(text, place):
    """A finite number, or a refusal"""
    need(re.fullmatch(NUMBER, text) and math.isfinite(float(text)), f"{place}: {text!r} is not a number")
    return float(text)


def read(path, parse):
    """A parsed file, or a refusal"""
    need(path.is_file(), f"{path} is missing")
    try:
        return parse(path.read_text())
    except ValueError as error:
        raise Refusal(f"{path}: {error}")


def markdown(header, records):
    """Markdown table"""
    lines = [header, ["---"] * len(header), *records]
    return ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |" for line in lines]


def limit_text(row):
    """Limit with its sense, as signoff words it"""
    senses = [f"{SENSES[key]} {row[key]:.7g}" for key in SENSES if key in row]
    return ", ".join(senses) or "no limit"


def read_limits(path, configs=()):
    """Rows, corners and grid points of the specification, with those that the project's configurations add"""
    limits = read(path, tomllib.loads)
    rows, corners = limits.get("spec", []), limits.get("corner", [])
    need(rows and corners, f"{path} has no [[spec]] rows or no [[corner]] entries")
    for config in configs:
        added = read(config, tomllib.loads)
        rows, corners = rows + added.get("spec", []), corners + added.get("corner", [])
        print(f"read {config}: {len(added.get('spec', []))} rows, {len(added.get('corner', []))} corners")

    # Check the keys that the datasheet prints, and that no name comes twice
    need(all({"name", "process", "vdd", "temp"} <= corner.keys() for corner in corners),
         f"{path}: a corner lacks name, process, vdd or temp")
    need(all({"name", "figure"} <= row.keys() for row in rows), f"{path}: a row lacks its name or figure")
    for kind, entries in (("corner", corners), ("row", rows)):
        names = [entry["name"] for entry in entries]
        twice = sorted({name for name in names if names.count(name) > 1})
        need(not twice, f"{path}: {kind} {', '.join(twice)} comes twice")

    # Gather the grid points as lists, and scale them to sort them
    points = {}
    for row in rows:
        for key, values in row.setdefault("at", {}).items():
            row["at"][key] = values if isinstance(values, list) else [values]
            for value in map(str, row["at"][key]):
                match = re.fullmatch(f"({NUMBER})(meg|[fpnumkgt])?", value, re.IGNORECASE)
                need(match, f"{path}, {row['name']}: {key} point {value!r} is not a SPICE number")
                points.setdefault(key, {})[value] = float(match[1]) * SCALES[(match[2] or "").lower()]
    print(f"read {path}: {len(rows)} rows, {len(corners)} corners")
    return rows, corners, points


def read_table(path, rows):
    """Status, worst and where of each row, from signoff's table.md"""
    lines = read(path, str.splitlines)
    need(lines[:2] == TABLE_HEADER, f"{path} does not begin with signoff's header")
    labels = {row.get("about") or row["name"]: row["name"] for row in rows}
    table = {}
    for index, line in enumerate(lines[2:], 3):
        place = f"{path} line {index}"

        # Split the line at its unescaped bars
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        need(len(cells) == 10 and cells[0] == "" and cells[-1] == "", f"{place}: can't parse {line!r}")
        label, _, worst, _, where, _, _, status = cells[1:-1]

        # Match the status and the row
        status = status.removesuffix(" (stretch)")
        need(status in STATUSES, f"{place}: unknown status {status!r}")
        name = labels.get(label)
        need(name and name not in table, f"{place}: row {label!r} is not in the limits, or comes twice")

        # Read the worst, which only a row not measured lacks
        if worst or status != "not measured":
            number(worst, place)
        table[name] = {"status": status, "worst": worst, "where": where}

    missing = [row["name"] for row in rows if row["name"] not in table]
    need(not missing, f"{path} lacks the rows {', '.join(missing)}")
    print(f"read {path}: {len(table)} rows")
    return table


def read_values(path, rows):
    """Where and value of each row's figures, from signoff's values.csv"""
    records = list(csv.reader(read(path, str.splitlines)))
    need(records[:1] == [VALUES_HEADER], f"{path} does not begin with signoff's header")
    values = {row["name"]: [] for row in rows}
    for index, record in enumerate(records[1:], 2):
        place = f"{path} line {index}"
        need(len(record) == 5, f"{place}: can't parse {','.join(record)!r}")
        need(record[0] in values, f"{place}: row {record[0]!r} is not in the limits")
        values[record[0]].append((record[1], number(record[2], place)))
    print(f"read {path}: {len(records) - 1} figures")
    return values


def read_report(path):
    """Version, verdict and checks not run, from signoff's report.json"""
    report = read(path, json.loads)
    keys = {"version", "verdict", "not_run"}
    need(isinstance(report, dict) and keys <= report.keys(), f"{path} lacks version, verdict or not_run")
    print(f"read {path}: signoff {report['version']}, verdict {report['verdict']}")
    return report


def read_release(folder, corners):
    """Both release figures at each corner, from the load step logs of the runs at 100 pF"""
    release = {}
    for corner in corners:
        path = folder / f"{corner['name']}_cload_100p" / "run.log"
        log = read(path, str)

        # Take each figure's one line, wherever the log prints it
        release[corner["name"]] = []
        for figure in RELEASE_FIGURES:
            found = re.findall(rf"^\s*{figure}\s*=(.*)$", log, re.MULTILINE | re.IGNORECASE)
            need(found, f"{path} lacks {figure}")
            need(len(found) == 1, f"{path} prints {figure} {len(found)} times")
            release[corner["name"]].append(number(found[0].strip(), f"{path}, {figure}"))
    print(f"read {folder}: release at 10 pF at {len(release)} corners")
    return release


def commit(folder):
    """Commit of the checkout that holds the run, or unknown"""
    git = ["git", "-C", str(folder)]
    try:
        head = subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True)
        changes = subprocess.run(git + ["status", "--porcelain", "-uno"], capture_output=True, text=True)
    except OSError:
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def day_of(path):
    """Day a run wrote a file, in UTC"""
    return datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def corner_worst(row, figures, corner):
    """Worst of a row's figures at one corner, or a dash"""
    # Take the figures at the corner, its points and samples included
    found = [value for where, value in figures if where == corner or where.startswith(corner + " ")]
    if not found:
        return "-"

    # Take the least for a min, the greatest for a max
    ends = []
    if "min" in row:
        ends.append(min(found))
    if "max" in row:
        ends.append(max(found))
    return " to ".join(f"{end:.5g}" for end in ends)


def datasheet(options):
    """Text of the datasheet"""
    rows, corners, points = read_limits(options.limits, options.config)
    table = read_table(options.run / "spec" / "table.md", rows)
    values = read_values(options.run / "spec" / "values.csv", rows)
    report = read_report(options.run / "report.json")
    if options.release:
        release = read_release(options.run / "spec" / "load_step", corners)

    # Check that the area is the top cell's
    areas = [row for row in rows if row["figure"] in ("$top.area_um2", f"{TOP}.area_um2")]
    need(len(areas) == 1, f"{options.limits} needs one row on $top.area_um2, not {len(areas)}")
    area = table[areas[0]["name"]]
    need(area["where"] in ("", f"the bounding box of {TOP}"),
         f"the area row measured {area['where']!r}, not {TOP}, which this datasheet describes")

    # Title, description and ports
    run_commit, run_day = commit(options.run), day_of(options.run / "report.json")
    text = [f"Generated by doc/datasheet.py from the sign-off run at commit {run_commit}, {run_day}. Do not edit it by hand.", ""]
    text += [f"# Sneldo regulator `{TOP}`", "", DESCRIPTION, "", "## Ports", ""]
    text += markdown(["Port", "Direction", "Function"], PORTS)

    # Operating conditions
    text += ["", "## Operating conditions", "", "The rows are measured at these corners. The worst figure at each "
             "corner shows which corners each row covers.", ""]
    records = []
    for corner in corners:
        passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        records.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    text += markdown(["Corner", "Process", "VIN (V)", "Temperature (°C)", "Resistors, capacitors"], records)
    text += ["", "The rows' grids cover these points at each corner.", ""]
    records = []
    for key, scaled in points.items():
        records.append([CONDITIONS.get(key, key), key, ", ".join(sorted(scaled, key=scaled.get))])
    text += markdown(["Condition", "Key", "Points"], records)

    # Specification, binding rows before stretch rows
    text += ["", "## Specification", "", "Each figure is the worst over all corners and points of its row, and Where "
             "says where it occurred. A binding row that is MISSED or NOT MEASURED fails sign-off. Stretch rows gate "
             "nothing."]
    if report["verdict"] != "PASS":
        text += ["", f"The run's verdict is {report['verdict']}, so these figures are not signed off."]
    for heading, stretch in (("Binding rows", False), ("Stretch rows", True)):
        records = []
        for row in rows:
            if row.get("stretch", False) == stretch:
                entry = table[row["name"]]
                records.append([row["name"], row.get("about") or f"`{row['figure']}`", limit_text(row), entry["worst"],
                                row.get("unit", ""), entry["where"], STATUSES[entry["status"]]])
        header = ["Row", "Measures", "Limit", "Worst", "Unit", "Where", "Status"]
        text += ["", f"### {heading}", ""] + (markdown(header, records) if records else ["None."])

    # Worst figure of each binding row at each corner
    names = [corner["name"] for corner in corners]
    text += ["", "## Worst figure at each corner", "", "Each cell is the worst of the row's figures at that corner, "
             "over its points and mismatch samples. A dash marks a corner where the row has no figure, as for the "
             "area, which comes from the layout, and for rows run at fewer corners.", ""]
    records = []
    for row in rows:
        if not row.get("stretch", False):
            cells = [corner_worst(row, values[row["name"]], name) for name in names]
            records.append([row["name"], row.get("unit", ""), *cells])
    text += markdown(["Row", "Unit", *names], records)

    # Release at 10 pF, which no row covers
    if options.release:
        records = [[name, *(f"{value:.3g}" for value in release[name])] for name in names]
        text += ["", "## Release at 10 pF", "", RELEASE_TEXT, ""] + markdown(RELEASE_HEADER, records)

    # Area
    text += ["", "## Area", ""]
    if area["worst"]:
        unit = areas[0].get("unit", "")
        text += [f"The layout of `{TOP}` takes {area['worst']} {unit}, the area of its bounding box."]
    else:
        text += [f"The area of `{TOP}` was not measured in this run."]

    # Run
    records = [["signoff version", report["version"]], ["Verdict", report["verdict"]], ["Limits", options.limits],
               ["Commit", run_commit], ["Date", run_day]]
    if report["not_run"]:
        records.append(["Checks not run", ", ".join(str(name) for name in report["not_run"])])
    text += ["", "## Run", ""] + markdown(["Item", "Value"], records)
    return "\n".join(text) + "\n"


def main(argv=None):
    """Write the datasheet, or nothing"""
    parser = argparse.ArgumentParser(description=f"Write the datasheet of {TOP} from a sign-off run")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/ldo"), help="signoff's run folder")
    parser.add_argument("--limits", type=Path, default=Path("signoff/ldo.limits.toml"), help="the specification")
    parser.add_argument("--config", type=Path, action="append", default=[],
                        help="a configuration whose own rows and corners join the specification's (repeatable)")
    parser.add_argument("--release", action="store_true",
                        help="add the load step bench's release at 10 pF at each corner, from its logs at 100 pF")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"), help="the datasheet to write")
    options = parser.parse_args(argv)
    try:
        options.out.write_text(datasheet(options))
    except (Refusal, OSError) as error:
        print(f"datasheet: {error}. Nothing written.", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
