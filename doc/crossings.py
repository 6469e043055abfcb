"""Corner crossing study table"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet  # noqa: E402
from datasheet import Refusal, corner_worst, markdown, need, read_limits, read_table, read_values  # noqa: E402

IQ_ROW = "quiescent_current"


def run_date(run):
    """Day of the run, from its report.json or its values.csv"""
    for name in ("report.json", "spec/values.csv"):
        path = run / name
        if path.is_file():
            return datasheet.day_of(path)
    raise Refusal(f"{run} holds neither report.json nor spec/values.csv")


def study(options):
    """Text of the study's tables"""
    rows, corners, _ = read_limits(options.limits, options.config)

    # Keep the benches' rows, since signoff sim measures no area
    rows = [row for row in rows if not row["figure"].endswith("area_um2")]
    table = read_table(options.run / "spec" / "table.md", rows)
    values = read_values(options.run / "spec" / "values.csv", rows)

    # Take the crossings as the corners that the configurations add to the specification's
    specified = {corner["name"] for corner in datasheet.read(options.limits, datasheet.tomllib.loads)["corner"]}
    named = [corner["name"] for corner in corners]
    crossings = [name for name in named if name not in specified]
    need(crossings, "the configurations add no crossing")

    # Check that every crossing has figures, so that none is left out unseen
    for name in crossings:
        need(any(corner_worst(row, values[row["name"]], name) != "-" for row in rows),
             f"{options.run}: no figure at {name}; run every bench there")

    # Worst figure of every row at each crossing, with signoff's verdict over the whole run
    text = [f"Typed out by doc/crossings.py from the run of make crossings at commit {datasheet.commit(options.run)}, "
            f"{run_date(options.run)}.", ""]
    records = []
    for row in rows:
        # Give a row without a limit its least and greatest
        sensed = row if {"min", "max"} & row.keys() else {**row, "min": None, "max": None}
        cells = [corner_worst(sensed, values[row["name"]], name) for name in crossings]
        if set(cells) == {"-"}:
            continue
        entry = table[row["name"]]
        status = datasheet.STATUSES[entry["status"]] + (" (stretch)" if row.get("stretch", False) else "")
        records.append([row["name"], datasheet.limit_text(row), row.get("unit", ""), *cells, status, entry["where"]])
    text += markdown(["Row", "Limit", "Unit", *crossings, "Whole run", "Worst at"], records)

    # Quiescent current at every corner and crossing
    need(IQ_ROW in values, f"the limits have no row {IQ_ROW}")
    row = next(row for row in rows if row["name"] == IQ_ROW)
    cells = [corner_worst(row, values[IQ_ROW], name) for name in named]
    text += ["", f"Quiescent current at every corner and crossing ({row.get('unit', '')})", ""]
    text += markdown(named, [cells])
    return "\n".join(text) + "\n"


def main(argv=None):
    """Print the study's tables, or nothing"""
    parser = argparse.ArgumentParser(description="Tables of the corner crossing study from a signoff sim run")
    parser.add_argument("--run", type=Path, default=Path("build/crossings"), help="signoff sim's run folder")
    parser.add_argument("--limits", type=Path, default=Path("signoff/ldo.limits.toml"), help="the specification")
    parser.add_argument("--config", type=Path, action="append", default=[],
                        help="configurations in include order, whose corners are the crossings")
    parser.add_argument("--out", type=Path, default=None, help="a file for the tables, beside the printout")
    options = parser.parse_args(argv)
    try:
        need(options.config, "name the configurations with --config")
        text = study(options)
    except (Refusal, OSError) as error:
        print(f"crossings: {error}. Nothing written.", file=sys.stderr)
        return 1
    print(text)
    if options.out:
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
        print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
