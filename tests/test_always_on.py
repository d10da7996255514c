import dataclasses

import pytest

from glidetrack import cell, plan
from glidetrack.geometry import Shape
from glidetrack.row import fill_gaps

from conftest import INV_1_DEVICES, ROOT, cell_plan

HEADERS = ["trimode_hdr_1", "trimode_hdr_4"]


def drawn_header(name, row, table):
    found = cell_plan(name)
    grown = [dataclasses.replace(device, width=row.merged.height) if device.band == "merged" else device for device in found.devices]
    return cell.build(dataclasses.replace(found, devices=grown), row, table)


@pytest.fixture(scope="module", params=[(name, library) for name in HEADERS for library in ("gt9", "gt12")], ids=lambda pair: "-".join(pair))
def header(request, table):
    name, library = request.param
    row = request.getfixturevalue(library)
    return drawn_header(name, row, table), row


def shapes(drawn, layer, net=None):
    return [shape for shape in drawn.shapes if shape.layer == layer and (net is None or shape.net == net)]


def test_rails_are_vgnd_vpwr_vgnd(header):
    drawn, row = header
    rails = sorted(((shape.bottom + shape.top) // 2, shape.net) for shape in shapes(drawn, "met1") if shape.left == 0 and shape.right == drawn.width)
    assert rails == [(0, "VGND"), (row.height, "VPWR"), (2 * row.height, "VGND")]
    assert drawn.height == 2 * row.height


def test_island_is_the_only_well_and_holds_every_p_device(header, table):
    drawn, row = header
    wells = shapes(drawn, "nwell")
    assert len(wells) == 1 and wells[0].net == "VDD"
    left, bottom, right, top = row.island(drawn.width)
    assert (wells[0].left, wells[0].bottom, wells[0].right, wells[0].top) == (left, bottom, right, top)
    assert left - row.well_overhang >= table.need("spacing", "nwell", "nwell")
    enclosure = table.need("enclosure", "nwell", "pdiff")
    p_diff = [shape for shape in shapes(drawn, "diff") if "pdiff" in shape.names]
    assert p_diff
    for shape in p_diff:
        assert shape.left - left >= enclosure and right - shape.right >= enclosure
        assert shape.bottom - bottom >= enclosure and top - shape.top >= enclosure
    clear = table.need("spacing", "ndiff", "nwell")
    for shape in (shape for shape in shapes(drawn, "diff") if "ndiff" in shape.names):
        assert shape.top <= bottom - clear or shape.bottom >= top + clear


def test_vdd_pin_is_met2_clear_of_every_edge_and_has_no_well_ports(header):
    drawn, row = header
    pins = [label for label in drawn.labels if label.text == "VDD" and label.layer == "met2"]
    assert len(pins) == 1
    left, bottom, right, top = pins[0].box
    assert min(left, bottom, drawn.width - right, drawn.height - top) >= row.vdd_edge
    assert not [label for label in drawn.labels if label.text in ("VPB", "VNB")]
    assert "VDD" not in {shape.net for shape in shapes(drawn, "met1") if shape.left == 0 and shape.right == drawn.width}


def test_sleep_device_runs_across_the_middle_rail(header):
    drawn, row = header
    gates = [shape for shape in shapes(drawn, "poly", "GS") if "pgate" in shape.names]
    assert gates
    for gate in gates:
        assert (gate.bottom, gate.top) == (row.merged.bottom, row.merged.top)
        assert gate.bottom < row.height < gate.top


def test_md1_has_one_contact_on_its_vpwr_side(header):
    drawn, row = header
    merged_left = min(shape.left for shape in shapes(drawn, "poly", "GS") if "pgate" in shape.names)
    upper = [shape for shape in shapes(drawn, "licon", "VPWR") if shape.right < merged_left and shape.bottom > row.height]
    assert len(upper) == 1


def test_net_of_both_rows_crosses_the_middle_rail_in_li1(header, table):
    drawn, row = header
    below = [shape for shape in shapes(drawn, "li1", "N") if shape.bottom < row.height and shape.top == row.height]
    above = [shape for shape in shapes(drawn, "li1", "N") if shape.bottom == row.height and shape.top > row.height]
    assert len(below) == 1 and [(shape.left, shape.right) for shape in above] == [(below[0].left, below[0].right)]
    rail = [shape for shape in shapes(drawn, "li1", "VPWR") if shape.bottom < row.height < shape.top and shape.height == row.rail_li1_width]
    gap = table.need("spacing", "li1", "li1")
    for piece in rail:
        assert piece.right + gap <= below[0].left or below[0].right + gap <= piece.left
    assert any(shape.left == 0 and shape.right == drawn.width for shape in shapes(drawn, "met1", "VPWR"))


def test_inner_nets_are_labelled(header):
    drawn, _ = header
    assert {"GS", "N"} <= {label.text for label in drawn.labels if label.box is None and label.layer == "li1"}


def changed(name, **fields):
    found = cell_plan(name)
    return dataclasses.replace(found, **fields)


def edited_plan(folder, name, old, new):
    """A copy of a cell's plan with one text replaced, in a folder of the cell's name; inv_1 in the form with device tables."""
    text = INV_1_DEVICES if name == "inv_1" else (ROOT / "cells" / name / "plan.toml").read_text()
    assert old in text
    (folder / name).mkdir()
    path = folder / name / "plan.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("name,old,new,message", [
    ("inv_1", 'band = "p"', 'band = "merged"', "merged band, which only a two-row cell has"),
    ("trimode_hdr_1", "row = 1", "row = 2", "in row 2 of a cell of 2 rows"),
    ("trimode_hdr_1", 'under = "DP.0"', 'under = "SP.0"', "no gate of a P device in its row"),
])
def test_a_garbled_two_row_plan_is_refused(tmp_path, name, old, new, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.load(edited_plan(tmp_path, name, old, new))


def test_a_signal_in_the_merged_band_is_refused(table, gt9):
    found = cell_plan("trimode_hdr_1")
    devices = [dataclasses.replace(device, drain="GS") if device.band == "merged" else device for device in found.devices]
    with pytest.raises(plan.PlanError, match="net GS meets the merged band"):
        cell.build(dataclasses.replace(found, devices=devices), gt9, table)


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_a_net_that_is_only_a_gate_in_one_row_rises_from_its_channel(table, library, request):
    row = request.getfixturevalue(library)
    # X_B is a drain in row 0 and only a gate in row 1, so row 1 carries it up from its channel track in li1
    drawn = cell.build(plan.load(ROOT / "tests" / "cases" / "always_on_buffer" / "plan.toml"), row, table)
    strips = [shape for shape in shapes(drawn, "li1", "X_B") if shape.top == row.height or shape.bottom == row.height]
    assert sorted((shape.bottom < row.height, shape.left, shape.right) for shape in strips)[0][1:] == \
        sorted((shape.bottom < row.height, shape.left, shape.right) for shape in strips)[-1][1:]
    channel = 2 * row.height - row.contact_y
    assert any(shape.bottom <= channel <= shape.top for shape in shapes(drawn, "li1", "X_B") if shape.bottom > row.height)


def test_same_net_li1_close_together_leaves_no_notch(table, gt9):
    drawn = cell.build(plan.load(ROOT / "tests" / "cases" / "always_on_buffer" / "plan.toml"), gt9, table)
    space = table.need("spacing", "li1", "li1")
    found = shapes(drawn, "li1", "X_B")
    for a in found:
        for b in found:
            overlap = min(a.top, b.top) - max(a.bottom, b.bottom)
            gap = b.left - a.right
            if overlap > 0 and 0 < gap < space:
                assert any(fill.left <= a.right and fill.right >= b.left and fill.bottom <= max(a.bottom, b.bottom)
                           and fill.top >= min(a.top, b.top) for fill in found if fill.group.startswith("fill_"))


def test_an_always_on_cell_of_one_row_is_refused(table, gt9):
    with pytest.raises(plan.PlanError):
        cell.build(changed("trimode_hdr_1", rows=1), gt9, table)


def test_an_always_on_cell_without_an_island_tap_is_refused(table, gt9):
    found = cell_plan("trimode_hdr_1")
    with pytest.raises(plan.PlanError, match="one tap in each band"):
        cell.build(dataclasses.replace(found, taps=[tap for tap in found.taps if tap.band == "n"]), gt9, table)


@pytest.mark.parametrize("gap,filled", [(165, True), (170, False), (0, False)])
def test_gaps_of_one_net_under_li3_are_filled(table, gap, filled):
    left = Shape("li1", 0, 0, 170, 500, "A", "left")
    right = Shape("li1", 170 + gap, 100, 340 + gap, 600, "A", "right")
    for pair in ([left, right], [right, left]):
        fills = fill_gaps(table, pair)
        assert bool(fills) == filled
        if filled:
            assert [(fill.left, fill.bottom, fill.right, fill.top) for fill in fills] == [(170, 100, 170 + gap, 500)]


def test_gaps_between_two_nets_are_not_filled(table):
    shapes_of_two = [Shape("li1", 0, 0, 170, 500, "A", "left"), Shape("li1", 300, 0, 470, 500, "B", "right")]
    assert fill_gaps(table, shapes_of_two) == []
