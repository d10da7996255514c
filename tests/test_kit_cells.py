import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from glidetrack import reader, retarget, router, writers

from drawn_rules import crowded, cut_contacts, layers_of, licons_near_npc

HD = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd")

# kit cells that the generator cannot draw yet, with the reason it gives
NOT_DRAWN = {}
# kit cells that the reader refuses, with the reason
NOT_READ = {
    "conb_1": "it holds a poly resistor on 66/15, a layer the reader does not know",
}
DRAWN = ["buf_1", "and2_1", "or2_1", "inv_1", "inv_2", "clkinv_1", "nor2_1", "nand2_1", "nand3_1", "nand4_1", "nor3_1", "o21ai_0", "a21oi_1", "a21o_1",
         "a22oi_1", "xor2_1", "mux2i_1", "einvp_1", "dfxtp_1", "mux4_2"]
# drawn kit cells whose layout in gt12 does not read back as the kit's devices, with the reason
NOT_READ_BACK = {}


def kit_layout(folder, name):
    """The kit cell copied flat under a glidetrack name, so that the reader takes it as a gt9 layout."""
    source = HD / "gds" / "sky130_fd_sc_hd.gds"
    assert source.is_file(), f"the kit's hd GDS is missing: {source}"
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(f"sky130_fd_sc_hd__{name}")
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(f"sky130_gt_sc_gt9__kit_{name}")
    for index in layout.layer_indexes():
        target = copy.layer(layout.get_info(index))
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                top.shapes(target).insert(shape.text.transformed(shapes.trans()))
            elif not shape.is_edge():
                top.shapes(target).insert(shape.polygon.transformed(shapes.trans()))
            shapes.next()
    path = folder / f"kit_{name}.gds"
    copy.write(str(path))
    return path


def kit_devices(name):
    """Counter of (model, width nm, length nm, gate or '*' for an inner net) over the kit's CDL, one entry per device."""
    text = (HD / "cdl" / "sky130_fd_sc_hd.cdl").read_text().replace("\n+", " ")
    body = re.search(rf"^\.SUBCKT sky130_fd_sc_hd__{name} (.*?)$(.*?)^\.ENDS", text, re.M | re.S)
    assert body, f"no {name} in the kit's CDL"
    ports = set(body.group(1).split())
    found = Counter()
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        gate = words[2] if words[2] in ports else "*"
        # the CDL's special_nfet_01v8 is drawn as a plain nfet_01v8, with no marker layer
        model = "sky130_fd_pr__" + words[5].replace("special_nfet", "nfet")
        found[model, round(float(size["w"]) * 1000), round(float(size["l"]) * 1000), gate] += int(size.get("m", 1))
    return found


def read_devices(plan):
    ports = set(plan.ports)
    found = Counter()
    for device in plan.devices:
        found[device.model, device.width, device.length, device.gate if device.gate in ports else "*"] += device.fingers
    return found


@pytest.mark.parametrize("name", DRAWN + sorted(NOT_DRAWN))
def test_the_reader_recovers_the_devices_of_a_kit_cell(tmp_path, name):
    found = reader.recover(kit_layout(tmp_path, name))
    assert read_devices(found.plan) == kit_devices(name)


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(reason=reason, raises=reader.ReadError, strict=True))
                                  for name, reason in sorted(NOT_READ.items())])
def test_kit_cells_that_the_reader_refuses(tmp_path, name):
    reader.recover(kit_layout(tmp_path, name))


@pytest.mark.parametrize("name", DRAWN + [pytest.param(name, marks=pytest.mark.xfail(reason=reason, raises=router.RouteError, strict=True))
                                          for name, reason in sorted(NOT_DRAWN.items())])
def test_a_kit_cell_retargets_to_gt12(table, gt12, tmp_path, name):
    found = reader.recover(kit_layout(tmp_path, name))
    drawn = retarget.retarget(found, gt12, table)
    assert drawn.height == gt12.height


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=NOT_READ_BACK[name], raises=reader.ReadError, strict=True))
    if name in NOT_READ_BACK else name for name in DRAWN])
def test_a_kit_cell_retargeted_to_gt12_reads_back_as_the_kits_devices(table, gt12, tmp_path, name):
    drawn = retarget.retarget(reader.recover(kit_layout(tmp_path, name)), gt12, table)
    again = reader.recover(writers.gds(drawn, tmp_path / f"{drawn.name}.gds"))
    assert read_devices(again.plan) == kit_devices(name)


@pytest.fixture(scope="module")
def gt12_retargets(tmp_path_factory, table, gt12):
    """The gt12 retarget of a kit cell by name, drawn once for the module."""
    folder = tmp_path_factory.mktemp("kit_retargets")
    found = {}

    def drawn(name):
        if name not in found:
            found[name] = retarget.retarget(reader.recover(kit_layout(folder, name)), gt12, table)
        return found[name]
    return drawn


@pytest.mark.parametrize("name", DRAWN)
def test_every_licon_of_a_kit_cell_retargeted_to_gt12_is_whole(table, gt12_retargets, name):
    assert cut_contacts(gt12_retargets(name).shapes, table) == []


@pytest.mark.parametrize("name", DRAWN)
def test_no_two_shapes_of_one_net_in_a_kit_cell_retargeted_to_gt12_come_nearer_than_their_spacing(table, gt12_retargets, name):
    assert crowded(gt12_retargets(name).shapes, table) == []


@pytest.mark.parametrize("name", DRAWN)
def test_npc_keeps_licon_4_from_every_diffusion_licon_of_a_kit_cell_retargeted_to_gt12(table, gt12_retargets, name):
    assert licons_near_npc(layers_of(gt12_retargets(name).shapes), table) == []
