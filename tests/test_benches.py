"""Stability and quiescent benches on macro models"""

import numpy as np
import pytest

from conftest import CASES, loop_margins

TWO_POLE = CASES / "two_pole_loop.spice"
INNER = CASES / "inner_oscillator.spice"

# Tank growth that leaves a ring over cycles 4 to 6 of 0.0998 and 0.1045 of the first swing
GROW_UNDER = "0.561m"
GROW_OVER = "0.562m"


def hand_margins(cload, rin, gm1=1e-3, r1=100e3, c1=1e-9, gm2=1e-3, r2=10e3, c2=10e-12, gm3=1e-3, ro=1e3, cin=1e-12):
    """Crossover, phase margin and gain margin of the two-pole macro model, from its transfer function."""
    frequency = np.logspace(-2, 9, 400001)
    s = 2j * np.pi * frequency
    output = 1 / (1 / ro + 1 / rin + s * (cin + cload))
    loop = gm1 * r1 / (1 + s * r1 * c1) * gm2 * r2 / (1 + s * r2 * c2) * gm3 * output
    return loop_margins(frequency, loop)


# Probe against the hand calculation, with loading on both sides
@pytest.mark.parametrize("cload, rin", [(10e-12, 1e6), (100e-12, 3e3)])
def test_probe_matches_hand_calculation(bench, cload, rin):
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", cload), ("rin", rin)])
    fc, pm, gm = hand_margins(cload, rin)
    print(f"cload {cload:g} rin {rin:g}: bench fc {found['fc_hz'][0]:.4g} pm {found['pm_deg'][0]:.2f} gm {found['gm_db'][0]:.2f}; "
          f"hand fc {fc:.4g} pm {pm:.2f} gm {gm:.2f}")
    assert found["fc_hz"][0] == pytest.approx(fc, rel=0.02)
    assert found["pm_deg"][0] == pytest.approx(pm, abs=1.0)
    assert found["gm_db"][0] == pytest.approx(gm, abs=0.5)
    assert found["ring_ratio_worst"][0] < 0.1


def test_inner_loop_oscillation_fails(bench):
    found = bench("stability.sp", [INNER], [("iload", "0"), ("cload", "10p")])
    probed = 180 + found["ph_at_fc"][0]
    print(f"probe reads {probed:.1f} deg and {-found['mag_at_180'][0]:.1f} dB; ring ratio {found['ring_ratio_worst'][0]:.2f}; "
          f"printed pm {found['pm_deg'][0]}")
    assert probed > 45 and -found["mag_at_180"][0] > 10
    assert found["ring_ratio_worst"][0] > 0.1
    assert found["pm_deg"] == [0.0] and found["gm_db"] == [0.0]


# A refused kick skips the kicks after it, and the point stays refused
def test_kicks_after_a_refusal_skipped(bench, tmp_path):
    found = bench("stability.sp", [INNER], [("iload", "0"), ("cload", "10p")], folder="skip")
    log = (tmp_path / "skip" / "run.log").read_text()
    skipped = [line for line in log.splitlines() if "skipped, no margin is claimed already" in line]
    print("\n".join(skipped))
    assert len(skipped) == 1 and "1E-05" in skipped[0]
    assert found["pm_refused"] == [1] and found["pm_deg"] == [0.0]


# An oscillating kick is refused after its 6 cycles of fc; a settling one passes
def test_oscillating_kick_refused(bench, tmp_path):
    found = bench("stability.sp", [INNER], [("iload", "0"), ("cload", "10p")], folder="refused")
    log = (tmp_path / "refused" / "run.log").read_text()
    refused = [line for line in log.splitlines() if "fails to decay to a tenth in 6 cycles of fc" in line]
    print("\n".join(refused) + f"\nkick cycles {found['kick_cycles'][0]:g}")
    assert len(refused) == 1 and found["kick_cycles"] == [6.0]
    assert found["pm_refused"] == [1] and found["pm_deg"] == [0.0]


def test_settling_kick_passes(bench):
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p")])
    assert found["kick_cycles"] == [6.0] and found["pm_refused"] == [0]


# Either side of a tenth: a ring over cycles 4 to 6 just under a tenth of the first swing passes, just over fails
@pytest.mark.parametrize("grow, refused", [(GROW_UNDER, 0), (GROW_OVER, 1)])
def test_ring_either_side_of_a_tenth(bench, grow, refused):
    found = bench("stability.sp", [INNER], [("iload", "0"), ("cload", "10p"), ("grow", grow)], folder=f"grow_{grow}")
    print(f"grow {grow}: ring {found['ring_ratio_worst'][0]:.3f}")
    assert found["pm_refused"] == [refused]
    assert (found["ring_ratio_worst"][0] > 0.1) == bool(refused)


# A 20 MHz ring that stops before cycles 4 to 6 of fc, 2.8 us after the kick at 0.099 and 0.105 of the first
# swing: the 2 ns kick passes the one and refuses the other
@pytest.mark.parametrize("fast, refused", [("0.8u", 0), ("0.85u", 1)])
def test_fast_ring_either_side_of_a_tenth(bench, tmp_path, fast, refused):
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p"), ("fast", fast)], folder=f"fast_{fast}")
    log = (tmp_path / f"fast_{fast}" / "run.log").read_text()
    print(f"fast {fast}: ring {found['ring_ratio_worst'][0]:.3f}, fast ring {found['fast_ring_worst'][0]:.3f}")
    assert found["ring_ratio_worst"][0] < 0.1
    assert found["pm_refused"] == [refused]
    assert ("rings on above 5 MHz" in log) == bool(refused)


# Operating point just inside and just past the 20 mV bound
@pytest.mark.parametrize("offset, claimed", [("19m", True), ("21m", False), ("-19m", True), ("-21m", False)])
def test_output_error_bound(bench, offset, claimed):
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p"), ("vos", offset)])
    print(f"offset {offset}: error {found['op_error_mv'][0]:.2f} mV, pm {found['pm_deg'][0]:.1f}")
    assert (found["pm_deg"][0] > 0) == claimed


# M11 just above and just below its VDSAT
@pytest.mark.parametrize("factor, claimed", [(1.1, True), (0.9, False)])
def test_m11_saturation_bound(bench, factor, claimed):
    nominal = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p")], folder="nominal")
    level = nominal["vdsat_m11_v"][0] * factor
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p"), ("vo2_level", level)])
    print(f"vo2 {found['vo2_v'][0]:.4f} V against VDSAT {found['vdsat_m11_v'][0]:.4f} V, pm {found['pm_deg'][0]:.1f}")
    assert (found["vo2_v"][0] >= found["vdsat_m11_v"][0]) == claimed
    assert (found["pm_deg"][0] > 0) == claimed


# M8 and its cascode M8C just above and just below VDSAT
@pytest.mark.parametrize("device, factor, claimed", [("m8", 1.1, True), ("m8", 0.9, False), ("m8c", 1.1, True), ("m8c", 0.9, False)])
def test_mirror_saturation_bound(bench, device, factor, claimed):
    nominal = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p")], folder="nominal")
    vdsat = nominal[f"vdsat_{device}_v"][0]
    level = ("low_level", vdsat * factor) if device == "m8" else ("vo1_level", 0.2 + vdsat * factor)
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p"), level])
    print(f"{device}: VDS {found[f'vds_{device}_v'][0]:.4f} V against VDSAT {found[f'vdsat_{device}_v'][0]:.4f} V, pm {found['pm_deg'][0]:.1f}")
    assert (found[f"vds_{device}_v"][0] >= found[f"vdsat_{device}_v"][0]) == claimed
    assert (found["pm_deg"][0] > 0) == claimed


def test_loop_that_never_crosses_fails(bench):
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p"), ("gm1", "1n")])
    print(f"loop gain {found['loop_gain_db'][0]:.1f} dB, pm {found['pm_deg'][0]}, fc {found['fc_hz'][0]}")
    assert found["loop_gain_db"][0] < 0
    assert found["pm_deg"] == [0.0] and found["fc_hz"] == [0.0]


def test_positive_feedback_fails(bench):
    found = bench("stability.sp", [TWO_POLE], [("iload", "0"), ("cload", "10p"), ("sense", "-1")])
    print(f"positive feedback: pm {found['pm_deg'][0]}, gm {found['gm_db'][0]}")
    assert found["pm_deg"] == [0.0] and found["gm_db"] == [0.0]


# Quiescent current printed as drawn, in either sense
@pytest.mark.parametrize("draw, expected", [("18u", 18.0), ("-5u", -5.0)])
def test_quiescent_sign(bench, draw, expected):
    found = bench("quiescent.sp", [CASES / "supply_draw.spice"], [("idraw", draw)])
    print(f"draw {draw}: iq_ua {found['iq_ua']}")
    assert found["iq_ua"] == [pytest.approx(expected, abs=0.01)]


# A band of oscillation between grid points fails the nearest grid point
def test_oscillation_between_grid_points_fails_nearest(bench, tmp_path):
    band = CASES / "load_band_oscillator.spice"
    near = bench("stability.sp", [band], [("iload", "100u"), ("cload", "10p")], folder="near")
    far = bench("stability.sp", [band], [("iload", "10m"), ("cload", "10p")], folder="far")
    log = (tmp_path / "near" / "run.log").read_text()
    print(f"100u grid point: pm {near['pm_deg'][0]}, worst ring {near['ring_ratio_worst'][0]:.2f}; 10m grid point: pm {far['pm_deg'][0]:.1f}")
    assert near["pm_deg"] == [0.0] and "kick at 3E-05 and 1E-11 fails to decay" in log
    assert far["pm_deg"][0] > 45 and far["ring_ratio_worst"][0] < 0.1
