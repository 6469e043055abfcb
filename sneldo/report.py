"""Model beside probe: the report on signoff's stability runs"""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, operating, spice

RUNS = Path("build/signoff/ldo.sim.stability/spec/stability")
MISS_RATIO = 1.5
FOLDER_NAME = re.compile(r"^(?P<corner>\w+?)_cload_(?P<cload>[0-9.]+[a-z]*)_iload_(?P<iload>[0-9.]+[a-z]*)$")
FIGURES = ("pm_deg", "gm_db", "fc_hz", "pm_refused")


class ReportError(Exception):
    """A run folder, figure or curve that the report can't read."""


def read_run(folder):
    """One probe run: its point, its printed figures and its loop-gain curve."""
    folder = Path(folder)
    found = FOLDER_NAME.match(folder.name)
    if not found:
        raise ReportError(f"{folder}: not a stability run folder (CORNER_cload_C_iload_I)")
    log = folder / "run.log"
    try:
        figures = spice.figures(log.read_text())
    except OSError as error:
        raise ReportError(f"{log}: cannot read ({error.strerror})") from None
    try:
        values = {name: spice.value(figures, name) for name in FIGURES}
    except spice.SpiceError as error:
        raise ReportError(f"{log}: {error}") from None
    if values["pm_refused"] not in (0.0, 1.0):
        raise ReportError(f"{log}: pm_refused = {values['pm_refused']} is not a flag")

    # Read the curve: frequency, dB and degrees
    curve_path = folder / "loop_gain.txt"
    try:
        curve = np.loadtxt(curve_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReportError(f"{curve_path}: cannot read the loop-gain curve ({error})") from None
    if curve.shape[1] != 4 or curve.shape[0] < 10 or not np.all(np.isfinite(curve)) or np.any(np.diff(curve[:, 0]) <= 0):
        raise ReportError(f"{curve_path}: expected rising frequencies with dB and degrees, found shape {curve.shape}")
    return {"folder": folder, "corner": found["corner"], "cload": found["cload"], "iload": found["iload"],
            "figures": values, "refused": values["pm_refused"] == 1.0,
            "curve": {"hz": curve[:, 0], "db": curve[:, 1], "deg": curve[:, 3]}}


def ratio_miss(predicted, probed, limit=MISS_RATIO):
    """(ratio, missed) of a prediction against a probe figure; a ratio beyond limit either way is a miss."""
    if probed <= 0 or predicted <= 0:
        return math.nan, True
    ratio = predicted / probed
    return ratio, ratio > limit or ratio < 1 / limit


def compare(run, evaluation):
    """One row of the report; a refused probe point is a refusal, never a ratio."""
    row = {"corner": run["corner"], "iload": run["iload"], "cload": run["cload"], "refused": run["refused"],
           "case": evaluation["case"], "wp_over_wo22": evaluation["wp_over_wo22"],
           "exact": evaluation["exact"], "paper": evaluation["paper"], "probe": run["figures"],
           "node_equations": evaluation.get("node_equations", evaluation["exact"]),
           "bad_poles": evaluation["bad_poles"]}
    if run["refused"]:
        row |= {"fc_ratio": math.nan, "pm_ratio": math.nan, "missed": False}
        return row
    fc_ratio, fc_missed = ratio_miss(evaluation["exact"]["fc_hz"], run["figures"]["fc_hz"])
    pm_ratio, pm_missed = ratio_miss(evaluation["exact"]["pm_deg"], run["figures"]["pm_deg"])
    return row | {"fc_ratio": fc_ratio, "pm_ratio": pm_ratio, "missed": fc_missed or pm_missed}


def summary(rows):
    """Counts of points, misses and refusals, and the worst point by its largest ratio either way."""
    measured = [row for row in rows if not row["refused"]]
    misses = [row for row in measured if row["missed"]]
    worst = None
    for row in measured:
        spread = max(abs(math.log(row[key])) if row[key] > 0 else math.inf for key in ("fc_ratio", "pm_ratio"))
        if worst is None or spread > worst[0]:
            worst = (spread, row)
    return {"points": len(rows), "misses": len(misses), "refusals": len(rows) - len(measured),
            "worst": worst[1] if worst else None}


def plot(run, parameters, circuit, path):
    """A Bode plot of the probe's curve against the circuit form and the paper's prediction."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hz = run["curve"]["hz"]
    exact = model.circuit_loop(circuit, hz)
    paper = model.paper_loop(parameters, hz)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    top.semilogx(hz, run["curve"]["db"], label="probe")
    top.semilogx(hz, 20 * np.log10(np.abs(exact)), "--", label="exact model")
    top.semilogx(hz, 20 * np.log10(np.abs(paper)), ":", label="equation 15")
    bottom.semilogx(hz, run["curve"]["deg"], label="probe")
    bottom.semilogx(hz, np.degrees(np.unwrap(np.angle(exact))), "--", label="exact model")
    bottom.semilogx(hz, np.degrees(np.unwrap(np.angle(paper))), ":", label="equation 15")
    top.set_ylabel("|L| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-80, 140)
    top.legend()
    top.grid(True, which="both", alpha=0.3)
    bottom.grid(True, which="both", alpha=0.3)
    top.set_title(f"{run['corner']}, {run['iload']}, {run['cload']}")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def format_rows(rows, totals, source):
    lines = ["Probe report: generated by sneldo report (sneldo/report.py), as `make report` runs it; do not edit",
             f"Run: {source}",
             "Exact is the circuit form, the judge; 3-5 is the node equations (3) to (5) alone; eq15 is the paper's form.",
             "",
             f"{'corner':8s} {'iload':>5s} {'cload':>5s} case {'wp/wo22':>7s} {'fc probe':>9s} {'fc exact':>9s} "
             f"{'pm probe':>8s} {'pm exact':>8s} {'pm 3-5':>6s} {'pm eq15':>7s} {'gm probe':>8s} {'gm exact':>8s} {'gm eq15':>7s}  mark"]
    for row in rows:
        probe, exact, paper = row["probe"], row["exact"], row["paper"]
        if row["refused"]:
            mark = "refused by the bench"
        else:
            mark = "MISS" if row["missed"] else ""
        if row["bad_poles"]:
            mark += f" {len(row['bad_poles'])} pole(s) in the right half-plane or above Q {model.Q_MAX}"
        lines.append(f"{row['corner']:8s} {row['iload']:>5s} {row['cload']:>5s} {row['case']:4d} {row['wp_over_wo22']:7.3f} "
                     f"{probe['fc_hz'] / 1e3:7.1f}k {exact['fc_hz'] / 1e3:7.1f}k {probe['pm_deg']:8.1f} {exact['pm_deg']:8.1f} "
                     f"{row['node_equations']['pm_deg']:6.1f} {paper['pm_deg']:7.1f} {probe['gm_db']:8.1f} {exact['gm_db']:8.1f} {paper['gm_db']:7.1f}  {mark}".rstrip())
    worst = totals["worst"]
    lines += ["",
              f"{totals['points']} points: {totals['misses']} misses beyond {MISS_RATIO}x in crossover or phase margin, "
              f"{totals['refusals']} refused by the bench"]
    if worst:
        lines.append(f"worst point: {worst['corner']} {worst['iload']} {worst['cload']}, "
                     f"fc ratio {worst['fc_ratio']:.2f}, pm ratio {worst['pm_ratio']:.2f} (exact model over probe)")
    return "\n".join(lines) + "\n"


def timing_line(timing):
    """The model's time against the probe's, printed and kept out of the committed report"""
    if timing.get("probe"):
        return (f"time: model {timing['model']:.3f} s, and {timing['op']:.1f} s for its operating points, against "
                f"{timing['probe']:.1f} s of signoff's probe runs: model over probe {timing['model'] / timing['probe']:.1e}, "
                f"with the operating points {(timing['model'] + timing['op']) / timing['probe']:.1e}")
    return f"time: model {timing['model']:.3f} s, and {timing['op']:.1f} s for its operating points"


def report(runs_folder, design, cells, includes, out, text=None, probe_seconds=None, source=None, workers=None, top="ldo"):
    """Read every probe run, evaluate the model at the same point, and print and write the comparison."""
    runs_folder = Path(runs_folder)
    if not runs_folder.is_dir():
        raise ReportError(f"{runs_folder}: no stability runs; run `signoff sim signoff/ldo.toml stability` first")
    folders = sorted(path for path in runs_folder.iterdir() if path.is_dir())
    if not folders:
        raise ReportError(f"{runs_folder}: no run folders")
    runs = [read_run(folder) for folder in folders]
    corners = {corner.name: corner for corner in spice.signed_corners()}
    unknown = sorted({run["corner"] for run in runs} - set(corners))
    if unknown:
        raise ReportError(f"{runs_folder}: corners {', '.join(unknown)} are not in {spice.LIMITS} or {spice.CONFIGURATION}")
    print(f"report: {len(runs)} probe runs in {runs_folder}", flush=True)

    # Solve each corner and load's operating point once, side by side
    started = time.perf_counter()
    points = sorted({(run["corner"], run["iload"]) for run in runs})

    def solve(point):
        corner, iload = point
        devices, vout = operating.run_op(corners[corner], iload, Path(out) / "op" / f"{corner}_{iload}", cells, includes, top)
        print(f"  operating point {corner} {iload}: VOUT {vout:.4f} V", flush=True)
        return point, (devices, vout)

    with ThreadPoolExecutor(workers) as pool:
        solved = dict(pool.map(solve, points))
    op_seconds = time.perf_counter() - started

    # Evaluate the model at each point
    model.exact_form()
    model.paper_forms()
    started = time.perf_counter()
    rows, forms_of = [], {}
    for run in runs:
        devices, vout = solved[(run["corner"], run["iload"])]
        current = operating.number(run["iload"])
        forms = (operating.parameters(devices, vout, design, current, run["cload"]),
                 operating.circuit(devices, vout, design, current, run["cload"]))
        forms_of[id(run)] = forms
        rows.append(compare(run, model.evaluate_circuit(*forms)))
    model_seconds = time.perf_counter() - started

    # Plot each point
    for run in runs:
        plot(run, *forms_of[id(run)], Path(out) / "bode" / f"{run['folder'].name}.png")

    # Print and write the text
    probe = None
    if probe_seconds:
        try:
            start, end = (float(word) for word in Path(probe_seconds).read_text().split())
            probe = end - start
        except (OSError, ValueError) as error:
            raise ReportError(f"{probe_seconds}: cannot read the probe's start and end times ({error})") from None
    totals = summary(rows)
    timing = {"model": model_seconds, "op": op_seconds, "probe": probe}
    text_out = format_rows(rows, totals, source or f"signoff's stability runs in {runs_folder}")
    print(text_out, end="")
    print(timing_line(timing))
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "probe_report.txt").write_text(text_out)
    if text:
        Path(text).parent.mkdir(parents=True, exist_ok=True)
        Path(text).write_text(text_out)
    return rows, totals
