import subprocess
import sys

import gdstk
import pytest

from glidetrack import reader, retarget

from conftest import CASES
from drawn_rules import crowded, cut_contacts, loose_track_ends

NAME = "sky130_gt_sc_gt9__foreign_nand2"
SCRIPT = CASES / "foreign_nand2" / "draw.py"


def boxes(cell, layer, datatype):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer, datatype):
            (left, bottom), (right, top) = polygon.bounding_box()
            found.append(tuple(round(value * 1000) for value in (left, bottom, right, top)))
    return found


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("foreign") / f"{NAME}.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(path)], check=True, capture_output=True, text=True)
    library = gdstk.read_gds(path)
    (top,) = library.top_level()
    return top


def test_top_cell_is_the_nand2(drawn):
    assert drawn.name == NAME


def test_cell_fills_whole_sites_of_the_gt9_row(drawn):
    (boundary,) = boxes(drawn, 235, 4)
    assert boundary[:2] == (0, 0) and boundary[3] == 2720
    assert boundary[2] % 460 == 0
    assert boxes(drawn, 81, 4) == [boundary]


@pytest.mark.parametrize("layer", [(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (95, 20)])
def test_layer_is_drawn(drawn, layer):
    assert boxes(drawn, *layer)


def test_ports_are_labelled_as_in_the_schematic(drawn):
    header = (CASES / "foreign_nand2" / "schematic.spice").read_text().splitlines()[0].split()
    assert header[:2] == [".subckt", NAME]
    assert sorted(label.text for label in drawn.labels) == sorted(header[2:])


def test_gates_cross_both_bands_and_the_stack_middle_has_no_contact(drawn):
    n_band, p_band = sorted(boxes(drawn, 65, 20), key=lambda box: box[1])
    gates = sorted(box for box in boxes(drawn, 66, 20) if box[1] < n_band[1] and box[3] > p_band[3])
    assert len(gates) == 2
    between = (gates[0][2], n_band[1], gates[1][0], n_band[3])
    assert not [licon for licon in boxes(drawn, 66, 44) if overlaps(licon, between)]


def test_draw_without_an_output_path_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0 and "usage" in result.stderr


OFFSET = "sky130_gt_sc_gt9__foreign_offset_nand2"
OFFSET_SCRIPT = CASES / "foreign_offset_nand2" / "draw.py"


def draw_case(folder, script, name):
    path = folder / f"{name}.gds"
    subprocess.run([sys.executable, str(script), str(path)], check=True, capture_output=True, text=True)
    return path


@pytest.fixture(scope="module")
def retargets(tmp_path_factory, table, gt12):
    """The gt9 layout and its gt12 retarget of each foreign case, by case name."""
    folder = tmp_path_factory.mktemp("foreign_retargets")
    found = {}
    for case, script, name in (("foreign_nand2", SCRIPT, NAME), ("foreign_offset_nand2", OFFSET_SCRIPT, OFFSET)):
        source = draw_case(folder, script, name)
        recovered = reader.recover(source)
        found[case] = (source, recovered, retarget.retarget(recovered, gt12, table))
    return found


def test_the_offset_nand2_reads_as_a_p_and_an_n_gate_column_of_each_input_side_by_side(retargets):
    columns = retargets["foreign_offset_nand2"][1].plan.arrangement.columns
    lone = [(p.gate, "p") if p else (n.gate, "n") for p, n in columns if (p is None) != (n is None)]
    assert lone == [("B", "n"), ("B", "p"), ("A", "p"), ("A", "n")]
    assert [p.gate for p, n in columns if p is not None and n is not None] == ["A", "B"]


@pytest.mark.parametrize("case", ["foreign_nand2", "foreign_offset_nand2"])
def test_no_two_shapes_of_one_net_in_a_foreign_retarget_come_nearer_than_their_spacing(retargets, table, case):
    assert crowded(retargets[case][2].shapes, table) == []


@pytest.mark.parametrize("case", ["foreign_nand2", "foreign_offset_nand2"])
def test_every_licon_of_a_foreign_retarget_is_whole(retargets, table, case):
    assert cut_contacts(retargets[case][2].shapes, table) == []


@pytest.mark.parametrize("case", ["foreign_nand2", "foreign_offset_nand2"])
def test_each_track_wire_of_a_foreign_retarget_ends_inside_its_columns(retargets, case):
    assert loose_track_ends(retargets[case][2].shapes) == []


def test_the_offset_nand2_retargets_to_gt12_no_wider_than_its_gt9_layout(retargets):
    source, _, drawn = retargets["foreign_offset_nand2"]
    assert drawn.width <= reader.Layout(source).width
