import datetime
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk
import klayout.db as db

from .errors import GlidetrackError
from .schematic import DIRECTIONS

# the kit's GDS layers and purposes
GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li1": (67, 20),
       "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nwell": (64, 20), "nsdm": (93, 44),
       "psdm": (94, 20), "hvtp": (78, 44), "areaid_sc": (81, 4), "boundary": (235, 4)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "nwell": (64, 5), "pwell": (64, 59)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "nwell": (64, 16), "pwell": (122, 16)}
LEF_LAYERS = ("li1", "met1", "met2")
SUPPLIES = {"VPWR": "POWER", "VPB": "POWER", "VDD": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
# gdstk stamps the time of writing unless given one; a fixed stamp makes two builds of one source the same bytes
STAMP = datetime.datetime(1970, 1, 1)


class WriteError(GlidetrackError):
    pass


def um(value):
    return value / 1000


def gds(drawn, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawn.name)
    for shape in drawn.shapes:
        layer, datatype = GDS[shape.layer]
        cell.add(gdstk.rectangle((um(shape.left), um(shape.bottom)), (um(shape.right), um(shape.top)), layer=layer, datatype=datatype))
    for label in drawn.labels:
        layer, texttype = LABEL[label.layer]
        cell.add(gdstk.Label(label.text, (um(label.x), um(label.y)), layer=layer, texttype=texttype))
        if label.box:
            layer, datatype = PIN[label.layer]
            left, bottom, right, top = label.box
            cell.add(gdstk.rectangle((um(left), um(bottom)), (um(right), um(top)), layer=layer, datatype=datatype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=STAMP)
    return path


def mag(drawn, gds_path, path):
    """Magic's own view of the GDS, written by Magic with the kit's technology so that the layer names are the kit's."""
    magic = shutil.which("magic")
    rc = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not magic or not rc.is_file():
        raise WriteError("writing .mag needs magic on PATH and $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    path = Path(path).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder, "write.tcl")
        script.write_text(f"drc off\ngds readonly false\ngds read {Path(gds_path).resolve()}\nload {drawn.name}\n"
                          f"save {path.with_suffix('')}\nquit -noprompt\n")
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode or not path.is_file():
        raise WriteError(f"magic did not write {path}: {(result.stderr or result.stdout)[-400:]}")
    return path


def views(drawn, gds_path, mag_path=None):
    """The GDS and, where mag_path is given, the .mag, moved into place together once both are written."""
    targets = [Path(gds_path)] + ([Path(mag_path)] if mag_path else [])
    for target in targets:
        if target.is_dir():
            raise OutputError(f"{target}: is a folder, where a file is to be written")
    folders = []
    try:
        # write beside each target, so that the move is a rename on one file system
        for target in targets:
            try:
                target.parent.mkdir(parents=True, exist_ok=True)
                folders.append(Path(tempfile.mkdtemp(prefix=f".{target.name}.", dir=target.parent)))
            except OSError as problem:
                raise OutputError(f"{target}: can't be written: {problem.strerror or problem}") from None
        written = [gds(drawn, folders[0] / targets[0].name)]
        if mag_path:
            written.append(mag(drawn, written[0], folders[1] / targets[1].name))
        for source, target in zip(written, targets):
            os.replace(source, target)
    finally:
        for folder in folders:
            shutil.rmtree(folder, ignore_errors=True)
    return targets


class LefError(GlidetrackError):
    pass


class OutputError(GlidetrackError):
    pass


def write(path, text):
    """Write text to the file at path, making its folder; a path that is a folder or can't be written raises OutputError."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{path}: is a folder, where a file is to be written")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as problem:
        raise OutputError(f"{path}: can't be written: {problem.strerror or problem}") from None
    return path


def lef(cells, site, path, command):
    """One LEF for a library's cells, each given as (reader.Layout, schematic.pins of its schematic)."""
    lines = [f"# {command}", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for layout, pins in cells:
        lines += _macro(layout, pins, site)
    lines += ["END LIBRARY", ""]
    return write(path, "\n".join(lines))


def _macro(layout, pins, site):
    ports = [name for name, _ in pins]
    _check_pins(layout, ports)
    welltap = (layout.layers["poly"] & layout.layers["diff"]).is_empty() and not layout.layers["tap"].is_empty()
    lines = [f"MACRO {layout.cell}", "  CLASS CORE WELLTAP ;" if welltap else "  CLASS CORE ;", f"  FOREIGN {layout.cell} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(layout.width):.3f} BY {um(layout.height):.3f} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    obstruction = {layer: db.Region() for layer in LEF_LAYERS}
    for layer in LEF_LAYERS:
        for net in layout.net_names(layer):
            if net not in ports or (layer == "li1" and net in SUPPLIES):
                obstruction[layer].insert(layout.shapes(net, layer))
    for port, letter in pins:
        use = SUPPLIES.get(port, "SIGNAL")
        # the kit marks its supplies :I in CDL and INOUT in LEF
        lines += [f"  PIN {port}", f"    DIRECTION {'INOUT' if use != 'SIGNAL' else DIRECTIONS[letter]} ;", f"    USE {use} ;"]
        if use == "SIGNAL":
            gate, diffusion = layout.gate_area(port), layout.diffusion_area(port)
            if gate:
                lines.append(f"    ANTENNAGATEAREA {gate / 1e6:.6f} ;")
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {diffusion / 1e6:.6f} ;")
        geometry = _port_geometry(layout, port, use)
        if not any(not region.is_empty() for region in geometry.values()):
            raise LefError(f"{layout.where}: port {port} of the schematic has no metal or well labelled {port} in the layout")
        if use != "SIGNAL" and _abuts(layout, geometry.get("met1")):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, region in geometry.items():
            if not region.is_empty():
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_rect(box)}" for box in _boxes(region, layout.where)]
        lines += ["    END", f"  END {port}"]
    if any(not region.is_empty() for region in obstruction.values()):
        lines.append("  OBS")
        for layer, region in obstruction.items():
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {_rect(box)}" for box in _boxes(region, layout.where)]
        lines.append("  END")
    lines += [f"END {layout.cell}", ""]
    return lines


def _check_pins(layout, ports):
    pinned = sorted({text for text, layer, _, _, pin in layout.labels if pin and layer in LEF_LAYERS and text not in ports})
    if pinned:
        raise LefError(f"{layout.where}: the layout pins {', '.join(pinned)}, which its schematic's .subckt line does not list")


def _port_geometry(layout, port, use):
    """{layer: Region} of a port: its net's metal, or the well that carries its label."""
    geometry = {}
    for layer in LEF_LAYERS:
        # supply li1 goes under OBS, as the kit's rails do
        if use == "SIGNAL" or layer != "li1":
            geometry[layer] = db.Region(layout.shapes(port, layer))
    wells = {"nwell": layout.layers["nwell"], "pwell": layout.layers["boundary"] - layout.layers["nwell"]}
    for layer, region in wells.items():
        points = [db.Point(x, y) for text, other, x, y, _ in layout.labels if text == port and other == layer]
        if points:
            geometry[layer] = db.Region([polygon for polygon in region.each() if any(polygon.inside(point) for point in points)])
    return geometry


def _abuts(layout, region):
    """Whether metal of the region runs from the left edge of the cell to the right, as a rail does."""
    return region is not None and any(polygon.bbox().left <= 0 and polygon.bbox().right >= layout.width for polygon in region.each())


def _boxes(region, where):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_convex(db.Polygon.PO_horizontal):
            if not part.is_box():
                raise LefError(f"{where}: a shape at ({part.bbox().center().x / 1000:g}, {part.bbox().center().y / 1000:g}) "
                               f"is not made of rectangles")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _rect(box):
    return f"RECT {um(box.left):.3f} {um(box.bottom):.3f} {um(box.right):.3f} {um(box.top):.3f} ;"
