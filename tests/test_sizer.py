"""Sizer against hand-solved sizings, boundaries and bad inputs"""

import math
import shutil
from dataclasses import replace

import pytest

from conftest import ROOT
from sneldo import gmid, model, operating, sizer, spice
from sneldo.cli import main
from sneldo.design import DesignError, load

LIMITS = sizer.Limits(pm_deg=45, gm_db=10, iq_ua=20, area_um2=1e5, loads=("0", "10m"), cloads=("470p",),
                      stretch_cloads=("1n",))
SMALL = {"CC1": range(1, 3), "CC2": range(1, 7), "CM": range(1, 5), "CO1": range(1, 3)}


def found(fc_hz=1e5, pm_deg=60.0, gm_db=20.0, wp_over_wo22=0.5, worst_q=1.0, right_half=False, crossed=True):
    """Figures at one point, as the model gives them."""
    return {"exact": {"fc_hz": fc_hz, "pm_deg": pm_deg, "gm_db": gm_db, "crossed": crossed}, "case": 2,
            "wp_over_wo22": wp_over_wo22, "worst_q": worst_q, "right_half": right_half}


def synthetic(point, units):
    """A point whose crossover and phase margin follow Cc2 and Cm in a form that a hand calculation solves."""
    fc_scale, pm_base, pm_cc2, pm_cm = point
    total = units["CC2"] + units["CM"]
    figures = found(fc_hz=fc_scale / total, pm_deg=pm_base + pm_cc2 * units["CC2"] + pm_cm * units["CM"])
    return figures | {"broken": sizer.verdict(figures, LIMITS)}


def plate(units):
    """Plate area with Cc1 and Co1 dearer than the others, so that the tie goes to their least."""
    return 2 * units["CC1"] + units["CC2"] + units["CM"] + 2 * units["CO1"]


# Points A and B; by hand, 5 Cc2 + 2 Cm >= 21 and 4 Cc2 + 2 Cm >= 15 hold the 50 degrees, and the least
# Cc2 + Cm that does is Cc2 4, Cm 1, where B's crossover 500 kHz / 5 = 100 kHz is the worst
POINT_A = (600e3, 29.0, 5.0, 2.0)
POINT_B = (500e3, 35.0, 4.0, 2.0)


@pytest.mark.parametrize("order", ["A then B", "B then A"])
def test_finds_hand_solved_best(order):
    points = {("a", "0", "470p"): POINT_A, ("b", "0", "470p"): POINT_B}
    if order == "B then A":
        points = dict(reversed(list(points.items())))
    units, figures, evaluations = sizer.search(points, {}, synthetic, plate, 1e9, SMALL, progress=print)
    print(f"{order}: {units} after {evaluations} evaluations")
    assert units == {"CC1": 1, "CC2": 4, "CM": 1, "CO1": 1}
    assert min(figures[key]["exact"]["fc_hz"] for key in points) == pytest.approx(100e3)


# The worst point holds the choice, whichever comes first
@pytest.mark.parametrize("slow_first", [True, False])
def test_least_crossover_holds(slow_first):
    choices = {"CC1": [1], "CC2": [1, 2], "CM": [1], "CO1": [1]}

    def evaluate(point, units):
        # Set CC2 1 fast at one point and slow at the other
        fc = {("p", 1): 300e3, ("q", 1): 50e3, ("p", 2): 120e3, ("q", 2): 110e3}[(point, units["CC2"])]
        figures = found(fc_hz=fc)
        return figures | {"broken": None}

    points = {("p", "0", "470p"): "p", ("q", "0", "470p"): "q"}
    if not slow_first:
        points = dict(reversed(list(points.items())))
    units, _, _ = sizer.search(points, {}, evaluate, plate, 1e9, choices, progress=print)
    assert units["CC2"] == 2


def test_omega_p_boundary():
    below = sizer.verdict(found(wp_over_wo22=0.99), LIMITS)
    above = sizer.verdict(found(wp_over_wo22=1.01), LIMITS)
    print(f"omega_p/omega_o2,2 0.99: {below}; 1.01: {above}")
    assert below is None
    assert above == "omega_p above omega_o2,2"


# Move omega_p across omega_o2,2 on the paper forms by the second stage's output capacitance
def test_omega_p_boundary_on_model():
    base = model.Parameters(gm1=5.7e-6, ro1=8e8, co1=0.5e-12, gm2=3.4e-5, ro2=1.8e6, co2=0.3e-12, gmp=1.2e-2,
                            rol=660.0, col=0.17e-12, gf1=1.5e-5, gf2=1.5e-5, b1=0.99, b2=0.99, cc1=1.5e-12,
                            cc2=1.5e-12, cm=0.5e-12, cl=470e-12)
    ratio = lambda parameters: (lambda c: c["w_p"] / c["w_o22"])(model.corners(parameters))
    start = ratio(base)
    print(f"omega_p/omega_o2,2 at the base point {start:.3f}")

    # Scale Co2, which moves omega_o2,2 down, onto each side of the boundary
    results = {}
    for side, target in (("below", 0.98), ("above", 1.02)):
        low, high = 1e-15, 1e-10
        for _ in range(80):
            middle = math.sqrt(low * high)
            if ratio(replace(base, co2=middle)) < target:
                low = middle
            else:
                high = middle
        results[side] = ratio(replace(base, co2=math.sqrt(low * high)))
    print(f"below {results['below']:.3f}, above {results['above']:.3f}")
    assert results["below"] < 1 < results["above"]
    assert sizer.verdict(found(wp_over_wo22=results["below"]), LIMITS) is None
    assert sizer.verdict(found(wp_over_wo22=results["above"]), LIMITS) == "omega_p above omega_o2,2"


# Finding R2: a margin just inside and just past each guard band
@pytest.mark.parametrize("margin,inside,past", [
    ("pm_deg", 45 + sizer.PM_GUARD_DEG + 0.01, 45 + sizer.PM_GUARD_DEG - 0.01),
    ("gm_db", 10 + sizer.GM_GUARD_DB + 0.01, 10 + sizer.GM_GUARD_DB - 0.01),
])
def test_guard_bands(margin, inside, past):
    assert sizer.verdict(found(**{margin: inside}), LIMITS) is None
    broken = sizer.verdict(found(**{margin: past}), LIMITS)
    print(f"{margin} {past}: {broken}")
    assert broken is not None and ("phase" in broken if margin == "pm_deg" else "gain" in broken)


def test_no_crossing_is_broken():
    assert sizer.verdict(found(crossed=False), LIMITS) is not None


# Finding R10: a pole with Q just below and just above the bound
def test_q_bound():
    assert sizer.verdict(found(worst_q=model.Q_MAX - 0.01), LIMITS) is None
    assert "Q above" in sizer.verdict(found(worst_q=model.Q_MAX + 0.01), LIMITS)
    assert "right half-plane" in sizer.verdict(found(right_half=True), LIMITS)


# Finding R12: 19.5 uA under the ideal bias with 8 uA mirrored passes the limit once the reference spreads
def test_r12_rejects_mirrored_growth():
    corners = spice.corners()
    spread = {corner.name: 1.0 for corner in corners} | {"ff_hot": 1.41}
    fixed = {corner.name: 11.5 for corner in corners}
    ideal = sizer.quiescent(8.0, fixed, {name: 1.0 for name in spread})
    assert max(ideal.values()) == pytest.approx(19.5)
    sizer.check_quiescent(ideal, LIMITS)
    spread_iq = sizer.quiescent(8.0, fixed, spread)
    print(f"Iq with the spread at ff_hot {spread_iq['ff_hot']:.2f} uA")
    with pytest.raises(sizer.SizingError, match="ff_hot"):
        sizer.check_quiescent(spread_iq, LIMITS)


# Finding R4: just past the limit by 0.1 uA, and the spread of the reference from its resistor
def test_quiescent_just_past_limit():
    sizer.check_quiescent({"tt": 19.9, "ff_hot": 19.95}, LIMITS)
    with pytest.raises(sizer.SizingError, match="20.1"):
        sizer.check_quiescent({"tt": 19.9, "ff_hot": 20.1}, LIMITS)


def test_spread_follows_temperature_over_resistance():
    corners = spice.corners()
    resistance = {corner.name: 1000.0 for corner in corners} | {"ff_hot": 800.0}
    spread = sizer.spreads(corners, resistance)
    hot = next(corner for corner in corners if corner.name == "ff_hot")
    typical = next(corner for corner in corners if corner.name == "tt")
    assert spread["tt"] == pytest.approx(1.0)
    assert spread["ff_hot"] == pytest.approx((hot.temp + 273.15) / (typical.temp + 273.15) * 1.25)


# Finding R13: a 1 nF point that no set meets still lets the design be written, and is printed unmet
def test_r13_unmet_stretch_still_writes(tmp_path):
    points = {("a", "0", "470p"): POINT_A, ("b", "0", "470p"): POINT_B}
    stretch = {("a", "0", "1n"): (200e3, 0.0, 1.0, 1.0)}
    units, figures, _ = sizer.search(points, stretch, synthetic, plate, 1e9, SMALL, progress=print)
    assert figures[("a", "0", "1n")]["broken"] is not None
    design = load(ROOT / "designs" / "ldo.toml")
    out = tmp_path / "sized.toml"
    sizer.write_design(ROOT / "designs" / "ldo.toml", units, out, "test")
    assert load(out).capacitors["CC2"].units == 4
    text = sizer.format_report("designs/ldo.toml", out, units, figures, points, stretch,
                               {"tt": 12.0}, {"tt": 1.0}, 1, design, LIMITS)
    print(text)
    line = next(line for line in text.splitlines() if line.startswith("a ") and " 1n " in line)
    assert "stretch" in line and "unmet" in line


# An infeasible specification names its binding constraint
def test_infeasible_names_binding():
    strict = replace(LIMITS, pm_deg=89)
    evaluate = lambda point, units: (lambda f: f | {"broken": sizer.verdict(f, strict)})(found(pm_deg=60))
    with pytest.raises(sizer.SizingError, match="phase margin below 94 deg"):
        sizer.search({("a", "0", "470p"): None}, {}, evaluate, plate, 1e9, SMALL, progress=print)


def test_area_binds():
    with pytest.raises(sizer.SizingError, match="area"):
        sizer.search({("a", "0", "470p"): POINT_A}, {}, synthetic, plate, 1.0, SMALL, progress=print)


# Whole command: an infeasible limits file writes no design
def test_infeasible_writes_nothing(tmp_path, capsys):
    limits = tmp_path / "strict.limits.toml"
    limits.write_text(spice.LIMITS.read_text().replace("min = 45\nunit = \"deg\"\nat = {iload = [0, \"100u\", \"1m\", \"10m\"], cload = [\"10p\", \"470p\"]}",
                                                        "min = 89\nunit = \"deg\"\nat = {iload = [0, \"100u\", \"1m\", \"10m\"], cload = [\"10p\", \"470p\"]}"))
    assert "min = 89" in limits.read_text()
    out = tmp_path / "sized.toml"
    with pytest.raises(sizer.SizingError, match="binding one is"):
        sizer.size(ROOT / "designs" / "ldo.toml", out, tmp_path / "report.txt", tmp_path / "work", limits_path=limits)
    assert not out.exists()


def size_command(tmp_path, tables):
    """Run `sneldo size` with a tables folder; return its exit code and whether it wrote a design."""
    out = tmp_path / "sized.toml"
    code = main(["size", "designs/ldo.toml", "--out", str(out), "--work", str(tmp_path / "work"),
                 "--report", str(tmp_path / "report.txt"), "--tables", str(tables)])
    return code, out.exists()


def test_missing_table_fails(tmp_path, capsys):
    code, written = size_command(tmp_path, tmp_path / "empty")
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "sneldo:" in error and not written


def test_garbled_table_fails(tmp_path, capsys):
    tables = tmp_path / "tables"
    shutil.copytree(gmid.FOLDER, tables)
    target = tables / "nfet_01v8_tt.npz"
    target.write_bytes(target.read_bytes()[:1000])
    code, written = size_command(tmp_path, tables)
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "sneldo:" in error and not written


def test_garbled_design_fails(tmp_path, capsys):
    design = tmp_path / "garbled.toml"
    design.write_text("[capacitor.CC1\nunits = one\n")
    code = main(["size", str(design), "--out", str(tmp_path / "sized.toml"), "--work", str(tmp_path / "work"),
                 "--report", str(tmp_path / "report.txt")])
    assert code == 2
    assert not (tmp_path / "sized.toml").exists()


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text("[[spec]]\nname = \"phase_margin\"\n")
    with pytest.raises(sizer.SizingError, match="missing or garbled"):
        sizer.read_limits(limits)


# Second simulation: the sizer's Iq against the quiescent bench on the top cell's schematic at tt
#
# A listed miss since M3 and M4 at 7/8 um and M12 at 27/8 um mirror MBP's 2/8 um: their drains sit 0.2 V to 0.3 V
# below VIN, so they carry about 0.7 times the W/L ratio, and the estimate reads 16.9 uA against 14.6 uA, 16 % high
@pytest.mark.xfail(strict=True, reason="W/L ratios of the wide PMOS mirrors read about 1.4 times their currents")
def test_quiescent_estimate_against_bench(bench, tmp_path, typical):
    design = load(ROOT / "designs" / "ldo.toml")
    estimate = sizer.estimate_iq(design, [typical], tmp_path / "estimate")[0][typical.name]
    found = bench("quiescent.sp", [ROOT / "cells" / "ldo.spice"], includes=[ROOT / "cells" / "ldo_core.sizes.spice"])
    print(f"Iq at tt: sizer {estimate:.2f} uA, bench {found['iq_ua'][0]:.2f} uA")

    # Expect the estimate at or a little above the bench, within 15 %
    assert found["iq_ua"][0] <= estimate < 1.15 * found["iq_ua"][0]


# The guard bands cover what the tables' model reads above the committed probe report, point by point
#
# A listed miss since M12 grew to 27 um and M3 and M4 shrank to 7 um (case F12): at ff_hot the tables read the gain
# margin up to 6.5 dB above the probe, past the 5 dB guard; the phase margin stays within -3.4 to +1.7 degrees
@pytest.mark.xfail(strict=True, reason="tables read the gain margin at ff_hot up to 6.5 dB above the probe, past the guard")
def test_guards_cover_probe_report(tmp_path):
    design = load(ROOT / "designs" / "ldo.toml")
    corners = {corner.name: corner for corner in spice.corners()}
    spread, _ = sizer.reference_spread(design, list(corners.values()), tmp_path)
    lines = (ROOT / "doc" / "probe_report.txt").read_text().splitlines()
    rows = [line.split() for line in lines if line.split() and line.split()[0] in corners]
    assert len(rows) == 60, f"doc/probe_report.txt holds {len(rows)} points, not 60"

    # Compare the margins at each point of the report
    excess_pm, excess_gm = [], []
    for name, iload, cload, *columns in rows:
        biased = replace(design, ibias_ua=design.ibias_ua * spread[name])
        _, circuit = operating.from_tables(biased, name, corners[name].vdd, operating.number(iload), cload)
        found = model.margins(model.circuit_loop(circuit))
        excess_pm.append(found["pm_deg"] - float(columns[4]))
        excess_gm.append(found["gm_db"] - float(columns[8]))
    print(f"tables over probe: phase margin {min(excess_pm):+.1f} to {max(excess_pm):+.1f} deg, "
          f"gain margin {min(excess_gm):+.1f} to {max(excess_gm):+.1f} dB")
    assert max(excess_pm) < sizer.PM_GUARD_DEG and max(excess_gm) < sizer.GM_GUARD_DB


# The estimate takes the schematic's level at tt; a missing or dead operating point is refused
def test_calibration_scales_every_corner():
    scaled, factor = sizer.calibrated({"tt": 17.0, "ff_hot": 20.2}, 15.3)
    assert factor == pytest.approx(0.9)
    assert scaled["tt"] == pytest.approx(15.3) and scaled["ff_hot"] == pytest.approx(18.18)
    for dead in (0.0, -1.0, float("nan")):
        with pytest.raises(sizer.SizingError, match="no operating point"):
            sizer.calibrated({"tt": 17.0}, dead)


# Second simulation: the scaled estimate at ff_hot, the corner of finding R12, against the quiescent bench there
#
# A listed miss for the same cause: M12 carries 1.10 times its current at tt there and MBP 1.17 times, against the
# reference's 1.20, so the estimate scaled at tt reads 17.4 uA against 16.9 uA, 3 % high
@pytest.mark.xfail(strict=True, reason="the wide PMOS mirrors follow the reference's spread less than their W/L says")
def test_calibrated_estimate_against_bench_at_ff_hot(tmp_path):
    design = load(ROOT / "designs" / "ldo.toml")
    corners = {corner.name: corner for corner in spice.corners()}
    chosen = [corners["tt"], corners["ff_hot"]]
    estimate, _ = sizer.estimate_iq(design, chosen, tmp_path / "estimate")
    measured = sizer.schematic_iq_ua(corners["tt"], tmp_path / "supply", cells=[ROOT / "cells" / "ldo.spice"],
                                     includes=[ROOT / "cells" / "ldo_core.sizes.spice"])
    scaled, factor = sizer.calibrated(estimate, measured)
    text = spice.deck(ROOT / "benches" / "quiescent.sp", [ROOT / "cells" / "ldo.spice"], corners["ff_hot"],
                      includes=[ROOT / "cells" / "ldo_core.sizes.spice"])
    found = spice.value(spice.run(text, tmp_path / "bench"), "iq_ua")
    print(f"Iq at ff_hot: estimate {estimate['ff_hot']:.2f} uA, scaled by {factor:.3f} to {scaled['ff_hot']:.2f} uA, bench {found:.2f} uA")
    assert abs(scaled["ff_hot"] - found) < 0.03 * found


# Finding R19: the Iq check reads the crossings beside the corners, each once, and refuses a broken list
def test_iq_corners_add_the_crossings():
    names = [corner.name for corner in sizer.iq_corners()]
    print(f"Iq corners: {', '.join(names)}")
    assert names[:5] == [corner.name for corner in spice.corners()]
    assert {"ss_lowrc_hot", "ss_lowrc_cold", "ff_highrc_hot", "ff_highrc_hot_high", "sf_hot", "fs_cold"} <= set(names)
    assert len(names) == len(set(names)) == 13


def test_iq_corners_refuse_a_corner_twice(tmp_path):
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[corner]]\nname = "ff_hot"\nprocess = "ff"\nvdd = 1.95\ntemp = 85\nres = "low"\ncap = "low"\n')
    with pytest.raises(sizer.SizingError, match="ff_hot stands twice"):
        sizer.iq_corners(crossings_path=crossings)


def test_iq_corners_refuse_missing_or_garbled_crossings(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        sizer.iq_corners(crossings_path=tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        sizer.iq_corners(crossings_path=garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('name = "crossings"\n')
    with pytest.raises(spice.SpiceError, match="no corner"):
        sizer.iq_corners(crossings_path=empty)


# A crossing above the limit is refused by name, whichever order the corners come in
@pytest.mark.parametrize("crossing_first", [True, False])
def test_quiescent_refused_at_a_crossing(crossing_first):
    values = [("ss_lowrc_hot", 20.05), ("ff_hot", 18.3)]
    iq = dict(values if crossing_first else values[::-1])
    with pytest.raises(sizer.SizingError, match="20.1 uA at ss_lowrc_hot"):
        sizer.check_quiescent(iq, LIMITS)


# Second simulation: the sizer's IBIAS against the current into the core's MB0 in the top cell's operating point
TOP_IBIAS = """
Vin VIN 0 {vdd}
Vref VREF 0 1.4
Xdut VIN 0 VREF VOUT VOUT ldo
.control
set noaskquit
op
let top_ibias_ua = @m.xdut.xmb0.msky130_fd_pr__nfet_01v8[id] * 1e6
print top_ibias_ua
.endc
"""


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_lowrc_hot"])
def test_sizer_ibias_against_top_cell(tmp_path, name):
    design = load(ROOT / "designs" / "ldo.toml")
    corner = next(corner for corner in sizer.iq_corners() if corner.name == name)
    spread, _ = sizer.reference_spread(design, [corner], tmp_path / "sizer")
    estimate = design.ibias_ua * spread[name]
    lines = [f"* ldo IBIAS at {name}", spice.header(corner), f".include {ROOT / 'cells' / 'ldo_core.sizes.spice'}",
             f".include {ROOT / 'cells' / 'ldo.spice'}", TOP_IBIAS, ".end"]
    found = spice.value(spice.run("\n".join(lines) + "\n", tmp_path / "top"), "top_ibias_ua")
    print(f"IBIAS at {name}: sizer {estimate:.3f} uA, top cell {found:.3f} uA")
    assert abs(estimate - found) < 0.10 * found
