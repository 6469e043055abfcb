"""Pelgrom mismatch model of the kit's transistors, fitted to ngspice Monte Carlo draws

Each deck holds many instances of one device, all at the same bias; the kit's mismatch section (tt_mm) draws a
sample for every instance, so one deck gives the spread of the drain current over the instances at each gate
voltage. The spread of a pair of equal devices is sqrt(2) times that of one, and over all sizes and bias points

    sigma_pair(dI/I)^2 = (gm/ID)^2 * AVT^2 / (W L) + Abeta^2 / (W L)

gives AVT (mV um, so that sigma(dVT) of a pair is AVT / sqrt(W L)) and Abeta (% um).

The kit draws only a threshold shift per instance (delvto, scaled by 1 / sqrt(W L)); for nfet_01v8 it is further
scaled by factors in 1 / W, 1 / L and 1 / (W L), which one AVT cannot follow, so narrow or short nfets spread up to
some 15 % more than the fit and large ones some 5 to 10 % less (see each point's fitted_pct in the data file).
The Abeta term takes up the excess spread in strong inversion, where a threshold shift also moves the mobility's
field dependence; it is not a drawn beta mismatch.
"""

import json
import math
import numbers
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import gmid, spice

FILE = Path("data/mismatch/sky130A.toml")
KIT = "sky130A"
CORNER = "tt"
DEVICES = ("nfet_01v8", "pfet_01v8")
# Samples per deck: the relative error of each size's spread is 1 / sqrt(2 (n - 1)), 3 % at 500
SAMPLES = 500
VDS_V = 0.6

# Sizes W x L in um, L at most 20 um: the models have no bin above it
SIZES_UM = ((2, 0.5), (4, 1), (1, 2), (1, 8), (4, 4), (2, 16), (8, 8), (4, 20))

# Gate voltages (magnitudes) from weak through moderate to strong inversion; the pfet's threshold is near 1.0 V
# and the nfet's near 0.5 V
VGS_V = {"nfet_01v8": (0.30, 0.40, 0.50, 0.60, 0.75, 1.00, 1.40, 1.80),
         "pfet_01v8": (0.70, 0.85, 1.00, 1.10, 1.20, 1.35, 1.55, 1.80)}

# A fixed seed for each device and size, so that a rerun draws the same samples
SEEDS = {f"{device} {w:g}x{l:g}": 1000 * (index + 1) + 10 * (number + 1)
         for index, device in enumerate(DEVICES) for number, (w, l) in enumerate(SIZES_UM)}

CONVENTION = ("sigma of dI/I of a pair of equal devices, in %, is 100 * sqrt((gm/ID * AVT / 1000 / sqrt(W L))^2 "
              "+ (Abeta / 100 / sqrt(W L))^2) with W and L in um, so that sigma(dVT) of the pair is AVT / sqrt(W L)")


class MismatchError(Exception):
    """A mismatch model that can't be built, read or queried."""


@dataclass(frozen=True)
class Model:
    device: str
    avt_mv_um: float
    abeta_pct_um: float

    def sigma_pct(self, w, l, gm_id):
        """Sigma of dI/I of a pair of equal devices W x L um at a gm/ID (1/V), in %."""
        for label, value in (("W", w), ("L", l), ("gm/ID", gm_id)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
                raise MismatchError(f"{self.device}: {label} = {value!r} must be a positive number")
        w, l, gm_id = float(w), float(l), float(gm_id)
        root_area = math.sqrt(w * l)
        threshold = gm_id * self.avt_mv_um / 1000 / root_area
        beta = self.abeta_pct_um / 100 / root_area
        return 100 * math.hypot(threshold, beta)


def load(path=FILE):
    """{device: Model} of a mismatch file; anything missing or out of range is an error."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise MismatchError(f"{path}: cannot read the mismatch model ({error.strerror}); "
                            f"`sneldo mismatch` writes it") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: not a TOML file ({error})") from None
    for key in ("generator", "kit", "kit_version", "corner", "device"):
        if key not in data:
            raise MismatchError(f"{path}: no key {key!r}")
    if not isinstance(data["device"], dict):
        raise MismatchError(f"{path}: 'device' must be a table of devices")
    models = {}
    for device in DEVICES:
        entry = data["device"].get(device)
        if not isinstance(entry, dict):
            raise MismatchError(f"{path}: no device {device} (a table [device.{device}])")
        values = {}
        for key in ("avt_mv_um", "abeta_pct_um"):
            if key not in entry:
                raise MismatchError(f"{path}: device {device} has no key {key!r}")
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MismatchError(f"{path}: {device} {key} = {value!r} is not a finite number")
            values[key] = float(value)
        if values["avt_mv_um"] <= 0:
            raise MismatchError(f"{path}: {device} avt_mv_um = {values['avt_mv_um']} must be positive")
        if values["abeta_pct_um"] < 0:
            raise MismatchError(f"{path}: {device} abeta_pct_um = {values['abeta_pct_um']} must not be negative")
        models[device] = Model(device, values["avt_mv_um"], values["abeta_pct_um"])
    return models


def fit(points, device="fit"):
    """The Model whose pair spread best matches the points' sigma_pair_pct at their w, l and gm_id.

    Least squares on the squares, each point weighted by the inverse of its own square: the relative error of a
    variance drawn from n samples is sqrt(2 / (n - 1)) whatever its size, so every point counts alike, from the
    small spreads of large devices in strong inversion to the large spreads of small ones in weak inversion.
    AVT^2 and Abeta^2 are kept from going negative.
    """
    rows, targets = [], []
    for point in points:
        area = float(point["w"]) * float(point["l"])
        variance = (float(point["sigma_pair_pct"]) / 100) ** 2
        if not (area > 0 and variance > 0 and float(point["gm_id"]) > 0):
            raise MismatchError(f"{device}: point {point} has a non-positive area, spread or gm/ID")
        rows.append([float(point["gm_id"]) ** 2 * 1e-6 / area / variance, 1e-4 / area / variance])
        targets.append(1.0)
    if len(rows) < 2:
        raise MismatchError(f"{device}: {len(rows)} points cannot fit two terms")
    (avt_squared, abeta_squared), _ = nnls(np.array(rows), np.array(targets))
    if not avt_squared > 0:
        raise MismatchError(f"{device}: the fit found no threshold term")
    return Model(device, math.sqrt(avt_squared), math.sqrt(abeta_squared))


def deck(device, w, l, vgs, count=SAMPLES, seed=None, corner=None):
    """A deck of count instances W x L um of a device, each its own mismatch sample when seeded, else nominal.

    The gate steps through vgs (magnitudes) with the drain at 0.6 V and source and bulk at 0, signs flipped for the
    pfet; at each step it prints i<k> = |ID| of instance k, and gm<k> = gm of it when unseeded.
    """
    corner = corner or typical()
    sign = -1 if device.startswith("pfet") else 1
    model = f"msky130_fd_pr__{device}"
    lines = [f"* {device} W {w} L {l} um, {count} instances, " + (f"mismatch seed {seed}" if seed else "nominal"),
             spice.header(corner, mismatch_seed=seed)]
    lines += [f"X{k} d g 0 0 sky130_fd_pr__{device} w={w} l={l}" for k in range(count)]
    lines += [f"Vd d 0 {sign * VDS_V}", f"Vg g 0 {sign * vgs[0]}", ".control", "set noaskquit"]
    for gate in vgs:
        lines += [f"alter vg dc={sign * gate}", "op"]
        for k in range(count):
            lines += [f"let i{k} = abs(@m.x{k}.{model}[id])", f"print i{k}"]
            if not seed:
                lines += [f"let gm{k} = abs(@m.x{k}.{model}[gm])", f"print gm{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def typical():
    """The corner the model is fitted at."""
    found = [corner for corner in spice.corners() if corner.name == CORNER]
    if not found:
        raise MismatchError(f"{spice.LIMITS}: no corner {CORNER}")
    return found[0]


def _column(found, name, length, folder):
    values = found.get(name)
    if values is None or len(values) != length or not all(math.isfinite(value) and value > 0 for value in values):
        raise MismatchError(f"{folder}: expected {length} positive values of {name}, found {values}")
    return values


def measure(device, w, l, seed, folder, vgs=None, count=SAMPLES, corner=None):
    """The points of one size: mean |ID| over the draws, nominal gm/ID and the pair's spread, at each gate voltage."""
    vgs = tuple(vgs or VGS_V[device])
    corner = corner or typical()
    folder = Path(folder)
    drawn = spice.run(deck(device, w, l, vgs, count, seed, corner), folder / "draws")
    nominal = spice.run(deck(device, w, l, vgs, 1, None, corner), folder / "nominal")
    currents = np.array([_column(drawn, f"i{k}", len(vgs), folder / "draws") for k in range(count)])
    nominal_id = _column(nominal, "i0", len(vgs), folder / "nominal")
    nominal_gm = _column(nominal, "gm0", len(vgs), folder / "nominal")
    points = []
    for index, gate in enumerate(vgs):
        column = currents[:, index]
        spread = column.std(ddof=1) / column.mean()
        points.append({"w": float(w), "l": float(l), "vgs": float(gate), "id": float(column.mean()),
                       "gm_id": nominal_gm[index] / nominal_id[index],
                       "sigma_pair_pct": 100 * math.sqrt(2) * float(spread)})
    return points


def kit_version():
    """The open_pdks commit of the installed kit."""
    try:
        path = spice.kit_file(".config/nodeinfo.json")
    except spice.SpiceError as error:
        raise MismatchError(f"cannot tell the kit's version: {error}") from None
    try:
        return json.loads(path.read_text())["commit"]["open_pdks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MismatchError(f"{path}: no open_pdks commit under 'commit' ({error!r})") from None


def _number(value):
    """A TOML float."""
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def write(path, models, points, samples, seeds):
    """The data file: provenance, then each device's model and its measured points."""
    lines = ["# Pelgrom mismatch model of the kit's transistors: generated by `sneldo mismatch` (sneldo/mismatch.py);",
             "# do not edit, rerun the command",
             'generator = "sneldo mismatch"',
             f'kit = "{KIT}"',
             f'kit_version = "{kit_version()}"',
             f'ngspice = "{gmid.ngspice_version()}"',
             f'corner = "{CORNER}"',
             f"samples = {samples}",
             f"vds_v = {_number(VDS_V)}",
             f'convention = "{CONVENTION}"', "", "[seeds]"]
    lines += [f'"{name}" = {seed}' for name, seed in seeds.items()]
    for device, model in models.items():
        chosen = points[device]
        worst = max(abs(point["fitted_pct"] / point["sigma_pair_pct"] - 1) for point in chosen)
        lines += ["", f"[device.{device}]", f"avt_mv_um = {_number(model.avt_mv_um)}",
                  f"abeta_pct_um = {_number(model.abeta_pct_um)}",
                  f"worst_residual_pct = {_number(100 * worst)}",
                  "# w and l um, vgs V (magnitude), id A (mean magnitude over the samples), gm_id 1/V (nominal device)",
                  "points = ["]
        for point in chosen:
            fields = ", ".join(f"{key} = {_number(point[key])}"
                               for key in ("w", "l", "vgs", "id", "gm_id", "sigma_pair_pct", "fitted_pct"))
            lines.append(f"  {{{fields}}},")
        lines.append("]")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def build(out=FILE, work="build/mismatch", workers=2, devices=DEVICES, sizes=SIZES_UM, samples=SAMPLES):
    """Draw every device and size, at most `workers` ngspice runs at once; fit, print and write the model."""
    if workers < 1:
        raise MismatchError(f"--workers {workers}: need at least one")
    started = time.monotonic()
    corner = typical()
    version = kit_version()
    jobs = [(device, w, l) for device in devices for w, l in sizes]
    print(f"mismatch: {KIT} ({version[:12]}) at {corner.name}, {len(jobs)} sizes of {samples} samples, "
          f"{workers} ngspice runs at a time", flush=True)
    lock = threading.Lock()
    done = []

    def one(job):
        device, w, l = job
        seed = SEEDS[f"{device} {w:g}x{l:g}"]
        found = measure(device, w, l, seed, Path(work) / device / f"{w:g}x{l:g}", count=samples, corner=corner)
        with lock:
            done.append(job)
            print(f"  [{len(done):2d}/{len(jobs)}] {device} {w:g} x {l:g} um, seed {seed}", flush=True)
            for point in found:
                print(f"      VGS {point['vgs']:4.2f} V  ID {point['id']:9.3e} A  gm/ID {point['gm_id']:5.2f} /V  "
                      f"sigma_pair {point['sigma_pair_pct']:6.3f} %", flush=True)
        return found

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, jobs))

    # Fit each device over all its sizes and bias points, and print each point's residual
    models, points = {}, {}
    for device in devices:
        chosen = [point for (name, _, _), found in zip(jobs, results) if name == device for point in found]
        model = fit(chosen, device)
        models[device] = model
        print(f"mismatch: {device}: AVT {model.avt_mv_um:.3f} mV um, Abeta {model.abeta_pct_um:.3f} % um "
              f"over {len(chosen)} points", flush=True)
        print("      W x L um     VGS V   gm/ID   measured %   fitted %   residual", flush=True)
        for point in chosen:
            point["fitted_pct"] = model.sigma_pct(point["w"], point["l"], point["gm_id"])
            residual = point["fitted_pct"] / point["sigma_pair_pct"] - 1
            print(f"      {point['w']:3g} x {point['l']:<4g}  {point['vgs']:5.2f}  {point['gm_id']:6.2f}  "
                  f"{point['sigma_pair_pct']:10.3f}  {point['fitted_pct']:9.3f}  {100 * residual:+7.1f} %", flush=True)
        points[device] = chosen
    seeds = {f"{device} {w:g}x{l:g}": SEEDS[f"{device} {w:g}x{l:g}"] for device, w, l in jobs}
    write(out, models, points, samples, seeds)
    load(out)
    print(f"mismatch: wrote {out} in {time.monotonic() - started:.0f} s", flush=True)
    return models
