import collections
import dataclasses
import random
import tomllib

import pytest

from glidetrack import netlist, order
from glidetrack.netlist import Finger
from glidetrack.order import BREAK, CONTACTED, SHARED, Gate, Node, OrderError

from conftest import CASES, ROOT, SCHEMATIC_CASES

P, N = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"


def narrow(p, n):
    """A stand-in for the template's rule: a poly line may be cut in the channel between two gates of 0.42 um or less."""
    return p.width <= 420 and n.width <= 420


def never(p, n):
    return False


def case(name):
    fingers = netlist.read(CASES / name / "gt9.spice", f"sky130_gt_sc_gt9__{name}")
    return fingers, tomllib.loads((CASES / name / "plan.toml").read_text())


def finger(name, band, gate, source, drain, width=420, length=150):
    return Finger(name, name, band, P if band == "p" else N, gate, source, drain, "VPB" if band == "p" else "VNB", width, length)


def inverter(name, a, y, p=420, n=420):
    return [finger(f"XP{name}", "p", a, "VPWR", y, p), finger(f"XN{name}", "n", a, "VGND", y, n)]


def clocked(name, a, y, p_clock, n_clock):
    """A clocked inverter: P gates a at VPWR and p_clock at y, N gates n_clock at y and a at VGND."""
    return [finger(f"XP{name}1", "p", a, "VPWR", f"P{name}"), finger(f"XP{name}2", "p", p_clock, f"P{name}", y),
            finger(f"XN{name}2", "n", n_clock, y, f"N{name}"), finger(f"XN{name}1", "n", a, f"N{name}", "VGND")]


# a master-slave flip-flop of clocked inverters, taking D on the rising edge of CLK
FLIP_FLOP = (inverter("CKN", "CLK", "CLKN") + inverter("CKP", "CLKN", "CLKP")
             + clocked("MI", "D", "MB", "CLKP", "CLKN") + inverter("MV", "MB", "M") + clocked("MF", "M", "MB", "CLKN", "CLKP")
             + clocked("SI", "MB", "SB", "CLKN", "CLKP") + inverter("SV", "SB", "S") + clocked("SF", "S", "SB", "CLKP", "CLKN")
             + inverter("Q", "S", "Q", 1000, 650))
FLIP_FLOP_PINS = ["CLK", "D", "Q"]


def gates(strip):
    return [item.finger.name for item in strip[1::2]]


def nets(strip):
    return [item.net for item in strip[0::2]]


def kinds(arrangement):
    """How many columns are through, split, P alone and N alone."""
    found = collections.Counter()
    for p, n in arrangement.columns:
        found["p alone" if n is None else "n alone" if p is None else "through" if p.gate == n.gate else "split"] += 1
    return found


def test_inv_1_is_one_through_column():
    fingers = netlist.read(ROOT / "cells" / "inv_1" / "gt9.spice", "sky130_gt_sc_gt9__inv_1")
    found = order.arrange(fingers, narrow, pins=["A", "Y"])
    assert found.columns == [(fingers[0], fingers[1])]
    assert [nets(strip) for strip in found.p] == [["VPWR", "Y"]] or [nets(strip) for strip in found.p] == [["Y", "VPWR"]]
    assert len(found.n) == 1
    # the N gate is the longer, and each cell edge holds a contacted end
    assert found.cost == 190 + 2 * CONTACTED


def test_nand2_is_two_through_columns_on_one_strip_a_band():
    fingers, data = case("router_nand2")
    found = order.arrange(fingers, narrow, pins=data["pins"])
    assert kinds(found) == {"through": 2}
    assert len(found.p) == len(found.n) == 1
    assert Node("MID", False) in found.n[0] and Node("MID", True) not in found.n[0]
    assert found.cost == 150 + CONTACTED + 150 + 2 * CONTACTED


def test_clocked_inverter_splits_one_column_where_allowed():
    fingers, data = case("router_clocked_inverter")
    found = order.arrange(fingers, narrow, pins=data["pins"])
    assert kinds(found) == {"through": 2, "split": 1}
    split = [(p.gate, n.gate) for p, n in found.columns if p.gate != n.gate]
    assert split == [("EN_B", "EN")]


def test_clocked_inverter_offsets_its_columns_where_split_is_refused():
    fingers, data = case("router_clocked_inverter")
    found = order.arrange(fingers, never, pins=data["pins"])
    assert kinds(found) == {"through": 2, "p alone": 1, "n alone": 1}
    assert len(found.columns) == 4
    order.check(found, fingers, never, data["pins"])


def test_wide_devices_are_not_split():
    fingers, data = case("router_clocked_inverter")
    wide = [dataclasses.replace(item, width=425) if item.name == "XMPEN" else item for item in fingers]
    assert kinds(order.arrange(wide, narrow, pins=data["pins"]))["split"] == 0
    assert kinds(order.arrange(fingers, narrow, pins=data["pins"]))["split"] == 1


@pytest.mark.parametrize("name", sorted(SCHEMATIC_CASES + ["router_nand2", "router_buffer", "router_interleaved",
                                                          "pads_aoi211", "pads_nand3", "pads_nor4", "pads_oai211"]))
def test_case_arranges_every_finger_once(name):
    fingers, data = case(name)
    found = order.arrange(fingers, narrow, pins=data["pins"])
    order.check(found, fingers, narrow, data["pins"])
    placed = [finger.name for column in found.columns for finger in column if finger is not None]
    assert sorted(placed) == sorted(finger.name for finger in fingers)
    assert found.cost == order.width(found)


# the strips of each case, whose every band is one trail but the latch's, whose inverter to Q stands apart
STRIPS = {"router_aoi211": (1, 1), "router_clocked_inverter": (1, 1), "router_majority": (1, 1), "router_oai221": (1, 1),
          "router_tg_latch": (2, 2)}


@pytest.mark.parametrize("name", sorted(STRIPS))
def test_case_takes_the_fewest_strips(name):
    fingers, data = case(name)
    found = order.arrange(fingers, narrow, pins=data["pins"])
    assert (len(found.p), len(found.n)) == STRIPS[name]


def test_majority_is_all_through_columns():
    fingers, data = case("router_majority")
    found = order.arrange(fingers, narrow, pins=data["pins"])
    assert kinds(found) == {"through": 6}


def test_flip_flop_arranges_within_its_count_of_tries(monkeypatch):
    counts = collections.Counter()
    choices, align = order._Trails.choices, order._align

    def counted_choices(self, *arguments):
        counts["steps"] += 1
        return choices(self, *arguments)

    def counted_align(*arguments):
        counts["alignments"] += 1
        return align(*arguments)

    monkeypatch.setattr(order._Trails, "choices", counted_choices)
    monkeypatch.setattr(order, "_align", counted_align)
    assert len(FLIP_FLOP) == 26
    found = order.arrange(FLIP_FLOP, narrow, pins=FLIP_FLOP_PINS, tries=16)
    order.check(found, FLIP_FLOP, narrow, FLIP_FLOP_PINS)
    assert counts["alignments"] <= 16 ** 2
    assert counts["steps"] <= 16 * len(FLIP_FLOP)
    # three strips a band is the fewest: six nets of each band meet an odd number of fingers
    assert (len(found.p), len(found.n)) == (3, 3)
    assert kinds(found) == {"through": 9, "split": 4}
    assert found.cost == 13 * 150 + 6 * CONTACTED + 2 * BREAK + 4 * SHARED + 2 * CONTACTED


def copies(fingers, count):
    """count copies of a cell's fingers on nets of their own, sharing the rails."""
    def net(name, k):
        return name if name in ("VPWR", "VGND") else f"{name}_{k}"
    return [dataclasses.replace(item, name=f"{item.name}_{k}", device=f"{item.device}_{k}", gate=net(item.gate, k),
                                source=net(item.source, k), drain=net(item.drain, k))
            for k in range(count) for item in fingers]


def test_search_steps_grow_no_faster_than_fingers_times_tries(monkeypatch):
    counts = collections.Counter()
    choices = order._Trails.choices

    def counted(self, *arguments):
        counts[len(self.members)] += 1
        return choices(self, *arguments)

    monkeypatch.setattr(order._Trails, "choices", counted)
    for count in (1, 2, 4):
        fingers = copies(FLIP_FLOP, count)
        order.check(order.arrange(fingers, narrow, tries=8), fingers, narrow)
    for count in (1, 2, 4):
        assert counts[13 * count] <= 2 * 8 * 13 * count


def test_one_try_gives_an_arrangement():
    found = order.arrange(FLIP_FLOP, never, pins=FLIP_FLOP_PINS, tries=1)
    order.check(found, FLIP_FLOP, never, FLIP_FLOP_PINS)


def test_no_try_is_refused():
    with pytest.raises(OrderError, match="tries is 0"):
        order.arrange(FLIP_FLOP, narrow, tries=0)


@pytest.mark.parametrize("fingers", [FLIP_FLOP, case("router_tg_latch")[0], case("router_oai221")[0]])
@pytest.mark.parametrize("split", [narrow, never])
def test_ties_break_alike_whatever_the_order_of_fingers(fingers, split):
    shuffled = list(fingers)
    random.Random(7).shuffle(shuffled)
    first = order.arrange(fingers, split)
    assert order.arrange(list(reversed(fingers)), split) == first
    assert order.arrange(shuffled, split) == first


def test_hint_of_equal_width_is_kept():
    fingers, data = case("router_nand2")
    plain = order.arrange(fingers, narrow, pins=data["pins"])
    assert gates(plain.p[0]) == ["XMPA", "XMPB"]
    hinted = order.arrange(fingers, narrow, pins=data["pins"], hint={"p": ["XMPB", "XMPA"]})
    assert gates(hinted.p[0]) == ["XMPB", "XMPA"]
    assert gates(hinted.n[0]) == ["XMNB", "XMNA"]
    assert hinted.cost == plain.cost


def test_hint_of_the_majority_plan_is_kept():
    fingers, data = case("router_majority")
    found = order.arrange(fingers, narrow, pins=data["pins"], hint=data["order"])
    assert [gates(strip) for strip in found.p] == [data["order"]["p"]]
    assert [gates(strip) for strip in found.n] == [data["order"]["n"]]
    assert found.cost == order.arrange(fingers, narrow, pins=data["pins"]).cost


def test_hint_names_fingers_or_devices():
    fingers = inverter("A", "A", "Y", 1000, 650)
    fingers = [dataclasses.replace(item, name=f"{item.name}.{k}") for item in fingers for k in range(2)]
    found = order.arrange(fingers, never, pins=["A", "Y"], hint={"p": ["XPA.1", "XPA.0"], "n": ["XNA"]})
    assert gates(found.p[0]) == ["XPA.1", "XPA.0"]
    assert gates(found.n[0]) == ["XNA.0", "XNA.1"]


def test_hint_for_the_flip_flop_is_kept():
    plain = order.arrange(FLIP_FLOP, narrow, pins=FLIP_FLOP_PINS)
    # the strips of each band in the other order, which is as wide
    hint = {band: [name for strip in reversed(getattr(plain, band)) for name in gates(strip)] for band in ("p", "n")}
    hinted = order.arrange(FLIP_FLOP, narrow, pins=FLIP_FLOP_PINS, hint=hint)
    assert [name for strip in hinted.p for name in gates(strip)] == hint["p"]
    assert [name for strip in hinted.n for name in gates(strip)] == hint["n"]
    assert hinted.cost == plain.cost


def test_wider_hint_gives_way():
    fingers, data = case("router_clocked_inverter")
    # the local inverter between the two P gates of the stack breaks the strip twice
    found = order.arrange(fingers, narrow, pins=data["pins"], hint={"p": ["XMPA", "XMPE", "XMPEN"]})
    assert gates(found.p[0]) != ["XMPA", "XMPE", "XMPEN"] and len(found.p) == 1


@pytest.mark.parametrize("hint, problem", [
    ({"p": ["XMPA", "XMPB", "XMPC"]}, "the hint for band p names XMPC, which is no device or finger of that band"),
    ({"p": ["XMPA", "XMNB"]}, "the hint for band p names XMNB, which is no device or finger of that band"),
    ({"p": ["XMPA", "XMPA"]}, "the hint for band p names XMPA twice"),
    ({"n": ["XMNA"]}, "the hint for band n leaves out XMNB"),
    ({"q": ["XMPA"]}, "the hint names band 'q'"),
])
def test_bad_hint_is_refused(hint, problem):
    fingers, data = case("router_nand2")
    with pytest.raises(OrderError, match=problem):
        order.arrange(fingers, narrow, pins=data["pins"], hint=hint)


def test_hint_that_ends_a_strip_on_an_uncontacted_net_is_refused():
    fingers, data = case("router_clocked_inverter")
    # the local inverter between the two P gates of the stack leaves PA at the end of a strip
    with pytest.raises(OrderError, match="the hint for band p puts a net drawn with no contact at the end of a strip"):
        order.arrange(fingers, narrow, pins=data["pins"], uncontacted=["PA"], hint={"p": ["XMPA", "XMPE", "XMPEN"]})
    found = order.arrange(fingers, narrow, pins=data["pins"], uncontacted=["PA"])
    assert Node("PA", False) in found.p[0]


def test_uncontacted_net_must_be_a_series_node():
    fingers, data = case("router_nand2")
    with pytest.raises(OrderError, match="net Y is no series node of two fingers"):
        order.arrange(fingers, narrow, pins=data["pins"], uncontacted=["Y"])
    with pytest.raises(OrderError, match="net NOKIT is no series node of two fingers"):
        order.arrange(fingers, narrow, pins=data["pins"], uncontacted=["NOKIT"])


def test_uncontacted_series_node_stays_inside_a_strip():
    # a ring of two series nodes, whose Euler circuit could start on either of them
    fingers = [finger("XP1", "p", "A", "VPWR", "X"), finger("XP2", "p", "B", "X", "VPWR"),
               finger("XN1", "n", "A", "VGND", "Z"), finger("XN2", "n", "B", "Z", "VGND")]
    found = order.arrange(fingers, narrow, pins=["A", "B"], uncontacted=["X", "Z"])
    assert nets(found.p[0])[1] == "X" and nets(found.n[0])[1] == "Z"


def test_contacted_nets():
    fingers, data = case("router_nand2")
    assert order.contacted(fingers, data["pins"]) == {"VPWR", "VGND", "Y"}
    # a supply joining two fingers, a net of both bands, and a gate net all keep their contacts
    fingers = [finger("XP1", "p", "A", "VPWR", "X"), finger("XP2", "p", "B", "X", "VPWR"), finger("XP3", "p", "X", "K", "L"),
               finger("XN1", "n", "A", "J", "K"), finger("XN2", "n", "A", "L", "VGND"), finger("XN3", "n", "B", "J", "M"),
               finger("XN4", "n", "B", "M", "VGND")]
    assert order.contacted(fingers) == {"VPWR", "VGND", "X", "K", "L"}
    assert order.contacted(fingers, pins=["J"]) == {"VPWR", "VGND", "X", "K", "L", "J"}


def test_width_takes_the_greater_need_in_both_orders():
    a = finger("XP1", "p", "A", "VPWR", "Y", length=150)
    b = finger("XP2", "p", "B", "Y", "X", length=150)
    c = finger("XN1", "n", "A", "VGND", "Z", length=180)
    d = finger("XN2", "n", "B", "Z", "Y", length=150)
    p = [[Node("VPWR", True), Gate(a), Node("Y", True), Gate(b), Node("X", True)]]
    n = [[Node("VGND", True), Gate(c), Node("Z", False), Gate(d), Node("Y", True)]]
    through = order.Arrangement(p, n, [(a, c), (b, d)], 0)
    assert order.width(through) == 180 + CONTACTED + 150 + 2 * CONTACTED
    flipped = order.Arrangement(n, p, [(c, a), (d, b)], 0)
    assert order.width(flipped) == order.width(through)
    broken = order.Arrangement([[Node("VPWR", True), Gate(a), Node("Y", True)], [Node("Y", True), Gate(b), Node("X", True)]],
                               n, [(a, c), (b, d)], 0)
    assert order.width(broken) == 180 + BREAK + 150 + 2 * CONTACTED
    shared = order.Arrangement([[Node("VPWR", True), Gate(a), Node("Y", False), Gate(b), Node("X", True)]], n[::-1],
                               [(a, c), (b, d)], 0)
    assert order.width(shared) == 180 + SHARED + 150 + 2 * CONTACTED
    offset = order.Arrangement(p, n, [(None, c), (a, d), (b, None)], 0)
    assert order.width(offset) == (180 + SHARED) + (150 + CONTACTED) + 150 + 2 * CONTACTED


def planted(name):
    """The clocked inverter's arrangement with one fault put in, and what check must say of it."""
    fingers, data = case("router_clocked_inverter")
    found = order.arrange(fingers, narrow, pins=data["pins"])
    p, n, columns = [list(strip) for strip in found.p], [list(strip) for strip in found.n], list(found.columns)
    split = next(k for k, (a, b) in enumerate(columns) if a.gate != b.gate)
    if name == "finger left out":
        p[0], columns[0] = p[0][2:], (None, columns[0][1])
        problem = "leaves out"
    elif name == "finger twice":
        p.append(p[0][-3:])
        problem = "is placed twice"
    elif name == "wrong neighbours":
        p[0][0], p[0][2] = p[0][2], p[0][0]
        problem = "where its source and drain are"
    elif name == "two nodes running":
        p[0][1] = p[0][0]
        problem = "where a gate belongs"
    elif name == "uncontacted end":
        p[0][0] = Node(p[0][0].net, False)
        problem = "where a strip ends"
    elif name == "uncontacted pin":
        k = next(k for k in range(2, len(p[0]) - 1, 2) if p[0][k].net != "PA")
        p[0][k] = Node(p[0][k].net, False)
        problem = "the net joins more than its two gates"
    elif name == "columns out of order":
        columns[0], columns[1] = columns[1], columns[0]
        problem = "the columns take the p fingers as"
    elif name == "split refused":
        return order.Arrangement(p, n, columns, 0), fingers, never, f"column {split + 1} splits"
    elif name == "empty column":
        columns.insert(1, (None, None))
        problem = "where a P finger, an N finger or both are needed"
    elif name == "finger of another band":
        columns[0] = (columns[0][1], columns[0][0])
        problem = "in its p place"
    elif name == "finger not given":
        p[0][1] = Gate(dataclasses.replace(p[0][1].finger, width=1000))
        problem = "which is not a finger of the cell as given"
    return order.Arrangement(p, n, columns, 0), fingers, narrow, problem


PLANTS = ["finger left out", "finger twice", "wrong neighbours", "two nodes running", "uncontacted end", "uncontacted pin",
          "columns out of order", "split refused", "empty column", "finger of another band", "finger not given"]


@pytest.mark.parametrize("name", PLANTS)
def test_check_refuses_a_planted_fault(name):
    arrangement, fingers, split, problem = planted(name)
    with pytest.raises(OrderError, match=problem):
        order.check(arrangement, fingers, split, ["A", "EN", "Y"])


def test_check_passes_the_unplanted_arrangement():
    fingers, data = case("router_clocked_inverter")
    order.check(order.arrange(fingers, narrow, pins=data["pins"]), fingers, narrow, data["pins"])


def test_finger_given_twice_is_refused():
    fingers, data = case("router_nand2")
    with pytest.raises(OrderError, match="finger XMPA is given twice"):
        order.arrange(fingers + fingers[:1], narrow)
