"""gm/ID tables of the kit's transistors"""

import hashlib
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import spice

FOLDER = Path("data/gmid")
DEVICES = ("nfet_01v8", "pfet_01v8")
WIDTH_UM = 4.0
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0, 8.0)
VGS_V = tuple(round(0.025 * step, 3) for step in range(73))
VDS_V = (0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8)
VSB_V = (0.0, 0.3, 0.6, 0.9)

# Sweep the 5 V devices of the 3.3 V variant to 3.6 V, from their least length of 0.5 um
LENGTHS_5V_UM = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0)
VGS_5V_V = tuple(round(0.05 * step, 3) for step in range(73))
VDS_5V_V = (0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8, 2.4, 3.0, 3.6)
VSB_5V_V = (0.0, 0.5, 1.0, 1.5)


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple


GRIDS = {"nfet_01v8": Grid(LENGTHS_UM, VGS_V, VDS_V, VSB_V), "pfet_01v8": Grid(LENGTHS_UM, VGS_V, VDS_V, VSB_V),
         "nfet_g5v0d10v5": Grid(LENGTHS_5V_UM, VGS_5V_V, VDS_5V_V, VSB_5V_V),
         "pfet_g5v0d10v5": Grid(LENGTHS_5V_UM, VGS_5V_V, VDS_5V_V, VSB_5V_V)}

# Quantities: the model's name, and whether the table holds its magnitude
QUANTITIES = {"id": "id", "gm": "gm", "gmb": "gmbs", "gds": "gds", "cgg": "cgg", "cgs": "cgs",
              "cgd": "cgd", "cdd": "cdd", "vth": "vth", "vdsat": "vdsat"}
PER_WIDTH = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd")
LOGARITHMIC = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd")
CODES = 65535


class GmidError(Exception):
    """A table that can't be built, read or queried."""


def kit_has(device):
    """Whether the kit's models define the device."""
    models = spice.kit_library().parent / "continuous" / "models_fet.spice"
    if not models.exists():
        raise GmidError(f"{models} is missing: the kit's transistor models are not installed")
    pattern = re.compile(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s", re.I | re.M)
    return bool(pattern.search(models.read_text(errors="replace")))


def deck(device, corner, length, vgs=None, vds=None, vsb=None, folder="."):
    """An ngspice deck that sweeps VGS at each VDS and VSB, the device's own grid where none is given, and writes one
    file per sweep."""
    sweep = grid(device)
    vgs, vds, vsb = vgs or sweep.vgs, vds or sweep.vds, vsb or sweep.vsb
    sign = -1 if device.startswith("pfet") else 1
    model = f"msky130_fd_pr__{device}"
    saves = " ".join(f"@m.x1.{model}[{name}]" for name in QUANTITIES.values())
    step = round(vgs[1] - vgs[0], 6)
    lines = [f"* {device} at {corner.name}, L = {length} um", spice.header(corner),
             f"X1 d g 0 b sky130_fd_pr__{device} w={WIDTH_UM} l={length}",
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0",
             ".control", "set noaskquit", f"save {saves}"]

    # Sweep each VSB and VDS in turn, signs flipped for the pfet
    for bulk_index, bulk in enumerate(vsb):
        lines.append(f"alter vb dc={-sign * bulk}")
        for drain_index, drain in enumerate(vds):
            lines += [f"alter vd dc={sign * drain}",
                      f"dc vg {sign * vgs[0]} {sign * vgs[-1]} {sign * step}",
                      f"wrdata {folder}/sweep_{bulk_index}_{drain_index}.txt {saves}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, points):
    """{quantity: values} of one wrdata file; a short or garbled file is an error."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise GmidError(f"{path}: cannot read the sweep ({error})") from None
    if data.shape != (points, 2 * len(QUANTITIES)) or not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: expected {points} rows of {2 * len(QUANTITIES)} finite numbers, found {data.shape}")
    return {name: data[:, 2 * index + 1] for index, name in enumerate(QUANTITIES)}


def simulate(device, corner, length, folder, vgs=None, vds=None, vsb=None, timeout=900):
    """Run one length's sweeps in its own folder with one thread; return {quantity: array[vgs, vds, vsb]}."""
    sweep = grid(device)
    vgs, vds, vsb = vgs or sweep.vgs, vds or sweep.vds, vsb or sweep.vsb
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck(device, corner, length, vgs, vds, vsb, "."))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise GmidError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice did not finish in {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or spice.ERROR.search(log):
        raise GmidError(f"ngspice failed in {folder}; see run.log")

    # Gather the sweeps into one block, as magnitudes
    block = {name: np.zeros((len(vgs), len(vds), len(vsb))) for name in QUANTITIES}
    for bulk_index in range(len(vsb)):
        for drain_index in range(len(vds)):
            sweep = read_sweep(folder / f"sweep_{bulk_index}_{drain_index}.txt", len(vgs))
            for name, values in sweep.items():
                block[name][:, drain_index, bulk_index] = np.abs(values)
    return block


def encode(quantity, values):
    """Whole-number codes of a quantity, its logarithm where it spans decades, with their offset and step."""
    if quantity in LOGARITHMIC:
        values = np.log(np.maximum(values, 1e-30))
    low, high = float(values.min()), float(values.max())
    step = (high - low) / CODES or 1.0
    codes = np.round((values - low) / step).astype(np.uint16)
    return {quantity: codes, f"{quantity}_scale": np.array([low, step])}


def decode(quantity, codes, scale):
    """The logarithm or value that encode stored."""
    low, step = scale
    return low + step * codes.astype(float)


def table_path(device, corner_name, folder=FOLDER):
    return Path(folder) / f"{device}_{corner_name}.npz"


def grid(device):
    if device not in GRIDS:
        raise GmidError(f"no sweep grid for {device}; the tables know {', '.join(GRIDS)}")
    return GRIDS[device]


def build(devices=DEVICES, corners=None, folder=FOLDER, work="build/gmid", workers=None, lengths=None):
    """Sweep every device, corner and length side by side; write one table per device and corner, and enter them
    in the manifest beside the tables of other devices already there."""
    corners = corners or spice.corners()
    for device in devices:
        if not kit_has(device):
            raise GmidError(f"the kit has no device sky130_fd_pr__{device}")
    chosen_lengths = {device: tuple(lengths or grid(device).lengths) for device in devices}
    jobs = [(device, corner, length) for device in devices for corner in corners for length in chosen_lengths[device]]
    workers = workers or os.cpu_count() or 1
    print(f"tables: {len(jobs)} ngspice runs, {workers} at a time", flush=True)
    done = []

    def one(job):
        device, corner, length = job
        block = simulate(device, corner, length, Path(work) / device / corner.name / f"l{length}")
        done.append(job)
        print(f"  [{len(done):3d}/{len(jobs)}] {device} {corner.name:8s} L {length} um", flush=True)
        return block

    with ThreadPoolExecutor(workers) as pool:
        blocks = list(pool.map(one, jobs))

    # Stack the lengths and write each table, per um of width
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {}
    for device in devices:
        for corner in corners:
            chosen = [block for (name, where, _), block in zip(jobs, blocks) if name == device and where is corner]
            arrays = {}
            for quantity in QUANTITIES:
                values = np.stack([block[quantity] for block in chosen])
                if quantity in PER_WIDTH:
                    values = values / WIDTH_UM
                arrays |= encode(quantity, values)
            path = table_path(device, corner.name, folder)
            sweep = grid(device)
            np.savez_compressed(path, length=np.array(chosen_lengths[device]), vgs=np.array(sweep.vgs),
                                vds=np.array(sweep.vds), vsb=np.array(sweep.vsb), **arrays)
            files[path.name] = {"device": device, "corner": corner.name, "process": corner.process,
                                "temp": corner.temp, "sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
                                "bytes": path.stat().st_size}
            print(f"tables: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    # Keep the entries of tables not swept this time
    kept = {}
    manifest = folder / "manifest.toml"
    if manifest.exists():
        try:
            kept = tomllib.loads(manifest.read_text()).get("table", {})
        except tomllib.TOMLDecodeError as error:
            raise GmidError(f"{manifest}: cannot read the manifest ({error})") from None
    write_manifest(folder, kept | files)
    return files


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise GmidError("ngspice is not installed") from None
    found = re.search(r"ngspice-(\S+)", text)
    return found[1] if found else "unknown"


def write_manifest(folder, files):
    lines = ["# gm/ID tables: generated by `sneldo tables` (sneldo/gmid.py); do not edit",
             f'generator = "sneldo tables"',
             f'ngspice = "{ngspice_version()}"',
             f'kit = "sky130A"',
             f'models = "libs.tech/combined/sky130.lib.spice"',
             f"width_um = {WIDTH_UM}",
             'units = "id A, gm gmb gds S, cgg cgs cgd cdd F, each per um of width; vth vdsat V; all magnitudes"',
             'storage = "16-bit codes of each value, or of its natural log for id, gm, gmb, gds and the capacitances; offset and step in NAME_scale"',
             f"length_um = {list(LENGTHS_UM)}",
             f"vgs_v = [{VGS_V[0]}, {VGS_V[-1]}, {VGS_V[1] - VGS_V[0]:.3f}]",
             f"vds_v = {list(VDS_V)}",
             f"vsb_v = {list(VSB_V)}",
             "# The 5 V devices nfet_g5v0d10v5 and pfet_g5v0d10v5 take their own grid, which each table holds",
             f"length_5v_um = {list(LENGTHS_5V_UM)}",
             f"vgs_5v_v = [{VGS_5V_V[0]}, {VGS_5V_V[-1]}, {VGS_5V_V[1] - VGS_5V_V[0]:.3f}]",
             f"vds_5v_v = {list(VDS_5V_V)}",
             f"vsb_5v_v = {list(VSB_5V_V)}", ""]
    for name, entry in sorted(files.items()):
        lines.append(f'[table."{name}"]')
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
        lines.append("")
    (Path(folder) / "manifest.toml").write_text("\n".join(lines))


class Table:
    """One device at one corner, queried by interpolation in VGS, VDS and VSB at the table's lengths.

    Nothing outside the grid is answered, nor any length between the table's lengths.
    """

    def __init__(self, device, corner_name, folder=FOLDER):
        self.device, self.corner = device, corner_name
        path = table_path(device, corner_name, folder)
        manifest_path = Path(folder) / "manifest.toml"

        # Check the file against the manifest before reading it
        try:
            manifest = tomllib.loads(manifest_path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise GmidError(f"{manifest_path}: cannot read the manifest ({error})") from None
        entry = manifest.get("table", {}).get(path.name)
        if entry is None:
            raise GmidError(f"{manifest_path}: no table {path.name} (device {device}, corner {corner_name})")
        try:
            raw = path.read_bytes()
        except OSError as error:
            raise GmidError(f"{path}: cannot read ({error.strerror})") from None
        if hashlib.sha256(raw).hexdigest() != entry.get("sha256"):
            raise GmidError(f"{path}: differs from the manifest; it is truncated, garbled or stale")

        # Read the axes and quantities
        try:
            with np.load(path) as data:
                self.axes = tuple(np.asarray(data[name], dtype=float) for name in ("length", "vgs", "vds", "vsb"))
                stored = {name: decode(name, data[name], data[f"{name}_scale"]) for name in QUANTITIES}
        except (OSError, ValueError, KeyError) as error:
            raise GmidError(f"{path}: not a complete table ({error})") from None
        shape = tuple(len(axis) for axis in self.axes)
        for name, values in stored.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise GmidError(f"{path}: {name} has shape {values.shape} or values that are not finite")

        # Interpolate each length's grid of VGS, VDS and VSB, logarithmic quantities in log space
        self._interpolators = {name: [RegularGridInterpolator(self.axes[1:], values[index], method="pchip", bounds_error=True)
                                      for index in range(shape[0])]
                               for name, values in stored.items()}

    def _check(self, length, vgs, vds, vsb):
        for label, value, axis in zip(("L", "VGS", "VDS", "VSB"), (length, vgs, vds, vsb), self.axes):
            if not axis[0] <= value <= axis[-1]:
                raise GmidError(f"{self.device} at {self.corner}: {label} = {value} lies outside the table, "
                                f"{axis[0]} to {axis[-1]}")

    def lookup(self, quantity, length, vgs, vds, vsb=0.0):
        """A quantity at one bias: per um of width for currents, conductances and capacitances."""
        if quantity not in QUANTITIES:
            raise GmidError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        self._check(length, vgs, vds, vsb)

        # Answer only at the table's lengths: between them the model's bins make L too coarse to interpolate
        index = int(np.argmin(np.abs(np.log(self.axes[0] / length))))
        if abs(self.axes[0][index] / length - 1) > 1e-9:
            raise GmidError(f"{self.device} at {self.corner}: L = {length} um is not one of the table's lengths, "
                            f"{', '.join(f'{value:g}' for value in self.axes[0])} um")
        value = float(self._interpolators[quantity][index]([[vgs, vds, vsb]])[0])
        return math.exp(value) if quantity in LOGARITHMIC else value

    def gm_id(self, length, vgs, vds, vsb=0.0):
        return self.lookup("gm", length, vgs, vds, vsb) / self.lookup("id", length, vgs, vds, vsb)

    def vgs_for(self, length, vds, vsb, gm_id=None, current_per_um=None):
        """The VGS that gives a gm/ID or a current density; an unreachable target is an error."""
        if (gm_id is None) == (current_per_um is None):
            raise GmidError("give exactly one of gm_id and current_per_um")
        vgs_axis = self.axes[1]
        low, high = max(vgs_axis[0], 0.1), vgs_axis[-1]
        if gm_id is not None:
            error = lambda vgs: self.gm_id(length, vgs, vds, vsb) - gm_id
            target = f"gm/ID = {gm_id}"
        else:
            error = lambda vgs: math.log(self.lookup("id", length, vgs, vds, vsb) / current_per_um)
            target = f"ID = {current_per_um} A/um"
        if error(low) * error(high) > 0:
            raise GmidError(f"{self.device} at {self.corner}: {target} lies outside the table at L = {length} um")
        return brentq(error, low, high, xtol=1e-6)

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        """Current density, gm/gds, fT and the rest at a gm/ID and L."""
        vgs = self.vgs_for(length, vds, vsb, gm_id=gm_id)
        found = {name: self.lookup(name, length, vgs, vds, vsb) for name in QUANTITIES}
        found |= {"vgs": vgs, "current_per_um": found["id"], "gm_gds": found["gm"] / found["gds"],
                  "ft_hz": found["gm"] / (2 * math.pi * found["cgg"])}
        return found
