from pathlib import Path

import klayout.db as db

from .writers import GDS, LABEL


def read(path, name):
    """The drawn layers of one cell of a GDS, {layer name: klayout Region in nm}, and its labels [(text, layer, x, y)]."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such layout")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(name):
        raise RuntimeError(f"{path} holds no cell {name}")
    cell = layout.cell(name)
    scale = db.ICplxTrans(layout.dbu / 0.001)
    regions, labels = {}, []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        layer = next((key for key, value in GDS.items() if value == pair), None)
        if layer:
            regions[layer] = db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()
        text_layer = next((key for key, value in LABEL.items() if value == pair), None)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            point = scale * shape.text.trans.disp
            labels.append((shape.text.string, text_layer, point.x, point.y))
    return regions, labels
