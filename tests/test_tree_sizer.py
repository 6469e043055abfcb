"""Bias tree sizer against its limits, made-up levels, hand calculations and bad inputs"""

import math
import re
import shutil

import pytest

from conftest import CASES, ROOT
from sneldo import gmid, mismatch, spice, tree, tree_sizer
from sneldo.cli import main

LIMITS = ROOT / "signoff" / "bias_tree.limits.toml"
TEMPLATE = CASES / "bias_tree_cascoded.toml"

# Chosen tree of the case, both cascodes, two groups, root 4 x 20 um, branch 32 x 8 um
CHOSEN = tree_sizer.Candidate(2, 4.0, 20.0, True, 32.0, 8.0, True)
CORNER_NAMES = ("tt", "ss_cold")

# Move a limit this fraction off the prediction
NEAR = 1e-6


@pytest.fixture
def one_size(monkeypatch):
    """Weigh only the chosen tree's sizes: four trees, with and without each cascode."""
    monkeypatch.setattr(tree_sizer, "GROUPS", (CHOSEN.groups,))
    monkeypatch.setattr(tree_sizer, "ROOT_W", (CHOSEN.root_w,))
    monkeypatch.setattr(tree_sizer, "ROOT_L", (CHOSEN.root_l,))
    monkeypatch.setattr(tree_sizer, "BRANCH_W", (CHOSEN.branch_w,))
    monkeypatch.setattr(tree_sizer, "BRANCH_L", (CHOSEN.branch_l,))


@pytest.fixture(scope="module")
def predicted():
    """The chosen tree's figures at the limits file's corners, and the limits."""
    limits, corners = tree_sizer.read_limits(LIMITS)
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), corners)
    figures, _, _ = predictor.predict(CHOSEN)
    print(f"predicted {figures}")
    return figures, limits


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in spice.corners(LIMITS)}


def with_max(tmp_path, row, value):
    """A copy of the limits file with one row's max moved."""
    blocks = LIMITS.read_text().split("[[spec]]")
    found = [index for index, block in enumerate(blocks) if f'name = "{row}"' in block]
    assert len(found) == 1, row
    blocks[found[0]], count = re.subn(r"^max = .*$", f"max = {value!r}", blocks[found[0]], flags=re.M)
    assert count == 1, row
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(blocks))
    return path


# Just inside a row's guarded limit the tree is chosen and written. Just past it no tree meets the row, the
# refusal names it, and nothing is written. The three lesser trees lack a cascode and miss line_sensitivity
@pytest.mark.parametrize("row", list(tree_sizer.ROWS))
@pytest.mark.parametrize("side", ["inside", "past"])
def test_row_limit_edge(tmp_path, one_size, predicted, row, side):
    figures, limits = predicted
    assert all(figures[name] <= tree_sizer.guard(name) * limit for name, limit in limits.items())
    factor = 1 + NEAR if side == "inside" else 1 - NEAR
    limit = figures[row] / tree_sizer.guard(row) * factor
    path = with_max(tmp_path, row, limit)
    out, report = tmp_path / "sized.toml", tmp_path / "report.txt"
    print(f"{row}: predicted {figures[row]:.6g}, guard {tree_sizer.guard(row)}, limit {limit:.8g} ({side})")

    if side == "inside":
        candidate, chosen, _, _ = tree_sizer.size(TEMPLATE, out, report, path)
        assert candidate == CHOSEN
        assert chosen[row] == pytest.approx(figures[row], rel=1e-12)
        written = tree.load(out)
        assert written.groups == CHOSEN.groups and written.root_cascoded and written.branch_cascoded
        assert written.transistors["MP"].total_w == CHOSEN.branch_w and written.transistors["MR"].l == CHOSEN.root_l
        assert f"| {row} | " in report.read_text()
    else:
        with pytest.raises(tree_sizer.TreeSizingError) as error:
            tree_sizer.size(TEMPLATE, out, report, path)
        print(f"  refused: {error.value}")
        assert f"no tree meets row {row}:" in str(error.value)
        assert not out.exists() and not report.exists()


def made_up_levels(table):
    """A Predictor.levels that answers from {(iref, supply, output): (root error, root compliance, branch error,
    branch compliance)}, with a flat default everywhere else."""

    def levels(self, candidate, corner, iref_ua, supply, output):
        root_error, root_compliance, branch_error, branch_compliance = table.get((iref_ua, supply, output),
                                                                                   (0.0, 0.6, 0.0, 0.6))
        return {"root": (root_error, root_compliance, 0.5), "branch": (branch_error, branch_compliance, 1.0)}

    return levels


# Two points at tt with unequal errors and compliances in each level. In the first order the root's worst error
# is 0.9 at A and the branch's 0.5 at B. The row takes |-0.45 - 0.5| = 0.95 at B, neither the sum of the levels'
# worst (1.4) nor the sum of magnitudes at A (1.2). The least compliances are root 0.15 at B and branch 0.2 at A.
# The second order swaps root and branch, the third the points' places
POINT_A = (0.9, 0.4, -0.3, 0.2)
POINT_B = (-0.45, 0.15, -0.5, 0.35)


def swap_levels(point):
    root_error, root_compliance, branch_error, branch_compliance = point
    return (branch_error, branch_compliance, root_error, root_compliance)


@pytest.mark.parametrize("larger", ["root", "branch"])
@pytest.mark.parametrize("places", ["A at 0.35 uA", "A at 0.7 uA"])
def test_worst_level_taken(monkeypatch, corners, larger, places):
    first, second = (POINT_A, POINT_B) if larger == "root" else (swap_levels(POINT_A), swap_levels(POINT_B))
    at_low, at_nominal = ((0.35, 1.8, 0.3), (0.7, 1.8, 1.0))
    table = {at_low: first, at_nominal: second} if places == "A at 0.35 uA" else {at_low: second, at_nominal: first}
    monkeypatch.setattr(tree_sizer.Predictor, "levels", made_up_levels(table))
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]])
    figures, levels, sigma = predictor.predict(CHOSEN)
    print(f"{larger} larger, {places}: {levels}, ratio {figures['output_ratio_error']:.3f}")

    expected = {"root": (0.9, 0.15), "branch": (0.5, 0.2)}
    if larger == "branch":
        expected = {"root": expected["branch"], "branch": expected["root"]}
    for name, (systematic, compliance) in expected.items():
        assert levels[name].systematic_pct == pytest.approx(systematic)
        assert levels[name].compliance_v == pytest.approx(compliance)
    assert figures["output_ratio_error"] == pytest.approx(0.95)

    # Add the nominal point's error to the mismatch row, B's 0.95 or A's 0.6
    nominal = 0.95 if places == "A at 0.35 uA" else 0.6
    assert figures["output_mismatch"] == pytest.approx(nominal + tree_sizer.MISMATCH_SIGMAS * sigma)
    assert figures["line_sensitivity"] == pytest.approx(0.0)


# A point where either level leaves saturation makes its row unmet, whichever level it is
@pytest.mark.parametrize("level", ["root", "branch"])
@pytest.mark.parametrize("where", ["ratio", "line"])
def test_negative_compliance_unmet(monkeypatch, corners, level, where):
    point = (0.1, -0.01, 0.1, 0.3) if level == "root" else (0.1, 0.3, 0.1, -0.01)
    key = (1.4, 1.8, 1.0) if where == "ratio" else (0.7, 1.95, 1.0)
    monkeypatch.setattr(tree_sizer.Predictor, "levels", made_up_levels({key: point}))
    figures, levels, _ = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]]).predict(CHOSEN)
    print(f"{level} at {key}: ratio {figures['output_ratio_error']}, line {figures['line_sensitivity']}")
    assert levels[level].compliance_v == pytest.approx(-0.01)
    if where == "ratio":
        assert figures["output_ratio_error"] == math.inf
    else:
        assert figures["line_sensitivity"] == math.inf and figures["output_ratio_error"] == pytest.approx(0.0)


# Line sensitivity by hand, a total of -0.05 % at 1.65 V and +0.1 % at 1.95 V changes by 0.5 %/V
def test_line_sensitivity_by_hand(monkeypatch, corners):
    table = {(0.7, 1.65, 0.3): (-0.02, 0.5, -0.03, 0.5), (0.7, 1.95, 0.3): (0.06, 0.5, 0.04, 0.5)}
    monkeypatch.setattr(tree_sizer.Predictor, "levels", made_up_levels(table))
    figures, _, _ = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]]).predict(CHOSEN)
    print(f"line {figures['line_sensitivity']:.4f} %/V")
    assert figures["line_sensitivity"] == pytest.approx(0.15 / 0.3)


# Two corners with unequal settling and overhead, the greater of each at a different corner, in both orders
@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
@pytest.mark.parametrize("slow", ["tt", "ss_cold"])
def test_greatest_corner_taken(monkeypatch, corners, order, slow):
    fast = "ss_cold" if slow == "tt" else "tt"
    settle = {slow: 12.0, fast: 5.0}
    overhead = {slow: 1.1, fast: 1.7}
    monkeypatch.setattr(tree_sizer.Predictor, "levels", made_up_levels({}))
    monkeypatch.setattr(tree_sizer.Predictor, "settle_us", lambda self, candidate, corner: settle[corner.name])
    monkeypatch.setattr(tree_sizer.Predictor, "overhead_ua", lambda self, candidate, corner: overhead[corner.name])
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners[name] for name in order])
    figures, _, _ = predictor.predict(CHOSEN)
    print(f"order {order}, slow at {slow}: settling {figures['settling']}, overhead {figures['overhead_current']}")
    assert figures["settling"] == 12.0
    assert figures["overhead_current"] == 1.7


class Hand:
    """Table lookups for a hand calculation: W in um, L past the tables' 8 um scaled as a long channel, so that
    the current and gm of the 8 um device fall by 8 / L and its capacitances rise by L / 8."""

    def __init__(self, device, corner):
        self.table = gmid.Table(device, corner)

    def diode(self, w, l, current):
        length, scale = min(l, 8.0), min(l, 8.0) / l
        first = self.table.vgs_for(length, 0.6, 0.0, current_per_um=current / (w * scale))
        return self.table.vgs_for(length, first, 0.0, current_per_um=current / (w * scale))

    def get(self, name, w, l, vgs, vds):
        length, scale = min(l, 8.0), min(l, 8.0) / l
        value = self.table.lookup(name, length, vgs, vds) * w
        return value * scale if name in ("id", "gm") else value / scale


def settle_by_hand(corner):
    """Settling of the chosen tree at one corner: 1 us ramp, then each gate slews half of the lesser of its VGS and
    ID/gm ln(ID / 1 pA), and settles 4.6 time constants C/gm."""
    current = 0.7e-6
    nmos, pmos = Hand("nfet_01v8", corner), Hand("pfet_01v8", corner)
    root_vgs = nmos.diode(4.0, 20.0, current)
    branch_vsg = pmos.diode(32.0, 8.0, current)

    # Load the root gate with MR0, MR1, MR2 and MNB, each group gate with its diode and four outputs
    root_c = 3 * nmos.get("cgg", 4.0, 20.0, root_vgs, root_vgs) + nmos.get("cgg", 0.5, 20.0, root_vgs, root_vgs)
    branch_c = 5 * pmos.get("cgg", 32.0, 8.0, branch_vsg, branch_vsg)
    total = 1e-6
    for capacitance, vgs, gm in ((root_c, root_vgs, nmos.get("gm", 4.0, 20.0, root_vgs, root_vgs)),
                                 (branch_c, branch_vsg, pmos.get("gm", 32.0, 8.0, branch_vsg, branch_vsg))):
        swing = 0.5 * min(vgs, current / gm * math.log(current / 1e-12))
        total += capacitance * swing / current + math.log(100) * capacitance / gm
    return total * 1e6


# Settling and overhead of the chosen tree at tt by hand, within 0.5 %
def test_settling_by_hand(corners):
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]])
    hand = settle_by_hand("tt")
    found = predictor.settle_us(CHOSEN, corners["tt"])
    print(f"settling at tt: predicted {found:.4f} us, by hand {hand:.4f} us")
    assert 5 < hand < 15
    assert found == pytest.approx(hand, rel=5e-3)


# Overhead by hand. Two group diodes carry IREF each, MNB (0.5 x 20 um at the root's VGS, 0.6 V) feeds MBP's diode
# (1 x 20 um), and MBQ (2 x 20 um) copies MBP's VSG at 0.6 V into the MBN stack
def test_overhead_by_hand(corners):
    current = 0.7e-6
    nmos, pmos = Hand("nfet_01v8", "tt"), Hand("pfet_01v8", "tt")
    root_vgs = nmos.diode(4.0, 20.0, current)
    feed = nmos.get("id", 0.5, 20.0, root_vgs, 0.6)
    vsg = pmos.diode(1.0, 20.0, feed)
    copy = pmos.get("id", 2.0, 20.0, vsg, 0.6)
    hand = (2 * current + feed + copy) * 1e6
    found = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]]).overhead_ua(CHOSEN, corners["tt"])
    print(f"overhead at tt: predicted {found:.4f} uA, by hand {hand:.4f} uA (feed {feed * 1e6:.4f}, copy {copy * 1e6:.4f})")
    assert feed < copy < current
    assert found == pytest.approx(hand, rel=5e-3)


# Area by hand in um2, fingers of (W + 1)(L + 1.2) with two dummies a matched row, times 1.4 for rings and routing
#   root 5 x 5 x 21.2 = 530, branch (8 x 2 x 5 + 4) x 5 x 9.2 = 3864
#   MRC 12 x 5 x 3.2 = 192, MPC 40 x 5 x 2.2 = 440
#   MNB 1.5 x 21.2 = 31.8, MBP 2 x 21.2 = 42.4, MBQ 3 x 21.2 = 63.6, MBN 2 x 1.5 x 21.2 = 63.6
def test_area_by_hand(corners):
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]])
    total, levels = predictor.area(CHOSEN)
    print(f"area {total:.2f} um2, levels {levels}")
    assert total == pytest.approx(1.4 * (530 + 3864 + 192 + 440 + 31.8 + 42.4 + 63.6 + 63.6))
    assert levels["root"] == pytest.approx(1.4 * (530 + 192))
    assert levels["branch"] == pytest.approx(1.4 * (3864 + 440))


# A root of 16 um takes MNB at 16 x 0.5 / 4 = 2 um (feed_size, which sized() writes and the overhead uses), so by
# hand the root is 20 x 5 x 21.2 = 2120 and MNB 3 x 21.2 = 63.6, the rest as above
def test_area_counts_feed_size(corners):
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]])
    wide = tree_sizer.Candidate(2, 16.0, 20.0, True, 32.0, 8.0, True)
    assert tree_sizer.feed_size(predictor.template, wide) == (2.0, 20.0)
    total, _ = predictor.area(wide)
    print(f"area with a 16 um root {total:.2f} um2")
    assert total == pytest.approx(1.4 * (2120 + 3864 + 192 + 440 + 63.6 + 42.4 + 63.6 + 63.6))


def sigma_by_hand(device, corner, w, l):
    """Sigma of a pair, in %, from the mismatch file's AVT and Abeta and gm/ID at the diode's point, 0.7 uA."""
    hand = Hand(device, corner)
    vgs = hand.diode(w, l, 0.7e-6)
    gm_id = hand.table.gm_id(min(l, 8.0), vgs, vgs)
    model = mismatch.load()[device]
    root_area = math.sqrt(w * l)
    return 100 * math.hypot(gm_id * model.avt_mv_um / 1000 / root_area, model.abeta_pct_um / 100 / root_area), gm_id


def test_sigma_by_hand(corners):
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["ss_cold"], corners["tt"]])
    found = predictor.sigma(CHOSEN)
    root, root_gm_id = sigma_by_hand("nfet_01v8", "tt", 4.0, 20.0)
    branch, branch_gm_id = sigma_by_hand("pfet_01v8", "tt", 32.0, 8.0)
    print(f"sigma root {found['root']:.4f} % (by hand {root:.4f}, gm/ID {root_gm_id:.2f}), "
          f"branch {found['branch']:.4f} % (by hand {branch:.4f}, gm/ID {branch_gm_id:.2f})")
    assert 5 < root_gm_id < 30 and 5 < branch_gm_id < 30
    assert found["root"] == pytest.approx(root, rel=2e-3)
    assert found["branch"] == pytest.approx(branch, rel=2e-3)
    _, _, total = predictor.predict(CHOSEN)
    assert total == pytest.approx(math.hypot(root, branch), rel=2e-3)


# A root four times the area has less sigma, whichever is weighed first. At the same current its gm/ID rises
# from about 11 to about 18, so the sigma falls by 1.3, not by the square root of the area, as the hand formula gives
@pytest.mark.parametrize("order", ["small first", "large first"])
def test_larger_root_smaller_sigma(corners, order):
    small = CHOSEN
    large = tree_sizer.Candidate(2, 16.0, 20.0, True, 32.0, 8.0, True)
    weighed = (small, large) if order == "small first" else (large, small)
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["tt"]])
    found = {candidate.root_w: predictor.sigma(candidate) for candidate in weighed}
    print(f"{order}: root sigma at 4 um {found[4.0]['root']:.4f} %, at 16 um {found[16.0]['root']:.4f} %")
    assert found[16.0]["root"] < found[4.0]["root"]
    for w in (4.0, 16.0):
        assert found[w]["root"] == pytest.approx(sigma_by_hand("nfet_01v8", "tt", w, 20.0)[0], rel=2e-3)
    assert found[16.0]["branch"] == found[4.0]["branch"]


# Refuse a limits file without the tt corner, where the mismatch row draws
def test_mismatch_row_without_typical_corner(monkeypatch, corners):
    table = {(0.7, corners["ss_cold"].vdd, 0.3): (0.4, 0.5, 0.3, 0.5)}
    monkeypatch.setattr(tree_sizer.Predictor, "levels", made_up_levels(table))
    predictor = tree_sizer.Predictor(tree.load(TEMPLATE), [corners["ss_cold"]])
    try:
        figures, _, sigma = predictor.predict(CHOSEN)
    except tree_sizer.TreeSizingError as error:
        print(f"refused: {error}")
        return
    print(f"output_mismatch {figures['output_mismatch']:.4f} %, of which sigma {tree_sizer.MISMATCH_SIGMAS * sigma:.4f} %")
    assert figures["output_mismatch"] == pytest.approx(0.7 + tree_sizer.MISMATCH_SIGMAS * sigma)


def without_row(tmp_path, row):
    blocks = LIMITS.read_text().split("[[spec]]")
    kept = [block for block in blocks if f'name = "{row}"' not in block]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(kept))
    return path


def garbled_tables(tmp_path):
    folder = tmp_path / "gmid"
    shutil.copytree(ROOT / "data" / "gmid", folder)
    table = folder / "nfet_01v8_tt.npz"
    raw = bytearray(table.read_bytes())
    raw[len(raw) // 2] ^= 0xFF
    table.write_bytes(bytes(raw))
    return {"tables": folder}


def garbled_design(tmp_path, old, new):
    text = TEMPLATE.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return {"design": path}


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


MODEL_WITHOUT_PFET = re.sub(r"\[device\.pfet_01v8\].*", "", (ROOT / "data" / "mismatch" / "sky130A.toml").read_text(), flags=re.S)


# Each missing or garbled input is refused with its reason, by the sizer and by the command line, writing nothing
@pytest.mark.parametrize("name, make, message", [
    ("missing design", lambda tmp_path: {"design": tmp_path / "none.toml"}, "cannot read"),
    ("design not TOML", lambda tmp_path: garbled_design(tmp_path, "groups = 2", "groups = = 2"), "not valid TOML"),
    ("design with an unknown key", lambda tmp_path: garbled_design(tmp_path, "outputs = 8", "outputs = 8\nmirrors = 2"),
     "unknown key mirrors"),
    ("three groups", lambda tmp_path: garbled_design(tmp_path, "groups = 2", "groups = 3"), "groups = 3 must divide"),
    ("root cascode without its bias", lambda tmp_path: garbled_design(
        tmp_path, "[transistor.MBQ]\nw = 2.0\nl = 20.0\n\n[transistor.MBN]\nw = 0.5\nl = 20.0\nseries = 2\n", ""),
     "(MBN, MBQ missing)"),
    ("missing table folder", lambda tmp_path: {"tables": tmp_path / "nothing"}, "cannot read the manifest"),
    ("table unlike its manifest", garbled_tables, "nfet_01v8_tt.npz: differs from the manifest"),
    ("missing mismatch file", lambda tmp_path: {"models": tmp_path / "none.toml"}, "cannot read the mismatch model"),
    ("mismatch file not TOML", lambda tmp_path: {"models": written(tmp_path, "model.toml", "avt = [1,\n")},
     "not a TOML file"),
    ("mismatch file without pfet", lambda tmp_path: {"models": written(tmp_path, "model.toml", MODEL_WITHOUT_PFET)},
     "no device pfet_01v8"),
    ("limits without settling", lambda tmp_path: {"limits": without_row(tmp_path, "settling")}, "no row settling"),
    ("limits not TOML", lambda tmp_path: {"limits": written(tmp_path, "limits.toml", "[[spec]\n")}, "cannot read the limits"),
    ("limits max not a number", lambda tmp_path: {"limits": with_max(tmp_path, "area", "10000")},
     "row area is not a bound"),
])
def test_bad_input_refused(tmp_path, capsys, one_size, name, make, message):
    inputs = {"design": TEMPLATE, "limits": LIMITS, "tables": gmid.FOLDER, "models": mismatch.FILE} | make(tmp_path)
    out, report = tmp_path / "sized.toml", tmp_path / "report.txt"

    # Refuse in the sizer
    with pytest.raises(tree_sizer.TreeSizingError) as error:
        tree_sizer.size(inputs["design"], out, report, inputs["limits"], inputs["tables"], inputs["models"])
    print(f"{name}: {error.value}")
    assert message in str(error.value)

    # Refuse on the command line
    capsys.readouterr()
    code = main(["size-tree", str(inputs["design"]), "--out", str(out), "--report", str(report), "--limits",
                 str(inputs["limits"]), "--tables", str(inputs["tables"]), "--mismatch", str(inputs["models"])])
    stderr = capsys.readouterr().err
    assert code == 2
    assert stderr.startswith("sneldo: ") and message in stderr
    assert not out.exists() and not report.exists()


# Refuse a max of true, which Python would take for 1
def test_boolean_limit_refused(tmp_path):
    path = with_max(tmp_path, "overhead_current", True)
    path.write_text(path.read_text().replace("max = True", "max = true"))
    with pytest.raises(tree_sizer.TreeSizingError) as error:
        tree_sizer.read_limits(path)
    print(f"refused: {error.value}")
