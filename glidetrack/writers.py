import datetime
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk

# the kit's GDS layers and purposes
GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li1": (67, 20),
       "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nwell": (64, 20), "nsdm": (93, 44),
       "psdm": (94, 20), "hvtp": (78, 44), "areaid_sc": (81, 4), "boundary": (235, 4)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "nwell": (64, 5), "pwell": (64, 59)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "nwell": (64, 16), "pwell": (122, 16)}
LEF_LAYERS = ("li1", "met1", "met2")
# gdstk stamps the time of writing unless given one; a fixed stamp makes two builds of one source the same bytes
STAMP = datetime.datetime(1970, 1, 1)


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
        raise RuntimeError("writing .mag needs magic on PATH and $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    path = Path(path).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder, "write.tcl")
        script.write_text(f"drc off\ngds readonly false\ngds read {Path(gds_path).resolve()}\nload {drawn.name}\n"
                          f"save {path.with_suffix('')}\nquit -noprompt\n")
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode or not path.is_file():
        raise RuntimeError(f"magic did not write {path}: {(result.stderr or result.stdout)[-400:]}")
    return path


def views(drawn, gds_path, mag_path=None):
    """The GDS and, where mag_path is given, the .mag, moved into place together once both are written."""
    targets = [Path(gds_path)] + ([Path(mag_path)] if mag_path else [])
    folders = []
    try:
        # write beside each target, so that the move is a rename on one file system
        for target in targets:
            target.parent.mkdir(parents=True, exist_ok=True)
            folders.append(Path(tempfile.mkdtemp(prefix=f".{target.name}.", dir=target.parent)))
        written = [gds(drawn, folders[0] / targets[0].name)]
        if mag_path:
            written.append(mag(drawn, written[0], folders[1] / targets[1].name))
        for source, target in zip(written, targets):
            os.replace(source, target)
    finally:
        for folder in folders:
            shutil.rmtree(folder, ignore_errors=True)
    return targets


def lef(cells, path, command):
    """One LEF for a library's cells, pins in each cell's port order, every other metal under OBS."""
    lines = [f"# {command}", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for drawn in cells:
        lines += _macro(drawn)
    lines += ["END LIBRARY", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _rect(shape):
    return f"RECT {um(shape.left):.3f} {um(shape.bottom):.3f} {um(shape.right):.3f} {um(shape.top):.3f} ;"


def _macro(drawn):
    t = drawn.template
    lines = [f"MACRO {drawn.name}", "  CLASS CORE WELLTAP ;" if drawn.kind == "welltap" else "  CLASS CORE ;",
             f"  FOREIGN {drawn.name} ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(drawn.width):.3f} BY {um(drawn.height):.3f} ;",
             "  SYMMETRY X Y ;", f"  SITE {t.site} ;"]
    metal = [shape for shape in drawn.shapes if shape.layer in LEF_LAYERS]
    for port in drawn.ports:
        use = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}.get(port, "SIGNAL")
        direction = "INOUT" if use != "SIGNAL" else _direction(drawn, port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port == "VPB":
            well = next(shape for shape in drawn.shapes if shape.layer == "nwell")
            lines += ["    PORT", "      LAYER nwell ;", f"        {_rect(well)}", "    END"]
        elif port == "VNB":
            lines += ["    PORT", "      LAYER pwell ;", f"        RECT 0.000 -0.190 {um(drawn.width):.3f} 0.190 ;", "    END"]
        else:
            lines.append("    PORT")
            for layer in LEF_LAYERS:
                own = [shape for shape in metal if shape.net == port and shape.layer == layer]
                if own:
                    lines.append(f"      LAYER {layer} ;")
                    lines += [f"        {_rect(shape)}" for shape in own]
            lines.append("    END")
        lines.append(f"  END {port}")
    inner = [shape for shape in metal if shape.net not in drawn.ports]
    if inner:
        lines.append("  OBS")
        for layer in LEF_LAYERS:
            own = [shape for shape in inner if shape.layer == layer]
            if own:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {_rect(shape)}" for shape in own]
        lines.append("  END")
    lines += [f"END {drawn.name}", ""]
    return lines


def _direction(drawn, port):
    gates = {shape.net for shape in drawn.shapes if shape.layer == "poly"}
    return "INPUT" if port in gates else "OUTPUT"
