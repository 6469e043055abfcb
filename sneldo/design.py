"""Design file loading"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Roles of the ldo_core and ldo_bias topologies, by device kind
NMOS_ROLES = ("MB0", "MB1", "MB2", "MBN", "M0", "M1", "M2", "M7", "M8", "M7C", "M8C", "M10", "M11",
              "MKT", "MKA", "MKB", "MKR", "MKD", "MKS", "MC", "MQ1", "MQ2", "MS1", "MS2", "MT0")
PMOS_ROLES = ("MBP", "MBC", "MBF", "M3", "M4", "M5", "M6", "M9", "M12", "MP", "MKP", "MKN", "MKQ",
              "MQ3", "MQ4", "MQ5", "MS3", "MS4", "MT1", "MT2")

# Groups present whole or not at all: the sink on VOUT, the current reference, its start-up and its CTAT branch
SINK_ROLES = ("MKT", "MKA", "MKB", "MKP", "MKN", "MKQ", "MKR", "MKD", "MKS", "RK")
REFERENCE_ROLES = ("MQ1", "MQ2", "MQ3", "MQ4", "MQ5", "RQ")
STARTUP_ROLES = ("MS1", "MS2", "MS3", "MS4")
CTAT_ROLES = ("MT0", "MT1", "MT2", "RT")
CAPACITOR_ROLES = ("CC1", "CC2", "CM", "CO1")
OPTIONAL_CAPACITORS = ("CM",)
OPTIONAL_TRANSISTORS = ("MC",)
RESISTOR_ROLES = ("RB", "RQ", "RT", "RK")

# Flavours the generator and layout know: the 1.8 V devices, and the 5 V devices of the 3.3 V variant, which has
# no low-threshold flavour and no channel under 0.5 um
NMOS_FLAVOURS = ("nfet_01v8", "nfet_g5v0d10v5")
PMOS_FLAVOURS = ("pfet_01v8", "pfet_g5v0d10v5")
LOW_VT = {"nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt"}
FIVE_VOLT = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
FIVE_VOLT_L = 0.5

# Reference and supply range of the 1.4 V design, which a design file may set for a variant
VREF_V = 1.4
VIN_LOW_V = 1.65
VIN_HIGH_V = 1.95
VREF_BOUNDS = (0.5, 5.0)
VIN_BOUNDS = (1.0, 5.5)
RESISTOR_TYPES = {"res_high_po_0p35": 0.35}

# Kit bounds for one finger or unit, in micrometres
MOS_W = (0.42, 100.0)
MOS_L = (0.15, 100.0)
FINGERS = (1, 1000)
MIM_SIDE = (2.0, 30.0)
MIM_UNITS = (1, 100)
RESISTOR_L = (0.5, 1000.0)
SEGMENTS = (1, 100)
IBIAS_UA = (0.01, 100.0)

# MIM area capacitance and edge growth, from the kit's cap_mim_m3_1 model
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15


class DesignError(Exception):
    """A design file that is missing, unreadable or out of bounds."""


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    model: str
    w: float
    l: float
    fingers: int = 1

    @property
    def total_w(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float
    units: int

    @property
    def farads(self):
        area = (self.w + MIM_GROWTH_UM) * (self.l + MIM_GROWTH_UM)
        return self.units * area * MIM_FF_PER_UM2 * 1e-15


@dataclass(frozen=True)
class Resistor:
    name: str
    type: str
    l: float
    segments: int

    @property
    def width(self):
        return RESISTOR_TYPES[self.type]


@dataclass(frozen=True)
class Design:
    path: Path
    cell: str
    nmos: str
    pmos: str
    ibias_ua: float
    transistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    vref: float = VREF_V
    vin_low: float = VIN_LOW_V
    vin_high: float = VIN_HIGH_V


def _number(table, key, where, bounds, integer=False, default=None):
    if key not in table:
        if default is not None:
            return default
        raise DesignError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise DesignError(f"{where}: {key} = {value!r} is not a whole number")
    if not math.isfinite(value) or not bounds[0] <= value <= bounds[1]:
        raise DesignError(f"{where}: {key} = {value} lies outside {bounds[0]} to {bounds[1]}")
    return value


def _unknown(table, known, where):
    extra = sorted(set(table) - set(known))
    if extra:
        raise DesignError(f"{where}: unknown key {', '.join(extra)}")


def load(path):
    """Read and check a design file; raise DesignError with the reason."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    # Check the sections
    _unknown(data, ("design", "transistor", "capacitor", "resistor"), str(path))
    for section in ("design", "transistor", "capacitor", "resistor"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{path}: section [{section}] is missing")

    # Read the header
    head = data["design"]
    _unknown(head, ("cell", "nmos", "pmos", "ibias_ua", "vref", "vin_low", "vin_high"), f"{path} [design]")
    cell = head.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{path} [design]: cell must be a name")
    nmos, pmos = head.get("nmos"), head.get("pmos")
    if nmos not in NMOS_FLAVOURS:
        raise DesignError(f"{path} [design]: nmos = {nmos!r} is not one of {', '.join(NMOS_FLAVOURS)}")
    if pmos not in PMOS_FLAVOURS:
        raise DesignError(f"{path} [design]: pmos = {pmos!r} is not one of {', '.join(PMOS_FLAVOURS)}")
    if (nmos in FIVE_VOLT) != (pmos in FIVE_VOLT):
        raise DesignError(f"{path} [design]: nmos = {nmos!r} and pmos = {pmos!r} mix 1.8 V and 5 V devices")
    ibias = _number(head, "ibias_ua", f"{path} [design]", IBIAS_UA)
    vref = _number(head, "vref", f"{path} [design]", VREF_BOUNDS, default=VREF_V)
    vin_low = _number(head, "vin_low", f"{path} [design]", VIN_BOUNDS, default=VIN_LOW_V)
    vin_high = _number(head, "vin_high", f"{path} [design]", VIN_BOUNDS, default=VIN_HIGH_V)
    if not vref < vin_low < vin_high:
        raise DesignError(f"{path} [design]: vref {vref} V, vin_low {vin_low} V and vin_high {vin_high} V must rise in that order")

    # Read the transistors, each optional group whole or not at all
    transistors = {}
    _unknown(data["transistor"], NMOS_ROLES + PMOS_ROLES, f"{path} [transistor]")
    given = set(data["transistor"]) | set(data["resistor"])
    absent = set()
    groups = (("sink", SINK_ROLES), ("current reference", REFERENCE_ROLES), ("start-up", STARTUP_ROLES),
              ("CTAT branch", CTAT_ROLES))
    for name, group in groups:
        found = [role for role in group if role in given]
        if found and len(found) != len(group):
            missing = ", ".join(role for role in group if role not in found)
            raise DesignError(f"{path}: the {name} is incomplete, {missing} missing")
        if not found:
            absent |= set(group)
    if "MQ1" in absent and "MS1" not in absent:
        raise DesignError(f"{path}: the start-up MS1 to MS4 needs the current reference MQ1 to MQ5 and RQ")
    if "MQ1" in absent and "MT0" not in absent:
        raise DesignError(f"{path}: the CTAT branch MT0 to MT2 and RT needs the current reference MQ1 to MQ5 and RQ")
    for role in NMOS_ROLES + PMOS_ROLES:
        where = f"{path} [transistor.{role}]"
        table = data["transistor"].get(role)
        if table is None and (role in absent or role in OPTIONAL_TRANSISTORS):
            continue
        if not isinstance(table, dict):
            raise DesignError(f"{where}: missing")
        _unknown(table, ("w", "l", "fingers", "model"), where)
        kind, model = ("nmos", nmos) if role in NMOS_ROLES else ("pmos", pmos)

        # Take the low-threshold flavour where the file names it, which the 5 V devices lack
        if "model" in table and model in FIVE_VOLT:
            raise DesignError(f"{where}: model = {table['model']!r} is a 1.8 V device in a design of {model}")
        if "model" in table:
            if table["model"] != LOW_VT[kind]:
                raise DesignError(f"{where}: model = {table['model']!r} is not {LOW_VT[kind]!r}, the one flavour this {kind.upper()} may name")
            model = table["model"]
        length_bounds = (FIVE_VOLT_L, MOS_L[1]) if model in FIVE_VOLT else MOS_L
        transistors[role] = Transistor(role, kind, model, _number(table, "w", where, MOS_W), _number(table, "l", where, length_bounds),
                                       _number(table, "fingers", where, FINGERS, integer=True, default=1))

    # Read the capacitors
    capacitors = {}
    _unknown(data["capacitor"], CAPACITOR_ROLES, f"{path} [capacitor]")
    for role in CAPACITOR_ROLES:
        where = f"{path} [capacitor.{role}]"
        table = data["capacitor"].get(role)
        if table is None and role in OPTIONAL_CAPACITORS:
            continue
        if not isinstance(table, dict):
            raise DesignError(f"{where}: missing")
        _unknown(table, ("w", "l", "units"), where)
        capacitors[role] = Capacitor(role, _number(table, "w", where, MIM_SIDE), _number(table, "l", where, MIM_SIDE),
                                     _number(table, "units", where, MIM_UNITS, integer=True))

    # Read the bleeder and the reference's resistor
    resistors = {}
    _unknown(data["resistor"], RESISTOR_ROLES, f"{path} [resistor]")
    for role in RESISTOR_ROLES:
        where = f"{path} [resistor.{role}]"
        table = data["resistor"].get(role)
        if table is None and role in absent:
            continue
        if not isinstance(table, dict):
            raise DesignError(f"{where}: missing")
        _unknown(table, ("type", "l", "segments"), where)
        if table.get("type") not in RESISTOR_TYPES:
            raise DesignError(f"{where}: type = {table.get('type')!r} is not one of {', '.join(RESISTOR_TYPES)}")
        resistors[role] = Resistor(role, table["type"], _number(table, "l", where, RESISTOR_L),
                                   _number(table, "segments", where, SEGMENTS, integer=True))

    return Design(path, cell, nmos, pmos, ibias, transistors, capacitors, resistors, vref, vin_low, vin_high)
