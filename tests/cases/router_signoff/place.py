import sys
from pathlib import Path

import klayout.db as db

from glidetrack import cell, plan, reader, retarget, rules, template, writers


def main(case, library, folder):
    """Draw a router case in gt9 and, for gt12, retarget it, then set it between two tap_1 for drc."""
    table = rules.load("rules/sky130.toml")
    source = template.load("templates/gt9.toml", table)
    drawn = cell.build(plan.load(f"tests/cases/{case}/plan.toml"), source, table)
    gds = writers.gds(drawn, Path(folder) / f"{drawn.name}.gds")
    if library != "gt9":
        target = template.load(f"templates/{library}.toml", table)
        drawn = retarget.retarget(reader.recover(gds), target, table)
        gds = writers.gds(drawn, Path(folder) / f"{drawn.name}.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(gds))
    layout.read(f"build/gds/{library}/sky130_gt_sc_{library}__tap_1.gds")
    top = layout.create_cell(f"{case}_{library}_between_taps")
    tap = layout.cell(f"sky130_gt_sc_{library}__tap_1")
    x = 0
    for found in (tap, layout.cell(drawn.name), tap):
        top.insert(db.CellInstArray(found.cell_index(), db.Trans(x, 0)))
        x += found.bbox_per_layer(layout.find_layer(235, 4)).width()
    layout.write(str(Path(folder) / f"{top.name}.gds"))
    schematic = Path(f"tests/cases/{case}/gt9.spice").read_text().replace("sky130_gt_sc_gt9__", f"sky130_gt_sc_{library}__")
    (Path(folder) / f"{drawn.name}.spice").write_text(schematic)
    print(drawn.name, drawn.width / 1000)


if __name__ == "__main__":
    main(*sys.argv[1:])
