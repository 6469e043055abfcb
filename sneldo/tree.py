"""Bias-distribution tree design"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .design import FINGERS, MOS_L, MOS_W, DesignError, Transistor, _number, _unknown

# Device families: kind, and whether the tree works without them
FAMILIES = {
    "MR": ("nmos", False),
    "MRC": ("nmos", True),
    "MP": ("pmos", False),
    "MPC": ("pmos", True),
    "MNB": ("nmos", True),
    "MBP": ("pmos", True),
    "MBQ": ("pmos", True),
    "MBN": ("nmos", True),
}
PORTS = ("VIN", "VSS", "IREF") + tuple(f"OUT{index}" for index in range(8))
OUTPUTS = 8
GROUPS = (1, 2, 4, 8)
SERIES = (1, 4)
IREF_UA = (0.01, 100.0)

# The model's lengths end at 20 um, and nfet_01v8 at 0.42 um wide and 20 um long fails BSIM4's check at ss, -40 C
KIT_L = (0.15, 20.0)
NMOS_LONG_W = 0.5


@dataclass(frozen=True)
class Device:
    name: str
    family: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class TreeDesign:
    path: Path
    cell: str
    nmos: str
    pmos: str
    outputs: int
    groups: int
    iref_ua: float
    transistors: dict = field(default_factory=dict)
    series: dict = field(default_factory=dict)

    @property
    def root_cascoded(self):
        return "MRC" in self.transistors

    @property
    def branch_cascoded(self):
        return "MPC" in self.transistors

    @property
    def per_group(self):
        return self.outputs // self.groups


def load(path):
    """Read and check a tree design file; raise DesignError with the reason."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    # Read the header
    _unknown(data, ("design", "transistor"), str(path))
    for section in ("design", "transistor"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{path}: section [{section}] is missing")
    head = data["design"]
    _unknown(head, ("cell", "nmos", "pmos", "outputs", "groups", "iref_ua"), f"{path} [design]")
    cell = head.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{path} [design]: cell must be a name")
    if head.get("nmos") != "nfet_01v8" or head.get("pmos") != "pfet_01v8":
        raise DesignError(f"{path} [design]: the tree is drawn in nfet_01v8 and pfet_01v8, found {head.get('nmos')!r} and {head.get('pmos')!r}")
    outputs = _number(head, "outputs", f"{path} [design]", (OUTPUTS, OUTPUTS), integer=True)
    groups = _number(head, "groups", f"{path} [design]", (1, OUTPUTS), integer=True)
    if groups not in GROUPS:
        raise DesignError(f"{path} [design]: groups = {groups} must divide the {OUTPUTS} outputs evenly ({', '.join(map(str, GROUPS))})")
    iref = _number(head, "iref_ua", f"{path} [design]", IREF_UA)

    # Read the transistors of each family
    transistors, series = {}, {}
    _unknown(data["transistor"], FAMILIES, f"{path} [transistor]")
    for family, (kind, optional) in FAMILIES.items():
        where = f"{path} [transistor.{family}]"
        table = data["transistor"].get(family)
        if table is None and optional:
            continue
        if not isinstance(table, dict):
            raise DesignError(f"{where}: missing")
        _unknown(table, ("w", "l", "fingers", "series"), where)
        w = _number(table, "w", where, MOS_W)
        l = _number(table, "l", where, (MOS_L[0], KIT_L[1]))
        if kind == "nmos" and l > 8 and w < NMOS_LONG_W:
            raise DesignError(f"{where}: w = {w} is under {NMOS_LONG_W} um at l = {l} um, where the kit's model fails its own check")
        model = head["nmos"] if kind == "nmos" else head["pmos"]
        transistors[family] = Transistor(family, kind, model, w, l, _number(table, "fingers", where, FINGERS, integer=True, default=1))
        series[family] = _number(table, "series", where, SERIES, integer=True, default=1)
        if series[family] != 1 and family != "MBN":
            raise DesignError(f"{where}: only the bias diode MBN may be a series stack")

    # Check the cascode bias: VBP for either cascode, VBN for the root's
    cascoded = "MRC" in transistors or "MPC" in transistors
    need = {"MNB", "MBP"} if cascoded else set()
    if "MRC" in transistors:
        need |= {"MBQ", "MBN"}
    given = {family for family in ("MNB", "MBP", "MBQ", "MBN") if family in transistors}
    if given != need:
        wrong = ", ".join(sorted(given ^ need))
        raise DesignError(f"{path}: the cascode bias does not match the cascodes ({wrong} {'missing' if need - given else 'unused'})")
    return TreeDesign(path, cell, head["nmos"], head["pmos"], outputs, groups, iref, transistors, series)


def devices(design):
    """Every transistor of the tree with its nets: drain, gate, source, bulk."""
    found = []
    root, branch = design.root_cascoded, design.branch_cascoded

    # Place IREF's diode and one root copy a group
    for index in range(design.groups + 1):
        top = "IREF" if index == 0 else f"group{index - 1}"
        low = f"root_low{index}" if root else top
        found.append(Device(f"MR{index}", "MR", low, "IREF", "VSS", "VSS"))
        if root:
            found.append(Device(f"MRC{index}", "MRC", top, "vbn", low, "VSS"))

    # Place each group's diode and its outputs
    for group in range(design.groups):
        gate = f"group{group}"
        low = f"group_low{group}" if branch else gate
        found.append(Device(f"MP{group}", "MP", low, gate, "VIN", "VIN"))
        if branch:
            found.append(Device(f"MPC{group}", "MPC", gate, "vbp", low, "VIN"))
        for output in range(group * design.per_group, (group + 1) * design.per_group):
            low = f"out_low{output}" if branch else f"OUT{output}"
            found.append(Device(f"MO{output}", "MP", low, gate, "VIN", "VIN"))
            if branch:
                found.append(Device(f"MOC{output}", "MPC", f"OUT{output}", "vbp", low, "VIN"))

    # Bias the cascodes from IREF's gate: MNB into MBP gives VBP, MBQ copies it into the MBN stack for VBN
    if root or branch:
        found.append(Device("MNB", "MNB", "vbp", "IREF", "VSS", "VSS"))
        found.append(Device("MBP", "MBP", "vbp", "vbp", "VIN", "VIN"))
    if root:
        found.append(Device("MBQ", "MBQ", "vbn", "vbp", "VIN", "VIN"))
        stack = design.series["MBN"]
        nodes = ["vbn"] + [f"vbn_stack{index}" for index in range(1, stack)] + ["VSS"]
        for index in range(stack):
            found.append(Device(f"MBN{index}", "MBN", nodes[index], "vbn", nodes[index + 1], "VSS"))
    return found


def gate_area(design):
    """Drawn gate area of every transistor, in square micrometres."""
    total = 0.0
    for device in devices(design):
        transistor = design.transistors[device.family]
        total += transistor.total_w * transistor.l
    return total


def check(design):
    """Print the tree's devices."""
    print(f"sneldo: {design.path} is a valid {design.cell} design, {design.groups} groups of {design.per_group}")
    for family, device in design.transistors.items():
        print(f"  {family:4s} {device.model:10s} W {device.w:7.2f} L {device.l:5.2f} x {device.fingers}"
              f"{' in series x ' + str(design.series[family]) if design.series[family] > 1 else ''}")
    print(f"  gate area {gate_area(design):.0f} um2, {len(devices(design))} transistors")


def tcl(design, source):
    """Tcl arrays that the Magic layout script reads: each family's size, then each device's nets."""
    lines = [f"# {design.cell} sizes and nets: generated by sneldo tree-layout-params from {source}; do not edit",
             f"set design(cell) {design.cell}",
             f"set design(groups) {design.groups}",
             f"set design(outputs) {design.outputs}",
             f"set design(root_cascoded) {int(design.root_cascoded)}",
             f"set design(branch_cascoded) {int(design.branch_cascoded)}"]

    # Write one list per family, in micrometres
    for family, device in design.transistors.items():
        lines.append(f"set transistor({family}) {{model sky130_fd_pr__{device.model} w {device.w} l {device.l} "
                     f"fingers {device.fingers} series {design.series[family]}}}")

    # Write each device's family and nets, in the generator's order
    names = []
    for device in devices(design):
        names.append(device.name)
        lines.append(f"set device({device.name}) {{family {device.family} drain {device.drain} gate {device.gate} "
                     f"source {device.source} bulk {device.bulk}}}")
    lines.append(f"set devices {{{' '.join(names)}}}")
    return "\n".join(lines) + "\n"
