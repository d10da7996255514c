import gdstk
import klayout.db as db
import pytest

from glidetrack import cell, plan, reader, retarget, writers

from conftest import ROOT, cell_plan
from test_retarget import assert_same_layout, damaged, differences

HEADERS = ["trimode_hdr_1", "trimode_hdr_4"]


@pytest.fixture(scope="module")
def drawn_headers(table, gt9, tmp_path_factory):
    """Each header drawn in gt9 once, as (drawn cell, GDS path)."""
    folder = tmp_path_factory.mktemp("headers")
    found = {}
    for name in HEADERS:
        drawn = cell.build(cell_plan(name), gt9, table)
        found[name] = (drawn, writers.gds(drawn, folder / f"{drawn.name}.gds"))
    return found


def schematic(name):
    return ROOT / "cells" / name / "gt9.spice"


def plan_text(recovered):
    """The plan as the TOML of a plan file, in um."""
    def names(values):
        return "[" + ", ".join(f'"{value}"' for value in values) + "]"
    lines = [f'name = "{recovered.name}"', f'domain = "{recovered.domain}"', f"rows = {recovered.rows}",
             f"ports = {names(recovered.ports)}", f"pins = {names(recovered.pins)}",
             f"uncontacted = {names(recovered.uncontacted)}", f"labels = {names(recovered.labels)}"]
    for tap in recovered.taps:
        lines += ["", "[[tap]]", f'band = "{tap.band}"', f'net = "{tap.net}"']
    for device in recovered.devices:
        lines += ["", "[[device]]", f'name = "{device.name}"', f'model = "{device.model}"', f'band = "{device.band}"',
                  f"row = {device.row}", f"fingers = {device.fingers}", f"width = {device.width / 1000:g}",
                  f"length = {device.length / 1000:g}", f'source = "{device.source}"', f'gate = "{device.gate}"',
                  f'drain = "{device.drain}"', f'body = "{device.body}"']
        if device.under:
            lines.append(f'under = "{device.under[0]}.{device.under[1]}"')
        if device.role:
            lines.append(f'role = "{device.role}"')
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", HEADERS)
def test_reading_a_gt9_header_gives_its_plan(drawn_headers, name):
    _, path = drawn_headers[name]
    found = reader.recover(path, schematic(name))
    assert differences(cell_plan(name), found.plan) == []


@pytest.mark.parametrize("name", HEADERS)
def test_the_recovered_header_plan_loads_as_a_plan_file(drawn_headers, tmp_path, name):
    found = reader.recover(drawn_headers[name][1], schematic(name)).plan
    path = tmp_path / "cells" / name / "plan.toml"
    path.parent.mkdir(parents=True)
    path.write_text(plan_text(found))
    assert plan.load(path) == found


@pytest.mark.parametrize("name", HEADERS)
def test_retargeting_a_header_gt9_to_gt9_gives_the_same_geometry(table, gt9, drawn_headers, tmp_path, name):
    drawn, path = drawn_headers[name]
    again = retarget.retarget(reader.recover(path, schematic(name)), gt9, table)
    copy = writers.gds(again, tmp_path / f"{again.name}.gds")
    assert_same_layout(path, drawn.name, copy, again.name)


@pytest.mark.parametrize("name", HEADERS)
def test_a_header_retargeted_to_gt12_reads_back_as_its_plan_with_a_taller_sleep_device(table, gt12, drawn_headers, tmp_path, name):
    found = reader.recover(drawn_headers[name][1], schematic(name))
    target = retarget.plan_for(found, gt12)
    drawn = cell.build(target, gt12, table)
    assert drawn.height == 2 * gt12.height
    inner = sorted((label.text, label.layer, label.box) for label in drawn.labels if label.text in ("GS", "N"))
    assert inner == [("GS", "li1", None), ("N", "li1", None)]
    again = reader.recover(writers.gds(drawn, tmp_path / f"{drawn.name}.gds"), schematic(name))
    assert differences(target, again.plan) == []
    sleep = [device for device in again.plan.devices if device.role == "sleep"]
    assert [(device.band, device.width) for device in sleep] == [("merged", gt12.merged.height)]


def test_a_merged_sleep_device_grows_and_logic_devices_keep_their_width(drawn_headers, gt12):
    found = reader.recover(drawn_headers["trimode_hdr_1"][1], schematic("trimode_hdr_1"))
    target = retarget.plan_for(found, gt12)
    assert gt12.merged.height > found.plan.devices[-1].width
    assert [device.width for device in target.devices] == [
        gt12.merged.height if device.role == "sleep" else device.width for device in found.plan.devices]


def test_a_merged_device_with_no_sleep_role_is_refused_where_its_band_grows(drawn_headers, gt9, gt12):
    # with no schematic MS is a logic device, which keeps its width in gt9 but can't in gt12's taller merged band
    found = reader.recover(drawn_headers["trimode_hdr_1"][1])
    assert [device.role for device in found.plan.devices] == [""] * len(found.plan.devices)
    retarget.plan_for(found, gt9)
    with pytest.raises(plan.PlanError, match="MM1 is 2.47 um wide in the merged band and is no sleep device"):
        retarget.plan_for(found, gt12)


def md1_contact(text):
    """The trimode_hdr_1 plan with MD1's only VPWR-side contact removed, as the md1_contact fault does."""
    blocks = text.split("[[device]]")
    found = [n for n, block in enumerate(blocks) if 'name = "MD1"\n' in block]
    assert len(found) == 1 and 'source = "VPWR"\n' in blocks[found[0]]
    blocks[found[0]] = blocks[found[0]].replace('source = "VPWR"\n', 'source = "MD1_VPWR"\n')
    text = "[[device]]".join(blocks)
    return text.replace('labels = ["GS", "N"]\n', 'labels = ["GS", "N"]\nuncontacted = ["MD1_VPWR"]\n')


def test_the_md1_contact_fault_of_the_header_survives_retargeting(table, gt9, gt12, tmp_path):
    path = tmp_path / "cells" / "trimode_hdr_1" / "plan.toml"
    path.parent.mkdir(parents=True)
    path.write_text(md1_contact((ROOT / "cells" / "trimode_hdr_1" / "plan.toml").read_text()))
    faulted = plan.load(path)
    assert faulted.uncontacted == ["MD1_VPWR"]
    drawn = cell.build(faulted, gt9, table)
    assert not [shape for shape in drawn.shapes if shape.layer == "licon" and shape.net == "MD1_VPWR"]
    found = reader.recover(writers.gds(drawn, tmp_path / "gt9" / f"{drawn.name}.gds"), schematic("trimode_hdr_1"))
    assert differences(faulted, found.plan) == []
    md1 = next(device for device in found.plan.devices if device.row == 1 and device.gate != "DROWSY")
    assert found.plan.uncontacted == [md1.source]

    again = retarget.retarget(found, gt12, table)
    gds = writers.gds(again, tmp_path / "gt12" / f"{again.name}.gds")
    read_again = reader.recover(gds, schematic("trimode_hdr_1"))
    assert read_again.plan.uncontacted == found.plan.uncontacted
    assert not [shape for shape in again.shapes if shape.layer == "licon" and shape.net == md1.source]
    assert sorted((text, layer, pinned) for text, layer, _, _, pinned in reader.Layout(gds).labels if text in ("GS", "N")) == [
        ("GS", "li1", False), ("N", "li1", False)]
    assert read_again.plan.labels == ["GS", "N"]


# refusals, each from the gt9 header with one thing garbled or missing

def relabelled(layer, old, new):
    def change(top):
        for label in list(top.labels):
            if (label.layer, label.texttype) == writers.LABEL[layer] and label.text == old:
                top.remove(label)
                if new is not None:
                    top.add(gdstk.Label(new, label.origin, layer=label.layer, texttype=label.texttype))
    return change


def test_an_n_gate_across_the_middle_rail_is_refused(drawn_headers, tmp_path):
    drawn, _ = drawn_headers["trimode_hdr_1"]
    merged = next(shape for shape in drawn.shapes if shape.layer == "diff" and shape.bottom < drawn.height // 2 < shape.top)
    box = gdstk.rectangle((merged.left / 1000 - 0.2, merged.bottom / 1000 - 0.2), (merged.right / 1000 + 0.2, merged.top / 1000 + 0.2))

    def to_n(top):
        for polygon in list(top.polygons):
            if (polygon.layer, polygon.datatype) == writers.GDS["psdm"]:
                top.remove(polygon)
                top.add(*gdstk.boolean(polygon, box, "not", layer=polygon.layer, datatype=polygon.datatype))
        top.add(gdstk.rectangle(*box.bounding_box(), layer=writers.GDS["nsdm"][0], datatype=writers.GDS["nsdm"][1]))
    with pytest.raises(reader.ReadError, match=r"the N gate at \([0-9.]+, 2.72\) runs across the middle rail"):
        reader.recover(damaged(drawn, tmp_path, to_n))


def test_a_middle_rail_of_another_net_is_refused(drawn_headers, tmp_path):
    drawn, _ = drawn_headers["trimode_hdr_1"]
    with pytest.raises(reader.ReadError, match="the rails of a two-row cell carry VGND, VGND, VGND from the bottom"):
        reader.recover(damaged(drawn, tmp_path, relabelled("met1", "VPWR", "VGND")))


def test_an_island_labelled_vpb_is_refused(drawn_headers, tmp_path):
    drawn, _ = drawn_headers["trimode_hdr_1"]
    with pytest.raises(reader.ReadError, match="has 1 n-well shapes labelled VPB, where one island labelled VDD"):
        reader.recover(damaged(drawn, tmp_path, relabelled("nwell", "VDD", "VPB")))


def test_a_second_n_well_is_refused(drawn_headers, tmp_path):
    drawn, _ = drawn_headers["trimode_hdr_1"]

    def add_well(top):
        top.add(gdstk.rectangle((0.1, 0.6), (0.6, 1.0), layer=writers.GDS["nwell"][0], datatype=writers.GDS["nwell"][1]))
    with pytest.raises(reader.ReadError, match="has 2 n-well shapes labelled VDD, where one island"):
        reader.recover(damaged(drawn, tmp_path, add_well))


def test_a_vdd_net_with_no_met2_is_refused(drawn_headers, tmp_path):
    drawn, _ = drawn_headers["trimode_hdr_1"]
    with pytest.raises(reader.ReadError, match="the island's net VDD has no met2"):
        reader.recover(damaged(drawn, tmp_path, relabelled("met2", "VDD", None)))


@pytest.mark.parametrize("well,inside", [("island", True), ("p-well", False)])
def test_a_well_with_no_tap_is_refused(drawn_headers, tmp_path, well, inside):
    drawn, _ = drawn_headers["trimode_hdr_1"]
    island = next(shape for shape in drawn.shapes if shape.layer == "nwell")
    taps = [shape for shape in drawn.shapes if shape.layer == "tap"
            and (island.bottom < shape.bottom and shape.top < island.top) == inside]
    assert len(taps) == 2

    def untie(top):
        for polygon in list(top.polygons):
            (left, bottom), (right, high) = polygon.bounding_box()
            if (polygon.layer, polygon.datatype) in (writers.GDS["tap"], writers.GDS["licon"]) and any(
                    tap.left <= round(left * 1000) and round(right * 1000) <= tap.right
                    and tap.bottom <= round(bottom * 1000) and round(high * 1000) <= tap.top for tap in taps):
                top.remove(polygon)
    wanted = "VDD" if inside else "VGND"
    with pytest.raises(reader.ReadError, match=f"the taps of the {well} tie no net, where a two-row cell ties its {well} to {wanted}"):
        reader.recover(damaged(drawn, tmp_path, untie))


def gate(band, left, net, row):
    """A gate of the reader in a row, 150 nm long, on a poly line and with terminals of its own."""
    return reader.Gate(band, reader.MOS[band, band == "p"], db.Box(left, 0, left + 150, 1000), net, f"l{left}", f"r{left}",
                       left, left + 1, left, left, row)


def test_an_n_gate_stands_under_a_p_gate_of_its_own_row():
    # the row-0 P gate is nearer, but the N gate is in row 1
    gates = [gate("p", 0, "A", row=0), gate("p", 1000, "A", row=1), gate("n", 100, "A", row=1)]
    for order in (gates, gates[::-1]):
        devices, _, _ = reader._devices(order, None, "case", pair=True)
        assert [(device.name, device.row, device.under) for device in devices] == [
            ("MP1", 0, None), ("MP2", 1, None), ("MN1", 1, ("MP2", 0))]


def test_an_n_gate_whose_net_has_p_gates_only_in_the_other_row_is_refused():
    with pytest.raises(reader.ReadError, match="the N gate at x = 0.175 of net A stands under no free run of P gates"):
        reader._devices([gate("p", 0, "A", row=0), gate("n", 100, "A", row=1)], None, "case", pair=True)
