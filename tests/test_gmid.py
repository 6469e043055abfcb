"""gm/ID tables against ngspice and hand calculations"""

import math
import shutil
import tomllib

import numpy as np
import pytest

from sneldo import gmid, spice

UT_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture
def typical():
    return next(corner for corner in spice.corners() if corner.name == "tt")


def operating_point(tmp_path, corner, device, length, vgs, vds, vsb, width=gmid.WIDTH_UM):
    """An ngspice .op of one device: id, gm, gmbs and gds as magnitudes."""
    sign = -1 if device.startswith("pfet") else 1
    model = f"@m.x1.msky130_fd_pr__{device}"
    text = "\n".join([f"* {device} operating point", spice.header(corner),
                      f"X1 d g 0 b sky130_fd_pr__{device} w={width} l={length}",
                      f"Vd d 0 {sign * vds}", f"Vg g 0 {sign * vgs}", f"Vb b 0 {-sign * vsb}",
                      ".control", "op",
                      *(f"let op_{name} = abs({model}[{name}])" for name in ("id", "gm", "gmbs", "gds")),
                      "print op_id op_gm op_gmbs op_gds", ".endc", ".end"]) + "\n"
    found = spice.run(text, tmp_path / f"{device}_op")
    return {name: spice.value(found, f"op_{name}") for name in ("id", "gm", "gmbs", "gds")}


# A point between grid points in VGS, VDS and VSB, at a table length, against a second simulation; the 3.3 V
# variant's 5 V devices on their own grid
@pytest.mark.parametrize("device, length, vgs, vds, vsb, tolerance", [
    ("nfet_01v8", 0.5, 0.6125, 0.5, 0.15, 0.02), ("pfet_01v8", 0.5, 0.6125, 0.5, 0.15, 0.02),
    ("nfet_g5v0d10v5", 1.0, 1.225, 2.7, 0.25, 0.03), ("pfet_g5v0d10v5", 1.0, 1.225, 2.7, 0.25, 0.03)])
def test_interpolation_matches_operating_point(tmp_path, typical, device, length, vgs, vds, vsb, tolerance):
    table = gmid.Table(device, "tt")
    found = operating_point(tmp_path, typical, device, length, vgs, vds, vsb)
    for quantity, name in (("id", "id"), ("gm", "gm"), ("gds", "gds")):
        interpolated = table.lookup(quantity, length, vgs, vds, vsb) * gmid.WIDTH_UM
        print(f"{device} {quantity}: table {interpolated:.4e}, ngspice {found[name]:.4e}")
        assert interpolated == pytest.approx(found[name], rel=tolerance)


# Sweep one 5 V table into a folder that holds other tables: their entries stay in the manifest
def test_partial_build_keeps_other_tables(tmp_path, typical):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "manifest.toml").write_text((gmid.FOLDER / "manifest.toml").read_text())
    gmid.build(("pfet_g5v0d10v5",), [typical], folder, tmp_path / "work", workers=1, lengths=(1.0,))
    entries = tomllib.loads((folder / "manifest.toml").read_text())["table"]
    assert "pfet_01v8_tt.npz" in entries and "nfet_g5v0d10v5_ff_hot.npz" in entries
    assert entries["pfet_g5v0d10v5_tt.npz"]["sha256"] != tomllib.loads((gmid.FOLDER / "manifest.toml").read_text())["table"]["pfet_g5v0d10v5_tt.npz"]["sha256"]
    table = gmid.Table("pfet_g5v0d10v5", "tt", folder)
    assert table.axes[2][-1] == 3.6 and table.axes[0].tolist() == [1.0]


# Weak inversion: gm/ID from the table's own slope of ID, and against 1/(n UT)
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_weak_inversion_gm_id(device):
    table = gmid.Table(device, "tt")
    length, vds, vgs = 1.0, 0.6, 0.15
    slope = (math.log(table.lookup("id", length, vgs + 0.05, vds)) - math.log(table.lookup("id", length, vgs - 0.05, vds))) / 0.1
    n = 1 + table.lookup("gmb", length, vgs, vds) / table.lookup("gm", length, vgs, vds)
    gm_id = table.gm_id(length, vgs, vds)
    print(f"{device}: gm/ID {gm_id:.2f}, slope of ln ID {slope:.2f}, n {n:.3f}, 1/(n UT) {1 / (n * UT_27C):.2f}")
    assert gm_id == pytest.approx(slope, rel=0.02)
    assert gm_id == pytest.approx(1 / (n * UT_27C), rel=0.10)


# Finding R3: a cascode's source conductance gm + gmb + gds, M6 at 0.4 uA and VSB = 0.3 V
def test_cascode_source_conductance(tmp_path, typical):
    table = gmid.Table("pfet_01v8", "tt")
    width, length, vds, vsb, current = 4.0, 0.5, 0.7, 0.3, 0.4e-6
    vgs = table.vgs_for(length, vds, vsb, current_per_um=current / width)
    source = sum(table.lookup(name, length, vgs, vds, vsb) for name in ("gm", "gmb", "gds")) * width
    found = operating_point(tmp_path, typical, "pfet_01v8", length, vgs, vds, vsb, width=width)
    measured = found["gm"] + found["gmbs"] + found["gds"]
    print(f"VGS {vgs:.4f} V: table gf {source:.4e} S, ngspice gf {measured:.4e} S at {found['id']:.4e} A; "
          f"gf/gm {measured / found['gm']:.3f}")
    assert found["id"] == pytest.approx(current, rel=0.05)
    assert source == pytest.approx(measured, rel=0.05)


# A small slice rebuilt now against the committed table
def test_rebuilt_slice_matches(tmp_path, typical):
    table = gmid.Table("nfet_01v8", "tt")
    vgs, vds, vsb = gmid.VGS_V[8:30], gmid.VDS_V[2:4], gmid.VSB_V[:2]
    block = gmid.simulate("nfet_01v8", typical, 1.0, tmp_path / "slice", vgs, vds, vsb)
    worst = 0.0
    for quantity in ("id", "gm", "gds", "cgg", "vth"):
        for i, gate in enumerate(vgs):
            for j, drain in enumerate(vds):
                for k, bulk in enumerate(vsb):
                    fresh = block[quantity][i, j, k] / (gmid.WIDTH_UM if quantity in gmid.PER_WIDTH else 1)
                    worst = max(worst, abs(table.lookup(quantity, 1.0, gate, drain, bulk) / fresh - 1))
    print(f"worst relative difference over the slice: {worst:.2e}")
    assert worst < 0.005


@pytest.mark.parametrize("axis, inside, outside", [
    ("length", 0.15, 0.149), ("length", 8.0, 8.01), ("vgs", 0.0, -0.001), ("vgs", 1.8, 1.801),
    ("vds", 0.05, 0.049), ("vds", 1.8, 1.801), ("vsb", 0.0, -0.001), ("vsb", 0.9, 0.901)])
def test_query_past_each_edge_fails(axis, inside, outside):
    table = gmid.Table("nfet_01v8", "tt")
    point = {"length": 1.0, "vgs": 0.6, "vds": 0.6, "vsb": 0.3}
    table.lookup("id", **(point | {axis: inside}))
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.lookup("id", **(point | {axis: outside}))


def test_length_between_table_lengths_fails():
    table = gmid.Table("nfet_01v8", "tt")
    with pytest.raises(gmid.GmidError, match="not one of the table's lengths"):
        table.lookup("id", 1.5, 0.6, 0.6, 0.3)


def test_unreachable_target_fails():
    table = gmid.Table("nfet_01v8", "tt")
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.at_gm_id(80, 1.0, 0.6)
    with pytest.raises(gmid.GmidError, match="no quantity"):
        table.lookup("beta", 1.0, 0.6, 0.6)


def copy_tables(tmp_path):
    folder = tmp_path / "gmid"
    shutil.copytree(gmid.FOLDER, folder)
    return folder


def test_missing_table_fails(tmp_path):
    folder = copy_tables(tmp_path)
    (folder / "nfet_01v8_tt.npz").unlink()
    with pytest.raises(gmid.GmidError, match="cannot read"):
        gmid.Table("nfet_01v8", "tt", folder)
    (folder / "manifest.toml").unlink()
    with pytest.raises(gmid.GmidError, match="manifest"):
        gmid.Table("pfet_01v8", "tt", folder)


def test_truncated_or_garbled_table_fails(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "nfet_01v8_tt.npz"
    path.write_bytes(path.read_bytes()[:1000])
    with pytest.raises(gmid.GmidError, match="truncated, garbled or stale"):
        gmid.Table("nfet_01v8", "tt", folder)
    (folder / "manifest.toml").write_text("[table\ngarbled = ")
    with pytest.raises(gmid.GmidError, match="cannot read the manifest"):
        gmid.Table("pfet_01v8", "tt", folder)


def test_table_with_bad_values_fails(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "pfet_01v8_tt.npz"
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["gm"] = arrays["gm"][:, :, :4]
    np.savez_compressed(path, **arrays)
    manifest = (folder / "manifest.toml").read_text()
    entry = manifest.split('[table."pfet_01v8_tt.npz"]')[1]
    old = entry.split('sha256 = "')[1].split('"')[0]
    import hashlib
    (folder / "manifest.toml").write_text(manifest.replace(old, hashlib.sha256(path.read_bytes()).hexdigest()))
    with pytest.raises(gmid.GmidError, match="gm has shape"):
        gmid.Table("pfet_01v8", "tt", folder)


def test_unknown_device_or_corner_fails():
    assert not gmid.kit_has("nokit_nfet")
    with pytest.raises(gmid.GmidError, match="no device sky130_fd_pr__nokit_nfet"):
        gmid.build(devices=["nokit_nfet"], folder="build/never")
    with pytest.raises(gmid.GmidError, match="no table"):
        gmid.Table("nfet_01v8", "nokit_corner")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SpiceError, match="not installed"):
        gmid.kit_has("nfet_01v8")
