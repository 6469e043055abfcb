"""Re-step study table"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import Refusal, commit, day_of, markdown, need  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DELAY = re.compile(rf"^load_step: delay (?P<delay>{NUMBER}) ns dips (?P<dip>{NUMBER}) mV, VOUT - VREF (?P<offset>{NUMBER}) mV "
                   rf"before the step, overshoot (?P<overshoot>{NUMBER}) mV$", re.M)
FIGURES = ("undershoot_rest_mv", "restep_jump_mv", "overshoot_grid_mv", "load_step_refused")


def delay_label(nanoseconds):
    """A delay as the bench's grid writes it"""
    return f"{nanoseconds / 1000:g}u" if nanoseconds >= 1000 else f"{nanoseconds:g}n"


def read_log(path):
    """Each delay's dip and pre-step offset, and the run's figures, from one run log"""
    need(path.is_file(), f"{path} is missing")
    text = path.read_text()
    steps = [(float(match["delay"]), float(match["dip"]), float(match["offset"])) for match in DELAY.finditer(text)]
    stray = [line for line in text.splitlines() if line.startswith("load_step: delay") and not DELAY.fullmatch(line)]
    need(not stray, f"{path}: can't parse {stray[0]!r}" if stray else "")
    need(steps, f"{path} holds no step")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.M)
        need(len(found) == 1, f"{path}: {name} is printed {len(found)} times, not once")
        figures[name] = float(found[0])
    need(figures["load_step_refused"] == 0, f"{path}: the bench refused the run")
    return steps, figures


def study(run, corners):
    """The table of dips at every delay, a line for each corner"""
    folder = run / "spec" / "load_step"
    need(folder.is_dir(), f"{folder} is missing: run make crossings")
    records, delays = [], None
    for corner in corners:
        steps, figures = read_log(folder / f"{corner}_cload_100p" / "run.log")
        grid = [delay for delay, _, _ in steps]
        need(delays is None or grid == delays, f"{corner} stepped at other delays than {corners[0]}")
        delays = grid
        offsets = [offset for _, _, offset in steps]
        records.append([corner, f"{figures['undershoot_rest_mv']:.0f}", *(f"{dip:.0f}" for _, dip, _ in steps),
                        f"{figures['restep_jump_mv']:.0f}", f"{figures['overshoot_grid_mv']:.0f}",
                        f"{min(offsets):.0f} to {max(offsets):.0f}"])
    header = ["Corner", "from rest", *(delay_label(delay) for delay in delays), "neighbours apart", "overshoot",
              "VOUT - VREF before the steps"]
    first = folder / f"{corners[0]}_cload_100p" / "run.log"
    text = [f"Typed out by doc/restep.py from the load step bench's runs of make crossings at commit {commit(run)}, {day_of(first)}.", ""]
    return "\n".join(text + markdown(header, records)) + "\n"


def main(argv=None):
    """Print the table, or nothing"""
    parser = argparse.ArgumentParser(description="Table of the re-step study from a signoff sim run")
    parser.add_argument("--run", type=Path, default=Path("build/crossings"), help="signoff sim's run folder")
    parser.add_argument("corners", nargs="+", help="corners and crossings, in the table's order")
    options = parser.parse_args(argv)
    try:
        text = study(options.run, options.corners)
    except (Refusal, OSError) as error:
        print(f"restep: {error}. Nothing written.", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
