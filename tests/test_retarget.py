import dataclasses

import gdstk
import klayout.db as db
import pytest

from glidetrack import cell, plan, reader, retarget, router, writers

from conftest import CASES, ROOT, cell_plan

CELLS = ["inv_1", "tap_1", "dff_1"]
DRAWABLE = sorted(path.parent.name for path in CASES.glob("*/plan.toml"))
# cases that the generator can't draw yet, with the reason
NOT_DRAWN = {}


def drawable(names):
    return [pytest.param(name, marks=pytest.mark.xfail(reason=NOT_DRAWN[name], raises=router.RouteError, strict=True))
            if name in NOT_DRAWN else name for name in names]


def case_plan(name):
    return cell_plan(name) if name in CELLS else plan.load(CASES / name / "plan.toml")


def drawn_gds(name, row, table, folder):
    drawn = cell.build(case_plan(name), row, table)
    return drawn, writers.gds(drawn, folder / f"{drawn.name}.gds")


def signature(device):
    return (device.model, device.band, device.row, device.fingers, device.width, device.length, device.body, device.role)


def ordered(devices):
    """P devices in their drawn order row by row with the merged band last, then N devices in the order of the P gates
    they stand under."""
    p = sorted((device for device in devices if device.band in ("p", "merged")), key=lambda device: (device.band == "merged", device.row))
    place = {device.name: n for n, device in enumerate(p)}
    n = sorted((device for device in devices if device.band == "n"), key=lambda device: (place[device.under[0]], device.under[1]))
    return p + n


def same_net(names, drawn, found):
    """Whether a drawn net reads back as found, matching an inner net to the first net read back in its place."""
    return names.setdefault(drawn, found) == found


def arrangement_differences(expected, found, names):
    """How the strips and gate columns read back differ from those drawn, node by node and gate by gate."""
    if found is None:
        return ["no arrangement was read back"]
    problems = []
    for band in ("p", "n"):
        drawn, read = getattr(expected, band), getattr(found, band)
        if [len(strip) for strip in drawn] != [len(strip) for strip in read]:
            problems.append(f"strips of band {band}: {len(drawn)} of {[len(s) // 2 for s in drawn]} gates "
                            f"against {len(read)} of {[len(s) // 2 for s in read]}")
            continue
        for number, (first, second) in enumerate(zip(drawn, read), 1):
            for k, (a, b) in enumerate(zip(first, second)):
                if k % 2 == 0:
                    if not same_net(names, a.net, b.net) or a.contacted != b.contacted:
                        problems.append(f"strip {number} of band {band}, node {k // 2}: {a} read back as {b}")
                    continue
                a, b = a.finger, b.finger
                kept = ("model", "band", "width", "length", "body")
                if [getattr(a, key) for key in kept] != [getattr(b, key) for key in kept] or not same_net(names, a.gate, b.gate):
                    problems.append(f"strip {number} of band {band}: finger {a.name} read back as {b}")
    places = [columns(each) for each in (expected, found)]
    if places[0] != places[1]:
        problems.append(f"columns by the place of their P and N gates in their bands: {places[0]} against {places[1]}")
    return problems


def columns(arrangement):
    """Each gate column as the places of its P and N finger among the gates of their band, left to right."""
    place = {}
    for band in ("p", "n"):
        names = [item.finger.name for strip in getattr(arrangement, band) for item in strip[1::2]]
        place.update({(band, name): k for k, name in enumerate(names)})
    return [tuple(None if finger is None else place.get((band, finger.name)) for band, finger in zip(("p", "n"), column))
            for column in arrangement.columns]


def finger_counts(devices, names=None):
    """Fingers of each kind of device, its terminals mapped through names where given."""
    counts = {}
    for device in devices:
        nets = [device.gate, device.source, device.drain]
        if names is not None:
            nets = [names.get(net) for net in nets]
        # a finger of a schematic has no row or role, and stands in a one-row cell with no role
        key = (device.model, device.band, getattr(device, "row", 0), device.width, device.length, device.body,
               getattr(device, "role", ""), nets[0], frozenset(nets[1:]))
        counts[key] = counts.get(key, 0) + getattr(device, "fingers", 1)
    return counts


def differences(expected, found, arrangement=None):
    """How the recovered plan differs from the plan it was drawn from, with inner nets matched by their place.

    A one-row plan is compared through arrangement, the strips and columns it was drawn with. A two-row plan is
    compared device by device, with each N device under its P gate.
    """
    problems = []
    for key in ("ports", "pins", "labels"):
        if sorted(getattr(expected, key)) != sorted(getattr(found, key)):
            problems.append(f"{key}: {getattr(expected, key)} against {getattr(found, key)}")
    for key in ("domain", "rows"):
        if getattr(expected, key) != getattr(found, key):
            problems.append(f"{key}: {getattr(expected, key)} against {getattr(found, key)}")
    taps = [sorted((tap.band, tap.net) for tap in each.taps) for each in (expected, found)]
    if taps[0] != taps[1]:
        problems.append(f"taps: {taps[0]} against {taps[1]}")
    names = {net: net for net in expected.ports + expected.labels}
    if expected.rows == 1 and expected.domain == "gated":
        assert arrangement is not None, "a one-row plan is compared through the arrangement it was drawn with"
        problems += arrangement_differences(arrangement, found.arrangement, names)
        drawn = expected.fingers if expected.fingers is not None else expected.devices
        counts = [finger_counts(drawn, names), finger_counts(found.devices)]
        for key in sorted(set(counts[0]) | set(counts[1]), key=str):
            if counts[0].get(key) != counts[1].get(key):
                problems.append(f"fingers of {key}: {counts[0].get(key, 0)} against {counts[1].get(key, 0)}")
        paired = [device.name for device in found.devices if device.under is not None]
        if paired:
            problems.append(f"{', '.join(paired)} stand under P gates, which a one-row cell no longer records")
        nodes = [node for strips in (arrangement.p, arrangement.n) for strip in strips for node in strip[0::2]]
        bare = {node.net for node in nodes} - {node.net for node in nodes if node.contacted}
        if sorted(str(names.get(net)) for net in bare | set(expected.uncontacted)) != sorted(found.uncontacted):
            problems.append(f"uncontacted: {sorted(bare | set(expected.uncontacted))} against {found.uncontacted}")
        if len(set(names.values())) != len(names):
            problems.append("two nets of the plan read back as one")
        return problems
    first, second = ordered(expected.devices), ordered(found.devices)
    if [signature(device) for device in first] != [signature(device) for device in second]:
        return problems + [f"devices: {[signature(d) for d in first]} against {[signature(d) for d in second]}"]
    for _ in range(len(first) + 1):
        for a, b in zip(first, second):
            names.setdefault(a.gate, b.gate)
            for ends, others in (((a.source, a.drain), (b.source, b.drain)), ((a.drain, a.source), (b.source, b.drain))):
                if names.get(ends[0]) == others[0] or names.get(ends[1]) == others[1]:
                    names.setdefault(ends[0], others[0])
                    names.setdefault(ends[1], others[1])
    for a, b in zip(first, second):
        mapped = (names.get(a.gate), {names.get(a.source), names.get(a.drain)})
        if mapped != (b.gate, {b.source, b.drain}):
            problems.append(f"{a.name}: nets {a.gate}, {a.source}, {a.drain} read back as {b.gate}, {b.source}, {b.drain}")
        if a.under:
            owner = next(n for n, device in enumerate(first) if device.name == a.under[0])
            if (second[owner].name, a.under[1]) != b.under:
                problems.append(f"{a.name}: under {a.under} read back as {b.under}")
    if len(set(names.values())) != len(names):
        problems.append("two nets of the plan read back as one")
    if sorted(str(names.get(net)) for net in expected.uncontacted) != sorted(found.uncontacted):
        problems.append(f"uncontacted: {expected.uncontacted} against {found.uncontacted}")
    return problems


@pytest.mark.parametrize("name", drawable(CELLS + DRAWABLE))
def test_reading_a_gt9_layout_gives_its_plan(table, gt9, tmp_path, name):
    drawn, path = drawn_gds(name, gt9, table, tmp_path)
    found = reader.recover(path)
    assert differences(case_plan(name), found.plan, drawn.arrangement) == []


def test_the_plan_comparison_catches_a_changed_arrangement_or_device(table, gt9, tmp_path):
    from glidetrack.order import Node

    drawn_plan = case_plan("router_nand2")
    built, path = drawn_gds("router_nand2", gt9, table, tmp_path)
    found = reader.recover(path).plan
    drawn = built.arrangement
    assert differences(drawn_plan, found, drawn) == []
    strip = list(found.arrangement.n[0])
    strip[2] = Node(strip[2].net, not strip[2].contacted)
    changed = [dataclasses.replace(found.arrangement, n=[strip]),
               dataclasses.replace(found.arrangement, columns=found.arrangement.columns[::-1]),
               None]
    for arrangement in changed:
        assert differences(drawn_plan, dataclasses.replace(found, arrangement=arrangement), drawn)
    wider = [dataclasses.replace(device, width=device.width + 5) if k == 0 else device for k, device in enumerate(found.devices)]
    assert differences(drawn_plan, dataclasses.replace(found, devices=wider), drawn)


def regions_and_labels(path, name):
    regions, labels = reader.read(path, name)
    return regions, sorted(labels)


def assert_same_layout(first_path, first_name, second_path, second_name):
    first, first_labels = regions_and_labels(first_path, first_name)
    second, second_labels = regions_and_labels(second_path, second_name)
    assert sorted(first) == sorted(second)
    for layer in first:
        assert (first[layer] ^ second[layer]).is_empty(), layer
    assert first_labels == second_labels


@pytest.mark.parametrize("name", drawable(CELLS + DRAWABLE))
def test_retargeting_gt9_to_gt9_gives_the_same_geometry(table, gt9, tmp_path, name):
    drawn, path = drawn_gds(name, gt9, table, tmp_path / "source")
    again = retarget.retarget(reader.recover(path), gt9, table)
    copy = writers.gds(again, tmp_path / "again" / f"{again.name}.gds")
    assert_same_layout(path, drawn.name, copy, again.name)


def test_retarget_keeps_logic_widths_and_grows_sleep_devices(table, gt9, gt12, tmp_path):
    _, path = drawn_gds("router_buffer", gt9, table, tmp_path)
    found = reader.recover(path)
    found.plan.devices[0].role = "sleep"
    target = retarget.plan_for(found, gt12)
    assert target.devices[0].width == gt12.bands[target.devices[0].band].height
    assert [device.width for device in target.devices[1:]] == [device.width for device in found.plan.devices[1:]]


def test_a_grown_sleep_device_of_a_one_row_cell_is_drawn_at_its_new_width(table, gt9, gt12, tmp_path):
    _, path = drawn_gds("router_buffer", gt9, table, tmp_path)
    found = reader.recover(path)
    found.plan.devices[0].role = "sleep"
    drawn = retarget.retarget(found, gt12, table)
    p_gates = sorted(shape.top - shape.bottom for shape in drawn.shapes if "pgate" in shape.names)
    assert p_gates == [1000, 1000, gt12.bands["p"].height]


def test_inv_1_in_gt12_draws_its_devices_in_the_logic_parts_by_the_channel(table, gt9, gt12, tmp_path):
    source, path = drawn_gds("inv_1", gt9, table, tmp_path)
    drawn = retarget.retarget(reader.recover(path), gt12, table)
    diffusions = [sorted((shape.bottom, shape.top) for shape in found.shapes if shape.layer == "diff") for found in (source, drawn)]
    assert diffusions == [[(235, 655), (1485, 2485)], [(585, 1005), (1945, 2945)]]


def test_a_logic_device_wider_than_the_target_band_is_refused(table, gt9, gt12, tmp_path):
    _, path = drawn_gds("router_buffer", gt12, table, tmp_path)
    wide = [dataclasses.replace(device, width=1900) if device.band == "p" else device for device in case_plan("router_buffer").devices]
    found = reader.Found(dataclasses.replace(case_plan("router_buffer"), devices=wide), "buffer", "gt12", 0, 0)
    with pytest.raises(plan.PlanError, match="more than the 1 um p band of gt9"):
        retarget.plan_for(found, gt9)


def test_sleep_role_is_read_from_the_schematic(table, gt9, tmp_path):
    _, path = drawn_gds("router_buffer", gt9, table, tmp_path)
    schematic = tmp_path / "buffer.spice"
    schematic.write_text(".subckt buffer A VGND VNB VPB VPWR Y\nXMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ role=sleep\n.ends\n")
    devices = reader.recover(path, schematic).plan.devices
    roles = {(device.band, device.gate in ("A", "Y")): device.role for device in devices}
    assert roles == {("p", True): "", ("p", False): "sleep", ("n", True): "", ("n", False): ""}


def test_sleep_role_is_read_from_a_continued_line(table, gt9, tmp_path):
    _, path = drawn_gds("router_buffer", gt9, table, tmp_path)
    schematic = tmp_path / "buffer.spice"
    schematic.write_text(".subckt buffer A VGND VNB VPB VPWR Y\nXMP2 Y X VPWR VPB\n+ sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ role=sleep\n.ends\n")
    devices = reader.recover(path, schematic).plan.devices
    assert [(device.band, device.gate in ("A", "Y")) for device in devices if device.role == "sleep"] == [("p", False)]


def test_a_sleep_device_that_the_layout_lacks_is_refused(table, gt9, tmp_path):
    _, path = drawn_gds("router_buffer", gt9, table, tmp_path)
    schematic = tmp_path / "buffer.spice"
    schematic.write_text("XMS Y GS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ; role=sleep\n")
    with pytest.raises(reader.ReadError, match="sleep device XMS .* matches no device"):
        reader.recover(path, schematic)


def test_an_uncontacted_terminal_survives_the_round_trip(table, gt9, gt12, tmp_path):
    # the middle node of the N stack of the two-input NAND, drawn with no contact
    nand2 = dataclasses.replace(case_plan("router_nand2"), uncontacted=["MID"], name="nand2")
    drawn = cell.build(nand2, gt9, table)
    assert not [shape for shape in drawn.shapes if shape.layer == "licon" and shape.net == "MID"]
    found = reader.recover(writers.gds(drawn, tmp_path / f"{drawn.name}.gds"))
    assert len(found.plan.uncontacted) == 1
    again = retarget.retarget(found, gt12, table)
    assert not [shape for shape in again.shapes if shape.layer == "licon" and shape.net == found.plan.uncontacted[0]]


def test_an_inner_label_survives_the_round_trip(table, gt9, gt12, tmp_path):
    buffer = dataclasses.replace(case_plan("router_buffer"), labels=["X"])
    drawn = cell.build(buffer, gt9, table)
    found = reader.recover(writers.gds(drawn, tmp_path / f"{drawn.name}.gds"))
    assert found.plan.labels == ["X"]
    again = retarget.retarget(found, gt12, table)
    assert [(label.text, label.box) for label in again.labels if label.text == "X"] == [("X", None)]


def damaged(drawn, tmp_path, change):
    """The drawn cell written as GDS after change(cell) has edited it."""
    library = gdstk.read_gds(writers.gds(drawn, tmp_path / "clean.gds"))
    change(library.cells[0])
    path = tmp_path / "damaged.gds"
    library.write_gds(path)
    return path


@pytest.fixture(scope="module")
def buffer_gt9(table, gt9):
    return cell.build(case_plan("router_buffer"), gt9, table)


def test_a_layout_with_no_top_cell_is_refused(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(path)
    with pytest.raises(reader.ReadError, match="holds no top cell$"):
        reader.recover(path)


def test_a_file_that_is_no_layout_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(reader.ReadError, match="not a readable layout"):
        reader.recover(path)


def test_a_gate_with_no_diffusion_on_one_side_is_refused(buffer_gt9, tmp_path):
    gate = min((shape for shape in buffer_gt9.shapes if "gate" in shape.names), key=lambda shape: shape.left)

    def cut(top):
        for polygon in list(top.polygons):
            if (polygon.layer, polygon.datatype) == writers.GDS["diff"]:
                (left, bottom), (right, high) = polygon.bounding_box()
                if left * 1000 < gate.left < right * 1000 and bottom * 1000 <= gate.bottom:
                    top.remove(polygon)
                    top.add(gdstk.rectangle((gate.left / 1000, bottom), (right, high), layer=polygon.layer, datatype=polygon.datatype))
        for polygon in list(top.polygons):
            if (polygon.layer, polygon.datatype) == writers.GDS["licon"] and polygon.bounding_box()[1][0] * 1000 <= gate.left:
                top.remove(polygon)
    with pytest.raises(reader.ReadError, match="has no diffusion on its left"):
        reader.recover(damaged(buffer_gt9, tmp_path, cut))


def test_one_shape_with_labels_of_two_nets_is_refused(buffer_gt9, tmp_path):
    pin = next(label for label in buffer_gt9.labels if label.text == "Y")

    def relabel(top):
        top.add(gdstk.Label("B", (pin.x / 1000, pin.y / 1000 + 0.01), layer=67, texttype=5))
    with pytest.raises(reader.ReadError, match="one li1 shape carries labels of two nets, B and Y"):
        reader.recover(damaged(buffer_gt9, tmp_path, relabel))


def test_a_shape_on_an_unknown_layer_is_refused(buffer_gt9, tmp_path):
    def add_lvt(top):
        top.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=125, datatype=44))
    with pytest.raises(reader.ReadError, match="layer 125/44, which the reader does not know"):
        reader.recover(damaged(buffer_gt9, tmp_path, add_lvt))


def test_each_refusal_is_one_line_from_the_command(buffer_gt9, tmp_path):
    import subprocess
    import sys

    def add_lvt(top):
        top.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=125, datatype=44))
    path = damaged(buffer_gt9, tmp_path, add_lvt)
    result = subprocess.run([sys.executable, "-m", "glidetrack", "retarget", str(path), "--to", "gt12", "--no-mag"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and result.stderr.count("\n") == 1 and "125/44" in result.stderr


def test_two_labels_on_one_net_are_refused(buffer_gt9, tmp_path):
    # the li1 rail carries no label of its own, and joins the labelled met1 rail through its mcons
    def relabel(top):
        top.add(gdstk.Label("B", (0.1, 0.0), layer=67, texttype=5))
    with pytest.raises(reader.ReadError, match="labels (B and VGND|VGND and B) name one net"):
        reader.recover(damaged(buffer_gt9, tmp_path, relabel))


def test_a_contact_on_nothing_is_refused(buffer_gt9, tmp_path):
    def stray(top):
        top.add(gdstk.rectangle((0.0, 1.3), (0.17, 1.47), layer=66, datatype=44))
    with pytest.raises(reader.ReadError, match=r"the licon at \(0.085, 1.385\) joins 0 shapes below"):
        reader.recover(damaged(buffer_gt9, tmp_path, stray))


def gate(band, left, net, poly, strip=0):
    """A gate of the reader, 150 nm long, with its own terminals."""
    return reader.Gate(band, reader.MOS[band, band == "p"], db.Box(left, 0, left + 150, 1000), net, f"l{left}", f"r{left}",
                       left, left + 1, strip + left, poly)


@pytest.mark.parametrize("n_left,expected", [(700, 1), (300, 0)])
def test_an_n_gate_with_no_shared_poly_stands_under_the_nearer_p_gate(n_left, expected):
    p_gates = [gate("p", 0, "A", poly=1), gate("p", 1000, "A", poly=2)]
    for order in (p_gates, p_gates[::-1]):
        devices, _, _ = reader._devices(order + [gate("n", n_left, "A", poly=3)], None, "case", pair=True)
        p_names = [device.name for device in devices if device.band == "p"]
        assert devices[-1].under == (p_names[expected], 0)


def test_an_n_gate_prefers_the_p_gate_on_its_own_poly_line():
    # the other P gate is nearer, but only the first shares the N gate's poly
    p_gates = [gate("p", 0, "A", poly=1), gate("p", 120, "A", poly=2)]
    devices, _, _ = reader._devices(p_gates + [gate("n", 100, "A", poly=1)], None, "case", pair=True)
    assert devices[-1].under == ("MP1", 0)


def test_an_n_gate_of_a_one_row_cell_stands_under_no_p_gate():
    # a one-row cell keeps its columns in its arrangement, so no N device is paired, even one with no P gate of its net
    gates = [gate("p", 0, "A", poly=1), gate("n", 100, "A", poly=1), gate("n", 1000, "EN", poly=2)]
    devices, named, runs = reader._devices(gates, None, "case", pair=False)
    assert [(device.name, device.under) for device in devices] == [("MP1", None), ("MN1", None), ("MN2", None)]
    assert [len(runs[device.name]) for device in devices] == [1, 1, 1]
    assert named == {"l0", "r0", "l100", "r100", "l1000", "r1000"}
