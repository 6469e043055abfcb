"""Loop model of indirect-direct nested Miller compensation

Limpisawas and Wattanapanitch, Section III and the Appendix: the paper's graphical forms (equations 1 to 16)
beside an exact solution of the node equations (3) to (5) for the circuit as built, which returns Cc1's current
to Vo1 through the M7 and M8 mirror (so with the opposite sign to equation 3), and adds Co1, the second stage's
M10 and M11 mirror pole and the pass device's gate-drain capacitance.
"""

import math
from dataclasses import dataclass, fields, replace
from functools import lru_cache

import numpy as np
import sympy as sp

# Bound on the Q of any pole of L(s), shared with the sizer: the landed core's kicks settle with a pair of Q 3.2
# at 56 MHz (ss_cold, 1 mA, 10 pF), and the first cut, whose kicks grow, has its pair in the right half-plane
Q_MAX = 4.0

# Frequencies of the sweep, as the stability bench's
SWEEP_HZ = np.logspace(-2, 9, 40 * 11 + 1)


class ModelError(Exception):
    """Parameters that the model can't evaluate."""


@dataclass(frozen=True)
class Parameters:
    """Small-signal parameters of Figure 3, in SI units; cl is the load capacitor beside col."""
    gm1: float
    ro1: float
    co1: float
    gm2: float
    ro2: float
    co2: float
    gmp: float
    rol: float
    col: float
    gf1: float
    gf2: float
    b1: float
    b2: float
    cc1: float
    cc2: float
    cm: float
    cl: float
    mirror_hz: float = math.inf
    cgdp: float = 0.0

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
                raise ModelError(f"parameter {item.name} = {value!r} is not a number of at least 0")
        for name in ("gm1", "ro1", "gm2", "ro2", "gmp", "rol", "gf1", "gf2", "cc1", "cc2", "mirror_hz"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be above 0")
        return self


S = sp.symbols("s")
SYMBOLS = {item.name: sp.symbols(item.name, positive=True) for item in fields(Parameters)}


def _symbols(*names):
    return [SYMBOLS[name] for name in names]


@lru_cache(maxsize=None)
def paper_forms():
    """Lambdified forms of equations 9, 10 and 12 to 16, in terms of the parameters and s."""
    gm1, ro1, co1, gm2, ro2, co2, gmp, rol, col, gf1, gf2, b1, b2, cc1, cc2, cm, cl = _symbols(
        "gm1", "ro1", "co1", "gm2", "ro2", "co2", "gmp", "rol", "col", "gf1", "gf2", "b1", "b2", "cc1", "cc2", "cm", "cl")
    cload = col + cl

    # Corner frequencies (10) and gains (14)
    corners = {
        "a_ol": gm1 * ro1 * gm2 * ro2 * gmp * rol,
        "w_o1": 1 / (ro1 * (co1 + cm)),
        "w_o21": gf1 / (cc1 + gf1 * ro2 * (cc1 + co2)),
        "w_o22": (1 + gf1 * ro2 * (1 + co2 / cc1)) / (ro2 * co2),
        "w_ol": 1 / (rol * (cload + cm)),
        "k_major": gm1 / (b2 * (cc2 + cm / b2)),
        "k_minor": gmp * rol / b1 * gm1 / cc1,
        "w_major": gf2 / ((cm / b2) * cc2 / (cm / b2 + cc2)),
        "w_z1": gf1 / cc1,
        "w_z2": gf2 / cc2,
    }
    k_major, k_minor, w_major, w_ol = corners["k_major"], corners["k_minor"], corners["w_major"], corners["w_ol"]
    first = w_major * (1 + k_major / k_minor)
    second = w_ol * (1 + k_minor / k_major)
    corners["w_p"] = first * second / (first + second)
    corners["k_parallel"] = k_major * k_minor / (k_major + k_minor)

    # A(s) of (9), 1/beta(s) of (15) with one shared zero, and L(s) of (7)
    a = corners["a_ol"] * (1 + S * cc1 / gf1) / ((1 + S / corners["w_o1"]) * (1 + S / corners["w_o21"])
                                                 * (1 + S / corners["w_o22"]) * (1 + S / w_ol))
    w_z = corners["w_z1"]
    inverse_beta = corners["k_parallel"] / S * (1 + S / w_z) / (1 + S / corners["w_p"])
    loop = a * inverse_beta / (a + inverse_beta)
    names = list(SYMBOLS)
    arguments = [SYMBOLS[name] for name in names]
    return {
        "corners": {key: sp.lambdify(arguments, value, "numpy") for key, value in corners.items()},
        "a": sp.lambdify(arguments + [S], a, "numpy"),
        "inverse_beta": sp.lambdify(arguments + [S], inverse_beta, "numpy"),
        "loop": sp.lambdify(arguments + [S], loop, "numpy"),
        "names": names,
    }


@lru_cache(maxsize=None)
def exact_form():
    """Numerator and denominator coefficients of the exact L(s) = Vout / Ve, from the node equations."""
    gm1, ro1, co1, gm2, ro2, co2, gmp, rol, col, gf1, gf2, b1, b2, cc1, cc2, cm, cl, mirror_hz, cgdp = _symbols(
        "gm1", "ro1", "co1", "gm2", "ro2", "co2", "gmp", "rol", "col", "gf1", "gf2", "b1", "b2", "cc1", "cc2", "cm", "cl",
        "mirror_hz", "cgdp")

    # Admittances into the current buffers through Cc1 and Cc2 (1), and the mirror's pole on gm2
    y_a1 = S * cc1 * gf1 / (gf1 + S * cc1)
    y_a2 = S * cc2 * gf2 / (gf2 + S * cc2)
    # The symbol mirror_hz carries the mirror's time constant here, 0 where there is no pole (see _values)
    gm2_s = gm2 / (1 + S * mirror_hz)

    # Write KCL at Vo1, Vo2 and Vout with the error Ve as input; Cc1's current reaches Vo1 through the mirror, inverted
    matrix = sp.Matrix([
        [1 / ro1 + S * (co1 + cm), b1 * y_a1, -(b2 * y_a2 + S * cm)],
        [-gm2_s, 1 / ro2 + S * co2 + y_a1 + S * cgdp, -S * cgdp],
        [-S * cm, gmp - S * cgdp, 1 / rol + S * (col + cl) + y_a2 + S * cm + S * cgdp],
    ])
    source = sp.Matrix([-gm1, 0, 0])
    vout = matrix.LUsolve(source)[2]
    numerator, denominator = sp.fraction(sp.cancel(sp.together(vout)))
    arguments = [SYMBOLS[name] for name in SYMBOLS]
    coefficients = [sp.lambdify(arguments, coefficient, "numpy") for coefficient in sp.Poly(numerator, S).all_coeffs()]
    poles = [sp.lambdify(arguments, coefficient, "numpy") for coefficient in sp.Poly(denominator, S).all_coeffs()]
    return coefficients, poles


def _values(parameters):
    """The parameters in the symbols' order, the mirror's pole as its time constant."""
    parameters.check()
    values = {name: float(getattr(parameters, name)) for name in SYMBOLS}
    values["mirror_hz"] = 0.0 if math.isinf(values["mirror_hz"]) else 1 / (2 * math.pi * values["mirror_hz"])
    return list(values.values())


def exact_polynomials(parameters):
    """(numerator, denominator) coefficient arrays of the exact L(s), highest power first, scaled to a monic denominator."""
    values = _values(parameters)
    numerator_functions, denominator_functions = exact_form()
    numerator = np.array([function(*values) for function in numerator_functions], dtype=float)
    denominator = np.array([function(*values) for function in denominator_functions], dtype=float)
    if not np.all(np.isfinite(numerator)) or not np.all(np.isfinite(denominator)):
        raise ModelError("the exact loop gain is not finite for these parameters")

    # Drop the leading powers that vanish, such as those of a mirror with no pole
    scale = max(np.max(np.abs(denominator)), 1e-300)
    while denominator.size > 1 and abs(denominator[0]) <= 1e-300 * scale:
        denominator = denominator[1:]
    if denominator[0] == 0:
        raise ModelError("the exact loop gain has no denominator for these parameters")
    numerator = np.trim_zeros(numerator, "f") if np.any(numerator) else numerator
    return numerator / denominator[0], denominator / denominator[0]


def exact_loop(parameters, frequency_hz=SWEEP_HZ):
    """The exact L(j omega) at each frequency."""
    numerator, denominator = exact_polynomials(parameters)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def paper_loop(parameters, frequency_hz=SWEEP_HZ):
    """The paper's L(j omega) from equations 7, 9 and 15."""
    values = _values(parameters)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return np.asarray(paper_forms()["loop"](*values, s), dtype=complex)


def corners(parameters):
    """Corner frequencies in rad/s, gains and the paper's omega_p and omega_z (equations 10, 14 and 16)."""
    values = _values(parameters)
    return {key: float(function(*values)) for key, function in paper_forms()["corners"].items()}


def poles(parameters, q_max=Q_MAX):
    """Poles of the exact L(s), the closed-loop poles of the compensation loop, with a flag for each bad one."""
    _, denominator = exact_polynomials(parameters)
    found = []
    for root in np.roots(denominator):
        if abs(root) < 1e-12:
            continue
        right_half = root.real >= 0
        q = abs(root) / (2 * abs(root.real)) if root.real != 0 else math.inf
        found.append({"pole": complex(root), "hz": abs(root) / (2 * math.pi), "q": q,
                      "right_half": bool(right_half), "bad": bool(right_half or q > q_max)})
    return sorted(found, key=lambda entry: entry["hz"])


def margins(loop, frequency_hz=SWEEP_HZ):
    """Crossover, phase margin and gain margin of a loop gain sampled on a sweep, as the stability bench reads them."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise ModelError("the loop is not negative feedback at the bottom of the sweep")
    below = np.flatnonzero(magnitude < 0)
    if magnitude[0] <= 0 or below.size == 0:
        return {"fc_hz": 0.0, "pm_deg": 0.0, "gm_db": 0.0, "crossed": False}

    # Interpolate the first downward crossing in log frequency
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_fc = math.log10(frequency_hz[index - 1]) + fraction * (math.log10(frequency_hz[index]) - math.log10(frequency_hz[index - 1]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    under = np.flatnonzero(phase < -180)
    if under.size:
        at = under[0]
        share = (phase[at - 1] + 180) / (phase[at - 1] - phase[at])
        gain_margin = -(magnitude[at - 1] + share * (magnitude[at] - magnitude[at - 1]))
    else:
        gain_margin = -magnitude[-1]
    return {"fc_hz": 10 ** log_fc, "pm_deg": 180 + phase_at, "gm_db": gain_margin, "crossed": True}


def unity_hz(transfer, frequency_hz=SWEEP_HZ):
    """The first frequency where a transfer function's magnitude falls through 1, or 0."""
    magnitude = np.abs(transfer)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        return 0.0
    index = below[0]
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = low / (low - high)
    return 10 ** (math.log10(frequency_hz[index - 1]) + fraction * math.log10(frequency_hz[index] / frequency_hz[index - 1]))


def case(parameters):
    """The case of Section IV: 1 where omega_oL lies below omega_o1 and omega_o2,1, 3 where it lies above both
    and above A's unity-gain frequency, 2 between."""
    found = corners(parameters)
    values = _values(parameters)
    s = 2j * np.pi * SWEEP_HZ
    w_ca = 2 * math.pi * unity_hz(np.asarray(paper_forms()["a"](*values, s), dtype=complex))
    if found["w_ol"] < min(found["w_o1"], found["w_o21"]):
        return 1
    if found["w_ol"] > max(found["w_o1"], found["w_o21"], w_ca):
        return 3
    return 2


def evaluate(parameters):
    """Everything the report prints for one point."""
    exact = margins(exact_loop(parameters))
    paper = margins(paper_loop(parameters))
    found = corners(parameters)
    pole_list = poles(parameters)
    return {"case": case(parameters), "wp_over_wo22": found["w_p"] / found["w_o22"],
            "exact": exact, "paper": paper, "poles": pole_list,
            "bad_poles": [entry for entry in pole_list if entry["bad"]], "corners": found}


def with_load(parameters, **changes):
    """The same parameters with some replaced, such as another cl."""
    return replace(parameters, **changes)


# Nodes of the circuit form, the input being the error Ve
NODES = ("fold1", "fold2", "mirror", "vo1", "diode2", "vo2", "vout")


@dataclass(frozen=True)
class Circuit:
    """The core's small-signal elements node by node, for the circuit form of the loop.

    Each conductance ties its node to AC ground, each capacitance likewise unless its name says between.
    """
    gm1: float          # one input device's gm
    g_fold1: float      # M3 and M1 output conductances at fold1
    g_fold2: float
    c_fold1: float
    c_fold2: float
    gs5: float          # M5's gm + gmb, source-driven
    gds5: float
    gs6: float
    gds6: float
    g_mirror: float     # the mirror's diode, M7 through M7C
    c_mirror: float
    gm8: float
    g_vo1: float        # M8 and M8C looking up from VSS
    c_vo1: float
    gm9: float
    gds9: float
    g_diode2: float     # M10's diode
    c_diode2: float
    gm11: float
    g_vo2: float        # M11 and M12 output conductances
    c_vo2: float
    gmp: float
    g_vout: float       # the pass device's gds and the bleeder
    c_vout: float       # the pass device's drain, the MOS capacitor MC and the load capacitor
    cc1: float          # between vo2 and fold1
    cc2: float          # between vout and fold2
    cm: float           # between vout and vo1
    cgdp: float         # between vo2 and vout

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"circuit element {item.name} = {value!r} is not a finite number of at least 0")
        return self


def circuit_matrices(circuit):
    """(G, C, b): the nodal admittance G + sC and the injection per volt of Ve."""
    c = circuit.check()
    index = {name: position for position, name in enumerate(NODES)}
    size = len(NODES)
    g, cap, b = np.zeros((size, size)), np.zeros((size, size)), np.zeros(size)

    def conductance(node, value, matrix=g):
        matrix[index[node], index[node]] += value

    def between(first, second, value, matrix=cap):
        i, j = index[first], index[second]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value

    def controlled(into, control, value):
        """A current value * V(control) leaving node into."""
        g[index[into], index[control]] += value

    # Input pair: the error raises fold1's current and lowers fold2's
    b[index["fold1"]] = c.gm1 / 2
    b[index["fold2"]] = -c.gm1 / 2

    # Fold nodes and the cascodes M5 and M6, source-driven
    for fold, node, gs, gds, g_node, c_node in (("fold1", "mirror", c.gs5, c.gds5, c.g_fold1, c.c_fold1),
                                                ("fold2", "vo1", c.gs6, c.gds6, c.g_fold2, c.c_fold2)):
        conductance(fold, g_node)
        conductance(fold, c_node, cap)
        controlled(fold, fold, gs)
        controlled(node, fold, -gs)
        between(fold, node, gds, g)

    # Mirror M7 and M8, then Vo1
    conductance("mirror", c.g_mirror)
    conductance("mirror", c.c_mirror, cap)
    controlled("vo1", "mirror", c.gm8)
    conductance("vo1", c.g_vo1)
    conductance("vo1", c.c_vo1, cap)

    # Second stage: M9 into M10's diode, M11 onto Vo2
    controlled("diode2", "vo1", c.gm9)
    conductance("diode2", c.g_diode2 + c.gds9)
    conductance("diode2", c.c_diode2, cap)
    controlled("vo2", "diode2", c.gm11)
    conductance("vo2", c.g_vo2)
    conductance("vo2", c.c_vo2, cap)

    # Pass device and output
    controlled("vout", "vo2", c.gmp)
    conductance("vout", c.g_vout)
    conductance("vout", c.c_vout, cap)

    # Compensation and bridging capacitors
    between("vo2", "fold1", c.cc1)
    between("vout", "fold2", c.cc2)
    between("vout", "vo1", c.cm)
    between("vo2", "vout", c.cgdp)
    return g, cap, b


def circuit_loop(circuit, frequency_hz=SWEEP_HZ):
    """L(j omega) = Vout / Ve of the circuit form."""
    g, cap, b = circuit_matrices(circuit)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    systems = g[None, :, :] + s[:, None, None] * cap[None, :, :]
    right = np.broadcast_to(b, (len(s), len(b)))[:, :, None].astype(complex)
    return np.linalg.solve(systems, right)[:, NODES.index("vout"), 0]


def circuit_poles(circuit, q_max=Q_MAX):
    """Poles of the circuit form's L(s), the roots of det(G + sC), with a flag for each bad one."""
    import scipy.linalg

    g, cap, _ = circuit_matrices(circuit)
    values = scipy.linalg.eigvals(g, -cap)
    found = []
    for root in values[np.isfinite(values)]:
        if abs(root) < 1e-9:
            continue
        right_half = root.real >= 0
        q = abs(root) / (2 * abs(root.real)) if root.real != 0 else math.inf
        found.append({"pole": complex(root), "hz": abs(root) / (2 * math.pi), "q": q,
                      "right_half": bool(right_half), "bad": bool(right_half or q > q_max)})
    return sorted(found, key=lambda entry: entry["hz"])


def evaluate_circuit(parameters, circuit):
    """evaluate(), with the circuit form as the exact judge and its poles."""
    found = evaluate(parameters)
    pole_list = circuit_poles(circuit)
    found |= {"node_equations": found["exact"], "exact": margins(circuit_loop(circuit)), "poles": pole_list,
              "bad_poles": [entry for entry in pole_list if entry["bad"]]}
    return found
