"""Design file loading"""

import re
import shutil
from pathlib import Path

import pytest

from sneldo.design import DesignError, load

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "ldo.toml"


def edited(tmp_path, old, new, count=1):
    """A copy of the design file with one edit."""
    text = DESIGN.read_text()
    assert old in text, f"test edit {old!r} not found"
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_default_design_loads():
    design = load(DESIGN)
    print(f"loaded {design.cell}: {len(design.transistors)} transistors, {len(design.capacitors)} capacitors")
    assert design.cell == "ldo_core"
    assert design.transistors["MP"].total_w == pytest.approx(300.0)
    assert design.capacitors["CC2"].farads == pytest.approx(10.51e-12, rel=0.01)
    assert design.capacitors["CM"].farads == pytest.approx(6.0e-12, rel=0.01)


# Bounds: a value just inside and just past each
@pytest.mark.parametrize("old, inside, outside", [
    ("[transistor.M1]\nw = 4.0", "[transistor.M1]\nw = 0.42", "[transistor.M1]\nw = 0.41"),
    ("[transistor.M1]\nw = 4.0", "[transistor.M1]\nw = 100.0", "[transistor.M1]\nw = 100.01"),
    ("[transistor.MP]\nw = 5.0\nl = 0.15", "[transistor.MP]\nw = 5.0\nl = 0.15", "[transistor.MP]\nw = 5.0\nl = 0.149"),
    ("[transistor.M12]\nw = 13.5\nl = 8.0", "[transistor.M12]\nw = 13.5\nl = 100.0", "[transistor.M12]\nw = 13.5\nl = 100.1"),
    ("fingers = 60", "fingers = 1", "fingers = 0"),
    ("fingers = 60", "fingers = 1000", "fingers = 1001"),
    ("[capacitor.CC1]\nw = 27.25", "[capacitor.CC1]\nw = 30.0", "[capacitor.CC1]\nw = 30.01"),
    ("[capacitor.CC1]\nw = 27.25", "[capacitor.CC1]\nw = 2.0", "[capacitor.CC1]\nw = 1.99"),
    ("units = 7", "units = 100", "units = 101"),
    ("units = 7", "units = 1", "units = 0"),
    ("segments = 5", "segments = 1", "segments = 0"),
    ("l = 65.0", "l = 0.5", "l = 0.49"),
    ("ibias_ua = 0.5", "ibias_ua = 100.0", "ibias_ua = 100.1"),
])
def test_bounds(tmp_path, old, inside, outside):
    print(f"inside: {inside!r}, outside: {outside!r}")
    load(edited(tmp_path, old, inside))
    with pytest.raises(DesignError, match="outside"):
        load(edited(tmp_path, old, outside))


def test_whole_numbers_and_types(tmp_path):
    with pytest.raises(DesignError, match="whole number"):
        load(edited(tmp_path, "fingers = 60", "fingers = 60.5"))
    with pytest.raises(DesignError, match="not a number"):
        load(edited(tmp_path, "units = 7", 'units = "7"'))
    with pytest.raises(DesignError, match="not a number"):
        load(edited(tmp_path, "units = 7", "units = true"))
    with pytest.raises(DesignError, match="nmos"):
        load(edited(tmp_path, 'nmos = "nfet_01v8"', 'nmos = "nokit_nfet"'))
    with pytest.raises(DesignError, match="type"):
        load(edited(tmp_path, 'type = "res_high_po_0p35"', 'type = "res_nokit"'))


def test_missing_and_unknown_entries(tmp_path):
    with pytest.raises(DesignError, match=r"M7\]: missing"):
        load(edited(tmp_path, "[transistor.M7]\nw = 4.0\nl = 8.0\n", ""))
    with pytest.raises(DesignError, match="unknown key M77"):
        load(edited(tmp_path, "[transistor.M7]", "[transistor.M77]"))
    with pytest.raises(DesignError, match="unknown key"):
        load(edited(tmp_path, "fingers = 60", "fingers = 60\nmultiplier = 2"))
    with pytest.raises(DesignError, match=r"CC1\]: missing"):
        load(edited(tmp_path, "[capacitor.CC1]\nw = 27.25\nl = 27.25\nunits = 1\n", ""))


def without(tmp_path, sections, text=None):
    """A copy of the design file without the sections that a pattern names; return its path and text."""
    text = re.sub(rf"\[(?:{sections})\]\n(?:\w+ = .*\n)+", "", DESIGN.read_text() if text is None else text)
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path, text


# The sink on VOUT, RK included, is present whole or not at all
def test_sink_whole_or_absent(tmp_path):
    path, _ = without(tmp_path, r"transistor\.MK\w|resistor\.RK")
    design = load(path)
    print(f"transistors without the sink: {len(design.transistors)}")
    assert not any(role.startswith("MK") for role in design.transistors) and "RK" not in design.resistors
    with pytest.raises(DesignError, match="sink is incomplete, MKS missing"):
        load(edited(tmp_path, "[transistor.MKS]\nw = 7.0\nl = 0.15\n", ""))
    with pytest.raises(DesignError, match="sink is incomplete, RK missing"):
        load(without(tmp_path, r"resistor\.RK")[0])


# The current reference and its start-up are present whole or not at all, the start-up only with the reference
def test_reference_and_startup_groups(tmp_path):
    path, without_startup = without(tmp_path, r"transistor\.MS\d")
    design = load(path)
    print(f"transistors without the start-up: {len(design.transistors)}")
    assert "MQ1" in design.transistors and not any(role.startswith("MS") for role in design.transistors)

    # Drop the CTAT branch, then the reference too
    path, without_ctat = without(tmp_path, r"transistor\.MT\d|resistor\.RT", without_startup)
    design = load(path)
    assert "RT" not in design.resistors and not any(role.startswith("MT") for role in design.transistors)
    path, _ = without(tmp_path, r"transistor\.MQ\d|resistor\.RQ", without_ctat)
    design = load(path)
    assert "RQ" not in design.resistors and not any(role.startswith("MQ") for role in design.transistors)

    # Refuse a part of a group, and the start-up alone
    with pytest.raises(DesignError, match="start-up is incomplete, MS3 missing"):
        load(edited(tmp_path, "[transistor.MS3]\nw = 0.42\nl = 8.0\n", ""))
    with pytest.raises(DesignError, match="current reference is incomplete, RQ missing"):
        load(edited(tmp_path, "[resistor.RQ]\ntype = \"res_high_po_0p35\"\nl = 46.5\nsegments = 12\n", ""))
    path, _ = without(tmp_path, r"transistor\.MQ\d|resistor\.RQ|transistor\.MT\d|resistor\.RT")
    with pytest.raises(DesignError, match="start-up MS1 to MS4 needs the current reference"):
        load(path)
    with pytest.raises(DesignError, match="CTAT branch is incomplete, RT missing"):
        load(edited(tmp_path, "[resistor.RT]\ntype = \"res_high_po_0p35\"\nl = 46.5\nsegments = 65\n", ""))
    path, _ = without(tmp_path, r"transistor\.MQ\d|resistor\.RQ|transistor\.MS\d")
    with pytest.raises(DesignError, match="CTAT branch MT0 to MT2 and RT needs the current reference"):
        load(path)


# A transistor may name only the low-threshold flavour of its own kind
def test_low_threshold_flavour(tmp_path):
    design = load(DESIGN)
    assert design.transistors["MT1"].model == "pfet_01v8_lvt" and design.transistors["MQ4"].model == "pfet_01v8"
    assert design.transistors["MKA"].model == "nfet_01v8_lvt" and design.transistors["MKT"].model == "nfet_01v8"
    with pytest.raises(DesignError, match="MT0.*is not 'nfet_01v8_lvt'"):
        load(edited(tmp_path, "[transistor.MT0]\nw = 7.5", "[transistor.MT0]\nmodel = \"pfet_01v8_lvt\"\nw = 7.5"))
    with pytest.raises(DesignError, match="MKP.*is not 'pfet_01v8_lvt'"):
        load(edited(tmp_path, "[transistor.MKP]\nmodel = \"pfet_01v8_lvt\"", "[transistor.MKP]\nmodel = \"nfet_01v8_lvt\""))
    with pytest.raises(DesignError, match="'pfet_01v8_hvt' is not"):
        load(edited(tmp_path, "model = \"pfet_01v8_lvt\"\nw = 2.0", "model = \"pfet_01v8_hvt\"\nw = 2.0"))


def test_cm_may_be_absent(tmp_path):
    text = re.sub(r"\[capacitor\.CM\]\n(?:\w+ = .*\n)+", "", DESIGN.read_text())
    path = tmp_path / "design.toml"
    path.write_text(text)
    design = load(path)
    print(f"capacitors without CM: {sorted(design.capacitors)}")
    assert "CM" not in design.capacitors


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text()[:400] + "\n[transistor.M1\nw = ")
    with pytest.raises(DesignError, match="not valid TOML"):
        load(path)
    path.write_text("")
    with pytest.raises(DesignError, match="section"):
        load(path)


def test_bad_design_writes_nothing(tmp_path):
    from sneldo import cli
    bad = edited(tmp_path, "fingers = 60", "fingers = 0")
    output = tmp_path / "out" / "ldo_core.tcl"
    assert cli.main(["layout-params", str(bad), str(output)]) == 2
    assert not output.exists()
    shutil.rmtree(tmp_path / "out", ignore_errors=True)
