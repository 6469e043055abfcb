"""Sneldo command line"""

import argparse
import sys
from pathlib import Path

from . import gmid, spice, stability, views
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


def bench_params(arguments):
    design = load(arguments.design)
    write(arguments.output, views.sizes(design, arguments.design))


def stability_report(arguments):
    rows = stability.report(arguments.cells, arguments.include, arguments.folder, arguments.workers)
    binding = set(stability.grid(binding=True))
    print("\nworst over the binding grid")
    for corner, entry in stability.worst(rows, binding).items():
        if "error" in entry:
            print(f"  {corner:8s} error: {entry['error']}")
        else:
            print(f"  {corner:8s} pm {entry['pm'][0]:6.1f} deg at {entry['pm'][1]:14s} gm {entry['gm'][0]:5.1f} dB at {entry['gm'][1]}")
    errors = [row for row in rows if "error" in row]
    if errors:
        print(f"sneldo: {len(errors)} of {len(rows)} runs failed", file=sys.stderr)
        return 1
    return 0


def tables(arguments):
    corners = spice.corners()
    if arguments.corners:
        unknown = sorted(set(arguments.corners) - {corner.name for corner in corners})
        if unknown:
            raise gmid.GmidError(f"no corner {', '.join(unknown)} in {spice.LIMITS}")
        corners = [corner for corner in corners if corner.name in arguments.corners]
    gmid.build(arguments.devices, corners, arguments.folder, arguments.work, arguments.workers)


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
    command = commands.add_parser("bench-params", help="write the SPICE parameters that the benches read")
    command.add_argument("design")
    command.add_argument("output")
    command.set_defaults(run=bench_params)

    command = commands.add_parser("stability", help="run the stability bench over the load grid at every corner")
    command.add_argument("--cells", nargs="+", default=["cells/ldo_core.spice"])
    command.add_argument("--include", nargs="*", default=["cells/ldo_core.sizes.spice"])
    command.add_argument("--folder", default="build/stability")
    command.add_argument("--workers", type=int, default=None)
    command.set_defaults(run=stability_report)

    command = commands.add_parser("tables", help="sweep the kit's transistors at every corner into gm/ID tables")
    command.add_argument("--devices", nargs="+", default=list(gmid.DEVICES))
    command.add_argument("--corners", nargs="*", default=None)
    command.add_argument("--folder", default=str(gmid.FOLDER))
    command.add_argument("--work", default="build/gmid")
    command.add_argument("--workers", type=int, default=None)
    command.set_defaults(run=tables)

    # Run one, reporting a bad design or a failed run as a plain error
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (DesignError, spice.SpiceError, gmid.GmidError) as error:
        print(f"sneldo: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
