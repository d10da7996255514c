import dataclasses
import itertools
import math
import subprocess
import sys

import klayout.db as db
import pytest

from glidetrack import cell, plan, router, rules, wells, writers
from glidetrack.geometry import Shape
from glidetrack.row import Drawn

from conftest import CASES, INV_1_DEVICES, ROOT, cell_plan


def test_inv_1_width_in_gt9_matches_the_hand_calculation(table, gt9):
    # edge to diffusion difftap.3 / 2, diffusion around the supply contact licon.5a, that contact's li1 licon.1, li.3 to
    # the li1 of A's pad, which stands beside Y's drain strip across the channel and so is as narrow as its licon
    edge, enclosure, contact, li1_space, step = 0.135, 0.04, 0.17, 0.17, 0.005
    pad = edge + enclosure + contact + li1_space + contact / 2
    assert pad == pytest.approx(0.60)
    # each pin label keeps one grid step inside its li1, on the pin grid x = 0.23 + 0.46 n
    pad = max(pad, 0.69 - contact / 2 + step)
    output = max(pad + contact / 2 + li1_space + contact / 2, 1.15 - contact / 2 + step)
    assert (pad, output) == (pytest.approx(0.61), pytest.approx(1.07))
    content = output + contact / 2 + enclosure + edge
    assert content == pytest.approx(1.33)
    drawn_plan = cell_plan("inv_1")
    drawn = cell.build(drawn_plan, gt9, table)
    pins = {label.text: label.x for label in drawn.labels if label.layer == "li1"}
    assert pins == {"A": 690, "Y": 1150}
    diffusion = [shape for shape in drawn.shapes if shape.layer == "diff"]
    assert abs(max(shape.right for shape in diffusion) + 135 - content * 1000) <= 5
    assert drawn.width == 1380  # three sites of 0.46 um
    # the N gate's length sets nothing on this path, so a 0.15 um N gate gives the same width
    short = [dataclasses.replace(finger, length=150) for finger in drawn_plan.fingers]
    assert cell.build(dataclasses.replace(drawn_plan, fingers=short), gt9, table).width == 1380


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_inv_1_devices(table, library, request):
    row = request.getfixturevalue(library)
    drawn = cell.build(cell_plan("inv_1"), row, table)
    poly = [shape for shape in drawn.shapes if shape.layer == "poly"]
    diffusion = [shape for shape in drawn.shapes if shape.layer == "diff"]
    gates = {(p.right - p.left, d.top - d.bottom) for p in poly for d in diffusion
             if p.left < d.right and d.left < p.right and p.bottom <= d.bottom and p.top >= d.top}
    assert sorted(gates) == [(150, 1000), (190, 420)]


@pytest.mark.parametrize("name", ["inv_1", "tap_1"])
@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_no_gated_well_touches_vdd(table, library, name, request):
    drawn = cell.build(cell_plan(name), request.getfixturevalue(library), table)
    assert wells.gated_well_faults(drawn) == []


def test_well_check_catches_a_tap_on_vdd(table, gt9):
    drawn = cell.build(cell_plan("tap_1"), gt9, table)
    shapes = [dataclasses.replace(shape, net="VDD") if shape.layer == "tap" and shape.net == "VPWR" else shape for shape in drawn.shapes]
    faults = wells.gated_well_faults(dataclasses.replace(drawn, shapes=shapes))
    assert any("tapped to VDD" in fault for fault in faults)


def test_well_check_catches_a_vdd_wire_over_the_well(table, gt9):
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    shapes = drawn.shapes + [Shape("met2", 500, 1500, 1500, 1800, "VDD", "planted")]
    assert wells.gated_well_faults(dataclasses.replace(drawn, shapes=shapes))


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_tap_1_is_one_site(table, library, request):
    drawn = cell.build(cell_plan("tap_1"), request.getfixturevalue(library), table)
    assert drawn.width == 460 and drawn.ports == ["VGND", "VPWR"]
    assert not [label for label in drawn.labels if label.text in ("VPB", "VNB")]


def read_back(drawn, folder):
    from glidetrack import reader
    return reader.Layout(writers.gds(drawn, folder / f"{drawn.name}.gds"))


def test_router_joins_a_gate_net_across_the_pad_of_another(table, gt9, tmp_path):
    # the gates of A stand either side of the gate of B, whose pad lies between the two pads of A
    interleaved = plan.load(CASES / "router_interleaved" / "plan.toml")
    drawn = cell.build(interleaved, gt9, table)
    wires = [shape for shape in drawn.shapes if shape.group == "track_A"]
    pad = next(shape for shape in drawn.shapes if "poly_licon" in shape.names and shape.net == "B")
    assert len(wires) == 1 and wires[0].left < pad.left and pad.right < wires[0].right
    assert wires[0].layer == "met1" and (wires[0].bottom + wires[0].top) // 2 in gt9.pin_ys(0, gt9.height)
    layout = read_back(drawn, tmp_path)
    assert layout.gate_area("A") == 2 * 1000 * 150 and layout.gate_area("B") == 1000 * 150


def test_pins_sit_on_pin_tracks(table, gt9):
    drawn_plan = cell_plan("inv_1")
    drawn = cell.build(drawn_plan, gt9, table)
    pins = {label.text: label for label in drawn.labels if label.layer == "li1"}
    assert set(pins) == {"A", "Y"}
    for label in pins.values():
        assert (label.x - 230) % 460 == 0 and (label.y - 170) % 340 == 0


def test_lef_lists_pins_in_port_order(table, gt9, tmp_path):
    from glidetrack import reader, schematic
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    layout = reader.Layout(writers.gds(drawn, tmp_path / f"{drawn.name}.gds"))
    pins = schematic.pins(ROOT / "cells" / "inv_1" / "gt9.spice", drawn.name)
    text = writers.lef([(layout, pins)], gt9.site, tmp_path / "gt9.lef", "glidetrack lef --template gt9 inv_1").read_text()
    assert text.splitlines()[0] == "# glidetrack lef --template gt9 inv_1"
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "SITE unithd ;" in text and "SIZE 1.380 BY 2.720 ;" in text


def test_missing_plan_is_a_one_line_error(tmp_path):
    result = subprocess.run([sys.executable, "-m", "glidetrack", "build", "nokit_cell", "--template", "gt9", "--no-mag"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "no such plan" in result.stderr


def test_garbled_plan_fails(tmp_path):
    path = tmp_path / "inv_1" / "plan.toml"
    path.parent.mkdir()
    path.write_text(INV_1_DEVICES.replace('band = "n"', 'band = "q"'))
    with pytest.raises(plan.PlanError, match="band 'q'"):
        plan.load(path)


def test_gds_reads_back_with_its_labels(table, gt9, tmp_path):
    from glidetrack import reader
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    regions, labels = reader.read(writers.gds(drawn, tmp_path / "inv_1.gds"), drawn.name)
    assert regions["boundary"].bbox().right == drawn.width
    assert {(text, layer) for text, layer, _, _ in labels} >= {("A", "li1"), ("Y", "li1"), ("VPWR", "met1"), ("VGND", "met1"), ("VPB", "nwell"), ("VNB", "pwell")}
    licon_area = sum(shape.width * shape.height for shape in drawn.shapes if shape.layer == "licon")
    assert regions["licon"].area() == licon_area


def test_reading_a_missing_layout_fails(tmp_path):
    from glidetrack import reader
    with pytest.raises(reader.ReadError, match="no such layout"):
        reader.read(tmp_path / "none.gds", "nokit_inv")


def test_router_joins_an_inner_gate_net_to_its_drains_on_a_channel_track(table, gt9, tmp_path):
    buffer = plan.load(CASES / "router_buffer" / "plan.toml")
    drawn = cell.build(buffer, gt9, table)
    wires = [shape for shape in drawn.shapes if shape.group == "track_X"]
    assert len(wires) == 1 and (wires[0].bottom + wires[0].top) // 2 in gt9.pin_ys(0, gt9.height)
    # the drains of the first stage and both pads of the second stage hang from the wire
    drains = [shape for shape in drawn.shapes if shape.layer == "li1" and shape.net == "X" and shape.group.startswith("c")]
    pads = [shape for shape in drawn.shapes if "poly_licon" in shape.names and shape.net == "X"]
    assert drains and len(pads) == 2
    assert all(wires[0].left <= (shape.left + shape.right) // 2 <= wires[0].right for shape in drains + pads)
    layout = read_back(drawn, tmp_path)
    inner = [net for net in layout.net_names("poly") if net != "A"]
    assert inner == ["net1"] and layout.gate_area("net1") == (2 * 1000 + 2 * 420) * 150
    assert layout.diffusion_area("net1") > 0


def test_mag_is_written_in_the_kits_magic_layers(table, gt9, tmp_path):
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    gds = writers.gds(drawn, tmp_path / f"{drawn.name}.gds")
    text = writers.mag(drawn, gds, tmp_path / f"{drawn.name}.mag").read_text()
    assert text.splitlines()[1] == "tech sky130A"
    for layer in ("scpmoshvt", "scnmos", "pdiffc", "ndiffc", "polycont", "locali", "metal1"):
        assert f"<< {layer} >>" in text
    assert text.rstrip().endswith("<< end >>")


def test_one_row_always_on_plan_is_refused(table, gt9):
    always_on = dataclasses.replace(cell_plan("inv_1"), domain="always-on")
    with pytest.raises(plan.PlanError, match="two rows high"):
        cell.build(always_on, gt9, table)


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_series_n_devices_share_one_diffusion_and_the_output_takes_the_channel(table, library, request):
    row = request.getfixturevalue(library)
    nand2 = plan.load(CASES / "router_nand2" / "plan.toml")
    drawn = cell.build(nand2, row, table)
    band = row.bands["n"]
    n_diffusion = [shape for shape in drawn.shapes if shape.layer == "diff" and shape.top <= band.top]
    n_contacts = [shape for shape in drawn.shapes if shape.layer == "licon" and shape.top <= band.top and "poly_licon" not in shape.names]
    # MID joins the two N gates and nothing else, so it is drawn with no contact, and only Y and VGND are contacted
    assert len(n_diffusion) == 1 and {contact.net for contact in n_contacts} == {"Y", "VGND"}
    assert len({contact.left for contact in n_contacts}) == 2
    assert all(n_diffusion[0].left < contact.left and contact.right < n_diffusion[0].right for contact in n_contacts)
    wires = [shape for shape in drawn.shapes if shape.group == "track_Y"]
    assert len(wires) == 1 and (wires[0].bottom + wires[0].top) // 2 in row.pin_ys(0, row.height)
    y_contacts = [shape for shape in drawn.shapes if shape.layer == "licon" and shape.net == "Y"]
    assert {shape.top <= band.top for shape in y_contacts} == {True, False}
    assert all(wires[0].left <= shape.left and shape.right <= wires[0].right for shape in y_contacts)


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_device_written_drain_first_continues_the_diffusion(table, library, request):
    row = request.getfixturevalue(library)
    nand2 = plan.load(CASES / "router_nand2" / "plan.toml")
    devices = [dataclasses.replace(device, source=device.drain, drain=device.source) if device.name == "MPB" else device
               for device in nand2.devices]
    drawn = cell.build(dataclasses.replace(nand2, devices=devices), row, table)
    band = row.bands["p"]
    p_diffusion = [shape for shape in drawn.shapes if shape.layer == "diff" and shape.bottom >= band.bottom]
    p_contacts = [shape for shape in drawn.shapes
                  if shape.layer == "licon" and shape.bottom >= band.bottom and "poly_licon" not in shape.names]
    assert len(p_diffusion) == 1 and len({contact.left for contact in p_contacts}) == 3
    assert drawn.width == cell.build(nand2, row, table).width


def test_diffusion_of_devices_of_two_widths_keeps_each_width():
    from glidetrack.row import merge_diffusion
    wide = [Shape("diff", left, 235, left + 400, 885, None, "n1") for left in (0, 300)]
    narrow = [Shape("diff", left, 465, left + 400, 885, None, "n1") for left in (900, 1200)]
    merged = merge_diffusion(wide + narrow)
    assert sorted((shape.left, shape.right, shape.bottom) for shape in merged) == [(0, 700, 235), (700, 1600, 465)]


def test_n_devices_that_share_no_node_are_drawn_on_strips_of_their_own(table, gt9):
    # MNB no longer meets MID, so the N band breaks its diffusion between the two N gates
    nand2 = plan.load(CASES / "router_nand2" / "plan.toml")
    devices = [dataclasses.replace(device, source="Q", drain="R") if device.name == "MNB" else device for device in nand2.devices]
    drawn = cell.build(dataclasses.replace(nand2, devices=devices), gt9, table)
    band = gt9.bands["n"]
    n_diffusion = sorted((shape for shape in drawn.shapes if shape.layer == "diff" and shape.top <= band.top), key=lambda shape: shape.left)
    n_gates = sorted((shape for shape in drawn.shapes if "gate" in shape.names and shape.top <= band.top), key=lambda shape: shape.left)
    assert len(n_diffusion) == 2 and [gate.net for gate in n_gates] == ["A", "B"]
    assert all(strip.left < gate.left and gate.right < strip.right for strip, gate in zip(n_diffusion, n_gates))
    contacts = {shape.net for shape in drawn.shapes if shape.layer == "licon" and shape.top <= band.top}
    assert contacts == {"MID", "Y", "Q", "R"}


PAD_RULES = {"poly": "poly.2", "li1": "li.3", "npc": "npc.2"}


def pad_spacing_faults(drawn, table):
    """Places where poly or li1 of two nets, or two npc shapes of any nets, come closer than the table allows, as
    sentences. npc is checked as one merged region, so a gap or a notch under npc.2 where pads' npc meets counts too."""
    faults = []
    for layer, name in PAD_RULES.items():
        rule = table.rules[name]
        shapes = [shape for shape in drawn.shapes if shape.layer == layer]
        nets = {None: shapes} if layer == "npc" else {}
        if layer != "npc":
            for shape in shapes:
                nets.setdefault(shape.net, []).append(shape)
        regions = {net: db.Region([db.Box(s.left, s.bottom, s.right, s.top) for s in found]).merged() for net, found in nets.items()}
        pairs = [(net, net) for net in regions] if layer == "npc" else itertools.combinations(sorted(regions, key=str), 2)
        for a, b in pairs:
            found = regions[a].space_check(rule.nm) if a == b else regions[a].separation_check(regions[b], rule.nm)
            for pair in found.each():
                box = pair.bbox()
                faults.append(f"{layer} of {a} and {b} at ({box.center().x / 1000:g}, {box.center().y / 1000:g}), under {rule.name}")
    return faults


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("layer", sorted(PAD_RULES))
def test_pad_check_passes_the_rule_distance_and_catches_one_step_less(table, gt9, layer, mirrored, axis):
    space = table.rules[PAD_RULES[layer]].nm
    for gap, found in ((space, 0), (space - rules.GRID, 1)):
        # a second shape of net B touches the first, which is no fault
        spans = [(0, 330, "A"), (330 + gap, 660 + gap, "B"), (660 + gap, 990 + gap, "B")]
        if mirrored:
            spans = [(-high, -low, net) for low, high, net in spans]
        pads = [Shape(layer, low, 1000, high, 1300, net, f"pad_{net}.{layer}") if axis == "x" else
                Shape(layer, 1000, low, 1300, high, net, f"pad_{net}.{layer}") for low, high, net in spans]
        drawn = Drawn("probe", gt9, 2000, gt9.height, pads, [], [], "gated", "core")
        faults = pad_spacing_faults(drawn, table)
        assert len(faults) == found and all(f"under {PAD_RULES[layer]}" in fault for fault in faults)


# pad cases that the generator can't draw yet, with the reason
PADS_NOT_DRAWN = {}


@pytest.mark.parametrize("name,library", [
    pytest.param(name, library, marks=pytest.mark.xfail(reason=PADS_NOT_DRAWN[library, name], raises=router.RouteError, strict=True))
    if (library, name) in PADS_NOT_DRAWN else (name, library)
    for library in ("gt9", "gt12") for name in ("pads_nand3", "pads_nor4", "pads_oai211", "pads_aoi211")])
def test_pads_of_three_and_four_gate_nets_keep_their_spacing(table, library, name, request):
    drawn = cell.build(plan.load(CASES / name / "plan.toml"), request.getfixturevalue(library), table)
    # each poly line, a through column's or either half of a split column, carries one pad of its own net
    lines = db.Region([db.Box(s.left, s.bottom, s.right, s.top) for s in drawn.shapes if s.layer == "poly"]).merged()
    pads = [shape for shape in drawn.shapes if "poly_licon" in shape.names]
    for line in lines.each():
        inside = [pad.net for pad in pads if line.inside(db.Point((pad.left + pad.right) // 2, (pad.top + pad.bottom) // 2))]
        assert len(inside) == 1, f"the poly line at {line.bbox()} holds the pads of {inside}"
    assert len(pads) == lines.count()
    assert sorted({pad.net for pad in pads}) == sorted({device.gate for device in plan.load(CASES / name / "plan.toml").devices})
    assert pad_spacing_faults(drawn, table) == []


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"])
def test_a_kit_model_that_the_generator_does_not_draw_is_refused(table, gt9, model):
    inverter = cell_plan("inv_1")
    fingers = [dataclasses.replace(finger, model=model) if finger.band == "p" else finger for finger in inverter.fingers]
    with pytest.raises(plan.PlanError, match=f"XMP is a {model}, which the generator does not draw"):
        cell.build(dataclasses.replace(inverter, fingers=fingers), gt9, table)
