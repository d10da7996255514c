import dataclasses
import itertools
import math
import subprocess
import sys

import pytest

from glidetrack import cell, plan, router, rules, wells, writers
from glidetrack.geometry import Shape

from conftest import CASES, ROOT, cell_plan


def test_inv_1_width_in_gt9_matches_the_hand_calculation(table, gt9):
    # edge to diffusion difftap.3 / 2, diffusion around a contact licon.5a, contact licon.1, contact to gate licon.11,
    # the 0.19 um N gate, then half the output contact, whose column takes the next pin track
    edge, enclosure, contact, to_gate, n_length = 0.135, 0.04, 0.17, 0.055, 0.19
    least = edge + enclosure + contact + to_gate + n_length + to_gate + contact / 2
    assert least == pytest.approx(0.73)
    track = 0.23 + 0.46 * math.ceil((least - 0.23) / 0.46 - 1e-9)
    content = track + contact / 2 + enclosure + edge
    assert track == pytest.approx(1.15) and content == pytest.approx(1.41)
    # the pad of A can't take the first track, since its npc needs licon.1 / 2 + licon.15 + npc.2 / 2 from the edge
    npc_enclosure, npc_spacing = 0.10, 0.27
    assert contact / 2 + npc_enclosure + npc_spacing / 2 == pytest.approx(0.32)
    drawn_plan = cell_plan("inv_1")
    drawn = cell.build(drawn_plan, gt9, table)
    pins = {label.text: label.x for label in drawn.labels if label.layer == "li1"}
    assert pins == {"A": 690, "Y": round(track * 1000)}
    diffusion = [shape for shape in drawn.shapes if shape.layer == "diff"]
    assert abs(max(shape.right for shape in diffusion) + 135 - content * 1000) <= 5
    assert drawn.width == 1840  # four sites of 0.46 um
    short = [dataclasses.replace(device, length=150) for device in drawn_plan.devices]
    assert cell.build(dataclasses.replace(drawn_plan, devices=short), gt9, table).width == 1840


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


def test_router_refuses_a_net_it_cannot_route(table, gt9):
    interleaved = plan.load(CASES / "router_interleaved" / "plan.toml")
    with pytest.raises(router.RouteError, match="net A can't be routed"):
        cell.build(interleaved, gt9, table)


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
    assert "SITE unithd ;" in text and "SIZE 1.840 BY 2.720 ;" in text


def test_missing_plan_is_a_one_line_error(tmp_path):
    result = subprocess.run([sys.executable, "-m", "glidetrack", "build", "nokit_cell", "--template", "gt9", "--no-mag"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "no such plan" in result.stderr


def test_garbled_plan_fails(tmp_path):
    path = tmp_path / "inv_1" / "plan.toml"
    path.parent.mkdir()
    path.write_text((ROOT / "cells" / "inv_1" / "plan.toml").read_text().replace('band = "n"', 'band = "q"'))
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


def test_router_joins_an_inner_gate_net_to_its_drains_on_the_channel_track(table, gt9):
    buffer = plan.load(CASES / "router_buffer" / "plan.toml")
    drawn = cell.build(buffer, gt9, table)
    wires = [shape for shape in drawn.shapes if shape.group == "channel_X"]
    assert len(wires) == 1 and wires[0].layer == "li1"
    strips = [shape for shape in drawn.shapes if shape.layer == "li1" and shape.net == "X" and shape.bottom < gt9.contact_y < shape.top]
    assert any(strip.left <= wires[0].left and wires[0].left < strip.right for strip in strips)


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
    n_contacts = [shape for shape in drawn.shapes if shape.layer == "licon" and shape.top <= band.top]
    assert len(n_diffusion) == 1 and len({contact.left for contact in n_contacts}) == 3
    assert all(n_diffusion[0].left < contact.left and contact.right < n_diffusion[0].right for contact in n_contacts)
    assert [shape.layer for shape in drawn.shapes if shape.group == "channel_Y"] == ["li1"]


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_device_written_drain_first_continues_the_diffusion(table, library, request):
    row = request.getfixturevalue(library)
    nand2 = plan.load(CASES / "router_nand2" / "plan.toml")
    devices = [dataclasses.replace(device, source=device.drain, drain=device.source) if device.name == "MPB" else device
               for device in nand2.devices]
    drawn = cell.build(dataclasses.replace(nand2, devices=devices), row, table)
    band = row.bands["p"]
    p_diffusion = [shape for shape in drawn.shapes if shape.layer == "diff" and shape.bottom >= band.bottom]
    p_contacts = [shape for shape in drawn.shapes if shape.layer == "licon" and shape.bottom >= band.bottom]
    assert len(p_diffusion) == 1 and len({contact.left for contact in p_contacts}) == 3
    assert drawn.width == cell.build(nand2, row, table).width


def test_diffusion_of_devices_of_two_widths_keeps_each_width():
    from glidetrack.cell import _merge_diffusion
    wide = [Shape("diff", left, 235, left + 400, 885, None, "n1") for left in (0, 300)]
    narrow = [Shape("diff", left, 465, left + 400, 885, None, "n1") for left in (900, 1200)]
    merged = _merge_diffusion(wide + narrow)
    assert sorted((shape.left, shape.right, shape.bottom) for shape in merged) == [(0, 700, 235), (700, 1600, 465)]


def test_n_devices_that_disagree_on_a_shared_column_are_refused(table, gt9):
    nand2 = plan.load(CASES / "router_nand2" / "plan.toml")
    devices = [dataclasses.replace(device, source="Q", drain="R") if device.name == "MNB" else device for device in nand2.devices]
    with pytest.raises(plan.PlanError, match="no orientation of the N devices"):
        cell.build(dataclasses.replace(nand2, devices=devices), gt9, table)


PAD_RULES = {"poly": "poly.2", "li1": "li.3", "npc": "npc.2"}


def pad_spacing_faults(drawn, table):
    """Pairs of pad shapes of different nets closer than the table allows, as sentences."""
    pads = [shape for shape in drawn.shapes if shape.group.startswith("pad_") and shape.layer in PAD_RULES]
    faults = []
    for a, b in itertools.combinations(pads, 2):
        if a.layer != b.layer or a.net == b.net:
            continue
        rule = table.rules[PAD_RULES[a.layer]]
        apart = max(a.left - b.right, b.left - a.right, a.bottom - b.top, b.bottom - a.top)
        if apart < rule.nm:
            faults.append(f"{a.group} and {b.group} are {apart / 1000:g} um apart, under {rule.name}")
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
        drawn = cell.Drawn("probe", gt9, 2000, gt9.height, pads, [], [], "gated", "core")
        faults = pad_spacing_faults(drawn, table)
        assert len(faults) == found and all(f"under {PAD_RULES[layer]}" in fault for fault in faults)


@pytest.mark.parametrize("name", ["pads_nand3", "pads_nor4", "pads_oai211", "pads_aoi211"])
@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_pads_of_three_and_four_gate_nets_keep_their_spacing(table, library, name, request):
    drawn = cell.build(plan.load(CASES / name / "plan.toml"), request.getfixturevalue(library), table)
    assert sorted(shape.net for shape in drawn.shapes if shape.group.startswith("pad_") and shape.layer == "licon") == \
        sorted({device.gate for device in plan.load(CASES / name / "plan.toml").devices})
    assert pad_spacing_faults(drawn, table) == []


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"])
def test_a_kit_model_that_the_generator_does_not_draw_is_refused(table, gt9, model):
    inverter = cell_plan("inv_1")
    devices = [dataclasses.replace(device, model=model) if device.band == "p" else device for device in inverter.devices]
    with pytest.raises(plan.PlanError, match=f"MP is a {model}, which the generator does not draw"):
        cell.build(dataclasses.replace(inverter, devices=devices), gt9, table)
