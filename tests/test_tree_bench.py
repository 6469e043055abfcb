"""Bias tree bench on macro models"""

import math

import pytest

from conftest import CASES, ROOT
from sneldo import spice

MODEL = CASES / "tree_model.spice"
SEVEN = CASES / "tree_seven_outputs.spice"
SIZES = ROOT / "cells" / "ldo_core.sizes.spice"
REFUSED = 1000.0
RAMP_US = 1.0


def tree(bench, folder="run", **params):
    found = bench("tree.sp", [MODEL], list(params.items()), includes=(SIZES,), folder=folder)
    print(f"{params}: ratio {found['ratio_error_pct']} line {found['line_pct_per_v']} overhead {found['overhead_ua']} "
          f"settle {found['settle_us']} refused {found['settle_refused']}")
    return found


def lag_settle_us(tau_us):
    """Settling of a first-order lag behind the 1 us ramp of IREF, from the ramp's start into 1 %, by hand."""
    left_at_ramp_end = (tau_us / RAMP_US) * (1 - math.exp(-RAMP_US / tau_us))
    return RAMP_US + tau_us * math.log(left_at_ramp_end / 0.01)


# One output 1.5 % high at each of the row's references: the error read back
@pytest.mark.parametrize("iref", ["0.35u", "0.7u", "1.4u"])
def test_ratio_error_known(bench, iref):
    found = tree(bench, iref=iref, gain3="0.015")
    assert found["ratio_error_pct"] == [pytest.approx(1.5, abs=1e-3)]


# Either side of the 2 % row, in both senses
@pytest.mark.parametrize("gain, hand", [("0.0199", 1.99), ("0.0201", 2.01), ("-0.0199", 1.99), ("-0.0201", 2.01)])
def test_ratio_error_either_side_of_row(bench, gain, hand):
    found = tree(bench, gain5=gain)
    assert found["ratio_error_pct"] == [pytest.approx(hand, abs=1e-3)]
    assert (found["ratio_error_pct"][0] > 2) == (hand > 2)


# Unequal errors on outputs 0 and 7, the larger on either, one of them low
@pytest.mark.parametrize("gain0, gain7", [("0.015", "0.01"), ("0.01", "0.015"), ("-0.015", "0.01"), ("0.01", "-0.015")])
def test_ratio_error_takes_largest(bench, gain0, gain7):
    found = tree(bench, gain0=gain0, gain7=gain7)
    assert found["ratio_error_pct"] == [pytest.approx(1.5, abs=1e-3)]


# Error of 2 % per volt above 0.3 V: none at 0.3 V, 1.4 % at 1.0 V
def test_ratio_error_at_top_of_sweep(bench):
    found = tree(bench, slope3="0.02")
    assert found["ratio_error_pct"] == [pytest.approx(1.4, abs=1e-3)]
    assert found["output_error_1v_pct"][3] == pytest.approx(1.4, abs=1e-3)


# Signed error at 1.0 V, each output in its place: 1 % high reads +1
def test_output_error_signed(bench):
    found = tree(bench, gain0="0.01", gain7="-0.02", slope4="0.01")
    hand = [1.0, 0, 0, 0, 0.7, 0, 0, -2.0]
    assert found["output_error_1v_pct"] == pytest.approx(hand, abs=1e-3)


# Change of 0.5 % per volt of VIN: 0.5 %/V over the 0.3 V span
def test_line_known(bench):
    found = tree(bench, line2="0.005")
    assert found["line_pct_per_v"] == [pytest.approx(0.5, abs=1e-3)]


# Unequal changes on outputs 0 and 7, the larger on either, in opposite senses
@pytest.mark.parametrize("line0, line7", [("0.007", "-0.004"), ("-0.004", "0.007")])
def test_line_takes_largest(bench, line0, line7):
    found = tree(bench, line0=line0, line7=line7)
    assert found["line_pct_per_v"] == [pytest.approx(0.7, abs=1e-3)]


# Output 0.45 % higher at both ends of VIN than at 1.8 V, which the ends alone read as no change. The bench
# samples 1.65, 1.75, 1.85 and 1.95 V, where the bow is 0.45, 0.05, 0.05 and 0.45 %: by hand 0.40 % over 0.3 V
def test_line_bowed_change_seen(bench):
    found = tree(bench, bow="0.2")
    hand = 0.2 * (0.15 ** 2 - 0.05 ** 2) * 100 / 0.3
    assert found["line_pct_per_v"] == [pytest.approx(hand, rel=1e-2)]


# Overhead of 1.2 uA read back
def test_overhead_known(bench):
    found = tree(bench, overhead="1.2u")
    assert found["overhead_ua"] == [pytest.approx(1.2, rel=0.01)]


# Overhead largest at 1.0 V, then at 0.3 V: 1.9 uA either way
@pytest.mark.parametrize("overhead, per_volt", [("1.2u", "1u"), ("1.9u", "-1u")])
def test_overhead_takes_largest(bench, overhead, per_volt):
    found = tree(bench, overhead=overhead, overhead_per_v=per_volt)
    assert found["overhead_ua"] == [pytest.approx(1.9, rel=0.01)]


# Every output behind a lag of 3 us: counted from the ramp's start at 1 us
def test_settle_known(bench):
    lags = {f"tau{output}": "3u" for output in range(8)}
    found = tree(bench, **lags)
    hand = lag_settle_us(3.0)
    print(f"settle by hand {hand:.3f} us")
    assert found["settle_us"] == [pytest.approx(hand, abs=0.15)]
    assert found["settle_refused"] == [0]


# One output at 3 us and one at 1 us, the slower on either end
@pytest.mark.parametrize("tau0, tau7", [("3u", "1u"), ("1u", "3u")])
def test_settle_takes_slowest(bench, tau0, tau7):
    found = tree(bench, tau0=tau0, tau7=tau7)
    assert found["settle_us"] == [pytest.approx(lag_settle_us(3.0), abs=0.15)]
    assert found["settle_refused"] == [0]


# Output 4 behind a lag of 100 us still moves at the end
def test_settle_refused_while_moving(bench):
    found = tree(bench, tau4="100u")
    assert found["settle_refused"] == [1]
    assert found["settle_us"] == [REFUSED]


# Creep over the last 10 us that leaves 0.09 % and 0.11 % from the mean, on either end
@pytest.mark.parametrize("name, creep, refused", [("creep2", "180", 0), ("creep2", "220", 1), ("creep7", "220", 1)])
def test_settle_creep_either_side_of_bound(bench, name, creep, refused):
    found = tree(bench, **{name: creep})
    drift = float(creep) * 5e-6 / (1 + float(creep) * 5e-6)
    print(f"{name} {creep}: drift by hand {100 * drift:.3f} %")
    assert found["settle_refused"] == [refused]
    assert (found["settle_us"] == [REFUSED]) == bool(refused)


# Refuse outputs held at 0.7 uA from before the step, which never leave the 1 % band
def test_settle_refused_without_step(bench):
    found = tree(bench, follow="0", fixed="0.7u")
    assert found["settle_refused"] == [1] and found["settle_us"] == [REFUSED]


# Outputs that deliver nothing: 100 % low, and no settling time inside the window
def test_dead_tree_fails(bench):
    # Accept a failed run: the final currents are noise about zero, and a division by an exact zero stops ngspice
    try:
        found = tree(bench, follow="0")
    except spice.SpiceError as error:
        print(f"dead tree: {error}")
        return
    assert found["ratio_error_pct"] == [pytest.approx(100.0, abs=1e-3)]
    assert found["output_error_1v_pct"] == pytest.approx([-100.0] * 8, abs=1e-3)
    assert found["settle_us"][0] >= 100


# Refuse output 0 reversed, -0.7 uA, and creeping by 1 % over the last 10 us
def test_settle_refused_reversed_creeping(bench):
    found = tree(bench, gain0="-2", creep0="2000")
    assert found["settle_refused"] == [1] and found["settle_us"] == [REFUSED]


# IREF of zero voids every ratio
def test_zero_reference_fails(bench):
    with pytest.raises(spice.SpiceError, match="divide"):
        tree(bench, iref="0")


def test_missing_cell_fails(bench, tmp_path):
    with pytest.raises(spice.SpiceError):
        bench("tree.sp", [], includes=(SIZES,))
    assert "unknown subckt" in (tmp_path / "run" / "run.log").read_text()


def test_missing_sizes_fails(bench):
    with pytest.raises(spice.SpiceError):
        bench("tree.sp", [MODEL], includes=())


def test_seven_outputs_fails(bench, tmp_path):
    with pytest.raises(spice.SpiceError):
        bench("tree.sp", [SEVEN], includes=(SIZES,))
    assert "Too many parameters" in (tmp_path / "run" / "run.log").read_text()
