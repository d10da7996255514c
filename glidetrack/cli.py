import argparse
import sys
from pathlib import Path

from . import cell, compactor, plan, reader, router, rules, schematic, template, writers

ROOT = Path.cwd()


def _load(name, template_name):
    table = rules.load(ROOT / "rules" / "sky130.toml")
    row = template.load(ROOT / "templates" / f"{template_name}.toml", table)
    return plan.load(ROOT / "cells" / name / "plan.toml"), row, table


def build(args):
    drawn_plan, row, table = _load(args.cell, args.template)
    drawn = cell.build(drawn_plan, row, table)
    gds = ROOT / "build" / "gds" / row.name / f"{drawn.name}.gds"
    mag = None if args.no_mag else ROOT / "build" / "mag" / row.name / f"{drawn.name}.mag"
    writers.views(drawn, gds, mag)
    print(f"{drawn.name}: {drawn.width / 1000:g} x {drawn.height / 1000:g} um, {gds.relative_to(ROOT)}")


def lef(args):
    row = template.load(ROOT / "templates" / f"{args.template}.toml", rules.load(ROOT / "rules" / "sky130.toml"))
    cells = []
    for name in args.cells:
        full = cell.full_name(row, name)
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
    views = commands.add_parser("lef", help="write the LEF of a library's cells from their GDS and schematics")
    views.add_argument("cells", nargs="+", help="short names of the cells")
    views.add_argument("--template", required=True, choices=["gt9", "gt12"])
    views.add_argument("--output", help="default build/lef/TEMPLATE.lef")
    views.set_defaults(run=lef)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (rules.RuleError, template.TemplateError, plan.PlanError, compactor.CompactionError, router.RouteError,
            reader.ReadError, schematic.SchematicError, writers.LefError, RuntimeError, ValueError) as error:
        print(f"glidetrack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
