"""Current reference ldo_bias against its hand calculation"""

import math

import pytest

from conftest import ROOT
from sneldo import gmid, sizer, spice
from sneldo.design import load

BOLTZMANN_OVER_CHARGE = 8.617333e-5
CORNERS = ("tt", "ss_cold", "ff_hot")

# Load IBIAS with a copy of the core's MB0 diode, and read the reference's branches
BENCH = """
Vin VIN 0 {vdd}
Vsense IBIAS load 0
Xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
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

def reference_op(folder, name):
    """IBIAS, the reference's own draw and its node voltages at one corner, from the schematic of ldo_bias."""
    corner = next(corner for corner in spice.corners() if corner.name == name)
    deck = "\n".join([f"* ldo_bias at {name}", spice.header(corner), f".include {ROOT / 'cells' / 'ldo_bias.spice'}",
                      BENCH, ".end"])
    return spice.run(deck, folder)


def hand_branch_ua(design, corner, segment_ohm):
    """n UT ln K / R, the weak-inversion current of a beta multiplier, with n from the table's slope."""
    kelvin = corner.temp + 273.15
    thermal = BOLTZMANN_OVER_CHARGE * kelvin
    unit, wide = design.transistors["MQ1"], design.transistors["MQ2"]
    ratio = (wide.total_w / wide.l) / (unit.total_w / unit.l)
    resistance = design.resistors["RQ"].segments * segment_ohm

    # Take n from the slope of ln ID deep in weak inversion
    table = gmid.Table("nfet_01v8", corner.name)
    slope = (math.log(table.lookup("id", unit.l, 0.25, 0.6)) - math.log(table.lookup("id", unit.l, 0.15, 0.6))) / 0.1
    n = 1 / (slope * thermal)
    return n * thermal * math.log(ratio) / resistance * 1e6, n, ratio, resistance


@pytest.mark.parametrize("name", CORNERS)
def test_reference_current_by_hand(tmp_path, name):
    design = load(ROOT / "designs" / "ldo.toml")
    corner = next(corner for corner in spice.corners() if corner.name == name)
    segment_ohm = sizer.resistor_factors(design, [corner], tmp_path, role="RQ")[name]
    hand, n, ratio, resistance = hand_branch_ua(design, corner, segment_ohm)
    found = reference_op(tmp_path / "reference", name)

    # Halve IBIAS: MQ5 is twice MQ4, so one branch carries half
    output = design.transistors["MQ5"]
    branch = spice.value(found, "ibias_ua") * (design.transistors["MQ4"].total_w / output.total_w)
    print(f"{name}: n {n:.3f}, K {ratio:g}, R {resistance / 1e3:.1f} kOhm; branch {branch:.3f} uA, by hand {hand:.3f} uA")

    # Expect moderate inversion to fall a little short of the weak-inversion form
    assert 0.7 * hand < branch < 1.2 * hand


# The reference spreads as temperature over resistance, as finding R4 warned
def test_reference_spread_follows_temperature_over_resistance(tmp_path):
    design = load(ROOT / "designs" / "ldo.toml")
    found = {name: spice.value(reference_op(tmp_path / name, name), "ibias_ua") for name in ("tt", "ff_hot")}
    print(f"IBIAS tt {found['tt']:.3f} uA, ff_hot {found['ff_hot']:.3f} uA, ratio {found['ff_hot'] / found['tt']:.2f}")
    assert 1.15 < found["ff_hot"] / found["tt"] < 1.6


# The reference's own draw at every corner, within the plan's budget for it and its start-up
@pytest.mark.parametrize("name", [corner.name for corner in spice.corners()])
def test_reference_draw(tmp_path, name):
    found = reference_op(tmp_path / "reference", name)
    print(f"{name}: IBIAS {spice.value(found, 'ibias_ua'):.2f} uA, drawn by the reference {spice.value(found, 'draw_ua'):.2f} uA")
    assert 0 < spice.value(found, "draw_ua") < 1.4
