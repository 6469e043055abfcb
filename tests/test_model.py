"""Loop model against hand-solved points, the probe and closed-loop transients"""

import math
from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from sneldo import model, operating, sizer, spice
from sneldo.design import load

# A point like the core's at 1 mA with 470 pF, with the paper's assumptions: no mirror pole, no gate-drain capacitor
BASE = model.Parameters(gm1=5.7e-6, ro1=8e8, co1=0.5e-12, gm2=3.4e-5, ro2=1.8e6, co2=0.3e-12, gmp=1.2e-2, rol=660.0,
                        col=0.17e-12, gf1=1.5e-5, gf2=1.5e-5, b1=0.99, b2=0.99, cc1=1.5e-12, cc2=1.5e-12, cm=0.5e-12,
                        cl=470e-12)


def describe(parameters):
    found = model.evaluate(parameters)
    print(f"zeros {parameters.gf1 / parameters.cc1:.3g} and {parameters.gf2 / parameters.cc2:.3g} rad/s: "
          f"exact {found['exact']['pm_deg']:.1f} deg {found['exact']['gm_db']:.1f} dB, "
          f"equation 15 {found['paper']['pm_deg']:.1f} deg {found['paper']['gm_db']:.1f} dB")
    return found


# Hand-solved point: with both zeros equal, equation 15 and the exact solution agree
def test_equal_zeros_agree():
    found = describe(BASE)
    assert found["exact"]["fc_hz"] == pytest.approx(found["paper"]["fc_hz"], rel=0.1)
    assert found["exact"]["pm_deg"] == pytest.approx(found["paper"]["pm_deg"], abs=5)


# Finding R1: with the zeros ten times apart, equation 15 overstates the margins
def test_zeros_apart_differ_as_r1_found():
    apart = replace(BASE, cc1=0.6e-12, cc2=6e-12, cm=2e-12)
    found = describe(apart)
    ratio = (apart.gf1 / apart.cc1) / (apart.gf2 / apart.cc2)
    assert ratio >= 9.9
    assert found["paper"]["pm_deg"] > found["exact"]["pm_deg"] + 5 or found["paper"]["gm_db"] > found["exact"]["gm_db"] + 5


def case_at(rol):
    return model.case(replace(BASE, rol=rol))


def boundary_rol(target):
    """The output resistance that puts omega_oL at a target frequency."""
    return 1 / (target * (BASE.col + BASE.cl + BASE.cm))


# Each case of Section IV, just across each boundary
def test_cases_across_boundaries():
    corners = model.corners(BASE)
    low = min(corners["w_o1"], corners["w_o21"])
    high = max(corners["w_o1"], corners["w_o21"])
    print(f"omega_o1 {corners['w_o1']:.3g}, omega_o2,1 {corners['w_o21']:.3g} rad/s")
    assert case_at(boundary_rol(low * 0.98)) == 1
    assert case_at(boundary_rol(low * 1.02)) == 2

    # Find A's unity-gain frequency at the upper boundary, then step across it
    upper = high
    for _ in range(60):
        parameters = replace(BASE, rol=boundary_rol(upper))
        values = model._values(parameters)
        import numpy as np
        w_ca = 2 * math.pi * model.unity_hz(model.paper_forms()["a"](*values, 2j * np.pi * model.SWEEP_HZ))
        if upper > w_ca:
            break
        upper *= 1.3
    print(f"upper boundary near {upper:.3g} rad/s")
    assert case_at(boundary_rol(upper * 1.05)) == 3
    assert case_at(boundary_rol(high * 1.02)) == 2


def test_bad_parameters_fail():
    with pytest.raises(model.ModelError, match="gm1"):
        model.evaluate(replace(BASE, gm1=0.0))
    with pytest.raises(model.ModelError, match="ro2"):
        model.evaluate(replace(BASE, ro2=float("nan")))


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in spice.corners() if corner.name == "tt")


def probe_and_model(tmp_path, corner, design_path, cells, iload, cload):
    """The stability bench and the model from the operating point, at one point of one netlist."""
    text = spice.deck(ROOT / "benches" / "stability.sp", [cells], corner, [("iload", iload), ("cload", cload)],
                      [ROOT / "cells" / "ldo_core.sizes.spice"])
    probe = spice.run(text, tmp_path / f"probe_{iload}_{cload}")
    devices, vout = operating.run_op(corner, iload, tmp_path / f"op_{iload}", [cells])
    design = load(design_path)
    parameters = operating.parameters(devices, vout, design, operating.number(iload), cload)
    return probe, model.evaluate_circuit(parameters, operating.circuit(devices, vout, design, operating.number(iload), cload))


# Finding R1: the exact model against the probe on ldo at 1 mA and 10 mA with 470 pF, within 1.5x
@pytest.mark.parametrize("iload", ["1m", "10m"])
def test_exact_model_against_probe(tmp_path, typical, iload):
    probe, found = probe_and_model(tmp_path, typical, ROOT / "designs" / "ldo.toml", ROOT / "cells" / "ldo.spice", iload, "470p")
    print(f"{iload}, 470p: probe {probe['fc_hz'][0] / 1e3:.1f} kHz {probe['pm_deg'][0]:.1f} deg; "
          f"exact {found['exact']['fc_hz'] / 1e3:.1f} kHz {found['exact']['pm_deg']:.1f} deg")
    assert 1 / 1.5 < found["exact"]["fc_hz"] / probe["fc_hz"][0] < 1.5
    assert 1 / 1.5 < found["exact"]["pm_deg"] / probe["pm_deg"][0] < 1.5


# Finding R10: the model's poles against the bench's closed-loop kick, on a loop that settles and one that oscillates
@pytest.mark.parametrize("design, cells, settles", [
    ("designs/ldo.toml", "cells/ldo.spice", True),
    ("tests/cases/first_cut.toml", "tests/cases/first_cut.spice", False)])
def test_poles_against_transient(tmp_path, typical, design, cells, settles):
    probe, found = probe_and_model(tmp_path, typical, ROOT / design, ROOT / cells, "1m", "10p")
    right_half = [entry for entry in found["poles"] if entry["right_half"]]
    listed = [f"{entry['hz'] / 1e6:.1f} MHz" for entry in right_half]
    print(f"{design}: kick rings on at {probe['ring_ratio_worst'][0]:.2f}; probe reads {180 + probe['ph_at_fc'][0]:.1f} deg; "
          f"poles in the right half-plane: {listed}")
    assert (probe["ring_ratio_worst"][0] < 0.1) == settles
    assert (not right_half) == settles


# The two sources of parameters agree at one point
#
# A listed miss until the fold current was cut to M3 and M4 at 7 um (case F12): with 9 um the tables' fixed node
# estimates put ro1 at 0.38 times the operating point's
def test_tables_against_operating_point(tmp_path, typical):
    design = load(ROOT / "designs" / "ldo.toml")
    devices, vout = operating.run_op(typical, "1m", tmp_path / "op")
    from_op = operating.parameters(devices, vout, design, 1e-3, "470p")
    spread, _ = sizer.reference_spread(design, [typical], tmp_path / "reference")
    biased = replace(design, ibias_ua=design.ibias_ua * spread["tt"])
    from_tables, circuit_tables = operating.from_tables(biased, "tt", typical.vdd, 1e-3, "470p")
    for name in ("gm1", "ro1", "co1", "gm2", "ro2", "co2", "gmp", "rol", "gf1", "gf2", "b1", "b2", "mirror_hz"):
        ratio = getattr(from_tables, name) / getattr(from_op, name)
        print(f"{name}: tables over operating point {ratio:.3f}")
        assert 0.5 < ratio < 2.0, name
    circuit_op = operating.circuit(devices, vout, design, 1e-3, "470p")
    exact_op = model.evaluate_circuit(from_op, circuit_op)["exact"]
    exact_tables = model.evaluate_circuit(from_tables, circuit_tables)["exact"]
    assert exact_tables["fc_hz"] == pytest.approx(exact_op["fc_hz"], rel=0.1)
    assert exact_tables["pm_deg"] == pytest.approx(exact_op["pm_deg"], abs=5)


def test_garbled_operating_point_fails():
    with pytest.raises(spice.SpiceError, match="no figure"):
        operating.read_op(spice.figures("op_vout = 1.4\nop_m1_id = 2.5e-07\n"))
    complete = "".join(f"op_{role.lower()}_{quantity} = 1e-6\n" for role in operating.DEVICES for quantity in operating.QUANTITIES)
    operating.read_op(spice.figures(complete + "op_vout = 1.4\n"))
    with pytest.raises(spice.SpiceError, match="printed as"):
        operating.read_op(spice.figures(complete + "op_vout = nan\n"))


def test_failed_operating_point_fails(tmp_path, typical):
    with pytest.raises(spice.SpiceError):
        operating.run_op(typical, "1m", tmp_path / "broken", [CASES / "supply_draw.spice"], [CASES / "bench_params.spice"])


# MC's capacitance in the model against the kit's gate capacitance of one finger at tt and 1.4 V
MOS_CAPACITOR = """
Vgate gate 0 1.4
Xfinger 0 gate 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}
.control
set noaskquit
op
let finger_cgg = @m.xfinger.msky130_fd_pr__nfet_01v8[cgg]
print finger_cgg
.endc
"""


def test_mos_capacitor_against_kit(tmp_path, typical):
    design = load(ROOT / "designs" / "ldo.toml")
    device = design.transistors["MC"]
    bench = tmp_path / "mos_capacitor.sp"
    bench.write_text(MOS_CAPACITOR)
    found = spice.run(spice.deck(bench, [], typical, [("w", device.w), ("l", device.l)]), tmp_path / "run")
    simulated = spice.value(found, "finger_cgg") * device.fingers
    print(f"MC in the model {operating.mos_capacitor(design) * 1e12:.2f} pF, from the kit {simulated * 1e12:.2f} pF")
    assert operating.mos_capacitor(design) == pytest.approx(simulated, rel=0.02)


# A design without MC adds nothing on VOUT
def test_no_mos_capacitor_adds_nothing():
    design = load(ROOT / "designs" / "ldo.toml")
    del design.transistors["MC"]
    assert operating.mos_capacitor(design) == 0.0
