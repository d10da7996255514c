import dataclasses
import math
import subprocess
import sys

import klayout.db as db
import pytest

from glidetrack import cell, compactor, gates, netlist, order, plan, reader, row, rules, template
from glidetrack.geometry import Item, Shape
from glidetrack.router import RouteError
from glidetrack.row import pad_height

from conftest import CASES, ROOT, cell_plan, table_without


def region(shapes):
    return db.Region([db.Box(shape.left, shape.bottom, shape.right, shape.top) for shape in shapes]).merged()


def rule(table, name):
    return table.rules[name].nm


@pytest.fixture(scope="module")
def dff_1(table, gt9):
    return cell.build(cell_plan("dff_1"), gt9, table)


def split_limit(table, template):
    """The greatest sum of a P and an N width that a split column takes, worked out from the rules: between the two
    diffusions the P pad's centre keeps licon.9 and psd.5a and half a licon from the P diffusion, the N pad's centre
    licon.14 and half a licon from the N diffusion, and the two pads' poly keep poly.2, or their li1 li.3."""
    half = rule(table, "licon.1") // 2
    p_side = rule(table, "licon.9") + rule(table, "psd.5a") + half
    n_side = rule(table, "licon.14") + half
    between = max(2 * (half + rule(table, "licon.8")) + rule(table, "poly.2"), pad_height(table) + rule(table, "li.3"))
    return template.bands["p"].top - template.bands["n"].bottom - p_side - n_side - between


def finger(band, width):
    model = cell.DRAWN_MODELS[band]
    return netlist.Finger(f"X{band}", f"X{band}", band, model, band.upper(), "S", "D", "VPB" if band == "p" else "VNB", width, 150)


def test_a_split_column_takes_two_narrow_devices_and_refuses_one_grid_step_more(table, gt9):
    allowed = gates.split_allowed(gt9, table)
    limit = split_limit(table, gt9)
    assert limit == 1175
    narrow = 420
    for band, other in (("p", "n"), ("n", "p")):
        for width, expected in ((limit - narrow, True), (limit - narrow + rules.GRID, False)):
            fingers = {band: finger(band, width), other: finger(other, narrow)}
            assert allowed(fingers["p"], fingers["n"]) is expected, (band, width)


@pytest.mark.parametrize("band, width, expected", [("p", 1000, (1945, 2945)), ("p", 420, (2525, 2945)), ("p", 1500, (1945, 3445)),
                                                    ("n", 420, (585, 1005)), ("n", 650, (585, 1235)), ("n", 800, (435, 1235))])
def test_a_gt12_logic_device_stands_at_the_rail_side_of_the_logic_part_and_a_wider_one_takes_more_band(table, gt12, band, width, expected):
    assert gates._diffusion(gt12, table, band, width) == expected


@pytest.mark.parametrize("band, width, expected", [("p", 1000, (1485, 2485)), ("p", 420, (2065, 2485)), ("n", 420, (235, 655))])
def test_a_gt9_device_stands_at_the_rail_side_of_its_whole_band(table, gt9, band, width, expected):
    assert gates._diffusion(gt9, table, band, width) == expected


@pytest.mark.parametrize("logic, whole, expected", [(1380, 1840, "logic"), (1840, 1380, "whole"), (1380, 1380, "logic"),
                                                    (None, 1380, "whole"), (1380, None, "logic")])
def test_build_keeps_the_logic_part_unless_only_the_whole_band_draws_or_draws_narrower(table, gt12, monkeypatch, logic, whole, expected):
    def draw(plan, arrangement, template, rules):
        width = logic if template.logic != template.bands else whole
        if width is None:
            raise gates.RouteError("no route")
        return row.Drawn("case", template, width, template.height, [], [], [], "gated", "core", arrangement)

    monkeypatch.setattr(gates, "_draw", draw)
    drawn = gates.build(None, None, gt12, table)
    assert drawn.width == (logic if expected == "logic" else whole)
    assert drawn.template is gt12


def test_build_raises_the_whole_bands_refusal_where_neither_draws(table, gt12, monkeypatch):
    def draw(plan, arrangement, template, rules):
        raise gates.RouteError("logic part" if template.logic != template.bands else "whole band")

    monkeypatch.setattr(gates, "_draw", draw)
    with pytest.raises(gates.RouteError, match="whole band"):
        gates.build(None, None, gt12, table)


def test_gt9_draws_once(table, gt9, monkeypatch):
    calls = []

    def draw(plan, arrangement, template, rules):
        calls.append(template)
        return row.Drawn("case", template, 1380, template.height, [], [], [], "gated", "core", arrangement)

    monkeypatch.setattr(gates, "_draw", draw)
    gates.build(None, None, gt9, table)
    assert calls == [gt9]


@pytest.mark.parametrize("band", ["p", "n"])
def test_the_clocked_inverter_splits_its_enable_column_only_while_both_devices_are_narrow(table, gt9, band):
    fingers = netlist.read(CASES / "router_clocked_inverter" / "gt9.spice", "sky130_gt_sc_gt9__router_clocked_inverter")
    name = {"p": "XMPEN", "n": "XMNEN"}[band]
    limit = split_limit(table, gt9)
    allowed = gates.split_allowed(gt9, table)
    for width, splits in ((limit - 420, 1), (limit - 420 + rules.GRID, 0)):
        sized = [dataclasses.replace(item, width=width) if item.name == name else item for item in fingers]
        found = order.arrange(sized, allowed, pins=["A", "EN", "Y"])
        assert sum(p is not None and n is not None and p.gate != n.gate for p, n in found.columns) == splits, width


def test_every_poly_licon_of_dff_1_keeps_licon_9_and_psd_5a_from_p_diffusion(table, dff_1):
    pads = region(shape for shape in dff_1.shapes if "poly_licon" in shape.names)
    p_diffusion = region(shape for shape in dff_1.shapes if shape.layer == "diff" and "pdiff" in shape.names)
    least = rule(table, "licon.9") + rule(table, "psd.5a")
    assert least == 235
    assert pads.separation_check(p_diffusion, least).is_empty()
    # the P pads of split columns sit at the least distance, so one grid step more finds them
    assert not pads.separation_check(p_diffusion, least + rules.GRID).is_empty()


def test_the_psdm_of_dff_1_is_notched_under_each_p_side_pad(table, gt9, dff_1):
    psdm = region(shape for shape in dff_1.shapes if shape.layer == "psdm")
    pads = [shape for shape in dff_1.shapes if "poly_licon" in shape.names]
    near = [pad for pad in pads if pad.top + rule(table, "licon.9") > gt9.psdm_bottom]
    assert near, "no pad of dff_1 comes within licon.9 of the psdm band"
    for pad in near:
        # over the pad the implant starts licon.9 above the licon or higher, and beside the notch at its band's edge
        column = psdm & db.Region(db.Box(pad.left, 0, pad.right, dff_1.height + gt9.implant_overhang))
        assert column.bbox().bottom >= pad.top + rule(table, "licon.9"), pad.group
    assert psdm.count() == 1 and not next(psdm.each()).is_box() and psdm.bbox().bottom == gt9.psdm_bottom
    assert (region(pads).sized(rule(table, "licon.9")) & psdm).is_empty()
    p_diffusion = region(shape for shape in dff_1.shapes if shape.layer == "diff" and "pdiff" in shape.names)
    assert (p_diffusion.sized(rule(table, "psd.5a")) - psdm).is_empty()
    assert psdm.width_check(rule(table, "psd.1")).is_empty() and psdm.space_check(rule(table, "psd.2")).is_empty()


def test_notches_nearer_than_psd_2_are_cut_as_one(table, gt9):
    band = Shape("psdm", 0, gt9.psdm_bottom, 4000, gt9.height + gt9.implant_overhang, None, "psdm")
    space, least = rule(table, "licon.9"), max(rule(table, "psd.1"), rule(table, "psd.2"))
    size = rule(table, "licon.1")

    def licon(left):
        return Shape("licon", left, gt9.psdm_bottom, left + size, gt9.psdm_bottom + size, "A", "pad", ("licon", "poly_licon"))

    for gap, pieces in ((least - rules.GRID, 3), (least, 5)):
        first = 1000
        second = first + size + 2 * space + gap
        for licons in ([licon(first), licon(second)], [licon(second), licon(first)]):
            found = gates._implant(band, licons, table, 4000)
            assert len(found) == pieces, gap
            assert region(found).bbox() == db.Box(0, band.bottom, 4000, band.top)


def test_a_merged_notch_steps_with_its_notches_and_keeps_psdm_over_the_shallower_one(table, gt9):
    band = Shape("psdm", 0, gt9.psdm_bottom, 4000, gt9.height + gt9.implant_overhang, None, "psdm")
    space, size = rule(table, "licon.9"), rule(table, "licon.1")
    low, high = gt9.psdm_bottom, gt9.psdm_bottom + 200

    def licon(left, bottom):
        return Shape("licon", left, bottom, left + size, bottom + size, "A", "pad", ("licon", "poly_licon"))

    first, second = 1000, 1000 + size + 2 * space + 100
    for deep, shallow in ((first, second), (second, first)):
        licons = [licon(deep, high), licon(shallow, low)]
        for given in (licons, licons[::-1]):
            psdm = region(gates._implant(band, given, table, 4000))
            # psdm from licon.9 above the shallower licon up, where a P diffusion may stand psd.5a above it
            assert (db.Region(db.Box(shallow - space, low + size + space, shallow + size + space, band.top)) - psdm).is_empty()
            assert (psdm & db.Region(db.Box(deep - space, band.bottom, deep + size + space, high + size + space))).is_empty()
            assert psdm.width_check(rule(table, "psd.1")).is_empty() and psdm.space_check(rule(table, "psd.2")).is_empty()


def pad_item(name, order_of, x, bottom, top, net="A"):
    return Item(name, order_of, [Shape("li1", 0, bottom, 330, top, net, f"{name}.pad", joins=True)], x=x)


@pytest.mark.parametrize("bottom, crowded", [(0, False), (270, True), (400, True)])
def test_shapes_of_one_net_that_no_fill_can_join_are_spaced_with_the_later_column_right(table, bottom, crowded):
    # the second pad faces the first across 300, 30 or nothing of its height, 0.1 um apart in x
    first, second = pad_item("g1", 1, 0, 0, 300), pad_item("g3", 3, 430, bottom, bottom + 300)
    for items in ([first, second], [second, first]):
        found = gates._crowded(items, table)
        assert found == ([("g1", "g3", 330 + rule(table, "li.3"))] if crowded else []), bottom


def test_shapes_of_two_nets_or_far_apart_are_left_to_the_compactor(table):
    assert gates._crowded([pad_item("g1", 1, 0, 0, 300), pad_item("g3", 3, 430, 270, 570, net="B")], table) == []
    assert gates._crowded([pad_item("g1", 1, 0, 0, 300), pad_item("g3", 3, 330 + rule(table, "li.3"), 270, 570)], table) == []


def li1(left, right, net="A", bottom=0, top=300):
    return Shape("li1", left, bottom, right, top, net, f"{net}{left}", joins=True)


def test_a_gap_of_one_net_is_filled_once_and_refused_beside_another_net(table):
    pair = [li1(0, 200), li1(300, 500)]
    (fill,) = gates._joined(table, pair, "case")
    assert (fill.left, fill.right, fill.bottom, fill.top) == (200, 300, 0, 300)
    assert gates._joined(table, pair + [li1(0, 500)], "case") == []
    with pytest.raises(RouteError, match="li1 of A"):
        gates._joined(table, pair + [li1(200, 300, net="B", bottom=400, top=600)], "case")


def test_a_layer_with_no_spacing_row_is_not_joined(tmp_path):
    assert gates._joined(table_without(tmp_path, "li.3"), [li1(0, 200), li1(300, 500)], "case") == []


def test_a_track_wire_ends_at_its_columns_own_li1_or_at_the_columns_reach_where_it_has_none():
    column = Item("g1", 1, [li1(90, 260, bottom=0, top=500)], x=1000)
    assert gates._ends(column, "A", "li1", (100, 270)) == (1090, 1260)
    assert gates._ends(column, "B", "li1", (100, 270)) == (-math.inf, math.inf)
    assert gates._ends(column, "A", "li1", (400, 570)) == (-math.inf, math.inf)


def test_a_gate_column_under_which_a_strip_passes_stays_between_that_strips_gates(tmp_path):
    path = tmp_path / "sky130_gt_sc_gt9__foreign_offset_nand2.gds"
    subprocess.run([sys.executable, str(CASES / "foreign_offset_nand2" / "draw.py"), str(path)], check=True, capture_output=True)
    row = gates.columns(reader.recover(path).plan.arrangement)
    names = {column.name: ("".join(finger.gate + finger.band for finger in (column.p, column.n) if finger)) for column in row
             if column.kind == "gate"}
    found = {(names[left], names[right]) for left, right, _ in gates._passing(row)}
    assert {distance for _, _, distance in gates._passing(row)} == {0}
    # VPWR passes in the P band under lone N B, and the uncontacted N node under lone P B and lone P A
    assert found == {("BpBn", "Bn"), ("Bn", "Bp"), ("Bp", "An"), ("Bn", "Ap"), ("Ap", "An")}


def test_the_row_is_refused_where_shapes_of_one_net_crowd_each_other_after_every_compaction(table, gt9, monkeypatch):
    calls = []

    def always(items, rules):
        calls.append(1)
        return [(items[0].name, items[-1].name, len(calls))]

    monkeypatch.setattr(gates, "_crowded", always)
    with pytest.raises(compactor.CompactionError, match="still crowd"):
        cell.build(cell_plan("inv_1"), gt9, table)
    assert len(calls) == gates.SPACING_LIMIT


@pytest.mark.parametrize("offset", [0, 60])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_two_pads_npc_nearer_than_npc_2_are_drawn_as_one(table, axis, offset):
    space, side = rule(table, "npc.2"), 370
    for gap, count in ((space - rules.GRID, 1), (space, 2)):
        corners = [(0, 0), (side + gap, offset)]
        boxes = [(x, y, x + side, y + side) if axis == "x" else (y, x, y + side, x + side) for x, y in corners]
        shapes = [Shape("npc", *box, None, "npc") for box in boxes]
        for pair in (shapes, shapes[::-1]):
            fills = gates._nitride(pair, table)
            drawn = region(pair + fills)
            assert len(fills) == 2 - count and drawn.count() == count, gap
            assert drawn.space_check(space).is_empty()
            if not offset:
                assert all(polygon.is_box() for polygon in drawn.each())


@pytest.mark.parametrize("dx, dy", [(185, 105), (100, 100), (0, 200), (200, 0), (150, -200), (-150, 200), (260, 60)])
def test_the_fill_of_two_pads_npc_side_by_side_or_corner_to_corner_leaves_no_gap_notch_or_neck(table, dx, dy):
    space, side = rule(table, "npc.2"), 370
    # the second pad's lower left corner stands dx right of the first's right edge and dy over the first's top
    first = Shape("npc", 0, 0, side, side, None, "npc")
    second = Shape("npc", side + dx, side + dy, 2 * side + dx, 2 * side + dy, None, "npc")
    for pair in ([first, second], [second, first]):
        drawn = region(pair + gates._nitride(pair, table))
        assert drawn.count() == 1
        assert drawn.space_check(space).is_empty() and drawn.width_check(rule(table, "npc.1")).is_empty()


def npc_pad(name, order_of, x, bottom):
    return Item(name, order_of, [Shape("npc", -185, bottom, 185, bottom + 370, None, "npc")], x=x)


def diffusion_licon(name, order_of, x, bottom):
    return Item(name, order_of, [Shape("licon", -85, bottom, 85, bottom + 170, "Y", f"{name}.licon", ("licon", "difftap_licon"))], x=x)


@pytest.mark.parametrize("dx, dy, respaced", [(85, -100, True), (90, -100, False), (70, 55, True), (65, 65, False)])
@pytest.mark.parametrize("licon_right", [True, False])
def test_pads_whose_npc_fill_comes_within_licon_4_of_a_diffusion_licon_are_spaced_npc_2_apart(table, dx, dy, respaced, licon_right):
    space = rule(table, "npc.2")
    # two pads 0.185 um apart in x and 0.105 in y, the later one lower, as in the kit's mux4_2 retargeted to gt12; the
    # licon's nearest corner stands dx beside the fill and dy over its top, or as far under its bottom on the left
    pads = [npc_pad("g1", 1, 0, 475), npc_pad("g2", 2, 555, 0)]
    fill = gates._nitride_fill(*(shape.moved(item.x) for item in pads for shape in item.shapes), table)
    if licon_right:
        licon = diffusion_licon("c3", 3, fill.right + dx + 85, fill.top + dy)
    else:
        licon = diffusion_licon("c0", 0, fill.left - dx - 85, fill.bottom - dy - 170)
    for items in (pads + [licon], [licon] + pads[::-1]):
        found = gates._nitride_crowded(items, table)
        assert found == ([("g1", "g2", 185 + space + 185)] if respaced else []), (dx, dy)


def test_two_npc_of_one_column_whose_fill_crowds_a_diffusion_licon_are_refused(table):
    column = Item("g1", 1, [Shape("npc", -185, 0, 185, 370, None, "npc"), Shape("npc", -185, 470, 185, 840, None, "npc")])
    licon = diffusion_licon("c2", 2, 185 + 50 + 85, 400)
    with pytest.raises(compactor.CompactionError, match="g1 comes too near licon of c2.licon"):
        gates._nitride_crowded([column, licon], table)


def test_a_poly_licon_beside_an_npc_fill_asks_no_spacing(table):
    pads = [npc_pad("g1", 1, 0, 475), npc_pad("g2", 2, 555, 0)]
    pad_licon = Item("g3", 3, [Shape("licon", -85, 500, 85, 670, "B", "g3.licon", ("licon", "poly_licon"))], x=1000)
    assert gates._nitride_crowded(pads + [pad_licon], table) == []


def mcon_column(name, order_of, x, mcon_left, li1=(-85, 85, 0, 1000), y=400, net="A"):
    """A column with li1 of the net and an mcon on it at y, its left edge mcon_left from the column's x."""
    left, right, bottom, top = li1
    return Item(name, order_of, [Shape("li1", left, bottom, right, top, net, f"{name}.li1", joins=True),
                                 Shape("mcon", mcon_left, y, mcon_left + 170, y + 170, net, f"{name}.m{y}.mcon", joins=True)], x=x)


@pytest.mark.parametrize("apart", [0, 10, 185])
def test_a_later_mcon_of_one_net_on_one_track_over_joined_li1_is_left_out(table, apart):
    # li1 of the second column reaches left under the first mcon, as a leaned pad does
    first = mcon_column("g1", 1, 0, -85)
    second = mcon_column("g3", 3, 170 + apart, -85, li1=(-85 - 170 - apart, 85, 300, 700))
    for items in ([first, second], [second, first]):
        assert gates._shared_mcons(items, table) == ([("g3", "g3.m400.mcon")], [])


def test_mcons_of_one_net_ct_2_apart_are_both_kept(table):
    space = rule(table, "ct.2")
    first = mcon_column("g1", 1, 0, -85)
    second = mcon_column("g3", 3, 170 + space, -85, li1=(-85 - 170 - space, 85, 300, 700))
    assert gates._shared_mcons([first, second], table) == ([], [])


@pytest.mark.parametrize("overlap, shared", [(5, True), (0, False), (-5, False)])
def test_mcons_of_one_net_are_shared_only_where_their_li1_overlaps(table, overlap, shared):
    # the mcons stand 10 nm apart, and the second column's li1 reaches overlap past the first column's li1
    space = rule(table, "ct.2")
    first = mcon_column("g1", 1, 0, -85)
    second = mcon_column("g3", 3, 180, -85, li1=(-95 - overlap, 85, 300, 700))
    for items in ([first, second], [second, first]):
        found = gates._shared_mcons(items, table)
        assert found == (([("g3", "g3.m400.mcon")], []) if shared else ([], [("g1", "g3", 85 + space + 85)])), overlap


def test_mcons_of_one_net_on_two_tracks_or_over_li1_apart_are_spaced_ct_2(table):
    space = rule(table, "ct.2")
    first = mcon_column("g1", 1, 0, -85)
    for second in (mcon_column("g3", 3, 100, -85, y=500), mcon_column("g3", 3, 300, -85, li1=(-85, 85, 0, 1000))):
        for items in ([first, second], [second, first]):
            assert gates._shared_mcons(items, table) == ([], [("g1", "g3", 85 + space + 85)])


def test_mcons_of_two_nets_are_left_to_the_compactor(table):
    assert gates._shared_mcons([mcon_column("g1", 1, 0, -85), mcon_column("g3", 3, 100, -85, net="B")], table) == ([], [])


def test_the_npc_of_dff_1_leaves_no_gap_or_notch_under_npc_2(table, dff_1):
    npc = region(shape for shape in dff_1.shapes if shape.layer == "npc")
    assert npc.count() < len([shape for shape in dff_1.shapes if "poly_licon" in shape.names])
    assert npc.space_check(rule(table, "npc.2")).is_empty()


def stack_gaps(drawn):
    """The gap between each two gates of a band whose shared diffusion has no contact, from poly edge to poly edge."""
    gates_drawn = sorted((shape for shape in drawn.shapes if "gate" in shape.names), key=lambda shape: shape.left)
    licons = [shape for shape in drawn.shapes if shape.layer == "licon"]
    diffusion = region(shape for shape in drawn.shapes if shape.layer == "diff")
    found = []
    for left in gates_drawn:
        right = next((other for other in gates_drawn
                      if other.left > left.right and other.bottom < left.top and left.bottom < other.top), None)
        if right is None:
            continue
        low, high = max(left.bottom, right.bottom), min(left.top, right.top)
        shared = (db.Region(db.Box(left.right, low, right.left, high)) - diffusion).is_empty()
        contacted = any(licon.left < right.left and left.right < licon.right and licon.bottom < high and low < licon.top
                        for licon in licons)
        if shared and not contacted:
            found.append(right.left - left.right)
    return found


def least_poly_spacing(drawn):
    """(distance, group, group) of the two nearest poly shapes of different columns."""
    poly = [shape for shape in drawn.shapes if shape.layer == "poly"]
    found = []
    for number, a in enumerate(poly):
        for b in poly[number + 1:]:
            if a.group != b.group:
                dx, dy = max(0, b.left - a.right, a.left - b.right), max(0, b.bottom - a.top, a.bottom - b.top)
                found.append((math.hypot(dx, dy), *sorted((a.group, b.group))))
    return min(found)


def test_uncontacted_gates_of_dff_1_keep_poly_2_and_come_nearer_without_it(table, gt9, dff_1, tmp_path):
    # each gate carries its own pad, so the poly that sets the stack's pitch is a pad's, beside the other gate's pad
    distance, left, right = least_poly_spacing(dff_1)
    assert distance == rule(table, "poly.2") == 210
    assert left.startswith("g") and right.startswith("g")
    assert min(stack_gaps(dff_1)) >= 210
    without = table_without(tmp_path, "poly.2")
    drawn = cell.build(cell_plan("dff_1"), template.load(ROOT / "templates" / "gt9.toml", without), without)
    distance, left, right = least_poly_spacing(drawn)
    assert distance < 210 and left.startswith("g") and right.startswith("g")



def strip_order_faults(row):
    """Strips of a band whose columns do not all stand left of every column of the band's next strip."""
    faults = []
    for band in ("p", "n"):
        places = {}
        for column in row:
            if band in column.strips and (getattr(column, band) is not None or band in column.passing):
                places.setdefault(column.strips[band], []).append(column.order)
        runs = sorted(places.items(), key=lambda item: min(item[1]))
        for (first, before), (second, after) in zip(runs, runs[1:]):
            if max(before) >= min(after):
                faults.append(f"strip {first} ends at {max(before):g}, right of {second}'s start at {min(after):g}")
    return faults


def crossed_arrangement():
    """One gap where each band ends a strip and starts the next, each band ending on the net that the other starts."""
    ends = {"p": (("A", "X"), ("Y", "B")), "n": (("C", "Y"), ("X", "D"))}
    made = {band: [netlist.Finger(f"X{band}{k}", f"X{band}{k}", band, cell.DRAWN_MODELS[band], f"G{k}", source, drain,
                                  "VPB" if band == "p" else "VNB", 650, 150) for k, (source, drain) in enumerate(pairs)]
            for band, pairs in ends.items()}
    strips = {band: [[order.Node(finger.source, True), order.Gate(finger), order.Node(finger.drain, True)] for finger in fingers]
              for band, fingers in made.items()}
    return order.Arrangement(strips["p"], strips["n"], list(zip(made["p"], made["n"])), 0)


def test_a_strips_end_stands_left_of_the_next_strips_start_where_the_bands_cross_nets():
    row = gates.columns(crossed_arrangement())
    assert strip_order_faults(row) == []
    # the P end and the N start of X still share a column
    assert [(column.p and column.p.net, column.n and column.n.net) for column in row if column.kind == "contact"] == \
        [("A", "C"), (None, "Y"), ("X", "X"), ("Y", None), ("B", "D")]


def test_the_strip_order_check_catches_an_end_right_of_a_start():
    row = gates.columns(crossed_arrangement())
    end, start = (next(column for column in row if column.kind == "contact" and (column.p and column.p.net, column.n and column.n.net) == nets)
                  for nets in ((None, "Y"), ("X", "X")))
    end.order, start.order = start.order, end.order
    assert strip_order_faults(row) == ["strip n0 ends at 2, right of n1's start at 1.75"]


def test_the_o2bb2ai_case_ends_its_first_n_strip_before_the_second_starts(table, gt9):
    drawn = cell.build(plan.load(CASES / "strips_o2bb2ai" / "plan.toml"), gt9, table)
    assert len(drawn.arrangement.n) == 2 and len(drawn.arrangement.p) == 1
    assert strip_order_faults(gates.columns(drawn.arrangement)) == []
