"""ldo_core, ldo_bias and ldo schematic generator"""

import argparse
import io
import sys
from pathlib import Path

import hdl21 as h
from sky130_hdl21 import primitives as kit

# Import the design loader from the checkout, not from an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sneldo.design import DesignError, load  # noqa: E402

# Connections of each transistor role: drain, gate, source, bulk
TRANSISTORS = {
    "MB0": ("IBIAS", "IBIAS", "VSS", "VSS"),
    "MB1": ("vbp", "IBIAS", "VSS", "VSS"),
    "MB2": ("vbc", "IBIAS", "VSS", "VSS"),
    "MBP": ("vbp", "vbp", "VIN", "VIN"),
    "MBC": ("vbc", "vbc", "VIN", "VIN"),
    "MBF": ("vbn", "vbp", "VIN", "VIN"),
    "MBN": ("vbn", "vbn", "VSS", "VSS"),
    "M0": ("tail", "IBIAS", "VSS", "VSS"),
    "M1": ("fold1", "FB", "tail", "VSS"),
    "M2": ("fold2", "VREF", "tail", "VSS"),
    "M3": ("fold1", "vbp", "VIN", "VIN"),
    "M4": ("fold2", "vbp", "VIN", "VIN"),
    "M5": ("mirror", "vbc", "fold1", "VIN"),
    "M6": ("vo1", "vbc", "fold2", "VIN"),
    "M7": ("mirror_low", "mirror", "VSS", "VSS"),
    "M8": ("vo1_low", "mirror", "VSS", "VSS"),
    "M7C": ("mirror", "vbn", "mirror_low", "VSS"),
    "M8C": ("vo1", "vbn", "vo1_low", "VSS"),
    "M9": ("diode2", "vo1", "VIN", "VIN"),
    "M10": ("diode2", "diode2", "VSS", "VSS"),
    "M11": ("vo2", "diode2", "VSS", "VSS"),
    "M12": ("vo2", "vbp", "VIN", "VIN"),
    "MP": ("VOUT", "vo2", "VIN", "VIN"),
    "MKT": ("sink_tail", "IBIAS", "VSS", "VSS"),
    "MKA": ("sink_sense", "FB", "sink_tail", "VSS"),
    "MKB": ("sink_reference", "VREF", "sink_tail", "VSS"),
    "MKP": ("sink_sense", "sink_sense", "VIN", "VIN"),
    "MKN": ("sink_reference", "sink_reference", "VIN", "VIN"),
    "MKQ": ("sink_gate", "sink_sense", "VIN", "VIN"),
    "MKR": ("sink_gate", "IBIAS", "VSS", "VSS"),
    "MKD": ("sink_gate", "sink_gate", "sink_degen", "VSS"),
    "MKS": ("VOUT", "sink_gate", "VSS", "VSS"),
    "MC": ("VSS", "VOUT", "VSS", "VSS"),
}

# Connections of the current reference and its start-up: drain, gate, source, bulk
REFERENCE = {
    "MQ1": ("reference_n", "reference_n", "VSS", "VSS"),
    "MQ2": ("reference_p", "reference_n", "reference_source", "VSS"),
    "MQ3": ("reference_n", "reference_p", "VIN", "VIN"),
    "MQ4": ("reference_p", "reference_p", "VIN", "VIN"),
    "MQ5": ("IBIAS", "reference_p", "VIN", "VIN"),
    "MS1": ("reference_p", "start", "VSS", "VSS"),
    "MS2": ("start", "reference_n", "VSS", "VSS"),
    "MS3": ("start", "reference_n", "start_stack", "VIN"),
    "MS4": ("start_stack", "reference_n", "VIN", "VIN"),
    "MT0": ("ctat_gate", "reference_n", "VSS", "VSS"),
    "MT1": ("ctat_gate", "ctat_source", "VIN", "VIN"),
    "MT2": ("IBIAS", "ctat_gate", "ctat_source", "VIN"),
}

# Plates of each capacitor role: top, bottom
CAPACITORS = {
    "CC1": ("fold1", "vo2"),
    "CC2": ("fold2", "VOUT"),
    "CM": ("vo1", "VOUT"),
    "CO1": ("vo1", "VSS"),
}

PORTS = {"ldo_core": ("VIN", "VSS", "VREF", "FB", "VOUT", "IBIAS"), "ldo_bias": ("VIN", "VSS", "IBIAS"),
         "ldo": ("VIN", "VSS", "VREF", "FB", "VOUT")}
CELLS = tuple(PORTS)
KIT_MOS = {"nfet_01v8": kit.NMOS_1p8V_STD, "pfet_01v8": kit.PMOS_1p8V_STD, "nfet_01v8_lvt": kit.NMOS_1p8V_LOW,
           "pfet_01v8_lvt": kit.PMOS_1p8V_LOW, "nfet_g5v0d10v5": kit.NMOS_5p5V_D10_STD,
           "pfet_g5v0d10v5": kit.PMOS_5p5V_D10_STD}
KIT_RESISTOR = {"res_high_po_0p35": kit.PP_PREC_0p35}


def build(design, cell="ldo_core"):
    """One cell of a design: the core, the reference, or the top cell with both flat under the core's net names."""
    name = design.cell if cell == "ldo_core" else cell
    module = h.Module(name=name)
    nets = {}

    # Declare ports and inner nets
    for port in PORTS[cell]:
        nets[port] = module.add(h.Port(name=port))

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Signal(name=name))
        return nets[name]

    # Place transistors, fingers as the kit device's multiplier
    connections = {"ldo_core": TRANSISTORS, "ldo_bias": REFERENCE, "ldo": TRANSISTORS | REFERENCE}[cell]
    for role, (drain, gate, source, bulk) in connections.items():
        device = design.transistors.get(role)
        if device is None:
            continue
        params = kit.Sky130MosParams(w=device.w, l=device.l, nf=1, m=device.fingers)
        instance = KIT_MOS[device.model](params)(d=net(drain), g=net(gate), s=net(source), b=net(bulk))
        module.add(instance, name=role)

    # Place capacitor units, repeated
    if cell != "ldo_bias":
        for role, (top, bottom) in CAPACITORS.items():
            device = design.capacitors.get(role)
            if device is None:
                continue
            for unit in range(device.units):
                instance = kit.MIM_M3(kit.Sky130MimParams(w=device.w, l=device.l))(p=net(top), n=net(bottom))
                module.add(instance, name=f"{role}_{unit}")

    # Chain the bleeder from VOUT and RK from MKD's source to VSS, the reference's resistor from MQ2's source to VSS,
    # and RT from VIN to MT2's source
    reference = {"RQ": ("reference_source", "VSS", "reference_chain"), "RT": ("VIN", "ctat_source", "ctat_chain")}
    bleeder = {"RB": ("VOUT", "VSS", "bleed"), "RK": ("sink_degen", "VSS", "sink_chain")}
    chains = {"ldo_core": bleeder, "ldo_bias": reference, "ldo": bleeder | reference}[cell]
    for role, (start, end, prefix) in chains.items():
        resistor = design.resistors.get(role)
        if resistor is None:
            continue
        ends = [start] + [f"{prefix}{index}" for index in range(1, resistor.segments)] + [end]
        for index in range(resistor.segments):
            instance = KIT_RESISTOR[resistor.type](kit.Sky130PrecResParams(l=resistor.l))(p=net(ends[index]), n=net(ends[index + 1]), b=net("VSS"))
            module.add(instance, name=f"{role}_{index}")
    return module


def netlist(design, source, output="cells/ldo_core.spice", cell="ldo_core"):
    """The SPICE text of one cell of a design, with its generated-file header."""
    if cell != "ldo_core" and "MQ1" not in design.transistors:
        raise DesignError(f"{source}: {cell} needs the current reference MQ1 to MQ5 and RQ")
    module = build(design, cell)
    h.pdk.compile(module)
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    body = [line for line in buffer.getvalue().splitlines() if not line.startswith("* ")]
    header = [
        f"* {module.name}: generated by generators/ldo_core.py (Hdl21 with sky130-hdl21) from {source}",
        f"* Do not edit; regenerate with generators/ldo_core.py{'' if cell == 'ldo_core' else ' --cell ' + cell} {source} {output}",
    ]
    return "\n".join(header + body).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="design file, such as designs/ldo.toml")
    parser.add_argument("output", help="netlist to write, such as cells/ldo_core.spice")
    parser.add_argument("--cell", choices=CELLS, default="ldo_core", help="the cell to write")
    arguments = parser.parse_args()

    # Load first, so that a bad design writes nothing
    try:
        design = load(arguments.design)
        text = netlist(design, arguments.design, arguments.output, arguments.cell)
    except DesignError as error:
        sys.exit(f"ldo_core generator: {error}")

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"ldo_core generator: wrote {arguments.cell} to {output} ({sum(1 for line in text.splitlines() if line.lower().startswith('x'))} instances)")


if __name__ == "__main__":
    main()
