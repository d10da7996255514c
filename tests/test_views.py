import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from glidetrack import cell, plan, reader, schematic, writers

from conftest import CASES, ROOT, cell_plan

BUFFER = "sky130_gt_sc_gt9__router_buffer"


def read_back(drawn, folder):
    return reader.Layout(writers.gds(drawn, folder / f"{drawn.name}.gds"))


@pytest.fixture(scope="module")
def buffer_gds(table, gt9, tmp_path_factory):
    drawn = cell.build(plan.load(CASES / "router_buffer" / "plan.toml"), gt9, table)
    return writers.gds(drawn, tmp_path_factory.mktemp("buffer") / f"{drawn.name}.gds")


def write_lef(layout, schematic_path, folder):
    pins = schematic.pins(schematic_path, layout.cell)
    return writers.lef([(layout, pins)], "unithd", folder / "cells.lef", "glidetrack lef --template gt9 test").read_text()


def macro(text, name):
    """{(PIN name or OBS, layer): Region in nm} and {pin: {keyword: value}} of one macro of a LEF."""
    body = text.split(f"MACRO {name}\n")[1].split(f"END {name}\n")[0]
    geometry, properties, section, layer = {}, {}, None, None
    for line in body.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            section, layer = words[1], None
            properties[section] = {}
        elif line == "  OBS":
            section, layer = "OBS", None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = db.Box(*(round(float(word) * 1000) for word in words[1:5]))
            geometry.setdefault((section, layer), db.Region()).insert(box)
        elif section not in (None, "OBS") and words[-1] == ";" and words[0] not in ("END", "PORT"):
            properties[section][words[0]] = " ".join(words[1:-1])
    return geometry, properties


def copy_schematic(folder, old, new):
    text = (CASES / "router_buffer" / "gt9.spice").read_text()
    assert old in text
    path = folder / "buffer.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_inv_1_gate_antenna_matches_the_hand_calculation(table, library, request, tmp_path):
    # gate area of A: length times width of every finger whose gate is A, 1.0 x 0.15 + 0.42 x 0.19 = 0.2298 um2
    drawn_plan = cell_plan("inv_1")
    by_hand = sum(finger.width * finger.length for finger in drawn_plan.fingers if finger.gate == "A") / 1e6
    assert by_hand == pytest.approx(0.2298)
    layout = read_back(cell.build(drawn_plan, request.getfixturevalue(library), table), tmp_path)
    text = write_lef(layout, ROOT / "cells" / "inv_1" / f"{library}.spice", tmp_path)
    _, properties = macro(text, layout.cell)
    assert float(properties["A"]["ANTENNAGATEAREA"]) == pytest.approx(by_hand, abs=5e-7)
    assert "ANTENNADIFFAREA" not in properties["A"] and "ANTENNAGATEAREA" not in properties["Y"]


def test_buffer_gate_antenna_matches_the_hand_calculation(buffer_gds, tmp_path):
    # A drives MP1 (1.0 um) and MN1 (0.42 um), both 0.15 um long: 0.15 * 1.42 = 0.213 um2
    layout = reader.Layout(buffer_gds)
    _, properties = macro(write_lef(layout, CASES / "router_buffer" / "gt9.spice", tmp_path), BUFFER)
    assert properties["A"]["ANTENNAGATEAREA"] == "0.213000"


def test_antenna_figures_agree_with_magics_lef_write(buffer_gds, tmp_path):
    magic = shutil.which("magic")
    rc = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    assert magic and os.path.isfile(rc), "the comparison needs magic and the kit's magicrc"
    layout = reader.Layout(buffer_gds)
    ours = macro(write_lef(layout, CASES / "router_buffer" / "gt9.spice", tmp_path), BUFFER)[1]
    script = tmp_path / "lef.tcl"
    script.write_text(f"drc off\ngds readonly true\ngds read {layout.path}\nload {BUFFER}\nlef write {tmp_path / 'magic.lef'}\nquit -noprompt\n")
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc, str(script)], cwd=tmp_path, capture_output=True, stdin=subprocess.DEVNULL)
    theirs = macro((tmp_path / "magic.lef").read_text(), BUFFER)[1]
    figures = {(pin, key): value for pin in ("A", "Y") for key, value in ours[pin].items() if key.startswith("ANTENNA")}
    assert set(figures) == {("A", "ANTENNAGATEAREA"), ("Y", "ANTENNADIFFAREA")}
    assert figures == {(pin, key): theirs[pin][key] for pin, key in figures}


def test_buffer_obs_files_the_inner_net_under_its_own_layers(buffer_gds, tmp_path):
    layout = reader.Layout(buffer_gds)
    geometry, _ = macro(write_lef(layout, CASES / "router_buffer" / "gt9.spice", tmp_path), BUFFER)
    ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}
    inner = [net for net in layout.net_names("li1") if net not in ports]
    assert inner == ["net1"]
    # the inner net X runs on a met1 track between its drains and the pads of the second stage
    expected = {"li1": db.Region(layout.shapes("net1", "li1") + layout.shapes("VPWR", "li1") + layout.shapes("VGND", "li1")),
                "met1": db.Region(layout.shapes("net1", "met1"))}
    assert not expected["met1"].is_empty()
    assert {layer for section, layer in geometry if section == "OBS"} == set(expected)
    for layer, region in expected.items():
        assert (geometry["OBS", layer] ^ region).is_empty(), layer


def test_rails_abut_on_met1_and_their_li1_goes_under_obs(buffer_gds, tmp_path):
    layout = reader.Layout(buffer_gds)
    geometry, properties = macro(write_lef(layout, CASES / "router_buffer" / "gt9.spice", tmp_path), BUFFER)
    for rail in ("VPWR", "VGND"):
        assert properties[rail]["SHAPE"] == "ABUTMENT" and properties[rail]["DIRECTION"] == "INOUT"
        assert {layer for section, layer in geometry if section == rail} == {"met1"}
        assert (geometry[rail, "met1"] ^ db.Region(layout.shapes(rail, "met1"))).is_empty()
    assert {layer for section, layer in geometry if section == "VPB"} == {"nwell"}
    assert {layer for section, layer in geometry if section == "VNB"} == {"pwell"}
    assert (geometry["VNB", "pwell"] & layout.layers["nwell"]).is_empty()
    assert "SHAPE" not in properties["A"] and "SHAPE" not in properties["VPB"]
    assert (geometry["Y", "li1"] ^ db.Region(layout.shapes("Y", "li1"))).is_empty()


@pytest.mark.parametrize("a, y", [("I", "O"), ("O", "I"), ("B", "B")])
def test_directions_come_from_the_pininfo_line(buffer_gds, tmp_path, a, y):
    path = copy_schematic(tmp_path, "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O", f"*.PININFO A:{a} VGND:I VNB:I VPB:I VPWR:I Y:{y}")
    _, properties = macro(write_lef(reader.Layout(buffer_gds), path, tmp_path), BUFFER)
    assert (properties["A"]["DIRECTION"], properties["Y"]["DIRECTION"]) == (schematic.DIRECTIONS[a], schematic.DIRECTIONS[y])


def test_an_output_on_diffusion_alone_is_written_as_the_schematic_says(buffer_gds, tmp_path):
    # Y touches no poly, as a pass gate's output does; the old guess called every such pin an output
    path = copy_schematic(tmp_path, "Y:O", "Y:B")
    _, properties = macro(write_lef(reader.Layout(buffer_gds), path, tmp_path), BUFFER)
    assert properties["Y"]["DIRECTION"] == "INOUT"


def test_pins_keep_the_order_of_the_subckt_line(buffer_gds, tmp_path):
    path = copy_schematic(tmp_path, "__router_buffer A VGND VNB VPB VPWR Y", "__router_buffer Y VPWR VPB VNB VGND A")
    text = write_lef(reader.Layout(buffer_gds), path, tmp_path)
    assert text.splitlines()[0] == "# glidetrack lef --template gt9 test"
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["Y", "VPWR", "VPB", "VNB", "VGND", "A"]


@pytest.mark.parametrize("old, new, error", [
    ("*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n", "", "no \\*.PININFO line"),
    ("VPWR:I Y:O", "VPWR:I", "leaves out Y"),
    ("Y:O", "Y:O Z:O", "names Z, which the .subckt line does not"),
    ("A:I", "A:X", "holds A:X"),
    ("A:I", "A", "holds A,"),
    ("Y:O", "Y:O Y:I", "gives Y twice"),
    ("*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n", "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n" * 2, "2 \\*.PININFO lines"),
    (".subckt sky130_gt_sc_gt9__router_buffer", ".subckt sky130_gt_sc_gt9__nokit", "no .subckt sky130_gt_sc_gt9__router_buffer"),
])
def test_a_schematic_without_agreeing_pininfo_is_refused(tmp_path, old, new, error):
    with pytest.raises(schematic.SchematicError, match=error):
        schematic.pins(copy_schematic(tmp_path, old, new), BUFFER)


def test_a_missing_schematic_is_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no such schematic"):
        schematic.pins(tmp_path / "none.spice", BUFFER)


def test_pininfo_after_a_continued_subckt_line_is_read(tmp_path):
    path = copy_schematic(tmp_path, " VPWR Y\n", " VPWR\n+ Y\n")
    assert schematic.pins(path, BUFFER)[-1] == ("Y", "O")


def test_a_port_the_layout_lacks_is_refused(buffer_gds, tmp_path):
    path = copy_schematic(tmp_path, "VPWR Y\n*.PININFO", "VPWR Y B\n*.PININFO B:I")
    with pytest.raises(writers.LefError, match="port B of the schematic has no metal"):
        write_lef(reader.Layout(buffer_gds), path, tmp_path)


def test_a_layout_pin_the_schematic_lacks_is_refused(buffer_gds, tmp_path):
    path = copy_schematic(tmp_path, "VPWR Y\n*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O", "VPWR\n*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I")
    with pytest.raises(writers.LefError, match="the layout pins Y"):
        write_lef(reader.Layout(buffer_gds), path, tmp_path)


def test_tap_1_is_a_welltap_with_rails_only(table, gt9, tmp_path):
    layout = read_back(cell.build(cell_plan("tap_1"), gt9, table), tmp_path)
    text = write_lef(layout, ROOT / "cells" / "tap_1" / "gt9.spice", tmp_path)
    geometry, properties = macro(text, layout.cell)
    assert "  CLASS CORE WELLTAP ;" in text and set(properties) == {"VGND", "VPWR"}
    assert {layer for section, layer in geometry} == {"met1", "li1"} and ("OBS", "li1") in geometry


@pytest.mark.parametrize("name, library", [("inv_1", "gt9"), ("inv_1", "gt12"), ("tap_1", "gt9"), ("buffer", "gt9")])
def test_every_mcon_is_the_kits_square(table, name, library, request, tmp_path):
    # ct.1: an mcon is exactly 0.17 um square
    if name == "buffer":
        layout = reader.Layout(request.getfixturevalue("buffer_gds"))
    else:
        layout = read_back(cell.build(cell_plan(name), request.getfixturevalue(library), table), tmp_path)
    cuts = list(layout.layers["mcon"].each())
    assert cuts and all(cut.is_box() and (cut.bbox().width(), cut.bbox().height()) == (170, 170) for cut in cuts)


def test_lef_of_a_cell_with_no_layout_is_a_one_line_error():
    result = subprocess.run([sys.executable, "-m", "glidetrack", "lef", "--template", "gt9", "nokit_cell", "--output", os.devnull],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "sky130_gt_sc_gt9__nokit_cell.gds: no such layout" in result.stderr
