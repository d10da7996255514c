import math

from .errors import GlidetrackError
from .rules import GRID


class CompactionError(GlidetrackError):
    pass


def separation(rules, a, b, spacings=None):
    """The least x distance in nm between shape a, left, and shape b, right, or None where they need none.

    spacings, where given, caches the rule table's answers by the names of the two shapes.
    """
    if a.group and a.group == b.group or b.group in a.exempt or a.group in b.exempt:
        return None
    if a.net is not None and a.net == b.net and (a.joins or b.joins):
        return None
    if spacings is None:
        needed = rules.spacing(a.names, b.names)
    else:
        key = (a.names, b.names)
        if key not in spacings:
            spacings[key] = rules.spacing(a.names, b.names)
        needed = spacings[key]
    if needed is None:
        if a.layer != b.layer:
            return None
        needed = GRID  # keep shapes of different nets or devices apart whatever the table holds
    if max(a.bottom, b.bottom) - min(a.top, b.top) >= needed:
        return None  # apart in y already
    return needed


def constraints(items, rules):
    """(left item, right item, least distance between their positions) for every pair that must keep apart.

    Items of equal order, such as two pads in one gap between columns, are taken left to right by name. Diffusion of
    one group is a strip, drawn continuous from its first item to its last, so two strips keep apart in the order in
    which they start: an item that holds diffusion of a later strip inside an earlier strip's run is a positive cycle.
    """
    found, spacings = {}, {}
    reach = rules.largest_spacing()
    ranked = sorted(items, key=lambda item: (item.order, item.name))
    starts = {}
    for rank, item in enumerate(ranked):
        for shape in item.shapes:
            if shape.layer == "diff":
                starts.setdefault(shape.group, rank)
    spans = {item.name: (min((shape.bottom for shape in item.shapes), default=0), max((shape.top for shape in item.shapes), default=0))
             for item in items}
    for i, first in enumerate(ranked):
        low, high = spans[first.name]
        for second in ranked[i + 1:]:
            # items whose shapes lie farther apart in y than any rule reaches need no constraint
            other_low, other_high = spans[second.name]
            if max(low, other_low) - min(high, other_high) >= reach:
                continue
            for a in first.shapes:
                for b in second.shapes:
                    if max(a.bottom, b.bottom) - min(a.top, b.top) >= reach:
                        continue
                    needed = separation(rules, a, b, spacings)
                    if needed is None:
                        continue
                    key, left, right = (first.name, second.name), a, b
                    if a.layer == b.layer == "diff" and starts[b.group] < starts[a.group]:
                        key, left, right = (second.name, first.name), b, a
                    distance = left.right + needed - right.left
                    if distance > found.get(key, (-math.inf,))[0]:
                        found[key] = (distance, left, right)
    return found


def edge_distance(rules, shape, margins=None):
    """How far the shape keeps from the cell edges: for each name it counts as, the cell's margin where the cell sets
    one and half the name's spacing where it does not, the largest of these."""
    margins = margins or {}
    return max(margins[name] if name in margins else rules.half_spacing([name]) for name in shape.names)


def compact(items, rules, site_width, extra=(), margins=None, found=None):
    """Place the items from x = 0 by the longest path of the constraint graph; return the cell width in nm.

    extra holds (left item name, right item name, least distance) constraints. A negative distance bounds how far
    apart two items may be. A positive cycle, or a bound that can't be met, is an error that names the items.
    margins holds {shape name: least distance from either cell edge}, such as a P diffusion's from the side of a cell
    whose island starts inside it.
    """
    names = {item.name: item for item in items}
    if len(names) != len(items):
        raise CompactionError("two items share a name")
    if found is None:
        found = constraints(items, rules)
    edges = [(a, b, distance) for (a, b), (distance, *_) in found.items()]
    for a, b, distance in extra:
        if a not in names or b not in names:
            raise CompactionError(f"a constraint names an unknown item, {a if a not in names else b}")
        edges.append((a, b, distance))
    start = {item.name: max(edge_distance(rules, shape, margins) - shape.left for shape in item.shapes) if item.shapes else 0
             for item in items}
    x = {name: _snap(names[name], value) for name, value in start.items()}
    for _ in range(len(items) + 1):
        changed = False
        for a, b, distance in edges:
            wanted = _snap(names[b], x[a] + distance)
            if wanted > x[b]:
                x[b], changed = wanted, True
        if not changed:
            break
    else:
        cycle = _cycle(edges, x, names)
        shapes = [f"{a.layer} {a.group} to {b.layer} {b.group}" for (left, right), (_, a, b) in found.items() if left in cycle and right in cycle]
        raise CompactionError("the constraints hold a positive cycle through " + ", ".join(cycle)
                              + (f" ({'; '.join(shapes[:4])})" if shapes else ""))
    for a, b, distance in edges:
        if x[b] - x[a] < distance:
            raise CompactionError(f"{a} and {b} cannot be placed {distance / 1000:g} um apart with the pin grid")
    for item in items:
        item.x = x[item.name]
    right = max((item.x + shape.right + edge_distance(rules, shape, margins) for item in items for shape in item.shapes), default=0)
    return math.ceil(right / site_width) * site_width


def _snap(item, value):
    """The least x from value on, on the grid, that puts a point of the item's pin grid inside its pin shape.

    snap is (pitch, offset) for a pin shape centred on the item, or (pitch, offset, left, right) for one that spans
    left to right of the item's x.
    """
    value = math.ceil(value / GRID) * GRID
    if item.snap:
        pitch, offset, *span = item.snap
        left, right = span or (0, 0)
        point = offset + math.ceil((value + left - offset) / pitch) * pitch
        if point > value + right:
            value = point - right
    return value


def _cycle(edges, x, names):
    """The items whose positions still grow after as many passes as there are items."""
    after = dict(x)
    for a, b, distance in edges:
        after[b] = max(after[b], _snap(names[b], after[a] + distance))
    return sorted(name for name in x if after[name] > x[name]) or sorted(x)


def violations(items, rules, found=None):
    """Pairs of placed items closer than the table allows, as sentences; empty when the placement holds.

    found holds the constraints of these items where the caller has them already.
    """
    problems = []
    for (first, second), (distance, a, b) in (constraints(items, rules) if found is None else found).items():
        left, right = (next(item for item in items if item.name == name) for name in (first, second))
        if right.x - left.x < distance:
            gap = (right.x + b.left) - (left.x + a.right)
            problems.append(f"{a.layer} of {first} and {b.layer} of {second} are {gap / 1000:g} um apart, "
                            f"{(distance - (right.x - left.x)) / 1000:g} um too close")
    return problems
