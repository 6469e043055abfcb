"""Tree sizer predictions against signoff's draw and the bench"""

import math
import statistics
import sys
from pathlib import Path

import pytest

from sneldo import spice, tree, tree_sizer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import tree_draw  # noqa: E402

DRAW = ROOT / "tests" / "fixtures" / "tree_draw" / "outputs.csv"


@pytest.fixture(scope="module")
def predictor():
    limits, corners = tree_sizer.read_limits()
    return tree_sizer.Predictor(tree.load(ROOT / "designs" / "bias_tree.toml"), corners)


def committed_candidate():
    """The committed design as a candidate of the sizer."""
    design = tree.load(ROOT / "designs" / "bias_tree.toml")
    root, branch = design.transistors["MR"], design.transistors["MP"]
    return tree_sizer.Candidate(design.groups, root.total_w, root.l, design.root_cascoded, branch.total_w, branch.l,
                                design.branch_cascoded)


def drawn_errors(path=DRAW):
    lines = path.read_text().splitlines()
    assert lines[0] == "sample,output,error_1v_pct"
    return [float(line.split(",")[2]) for line in lines[1:]]


# One output's sigma against the 30-sample draw of signoff on the extracted cell, 240 outputs
def test_sigma_against_signoff_draw(predictor):
    predicted = math.hypot(*predictor.sigma(committed_candidate()).values())
    errors = drawn_errors()
    assert len(errors) == 240
    drawn = statistics.pstdev(errors)
    print(f"sigma of one output: predicted {predicted:.3f} %, drawn {drawn:.3f} %")

    # Allow 1.4 either way: 240 outputs of 60 root copies give sigma within about 10 %, and a factor of 2 falls outside
    assert 1 / 1.4 < predicted / drawn < 1.4


# Systematic error at 1.0 V against the bench at tt on the schematic
@pytest.mark.xfail(strict=True, reason="at tt both levels' errors are a few thousandths of a percent and cancel: "
                                       "the sizer predicts -0.0008 % and the schematic bench reads -0.0036 %, below what the "
                                       "tables' VDS grid resolves")
def test_systematic_at_one_volt_against_bench(predictor, bench):
    corner = next(corner for corner in spice.corners(tree_sizer.LIMITS) if corner.name == "tt")
    found = predictor.levels(committed_candidate(), corner, tree_sizer.NOMINAL_UA, corner.vdd, 1.0)
    predicted = found["root"][0] + found["branch"][0]
    figures = bench("tree.sp", [ROOT / "cells" / "bias_tree.spice"],
                    includes=(ROOT / "cells" / "ldo_core.sizes.spice",))
    measured = statistics.mean(figures["output_error_1v_pct"])
    print(f"systematic error at 1.0 V: predicted {predicted:.4f} %, bench {measured:.4f} %")
    assert predicted * measured > 0 and 1 / 1.5 < predicted / measured < 1.5


# The draw's reader refuses a missing, short or garbled sample
def test_draw_reader(tmp_path):
    folder = tmp_path / "spec" / "tree" / "tt_sample_1"
    folder.mkdir(parents=True)
    with pytest.raises(tree_draw.DrawError, match="missing"):
        tree_draw.table(tmp_path)
    (folder / "run.log").write_text("output_error_1v_pct = 0.5\n" * 7)
    with pytest.raises(tree_draw.DrawError, match="7 outputs"):
        tree_draw.table(tmp_path)
    (folder / "run.log").write_text("output_error_1v_pct = 0.5\n" * 7 + "output_error_1v_pct = nan%\n")
    with pytest.raises(tree_draw.DrawError, match="can't parse"):
        tree_draw.table(tmp_path)
    (folder / "run.log").write_text("".join(f"output_error_1v_pct = {value}\n" for value in range(8)))
    assert tree_draw.table(tmp_path).splitlines()[8] == "1,7,7"
    with pytest.raises(tree_draw.DrawError, match="no mismatch sample"):
        tree_draw.table(tmp_path / "empty")
