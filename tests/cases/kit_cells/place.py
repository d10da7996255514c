import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT / "tests"), str(ROOT / "tests" / "cases")]

from glidetrack import compactor, plan, reader, retarget, router, rules, schematic, template, writers  # noqa: E402
from test_kit_cells import DRAWN, kit_layout  # noqa: E402
from verdicts import write_configuration  # noqa: E402

CDL = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "cdl", "sky130_fd_sc_hd.cdl")
RETARGET_ERRORS = (reader.ReadError, plan.PlanError, compactor.CompactionError, router.RouteError, template.TemplateError,
                   schematic.SchematicError, writers.LefError)


def kit_schematic(name, target):
    """The kit's CDL of one cell, renamed to the retargeted cell's name; its devices keep their sizes."""
    text = CDL.read_text()
    found = re.search(rf"^\.SUBCKT sky130_fd_sc_hd__{name} .*?^\.ENDS[^\n]*\n", text, re.M | re.S)
    if not found:
        raise schematic.SchematicError(f"{CDL}: no .SUBCKT sky130_fd_sc_hd__{name}")
    return re.sub(rf"\bsky130_fd_sc_hd__{name}\b", target, found.group(0))


def main(folder):
    """Retarget each of the kit's cells that tests/test_kit_cells.py reads to gt12, with its renamed CDL, a LEF and a
    scratch configuration that holds them and tap_1."""
    folder = Path(folder)
    if not CDL.is_file():
        sys.exit(f"place.py: the kit's CDL is missing: {CDL}")
    table = rules.load("rules/sky130.toml")
    row = template.load("templates/gt12.toml", table)
    cells, abstracts, names, failed = {}, [], {}, []
    for name in DRAWN:
        try:
            drawn = retarget.retarget(reader.recover(kit_layout(folder, name)), row, table)
            gds = writers.gds(drawn, folder / f"{drawn.name}.gds")
            spice = folder / f"{drawn.name}.spice"
            spice.write_text(kit_schematic(name, drawn.name))
            pins = schematic.pins(spice, drawn.name)
            abstracts.append((reader.Layout(gds), pins))
        except RETARGET_ERRORS as error:
            failed.append({"case": name, "library": "gt12", "reason": str(error)})
            continue
        cells[drawn.name] = (spice, [port for port, _ in pins], False)
        names[name] = drawn.name
    tap = "sky130_gt_sc_gt12__tap_1"
    (folder / f"{tap}.gds").write_bytes(Path(f"build/gds/gt12/{tap}.gds").read_bytes())
    writers.lef(abstracts, row.site, folder / "kit_cells.lef", "tests/cases/kit_cells/place.py")
    config = folder / "kit_cells_gt12.toml"
    write_configuration(config, f"{folder}/{{cell}}.gds", ["lef/gt12.lef", "lef/gt12_site.lef", f"{folder}/kit_cells.lef"], "gt12", cells)
    runs = [{"config": str(config), "library": "gt12", "only": "drc,lvs", "cases": names}]
    (folder / "runs.json").write_text(json.dumps({"runs": runs, "failed": failed}, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: place.py FOLDER")
    main(sys.argv[1])
