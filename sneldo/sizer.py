"""Sizing of the compensation capacitors from the loop model"""

import itertools
import math
import re
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import gmid, model, operating, reference, spice
from .design import load

# Guard bands on the model's margins, from the probe report on the extracted top cell: the circuit form from the
# gm/ID tables read up to 1.1 degrees and 3.8 dB above the probe before case F12 of the design review, and since then
# up to 1.7 degrees and 6.3 dB, the gain margin at 1 mA past the guard (a listed miss, test_guards_cover_probe_report)
PM_GUARD_DEG = 5.0
GM_GUARD_DB = 5.0
EXTRA_CLOAD = "100p"
VREF = 1.4

# Hold Iq at the crossings too, where slow transistors meet low resistors (finding R19): those that joined CI
# stand in the configuration, the rest in the crossing study
CROSSINGS = Path("signoff/crossings.toml")

# Take the landed core's drawn area as the start; a capacitor's unit changes the area by its plate
LANDED_CELL_AREA_UM2 = 20146.0

# Units each capacitor may take; keep Cm at two units or more, because the model has no large-signal step and
# the extracted load_step runs of Cm at one unit dipped 156 mV at tt and 213 mV at ff_hot (review case Z1)
UNITS = {"CC1": range(1, 5), "CC2": range(1, 11), "CM": range(2, 5), "CO1": range(1, 4)}


class SizingError(Exception):
    """A sizing that cannot be done: no feasible capacitor set, or unreadable inputs."""


@dataclass(frozen=True)
class Limits:
    pm_deg: float
    gm_db: float
    iq_ua: float
    area_um2: float
    loads: tuple
    cloads: tuple
    stretch_cloads: tuple


def read_limits(path=spice.LIMITS):
    """The bounds and the load grid of the specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot read the limits ({error})") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    try:
        margin = rows["phase_margin"]
        return Limits(pm_deg=float(margin["min"]), gm_db=float(rows["gain_margin"]["min"]),
                      iq_ua=float(rows["quiescent_current"]["max"]), area_um2=float(rows["area"]["max"]),
                      loads=tuple(str(value) for value in margin["at"]["iload"]),
                      cloads=tuple(str(value) for value in margin["at"]["cload"]),
                      stretch_cloads=tuple(str(value) for value in rows.get("phase_margin_1n", {}).get("at", {}).get("cload", [])))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: a stability, quiescent or area row is missing or garbled ({error})") from None


def resistor_factors(design, corners, folder, role="RB"):
    """Each corner's resistance of one segment of a resistor chain, the bleeder by default, from an ngspice operating point."""
    segment = design.resistors[role]
    found = {}
    for corner in corners:
        text = "\n".join([f"* {role} segment at {corner.name}", spice.header(corner),
                          f"X1 a 0 0 sky130_fd_pr__{segment.type} l={segment.l}", "V1 a 0 1",
                          ".control", "op", "let segment_ohm = -1 / i(v1)", "print segment_ohm", ".endc", ".end"]) + "\n"
        found[corner.name] = spice.value(spice.run(text, Path(folder) / f"resistor_{role}_{corner.name}"), "segment_ohm")
    return found


def spreads(corners, resistance, typical="tt"):
    """A beta multiplier's spread over corners, for a design without its reference: I = n UT ln K / R scales as T / R."""
    base = next(corner for corner in corners if corner.name == typical)
    kelvin = lambda corner: corner.temp + 273.15
    return {corner.name: (kelvin(corner) / kelvin(base)) * (resistance[typical] / resistance[corner.name]) for corner in corners}


def mirrored_ua(design):
    """The current drawn from VIN that follows the bias current, at the design's mirror ratios."""
    t = design.transistors
    ratio = lambda role, reference: operating.mirror_ratio(design, role, reference)
    ibias = design.ibias_ua
    reference = ibias * ratio("MB1", "MB0")
    second = reference * ratio("M12", "MBP")
    total = ibias + reference + ibias * ratio("MB2", "MB0")
    total += reference * (ratio("M3", "MBP") + ratio("M4", "MBP") + ratio("MBF", "MBP"))
    total += second + second / ratio("M11", "M10")

    # Add the sink's tail and MKQ's copy of MKA's share at rest, which MKR takes up to its own current
    if "MKT" in t:
        tail = ibias * ratio("MKT", "MB0")
        share = tail * ratio("MKA", "MKB") / (1 + ratio("MKA", "MKB"))
        total += tail + min(share * ratio("MKQ", "MKP"), ibias * ratio("MKR", "MB0"))

    return total


def reference_spread(design, corners, folder, cell=reference.CELL):
    """{corner: IBIAS over the design's bias} and {corner: the reference's own draw}, from ldo_bias at each corner.

    A design without its reference takes the beta multiplier's T / R from its bleeder's segment and draws nothing.
    """
    if "MQ1" not in design.transistors:
        spread = spreads(corners, resistor_factors(design, corners, folder))
        return spread, {corner.name: 0.0 for corner in corners}
    load = design.transistors["MB0"]
    found = reference.currents(corners, folder, cell, f"sky130_fd_pr__{load.model} w={load.w} l={load.l}")
    return ({name: ibias / design.ibias_ua for name, (ibias, _) in found.items()},
            {name: draw for name, (_, draw) in found.items()})


def quiescent(mirrored, fixed_by_corner, spread_by_corner):
    """{corner: Iq} with every mirrored current scaled by the reference's spread (findings R4 and R12).

    fixed_by_corner holds what does not follow IBIAS: the bleeder and the reference's own draw.
    """
    return {name: mirrored * spread_by_corner[name] + fixed_by_corner[name] for name in fixed_by_corner}


def iq_corners(limits_path=spice.LIMITS, configuration_path=spice.CONFIGURATION, crossings_path=CROSSINGS):
    """The signed-off corners, then those the crossing study adds, each name once."""
    found = spice.signed_corners(limits_path, configuration_path) + (spice.corners(crossings_path) if crossings_path else [])
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"corner {', '.join(twice)} stands twice in {limits_path}, {configuration_path} and {crossings_path}")
    return found


def estimate_iq(design, corners, folder, cell=reference.CELL):
    """({corner: Iq estimate}, {corner: spread}): the mirrored currents scaled by the reference, plus the bleeder and its draw."""
    resistance = resistor_factors(design, corners, folder)
    spread, draw = reference_spread(design, corners, folder, cell)
    fixed = {name: design.vref / (design.resistors["RB"].segments * ohm) * 1e6 + draw[name] for name, ohm in resistance.items()}
    return quiescent(mirrored_ua(design), fixed, spread), spread


def schematic_iq_ua(corner, folder, cells=("cells/ldo.spice",), includes=("cells/ldo_core.sizes.spice",), vref=VREF):
    """The current the top cell's schematic draws from VIN at no load, from one operating point."""
    lines = [f"* ldo supply current at {corner.name}", spice.header(corner)]
    lines += [f".include {Path(path).resolve()}" for path in tuple(includes) + tuple(cells)]
    lines += ["Vin VIN 0 {vdd}", f"Vref VREF 0 {vref}", "Xdut VIN 0 VREF VOUT VOUT ldo", ".control", "set noaskquit", "op",
              "let supply_ua = -i(vin) * 1e6", "print supply_ua", ".endc", ".end"]
    return spice.value(spice.run("\n".join(lines) + "\n", folder), "supply_ua")


def calibrated(iq, measured_ua, typical="tt"):
    """Scale the estimate so that it reads the schematic's current at the typical corner.

    The mirror ratios leave out channel-length modulation, which lowers the outputs by about a tenth.
    """
    if not measured_ua > 0:
        raise SizingError(f"the schematic draws {measured_ua:g} uA at {typical}, which is no operating point")
    factor = measured_ua / iq[typical]
    return {name: value * factor for name, value in iq.items()}, factor


def check_quiescent(iq, limits):
    """Refuse a design whose Iq with the reference's spread passes the limit at any corner."""
    over = {name: value for name, value in iq.items() if value > limits.iq_ua}
    if over:
        name = max(over, key=over.get)
        raise SizingError(f"quiescent current {over[name]:.1f} uA at {name} exceeds {limits.iq_ua:g} uA with the reference's spread")


def capacitor_area(design, units):
    """Plate area of the capacitors at the chosen units, in um2."""
    return sum(units[role] * design.capacitors[role].w * design.capacitors[role].l for role in units)


def with_capacitors(parameters, circuit, design, units):
    """The model's forms with the capacitors at the chosen units."""
    farads = {role: units[role] * (design.capacitors[role].farads / design.capacitors[role].units) for role in units}
    co1_was = design.capacitors["CO1"].farads
    parameters = replace(parameters, cc1=farads["CC1"], cc2=farads["CC2"], cm=farads["CM"],
                         co1=parameters.co1 - co1_was + farads["CO1"])
    circuit = replace(circuit, cc1=farads["CC1"], cc2=farads["CC2"], cm=farads["CM"],
                      c_vo1=circuit.c_vo1 - co1_was + farads["CO1"])
    return parameters, circuit


def figures(parameters, circuit, q_max=model.Q_MAX):
    """The exact model's margins, the paper's case and corner ratio, and the worst pole at one point."""
    exact = model.margins(model.circuit_loop(circuit))
    corners = model.corners(parameters)
    poles = model.circuit_poles(circuit, q_max)
    return {"exact": exact, "wp_over_wo22": corners["w_p"] / corners["w_o22"], "case": model.case(parameters),
            "worst_q": max((entry["q"] for entry in poles), default=0.0),
            "right_half": any(entry["right_half"] for entry in poles)}


def verdict(found, limits, pm_guard=PM_GUARD_DEG, gm_guard=GM_GUARD_DB, q_max=model.Q_MAX):
    """The first constraint that one point's figures break, or None."""
    exact = found["exact"]
    if found["right_half"]:
        return "a pole of L(s) in the right half-plane"
    if found["worst_q"] > q_max:
        return f"a pole of L(s) with Q above {q_max:g}"
    if not found["wp_over_wo22"] < 1:
        return "omega_p above omega_o2,2"
    if not exact["crossed"] or exact["pm_deg"] < limits.pm_deg + pm_guard:
        return f"phase margin below {limits.pm_deg + pm_guard:g} deg"
    if exact["gm_db"] < limits.gm_db + gm_guard:
        return f"gain margin below {limits.gm_db + gm_guard:g} dB"
    return None


def judge(parameters, circuit, limits, pm_guard=PM_GUARD_DEG, gm_guard=GM_GUARD_DB, q_max=model.Q_MAX):
    """The figures at one point and the first constraint that they break, or None."""
    found = figures(parameters, circuit, q_max)
    return found | {"broken": verdict(found, limits, pm_guard, gm_guard, q_max)}


def model_evaluator(design, limits):
    """Judge one point at a capacitor set with the loop model."""
    return lambda forms, units: judge(*with_capacitors(*forms, design, units), limits)


def search(points, stretch, evaluate, area_of, area_room, units_choices=UNITS, progress=print):
    """Try every capacitor set; keep the one with the largest worst crossover, a tie to the smaller area.

    points and stretch map (corner, iload, cload) to what evaluate(point, units) needs; evaluate returns the
    figures with the broken constraint or None. Returns the best units, their figures and the count of model
    evaluations, or raises with the binding constraint.
    """
    roles = list(units_choices)
    candidates = list(itertools.product(*(units_choices[role] for role in roles)))
    evaluations, best, binding = 0, None, {}
    for number, values in enumerate(candidates, 1):
        units = dict(zip(roles, values))
        if area_of(units) > area_room:
            binding["area"] = binding.get("area", 0) + 1
            continue

        # Stop at the first point that breaks a constraint
        worst_fc, failed, found_here = math.inf, False, {}
        for key, point in points.items():
            found = evaluate(point, units)
            evaluations += 1
            found_here[key] = found
            if found["broken"]:
                binding[found["broken"]] = binding.get(found["broken"], 0) + 1
                failed = True
                break
            worst_fc = min(worst_fc, found["exact"]["fc_hz"])

        # Print the stretch points, and let them break a tie only
        if not failed:
            for key, point in stretch.items():
                found_here[key] = evaluate(point, units)
                evaluations += 1
            stretch_fc = min((found_here[key]["exact"]["fc_hz"] for key in stretch), default=0.0)
            score = (round(worst_fc, -2), -area_of(units), stretch_fc)
            if best is None or score > best[0]:
                best = (score, units, found_here)
        if number % 40 == 0 or number == len(candidates):
            found_text = f"best worst crossover {best[0][0] / 1e3:.1f} kHz" if best else "none feasible yet"
            progress(f"  [{number:4d}/{len(candidates)}] {evaluations} model evaluations, {found_text}")
    if best is None:
        constraint = max(binding, key=binding.get) if binding else "no candidate"
        raise SizingError(f"no capacitor set meets the constraints; the binding one is {constraint} "
                          f"({binding.get(constraint, 0)} of {len(candidates)} sets)")
    return best[1], best[2], evaluations


def current_units(design):
    return {role: design.capacitors[role].units if role in design.capacitors else 0 for role in UNITS}


def area_room(design, limits, cell_area_um2=LANDED_CELL_AREA_UM2):
    """The plate area that the capacitors may take within the area limit."""
    return limits.area_um2 - (cell_area_um2 - capacitor_area(design, current_units(design)))


def write_design(source, units, out, note):
    """A copy of the design file with the chosen units, and a header that says who chose them."""
    text = Path(source).read_text()
    for role, count in units.items():
        pattern = re.compile(rf"(\[capacitor\.{role}\]\n(?:(?!\[).*\n)*?units = )\d+")
        text, replaced = pattern.subn(rf"\g<1>{count}", text)
        if replaced != 1:
            raise SizingError(f"{source}: cannot find the units of {role}")
    header = f"# Sized by `sneldo size` (sneldo/sizer.py) from {source}: {note}\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(header + text)
    load(out)


def views(design_path):
    """The cells folder, limits, configuration and crossings of a design: the 1.4 V design's at designs/ldo.toml, and
    for a variant designs/NAME.toml those of cells/NAME/ and signoff/NAME, which has no crossing study yet."""
    stem = Path(design_path).stem
    if stem in ("ldo", "ldo_sized"):
        return Path("cells"), spice.LIMITS, spice.CONFIGURATION, CROSSINGS
    stem = stem.removesuffix("_sized")
    return Path("cells", stem), Path(f"signoff/{stem}.limits.toml"), Path(f"signoff/{stem}.toml"), None


def size(design_path, out, report_path, work="build/size", tables=gmid.FOLDER, limits_path=None,
         progress=print, configuration_path=None, crossings_path=None):
    """Choose Cc1, Cc2, Cm and Co1 over every grid point, 100 pF and corner; write the design and a report."""
    design = load(design_path)
    cells, default_limits, default_configuration, default_crossings = views(design_path)
    limits_path = limits_path or default_limits
    configuration_path = configuration_path or default_configuration
    crossings_path = crossings_path or default_crossings
    limits = read_limits(limits_path)
    corners = spice.corners(limits_path)
    started = time.perf_counter()

    # Check the quiescent current with the reference's current and draw at each corner and crossing
    estimate, spread = estimate_iq(design, iq_corners(limits_path, configuration_path, crossings_path), work,
                                   cells / "ldo_bias.spice")
    typical = next(corner for corner in corners if corner.name == "tt")
    iq, factor = calibrated(estimate, schematic_iq_ua(typical, Path(work) / "supply_tt", (cells / "ldo.spice",),
                                                      (cells / "ldo_core.sizes.spice",), design.vref))
    progress(f"size: Iq estimate scaled by {factor:.3f} to the schematic's {iq['tt']:.2f} uA at tt, "
             f"{len(iq)} corners and crossings")
    check_quiescent(iq, limits)

    # Bias every point from the tables once, the reference's current spread over the corners
    biased = {corner.name: replace(design, ibias_ua=design.ibias_ua * spread[corner.name]) for corner in corners}
    cloads = limits.cloads + (EXTRA_CLOAD,)
    points, stretch = {}, {}
    for corner in corners:
        for iload in limits.loads:
            for cload in cloads + limits.stretch_cloads:
                forms = operating.from_tables(biased[corner.name], corner.name, corner.vdd, operating.number(iload), cload, tables)
                (stretch if cload in limits.stretch_cloads else points)[(corner.name, iload, cload)] = forms
    progress(f"size: {len(points)} binding points and {len(stretch)} stretch points at {len(corners)} corners")

    # Search every capacitor set
    units, figures, evaluations = search(points, stretch, model_evaluator(design, limits),
                                         lambda units: capacitor_area(design, units), area_room(design, limits),
                                         progress=progress)
    seconds = time.perf_counter() - started
    note = ", ".join(f"{role} {count} units" for role, count in units.items())
    write_design(design_path, units, out, note)
    text = format_report(design_path, out, units, figures, points, stretch, iq, spread, evaluations, design, limits, factor)
    Path(report_path).parent.mkdir(parents=True, exist_ok=True)
    Path(report_path).write_text(text)
    progress(text + f"size: {evaluations} model evaluations in {seconds:.1f} s")
    return units, figures


def format_report(source, out, units, figures, points, stretch, iq, spread, evaluations, design, limits, factor=None):
    lines = [f"Sizing report: generated by sneldo size (sneldo/sizer.py) from {source}; do not edit",
             f"Chosen: Cc1, Cc2, Cm and Co1 as whole MIM units ({', '.join(f'{role} {count}' for role, count in units.items())});"
             f" every device, the bias and the bleeder kept as in {source}. Written to {out}.",
             f"Constraints: omega_p below omega_o2,2; phase margin at least {limits.pm_deg + PM_GUARD_DEG:g} deg and gain margin "
             f"at least {limits.gm_db + GM_GUARD_DB:g} dB (guards {PM_GUARD_DEG:g} deg and {GM_GUARD_DB:g} dB); every pole of L(s) "
             f"in the left half-plane with Q at most {model.Q_MAX:g}; Iq at most {limits.iq_ua:g} uA with the reference's spread "
             "at every corner and crossing.",
             f"Capacitor plate area {capacitor_area(design, units):.0f} um2 (was {capacitor_area(design, current_units(design)):.0f} um2).",
             "",
             f"{'corner':8s} {'iload':>5s} {'cload':>5s} case {'wp/wo22':>7s} {'fc':>8s} {'pm':>6s} {'gm':>6s} {'Q max':>6s}"]
    for key in list(points) + list(stretch):
        found = figures[key]
        label = " stretch, not a constraint" if key in stretch else ""
        lines.append(f"{key[0]:8s} {key[1]:>5s} {key[2]:>5s} {found['case']:4d} {found['wp_over_wo22']:7.3f} "
                     f"{found['exact']['fc_hz'] / 1e3:7.1f}k {found['exact']['pm_deg']:6.1f} {found['exact']['gm_db']:6.1f} "
                     f"{found['worst_q']:6.2f}{label}" + (f" unmet: {found['broken']}" if found["broken"] else ""))
    binding = [figures[key]["exact"]["fc_hz"] for key in points]
    lines += ["",
              f"worst crossover over the binding points {min(binding) / 1e3:.1f} kHz",
              "Iq with the reference's spread: " + ", ".join(f"{name} {value:.1f} uA (x{spread[name]:.2f})" for name, value in iq.items())
              + ("" if factor is None else f"; the estimate scaled by {factor:.3f} to the schematic's operating point at tt"),
              f"{evaluations} model evaluations"]
    return "\n".join(lines) + "\n"
