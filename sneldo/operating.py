"""Small-signal parameters of the loop model, from an operating point or the gm/ID tables"""

import math
from pathlib import Path

from . import gmid, spice
from .model import Circuit, ModelError, Parameters

# Devices the model reads, with their kind
DEVICES = {"M1": "n", "M2": "n", "M3": "p", "M4": "p", "M5": "p", "M6": "p", "M7": "n", "M8": "n",
           "M7C": "n", "M8C": "n", "M9": "p", "M10": "n", "M11": "n", "M12": "p", "MP": "p"}
QUANTITIES = ("id", "gm", "gmbs", "gds", "cgg", "cgd", "cgs", "cdd", "capbd", "capbs")
VREF = 1.4

# Sheet resistance of the bleeder's poly with its contacts, for the tables' estimate only
BLEEDER_OHM_PER_SQUARE = 349.0

# Gate capacitance of nfet_01v8 in inversion, the MOS capacitor MC's, at tt with 1.4 V on the gate (7.46 to 8.03 fF/um2 from ss to ff)
MOS_CAPACITOR_F_PER_UM2 = 7.73e-3 * 1e-12


def mos_capacitor(design):
    """MC's capacitance on VOUT, or zero where the design has none."""
    device = design.transistors.get("MC")
    return device.total_w * device.l * MOS_CAPACITOR_F_PER_UM2 if device else 0.0


def _model_name(role):
    return f"msky130_fd_pr__{'pfet' if DEVICES[role] == 'p' else 'nfet'}_01v8"


def op_deck(corner, iload, cells, includes=(), top="ldo"):
    """A deck that solves the regulator's operating point at a load and prints each device's quantities.

    The top cell ldo biases itself; the core alone takes the ideal bias of the design file.
    """
    lines = [f"* {top} operating point at {corner.name}, {iload}", spice.header(corner)]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".include {Path(path).resolve()}" for path in cells]
    lines += ["Vin VIN 0 {vdd}", "Vref VREF 0 1.4"]
    if top == "ldo":
        lines += ["Xdut VIN 0 VREF VOUT VOUT ldo"]
    else:
        lines += ["Ibias VIN IBIAS {ibias}", f"Xdut VIN 0 VREF VOUT VOUT IBIAS {top}"]
    lines += [f"Iload VOUT 0 dc {iload}", ".control", "set noaskquit", "op", "let op_vout = v(vout)", "print op_vout"]
    for role in DEVICES:
        for quantity in QUANTITIES:
            lines.append(f"let op_{role.lower()}_{quantity} = abs(@m.xdut.x{role.lower()}.{_model_name(role)}[{quantity}])")
        lines.append("print " + " ".join(f"op_{role.lower()}_{quantity}" for quantity in QUANTITIES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(found):
    """{role: {quantity: value}} and VOUT from the figures of an operating-point run; anything missing is an error."""
    devices = {}
    for role in DEVICES:
        devices[role] = {quantity: spice.value(found, f"op_{role.lower()}_{quantity}") for quantity in QUANTITIES}
    return devices, spice.value(found, "op_vout")


def run_op(corner, iload, folder, cells=("cells/ldo.spice",), includes=("cells/ldo_core.sizes.spice",), top="ldo"):
    """Solve the schematic's operating point at one load, one thread in its own folder."""
    found = spice.run(op_deck(corner, iload, cells, includes, top), folder)
    return read_op(found)


def number(text):
    """A SPICE number with its suffix, such as 470p or 10m."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = str(text).strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * suffixes[suffix]
    return float(text)


def parameters(devices, vout, design, iload, cload):
    """The model's parameters from each device's small-signal quantities at one load."""
    d = devices
    conductance = lambda role: d[role]["gds"]
    source = lambda role: d[role]["gm"] + d[role]["gmbs"] + d[role]["gds"]

    # Look into Vo1: M6 over the fold node, and M8C over M8
    fold2 = 1 / (conductance("M4") + conductance("M2"))
    up = 1 / conductance("M6") + fold2 + (d["M6"]["gm"] + d["M6"]["gmbs"]) / conductance("M6") * fold2
    down = 1 / conductance("M8C") + 1 / conductance("M8") + (d["M8C"]["gm"] + d["M8C"]["gmbs"]) / (conductance("M8C") * conductance("M8"))
    ro1 = up * down / (up + down)

    # Take the capacitors from the design and the devices
    capacitor = lambda role: design.capacitors[role].farads if role in design.capacitors else 0.0
    drain = lambda role: max(d[role]["cdd"] - d[role]["cgd"], 0.0) + d[role]["capbd"]
    co1 = capacitor("CO1") + d["M9"]["cgg"] + drain("M6") + drain("M8C")
    mirror_c = d["M10"]["cgg"] + d["M11"]["cgg"] + drain("M9") + drain("M10")
    co2 = d["MP"]["cgg"] - d["MP"]["cgd"] + drain("M11") + drain("M12")
    bleeder = max(d["MP"]["id"] - iload, 0.0) / vout
    return Parameters(
        gm1=(d["M1"]["gm"] + d["M2"]["gm"]) / 2, ro1=ro1, co1=co1,
        gm2=d["M9"]["gm"] * d["M11"]["gm"] / d["M10"]["gm"], ro2=1 / (conductance("M11") + conductance("M12")), co2=co2,
        gmp=d["MP"]["gm"], rol=1 / (conductance("MP") + bleeder), col=drain("MP") + mos_capacitor(design),
        gf1=source("M5"), gf2=source("M6"),
        b1=source("M5") / (source("M5") + conductance("M3") + conductance("M1")),
        b2=source("M6") / (source("M6") + conductance("M4") + conductance("M2")),
        cc1=capacitor("CC1"), cc2=capacitor("CC2"), cm=capacitor("CM"), cl=number(cload),
        mirror_hz=d["M10"]["gm"] / (2 * math.pi * mirror_c), cgdp=d["MP"]["cgd"]).check()


def circuit(devices, vout, design, iload, cload):
    """The circuit form's elements, node by node, from each device's small-signal quantities at one load."""
    d = devices
    drain = lambda role: max(d[role]["cdd"] - d[role]["cgd"], 0.0) + d[role]["capbd"]
    source_cap = lambda role: d[role]["cgs"] + d[role]["capbs"]
    capacitor = lambda role: design.capacitors[role].farads if role in design.capacitors else 0.0
    down = 1 / d["M8C"]["gds"] + 1 / d["M8"]["gds"] + (d["M8C"]["gm"] + d["M8C"]["gmbs"]) / (d["M8C"]["gds"] * d["M8"]["gds"])
    bleeder = max(d["MP"]["id"] - iload, 0.0) / vout
    return Circuit(
        gm1=(d["M1"]["gm"] + d["M2"]["gm"]) / 2,
        g_fold1=d["M3"]["gds"] + d["M1"]["gds"], g_fold2=d["M4"]["gds"] + d["M2"]["gds"],
        c_fold1=drain("M3") + drain("M1") + source_cap("M5"), c_fold2=drain("M4") + drain("M2") + source_cap("M6"),
        gs5=d["M5"]["gm"] + d["M5"]["gmbs"], gds5=d["M5"]["gds"], gs6=d["M6"]["gm"] + d["M6"]["gmbs"], gds6=d["M6"]["gds"],
        g_mirror=d["M7"]["gm"], c_mirror=d["M7"]["cgg"] + d["M8"]["cgg"] + drain("M5") + drain("M7C"),
        gm8=d["M8"]["gm"], g_vo1=1 / down, c_vo1=capacitor("CO1") + d["M9"]["cgg"] + drain("M6") + drain("M8C"),
        gm9=d["M9"]["gm"], gds9=d["M9"]["gds"], g_diode2=d["M10"]["gm"] + d["M10"]["gds"],
        c_diode2=d["M10"]["cgg"] + d["M11"]["cgg"] + drain("M9") + drain("M10"),
        gm11=d["M11"]["gm"], g_vo2=d["M11"]["gds"] + d["M12"]["gds"],
        c_vo2=d["MP"]["cgg"] - d["MP"]["cgd"] + drain("M11") + drain("M12"),
        gmp=d["MP"]["gm"], g_vout=d["MP"]["gds"] + bleeder, c_vout=drain("MP") + mos_capacitor(design) + number(cload),
        cc1=capacitor("CC1"), cc2=capacitor("CC2"), cm=capacitor("CM"), cgdp=d["MP"]["cgd"]).check()


def mirror_ratio(design, role, reference):
    """The current ratio of two mirrored devices, from their total W over L."""
    device, base = design.transistors[role], design.transistors[reference]
    return (device.total_w / device.l) / (base.total_w / base.l)


def _bias(table, device, current, vds, vsb):
    """A device's quantities from a table at a current, found by its VGS."""
    width = device.total_w
    vgs = table.vgs_for(device.l, vds, vsb, current_per_um=current / width)
    values = {name: table.lookup(name, device.l, vgs, vds, vsb) for name in ("id", "gm", "gmb", "gds", "cgg", "cgd", "cgs", "cdd")}
    found = {"id": values["id"] * width, "gm": values["gm"] * width, "gmbs": values["gmb"] * width,
             "gds": values["gds"] * width, "cgg": values["cgg"] * width, "cgd": values["cgd"] * width,
             "cgs": values["cgs"] * width, "cdd": values["cdd"] * width, "capbd": 0.0, "capbs": 0.0}
    return found, vgs


def from_tables(design, corner_name, vdd, iload, cload, folder=gmid.FOLDER):
    """(parameters, circuit) of the model from the gm/ID tables, with currents from the design's mirror ratios.

    The tables hold no junction capacitance, so the drains carry only their intrinsic one. Node voltages are estimates: the fold nodes 0.3 V below VIN, the mirror drains at 0.18 V, Vo1 a VSG
    of M9 below VIN and Vo2 from the pass device's VSG at its current.
    """
    nfet, pfet = gmid.Table(design.nmos, corner_name, folder), gmid.Table(design.pmos, corner_name, folder)
    vref, vds_top = design.vref, float(nfet.axes[2][-1])
    t = design.transistors
    ibias = design.ibias_ua * 1e-6
    current = iload if isinstance(iload, float) else number(iload)

    # Work out the currents from the mirrors
    tail = ibias * mirror_ratio(design, "M0", "MB0")
    reference = ibias * mirror_ratio(design, "MB1", "MB0")
    fold = reference * mirror_ratio(design, "M3", "MBP")
    branch = fold - tail / 2
    second = reference * mirror_ratio(design, "M12", "MBP")
    diode = second / mirror_ratio(design, "M11", "M10")
    bleeder_ohm = design.resistors["RB"].segments * design.resistors["RB"].l / design.resistors["RB"].width * BLEEDER_OHM_PER_SQUARE
    pass_current = current + vref / bleeder_ohm
    if branch <= 0:
        raise ModelError("the first stage's tail takes more than its folding sources give")

    # Bias each device, source-referenced, from the estimated nodes
    d = {}
    fold_drop = 0.3
    d["M9"], vsg9 = _bias(pfet, t["M9"], diode, 0.6, 0.0)
    vo1 = vdd - vsg9
    tail_v = 0.7
    for _ in range(4):
        d["M1"], vgs1 = _bias(nfet, t["M1"], tail / 2, vdd - fold_drop - tail_v, tail_v)
        tail_v = vref - vgs1
    d["M2"] = d["M1"]
    d["M3"], _ = _bias(pfet, t["M3"], fold, fold_drop, 0.0)
    d["M4"] = d["M3"]
    d["M7"], vgs7 = _bias(nfet, t["M7"], branch, 0.18, 0.0)
    d["M8"] = d["M7"]
    d["M7C"], _ = _bias(nfet, t["M7C"], branch, max(vgs7 - 0.18, 0.05), 0.18)
    d["M8C"], _ = _bias(nfet, t["M8C"], branch, max(vo1 - 0.18, 0.05), 0.18)
    d["M5"], _ = _bias(pfet, t["M5"], branch, max(vdd - fold_drop - vgs7, 0.05), fold_drop)
    d["M6"], _ = _bias(pfet, t["M6"], branch, max(vdd - fold_drop - vo1, 0.05), fold_drop)
    d["M10"], vgs10 = _bias(nfet, t["M10"], diode, 0.6, 0.0)
    d["MP"], vsgp = _bias(pfet, t["MP"], pass_current, vdd - vref, 0.0)
    vo2 = vdd - vsgp
    d["M11"], _ = _bias(nfet, t["M11"], second, min(max(vo2, 0.05), vds_top), 0.0)
    d["M12"], _ = _bias(pfet, t["M12"], second, min(max(vdd - vo2, 0.05), vds_top), 0.0)
    d["M9"], _ = _bias(pfet, t["M9"], diode, min(max(vdd - vgs10, 0.05), vds_top), 0.0)
    return parameters(d, vref, design, current, cload), circuit(d, vref, design, current, cload)
