"""Transistor flavours of the 3.3 V variant's netlists"""

import pytest

from conftest import ROOT
from sneldo import flavours
from sneldo.design import DesignError, load

VARIANT = ROOT / "cells" / "ldo_3v3"
NETLISTS = [VARIANT / f"{cell}.spice" for cell in ("ldo_core", "ldo_bias", "ldo")]


# Every transistor of the variant's three netlists is a 5 V device
def test_variant_netlists_pass():
    counts = flavours.check(NETLISTS)
    print(counts)
    assert list(counts.values()) == [32, 12, 44]


# One 1.8 V transistor in a copy of the core fails, named, in either flavour of the kit's 1.8 V devices
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_lvt"])
def test_one_thin_transistor_fails(tmp_path, flavour):
    text = NETLISTS[0].read_text()
    kind = "nfet" if flavour.startswith("n") else "pfet"
    changed = text.replace(f"sky130_fd_pr__{kind}_g5v0d10v5", f"sky130_fd_pr__{flavour}", 1)
    assert changed != text
    path = tmp_path / "ldo_core.spice"
    path.write_text(changed)
    with pytest.raises(flavours.FlavourError, match=rf"1 of 32 transistors .* {flavour}$"):
        flavours.check([path])


# The 1.4 V design's netlist fails as a whole
def test_thin_design_fails():
    with pytest.raises(flavours.FlavourError, match="33 of 33"):
        flavours.check([ROOT / "cells" / "ldo_core.spice"])


# A missing netlist, or one with no transistor, fails
def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(flavours.FlavourError, match="cannot read"):
        flavours.check([tmp_path / "ldo_core.spice"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt ldo_core VIN VSS\nR1 VIN VSS 1k\n.ends\n")
    with pytest.raises(flavours.FlavourError, match="no transistor"):
        flavours.check([empty])


# The design file refuses a low-threshold device, a short channel and mixed flavours in a 5 V design
@pytest.mark.parametrize("old, new, message", [
    ('[transistor.MKA]\n', '[transistor.MKA]\nmodel = "nfet_01v8_lvt"\n', "1.8 V device"),
    ('[transistor.MKS]\nw = 20.0\nl = 0.5', '[transistor.MKS]\nw = 20.0\nl = 0.35', "outside 0.5"),
    ('pmos = "pfet_g5v0d10v5"', 'pmos = "pfet_01v8"', "mix 1.8 V and 5 V"),
    ('vref = 1.8', 'vref = 3.2', "rise in that order"),
])
def test_variant_design_refusals(tmp_path, old, new, message):
    text = (ROOT / "designs" / "ldo_3v3.toml").read_text()
    assert old in text
    path = tmp_path / "ldo_3v3.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError, match=message):
        load(path)


# The variant's design file reads its reference and supply range; the 1.4 V one takes the defaults
def test_reference_and_range():
    variant, design = load(ROOT / "designs" / "ldo_3v3.toml"), load(ROOT / "designs" / "ldo.toml")
    assert (variant.vref, variant.vin_low, variant.vin_high) == (1.8, 3.0, 3.6)
    assert (design.vref, design.vin_low, design.vin_high) == (1.4, 1.65, 1.95)
    assert variant.nmos == "nfet_g5v0d10v5" and variant.transistors["MKA"].model == "nfet_g5v0d10v5"
