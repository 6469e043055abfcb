"""Sneldo command line"""

import argparse
import sys
from pathlib import Path

from . import flavours
from . import tree as tree_design
from . import tree_sizer
from . import antenna, gmid, mismatch, model, operating, report, sizer, spice, views
from .design import DesignError, load


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"sneldo: wrote {path}")


def check(arguments):
    design = load(arguments.design)
    print(f"sneldo: {arguments.design} is a valid {design.cell} design")
    for role, device in design.transistors.items():
        print(f"  {role:4s} {device.model:10s} W {device.w:7.2f} L {device.l:5.2f} x {device.fingers}")
    for role, device in design.capacitors.items():
        print(f"  {role:4s} cap_mim_m3_1 {device.units} x {device.w} x {device.l} um = {device.farads * 1e12:.2f} pF")
    for role, device in design.resistors.items():
        print(f"  {role:4s} {device.type} {device.segments} x {device.l} um")


def layout_params(arguments):
    design = load(arguments.design)
    write(arguments.output, views.tcl(design, arguments.design))


def tree_layout_params(arguments):
    design = tree_design.load(arguments.design)
    write(arguments.output, tree_design.tcl(design, arguments.design))


def bench_params(arguments):
    design = load(arguments.design)
    write(arguments.output, views.sizes(design, arguments.design))


def probe_report(arguments):
    design = load(arguments.design)
    report.report(arguments.runs, design, arguments.cells, arguments.include, arguments.out, arguments.text,
                  arguments.probe_time, arguments.source, arguments.workers, arguments.top)


def antenna_check(arguments):
    """Check each cell's antenna rules; any violation or unread report fails."""
    failed = []
    for cell in arguments.cells:
        gds = arguments.gds.format(cell=cell)
        print(f"antenna: {cell} from {gds}", flush=True)
        try:
            found = antenna.check(gds, cell, Path(arguments.work) / cell)
        except antenna.AntennaError as error:
            print(f"antenna: {cell}: {error}", file=sys.stderr)
            failed.append(cell)
            continue
        for violation in found:
            print(f"antenna: {cell}: {violation.plane} ratio {violation.ratio:g} above {violation.limit:g}")
        print(f"antenna: {cell}: {len(found)} violations")
        if found:
            failed.append(cell)
    if failed:
        raise antenna.AntennaError(f"antenna check failed for {', '.join(failed)}")
    print(f"antenna: {len(arguments.cells)} cells clean")


def size(arguments):
    sizer.size(arguments.design, arguments.out, arguments.report, arguments.work, arguments.tables)


def size_tree(arguments):
    tree_sizer.size(arguments.design, arguments.out, arguments.report, arguments.limits, arguments.tables, arguments.mismatch)


def flavour_check(arguments):
    allowed = tuple(name.strip() for name in arguments.allow.split(",") if name.strip())
    counts = flavours.check(arguments.netlists, allowed)
    for path, count in counts.items():
        print(f"flavours: {path}: {count} transistors, each {' or '.join(allowed)}")


def tables(arguments):
    corners = spice.corners()
    if arguments.corners:
        unknown = sorted(set(arguments.corners) - {corner.name for corner in corners})
        if unknown:
            raise gmid.GmidError(f"no corner {', '.join(unknown)} in {spice.LIMITS}")
        corners = [corner for corner in corners if corner.name in arguments.corners]
    gmid.build(arguments.devices, corners, arguments.folder, arguments.work, arguments.workers)


def mismatch_model(arguments):
    mismatch.build(arguments.out, arguments.work, arguments.workers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sneldo", description="Sizing tool for output-capacitorless LDOs")
    commands = parser.add_subparsers(dest="command", required=True)

    # Declare the commands
    command = commands.add_parser("check", help="read a design file and list its devices")
    command.add_argument("design")
    command.set_defaults(run=check)
    command = commands.add_parser("layout-params", help="write the Tcl sizes that the Magic layout reads")
    command.add_argument("design")
    command.add_argument("output")
    command.set_defaults(run=layout_params)
    command = commands.add_parser("tree-layout-params", help="write the Tcl sizes and nets that the tree's Magic layout reads")
    command.add_argument("design")
    command.add_argument("output")
    command.set_defaults(run=tree_layout_params)
    command = commands.add_parser("bench-params", help="write the SPICE parameters that the benches read")
    command.add_argument("design")
    command.add_argument("output")
    command.set_defaults(run=bench_params)

    command = commands.add_parser("report", help="print the loop model beside signoff's stability runs")
    command.add_argument("--design", default="designs/ldo.toml")
    command.add_argument("--runs", default=str(report.RUNS))
    command.add_argument("--cells", nargs="+", default=["cells/ldo.spice"])
    command.add_argument("--include", nargs="*", default=["cells/ldo_core.sizes.spice"])
    command.add_argument("--out", default="build/report")
    command.add_argument("--text", default=None)
    command.add_argument("--probe-time", default=None)
    command.add_argument("--source", default=None)
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--top", default="ldo", help="the cell the runs measured: ldo, or ldo_core with an ideal bias")
    command.set_defaults(run=probe_report)

    command = commands.add_parser("size", help="choose Cc1, Cc2, Cm and Co1 from the loop model over the grid and corners")
    command.add_argument("design")
    command.add_argument("--out", required=True)
    command.add_argument("--report", default="build/size/sizing_report.txt")
    command.add_argument("--work", default="build/size")
    command.add_argument("--tables", default=str(gmid.FOLDER))
    command.set_defaults(run=size)

    command = commands.add_parser("size-tree", help="choose the bias tree's groups, sizes and cascodes for the least area")
    command.add_argument("design")
    command.add_argument("--out", required=True)
    command.add_argument("--report", default=None)
    command.add_argument("--limits", default=str(tree_sizer.LIMITS))
    command.add_argument("--tables", default=str(gmid.FOLDER))
    command.add_argument("--mismatch", default="data/mismatch/sky130A.toml")
    command.set_defaults(run=size_tree)

    command = commands.add_parser("flavours", help="fail on any transistor of a netlist outside the allowed flavours")
    command.add_argument("netlists", nargs="+")
    command.add_argument("--allow", default=",".join(flavours.FIVE_VOLT), help="flavours, separated by commas")
    command.set_defaults(run=flavour_check)

    command = commands.add_parser("antenna", help="run Magic's antenna check on each cell's GDS")
    command.add_argument("cells", nargs="+")
    command.add_argument("--gds", default="build/gds/{cell}.gds")
    command.add_argument("--work", default="build/antenna")
    command.set_defaults(run=antenna_check)

    command = commands.add_parser("tables", help="sweep the kit's transistors at every corner into gm/ID tables")
    command.add_argument("--devices", nargs="+", default=list(gmid.DEVICES))
    command.add_argument("--corners", nargs="*", default=None)
    command.add_argument("--folder", default=str(gmid.FOLDER))
    command.add_argument("--work", default="build/gmid")
    command.add_argument("--workers", type=int, default=None)
    command.set_defaults(run=tables)

    command = commands.add_parser("mismatch", help="fit a Pelgrom mismatch model of the kit's transistors to ngspice draws")
    command.add_argument("--out", default=str(mismatch.FILE))
    command.add_argument("--work", default="build/mismatch")
    command.add_argument("--workers", type=int, default=2)
    command.set_defaults(run=mismatch_model)

    # Run one, reporting a bad design or a failed run as a plain error
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (DesignError, spice.SpiceError, gmid.GmidError, model.ModelError, report.ReportError, sizer.SizingError,
            antenna.AntennaError, mismatch.MismatchError, tree_sizer.TreeSizingError, flavours.FlavourError) as error:
        print(f"sneldo: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
