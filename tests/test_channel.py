import pytest

from glidetrack import channel
from glidetrack.channel import Obstacle, Rules, Terminal, Track
from glidetrack.errors import GlidetrackError
from glidetrack.router import RouteError


def met1(*ys):
    return [Track(y, "met1") for y in ys]


def strip(net, column, low, high, reach=(0, 2000)):
    return Terminal(net, column, low, high, *reach)


def apart(one, other, space):
    return other[0] - one[1] >= space or one[0] - other[1] >= space


def check(routing, tracks, terminals, obstacles=(), rules=Rules()):
    """Assert rules 1 to 6 of the channel router on a result, from the inputs alone."""
    assert list(routing.tracks) == sorted(tracks, key=lambda track: (track.y, track.layer != "li1"))
    half = rules.wire // 2
    wire = {index: (track.y - half, track.y + half) for index, track in enumerate(routing.tracks)}
    assert len(routing.extents) == len(routing.joins) == len(terminals)
    # terminals of one net in one column make one strip
    strips = {}
    for number, terminal in enumerate(terminals):
        strips.setdefault((terminal.net, terminal.column), []).append(number)
    extent, joins = {}, {}
    for key, numbers in strips.items():
        assert len({routing.extents[number] for number in numbers}) == 1
        assert len({tuple(routing.joins[number]) for number in numbers}) == 1
        extent[key], joins[key] = routing.extents[numbers[0]], set(routing.joins[numbers[0]])
        low, high = extent[key]
        group = [terminals[number] for number in numbers]
        # rule 3
        assert min(one.reach_low for one in group) <= low and high <= max(one.reach_high for one in group), "rule 3"
        assert all(low <= one.low and one.high <= high for one in group), "rule 3"
        assert all(low <= wire[index][0] and wire[index][1] <= high for index in joins[key]), "rule 3"
    segments = [segment for found in routing.segments.values() for segment in found]
    assert all(segment.first < segment.last and segment.net == net for net, found in routing.segments.items() for segment in found)
    # rule 2
    for index in wire:
        taken = sorted((segment.first, segment.last) for segment in segments if segment.track == index)
        assert all(one[1] < other[0] for one, other in zip(taken, taken[1:])), "rule 2"
    # rule 1
    nets = {net for net, _ in strips}
    for key, indexes in joins.items():
        for index in indexes:
            assert any(found.track == index and found.first <= key[1] <= found.last for found in routing.segments[key[0]]), "rule 1"
    for segment in segments:
        for column in (segment.first, segment.last):
            assert segment.track in joins.get((segment.net, column), ()), "rule 1"
    for net in nets:
        places = [key for key in strips if key[0] == net]
        if len(places) == 1:
            assert routing.segments[net] == [] and not joins[places[0]], "rule 1"
            continue
        group = {("strip", key): ("strip", key) for key in places}
        group |= {("segment", number): ("segment", number) for number in range(len(routing.segments[net]))}

        def root(node):
            while group[node] != node:
                node = group[node]
            return node
        for number, segment in enumerate(routing.segments[net]):
            for key in places:
                if segment.track in joins[key] and segment.first <= key[1] <= segment.last:
                    group[root(("strip", key))] = root(("segment", number))
        assert len({root(node) for node in group}) == 1, "rule 1"
    # li1 of each column
    li1 = {}
    for (net, column), found in extent.items():
        li1.setdefault(column, []).append((net, found))
    for obstacle in obstacles:
        li1.setdefault(obstacle.column, []).append((obstacle.net, (obstacle.low, obstacle.high)))
    # rule 4
    for pieces in li1.values():
        for net, found in pieces:
            assert all(apart(found, other, rules.space) for other_net, other in pieces if other_net != net), "rule 4"
    # rule 5
    for segment in segments:
        if routing.tracks[segment.track].layer != "li1":
            continue
        for column in range(segment.first, segment.last + 1):
            assert all(apart(wire[segment.track], other, rules.space)
                       for net, other in li1.get(column, []) if net != segment.net), "rule 5"
        for other in segments:
            if other.net != segment.net and routing.tracks[other.track].layer == "li1" \
                    and other.first <= segment.last and segment.first <= other.last:
                assert apart(wire[segment.track], wire[other.track], rules.space), "rule 5"
    # rule 6
    mcons = {}
    for (net, column), indexes in joins.items():
        for index in indexes:
            if routing.tracks[index].layer == "met1":
                mcons.setdefault(column, []).append((net, routing.tracks[index].y))
    for found in mcons.values():
        for net, y in found:
            assert all(abs(y - other_y) >= rules.mcon_apart for other_net, other_y in found if other_net != net), "rule 6"


def routed(tracks, terminals, obstacles=(), rules=Rules(), limit=10000):
    routing = channel.route(tracks, terminals, obstacles, rules, limit)
    check(routing, tracks, terminals, obstacles, rules)
    return routing


def used(routing):
    return {segment.track for found in routing.segments.values() for segment in found}


# A lies above B in column 0 and below it in column 2
CYCLE = [strip("A", 0, 1115, 1285), strip("B", 0, 715, 885), strip("A", 1, 315, 485),
         strip("B", 2, 715, 885), strip("A", 2, 315, 485)]


def test_cycle_is_broken_by_a_dogleg_at_the_middle_column():
    routing = routed(met1(400, 800, 1200), CYCLE)
    assert routing.segments["A"] == [channel.Segment("A", 2, 0, 1), channel.Segment("A", 0, 1, 2)]
    assert routing.segments["B"] == [channel.Segment("B", 1, 0, 2)]
    assert routing.joins[2] == [0, 2] and routing.extents[2] == (315, 1285)


def test_cycle_that_no_dogleg_breaks_forks_the_net_at_a_column_of_its_own():
    # B lies above A in columns 0 and 4 and below it in column 2; A forks into a wire under B and one over it, joined in column 1
    terminals = [strip("B", 0, 715, 885), strip("A", 0, 315, 485), strip("A", 1, 315, 485), strip("A", 2, 1115, 1285),
                 strip("B", 2, 715, 885), strip("A", 3, 315, 485), strip("B", 4, 715, 885), strip("A", 4, 315, 485)]
    routing = routed(met1(400, 800, 1200), terminals)
    assert sorted((segment.track, segment.first, segment.last) for segment in routing.segments["A"]) == [(0, 0, 4), (2, 1, 3)]
    assert [segment.track for segment in routing.segments["B"]] == [1]


def test_split_columns_with_swapped_nets_fork_both_nets():
    # two split gate columns side by side, P over N: C over K in column 1 and K over C in column 2, each net's drain
    # strip across the channel in a column of its own
    terminals = [strip("C", 0, 315, 1285), strip("C", 1, 1115, 1285), strip("K", 1, 315, 485), strip("K", 2, 1115, 1285),
                 strip("C", 2, 315, 485), strip("K", 3, 315, 1285)]
    routing = routed(met1(400, 800, 1200, 1600), terminals)
    assert len(routing.segments["C"]) == 2 and len(routing.segments["K"]) == 2


def test_cycle_without_a_middle_column_names_the_net():
    terminals = [strip("A", 0, 1115, 1285), strip("B", 0, 715, 885), strip("B", 2, 715, 885), strip("A", 2, 315, 485)]
    with pytest.raises(RouteError, match="net A can't be routed: .* cycle"):
        channel.route(met1(400, 800, 1200), terminals)


OVERLAPPING = [strip("A", 0, 300, 1300), strip("A", 3, 300, 1300), strip("B", 1, 300, 1300),
               strip("B", 4, 300, 1300), strip("C", 2, 300, 1300), strip("C", 5, 300, 1300)]


def test_three_overlapping_nets_take_three_tracks():
    routing = routed(met1(400, 800, 1200), OVERLAPPING)
    assert len(used(routing)) == channel.density(OVERLAPPING) == 3


def test_too_few_tracks_names_the_net_left_over():
    with pytest.raises(RouteError, match="net C can't be routed from column 2 to 5: no track is left"):
        channel.route(met1(400, 1200), OVERLAPPING)


@pytest.mark.parametrize("limit,passes", [(2, True), (1, False)])
def test_limit_counts_the_tracks_tried(limit, passes):
    terminals = [strip("A", 0, 300, 500), strip("A", 1, 300, 500)]
    if passes:
        routed(met1(400, 800), terminals, limit=limit)
    else:
        with pytest.raises(RouteError, match="net A can't be routed: the router gave up after 1 tries"):
            channel.route(met1(400, 800), terminals, limit=limit)


def test_search_goes_back_when_the_cheapest_track_leaves_none_for_a_later_net():
    # A costs nothing at 400 and comes first, but B can reach no other track
    terminals = [strip("A", 0, 315, 485), strip("A", 2, 315, 485), strip("B", 1, 315, 485, reach=(300, 500)),
                 strip("B", 3, 315, 485, reach=(300, 500))]
    routing = routed(met1(400, 1200), terminals)
    assert (routing.segments["A"][0].track, routing.segments["B"][0].track) == (1, 0)


# C holds track 0 over columns 0 to 2 and B track 1 over 4 to 6, so A from 1 to 5 needs both
SPLIT = [strip("C", 0, 315, 485, reach=(315, 485)), strip("C", 2, 315, 485, reach=(315, 485)),
         strip("B", 4, 715, 885, reach=(715, 885)), strip("B", 6, 715, 885, reach=(715, 885)),
         strip("A", 1, 500, 700), strip("A", 3, 500, 700), strip("A", 5, 500, 700)]


def test_net_that_fits_no_track_whole_takes_two_by_a_dogleg():
    routing = routed(met1(400, 800), SPLIT)
    assert routing.segments["A"] == [channel.Segment("A", 1, 1, 3), channel.Segment("A", 0, 3, 5)]


def test_pieces_of_a_net_keep_one_track_where_they_can():
    # D from column 8 on costs nothing on either track
    terminals = SPLIT + [strip("D", 7, 315, 485, reach=(315, 485)), strip("D", 8, 300, 900), strip("D", 9, 300, 900)]
    routing = routed(met1(400, 800), terminals)
    assert routing.segments["D"] == [channel.Segment("D", 0, 7, 9)]


SHORT = [strip("S", 1, 315, 485), strip("S", 2, 315, 485)]
LONG = [strip("L", 0, 300, 900), strip("L", 4, 700, 900)]


@pytest.mark.parametrize("terminals", [SHORT + LONG, LONG + SHORT])
def test_unequal_spans_in_either_order(terminals):
    routing = routed(met1(400, 800), terminals)
    assert len(used(routing)) == 2
    assert routing.segments == {"S": [channel.Segment("S", 0, 1, 2)], "L": [channel.Segment("L", 1, 0, 4)]}


@pytest.mark.parametrize("blocked", [False, True])
def test_li1_track_is_blocked_by_a_strip_in_its_span(blocked):
    terminals = [strip("A", 0, 515, 685), strip("A", 2, 515, 685)]
    obstacles = [Obstacle("VGND", 1, 400, 1000)] if blocked else []
    routing = routed([Track(600, "li1"), Track(1400, "met1")], terminals, obstacles)
    assert routing.segments["A"] == [channel.Segment("A", 1 if blocked else 0, 0, 2)]


@pytest.mark.parametrize("low,tracks", [(1300, (0, 2)), (100, (1, 2))])
def test_li1_track_gives_way_to_a_strip_that_must_cross_it(low, tracks):
    # from low, B in column 1 must cross the li1 track at 600 to reach its met1 track
    terminals = [strip("A", 0, 515, 685), strip("A", 2, 515, 685), strip("B", 1, low, low + 200),
                 strip("B", 3, 1300, 1500)]
    routing = routed([Track(600, "li1"), Track(1000, "met1"), Track(1400, "met1")], terminals)
    assert (routing.segments["A"][0].track, routing.segments["B"][0].track) == tracks


# B costs nothing at 650, which is 350 from the mcon of A at 300 in column 0
MCONS = [strip("A", 0, 215, 385, reach=(215, 385)), strip("A", 1, 215, 385, reach=(215, 385)),
         strip("B", 0, 565, 735), strip("B", 2, 565, 1185)]


@pytest.mark.parametrize("mcon_apart,track", [(350, 1), (355, 2)])
def test_mcons_of_two_nets_in_one_column(mcon_apart, track):
    routing = routed(met1(300, 650, 1100), MCONS, rules=Rules(mcon_apart=mcon_apart))
    assert routing.segments["B"] == [channel.Segment("B", track, 0, 2)]


@pytest.mark.parametrize("reach_low,track", [(415, 0), (420, 1)])
def test_reach_forbids_the_cheaper_track(reach_low, track):
    terminals = [strip("A", column, 700, 900, reach=(reach_low, 1400)) for column in (0, 2)]
    routing = routed(met1(500, 1200), terminals)
    assert routing.segments["A"][0].track == track


@pytest.mark.parametrize("low,high,track", [(700, 1000, 1), (600, 900, 0)])
def test_least_extension_wins_in_either_direction(low, high, track):
    routing = routed(met1(500, 1200), [strip("A", column, low, high) for column in (0, 2)])
    assert routing.segments["A"][0].track == track


def test_reach_forbidding_every_track_names_the_net():
    terminals = [strip("A", column, 700, 900, reach=(600, 1000)) for column in (0, 2)]
    with pytest.raises(RouteError, match="net A can't be routed .*out of reach"):
        channel.route(met1(500, 1200), terminals)


def test_one_column_net_needs_no_track():
    terminals = [strip("Y", 3, 1200, 1500), strip("Y", 3, 100, 400)]
    routing = routed([], terminals, [Obstacle("VPWR", 2, 0, 2000)])
    assert routing.segments == {"Y": []} and routing.extents == ((100, 1500), (100, 1500)) and routing.joins == ([], [])


def test_terminals_of_one_column_enclosing_another_net_name_it():
    terminals = [strip("Y", 3, 1200, 1500), strip("Y", 3, 100, 400), strip("A", 3, 700, 800), strip("A", 4, 700, 800)]
    with pytest.raises(RouteError, match="net Y can.t be routed: its li1 in column 3 is closer than 170 nm to net A"):
        channel.route(met1(750), terminals)


@pytest.mark.parametrize("terminals,result", [(SHORT + LONG, 2), (LONG + SHORT, 2), (OVERLAPPING, 3), (OVERLAPPING[:4], 2),
                                              ([strip("A", 0, 0, 10), strip("A", 2, 0, 10), strip("B", 2, 20, 30),
                                                strip("B", 3, 20, 30)], 2), (SHORT[:1] + LONG, 1), ([], 0)])
def test_density_counts_nets_over_the_busiest_column(terminals, result):
    assert channel.density(terminals) == result


@pytest.mark.parametrize("make", [
    lambda: Terminal("A", 0, 500, 100, 0, 1000),
    lambda: Terminal("A", 0, 100, 500, 200, 1000),
    lambda: Terminal("A", 0, 100, 500, 0, 400),
    lambda: Terminal("A", -1, 100, 500, 0, 1000),
    lambda: Terminal("A", 0, 100.0, 500, 0, 1000),
    lambda: Terminal("", 0, 100, 500, 0, 1000),
    lambda: Obstacle("VGND", 0, 300, 200),
    lambda: Track(400, "met2"),
    lambda: Track(400.5, "li1"),
    lambda: Rules(space=0),
    lambda: Rules(wire=175),
    lambda: channel.route(met1(400, 400), []),
    lambda: channel.route(met1(400), [], limit=0),
    lambda: channel.route([(400, "met1")], []),
    lambda: channel.density([("A", 0)]),
])
def test_garbled_input_is_refused(make):
    with pytest.raises(channel.ProblemError):
        make()
    assert issubclass(channel.ProblemError, GlidetrackError)


def tampered(routing, segments=None, extents=None, joins=None):
    return channel.Routing(routing.tracks, routing.segments | (segments or {}),
                           tuple((extents or {}).get(number, extent) for number, extent in enumerate(routing.extents)),
                           tuple((joins or {}).get(number, found) for number, found in enumerate(routing.joins)))


def test_checker_refuses_a_result_that_breaks_each_rule():
    tracks, good = met1(400, 800, 1200), channel.route(met1(400, 800, 1200), CYCLE)
    broken = {
        # A without its lower segment
        "rule 1": tampered(good, {"A": good.segments["A"][:1]}, joins={2: [2], 4: []}),
        # B on the track of the upper segment of A
        "rule 2": tampered(good, {"B": [channel.Segment("B", 2, 0, 2)]}, {1: (715, 1285), 3: (715, 1285)}, {1: [2], 3: [2]}),
        "rule 3": tampered(good, extents={0: (1115, 1280)}),
        "rule 4": tampered(good, extents={1: (715, 1000)}),
    }
    for rule, routing in broken.items():
        with pytest.raises(AssertionError, match=rule):
            check(routing, tracks, CYCLE)
    li1 = [Track(600, "li1"), Track(1400, "met1")]
    terminals, obstacles = [strip("A", 0, 515, 685), strip("A", 2, 515, 685)], [Obstacle("VGND", 1, 400, 1000)]
    good = channel.route(li1, terminals, obstacles)
    with pytest.raises(AssertionError, match="rule 5"):
        check(tampered(good, {"A": [channel.Segment("A", 0, 0, 2)]}, joins={0: [0], 1: [0]}), li1, terminals, obstacles)
    good = channel.route(met1(300, 650, 1100), MCONS, rules=Rules(mcon_apart=350))
    with pytest.raises(AssertionError, match="rule 6"):
        check(good, met1(300, 650, 1100), MCONS, rules=Rules(mcon_apart=355))
