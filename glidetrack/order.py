import dataclasses
import re

from .errors import GlidetrackError
from .kit import ISLAND_SUPPLY, RAILS

# the width estimate in nm at a gap between gate columns, by what a band holds there
SHARED = 210  # a node that joins its two gates and needs no contact
CONTACTED = 430
BREAK = 900  # the end of one strip, a diffusion break and the start of the next
TRIES = 32

SUPPLIES = frozenset(RAILS.values()) | {ISLAND_SUPPLY}
# a split column is as wide as a through column; at equal width the fewer splits win
SPLIT = 1
SCALE = 1000


class OrderError(GlidetrackError):
    pass


@dataclasses.dataclass(frozen=True)
class Node:
    net: str
    contacted: bool


@dataclasses.dataclass(frozen=True)
class Gate:
    finger: object


@dataclasses.dataclass
class Arrangement:
    """The strips of each band, left to right, and the gate columns of the row, with the estimated width in nm."""

    p: list
    n: list
    columns: list  # (P finger or None, N finger or None)
    cost: int


def contacted(fingers, pins=()):
    """The nets that need a diffusion contact wherever they occur.

    That is every diffusion net but the series nodes, which join two fingers of one band and nothing else: no gate,
    body, pin or supply.
    """
    others = {finger.gate for finger in fingers} | {finger.body for finger in fingers} | set(pins) | SUPPLIES
    joined = {}
    for finger in fingers:
        for net in (finger.source, finger.drain):
            joined.setdefault(net, []).append(finger)
    series = {net for net, found in joined.items() if len(found) == 2 and found[0].name != found[1].name
              and found[0].band == found[1].band and net not in others}
    return frozenset(joined) - series


def arrange(fingers, can_split, pins=(), uncontacted=(), hint=None, tries=TRIES):
    """The arrangement of least estimated width among those tried.

    Each band's candidates are its hint's order, when given, then trail sets of the fewest strips in the order of a
    limited discrepancy search, up to tries per band. Every pair of candidates is aligned into columns, and the least
    width wins; at equal width the fewer split columns, then a pair that keeps the hint, then the earlier trials.
    """
    if tries < 1:
        raise OrderError(f"tries is {tries}, where at least one trial is needed")
    fingers = _canonical(fingers)
    needed = contacted(fingers, pins)
    never = set(uncontacted)
    for net in sorted(never):
        if net in needed or not any(net in (finger.source, finger.drain) for finger in fingers):
            raise OrderError(f"net {net} is no series node of two fingers, so it can't be drawn with no contact")
    hint = dict(hint or {})
    for band in hint:
        if band not in ("p", "n"):
            raise OrderError(f"the hint names band {band!r}, where p and n are the bands")
    rank = {net: k for k, net in enumerate(sorted({finger.gate for finger in fingers}))}
    candidates = {}
    for band in ("p", "n"):
        members = [finger for finger in fingers if finger.band == band]
        found = [] if band not in hint else [_hinted(members, hint[band], band, never)]
        for strips in _Trails(members, rank, never).search(tries):
            if len(found) >= tries:
                break
            if strips not in found:
                found.append(strips)
        candidates[band] = [_Candidate(strips, needed) for strips in found or [()]]
    kinds = {}
    for p in candidates["p"][0].fingers:
        for n in candidates["n"][0].fingers:
            kinds[p.name, n.name] = 0 if p.gate == n.gate else SPLIT if can_split(p, n) else None
    pairs = sorted(((i, j) for i in range(len(candidates["p"])) for j in range(len(candidates["n"]))),
                   key=lambda pair: ((("p" in hint) and pair[0] > 0) + (("n" in hint) and pair[1] > 0), sum(pair), pair[0]))
    best = None
    for i, j in pairs:
        p, n = candidates["p"][i], candidates["n"][j]
        if best is not None and max(p.alone, n.alone) * SCALE >= best[0]:
            continue
        value, columns = _align(p, n, kinds)
        if best is None or value < best[0]:
            best = value, columns, p, n
    _, columns, p, n = best
    found = Arrangement(p.drawn(), n.drawn(), columns, 0)
    found.cost = width(found)
    check(found, fingers, can_split, pins)
    return found


def width(arrangement):
    """The estimated width in nm: at each column its longest gate, at each gap the greater need of the two bands.

    A band's node counts once, at the first gap it spans, and a strip's end at the cell edge counts there.
    """
    needs = {}
    for strips in (arrangement.p, arrangement.n):
        gates = [(strip[k], strip[k + 1], k + 1 == len(strip) - 1) for strip in strips for k in range(1, len(strip), 2)]
        for k, (gate, node, end) in enumerate(gates):
            last = k == len(gates) - 1
            needs[gate.finger.name] = 0 if last else BREAK if end else CONTACTED if node.contacted else SHARED
    total = 2 * CONTACTED if arrangement.columns else 0
    for column in arrangement.columns:
        present = [finger for finger in column if finger is not None]
        total += max(finger.length for finger in present) + max(needs[finger.name] for finger in present)
    return total


def check(arrangement, fingers, can_split, pins=()):
    """Raise OrderError unless the arrangement places every finger once in strips and columns that can be drawn."""
    given = {}
    for finger in fingers:
        if finger.name in given:
            raise OrderError(f"finger {finger.name} is given twice")
        given[finger.name] = finger
    needed = contacted(fingers, pins)
    placed, order = {}, {}
    for band in ("p", "n"):
        order[band] = []
        for number, strip in enumerate(getattr(arrangement, band), 1):
            where = f"strip {number} of band {band}"
            if not isinstance(strip, list | tuple) or len(strip) < 3 or len(strip) % 2 == 0:
                raise OrderError(f"{where} is not a list of nodes and gates that starts and ends with a node")
            for k, item in enumerate(strip):
                if not isinstance(item, Gate if k % 2 else Node):
                    raise OrderError(f"{where} holds {item!r} where a {'gate' if k % 2 else 'node'} belongs")
            for k in range(1, len(strip), 2):
                finger = strip[k].finger
                if given.get(finger.name) != finger:
                    raise OrderError(f"{where} holds {finger.name}, which is not a finger of the cell as given")
                if finger.band != band:
                    raise OrderError(f"{where} holds {finger.name} of band {finger.band}")
                if sorted((strip[k - 1].net, strip[k + 1].net)) != sorted((finger.source, finger.drain)):
                    raise OrderError(f"{where} puts {finger.name} between {strip[k - 1].net} and {strip[k + 1].net}, "
                                     f"where its source and drain are {finger.source} and {finger.drain}")
                if finger.name in placed:
                    raise OrderError(f"finger {finger.name} is placed twice")
                placed[finger.name] = finger
                order[band].append(finger.name)
            for k in range(0, len(strip), 2):
                node = strip[k]
                if not node.contacted and (k in (0, len(strip) - 1) or node.net in needed):
                    raise OrderError(f"{where} leaves {node.net} with no contact, where "
                                     f"{'a strip ends' if k in (0, len(strip) - 1) else 'the net joins more than its two gates'}")
    missing = [name for name in given if name not in placed]
    if missing:
        raise OrderError(f"the arrangement leaves out {', '.join(missing)}")
    columned = {"p": [], "n": []}
    for number, column in enumerate(arrangement.columns, 1):
        if not isinstance(column, list | tuple) or len(column) != 2 or column == (None, None) or list(column) == [None, None]:
            raise OrderError(f"column {number} is {column!r}, where a P finger, an N finger or both are needed")
        for band, finger in zip(("p", "n"), column):
            if finger is not None:
                if given.get(finger.name) != finger or finger.band != band:
                    raise OrderError(f"column {number} holds {finger.name} in its {band} place")
                columned[band].append(finger.name)
        p, n = column
        if p is not None and n is not None and p.gate != n.gate and not can_split(p, n):
            raise OrderError(f"column {number} splits {p.name} ({p.gate}) from {n.name} ({n.gate}), which may not share a column")
    for band in ("p", "n"):
        if columned[band] != order[band]:
            raise OrderError(f"the columns take the {band} fingers as {', '.join(columned[band])}, "
                             f"where the strips hold {', '.join(order[band])}")


def _canonical(fingers):
    """The fingers sorted by device and finger index, so that the search does not depend on the order given."""
    names = set()
    for finger in fingers:
        if finger.name in names:
            raise OrderError(f"finger {finger.name} is given twice")
        if finger.band not in ("p", "n"):
            raise OrderError(f"finger {finger.name} is in band {finger.band!r}, which is neither p nor n")
        names.add(finger.name)

    def key(finger):
        index = re.fullmatch(re.escape(finger.device) + r"\.([0-9]+)", finger.name)
        return finger.device, int(index.group(1)) if index else -1, finger.name

    return sorted(fingers, key=key)


def _hinted(members, names, band, never):
    """The hint's order for one band, each finger turned to share a node with its neighbour where it can."""
    by_device, by_name = {}, {finger.name: finger for finger in members}
    for finger in members:
        by_device.setdefault(finger.device, []).append(finger)
    sequence = []
    for name in names:
        if name in by_name:
            sequence.append(by_name[name])
        elif name in by_device:
            sequence += by_device[name]
        else:
            raise OrderError(f"the hint for band {band} names {name}, which is no device or finger of that band")
    seen = set()
    for finger in sequence:
        if finger.name in seen:
            raise OrderError(f"the hint for band {band} names {finger.name} twice")
        seen.add(finger.name)
    missing = [finger.name for finger in members if finger.name not in seen]
    if missing:
        raise OrderError(f"the hint for band {band} leaves out {', '.join(missing)}")
    if not sequence:
        return ()
    # fewest breaks over the two ways each finger can face
    ends = [((finger.source, finger.drain), (finger.drain, finger.source)) for finger in sequence]
    table = [[(0 if ends[0][way][0] not in never else None, None) for way in (0, 1)]]
    for k in range(1, len(sequence)):
        row = []
        for way in (0, 1):
            options = []
            for before in (0, 1):
                breaks = table[-1][before][0]
                if breaks is None:
                    continue
                left, right = ends[k - 1][before][1], ends[k][way][0]
                if left != right:
                    if left in never or right in never:
                        continue
                    breaks += 1
                options.append((breaks, before))
            row.append(min(options) if options else (None, None))
        table.append(row)
    ways = [way for way in (0, 1) if table[-1][way][0] is not None and ends[-1][way][1] not in never]
    if not ways:
        raise OrderError(f"the hint for band {band} puts a net drawn with no contact at the end of a strip")
    way = min(ways, key=lambda way: (table[-1][way][0], way))
    faced = []
    for k in range(len(sequence) - 1, -1, -1):
        faced.append((sequence[k], *ends[k][way]))
        way = table[k][way][1]
    faced.reverse()
    strips = [[faced[0]]]
    for item in faced[1:]:
        if item[1] == strips[-1][-1][2]:
            strips[-1].append(item)
        else:
            strips.append([item])
    return tuple(tuple(strip) for strip in strips)


class _Trails:
    """Trail sets of the fewest strips through one band's diffusion graph, whose nets are nodes and fingers edges."""

    def __init__(self, members, rank, never):
        self.members = members
        self.rank = rank
        self.never = never
        self.nets = sorted({net for finger in members for net in (finger.source, finger.drain)})
        self.index = {net: k for k, net in enumerate(self.nets)}
        self.ends = [(self.index[finger.source], self.index[finger.drain]) for finger in members]
        self.at = [[] for _ in self.nets]
        for edge, (a, b) in enumerate(self.ends):
            self.at[a].append(edge)
            if b != a:
                self.at[b].append(edge)
        self.fewest = self.cover((1 << len(members)) - 1, None)
        self.cut = False  # whether the last pass of the search left out a choice for want of budget

    def search(self, tries):
        """Up to tries trail sets, those of fewer discrepancies from the preferred choices first."""
        if not self.members:
            return
        found, budget = 0, 0
        while found < tries:
            self.cut = False
            for strips in self.walk((1 << len(self.members)) - 1, None, (), budget):
                yield strips
                found += 1
                if found >= tries:
                    return
            if not self.cut:
                return
            budget += 1

    def walk(self, remaining, at, strips, budget):
        if not remaining and at is None:
            if budget == 0:
                yield tuple(tuple(strip) for strip in strips)
            return
        for cost, (edge, start) in enumerate(self.choices(remaining, at, len(strips))):
            if cost > budget:
                self.cut = True
                return
            if edge is None:
                yield from self.walk(remaining, None, strips, budget - cost)
                continue
            finger = self.members[edge]
            a, b = self.ends[edge]
            origin = start if at is None else at
            left, right = (a, b) if origin == a else (b, a)
            item = (finger, self.nets[left], self.nets[right])
            grown = strips + ((item,),) if at is None else strips[:-1] + (strips[-1] + (item,),)
            rest = remaining & ~(1 << edge)
            following = right
            if not any(rest >> other & 1 for other in self.at[right]):
                if self.nets[right] in self.never:
                    continue
                following = None
            yield from self.walk(rest, following, grown, budget - cost)

    def choices(self, remaining, at, count):
        """The moves that keep the fewest strips, preferred first: (edge, start) or (None, None) to end the strip."""
        options, seen = [], set()
        if at is None:
            starts = [(vertex, edge) for vertex in range(len(self.nets)) if self.nets[vertex] not in self.never
                      for edge in self.at[vertex] if remaining >> edge & 1]
            for vertex, edge in starts:
                other = self._other(edge, vertex)
                if self.bound(remaining & ~(1 << edge), other, count + 1) == self.fewest:
                    options.append((self._key(edge, vertex), edge, vertex))
        else:
            for edge in self.at[at]:
                if remaining >> edge & 1:
                    other = self._other(edge, at)
                    if self.bound(remaining & ~(1 << edge), other, count) == self.fewest:
                        options.append((self._key(edge, at), edge, None))
        options.sort(key=lambda option: option[0])
        kept = []
        for key, edge, start in options:
            # fingers alike in every way but name make the same trail
            if key[:-1] not in seen:
                seen.add(key[:-1])
                kept.append((edge, start))
        if at is not None and self.nets[at] not in self.never and self.bound(remaining, None, count) == self.fewest:
            kept.append((None, None))
        return kept

    def _key(self, edge, vertex):
        finger = self.members[edge]
        net = self.nets[vertex]
        return (self.rank[finger.gate], net in self.never, net, self.nets[self._other(edge, vertex)],
                finger.model, finger.width, finger.length, edge)

    def _other(self, edge, vertex):
        a, b = self.ends[edge]
        return b if vertex == a else a

    def bound(self, remaining, at, count):
        """The fewest strips of the band once the strips so far, count of them, are done, the last still open at at."""
        if at is None:
            return count + self.cover(remaining, None)
        return count - 1 + self.cover(remaining, at)

    def cover(self, remaining, pendant):
        """The fewest trails that cover the remaining edges, and one more edge hanging from pendant if given."""
        parent = list(range(len(self.nets)))

        def root(vertex):
            while parent[vertex] != vertex:
                parent[vertex] = parent[parent[vertex]]
                vertex = parent[vertex]
            return vertex

        degree = [0] * len(self.nets)
        edged = set()
        for edge, (a, b) in enumerate(self.ends):
            if remaining >> edge & 1:
                degree[a] += 1
                degree[b] += 1
                parent[root(a)] = root(b)
        if pendant is not None:
            degree[pendant] += 1
        odd = {}
        for vertex in range(len(self.nets)):
            if degree[vertex]:
                top = root(vertex)
                edged.add(top)
                odd[top] = odd.get(top, 0) + degree[vertex] % 2
        # the hanging edge's far end is one more odd vertex
        if pendant is not None:
            odd[root(pendant)] += 1
        return sum(max(1, odd[top] // 2) for top in edged)


class _Candidate:
    """One band's strips as the aligner sees them: each gate with its length and its need at the gap after it."""

    def __init__(self, strips, needed):
        self.strips = strips
        self.needed = needed
        self.fingers, self.lengths, self.needs = [], [], []
        for s, strip in enumerate(strips):
            for k, (finger, _, right) in enumerate(strip):
                self.fingers.append(finger)
                self.lengths.append(finger.length)
                if k + 1 < len(strip):
                    self.needs.append(CONTACTED if right in needed else SHARED)
                else:
                    self.needs.append(BREAK if s + 1 < len(strips) else 0)
        self.alone = sum(self.lengths) + sum(self.needs) + (2 * CONTACTED if self.fingers else 0)

    def drawn(self):
        found = []
        for strip in self.strips:
            drawn = [Node(strip[0][1], True)]
            for k, (finger, _, right) in enumerate(strip):
                drawn += [Gate(finger), Node(right, k + 1 == len(strip) or right in self.needed)]
            found.append(drawn)
        return found


def _align(p, n, kinds):
    """The least (width x SCALE + splits) over alignments of the two gate sequences into columns, with the columns."""
    a, b = len(p.fingers), len(n.fingers)
    edge = 2 * CONTACTED * SCALE if a or b else 0
    alone_p = [(p.lengths[i] + p.needs[i]) * SCALE for i in range(a)]
    alone_n = [(n.lengths[j] + n.needs[j]) * SCALE for j in range(b)]
    table = [[0] * (b + 1) for _ in range(a + 1)]
    moves = [[0] * (b + 1) for _ in range(a + 1)]
    for j in range(1, b + 1):
        table[0][j] = table[0][j - 1] + alone_n[j - 1]
        moves[0][j] = 2
    for i in range(1, a + 1):
        above, row, move = table[i - 1], table[i], moves[i]
        row[0] = above[0] + alone_p[i - 1]
        move[0] = 1
        finger, length, need = p.fingers[i - 1], p.lengths[i - 1], p.needs[i - 1]
        for j in range(1, b + 1):
            best, way = above[j] + alone_p[i - 1], 1
            value = row[j - 1] + alone_n[j - 1]
            if value < best:
                best, way = value, 2
            kind = kinds[finger.name, n.fingers[j - 1].name]
            if kind is not None:
                value = above[j - 1] + (max(length, n.lengths[j - 1]) + max(need, n.needs[j - 1])) * SCALE + kind
                if value <= best:
                    best, way = value, 0
            row[j], move[j] = best, way
    columns, i, j = [], a, b
    while i or j:
        way = moves[i][j]
        if way == 0:
            columns.append((p.fingers[i - 1], n.fingers[j - 1]))
            i, j = i - 1, j - 1
        elif way == 1:
            columns.append((p.fingers[i - 1], None))
            i -= 1
        else:
            columns.append((None, n.fingers[j - 1]))
            j -= 1
    columns.reverse()
    return table[a][b] + edge, columns
