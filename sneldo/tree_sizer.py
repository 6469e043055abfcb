"""Sizing of the bias-distribution tree"""

import itertools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import gmid, mismatch, spice
from .design import DesignError
from .tree import GROUPS, NMOS_LONG_W, load

LIMITS = Path("signoff/bias_tree.limits.toml")

# Rows the sizer predicts, by figure
ROWS = {"output_ratio_error": "tree.ratio_error_pct", "output_mismatch": "tree.ratio_error_pct",
        "line_sensitivity": "tree.line_pct_per_v", "overhead_current": "tree.overhead_ua",
        "settling": "tree.settle_us", "area": "$top.area_um2"}

# Keep each prediction this fraction inside its row's limit; the ratio error and the line sensitivity read 2 to
# 2.4 times low against the schematic bench where a bottom device nears the edge of saturation, and the
# overhead within 4 % of it
GUARD = 0.8
ROW_GUARD = {"output_ratio_error": 0.4, "line_sensitivity": 0.4, "overhead_current": 0.9}

# Take the largest of 240 outputs (30 samples of 8) at 3.5 sigma, above the 2.9 sigma expected of such a draw
MISMATCH_SIGMAS = 3.5

# Candidates, in fingers of the tables' width: the kit bins W at 1, 3, 5 and 7 um, and a pfet_01v8 finger of
# 7 um or more has ten times the output conductance of one of 4 um (3.1 %/V against 0.3 %/V at L = 8 um).
# Lengths beyond the tables' 8 um lie in the same bin, to 20 um, and are scaled from 8 um as a long channel
FINGER_W = gmid.WIDTH_UM
ROOT_W = (4.0, 8.0, 12.0, 16.0)
ROOT_L = (4.0, 8.0, 12.0, 16.0, 20.0)
BRANCH_W = (4.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0)
BRANCH_L = (4.0, 8.0, 10.0, 12.0, 16.0, 20.0)
TABLE_L_MAX = 8.0

# Operating points: IREF, held outputs and supplies of the limits file's rows
IREF_UA = (0.35, 0.7, 1.4)
NOMINAL_UA = 0.7
OUTPUT_V = (0.3, 1.0)
SUPPLY_RANGE_V = (1.65, 1.95)

# Headroom kept above VDSAT of each device; the tables step VDS at 0.05, 0.1 and 0.2 V, too coarse to
# follow gds near the edge of saturation, so the error predicted there reads low (a listed miss)
HEADROOM_V = 0.0

# Drawn footprint of one finger: diffusion and contacts beyond W, and poly ends beyond L. Rings, dummies and
# routing, fitted to layouts of layout/bias_tree.tcl: 1.29 to 1.42 times the footprints at two and four groups,
# 1.84 at one group, whose nine devices the floor plan stacks in one block
FINGER_EXTRA_W_UM = 1.0
FINGER_EXTRA_L_UM = 1.2
LAYOUT_FACTOR = 1.4
ONE_GROUP_FACTOR = 1.85

# Settle from the ramp's start: the ramp, then each gate's slew and 4.6 time constants to 1 %. A gate slews
# from where leakage leaves it, about 1 pA, over ID/gm per e-fold of current; SLEW_FIT halves that swing, fitted
# to the schematic bench at tt on the design of designs/bias_tree.toml (8.5 us), where charging runs during the ramp
RAMP_US = 1.0
SETTLE_TAU = math.log(100)
LEAKAGE_A = 1e-12
SLEW_FIT = 0.5


class TreeSizingError(Exception):
    """A tree that cannot be sized: unreadable inputs, or no tree meets the rows."""


@dataclass(frozen=True)
class Candidate:
    groups: int
    root_w: float
    root_l: float
    root_cascoded: bool
    branch_w: float
    branch_l: float
    branch_cascoded: bool


@dataclass
class Level:
    name: str
    systematic_pct: float = 0.0
    sigma_pct: float = 0.0
    compliance_v: float = math.inf
    area_um2: float = 0.0


def read_limits(path=LIMITS):
    """{row: max} of the rows the sizer predicts, and the corners."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TreeSizingError(f"{path}: cannot read the limits ({error})") from None
    found = {}
    for row in data.get("spec", []):
        if row.get("name") in ROWS:
            bound = row.get("max")
            if row.get("figure") != ROWS[row["name"]] or isinstance(bound, bool) or not isinstance(bound, (int, float)):
                raise TreeSizingError(f"{path}: row {row['name']} is not a bound on {ROWS[row['name']]}")
            found[row["name"]] = float(row["max"])
    missing = sorted(set(ROWS) - set(found))
    if missing:
        raise TreeSizingError(f"{path}: no row {', '.join(missing)}")
    try:
        corners = spice.corners(path)
    except spice.SpiceError as error:
        raise TreeSizingError(str(error)) from None
    return found, corners


class Device:
    """A device family's table at one corner, with lengths past the table scaled from its longest."""

    def __init__(self, table, w, l):
        self.table, self.w, self.l = table, w, l
        self.table_l = min(l, TABLE_L_MAX)
        self.scale = self.table_l / l
        self.answers = {}

    def _remember(self, key, work):
        if key not in self.answers:
            self.answers[key] = work()
        return self.answers[key]

    def density(self, current):
        return current / self.w / self.scale

    def vgs(self, current, vds):
        """VGS at a current, with VDS taken to the nearest 10 mV so that answers repeat."""
        vds = round(vds, 2)
        return self._remember(("vgs", current, vds), lambda: self._vgs(current, vds))

    def _vgs(self, current, vds):
        try:
            return self.table.vgs_for(self.table_l, min(max(vds, 0.05), 1.8), 0.0, current_per_um=self.density(current))
        except gmid.GmidError as error:
            raise TreeSizingError(f"{self.table.device} {self.w:g}/{self.l:g} um: {error}") from None

    def diode(self, current):
        """VGS of the device as a diode."""
        vgs = self.vgs(current, 0.6)
        return self.vgs(current, vgs)

    def quantity(self, name, vgs, vds):
        """A quantity at VGS to the nearest 0.1 mV and VDS to the nearest 1 mV, so that answers repeat."""
        vgs, vds = round(vgs, 4), round(vds, 3)
        return self._remember((name, vgs, vds), lambda: self._quantity(name, vgs, vds))

    def _quantity(self, name, vgs, vds):
        vgs, vds = min(max(vgs, 0.1), 1.8), min(max(vds, 0.05), 1.8)
        value = self.table.lookup(name, self.table_l, vgs, vds)
        if name in ("id", "gm", "gds"):
            value *= self.scale
        if name in ("cgg", "cgs", "cgd"):
            value /= self.scale
        return value * self.w if name not in ("vth", "vdsat") else value

    def error(self, vgs, vds, vds_reference):
        """Relative change of ID from one VDS to another at the same VGS, scaled to the length."""
        ratio = self.quantity("id", vgs, vds) / self.quantity("id", vgs, vds_reference) - 1
        return ratio * self.scale

    def slope(self, vgs, vds):
        """gds/ID in 1/V, unscaled: near the edge of saturation it follows VDS/UT, not the length."""
        return self.quantity("gds", vgs, vds) / self.quantity("id", vgs, vds)

    def gain(self, current, vds):
        vgs = self.vgs(current, vds)
        return self.quantity("gm", vgs, vds) / self.quantity("gds", vgs, vds)


def footprint(w, l, fingers):
    return fingers * (w + FINGER_EXTRA_W_UM) * (l + FINGER_EXTRA_L_UM)


def fingers(total_w):
    count = max(1, math.ceil(total_w / FINGER_W - 1e-9))
    return count, total_w / count


class Predictor:
    """Predicted figures of a candidate from the gm/ID tables and the mismatch model."""

    def __init__(self, template, corners, tables=gmid.FOLDER, models=mismatch.FILE):
        self.template = template
        self.corners = corners
        self.devices = {}
        self.answers = {}
        try:
            self.tables = {(kind, corner.name): gmid.Table(device, corner.name, tables)
                           for corner in corners for kind, device in (("nmos", "nfet_01v8"), ("pmos", "pfet_01v8"))}
        except gmid.GmidError as error:
            raise TreeSizingError(f"gm/ID tables: {error}") from None
        try:
            self.models = mismatch.load(models)
        except mismatch.MismatchError as error:
            raise TreeSizingError(f"mismatch model: {error}") from None
        for device in ("nfet_01v8", "pfet_01v8"):
            if device not in self.models:
                raise TreeSizingError(f"mismatch model: no {device}")

    def device(self, kind, corner, w, l):
        key = (kind, corner.name, w, l)
        if key not in self.devices:
            self.devices[key] = Device(self.tables[(kind, corner.name)], w, l)
        return self.devices[key]

    def bias(self, kind, corner, family):
        device = self.template.transistors[family]
        return self.device(kind, corner, device.total_w, device.l)

    def cascode_bias(self, candidate, corner, current, root_vgs, supply):
        """VBN above VSS and VBP below VIN from the bias branch: MNB copies the root, MBP takes it as a diode,
        MBQ copies MBP into the MBN stack."""
        feed_vgs = root_vgs
        mnb = self.device("nmos", corner, *feed_size(self.template, candidate))
        mbp = self.bias("pmos", corner, "MBP")
        feed = mnb.quantity("id", feed_vgs, 0.6)
        vbp_drop = mbp.diode(feed)
        vbn = None
        if candidate.root_cascoded:
            device = self.template.transistors["MBN"]
            mbn = self.device("nmos", corner, device.total_w, device.l * self.template.series["MBN"])
            copy = self.bias("pmos", corner, "MBQ").quantity("id", vbp_drop, max(supply - 0.6, 0.05))
            vbn = mbn.diode(copy)
        return vbn, vbp_drop

    def levels(self, candidate, corner, iref_ua, supply, output):
        """Signed systematic error of each level in %, and its compliance in V, at one point."""
        key = (candidate.root_w, candidate.root_l, candidate.root_cascoded, candidate.branch_w, candidate.branch_l,
               candidate.branch_cascoded, corner.name, iref_ua, supply, output)
        if key not in self.answers:
            self.answers[key] = self._levels(candidate, corner, iref_ua, supply, output)
        return self.answers[key]

    def _levels(self, candidate, corner, iref_ua, supply, output):
        current = iref_ua * 1e-6
        root = self.device("nmos", corner, candidate.root_w, candidate.root_l)
        branch = self.device("pmos", corner, candidate.branch_w, candidate.branch_l)
        root_vgs = root.diode(current)
        branch_vsg = branch.diode(current)
        vbn = vbp_drop = None
        if candidate.root_cascoded or candidate.branch_cascoded:
            vbn, vbp_drop = self.cascode_bias(candidate, corner, current, root_vgs, supply)

        # Root: the copy's drain sits at the group diode, VIN - VSG. Branch: each output's drain at VIN - VOUT
        root_cascode = self.bias("nmos", corner, "MRC") if candidate.root_cascoded else None
        branch_cascode = self.bias("pmos", corner, "MPC") if candidate.branch_cascoded else None
        root_error, root_compliance = self.level(root, root_vgs, root_cascode, vbn, supply - branch_vsg, current)
        branch_error, branch_compliance = self.level(branch, branch_vsg, branch_cascode, vbp_drop, supply - output, current)
        return {"root": (100 * root_error, root_compliance, root_vgs),
                "branch": (100 * branch_error, branch_compliance, branch_vsg)}

    def level(self, device, vgs, cascode, bias, copy_drain, current):
        """Signed error and compliance of one level, its copy's drain against its diode's. Under a cascode each
        bottom device's drain sits at the bias less the cascode's VGS, and the copy's moves by the cascode's gds/gm
        of its drain's swing."""
        if cascode is None:
            return device.error(vgs, copy_drain, vgs), copy_drain - device.quantity("vdsat", vgs, vgs) - HEADROOM_V
        bottom = bias - cascode.vgs(current, max(vgs - 0.2, 0.05))
        cascode_vgs = bias - bottom
        attenuation = cascode.quantity("gds", cascode_vgs, 0.3) / cascode.quantity("gm", cascode_vgs, 0.3)
        error = device.slope(vgs, bottom) * (copy_drain - vgs) * attenuation
        compliance = min(bottom - device.quantity("vdsat", vgs, bottom),
                         copy_drain - bottom - cascode.quantity("vdsat", cascode_vgs, 0.3)) - HEADROOM_V
        return error, compliance

    def sigma(self, candidate):
        """Sigma of one output against IREF at the typical corner, in %: the root's and the branch's in quadrature."""
        corner = self.typical()
        current = NOMINAL_UA * 1e-6
        found = {}
        for name, kind, w, l in (("root", "nmos", candidate.root_w, candidate.root_l),
                                 ("branch", "pmos", candidate.branch_w, candidate.branch_l)):
            device = self.device(kind, corner, w, l)
            vgs = device.diode(current)
            gm_id = device.quantity("gm", vgs, vgs) / device.quantity("id", vgs, vgs)
            model = self.models["nfet_01v8" if kind == "nmos" else "pfet_01v8"]
            found[name] = model.sigma_pct(w, l, gm_id)
        return found

    def typical(self):
        """The typical corner, where the mismatch row draws; a limits file without it is refused."""
        for corner in self.corners:
            if corner.name == "tt":
                return corner
        raise TreeSizingError("the limits file has no corner tt, where the mismatch row draws its samples")

    def overhead_ua(self, candidate, corner):
        """Current from VIN beyond the outputs: the group diodes and the cascode bias, at the nominal IREF."""
        current = NOMINAL_UA * 1e-6
        total = candidate.groups * current
        if candidate.root_cascoded or candidate.branch_cascoded:
            root = self.device("nmos", corner, candidate.root_w, candidate.root_l)
            vgs = root.diode(current)
            feed = self.device("nmos", corner, *feed_size(self.template, candidate)).quantity("id", vgs, 0.6)
            total += feed
            if candidate.root_cascoded:
                bias_p = self.bias("pmos", corner, "MBP")
                vsg = bias_p.diode(feed)
                total += self.bias("pmos", corner, "MBQ").quantity("id", vsg, 0.6)
        return total * 1e6

    def settle_us(self, candidate, corner):
        """From the ramp's start: the ramp, then the root's gate and each group's gate slewing and settling in turn."""
        current = NOMINAL_UA * 1e-6
        root = self.device("nmos", corner, candidate.root_w, candidate.root_l)
        branch = self.device("pmos", corner, candidate.branch_w, candidate.branch_l)
        root_vgs, branch_vsg = root.diode(current), branch.diode(current)
        per_group = self.template.outputs // candidate.groups

        # Load the root gate with every root device and MNB, each group gate with its diode and outputs
        root_c = (candidate.groups + 1) * root.quantity("cgg", root_vgs, root_vgs)
        if candidate.root_cascoded or candidate.branch_cascoded:
            root_c += self.device("nmos", corner, *feed_size(self.template, candidate)).quantity("cgg", root_vgs, root_vgs)
        branch_c = (per_group + 1) * branch.quantity("cgg", branch_vsg, branch_vsg)
        total = RAMP_US * 1e-6
        for capacitance, swing, device, vgs in ((root_c, root_vgs, root, root_vgs), (branch_c, branch_vsg, branch, branch_vsg)):
            gm = device.quantity("gm", vgs, vgs)
            swing = SLEW_FIT * min(swing, current / gm * math.log(current / LEAKAGE_A))
            total += capacitance * swing / current + SETTLE_TAU * capacitance / gm
        return total * 1e6

    def area(self, candidate):
        """Drawn area: each finger's footprint, dummies at each matched row's ends, then rings and routing."""
        groups, per_group = candidate.groups, self.template.outputs // candidate.groups
        root_count = groups + 1
        branch_fingers, branch_finger_w = fingers(candidate.branch_w)
        root_fingers, root_finger_w = fingers(candidate.root_w)
        total = footprint(root_finger_w, candidate.root_l, root_fingers * (root_count + 2))
        total += footprint(branch_finger_w, candidate.branch_l, branch_fingers * groups * (per_group + 1) + 2 * groups)
        levels = {"root": total - footprint(branch_finger_w, candidate.branch_l, branch_fingers * groups * (per_group + 1) + 2 * groups)}
        levels["branch"] = total - levels["root"]

        # Add the cascodes and the cascode bias from the template
        for family, cascoded, count in (("MRC", candidate.root_cascoded, root_count),
                                        ("MPC", candidate.branch_cascoded, groups * (per_group + 1))):
            if cascoded:
                device = self.template.transistors[family]
                part = footprint(device.w, device.l, device.fingers * count)
                levels["root" if family == "MRC" else "branch"] += part
                total += part
        for family in ("MNB", "MBP", "MBQ", "MBN"):
            if family in self.template.transistors and (candidate.root_cascoded or candidate.branch_cascoded):
                if family in ("MBQ", "MBN") and not candidate.root_cascoded:
                    continue
                device = self.template.transistors[family]
                w, l = feed_size(self.template, candidate) if family == "MNB" else (device.w, device.l)
                total += footprint(w, l, device.fingers * self.template.series[family])
        factor = ONE_GROUP_FACTOR if groups == 1 else LAYOUT_FACTOR
        return total * factor, {name: value * factor for name, value in levels.items()}

    def predict(self, candidate):
        """Every row's predicted figure, and each level's systematic error, sigma, compliance and area."""
        levels = {name: Level(name) for name in ("root", "branch")}
        typical = self.typical()
        ratio, line, typical_systematic = 0.0, 0.0, 0.0
        for corner in self.corners:
            for iref in IREF_UA:
                for output in OUTPUT_V:
                    found = self.levels(candidate, corner, iref, corner.vdd, output)
                    for name, (error, compliance, _) in found.items():
                        level = levels[name]
                        level.systematic_pct = max(level.systematic_pct, abs(error))
                        level.compliance_v = min(level.compliance_v, compliance)
                    total = found["root"][0] + found["branch"][0]
                    if min(found["root"][1], found["branch"][1]) < 0:
                        total = math.inf
                    ratio = max(ratio, abs(total))
                    if corner is typical and iref == NOMINAL_UA:
                        typical_systematic = max(typical_systematic, abs(total))

            # Take the line sensitivity at the nominal IREF across the supply range
            for output in OUTPUT_V:
                low, high = (self.levels(candidate, corner, NOMINAL_UA, supply, output) for supply in SUPPLY_RANGE_V)
                change = (high["root"][0] + high["branch"][0]) - (low["root"][0] + low["branch"][0])
                line = max(line, abs(change) / (SUPPLY_RANGE_V[1] - SUPPLY_RANGE_V[0]))
                for found in (low, high):
                    for name, (_, compliance, _) in found.items():
                        levels[name].compliance_v = min(levels[name].compliance_v, compliance)
                        if compliance < 0:
                            line = math.inf

        # Add mismatch, area, overhead and settling
        sigmas = self.sigma(candidate)
        for name, value in sigmas.items():
            levels[name].sigma_pct = value
        sigma = math.hypot(*sigmas.values())
        area, level_areas = self.area(candidate)
        for name, value in level_areas.items():
            levels[name].area_um2 = value
        figures = {"output_ratio_error": ratio,
                   "output_mismatch": typical_systematic + MISMATCH_SIGMAS * sigma,
                   "line_sensitivity": line,
                   "overhead_current": max(self.overhead_ua(candidate, corner) for corner in self.corners),
                   "settling": max(self.settle_us(candidate, corner) for corner in self.corners),
                   "area": area}
        return figures, levels, sigma


def feed_size(template, candidate):
    """MNB, W and L: the root's length, and the template's fraction of the root's width, so that the cascode bias
    follows IREF in the same proportion whatever the root's size."""
    root, feed = template.transistors["MR"], template.transistors["MNB"]
    return max(NMOS_LONG_W, candidate.root_w * feed.total_w / root.total_w), candidate.root_l


def guard(row):
    return ROW_GUARD.get(row, GUARD)


def candidates(template):
    """Every tree the sizer weighs; the root's narrow devices stay at the model's safe width."""
    for groups, root_w, root_l, root_cascoded, branch_w, branch_l, branch_cascoded in itertools.product(
            GROUPS, ROOT_W, ROOT_L, (False, True), BRANCH_W, BRANCH_L, (False, True)):
        if root_l > 8 and root_w < NMOS_LONG_W:
            continue
        if (root_cascoded and "MRC" not in template.transistors) or (branch_cascoded and "MPC" not in template.transistors):
            continue
        yield Candidate(groups, root_w, root_l, root_cascoded, branch_w, branch_l, branch_cascoded)


def choose(template, limits, corners, tables=gmid.FOLDER, models=mismatch.FILE, say=print):
    """The least-area candidate whose every predicted figure lies within its guard of its limit.

    Weigh the candidates from the least predicted area up and stop at the first that meets every row; where none
    does, name the row that bound the search."""
    predictor = Predictor(template, corners, tables, models)
    ordered = sorted(candidates(template), key=lambda candidate: predictor.area(candidate)[0])
    failures, closest, weighed = {}, None, 0
    for candidate in ordered:
        weighed += 1
        try:
            figures, levels, sigma = predictor.predict(candidate)
        except TreeSizingError:
            continue
        missed = {row: figures[row] / (guard(row) * limit) for row, limit in limits.items() if figures[row] > guard(row) * limit}
        if not missed:
            say(f"size-tree: weighed {weighed} of {len(ordered)} trees at {len(corners)} corners, least area first")
            return candidate, figures, levels, sigma
        for row in missed:
            failures[row] = failures.get(row, 0) + 1
        if closest is None or (len(missed), max(missed.values())) < (len(closest[1]), max(closest[1].values())):
            closest = (candidate, missed)
    say(f"size-tree: weighed all {len(ordered)} trees at {len(corners)} corners")
    if closest is None:
        raise TreeSizingError("no tree could be predicted from the tables")
    always = [row for row in limits if failures.get(row, 0) == len(ordered)]
    row = always[0] if always else max(closest[1], key=closest[1].get)
    raise TreeSizingError(f"no tree meets row {row}: the closest tree predicts {closest[1][row]:.2f} times "
                          f"{guard(row):g} of its limit {limits[row]:g}")


def sized(template, candidate):
    """The template's design file text with the chosen tree's groups, sizes and cascodes."""
    root_fingers, root_w = fingers(candidate.root_w)
    branch_fingers, branch_w = fingers(candidate.branch_w)
    text = template.path.read_text()
    data = tomllib.loads(text)
    data["design"]["groups"] = candidate.groups
    data["transistor"]["MR"] = {"w": root_w, "l": candidate.root_l, "fingers": root_fingers}
    data["transistor"]["MP"] = {"w": branch_w, "l": candidate.branch_l, "fingers": branch_fingers}
    if "MNB" in data["transistor"]:
        feed_w, feed_l = feed_size(template, candidate)
        data["transistor"]["MNB"] = {"w": round(feed_w, 3), "l": feed_l}
    if not candidate.root_cascoded:
        for family in ("MRC", "MBQ", "MBN"):
            data["transistor"].pop(family, None)
    if not candidate.branch_cascoded:
        data["transistor"].pop("MPC", None)
    if not candidate.root_cascoded and not candidate.branch_cascoded:
        for family in ("MNB", "MBP"):
            data["transistor"].pop(family, None)
    return data


def toml_text(data, source):
    """A design file from its tables, in the order the template gives."""
    lines = [f"# bias_tree design: written by sneldo size-tree from {source}; do not edit", "", "[design]"]
    for key, value in data["design"].items():
        lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
    for family, table in data["transistor"].items():
        lines += ["", f"[transistor.{family}]"]
        lines += [f"{key} = {value!r}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def report(candidate, figures, levels, sigma, limits):
    """The chosen tree's levels and rows, as text."""
    lines = [f"Chosen tree: {candidate.groups} groups of {8 // candidate.groups}",
             f"  root   nfet_01v8 W {candidate.root_w:g} L {candidate.root_l:g} um, {'cascoded' if candidate.root_cascoded else 'plain'}",
             f"  branch pfet_01v8 W {candidate.branch_w:g} L {candidate.branch_l:g} um, {'cascoded' if candidate.branch_cascoded else 'plain'}",
             "", "| Level | Systematic error % | Sigma % | Compliance V | Area um2 |", "|---|---|---|---|---|"]
    for level in levels.values():
        lines.append(f"| {level.name} | {level.systematic_pct:.3f} | {level.sigma_pct:.3f} | {level.compliance_v:.3f} | {level.area_um2:.0f} |")
    lines += ["", f"One output's sigma against IREF: {sigma:.3f} %", "",
              "| Row | Predicted | Limit |", "|---|---|---|"]
    for row, value in figures.items():
        lines.append(f"| {row} | {value:.3f} | {limits[row]:g} |")
    return "\n".join(lines) + "\n"


def size(design_path, out, report_path=None, limits_path=LIMITS, tables=gmid.FOLDER, models=mismatch.FILE):
    """Choose the tree, print it, and write the sized design and report; nothing is written when no tree meets."""
    try:
        template = load(design_path)
    except DesignError as error:
        raise TreeSizingError(str(error)) from None
    limits, corners = read_limits(limits_path)
    candidate, figures, levels, sigma = choose(template, limits, corners, tables, models)
    text = report(candidate, figures, levels, sigma, limits)
    print(text, end="")
    design_text = toml_text(sized(template, candidate), design_path)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(design_text)
    print(f"size-tree: wrote {out}")
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(f"# bias_tree sizing report: written by sneldo size-tree from {design_path}; do not edit\n\n" + text)
        print(f"size-tree: wrote {report_path}")
    return candidate, figures, levels, sigma
