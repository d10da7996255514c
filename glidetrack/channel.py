import dataclasses
import heapq

from .errors import GlidetrackError
from .router import RouteError

LAYERS = ("li1", "met1")


class ProblemError(GlidetrackError):
    pass


def _whole(what, *values):
    if any(type(value) is not int for value in values):
        raise ProblemError(f"{what} must be given in whole nm, not {values}")


def _piece(kind, piece):
    if not isinstance(piece.net, str) or not piece.net:
        raise ProblemError(f"{kind} in column {piece.column} has no net name")
    _whole(f"{kind} of net {piece.net}", piece.column, piece.low, piece.high)
    if piece.column < 0:
        raise ProblemError(f"{kind} of net {piece.net} is in column {piece.column}, left of column 0")
    if piece.low > piece.high:
        raise ProblemError(f"{kind} of net {piece.net} in column {piece.column} runs from {piece.low} down to {piece.high}")


@dataclasses.dataclass(frozen=True)
class Track:
    y: int
    layer: str

    def __post_init__(self):
        _whole("a track", self.y)
        if self.layer not in LAYERS:
            raise ProblemError(f"the track at y {self.y} is on {self.layer!r}, which is neither li1 nor met1")


@dataclasses.dataclass(frozen=True)
class Terminal:
    """An li1 strip that the net has anyway, from low to high, and how far it may be extended."""

    net: str
    column: int
    low: int
    high: int
    reach_low: int
    reach_high: int

    def __post_init__(self):
        _piece("a terminal", self)
        _whole(f"the reach of net {self.net}", self.reach_low, self.reach_high)
        if not self.reach_low <= self.low or not self.high <= self.reach_high:
            raise ProblemError(f"the reach {self.reach_low} to {self.reach_high} of net {self.net} in column "
                               f"{self.column} does not cover its strip from {self.low} to {self.high}")


@dataclasses.dataclass(frozen=True)
class Obstacle:
    """Fixed li1 of a net that is not routed, such as a supply strip."""

    net: str
    column: int
    low: int
    high: int

    def __post_init__(self):
        _piece("an obstacle", self)


@dataclasses.dataclass(frozen=True)
class Rules:
    space: int = 170
    wire: int = 170
    mcon_apart: int = 370

    def __post_init__(self):
        _whole("the routing rules", self.space, self.wire, self.mcon_apart)
        if min(self.space, self.wire, self.mcon_apart) <= 0:
            raise ProblemError(f"the routing rules must be positive: {self}")
        if self.wire % 2:
            raise ProblemError(f"the li1 wire must be an even number of nm tall to centre on a track, not {self.wire}")


@dataclasses.dataclass(frozen=True)
class Segment:
    net: str
    track: int
    first: int
    last: int


@dataclasses.dataclass(frozen=True)
class Routing:
    """The result of route().

    tracks: the tracks in the order of their indexes (ascending y, li1 before met1)
    segments: net -> [Segment], empty for a net in one column
    extents: (low, high) of each terminal's final li1, in input order
    joins: the track indexes that each terminal joins, in input order
    """

    tracks: tuple
    segments: dict
    extents: tuple
    joins: tuple


@dataclasses.dataclass(frozen=True, order=True)
class _Subnet:
    net: str
    columns: tuple

    @property
    def first(self):
        return self.columns[0]

    @property
    def last(self):
        return self.columns[-1]


def density(terminals):
    """The largest number of nets whose column spans overlap one column, a lower bound on the tracks needed."""
    spans = {}
    for terminal in terminals:
        if not isinstance(terminal, Terminal):
            raise ProblemError(f"{terminal!r} is not a Terminal")
        low, high = spans.get(terminal.net, (terminal.column, terminal.column))
        spans[terminal.net] = (min(low, terminal.column), max(high, terminal.column))
    columns = {column for low, high in spans.values() if low < high for column in (low, high)}
    return max((sum(low <= column <= high for low, high in spans.values() if low < high) for column in columns), default=0)


def route(tracks, terminals, obstacles=(), rules=Rules(), limit=10000):
    """Put every net that spans more than one column on tracks and extend its strips to them.

    Terminals of one net in one column make one strip, which may reach as far as any of them. Each dogleg
    and each track looked at for a subnet counts as one try against limit. A net that can't be routed
    raises RouteError naming it, and garbled input raises ProblemError.
    """
    return _Channel(tracks, terminals, obstacles, rules, limit).solve()


class _Channel:
    def __init__(self, tracks, terminals, obstacles, rules, limit):
        tracks, terminals, obstacles = tuple(tracks), tuple(terminals), tuple(obstacles)
        for kind, items in ((Track, tracks), (Terminal, terminals), (Obstacle, obstacles), (Rules, [rules])):
            for item in items:
                if not isinstance(item, kind):
                    raise ProblemError(f"{item!r} is not a {kind.__name__}")
        if type(limit) is not int or limit < 1:
            raise ProblemError(f"the limit must be a positive count of tries, not {limit!r}")
        self.tracks = tuple(sorted(tracks, key=lambda track: (track.y, LAYERS.index(track.layer))))
        if len(set(self.tracks)) < len(self.tracks):
            raise ProblemError("a track is given twice")
        self.rules, self.limit, self.tries = rules, limit, 0
        self.terminals = terminals
        # merge the terminals of one net in one column into one strip
        self.start, self.reach = {}, {}
        for terminal in self.terminals:
            key = (terminal.net, terminal.column)
            low, high = self.start.get(key, (terminal.low, terminal.high))
            self.start[key] = (min(low, terminal.low), max(high, terminal.high))
            low, high = self.reach.get(key, (terminal.reach_low, terminal.reach_high))
            self.reach[key] = (min(low, terminal.reach_low), max(high, terminal.reach_high))
        self.fixed, self.nets_at = {}, {}
        for obstacle in obstacles:
            self.fixed.setdefault(obstacle.column, []).append((obstacle.net, obstacle.low, obstacle.high))
        for net, column in self.start:
            self.nets_at.setdefault(column, []).append(net)
        for column in sorted(set(self.fixed) | set(self.nets_at)):
            pieces = sorted(self.li1(column, None, self.start), key=lambda piece: piece[1])
            for number, (net, low, high) in enumerate(pieces):
                for other, other_low, other_high in pieces[number + 1:]:
                    if other != net and not self.apart((low, high), (other_low, other_high)):
                        raise RouteError(f"net {net} can't be routed: its li1 in column {column} is closer than "
                                         f"{rules.space} nm to net {other}")

    def wire(self, y):
        return (y - self.rules.wire // 2, y + self.rules.wire // 2)

    def apart(self, one, other):
        return other[0] - one[1] >= self.rules.space or one[0] - other[1] >= self.rules.space

    def li1(self, column, net, extents):
        """(net, low, high) of the li1 of every other net in the column."""
        for other, low, high in self.fixed.get(column, []):
            if other != net:
                yield other, low, high
        for other in self.nets_at.get(column, []):
            if other != net:
                yield (other, *extents[other, column])

    def count(self, net):
        self.tries += 1
        if self.tries > self.limit:
            raise RouteError(f"net {net} can't be routed: the router gave up after {self.limit} tries")

    def solve(self):
        columns = {}
        for net, column in sorted(self.start):
            columns.setdefault(net, []).append(column)
        whole, cycle = self.untangle([_Subnet(net, tuple(found)) for net, found in sorted(columns.items()) if len(found) > 1])
        # where that fails, try again with a dogleg at every terminal column
        pieces = [_Subnet(net, pair) for net, found in sorted(columns.items()) for pair in zip(found, found[1:])]
        self.failure = None
        for subnets in ([] if cycle else [whole]) + ([pieces] if len(pieces) > len(whole) else []):
            below = self.graph(subnets)
            if _cycle(sorted(subnets), below):
                continue
            self.above = {subnet: {other for other in subnets if subnet in below[other]} for subnet in subnets}
            self.order, self.depth = _left_edge(subnets, self.above, below), {}
            for subnet in subnets:
                _depth(subnet, below, self.depth)
            found = self.place(0, dict(self.start), ())
            if found is not None:
                return self.result(*found, columns)
        if self.failure is None:
            others = ", ".join(sorted({subnet.net for subnet in cycle} - {cycle[0].net}))
            raise RouteError(f"net {cycle[0].net} can't be routed: its strips lie above and below those of "
                             f"{others} in a cycle that no dogleg at its own columns breaks")
        subnet, reasons = self.failure
        raise RouteError(f"net {subnet.net} can't be routed from column {subnet.first} to {subnet.last}: "
                         f"no track is left ({', '.join(reasons) or 'none is given'})")

    def graph(self, subnets):
        """subnet -> the subnets that must take a lower track, as its strip lies above theirs in some column."""
        below = {subnet: set() for subnet in subnets}
        for subnet in subnets:
            for other in subnets:
                if other.net != subnet.net and self.witnesses(subnet, other):
                    below[subnet].add(other)
        return below

    def witnesses(self, upper, lower):
        """The columns where the strip of upper lies above that of lower."""
        return [column for column in upper.columns if column in lower.columns
                and self.start[upper.net, column][0] > self.start[lower.net, column][1]]

    def untangle(self, subnets):
        """(subnets split by doglegs and forks, None) once the vertical constraint graph has no cycle, else (subnets, a cycle)."""
        while True:
            cycle = _cycle(sorted(subnets), self.graph(subnets))
            if cycle is None:
                return subnets, None
            self.count(cycle[0].net)
            split = self.dogleg(cycle)
            if split is not None:
                old, column = split
                at = old.columns.index(column)
                parts = [old.columns[:at + 1], old.columns[at:]]
                subnets = [subnet for subnet in subnets if subnet != old] + [_Subnet(old.net, part) for part in parts]
                continue
            forks = self.fork(cycle)
            if not forks:
                return subnets, cycle
            # every net of the cycle forks, since one net forked leaves the others held between its two wires
            for old, *parts in forks:
                subnets = [subnet for subnet in subnets if subnet != old] + [_Subnet(old.net, part) for part in parts]

    def dogleg(self, cycle):
        """(subnet, column) of the first split that parts the columns where the cycle enters and leaves a subnet."""
        for position, subnet in sorted(enumerate(cycle), key=lambda pair: pair[1]):
            over = self.witnesses(cycle[position - 1], subnet)
            under = self.witnesses(subnet, cycle[(position + 1) % len(cycle)])
            for column in subnet.columns[1:-1]:
                if max(over) < column < min(under) or max(under) < column < min(over):
                    return subnet, column
        return None

    def fork(self, cycle):
        """[(subnet, upper columns, lower columns)] that part each subnet of the cycle that can be parted into one wire
        above the other nets and one below them, both joined at a column of its own that takes part in neither.

        This serves where the cycle enters and leaves a net in neighbouring columns with none of its own between, as
        two split gate columns with their nets swapped do. The joining column is the one whose strip may reach
        farthest, such as a drain strip across the channel.
        """
        found = []
        for position, subnet in sorted(enumerate(cycle), key=lambda pair: pair[1]):
            over = set(self.witnesses(subnet, cycle[(position + 1) % len(cycle)]))
            under = set(self.witnesses(cycle[position - 1], subnet))
            rest = [column for column in subnet.columns if column not in over | under]
            if not rest:
                continue
            joint = max(rest, key=lambda column: (self.reach[subnet.net, column][1] - self.reach[subnet.net, column][0],
                                                  self.start[subnet.net, column][1] - self.start[subnet.net, column][0], -column))
            upper, lower = tuple(sorted(over | set(rest))), tuple(sorted(under | {joint}))
            if len(upper) > 1 and len(lower) > 1:
                found.append((subnet, upper, lower))
        return found

    def place(self, position, extents, placed):
        """Put the subnets from position on in left-edge order, going back to the last choice at a dead end."""
        if position == len(self.order):
            return extents, placed
        subnet = self.order[position]
        ceiling = min((self.tracks[index].y for other, index in placed if other in self.above[subnet]), default=None)
        options, reasons = [], []
        for index, track in enumerate(self.tracks):
            self.count(subnet.net)
            if ceiling is not None and track.y >= ceiling:
                reasons.append(f"track {index} is not below the nets that must lie above it")
                continue
            if len({other.y for other in self.tracks if other.y < track.y}) < self.depth[subnet]:
                reasons.append(f"track {index} leaves too few tracks for the nets that must lie below it")
                continue
            grown, reason = self.fits(subnet, index, extents, placed)
            if grown is None:
                reasons.append(f"track {index} {reason}")
                continue
            cost = sum(high - low - (extents[subnet.net, column][1] - extents[subnet.net, column][0])
                       for column, (low, high) in grown.items())
            sibling = any(other.net == subnet.net and other_index == index for other, other_index in placed)
            options.append((cost, not sibling, -index, index, grown))
        if not options and self.failure is None:
            self.failure = (subnet, reasons)
        # least extension first, then a track of the same net, then the higher track
        for *_, index, grown in sorted(options, key=lambda option: option[:3]):
            update = {(subnet.net, column): extent for column, extent in grown.items()}
            found = self.place(position + 1, extents | update, placed + ((subnet, index),))
            if found is not None:
                return found
        return None

    def fits(self, subnet, index, extents, placed):
        """(the grown strips of subnet on track index, None), or (None, why it can't take the track)."""
        track = self.tracks[index]
        wire = self.wire(track.y)
        grown = {}
        for column in subnet.columns:
            low, high = extents[subnet.net, column]
            grown[column] = (min(low, wire[0]), max(high, wire[1]))
            reach = self.reach[subnet.net, column]
            if grown[column][0] < reach[0] or grown[column][1] > reach[1]:
                return None, f"is out of reach of the strip in column {column}"
            for net, low, high in self.li1(column, subnet.net, extents):
                if not self.apart(grown[column], (low, high)):
                    return None, f"brings the strip in column {column} too near net {net}"
        if track.layer == "li1":
            for column in range(subnet.first, subnet.last + 1):
                for net, low, high in self.li1(column, subnet.net, extents):
                    if not self.apart(wire, (low, high)):
                        return None, f"is blocked by net {net} in column {column}"
        for other, other_index in placed:
            if other.net == subnet.net:
                continue
            shared = other.first <= subnet.last and subnet.first <= other.last
            other_track = self.tracks[other_index]
            if shared and other_index == index:
                return None, f"is taken by net {other.net}"
            if other_track.layer == "li1":
                other_wire = self.wire(other_track.y)
                for column, extent in grown.items():
                    if other.first <= column <= other.last and not self.apart(extent, other_wire):
                        return None, f"brings the strip in column {column} too near the li1 of net {other.net}"
                if track.layer == "li1" and shared and not self.apart(wire, other_wire):
                    return None, f"is too near the li1 of net {other.net}"
            elif track.layer == "met1":
                for column in set(subnet.columns) & set(other.columns):
                    if abs(track.y - other_track.y) < self.rules.mcon_apart:
                        return None, f"puts the mcon in column {column} too near that of net {other.net}"
        return grown, None

    def result(self, extents, placed, columns):
        segments = {net: [] for net in columns}
        joins = {}
        for subnet, index in sorted(placed, key=lambda pair: (pair[0].net, pair[1], pair[0].first)):
            for column in subnet.columns:
                joins.setdefault((subnet.net, column), set()).add(index)
            found = segments[subnet.net]
            # subnets of one net on one track share their dogleg column and make one segment
            if found and found[-1].track == index and found[-1].last >= subnet.first:
                found[-1] = Segment(subnet.net, index, found[-1].first, max(found[-1].last, subnet.last))
            else:
                found.append(Segment(subnet.net, index, subnet.first, subnet.last))
        for found in segments.values():
            found.sort(key=lambda segment: (segment.first, segment.track))
        keys = [(terminal.net, terminal.column) for terminal in self.terminals]
        return Routing(self.tracks, segments, tuple(extents[key] for key in keys),
                       tuple(sorted(joins.get(key, ())) for key in keys))


def _left_edge(subnets, above, below):
    """Subnets by left edge, each as soon as all that must lie above it are taken."""
    waiting = {subnet: len(above[subnet]) for subnet in subnets}
    ready = [(subnet.first, subnet.last, subnet) for subnet in subnets if not waiting[subnet]]
    heapq.heapify(ready)
    order = []
    while ready:
        subnet = heapq.heappop(ready)[-1]
        order.append(subnet)
        for other in below[subnet]:
            waiting[other] -= 1
            if not waiting[other]:
                heapq.heappush(ready, (other.first, other.last, other))
    return order


def _depth(subnet, below, depth):
    """The longest chain of subnets that must lie below subnet."""
    if subnet not in depth:
        depth[subnet] = max((_depth(other, below, depth) + 1 for other in below[subnet]), default=0)
    return depth[subnet]


def _cycle(subnets, below):
    """A cycle [a, b, ...] of the graph, each above the next and the last above a, or None."""
    state, path = {}, []

    def visit(subnet):
        state[subnet] = "open"
        path.append(subnet)
        for other in sorted(below[subnet]):
            if state.get(other) == "open":
                return path[path.index(other):]
            if other not in state and (found := visit(other)):
                return found
        state[subnet] = "closed"
        path.pop()
        return None

    for subnet in subnets:
        if subnet not in state and (found := visit(subnet)):
            return found
    return None
