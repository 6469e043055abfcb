"""Sink loop bench on a macro model and on the cell"""

import re

import numpy as np
import pytest

from conftest import CASES, ROOT, loop_margins
from sneldo import spice

MODEL = CASES / "sink_loop_model.spice"
KICK = CASES / "sink_kick.sp"
CELL = ROOT / "cells" / "ldo.spice"
SIZES = ROOT / "cells" / "ldo_core.sizes.spice"

# Macro model's values, as its file sets them
LEVEL = 1.43
GM1 = 1e-3
R1 = 200e3
C1 = 10e-9
GM2 = 15.38e-6
RBLEED = 300e3
CLOAD = 10e-12

# Sink gm that puts the hand phase margin at 45.50 and 44.50 deg
GM2_ABOVE = 15.38e-6
GM2_BELOW = 16.2e-6

# Tank growth that leaves a ring over cycles 4 to 6 of 0.0998 and 0.1002 of the first swing
GROW_UNDER = "0.34u"
GROW_OVER = "0.342u"

# MC's fingers in the cell whose ringing is measured, about 12 pF
#
# Keep the margin low, so that the kick rings for several cycles. With 25 pF
# to 50 pF of MC it crosses VREF's level only two to four times, the first
# half cycle shaped by the kick itself, and reads 26 % to 39 % above the
# bench's crossover.
RINGING_FINGERS = 3


def sink_loop(bench, folder="run", **params):
    """The sink loop bench on the macro model at 20 uA pushed and 10 pF, with the model's parameters given."""
    values = {"ipush": "20u", "cload": "10p"} | params
    found = {name: figures[0] for name, figures in bench("sink_loop.sp", [MODEL], list(values.items()), folder=folder).items()}
    print(", ".join(f"{name} {value}" for name, value in params.items()) + ": " +
          ", ".join(f"{name} {found[name]:.4g}" for name in ("sink_refused", "sink_pm_deg", "sink_gm_db", "sink_fc_hz", "sink_ua",
                                                             "pass_ua", "bleeder_ua", "sink_ring_ratio") if name in found))
    return found


def hand_margins(gm2, rbleed=RBLEED, cload=CLOAD):
    """Crossover, phase margin and gain margin of the macro model's sink loop, from its transfer function."""
    frequency = np.logspace(-2, 9, 400001)
    s = 2j * np.pi * frequency
    loop = GM1 * R1 / (1 + s * R1 * C1) * gm2 / (1 / rbleed + s * cload)
    return loop_margins(frequency, loop)


def bleeder_for(bleeder_ua, push_ua=20):
    """The bleeder resistor that takes bleeder_ua of the pushed current at the loop's VOUT."""
    vout = LEVEL + (push_ua - bleeder_ua) * 1e-6 / (GM1 * R1 * GM2)
    return vout / (bleeder_ua * 1e-6)


def fight_for(fraction, push_ua=20):
    """The fight current that makes the pass device carry a fraction of the bleeder's current at the loop's VOUT."""
    gain = GM1 * R1 * GM2
    vout = (LEVEL + push_ua * 1e-6 / gain) / (1 + (1 - fraction) / (RBLEED * gain))
    return fraction * vout / RBLEED


def crossings(time, vout, kick=1e-6):
    """Times after the kick at which VOUT crosses its final value, each after a swing past 1 % of the largest."""
    after = time > kick
    time, offset = time[after], vout[after] - vout[-1]
    side = np.sign(offset) * (np.abs(offset) > 0.01 * np.abs(offset).max())
    clear = np.flatnonzero(side)
    found = []
    for start, stop in zip(clear[:-1], clear[1:]):
        if side[start] != side[stop]:

            # Interpolate between the last sample on the old side and the next
            index = start + 1 + np.argmax(np.sign(offset[start + 1:stop + 1]) != side[start])
            share = offset[index - 1] / (offset[index - 1] - offset[index])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return np.array(found)


# Probe against the hand calculation just either side of 45 deg
@pytest.mark.parametrize("gm2, above", [(GM2_ABOVE, True), (GM2_BELOW, False)])
def test_margins_match_hand_calculation(bench, gm2, above):
    found = sink_loop(bench, gm2=f"{gm2:g}")
    fc, pm, gm = hand_margins(gm2)
    print(f"hand fc {fc:.5g} pm {pm:.2f} gm {gm:.2f}")
    assert found["sink_fc_hz"] == pytest.approx(fc, rel=0.02)
    assert found["sink_pm_deg"] == pytest.approx(pm, abs=1.0)
    assert found["sink_gm_db"] == pytest.approx(gm, abs=0.5)
    assert (found["sink_pm_deg"] > 45) == above and (pm > 45) == above


# A push under the bleeder's current leaves the sink off
def test_push_under_bleeder_refused(bench):
    found = sink_loop(bench, ipush="2u")
    assert found["sink_ua"] < 1 and found["bleeder_ua"] > 2
    assert found["sink_refused"] == 1 and found["sink_pm_deg"] == 0


# Sink just over and just under half the pushed current
@pytest.mark.parametrize("bleeder_ua, claimed", [(9.9, True), (10.1, False)])
def test_sink_half_bound(bench, bleeder_ua, claimed):
    found = sink_loop(bench, rbleed=f"{bleeder_for(bleeder_ua):.6g}")
    assert found["bleeder_ua"] == pytest.approx(bleeder_ua, abs=0.01)
    assert (found["sink_ua"] >= 10) == claimed
    assert found["sink_refused"] == (0 if claimed else 1)


# Pass device just under and just over the bleeder's current
@pytest.mark.parametrize("fraction, claimed", [(0.99, True), (1.01, False)])
def test_pass_over_bleeder_bound(bench, fraction, claimed):
    found = sink_loop(bench, fight=f"{fight_for(fraction):.6g}")
    assert found["pass_ua"] / found["bleeder_ua"] == pytest.approx(fraction, abs=1e-3)
    assert found["sink_refused"] == (0 if claimed else 1)


# Kick's ring over cycles 4 to 6 just under and just over a tenth of the first swing
@pytest.mark.parametrize("grow, refused", [(GROW_UNDER, 0), (GROW_OVER, 1)])
def test_ring_either_side_of_a_tenth(bench, grow, refused):
    found = sink_loop(bench, couple="5u", grow=grow, folder=f"grow_{grow}")
    assert found["sink_refused"] == refused
    assert (found["sink_ring_ratio"] > 0.1) == bool(refused)


# A first swing up or down, of one size, rings on at one ratio, with the main loop off as the swing passes VREF
def test_first_swing_either_way(bench):
    up = sink_loop(bench, couple="5u", grow=GROW_UNDER, gmain="0", folder="up")
    down = sink_loop(bench, couple="5u", grow=GROW_UNDER, gmain="0", flip="4u", folder="down")
    assert down["sink_ring_ratio"] == pytest.approx(up["sink_ring_ratio"], rel=0.01)
    assert up["sink_refused"] == 0 and down["sink_refused"] == 0


# Real cell with MC cut to a few fingers, so that the sink's loop rings after a kick, against the bench's crossover
#
# With all of MC the loop is damped too well to ring twice.
@pytest.mark.parametrize("ipush", ["20u", "100u"])
def test_ringing_matches_crossover(bench, typical, tmp_path, ipush):
    cell = tmp_path / "ldo_ringing.spice"
    text, count = re.subn(r"(xMC\n\+ VSS VOUT VSS VSS \n\+ sky130_fd_pr__nfet_01v8\n\+ [^\n]*m=')\d+'", rf"\g<1>{RINGING_FINGERS}'", CELL.read_text())
    assert count == 1, "the cell has no MC to cut"
    cell.write_text(text)
    params = [("ipush", ipush), ("cload", "10p")]
    fc = bench("sink_loop.sp", [cell], params, includes=(SIZES,), folder="bench")["sink_fc_hz"][0]
    spice.run(spice.deck(KICK, [cell], typical, params), tmp_path / "kick")
    time, vout = np.loadtxt(tmp_path / "kick" / "sink_kick.txt", unpack=True)
    times = crossings(time, vout)
    print(f"ipush {ipush}, MC of {RINGING_FINGERS} fingers: bench fc {fc:.4g} Hz, VOUT crosses its final value at {np.round(times * 1e9, 1)} ns")
    assert len(times) >= 2, f"VOUT crosses its final value {len(times)} times, too few for a ringing frequency"
    ringing = 1 / (2 * np.mean(np.diff(times)))
    print(f"ringing {ringing:.4g} Hz")
    assert ringing == pytest.approx(fc, rel=0.2)


# Same measurement on the macro model, which rings, with the main loop off as the swing passes VREF
def test_ringing_of_macro_model(typical, tmp_path):
    params = [("ipush", "20u"), ("cload", "10p"), ("gmain", "0"), ("stop", "100u"), ("step", "20n")]
    spice.run(spice.deck(KICK, [MODEL], typical, params), tmp_path / "kick")
    time, vout = np.loadtxt(tmp_path / "kick" / "sink_kick.txt", unpack=True)
    times = crossings(time, vout)
    ringing = 1 / (2 * np.mean(np.diff(times)))
    fc = hand_margins(GM2)[0]
    print(f"VOUT crosses its final value at {np.round(times * 1e6, 2)} us, ringing {ringing:.4g} Hz, hand fc {fc:.4g} Hz")
    assert len(times) >= 2 and ringing == pytest.approx(fc, rel=0.2)


# A missing sizes include, or one without the finger counts, fails the run
def test_missing_sizes_fail(bench):
    with pytest.raises(spice.SpiceError) as failure:
        bench("sink_loop.sp", [MODEL], [("ipush", "20u")], includes=())
    print(failure.value)


def test_sizes_without_fingers_fail(bench, tmp_path):
    garbled = tmp_path / "no_fingers.spice"
    garbled.write_text((CASES / "bench_params.spice").read_text().replace("set mks_fingers = 1\n", ""))
    with pytest.raises(spice.SpiceError, match="mks_fingers") as failure:
        bench("sink_loop.sp", [MODEL], [("ipush", "20u")], includes=(garbled,))
    print(failure.value)
