"""Re-step grid bench steps"""

import re
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "benches" / "restep_grid.sp"
BEGIN = "* Begin: delays and steps typed out by generators/restep_grid.py\n"
END = "* End of the typed-out delays and steps\n"

# Delays of the grid, about 1.65 times apart
DELAYS = ["50n", "82n", "135n", "220n", "360n", "600n", "1u", "1.6u", "2.7u", "4.4u", "7.3u", "12u", "20u"]


def blocks():
    """The four typed-out blocks of the bench: the delays and times, the load, the run's end, the loop"""
    count = len(DELAYS)
    times = [".param " + " ".join(f"d{index + 1}={delay}" for index, delay in enumerate(DELAYS)), ".param hold=15u r1=26u"]
    times += [f".param u{k}={{r{k}+1u+d{k}}} r{k + 1}={{u{k}+1u+hold}}" for k in range(1, count + 1)]
    times.append(".csparam " + " ".join(f"r{k}=r{k} u{k}=u{k}" for k in range(1, count + 1)) + f" r{count + 1}=r{count + 1} hold=hold")
    steps = ["0 0 5u 0 6u 10m"] + [f"{{r{k}}} 10m {{r{k}+1u}} 0 {{u{k}}} 0 {{u{k}+1u}} 10m" for k in range(1, count + 1)]
    load = ["Iload VOUT 0 pwl(" + "\n+ ".join(steps) + ")"]
    return [times, load, [f"set end_text = $&r{count + 1}"], ["foreach k " + " ".join(str(k) for k in range(1, count + 1))]]


def deck(text):
    """The bench with its typed-out blocks written anew"""
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    found = pattern.findall(text)
    if len(found) != 4:
        raise ValueError(f"{BENCH} holds {len(found)} typed-out blocks, not 4")
    written = iter(blocks())
    return pattern.sub(lambda _: BEGIN + "\n".join(next(written)) + "\n" + END, text)


if __name__ == "__main__":
    BENCH.write_text(deck(BENCH.read_text()))
    print(f"restep_grid: wrote the steps of {BENCH}", file=sys.stderr)
