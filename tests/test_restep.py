"""Re-step grid of the load step bench on a macro model"""

import math
import re

import pytest

from conftest import CASES, ROOT
from sneldo import spice

MODEL = CASES / "restep_model.spice"
BENCH = ROOT / "benches" / "load_step.sp"
DELAYS_NS = [50, 82, 135, 220, 360, 600, 1000, 1600, 2700, 4400, 7300, 12000, 20000]
LINE = re.compile(r"load_step: delay (?P<delay>[\d.]+) ns dips (?P<dip>[-\d.e+]+) mV, VOUT - VREF (?P<offset>[-\d.e+]+) mV")


def grid(typical, tmp_path, folder="run", bench=BENCH, **params):
    """Figures and each delay's dip and pre-step offset"""
    text = spice.deck(bench, [MODEL], typical, [("cload", "100p")] + list(params.items()), [CASES / "bench_params.spice"])
    found = spice.run(text, tmp_path / folder)
    log = (tmp_path / folder / "run.log").read_text()
    steps = {round(float(match["delay"])): (float(match["dip"]), float(match["offset"])) for match in LINE.finditer(log)}
    print(f"{params}: undershoot {found['undershoot_mv']}, re-step {found['undershoot_restep_mv']}, "
          f"jump {found['restep_jump_mv']}; dips {[round(steps[delay][0], 1) for delay in sorted(steps)]}")
    return found, steps


# Every delay of the grid is stepped once, in order, and the largest dip is the one at the delay that has it
def test_known_dip_at_one_delay(typical, tmp_path):
    found, steps = grid(typical, tmp_path, depth1="0.3", delay1="1.6", decay="1u")
    assert sorted(steps) == DELAYS_NS
    others = [steps[delay][0] for delay in DELAYS_NS if delay != 1600]
    assert max(others) - min(others) < 0.1
    assert steps[1600][0] > max(others) + 10
    assert found["undershoot_restep_mv"] == [pytest.approx(steps[1600][0], abs=0.01)]
    assert found["undershoot_mv"] == found["undershoot_restep_mv"]
    assert found["restep_jump_mv"] == [pytest.approx(steps[1600][0] - min(others), abs=0.1)]
    assert found["load_step_refused"] == [0]


# Two unequal dips in both orders: the larger is taken, wherever it lies
@pytest.mark.parametrize("first, second", [("0.2", "0.4"), ("0.4", "0.2")])
def test_larger_of_two_dips_taken(typical, tmp_path, first, second):
    found, steps = grid(typical, tmp_path, depth1=first, delay1="1.6", depth2=second, delay2="4.4", decay="1u")
    larger = 4400 if float(second) > float(first) else 1600
    smaller = 1600 if larger == 4400 else 4400
    assert steps[larger][0] > steps[smaller][0] + 5
    assert found["undershoot_restep_mv"] == [pytest.approx(steps[larger][0], abs=0.01)]
    assert found["undershoot_mv"] == found["undershoot_restep_mv"]


# The first-order model by hand: a 100 mV drop at 10 mA, and before each re-step VOUT - VREF is the drop that the
# 1 us filter keeps after the 1 us release and the delay, -100 mV * (1 - exp(-1)) * exp(-delay / 1 us)
def test_first_order_by_hand(typical, tmp_path):
    found, steps = grid(typical, tmp_path)
    assert found["undershoot_rest_mv"] == [pytest.approx(100.0, rel=0.02)]
    assert found["overshoot_mv"] == [pytest.approx(100.0, rel=0.02)]
    for delay in (50, 1000, 2700):
        hand = -100 * (1 - math.exp(-1)) * math.exp(-delay / 1000)
        print(f"delay {delay} ns: offset {steps[delay][1]:.2f} mV, by hand {hand:.2f} mV")
        assert steps[delay][1] == pytest.approx(hand, abs=0.5)


# A step that has not settled within 14 mV by its run's end may dip later than the run shows, and fails: a filter of
# tau leaves 100 mV * tau * (1 - exp(-1 us / tau)) * exp(-6 us / tau) of the drop 6 us after the step's 1 us ramp,
# about 12 mV at 3 us, which is claimed, and about 20 mV at 4 us, which is refused
#
# The claimed case shows the guard's weakness: a drop still approaching its floor reads up to 11 mV short of it
@pytest.mark.parametrize("tau, refused", [("3u", 0), ("4u", 1)])
def test_unsettled_step_refused(typical, tmp_path, tau, refused):
    found, _ = grid(typical, tmp_path, tau=tau)
    assert found["load_step_refused"] == [refused]
    assert (found["undershoot_mv"] == [1000.0]) == bool(refused)


# A deliberate test bug in a copy of the bench: each re-step's run ends before its step, so its measures fail,
# and the run must fail rather than print a figure
def test_failed_measure_fails(typical, tmp_path):
    text = BENCH.read_text()
    assert "tran 1n $end_text 0 2n" in text
    broken = tmp_path / "load_step_short.sp"
    broken.write_text(text.replace("tran 1n $end_text 0 2n", "tran 1n 1u 0 2n"))
    with pytest.raises(spice.SpiceError):
        grid(typical, tmp_path, folder="short", bench=broken)
