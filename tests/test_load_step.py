"""Load step bench on macro models"""

import math

import pytest

from conftest import CASES

MODEL = CASES / "step_model.spice"
REFUSED = 1000.0


def step(bench, folder="run", **params):
    found = bench("load_step.sp", [MODEL], [("cload", "100p")] + list(params.items()), folder=folder)
    print(f"{params}: undershoot {found['undershoot_mv']} (rest {found['undershoot_rest_mv']}, "
          f"re-step {found['undershoot_restep_mv']}), overshoot {found['overshoot_mv'][-1:]}, settle {found['settle_us']}")
    return found


def first_order_settle_us(drop=0.1, tau=1.0, edge=1.0, band=0.014):
    """Settling of a first-order drop behind a 1 us ramp, by hand: the ramp, then the decay into the band."""
    left_at_edge_end = drop * (tau / edge) * (1 - math.exp(-edge / tau))
    return edge + tau * math.log(left_at_edge_end / band)


# Undershoot and settling of a first-order regulator against the hand calculation
def test_first_order_known_values(bench):
    found = step(bench)
    assert found["undershoot_mv"] == [pytest.approx(100.0, rel=0.1)]
    assert found["settle_us"] == [pytest.approx(first_order_settle_us(), rel=0.1)]
    assert found["overshoot_mv"][-1] == pytest.approx(100.0, rel=0.1)
    assert found["load_step_refused"] == [0]


# A dip that comes only on the re-step is the one reported
def test_restep_dip_reported(bench):
    found = step(bench, rx="10", hold="2u")
    assert found["undershoot_restep_mv"][0] > found["undershoot_rest_mv"][0] + 10
    assert found["undershoot_mv"] == found["undershoot_restep_mv"]


# Equal dips, and unequal ones in both orders: the largest is taken
@pytest.mark.parametrize("rx", ["0", "10", "-5"])
def test_largest_dip_taken(bench, rx):
    found = step(bench, rx=rx, hold="2u")
    largest = max(found["undershoot_rest_mv"][0], found["undershoot_restep_mv"][0])
    assert found["undershoot_mv"] == [pytest.approx(largest, rel=1e-4)]
    if rx == "0":
        assert found["undershoot_restep_mv"][0] == pytest.approx(found["undershoot_rest_mv"][0], rel=0.02)
    elif rx == "-5":
        assert found["undershoot_rest_mv"][0] > found["undershoot_restep_mv"][0]


def test_never_settles_fails(bench):
    found = step(bench, osc="30m")
    assert found["settle_us"] == [REFUSED]


# Figures refused just past the 20 mV bound at rest
@pytest.mark.parametrize("vos, claimed", [("19.5m", True), ("20.5m", False)])
def test_step_output_bound(bench, vos, claimed):
    found = step(bench, vos=vos)
    assert (found["undershoot_mv"][0] < REFUSED) == claimed
    assert (found["settle_us"][0] < REFUSED) == claimed


# Release at 10 pF: a 1 MHz ring of 5 mV amplitude in the window, and one that starts after it
@pytest.mark.parametrize("start, ring_mv", [("0", 10.0), ("4.6u", 0.0)])
def test_release_ringing_window(bench, start, ring_mv):
    found = step(bench, tau="0.1u", osc="5m", osc_start=start)
    print(f"ring from {start}: release_10p_ring_mv {found['release_10p_ring_mv'][0]:.3f}")
    assert found["release_10p_ring_mv"][0] == pytest.approx(ring_mv, abs=0.3)


# Release at 10 pF: VOUT lies 10 mV below VREF plus the 100 mV drop at 10 mA before the release
def test_release_fall_below_vref(bench):
    found = step(bench, tau="0.1u", vos="-10m")
    assert found["release_10p_below_mv"][0] == pytest.approx(110.0, abs=0.5)
