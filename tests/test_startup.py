"""Start-up bench on macro models"""

import math

import pytest

from conftest import CASES
from sneldo import spice

LAG = CASES / "startup_model.spice"
LATCH = CASES / "startup_latch.spice"
FOUR_PORTS = CASES / "startup_four_ports.spice"
REFUSED = 1000.0
REFERENCE = 1.4
BAND = 0.02 * REFERENCE


def start(bench, model=LAG, folder="run", **params):
    found = bench("startup.sp", [model], list(params.items()), folder=folder)
    print(f"{model.stem} {params}: t_up {found['t_up_us']} us, 1 ms ramp {found['t_up_1ms_us']} us, "
          f"overshoot {found['startup_overshoot_mv']} mV, DC error {found['dc_vout_error_mv']} mV, "
          f"refused {found['startup_refused']} {found['startup_1ms_refused']} DC {found['dc_refused']}")
    return found


def ramp_end_us(vdd, ramp_us):
    """When VREF reaches its final value on a VIN ramp."""
    return ramp_us * REFERENCE / vdd


def lag_up_us(vdd, tau_us, ramp_us=10.0, vos=0.0):
    """Start-up time of the lag model by hand: its error grows on the ramp, then decays into the band.

    VOUT - VREF is vos less the lag error, which is 0 when VOUT never leaves the band."""
    end = ramp_end_us(vdd, ramp_us)
    error_at_end = vdd / ramp_us * tau_us * (1 - math.exp(-end / tau_us))
    if error_at_end <= vos + BAND:
        return 0.0
    return end + tau_us * math.log(error_at_end / (vos + BAND))


def assert_settling(found_us, hand_us, vdd, ramp_us):
    """The time after VREF's ramp within 2 %, or an exact 0 where VOUT never leaves the band."""
    if hand_us == 0:
        assert found_us == 0
        return
    end = ramp_end_us(vdd, ramp_us)
    assert found_us - end == pytest.approx(hand_us - end, rel=0.02)


# Lag of two time constants on both ramps against the hand calculation
@pytest.mark.parametrize("tau_us", [10, 20])
def test_lag_known_times(bench, typical, tau_us):
    found = start(bench, tau=f"{tau_us}u")
    hand = lag_up_us(typical.vdd, tau_us)
    hand_1ms = lag_up_us(typical.vdd, tau_us, ramp_us=1000)
    print(f"hand: t_up {hand:.3f} us, 1 ms ramp {hand_1ms:.3f} us")
    assert_settling(found["t_up_us"][0], hand, typical.vdd, 10)
    assert_settling(found["t_up_1ms_us"][0], hand_1ms, typical.vdd, 1000)
    assert found["startup_refused"] == [0] and found["startup_1ms_refused"] == [0] and found["dc_refused"] == [0]
    assert found["dc_vout_error_mv"][0] == pytest.approx(0, abs=0.01)
    assert found["startup_overshoot_mv"][0] == pytest.approx(0, abs=0.01)


# Just under and just over the 100 us limit by the hand formula
@pytest.mark.parametrize("tau_us, under", [(24, True), (25, False)])
def test_lag_at_limit(bench, typical, tau_us, under):
    found = start(bench, tau=f"{tau_us}u")
    hand = lag_up_us(typical.vdd, tau_us)
    print(f"hand: t_up {hand:.3f} us")
    assert (hand < 100) == under
    assert found["t_up_us"][0] == pytest.approx(hand, abs=0.3)
    assert (found["t_up_us"][0] < 100) == under


def test_never_up_fails(bench):
    found = start(bench, on="0")
    assert found["t_up_us"] == [REFUSED] and found["t_up_1ms_us"] == [REFUSED]
    assert found["startup_refused"] == [1] and found["dc_refused"] == [1]
    assert found["dc_vout_error_mv"][0] == pytest.approx(REFERENCE * 1000, rel=1e-3)


# Still outside the band at the end of the 10 us ramp run, in the band by the end of the 1 ms one
def test_slow_rise_fails(bench, typical):
    found = start(bench, tau="200u")
    hand_1ms = lag_up_us(typical.vdd, 200, ramp_us=1000)
    print(f"hand: 1 ms ramp {hand_1ms:.3f} us")
    assert found["t_up_us"] == [REFUSED] and found["startup_refused"] == [1]
    assert found["dc_refused"] == [0]
    assert found["startup_1ms_refused"] == [0]
    assert_settling(found["t_up_1ms_us"][0], hand_1ms, typical.vdd, 1000)


# Second, zero-current state: left with a start-up push, kept without one
@pytest.mark.parametrize("push, up", [("1", True), ("0", False)])
def test_zero_state(bench, push, up):
    found = start(bench, LATCH, start=push)
    assert found["dc_refused"] == [0 if up else 1]
    assert found["startup_refused"] == [0 if up else 1]
    if up:
        assert found["dc_vout_error_mv"][0] == pytest.approx(0, abs=0.01)
        assert 0 < found["t_up_us"][0] < 100
    else:
        assert found["dc_vout_error_mv"][0] == pytest.approx(REFERENCE * 1000, rel=1e-3)
        assert found["t_up_us"] == [REFUSED] and found["t_up_1ms_us"] == [REFUSED]


# Zero state that the DC sweep finds though the 10 us ramp kicks the latch on
def test_zero_state_in_dc_fails_a_ramp_that_starts(bench):
    found = start(bench, LATCH, kick="1")
    assert found["startup_refused"] == [0]
    assert found["dc_refused"] == [1]
    assert found["t_up_us"] == [REFUSED] and found["t_up_1ms_us"] == [REFUSED]


# Bumps at 30 us and 60 us on a settled VOUT: the highest is the overshoot, the last exit is the start-up time
@pytest.mark.parametrize("first, second", [(50, 0), (60, 40), (40, 60), (20, 0), (-50, 0)])
def test_overshoot_and_last_exit(bench, typical, first, second):
    found = start(bench, tau="1u", bump=f"{first}m", bump2=f"{second}m")
    hand_overshoot = max(first, second, 0)
    hand = lag_up_us(typical.vdd, 1)
    for at_us, height in ((30, first), (60, second)):
        if abs(height) > BAND * 1000:
            hand = at_us + 1 - BAND * 1000 / abs(height)
    print(f"hand: overshoot {hand_overshoot} mV, t_up {hand:.3f} us")
    assert found["startup_overshoot_mv"][0] == pytest.approx(hand_overshoot, abs=0.05)
    assert found["t_up_us"][0] == pytest.approx(hand, abs=0.02)


# Offset just inside and just past the band, in both senses: the DC sweep and the ramp
@pytest.mark.parametrize("vos_mv", [27, -27, 29, -29])
def test_offset_band(bench, typical, vos_mv):
    found = start(bench, tau="1u", vos=f"{vos_mv}m")
    inside = abs(vos_mv) <= BAND * 1000
    assert found["dc_vout_error_mv"][0] == pytest.approx(abs(vos_mv), abs=0.01)
    assert found["dc_refused"] == [0 if inside else 1]
    assert found["startup_refused"] == [0 if inside else 1]
    if inside:
        hand = lag_up_us(typical.vdd, 1, vos=vos_mv / 1000)
        print(f"hand: t_up {hand:.3f} us")
        assert found["t_up_us"][0] == pytest.approx(hand, abs=0.05)
    else:
        assert found["t_up_us"] == [REFUSED]


# Drift from 151 us just inside and just past the band, in both senses: the ramp alone
@pytest.mark.parametrize("drift_mv", [27, -27, 29, -29])
def test_drift_band(bench, typical, drift_mv):
    found = start(bench, tau="1u", drift=f"{drift_mv}m")
    inside = abs(drift_mv) <= BAND * 1000
    assert found["dc_refused"] == [0]
    assert found["startup_refused"] == [0 if inside else 1]
    if inside:
        assert found["t_up_us"][0] == pytest.approx(lag_up_us(typical.vdd, 1), abs=0.05)
    else:
        assert found["t_up_us"] == [REFUSED]


@pytest.mark.parametrize("cells", [[], [FOUR_PORTS]], ids=["no_ldo", "four_ports"])
def test_missing_or_garbled_ldo_fails(bench, cells):
    print(f"running the bench on {[cell.name for cell in cells]}")
    with pytest.raises(spice.SpiceError):
        bench("startup.sp", cells)
