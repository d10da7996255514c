import pytest

from glidetrack import router
from glidetrack.geometry import Item


def placed(**xs):
    """Items of no shapes at the given x, in order of x."""
    return [Item(name, n, [], x=x) for n, (name, x) in enumerate(sorted(xs.items(), key=lambda pair: pair[1]))]


@pytest.mark.parametrize("pads", [{"A": "pad_A"}, {"A": "pad_A", "B": "pad_B"}], ids=["B has no pad", "B has a pad"])
@pytest.mark.parametrize("xs", [dict(g0=0, g2=600, pad_A=1200, pad_B=1800), dict(pad_A=0, g2=600, g0=1200, pad_B=1800)],
                         ids=["gate first", "pad first"])
def test_a_poly_bar_that_would_cross_a_gate_of_another_net_is_refused(table, gt9, pads, xs):
    with pytest.raises(router.RouteError, match="^net A can't be routed: its poly bar would cross the gate g2 of net B$"):
        router.poly_bars(table, gt9, placed(**xs), {"g0": "A", "g2": "B"}, pads)


@pytest.mark.parametrize("order", ["A left", "A right"])
def test_poly_bars_that_keep_poly_2_from_each_other_are_drawn(table, gt9, order):
    half = table.need("width", "poly") // 2
    space = table.need("spacing", "poly", "poly")
    # B's bar starts poly.2 past the right end of A's bar
    xs = dict(g0=0, pad_A=1200, g2=1200 + 2 * half + space, pad_B=1800 + 2 * half + space)
    if order == "A right":
        xs = {name: 3000 - x for name, x in xs.items()}
    bars = router.poly_bars(table, gt9, placed(**xs), {"g0": "A", "g2": "B"}, {"A": "pad_A", "B": "pad_B"})
    spans = {bar.net: (bar.left, bar.right) for bar in bars}
    assert spans["A"] == (min(xs["g0"], xs["pad_A"]) - half, max(xs["g0"], xs["pad_A"]) + half)
    assert spans["B"] == (min(xs["g2"], xs["pad_B"]) - half, max(xs["g2"], xs["pad_B"]) + half)


def test_poly_bars_one_grid_step_under_poly_2_apart_are_refused(table, gt9):
    half = table.need("width", "poly") // 2
    space = table.need("spacing", "poly", "poly")
    xs = dict(g0=0, pad_A=1200, g2=1200 + 2 * half + space - 5, pad_B=1800 + 2 * half + space)
    with pytest.raises(router.RouteError, match="its poly bar meets that of net"):
        router.poly_bars(table, gt9, placed(**xs), {"g0": "A", "g2": "B"}, {"A": "pad_A", "B": "pad_B"})
