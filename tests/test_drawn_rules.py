import pytest

from glidetrack.geometry import Shape
from glidetrack.rules import RuleError

from conftest import table_without
from drawn_rules import cut_contacts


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
