"""The mismatch model against fresh ngspice draws, made-up points and hand calculations"""

import math

import pytest

from sneldo import mismatch

GOOD = "tests/cases/mismatch_small.toml"


# The committed model at one size and bias against a fresh draw of 100 instances with a seed the fit never saw.
# The spread of n = 100 samples has a relative standard error of 1 / sqrt(2 (n - 1)) = 7.1 %, so a ratio within
# 1.2 either way is 2.6 standard errors for a right model; a pair's sqrt(2) slipped in or out of the fit puts
# the ratio near 1.41 or 0.71, 4.9 standard errors out, which the bound catches. The seed is fixed, so the draw
# is the same on every run.
@pytest.mark.parametrize("device, vgs", [("nfet_01v8", 0.5), ("pfet_01v8", 1.1)])
def test_model_matches_fresh_draw(tmp_path, device, vgs):
    model = mismatch.load()[device]
    seed = 7001
    assert seed not in mismatch.SEEDS.values()
    point, = mismatch.measure(device, 2, 8, seed, tmp_path, vgs=(vgs,), count=100)
    ratio = model.sigma_pct(2, 8, point["gm_id"]) / point["sigma_pair_pct"]
    assert 1 / 1.2 < ratio < 1.2, f"{device} 2 x 8 um at VGS {vgs} V: fitted / drawn = {ratio:.3f}"


def test_deck_names_each_instance(typical):
    drawn = mismatch.deck("pfet_01v8", 2, 8, (0.9, 1.1), count=3, seed=5, corner=typical)
    assert "X2 d g 0 0 sky130_fd_pr__pfet_01v8 w=2 l=8" in drawn and "X3 " not in drawn
    assert "alter vg dc=-1.1" in drawn and "Vd d 0 -0.6" in drawn and ".option seed=5" in drawn
    assert "let i2 = abs(@m.x2.msky130_fd_pr__pfet_01v8[id])" in drawn and "gm0" not in drawn
    nominal = mismatch.deck("nfet_01v8", 2, 8, (0.5,), count=1, corner=typical)
    assert "let gm0 = abs(@m.x0.msky130_fd_pr__nfet_01v8[gm])" in nominal and "MC_MM_SWITCH=1" not in nominal


def made_up(avt, abeta):
    """Points of the exact Pelgrom law over sizes and gm/ID."""
    model = mismatch.Model("made_up", avt, abeta)
    return [{"w": w, "l": l, "gm_id": gm_id, "sigma_pair_pct": model.sigma_pct(w, l, gm_id)}
            for w, l in ((1, 2), (4, 4), (2, 16), (8, 8)) for gm_id in (25.0, 15.0, 8.0, 3.0, 1.0)]


def test_fit_recovers_made_up_model():
    found = mismatch.fit(made_up(6.0, 0.8))
    assert found.avt_mv_um == pytest.approx(6.0, rel=0.01)
    assert found.abeta_pct_um == pytest.approx(0.8, rel=0.01)


def test_fit_without_beta_term():
    found = mismatch.fit(made_up(8.5, 0.0))
    assert found.avt_mv_um == pytest.approx(8.5, rel=0.01)
    assert found.abeta_pct_um < 0.01


def test_fit_refuses_too_few_points():
    with pytest.raises(mismatch.MismatchError, match="cannot fit"):
        mismatch.fit(made_up(6.0, 0.8)[:1])


def test_load_reads_both_devices():
    models = mismatch.load(GOOD)
    assert models["nfet_01v8"] == mismatch.Model("nfet_01v8", 5.0, 0.5)
    assert models["pfet_01v8"] == mismatch.Model("pfet_01v8", 8.0, 0.8)
    committed = mismatch.load()
    assert set(committed) == set(mismatch.DEVICES)


@pytest.mark.parametrize("change, message", [
    (lambda text: "avt_mv_um = [5.0\nnot toml", "not a TOML file"),
    (lambda text: text.split("[device.pfet_01v8]")[0], "no device pfet_01v8"),
    (lambda text: text.replace("avt_mv_um = 5.0", "avt_mv_um = -5.0"), "must be positive"),
    (lambda text: text.replace("avt_mv_um = 8.0", "avt_mv_um = nan"), "not a finite number"),
    (lambda text: text.replace("abeta_pct_um = 0.5\n", ""), "no key 'abeta_pct_um'"),
    (lambda text: text.replace('kit_version = "', 'version = "'), "no key 'kit_version'"),
])
def test_load_refuses_bad_file(tmp_path, change, message):
    path = tmp_path / "bad.toml"
    path.write_text(change(open(GOOD).read()))
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.load(path)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.load(tmp_path / "absent.toml")


def test_sigma_by_hand():
    # 2 x 8 um: sqrt(W L) = 4 um; threshold 20 / V * 5 mV um / 4 um = 2.5 %, beta 1 % um / 4 um = 0.25 %
    model = mismatch.Model("nfet_01v8", 5.0, 1.0)
    assert model.sigma_pct(2, 8, 20) == pytest.approx(math.hypot(2.5, 0.25), rel=1e-12)


# The larger area gives the smaller spread whichever of the two is given first, and whether it is the wider or
# the longer of the two
@pytest.mark.parametrize("first, second", [((1, 2), (4, 4)), ((4, 4), (1, 2)), ((4, 4), (1, 20)), ((1, 20), (4, 4))])
def test_larger_area_smaller_sigma(first, second):
    model = mismatch.Model("nfet_01v8", 5.0, 0.5)
    sigmas = {size: model.sigma_pct(*size, 15.0) for size in (first, second)}
    larger, smaller = sorted((first, second), key=lambda size: size[0] * size[1], reverse=True)
    assert sigmas[larger] < sigmas[smaller]


@pytest.mark.parametrize("w, l, gm_id", [(0, 2, 10), (2, -1, 10), (2, 2, 0), (2, 2, math.nan), (2, 2, "10")])
def test_sigma_refuses_bad_input(w, l, gm_id):
    with pytest.raises(mismatch.MismatchError, match="must be a positive number"):
        mismatch.Model("nfet_01v8", 5.0, 0.5).sigma_pct(w, l, gm_id)
