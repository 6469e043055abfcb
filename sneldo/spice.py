"""ngspice runs at the specification's corners"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/ldo.limits.toml")

# Corners that the project adds to the specification's, where a row missed before a mend
CONFIGURATION = Path("signoff/ldo.toml")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|-?inf)\s*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"could not find a valid modelname|unable to open|undefined parameter|^\s*.*measure.*failed", re.I | re.M)


class SpiceError(Exception):
    """An ngspice run that failed or printed something that voids its figures."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


def corners(limits=LIMITS, allow_none=False):
    """The corners of a limits or configuration file, in its order."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{limits}: cannot read the corners ({error})") from None
    found = []
    for entry in data.get("corner", []):
        passives = entry.get("res", "nom")
        if passives != entry.get("cap", passives):
            raise SpiceError(f"{limits}: corner {entry.get('name')} moves res and cap apart, which the kit cannot")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), passives))
    if not found and not allow_none:
        raise SpiceError(f"{limits}: no corner")
    return found


def signed_corners(limits=LIMITS, configuration=CONFIGURATION):
    """The specification's corners, then those that the configuration adds, all of which CI signs off."""
    return corners(limits) + corners(configuration, allow_none=True)


def kit_file(relative):
    """A file of the kit sky130A under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root, "sky130A", relative)
    if not path.exists():
        raise SpiceError(f"{path} is missing: the kit sky130A is not installed under PDK_ROOT")
    return path


def kit_library():
    return kit_file("libs.tech/combined/sky130.lib.spice")


def _section(path, name):
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SpiceError(f"{path}: no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch_seed=None):
    """Model, temperature and supply lines for a corner; a seed draws one mismatch sample."""
    section = corner.process + ("_mm" if mismatch_seed else "")
    text = "\n".join(_section(kit_library(), section))

    # Swap in the passive corner, which the kit pairs only with typical transistors
    if corner.passives != "nom":
        text = text.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
    lines = [text, f".option seed={mismatch_seed or 1}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def deck(bench, cells, corner, params=(), includes=(), mismatch_seed=None):
    """A runnable deck: header, cells, the bench, and its parameters last so that they win."""
    bench_text = Path(bench).read_text()
    lines = [f"* {Path(bench).stem} at {corner.name}", header(corner, mismatch_seed)]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".include {Path(path).resolve()}" for path in cells]
    lines += [bench_text]
    lines += [f".param {name}={value}" for name, value in params]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, timeout=1800):
    """Run a deck in its own folder with one thread; return {figure: [values]}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish in {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}")
    bad = ERROR.findall(log)
    if bad:
        first = next(line for line in log.splitlines() if ERROR.search(line))
        raise SpiceError(f"ngspice in {folder}: {first.strip()[:160]}")
    return figures(log)


def figures(log):
    """{name: [values]} of the lines 'name = number' in a log."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def value(found, name):
    """The one value printed under a name; anything else is an error."""
    values = found.get(name)
    if not values:
        raise SpiceError(f"no figure {name} was printed")
    if len(values) != 1 or math.isnan(values[0]):
        raise SpiceError(f"figure {name} was printed as {values}")
    return values[0]
