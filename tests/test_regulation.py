"""Regulation, supply rejection and quiescent benches on macro models"""

import math

import pytest

from conftest import CASES

MODEL = CASES / "regulator_model.spice"
REFUSED = 1000.0


def regulation(bench, folder="run", **params):
    found = bench("regulation.sp", [MODEL], list(params.items()), folder=folder)
    print(f"{params}: load {found['load_reg_mv_per_ma']} line {found['line_reg_mv_per_v']} error {found['vout_error_mv']}")
    return found


# Known figures from a model that regulates
def test_regulation_known_values(bench):
    found = regulation(bench, vos="5m", line="3m", rout="0.05")
    assert found["load_reg_mv_per_ma"] == [pytest.approx(0.05, rel=0.1)]
    assert found["line_reg_mv_per_v"] == [pytest.approx(3.0, rel=0.1)]
    assert found["vout_error_mv"] == [pytest.approx(5.0, rel=0.1)]
    assert found["load_reg_refused"] == [0] and found["line_reg_refused"] == [0]


# Each sensitivity in both senses gives the same magnitude
@pytest.mark.parametrize("line, rout", [("3m", "0.05"), ("-3m", "-0.05")])
def test_regulation_magnitudes(bench, line, rout):
    found = regulation(bench, line=line, rout=rout)
    assert found["line_reg_mv_per_v"] == [pytest.approx(3.0, rel=0.1)]
    assert found["load_reg_mv_per_ma"] == [pytest.approx(0.05, rel=0.1)]


# The larger error of the two loads, in either order
@pytest.mark.parametrize("vos, rout, expected", [("5m", "0.2", 5.0), ("-5m", "0.2", 7.0), ("5m", "-0.2", 7.0)])
def test_output_error_takes_larger(bench, vos, rout, expected):
    found = regulation(bench, vos=vos, rout=rout)
    assert found["vout_error_mv"] == [pytest.approx(expected, rel=0.02)]


def test_regulation_refuses_dropout(bench):
    found = regulation(bench, rout="3")
    assert found["load_reg_mv_per_ma"] == [REFUSED] and found["line_reg_mv_per_v"] == [REFUSED]
    assert found["vout_error_mv"] == [REFUSED]


# Output error just inside and just past the 20 mV bound
@pytest.mark.parametrize("vos, claimed", [("19.5m", True), ("20.5m", False), ("-19.5m", True), ("-20.5m", False)])
def test_regulation_output_bound(bench, vos, claimed):
    found = regulation(bench, vos=vos)
    assert (found["vout_error_mv"][0] < REFUSED) == claimed
    assert (found["line_reg_mv_per_v"][0] < REFUSED) == claimed


# M11, M8 and its cascode just above and just below VDSAT
@pytest.mark.parametrize("device, factor, claimed", [
    ("m11", 1.1, True), ("m11", 0.9, False), ("m8", 1.1, True), ("m8", 0.9, False), ("m8c", 1.1, True), ("m8c", 0.9, False)])
def test_regulation_saturation_bounds(bench, device, factor, claimed):
    nominal = regulation(bench, folder="nominal")
    vdsat = nominal[f"vdsat_{device}_v"][0]
    low = 0.2
    levels = {"m11": {"vo2_level": vdsat * factor},
              "m8": {"low_level": vdsat * factor},
              "m8c": {"vo1_level": low + vdsat * factor}}[device]
    found = regulation(bench, **levels)
    print(f"{device}: VDS {found[f'vds_{device}_v' if device != 'm11' else 'vo2_v'][0]:.4f} V against VDSAT {found[f'vdsat_{device}_v'][0]:.4f} V")
    assert (found["vout_error_mv"][0] < REFUSED) == claimed
    assert (found["line_reg_mv_per_v"][0] < REFUSED) == claimed


def psrr(bench, folder="run", **params):
    found = bench("psrr.sp", [MODEL], list(params.items()), folder=folder)
    print(f"{params}: 1k {found['psrr_1k_db']} 10k {found['psrr_10k_db']} 100k {found['psrr_100k_db']} "
          f"least {found['psrr_least_db']} at {found['psrr_least_hz']} Hz")
    return found


def high_pass_db(frequency, corner=1e6, coupling=1.0):
    """Attenuation of the model's first-order high-pass, by hand."""
    ratio = frequency / corner
    return -20 * math.log10(coupling * ratio / math.sqrt(1 + ratio ** 2))


# Supply rejection against the hand calculation
def test_psrr_known_values(bench):
    found = psrr(bench)
    for name, frequency in (("psrr_1k_db", 1e3), ("psrr_10k_db", 1e4), ("psrr_100k_db", 1e5)):
        assert found[name] == [pytest.approx(high_pass_db(frequency), rel=0.02)]
    assert found["psrr_10k_470p_db"] == [pytest.approx(high_pass_db(1e4), rel=0.02)]
    assert found["psrr_least_hz"] == [pytest.approx(1e7, rel=0.01)]
    assert found["psrr_least_db"] == [pytest.approx(high_pass_db(1e7), abs=0.01)]


def test_psrr_amplified_is_negative(bench):
    found = psrr(bench, coupling="2")
    assert found["psrr_least_db"] == [pytest.approx(high_pass_db(1e7, coupling=2.0), abs=0.01)]
    assert found["psrr_least_db"][0] < -5.9


# Rejection refused just past the operating-point bound
@pytest.mark.parametrize("vos, claimed", [("19.5m", True), ("20.5m", False)])
def test_psrr_output_bound(bench, vos, claimed):
    found = psrr(bench, vos=vos)
    assert (found["psrr_refused"] == [0]) == claimed
    assert (found["psrr_10k_db"][0] > 0) == claimed


# Quiescent current claimed only where VOUT regulates
@pytest.mark.parametrize("vos, claimed", [("19.5m", True), ("20.5m", False), ("-19.5m", True), ("-20.5m", False)])
def test_quiescent_output_bound(bench, vos, claimed):
    found = bench("quiescent.sp", [CASES / "supply_draw.spice"], [("vos", vos)])
    print(f"offset {vos}: iq_ua {found['iq_ua']}")
    assert (found["iq_ua"] == [pytest.approx(18.0, abs=0.01)]) == claimed
    assert (found["iq_ua"] == [REFUSED]) != claimed


# VOUT's move on a 0.3 V step of VIN in 1 us by hand: the model's high-pass with a time constant of 1 / (2 pi 1 MHz)
# passes tau * 0.3 V / 1 us * (1 - exp(-1 us / tau)) at the ramp's end, and the line sensitivity adds line * 0.3 V
@pytest.mark.parametrize("line", ["0", "10m"])
def test_line_step_by_hand(bench, line):
    found = psrr(bench, line=line)
    tau = 1 / (2 * math.pi * 1e6)
    hand = 1000 * (tau * 0.3 / 1e-6 * (1 - math.exp(-1e-6 / tau)) + float(line.replace("m", "e-3")) * 0.3)
    print(f"line {line}: VOUT up {found['line_step_up_mv'][0]:.2f} mV, down {found['line_step_down_mv'][0]:.2f} mV, by hand {hand:.2f} mV")
    assert found["line_step_up_mv"] == [pytest.approx(hand, rel=0.05)]
    assert found["line_step_down_mv"] == [pytest.approx(hand, rel=0.05)]


# Read VREF and the supply range from the deck's parameters, as the 3.3 V variant's corners set them: a bench that
# kept 1.4 V would read 400 mV of error, and one that kept the 0.3 V span would read the line twice over. The
# model's error at 3.3 V is its offset and 1.5 V of its line term, 5 + 3 x 1.5 = 9.5 mV
def test_regulation_reads_reference_and_range(bench):
    found = regulation(bench, vdd="3.3", vref="1.8", vin_low="3.0", vin_high="3.6", vos="5m", line="3m", rout="0.05")
    assert found["vout_error_mv"] == [pytest.approx(9.5, rel=0.02)]
    assert found["line_reg_mv_per_v"] == [pytest.approx(3.0, rel=0.1)]
    assert found["load_reg_refused"] == [0] and found["line_reg_refused"] == [0]
