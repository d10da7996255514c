import pytest

from glidetrack import compactor, primitives, rules
from glidetrack.geometry import Item, Shape

from conftest import table_without


def li1_item(name, order):
    return Item(name, order, [Shape("li1", -85, 0, 85, 1000, name, name)])


def pad_item(table, net, order):
    return Item(f"pad_{net}", order, primitives.poly_contact(table, f"pad_{net}", net, 1160, 210))


def gate_item(name, order):
    return Item(name, order, [Shape("poly", -75, 0, 75, 1000, "A", name, ("poly", "gate"))])


def test_exact_rule_distance_passes_and_one_step_closer_is_caught(table):
    first, second = li1_item("a", 0), li1_item("b", 1)
    first.x, second.x = 1000, 1000 + 170 + 170
    assert compactor.violations([first, second], table) == []
    second.x -= rules.GRID
    found = compactor.violations([first, second], table)
    assert len(found) == 1 and "0.165 um apart" in found[0]


def test_shapes_apart_in_y_need_no_x_distance(table):
    first, second = li1_item("a", 0), Item("b", 1, [Shape("li1", -85, 1170, 85, 2000, "b", "b")])
    compactor.compact([first, second], table, 460)
    assert second.x == first.x


def test_conflicting_constraints_are_an_error_naming_the_items(table):
    items = [li1_item("a", 0), li1_item("b", 1)]
    with pytest.raises(compactor.CompactionError, match="positive cycle through a, b"):
        compactor.compact(items, table, 460, extra=[("b", "a", -200)])


@pytest.mark.parametrize("values", [(300, 500), (500, 300)])
def test_parallel_constraints_give_the_larger_in_either_order(table, values):
    items = [li1_item("a", 0), li1_item("b", 1)]
    compactor.compact(items, table, 460, extra=[("a", "b", value) for value in values] + [("a", "b", 100)])
    assert items[1].x - items[0].x == 500


@pytest.mark.parametrize("direct,step", [(900, 400), (700, 400)])
def test_unequal_chains_give_the_longer_in_either_order(table, direct, step):
    items = [li1_item("a", 0), li1_item("b", 1), li1_item("c", 2)]
    compactor.compact(items, table, 460, extra=[("a", "c", direct), ("a", "b", step), ("b", "c", step)])
    assert items[2].x - items[0].x == max(direct, 2 * step)


def test_uncontacted_gates_keep_poly2(table):
    items = [gate_item("g1", 0), gate_item("g2", 1)]
    compactor.compact(items, table, 460)
    assert items[1].x - items[0].x - 150 == 210


def test_uncontacted_gates_without_poly2_keep_one_grid_step(tmp_path):
    table = table_without(tmp_path, "poly.2")
    items = [gate_item("g1", 0), gate_item("g2", 1)]
    compactor.compact(items, table, 460)
    gap = items[1].x - items[0].x - 150
    assert gap == rules.GRID and gap < 210


def test_gate_at_the_edge_keeps_half_of_poly2(table, tmp_path):
    items = [gate_item("g1", 0)]
    width = compactor.compact(items, table, 460)
    assert items[0].x - 75 == 105 and width == 460
    bare = [gate_item("g1", 0)]
    compactor.compact(bare, table_without(tmp_path, "poly.2"), 460)
    assert bare[0].x - 75 == rules.GRID


def test_pin_item_snaps_to_its_track(table):
    items = [li1_item("a", 0), Item("pin", 1, [Shape("li1", -85, 0, 85, 1000, "Y", "pin")], snap=(460, 230))]
    compactor.compact(items, table, 460)
    assert (items[1].x - 230) % 460 == 0 and items[1].x - items[0].x >= 340


def test_cycle_error_names_the_shapes(table):
    items = [li1_item("a", 0), li1_item("b", 1)]
    with pytest.raises(compactor.CompactionError, match=r"\(li1 a to li1 b\)"):
        compactor.compact(items, table, 460, extra=[("b", "a", 0)])


def test_unknown_item_in_a_constraint_fails(table):
    with pytest.raises(compactor.CompactionError, match="unknown item, z"):
        compactor.compact([li1_item("a", 0)], table, 460, extra=[("a", "z", 10)])


@pytest.mark.parametrize("nets", [("A", "B"), ("B", "A")])
def test_pads_of_equal_order_keep_apart_left_to_right_by_name(table, nets):
    items = [pad_item(table, net, 1.5) for net in nets]
    compactor.compact(items, table, 460)
    left, right = sorted(items, key=lambda item: item.x)
    assert (left.name, right.name) == ("pad_A", "pad_B")
    for layer in ("poly", "npc", "li1"):
        a, b = (next(shape for shape in item.placed() if shape.layer == layer) for item in (left, right))
        assert b.left - a.right >= table.need("spacing", layer, layer)
    assert compactor.violations(items, table) == []


def test_pads_of_equal_order_one_step_too_close_are_caught(table):
    items = [pad_item(table, net, 1.5) for net in ("A", "B")]
    compactor.compact(items, table, 460)
    items[1].x -= rules.GRID
    found = compactor.violations(items, table)
    assert len(found) == 1 and "npc of pad_A and npc of pad_B" in found[0] and "0.005 um too close" in found[0]


def diffusion_item(name, order, strip, net=None):
    shapes = [Shape("diff", -200, 0, 200, 650, None, strip, ("diff", "ndiff"))]
    if net:
        shapes.append(Shape("li1", -85, 0, 85, 650, net, f"{name}.li1"))
    return Item(name, order, shapes)


@pytest.mark.parametrize("first", ["a", "b"])
def test_a_strip_that_starts_later_keeps_difftap_3_right_of_the_earlier_strips_last_item(table, first):
    # b's one item ranks between a's two, where a's diffusion runs on under it
    later = "b" if first == "a" else "a"
    items = [diffusion_item("x0", 0, first), diffusion_item("x1", 1, later), diffusion_item("x2", 2, first)]
    compactor.compact(items, table, 460)
    assert items[1].x - 200 - (items[2].x + 200) == table.rules["difftap.3"].nm
    assert compactor.violations(items, table) == []


def test_a_later_strip_held_inside_an_earlier_strips_run_is_a_positive_cycle(table):
    items = [diffusion_item("x0", 0, "a"), diffusion_item("x1", 1, "b", "Y"), diffusion_item("x2", 2, "a", "VGND")]
    with pytest.raises(compactor.CompactionError, match="positive cycle through .*diff a to diff b"):
        compactor.compact(items, table, 460)
