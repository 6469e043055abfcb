"""Sizing of the 3.3 V variant from its own cells, limits and tables"""

from pathlib import Path

import pytest

from conftest import ROOT
from sneldo import operating, sizer, spice
from sneldo.design import load

VARIANT = ROOT / "designs" / "ldo_3v3.toml"


# Each design finds its own cells and sign-off files
def test_views_of_each_design():
    assert sizer.views("designs/ldo.toml") == (Path("cells"), spice.LIMITS, spice.CONFIGURATION, sizer.CROSSINGS)
    assert sizer.views("designs/ldo_sized.toml")[0] == Path("cells")
    cells, limits, configuration, crossings = sizer.views("designs/ldo_3v3.toml")
    assert cells == Path("cells/ldo_3v3") and limits == Path("signoff/ldo_3v3.limits.toml")
    assert configuration == Path("signoff/ldo_3v3.toml") and crossings is None


# The model's operating point of the variant reads the 5 V tables: the pass device sits VIN - 1.8 V from its drain
def test_variant_operating_point_from_five_volt_tables():
    design = load(VARIANT)
    parameters, circuit = operating.from_tables(design, "tt", 3.3, 1e-3, "470p")
    plain = operating.from_tables(load(ROOT / "designs" / "ldo.toml"), "tt", 1.8, 1e-3, "470p")[0]
    print(f"variant gmp {parameters.gmp:.4g} S, 1.4 V design {plain.gmp:.4g} S")
    assert parameters.gmp > 0 and parameters.gmp != plain.gmp


# The first cut meets the quiescent current with the variant's cells, but no capacitor set holds its loop: the sizer
# names the binding constraint and writes nothing
def test_first_cut_refused(tmp_path):
    out, report = tmp_path / "ldo_3v3_sized.toml", tmp_path / "report.txt"
    with pytest.raises(sizer.SizingError, match=r"no capacitor set meets the constraints; the binding one is"):
        sizer.size(VARIANT, out, report, tmp_path / "work", progress=lambda text: None)
    assert not out.exists() and not report.exists()
