"""Current reference ldo_bias against its hand calculation"""

import math

import pytest

from conftest import ROOT
from sneldo import gmid, reference, sizer, spice
from sneldo.design import load

BOLTZMANN_OVER_CHARGE = 8.617333e-5
CORNERS = ("tt", "ss_cold", "ff_hot")
CELL = ROOT / "cells" / "ldo_bias.spice"

# MT1 alone as a diode at a given current, for the CTAT part's second simulation
DIODE = """
Vin VIN 0 {vdd}
Ibranch diode 0 {current}
Xmt1 diode diode VIN VIN sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
.control
set noaskquit
op
let diode_v = v(vin) - v(diode)
print diode_v
.endc
"""


def corner_of(name):
    return next(corner for corner in spice.corners() if corner.name == name)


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


def diode_v(design, corner, current_ua, folder):
    """MT1's source-gate voltage at a current, from a second simulation of MT1 alone."""
    device = design.transistors["MT1"]
    bench = DIODE.format(vdd="{vdd}", current=f"{current_ua}u", w=device.w, l=device.l)
    text = "\n".join([f"* MT1 diode at {corner.name}", spice.header(corner), bench, ".end"])
    return spice.value(spice.run(text, folder), "diode_v")


# The beta multiplier's branch against n UT ln K / R, and the CTAT part against MT1's diode over RT
@pytest.mark.parametrize("name", CORNERS)
def test_reference_current_by_hand(tmp_path, name):
    design = load(ROOT / "designs" / "ldo.toml")
    corner = corner_of(name)
    segment_ohm = sizer.resistor_factors(design, [corner], tmp_path, role="RQ")[name]
    hand, n, ratio, resistance = hand_branch_ua(design, corner, segment_ohm)
    found = reference.operating_point(corner, tmp_path / "reference", CELL)

    # Read the branch from the voltage across RQ
    branch = found["reference_v"] / resistance * 1e6
    print(f"{name}: n {n:.3f}, K {ratio:g}, R {resistance / 1e3:.1f} kOhm; branch {branch:.3f} uA, by hand {hand:.3f} uA")

    # Expect moderate inversion to fall a little short of the weak-inversion form
    assert 0.7 * hand < branch < 1.2 * hand

    # Take MT1 at MT0's share of the branch, its voltage across RT
    ctat_ohm = design.resistors["RT"].segments * sizer.resistor_factors(design, [corner], tmp_path, role="RT")[name]
    share = design.transistors["MT0"].total_w / design.transistors["MQ1"].total_w
    voltage = diode_v(design, corner, branch * share, tmp_path / "diode")
    ctat = voltage / ctat_ohm * 1e6
    output = design.transistors["MQ5"].total_w / design.transistors["MQ4"].total_w
    expected = output * branch + ctat
    print(f"{name}: MT1 {voltage:.3f} V over RT {ctat_ohm / 1e6:.2f} MOhm gives {ctat:.3f} uA; "
          f"IBIAS {found['ibias_ua']:.3f} uA, by hand {expected:.3f} uA")
    assert abs(found["ctat_v"] - voltage) < 0.03
    assert 0.85 * expected < found["ibias_ua"] < 1.15 * expected


# The CTAT branch narrows the spread that a beta multiplier alone has over the corners (finding R4)
def test_reference_spread_narrower_than_temperature_over_resistance(tmp_path):
    design = load(ROOT / "designs" / "ldo.toml")
    corners = spice.corners()
    found = {name: ibias for name, (ibias, _) in reference.currents(corners, tmp_path, CELL).items()}
    segment = sizer.resistor_factors(design, corners, tmp_path, role="RQ")
    beta = sizer.spreads(corners, segment)
    spread = max(found.values()) / min(found.values())
    alone = max(beta.values()) / min(beta.values())
    print("IBIAS " + ", ".join(f"{name} {value:.3f} uA" for name, value in found.items()))
    print(f"greatest over least: {spread:.2f} with the CTAT branch, {alone:.2f} for T / R alone")
    assert spread < 0.8 * alone
    assert min(found.values()) == found["ss_cold"] and found["ss_cold"] > 0.5


# The reference's own draw at every corner, within the plan's budget for it and its start-up
@pytest.mark.parametrize("name", [corner.name for corner in spice.corners()])
def test_reference_draw(tmp_path, name):
    found = reference.operating_point(corner_of(name), tmp_path / "reference", CELL)
    print(f"{name}: IBIAS {found['ibias_ua']:.2f} uA, drawn by the reference {found['draw_ua']:.2f} uA")
    assert 0 < found["draw_ua"] < 1.4


# A reference that never starts is refused, not read as no current
def test_reference_without_current_refused(tmp_path):
    dead = tmp_path / "dead.spice"
    dead.write_text(".SUBCKT ldo_bias VIN VSS IBIAS\nR1 IBIAS VSS 1G\nR2 reference_source VSS 1k\nR3 reference_n VSS 1k\n.ENDS\n")
    with pytest.raises(spice.SpiceError, match="did not start"):
        reference.currents([corner_of("tt")], tmp_path, dead)
    with pytest.raises(spice.SpiceError, match="missing"):
        reference.currents([corner_of("tt")], tmp_path, tmp_path / "absent.spice")


# Just either side of the started-state floor, from a cell that feeds a fixed current
@pytest.mark.parametrize("current, started", [(1.1 * reference.STARTED_UA, True), (0.9 * reference.STARTED_UA, False)])
def test_reference_floor(tmp_path, current, started):
    cell = tmp_path / "fixed.spice"
    cell.write_text(f".SUBCKT ldo_bias VIN VSS IBIAS\nI1 VIN IBIAS {current}u\nR2 reference_source VSS 1k\n"
                    "R3 reference_n VSS 1k\n.ENDS\n")
    if started:
        found = reference.currents([corner_of("tt")], tmp_path, cell)
        assert found["tt"][0] == pytest.approx(current, rel=0.01)
    else:
        with pytest.raises(spice.SpiceError, match="did not start"):
            reference.currents([corner_of("tt")], tmp_path, cell)
