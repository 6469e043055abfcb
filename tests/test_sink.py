"""Sink on VOUT against its hand calculation"""

import math

import pytest

from conftest import ROOT
from sneldo import spice
from sneldo.design import load

BOLTZMANN_OVER_CHARGE = 8.617333e-5
CELL = ROOT / "cells" / "ldo.spice"

# Slope factor of the low-threshold pair in weak inversion, an assumption of the hand calculation
SLOPE = 1.4

# The top cell with VOUT forced above VREF, and each device of the sink's current
FORCED = """
.param above=0
Vin VIN 0 {vdd}
Vref VREF 0 1.4
Vout VOUT 0 {1.4 + above}
Xdut VIN 0 VREF VOUT VOUT ldo
.control
set noaskquit
op
let sink_ua = @m.xdut.xmks.msky130_fd_pr__nfet_01v8[id] * 1e6
let diode_ua = @m.xdut.xmkd.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_ua = @m.xdut.xmkt.msky130_fd_pr__nfet_01v8[id] * 1e6
let pull_ua = @m.xdut.xmkr.msky130_fd_pr__nfet_01v8[id] * 1e6
print sink_ua diode_ua tail_ua pull_ua
.endc
"""

# MKD alone as a diode at a given current over RK's segments, and MKS alone at its gate voltage, for the mirror's
# second simulation
MIRROR = """
Vdrain drain 0 1.5
Idiode gate 0 {-current}
Xmkd gate gate chain0 0 sky130_fd_pr__nfet_01v8 w={diode_w} l={diode_l}
Xmks drain gate 0 0 sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l}
{chain}
.control
set noaskquit
op
let copied_ua = -i(vdrain) * 1e6
print copied_ua
.endc
"""


def forced(tmp_path, corner, above):
    bench = tmp_path / "forced.sp"
    bench.write_text(FORCED)
    text = spice.deck(bench, [CELL], corner, [("above", above)])
    found = spice.run(text, tmp_path / f"forced_{above}")
    print(f"VOUT {1000 * float(above):g} mV above VREF: " + ", ".join(f"{name} {values[0]:.4g}" for name, values in found.items()))
    return found


def hand_diode_ua(design, corner, tail_ua, above):
    """MKQ's copy of MKA's share of the tail, less MKR's current: the pair in weak inversion, MKB wider than MKA."""
    t = design.transistors
    thermal = BOLTZMANN_OVER_CHARGE * (corner.temp + 273.15)
    width_ratio = (t["MKB"].total_w / t["MKB"].l) / (t["MKA"].total_w / t["MKA"].l)
    share = tail_ua / (1 + width_ratio * math.exp(-above / (SLOPE * thermal)))
    copy = share * (t["MKQ"].total_w / t["MKQ"].l) / (t["MKP"].total_w / t["MKP"].l)
    pull = tail_ua * (t["MKR"].total_w / t["MKR"].l) / (t["MKT"].total_w / t["MKT"].l)
    return copy - pull


# The sink draws nothing at rest and 100 mV above VREF carries what the hand calculation and the lone mirror give
def test_sink_current_by_hand(tmp_path, typical):
    design = load(ROOT / "designs" / "ldo.toml")
    rest = forced(tmp_path, typical, "0")
    assert rest["sink_ua"][0] < 1e-3

    # Hand: the pair's share, MKQ's copy and MKR's pull give MKD's current
    above = forced(tmp_path, typical, "0.1")
    hand_diode = hand_diode_ua(design, typical, above["tail_ua"][0], 0.1)
    print(f"MKD by hand {hand_diode:.3f} uA, simulated {above['diode_ua'][0]:.3f} uA")
    assert 0.5 < above["diode_ua"][0] / hand_diode < 2

    # Second simulation: MKS copies the cell's MKD current as the two kit devices and RK alone do
    #
    # Feed the cell's current, not the hand's: RK makes the copy grow faster than the current, so the hand's
    # error of up to a factor of 2 would double in the copy.
    bench = tmp_path / "mirror.sp"
    chain = design.resistors["RK"]
    segments = [f"Xrk{index} chain{index} {'0' if index == chain.segments - 1 else f'chain{index + 1}'} 0 "
                f"sky130_fd_pr__{chain.type} l={chain.l}" for index in range(chain.segments)]
    bench.write_text(MIRROR.replace("{chain}", "\n".join(segments)))
    t = design.transistors
    params = [("current", f"{above['diode_ua'][0] * 1e-6:.6g}"), ("diode_w", t["MKD"].w), ("diode_l", t["MKD"].l),
              ("sink_w", t["MKS"].w), ("sink_l", t["MKS"].l)]
    copied = spice.value(spice.run(spice.deck(bench, [], typical, params), tmp_path / "mirror"), "copied_ua")
    print(f"MKS from the lone mirror {copied:.1f} uA, simulated in the cell {above['sink_ua'][0]:.1f} uA")
    assert 0.8 < above["sink_ua"][0] / copied < 1.25


# Unequal distances above VREF in both orders: the sink's current rises with VOUT - VREF
@pytest.mark.parametrize("low, high", [("0.05", "0.1"), ("0.1", "0.05")])
def test_sink_rises_with_vout(tmp_path, typical, low, high):
    first, second = forced(tmp_path, typical, low), forced(tmp_path, typical, high)
    assert (second["sink_ua"][0] > first["sink_ua"][0]) == (float(high) > float(low))
