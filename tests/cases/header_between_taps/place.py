import os
import sys
from pathlib import Path

import klayout.db as db

LIBRARIES = {"gt9": 2.72, "gt12": 4.08}
HEADERS = ["trimode_hdr_1", "trimode_hdr_4"]
KIT = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__fill_1"]


def main(library, output, *others):
    """The array of each header, or of each two-row cell of the GDS files others, between taps and neighbours."""
    height = LIBRARIES[library]
    layout = db.Layout()
    layout.dbu = 0.001
    names = []
    paths = [f"build/gds/{library}/sky130_gt_sc_{library}__{cell}.gds" for cell in ["inv_1", "tap_1"]]
    paths += others or [f"build/gds/{library}/sky130_gt_sc_{library}__{header}.gds" for header in HEADERS]
    for path in paths:
        before = set(layout.each_top_cell())
        layout.read(path)
        names += [layout.cell(index).name for index in layout.each_top_cell() if index not in before]
    neighbours = names[:2]
    if library == "gt9":
        kit = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
        layout.read(str(kit))
        neighbours += KIT
    top = layout.create_cell(Path(output).stem)
    tap = layout.cell(names[1])
    y = 0.0
    for header in names[2:]:
        for neighbour in neighbours:
            x = 0.0
            for cell, mirrored in ((neighbour, False), (tap.name, False), (header, None), (tap.name, True), (neighbour, True)):
                found = layout.cell(cell)
                x = _place(top, found, x, y, height, mirrored, _width(found, layout))
            y += 2 * height + 4 * height
    for cell in list(layout.each_cell()):
        if cell.is_top() and cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    layout.write(output)


def _width(cell, layout):
    """The cell's width from its boundary layer where it has one, else from its shapes."""
    for pair in ((235, 4), (236, 0)):
        index = layout.find_layer(*pair)
        if index is not None and not cell.bbox_per_layer(index).empty():
            return cell.bbox_per_layer(index).width() * layout.dbu
    return cell.bbox().width() * layout.dbu


def _place(top, cell, x, y, height, mirrored, width):
    """One cell at x: a two-row cell as it is, a one-row cell as a pair whose upper one is flipped about the middle rail.

    mirrored turns the pair about its vertical axis, as a cell on the right of the header is placed.
    """
    pair = [(0, False)] if mirrored is None else [(0, False), (2 * height, True)]
    for offset, flipped in pair:
        if mirrored:
            trans = db.DCplxTrans(1, 180, not flipped, x + width, y + offset)
        else:
            trans = db.DCplxTrans(1, 0, flipped, x, y + offset)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return x + width


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: place.py LIBRARY OUTPUT [GDS ...]")
    main(*sys.argv[1:])
