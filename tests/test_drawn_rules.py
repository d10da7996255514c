import pytest

from glidetrack.geometry import Shape
from glidetrack.rules import RuleError

from conftest import table_without
from drawn_rules import crowded, cut_contacts, layers_of, licons_near_npc, loose_track_ends


def li1(left, right, net="A", bottom=0, top=500, group=""):
    return Shape("li1", left, bottom, right, top, net, group)


@pytest.mark.parametrize("gap, found", [(165, 1), (170, 0), (0, 0), (-50, 0)])
def test_a_gap_of_one_net_is_crowded_only_under_its_spacing(table, gap, found):
    shapes = [li1(0, 200), li1(200 + gap, 400 + gap)]
    assert len(crowded(shapes, table)) == found
    assert len(crowded(shapes[::-1], table)) == found


def test_shapes_of_two_nets_are_not_judged(table):
    assert crowded([li1(0, 200), li1(300, 500, net="B")], table) == []


def test_a_notch_between_shapes_joined_through_a_third_is_crowded(table):
    shapes = [li1(0, 200), li1(300, 500), li1(0, 500, top=100)]
    assert crowded(shapes, table)


def test_corners_of_one_net_nearer_than_the_spacing_are_crowded(table):
    assert crowded([li1(0, 200, top=200), li1(300, 500, bottom=300, top=500)], table)
    assert not crowded([li1(0, 200, top=200), li1(330, 500, bottom=330, top=500)], table)


def test_crowding_needs_the_layers_spacing_row(tmp_path):
    with pytest.raises(RuleError):
        crowded([li1(0, 200)], table_without(tmp_path, "li.3"))


def contact(left=0, size=170):
    return [Shape("licon", left, 100, left + size, 100 + size, "Y"), Shape("diff", -100, 0, 400, 500, "Y")]


@pytest.mark.parametrize("psdm_left, found", [(-200, 0), (50, 1), (169, 1), (170, 0), (400, 0)])
def test_a_contact_cut_by_the_edge_of_its_implant_is_found(table, psdm_left, found):
    shapes = contact() + [Shape("psdm", psdm_left, -200, 1000, 700), Shape("nsdm", -1000, -200, psdm_left, 700)]
    assert len(cut_contacts(shapes, table)) == found


def test_a_contact_half_off_its_diffusion_is_found(table):
    shapes = [Shape("licon", 300, 100, 470, 270, "Y"), Shape("diff", -100, 0, 400, 500, "Y"), Shape("psdm", -200, -200, 1000, 700)]
    assert cut_contacts(shapes, table) == [(300, 100)]


def test_a_licon_of_another_size_is_found(table):
    shapes = contact(size=160) + [Shape("psdm", -200, -200, 1000, 700)]
    assert cut_contacts(shapes, table) == [(0, 100)]


def test_cut_contacts_need_the_licon_width_row(tmp_path):
    with pytest.raises(RuleError):
        cut_contacts(contact(), table_without(tmp_path, "licon.1"))


def test_a_track_end_past_its_columns_li1_is_loose():
    column = li1(0, 170, bottom=0, top=1000)
    inside = li1(0, 800, bottom=400, top=570, group="track_A")
    past = li1(-10, 800, bottom=400, top=570, group="track_A")
    other_end = li1(630, 800, bottom=0, top=1000)
    assert loose_track_ends([column, other_end, inside]) == []
    assert loose_track_ends([column, other_end, past]) == [("li1", "A", -10, 400)]
    assert loose_track_ends([column, past, other_end]) == [("li1", "A", -10, 400)]


def diffusion_licon(under="diff"):
    return [Shape("licon", 0, 100, 170, 270, "Y"), Shape(under, -100, 0, 400, 500, "Y")]


def npc_at(dx, dy, left_side=False):
    """A pad's npc whose nearest corner is dx right of and dy above the licon of diffusion_licon, or as far left of it."""
    if left_side:
        return Shape("npc", -dx - 370, 270 + dy, -dx, 640 + dy)
    return Shape("npc", 170 + dx, 270 + dy, 540 + dx, 640 + dy)


@pytest.mark.parametrize("left_side", [False, True])
@pytest.mark.parametrize("dx, dy, found", [(90, -300, 0), (85, -300, 1), (70, 55, 1), (65, 65, 0), (-50, -300, 1)])
def test_npc_nearer_than_licon_4_to_a_diffusion_licon_is_found(table, left_side, dx, dy, found):
    shapes = diffusion_licon() + [npc_at(dx, dy, left_side)]
    assert len(licons_near_npc(layers_of(shapes), table)) == found


def test_npc_near_a_tap_licon_is_found_and_near_a_poly_licon_is_not(table):
    assert licons_near_npc(layers_of(diffusion_licon("tap") + [npc_at(50, -300)]), table)
    assert licons_near_npc(layers_of(diffusion_licon("poly") + [npc_at(50, -300)]), table) == []


def test_licon_near_npc_needs_the_licon_4_row(tmp_path):
    with pytest.raises(RuleError):
        licons_near_npc(layers_of(diffusion_licon() + [npc_at(50, -300)]), table_without(tmp_path, "licon.4"))
