"""Operating points of the current reference ldo_bias"""

from pathlib import Path

from . import spice

CELL = Path("cells/ldo_bias.spice")

# Take less than this as the zero-current state; the started reference gives hundreds of nanoamperes
STARTED_UA = 0.01

# Load IBIAS with a copy of the core's MB0 diode, by default the 1.4 V design's, and read the reference's branches
LOAD = "sky130_fd_pr__nfet_01v8 w=2 l=4"
BENCH = """
Vin VIN 0 {vdd}
Vsense IBIAS load 0
Xload load load 0 0 LOAD
Xdut VIN 0 IBIAS ldo_bias
.control
set noaskquit
op
let ibias_ua = i(vsense) * 1e6
let draw_ua = -i(vin) * 1e6 - ibias_ua
let reference_v = v(xdut.reference_source)
let gate_v = v(xdut.reference_n)
print ibias_ua draw_ua reference_v gate_v
.endc
"""

# Read MT1's source-gate voltage, which RT carries, where the CTAT branch is drawn
CTAT_PRINT = "let ctat_v = v(vin) - v(xdut.ctat_source)\nprint ctat_v\n.endc"


def operating_point(corner, folder, cell=CELL, load=LOAD):
    """IBIAS, the reference's own draw and its node voltages at one corner, from the schematic of ldo_bias."""
    if not Path(cell).exists():
        raise spice.SpiceError(f"{cell} is missing: run make netlist")
    ctat = "ctat_source" in Path(cell).read_text()
    bench = BENCH.replace("LOAD", load)
    bench = bench.replace(".endc", CTAT_PRINT) if ctat else bench
    deck = "\n".join([f"* ldo_bias at {corner.name}", spice.header(corner), f".include {Path(cell).resolve()}", bench, ".end"])
    found = spice.run(deck, folder)
    names = ("ibias_ua", "draw_ua", "reference_v", "gate_v") + (("ctat_v",) if ctat else ())
    return {name: spice.value(found, name) for name in names}


def currents(corners, folder, cell=CELL, load=LOAD):
    """{corner: (IBIAS, own draw)} in microamperes at every corner."""
    found = {}
    for corner in corners:
        point = operating_point(corner, Path(folder) / f"reference_{corner.name}", cell, load)
        if not point["ibias_ua"] > STARTED_UA:
            raise spice.SpiceError(f"ldo_bias at {corner.name}: IBIAS is {point['ibias_ua']:g} uA, the reference did not start")
        found[corner.name] = (point["ibias_ua"], point["draw_ua"])
    return found
