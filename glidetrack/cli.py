import argparse
import os
import sys
from pathlib import Path

from . import cell, plan, reader, report, retarget, rules, schematic, template, writers
from .errors import GlidetrackError
from .row import full_name

ROOT = Path.cwd()


def _load(name, template_name):
    table = rules.load(ROOT / "rules" / "sky130.toml")
    row = template.load(ROOT / "templates" / f"{template_name}.toml", table)
    return plan.load(ROOT / "cells" / name / "plan.toml", row, table), row, table


def build(args):
    drawn_plan, row, table = _load(args.cell, args.template)
    drawn = cell.build(drawn_plan, row, table)
    gds = ROOT / "build" / "gds" / row.name / f"{drawn.name}.gds"
    mag = None if args.no_mag else ROOT / "build" / "mag" / row.name / f"{drawn.name}.mag"
    writers.views(drawn, gds, mag)
    print(f"{drawn.name}: {drawn.width / 1000:g} x {drawn.height / 1000:g} um, {gds.relative_to(ROOT)}")


def retarget_cell(args):
    source = Path(args.layout)
    read_back = reader.Layout(source)
    circuit = Path(args.schematic) if args.schematic else ROOT / "cells" / read_back.short / f"{read_back.library}.spice"
    found = reader.recover(read_back, circuit if args.schematic or circuit.is_file() else None)
    table = rules.load(ROOT / "rules" / "sky130.toml")
    row = template.load(ROOT / "templates" / f"{args.to}.toml", table)
    drawn = retarget.retarget(found, row, table)
    gds = ROOT / "build" / "gds" / row.name / f"{drawn.name}.gds"
    writers.views(drawn, gds, None if args.no_mag else ROOT / "build" / "mag" / row.name / f"{drawn.name}.mag")
    print(f"{found.cell} ({found.width / 1000:g} um) -> {drawn.name}: {drawn.width / 1000:g} x {drawn.height / 1000:g} um")


def widths(args):
    table = rules.load(ROOT / "rules" / "sky130.toml")
    source = template.load(ROOT / "templates" / f"{args.source}.toml", table)
    target = template.load(ROOT / "templates" / f"{args.target}.toml", table)
    library = []
    for name in args.cells:
        gds = ROOT / "build" / "gds" / source.name / f"{full_name(source, name)}.gds"
        circuit = ROOT / "cells" / name / f"{source.name}.spice"
        library.append(report.measure(name, gds, target, table, circuit if circuit.is_file() else None))
    cases = []
    folders = ROOT / "tests" / "cases"
    if not folders.is_dir():
        raise reader.ReadError(f"{folders}: no such folder of test cases, whose widths the report gives")
    for folder in sorted(path for path in folders.iterdir() if path.is_dir()):
        if (folder / "plan.toml").is_file():
            cases.append(report.measure_plan(folder.name, folder / "plan.toml", source, target, table))
        elif (folder / "draw.py").is_file():
            cases.append(report.measure_drawing(folder.name, folder / "draw.py", target, table, sys.executable))
    command = f"glidetrack widths --source {args.source} --target {args.target} {' '.join(args.cells)}"
    kit = report.kit_widths(Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")
    text = report.document(command, library, cases, source, target, kit)
    if args.output:
        writers.write(args.output, text)
    else:
        print(text, end="")


def lef(args):
    row = template.load(ROOT / "templates" / f"{args.template}.toml", rules.load(ROOT / "rules" / "sky130.toml"))
    cells = []
    for name in args.cells:
        full = full_name(row, name)
        layout = reader.Layout(ROOT / "build" / "gds" / row.name / f"{full}.gds")
        if layout.cell != full:
            raise reader.ReadError(f"{layout.where}: holds {layout.cell}, where {full} is expected")
        cells.append((layout, schematic.pins(ROOT / "cells" / name / f"{row.name}.spice", full)))
    command = f"glidetrack lef --template {args.template} {' '.join(args.cells)}"
    path = writers.lef(cells, row.site, Path(args.output) if args.output else ROOT / "build" / "lef" / f"{args.template}.lef", command)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glidetrack", description="Draw glidetrack cells from their plans.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("build", help="draw one cell from cells/CELL/plan.toml")
    one.add_argument("cell", help="the cell's short name, such as inv_1")
    one.add_argument("--template", required=True, choices=["gt9", "gt12"])
    one.add_argument("--no-mag", action="store_true", help="write the GDS only")
    one.set_defaults(run=build)
    again = commands.add_parser("retarget", help="read a layout back and draw the same cell in another template")
    again.add_argument("layout", help="the source GDS, such as build/gds/gt9/sky130_gt_sc_gt9__inv_1.gds")
    again.add_argument("--to", required=True, choices=["gt9", "gt12"])
    again.add_argument("--schematic", help="read for sleep roles only; default cells/CELL/SOURCE.spice where it exists")
    again.add_argument("--no-mag", action="store_true", help="write the GDS only")
    again.set_defaults(run=retarget_cell)
    report_parser = commands.add_parser("widths", help="write the width report of retargeting")
    report_parser.add_argument("cells", nargs="+", help="short names of the library's cells")
    report_parser.add_argument("--source", default="gt9", choices=["gt9", "gt12"])
    report_parser.add_argument("--target", default="gt12", choices=["gt9", "gt12"])
    report_parser.add_argument("--output", help="default: standard output")
    report_parser.set_defaults(run=widths)
    views = commands.add_parser("lef", help="write the LEF of a library's cells from their GDS and schematics")
    views.add_argument("cells", nargs="+", help="short names of the cells")
    views.add_argument("--template", required=True, choices=["gt9", "gt12"])
    views.add_argument("--output", help="default build/lef/TEMPLATE.lef")
    views.set_defaults(run=lef)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except GlidetrackError as error:
        print(f"glidetrack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
