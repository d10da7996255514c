import dataclasses
import math

from . import channel, compactor, order, primitives, template as templates
from .geometry import Item, Label, Shape
from .kit import RAILS
from .plan import PlanError
from .router import RouteError
from .row import Drawn, fill_gaps, full_name, inner_labels, merge_diffusion, pad_height, rails, supply_labels, tap_region, wells
from .rules import GRID

# tries of the channel router: each dogleg and each track looked at for a net counts one
ROUTE_LIMIT = 10000
# compactions that may each space more shapes of one net that no fill can join
SPACING_LIMIT = 20
# the group of the psdm that columns carry for compaction, which is not drawn
IMPLANT = "psdm_of_column"
# layers whose shapes of one net are joined where they come nearer than their spacing
JOINED = ("li1", "poly", "met1")
# the group of every npc: pads' npc may overlap, and gaps under npc.2 between them are filled after placement
NITRIDE = "npc"


@dataclasses.dataclass
class Column:
    """One item of a gate row: a gate column holds a P and an N finger or one of them, a contact column a node of
    each band or of one. Diffusion of a band that only passes under the column is in passing."""

    kind: str  # "gate" or "contact"
    order: float
    p: object = None
    n: object = None
    strips: dict = dataclasses.field(default_factory=dict)  # band: strip name
    widths: dict = dataclasses.field(default_factory=dict)  # band: diffusion width of a contact or of passing diffusion
    passing: dict = dataclasses.field(default_factory=dict)  # band: (strip name, width) of diffusion under a gate column
    pads: dict = dataclasses.field(default_factory=dict)  # side: (net, y of the pad's centre)
    narrow: dict = dataclasses.field(default_factory=dict)  # side: whether the pad's li1 is a strip no wider than its licon
    shift: dict = dataclasses.field(default_factory=dict)  # side: x of the pad's centre from the gate's

    @property
    def name(self):
        return f"{self.kind[0]}{self.order:g}".replace(".", "_")


def split_allowed(template, rules):
    """Whether a P gate and an N gate of different nets fit one column, each with its own pad in the channel, with the
    devices in their whole bands, as build draws them where the logic part of the bands does not fit."""
    whole = _whole_bands(template)

    def allowed(p, n):
        return _split_pads(whole, rules, p.width, n.width) is not None
    return allowed


def _whole_bands(template):
    return dataclasses.replace(template, logic=dict(template.bands))


def _split_pads(template, rules, p_width, n_width):
    """y of the P pad and of the N pad of a split column, or None where the two don't fit between the diffusions."""
    p_bottom = _diffusion(template, rules, "p", p_width)[0]
    n_top = _diffusion(template, rules, "n", n_width)[1]
    high, low = p_bottom - _pad_offset(rules, "p"), n_top + _pad_offset(rules)
    poly = rules.need("width", "licon") // 2 + rules.need("enclosure", "poly", "licon")
    if high - low - 2 * poly < (rules.spacing(["poly"], ["poly"]) or 0):
        return None
    if _pad_li1(rules, "p", high)[0] - _pad_li1(rules, "n", low)[1] < rules.need("spacing", "li1", "li1"):
        return None
    return high, low


def _pad_li1(rules, side, y, narrow=False):
    """(bottom, top) of a pad's li1.

    A wide pad's li1 runs li.5 past its licon at both sides in x. A narrow pad's li1 is a strip no wider than the licon,
    which li.5 allows where the strip runs li.5 past the licon above and below, tall enough for li.6. A split column's
    narrow P pad runs down and its N pad up, away from the diffusion contacts of their bands.
    """
    if not narrow:
        height = pad_height(rules)
        return (y - height // 2, y - height // 2 + height)
    half = rules.need("width", "licon") // 2
    end = rules.need("enclosure_end", "li1", "licon")
    height = pad_height(rules, narrow=True)
    if side == "p":
        return (y + half + end - height, y + half + end)
    if side == "n":
        return (y - half - end, y - half - end + height)
    return (y - height // 2, y - height // 2 + height)


def _narrow_pads(row, index, fixed, rules):
    """The sides of a gate column's pads whose li1 is better narrow: those that a neighbouring contact column's li1 of
    another net would keep less far off narrow than wide. A split column's two pads stay wide where narrow ones would
    not keep li.3 from each other."""
    column = row[index]
    space = rules.need("spacing", "li1", "li1")
    half = rules.need("width", "li1") // 2
    wide_half = rules.need("width", "licon") // 2 + rules.need("enclosure_end", "li1", "licon")
    narrow = set()
    for side, (net, y) in column.pads.items():
        cost = {}
        for shape, extra in ((False, wide_half), (True, half)):
            low, high = _pad_li1(rules, side, y, shape)
            cost[shape] = sum(extra for (other, other_net), (bottom, top) in fixed.items()
                              if abs(other - index) == 1 and other_net != net and bottom - high < space and low - top < space)
        if cost[True] < cost[False]:
            narrow.add(side)
    if {"p", "n"} <= narrow:
        low = _pad_li1(rules, "p", column.pads["p"][1], True)[0]
        high = _pad_li1(rules, "n", column.pads["n"][1], True)[1]
        if low - high < space:
            narrow -= {"p", "n"}
    elif "p" in column.pads and "n" in column.pads and narrow:
        side = next(iter(narrow))
        other = "n" if side == "p" else "p"
        low, high = sorted((_pad_li1(rules, side, column.pads[side][1], True), _pad_li1(rules, other, column.pads[other][1])))
        if high[0] - low[1] < space:
            narrow = set()
    return narrow


def _lean(row, extents, rules):
    """Move each pad along x by as much as it is wider than its gate, away from a neighbour it would crowd and toward
    one it would not: a gate column always crowds, a contact column where it has li1 of another net near the pad's."""
    space = rules.need("spacing", "li1", "li1")
    step = rules.need("width", "licon") // 2 + rules.need("enclosure_end", "poly", "licon")
    for index, column in enumerate(row):
        if column.kind != "gate":
            continue
        for side, (net, _) in column.pads.items():
            low, high = extents[index, net] if (index, net) in extents else (None, None)
            crowded = []
            for other in (index - 1, index + 1):
                if not 0 <= other < len(row):
                    crowded.append(False)
                elif row[other].kind == "gate":
                    crowded.append(True)
                else:
                    crowded.append(low is not None and any(
                        key[0] == other and key[1] != net and extent[0] - high < space and low - extent[1] < space
                        for key, extent in extents.items()))
            length = max(finger.length for finger in (column.p, column.n) if finger is not None)
            column.shift[side] = (step - length // 2) * (crowded[0] - crowded[1])


def _pad_offset(rules, band="n"):
    """Distance from a diffusion edge to the centre of the nearest pad: licon.14 from N diffusion, and from P
    diffusion licon.9 from the psdm that encloses it by psd.5a."""
    half = rules.need("width", "licon") // 2
    if band == "p":
        return max(rules.need("spacing", "licon", "diff"),
                   rules.need("spacing", "poly_licon", "psdm") + rules.need("enclosure", "psdm", "diff")) + half
    return rules.need("spacing", "licon", "diff") + half


def columns(arrangement):
    """The row's columns in x order from an arrangement of strips and gate columns."""
    gate_columns = [Column("gate", 2 * k + 1, p, n) for k, (p, n) in enumerate(arrangement.columns)]
    where = {}
    for k, (p, n) in enumerate(arrangement.columns):
        for finger in (p, n):
            if finger is not None:
                where[finger.name] = k
    contacts = {}  # gap: {band: [(rank, node, strip, width)]}
    for band in ("p", "n"):
        for number, strip in enumerate(getattr(arrangement, band)):
            name = f"{band}{number}"
            gates = [entry.finger for entry in strip[1::2]]
            nodes = strip[0::2]
            places = [where[finger.name] for finger in gates]
            for k, finger in enumerate(gates):
                gate_columns[places[k]].strips[band] = name
            for k, node in enumerate(nodes):
                neighbours = [gates[j] for j in (k - 1, k) if 0 <= j < len(gates)]
                width = min(finger.width for finger in neighbours)
                if k == 0:
                    gap, rank = places[0], 1
                elif k == len(nodes) - 1:
                    gap, rank = places[-1] + 1, 0
                else:
                    gap, rank = places[k - 1] + 1, 0
                    # diffusion of a shared node runs under the gate columns between its two gates
                    for passed in range(places[k - 1] + 1, places[k]):
                        gate_columns[passed].passing[band] = (name, width)
                if node.contacted:
                    contacts.setdefault(gap, {}).setdefault(band, []).append((rank, node, name, width))
    found = list(gate_columns)
    for gap, bands in sorted(contacts.items()):
        p_nodes = sorted(bands.get("p", []), key=lambda entry: entry[0])
        n_nodes = sorted(bands.get("n", []), key=lambda entry: entry[0])
        # a P and an N node of one net share a column, so one li1 strip joins them, unless that puts the end of a
        # strip of one band right of the start of the next strip of that band
        pairs = []
        for entry in p_nodes:
            match = next((other for other in n_nodes if other[1].net == entry[1].net
                          and not any(pair[1] is not None and (entry[0] - pair[0][0]) * (other[0] - pair[1][0]) < 0 for pair in pairs)), None)
            if match is not None:
                n_nodes.remove(match)
            pairs.append([entry, match])
        for entry in n_nodes:
            free = next((pair for pair in pairs if pair[1] is None and pair[0][0] == entry[0]), None)
            if free is not None:
                free[1] = entry
            else:
                pairs.append([None, entry])
        # each band's strip end, rank 0, comes before its next strip's start, rank 1
        pairs.sort(key=lambda pair: (max(entry[0] for entry in pair if entry is not None), min(entry[0] for entry in pair if entry is not None)))
        for k, pair in enumerate(pairs):
            column = Column("contact", 2 * gap - 0.5 + (k + 1) / (len(pairs) + 1))
            for band, entry in zip(("p", "n"), pair):
                if entry is not None:
                    setattr(column, band, entry[1])
                    column.strips[band] = entry[2]
                    column.widths[band] = entry[3]
            found.append(column)
    found.sort(key=lambda column: column.order)
    return found


def build(plan, arrangement, template, rules):
    """Draw a one-row gated cell from an arrangement of strips and gate columns, its logic devices in the logic part
    of each band, or in the whole band where only that draws the cell or draws it narrower."""
    whole = _whole_bands(template)
    if whole.logic == template.logic:
        return _draw(plan, arrangement, template, rules)
    try:
        near = _draw(plan, arrangement, template, rules)
    except (PlanError, RouteError, compactor.CompactionError):
        near = None
    try:
        far = _draw(plan, arrangement, whole, rules)
    except (PlanError, RouteError, compactor.CompactionError):
        if near is None:
            raise
        return near
    if near is not None and near.width <= far.width:
        return near
    return dataclasses.replace(far, template=template)


def _draw(plan, arrangement, template, rules):
    row = columns(arrangement)
    height = template.height
    rail_band = {RAILS["p"]: "p", RAILS["n"]: "n"}
    supply = set(rail_band)
    pins = set(plan.pins)
    li1_half = rules.need("width", "li1") // 2
    space = rules.need("spacing", "li1", "li1")
    rail_clear = template.rail_li1_width // 2 + space
    reach = (rail_clear, height - rail_clear)

    # fixed li1 of each column
    terminals, obstacles, owners = [], [], []
    before = []
    for column in row:
        if column.kind == "gate":
            _pad_places(column, template, rules, plan.name, before)
            before = [y for _, y in column.pads.values()]
    for index, column in enumerate(row):
        if column.kind == "gate":
            continue
        for band in ("p", "n"):
            node = getattr(column, band)
            if node is None or node.net in plan.uncontacted:
                continue
            extent = _contact_li1(template, rules, band, column.widths[band], node.net in supply)
            if node.net in rail_band and rail_band[node.net] == band:
                extent = (extent[0], height) if band == "p" else (0, extent[1])
            elif node.net in supply:
                raise PlanError(f"{plan.name}: {node.net} meets the {band} band, where the rail is {RAILS[band]}")
            owners.append((index, band, node.net, extent))
    fixed = {}
    for index, _, net, extent in owners:
        low, high = fixed.get((index, net), extent)
        fixed[index, net] = (min(low, extent[0]), max(high, extent[1]))
    for index, column in enumerate(row):
        if column.kind == "gate":
            narrow = _narrow_pads(row, index, fixed, rules)
            for side, (net, y) in column.pads.items():
                column.narrow[side] = side in narrow
                extent = _pad_li1(rules, side, y, column.narrow[side])
                if net in pins and not template.pin_ys(*extent):
                    # a pin's pad reaches the nearest pin track
                    nearest = min(template.pin_ys(extent[0] - template.pin_y[0], extent[1] + template.pin_y[0]), key=lambda found: abs(found - y))
                    extent = (min(extent[0], nearest - li1_half), max(extent[1], nearest + li1_half))
                owners.append((index, side, net, extent))
    # a net's strips in one column are one strip, such as a P and an N drain joined across the channel
    hulls = {}
    for index, _, net, extent in owners:
        low, high = hulls.get((index, net), extent)
        hulls[index, net] = (min(low, extent[0]), max(high, extent[1]))
    counts = {}
    for index, net in hulls:
        counts[net] = counts.get(net, 0) + 1
    for (index, net), extent in sorted(hulls.items()):
        if net in supply or counts[net] < 2:
            obstacles.append(channel.Obstacle(net, index, *extent))
        else:
            terminals.append(channel.Terminal(net, index, extent[0], extent[1], min(reach[0], extent[0]), max(reach[1], extent[1])))
    tracks = _tracks(template, rules)
    rule = channel.Rules(space=space, wire=rules.need("width", "li1"), mcon_apart=_mcon_apart(rules))
    routing = channel.route(tracks, terminals, obstacles, rule, ROUTE_LIMIT)
    ordered = routing.tracks

    # the li1 each column ends with, and its mcons
    extents = {}
    joins = {}
    for terminal, extent, joined in zip(terminals, routing.extents, routing.joins):
        extents[terminal.column, terminal.net] = extent
        joins.setdefault((terminal.column, terminal.net), []).extend(ordered[k].y for k in joined if ordered[k].layer == "met1")
    for obstacle in obstacles:
        extents.setdefault((obstacle.column, obstacle.net), (obstacle.low, obstacle.high))
    _lean(row, extents, rules)

    items = []
    for index, column in enumerate(row):
        items.append(Item(column.name, index, _column_shapes(column, index, template, rules, extents, joins)))
    pin_columns = {}
    for index, column in enumerate(row):
        for net in _column_nets(column):
            if net in pins and net not in pin_columns:
                pin_columns[net] = index
    for net, index in pin_columns.items():
        shape = next((shape for shape in items[index].shapes if shape.layer == "li1" and shape.net == net), None)
        if shape is None:
            raise RouteError(f"{plan.name}: pin {net} has no li1 in its column")
        # the label keeps one grid step inside its shape, so that no tool reads it as on the shape's edge
        items[index].snap = (*template.pin_x, shape.left + GRID, shape.right - GRID)
    extra = _wider_neighbours(arrangement, row, rules) + _passing(row)
    # psdm of a column reaches the cell edge as the drawn band does, so it asks no room there; npc keeps the whole
    # of npc.2 from the edge, since the kit's cells draw theirs up to their edge
    margins = {"psdm": 0, "npc": rules.need("spacing", "npc", "npc")}
    for _ in range(SPACING_LIMIT):
        width = compactor.compact(items, rules, template.site_width, extra, margins=margins)
        crowded = [found for found in _crowded(items, rules) + _nitride_crowded(items, rules) + _shared_mcons(items, rules)[1]
                   if found not in extra]
        if not crowded:
            break
        extra += crowded
    else:
        raise compactor.CompactionError(f"{plan.name}: shapes of one net still crowd each other after {SPACING_LIMIT} compactions")
    problems = compactor.violations(items, rules)
    if problems:
        raise compactor.CompactionError(f"{plan.name}: " + "; ".join(problems))
    left_out = set(_shared_mcons(items, rules)[0])
    shapes = merge_diffusion([shape for item in items for shape in item.placed()
                              if shape.group != IMPLANT and (item.name, shape.group) not in left_out])
    shapes += _segments(routing, ordered, items, rules)
    shapes += _joined(rules, shapes, plan.name)
    shapes += _nitride(shapes, rules)
    shapes += rails(rules, template, width)
    layers = wells(template, width)
    # wells draws one psdm band across a one-row cell
    band = next(shape for shape in layers if shape.layer == "psdm")
    layers.remove(band)
    shapes += layers + _implant(band, shapes, rules, width)
    labels = _pin_labels(plan, template, items, pin_columns)
    labels += supply_labels(template, width, plan.ports)
    labels += inner_labels(plan, shapes)
    return Drawn(full_name(template, plan.name), template, width, height, shapes, labels, plan.ports, plan.domain, "core",
                 arrangement)


def _passing(row):
    """Constraints that keep a gate column under which a strip only passes between that strip's gates on either side,
    so that the passing diffusion, as narrow as the narrower of the two, reaches past neither gate's own."""
    found = []
    for column in row:
        for band, (strip, _) in column.passing.items():
            owners = [other for other in row if other.kind == "gate" and other.strips.get(band) == strip]
            before = [other for other in owners if other.order < column.order]
            after = [other for other in owners if other.order > column.order]
            if before:
                found.append((before[-1].name, column.name, 0))
            if after:
                found.append((column.name, after[0].name, 0))
    return found


def _wider_neighbours(arrangement, row, rules):
    """Constraints that keep a gate's poly, where it leaves its diffusion, poly.4 from the diffusion of a wider
    neighbour in its strip, which the poly's exemption from its own strip would otherwise hide."""
    where = {}
    for index, column in enumerate(row):
        if column.kind == "gate":
            for finger in (column.p, column.n):
                if finger is not None:
                    where[finger.name] = index
    spacing = rules.spacing(["poly"], ["diff"]) or 0
    extension = rules.need("extension", "diff", "poly")
    extra = []
    for band in ("p", "n"):
        for strip in getattr(arrangement, band):
            gates = [entry.finger for entry in strip[1::2]]
            for left, right in zip(gates, gates[1:]):
                if left.width != right.width:
                    wide = left if left.width > right.width else right
                    narrow = right if wide is left else left
                    distance = wide.length // 2 + extension + spacing + narrow.length - narrow.length // 2
                    extra.append((row[where[left.name]].name, row[where[right.name]].name, distance))
    return extra


def _column_nets(column):
    if column.kind == "gate":
        return [net for net, _ in column.pads.values()]
    return [node.net for node in (column.p, column.n) if node is not None]


def _tracks(template, rules):
    """Tracks on the pin y grid clear of the rails: one in li1 and one in met1 at each y."""
    clear = templates.met1_clearance(template, rules)
    ys = template.pin_ys(clear, template.height - clear)
    li1_clear = template.rail_li1_width // 2 + rules.need("spacing", "li1", "li1") + rules.need("width", "li1") // 2
    found = [channel.Track(y, "met1") for y in ys]
    found += [channel.Track(y, "li1") for y in template.pin_ys(li1_clear, template.height - li1_clear)]
    return found


def _mcon_apart(rules):
    """Least y distance between mcons of two nets in one column: mcon spacing, and met1 spacing of their covers."""
    size = rules.need("width", "mcon")
    return max(size + rules.need("spacing", "mcon", "mcon"), size + 2 * rules.need("enclosure", "met1", "mcon") + rules.need("spacing", "met1", "met1"))


def _diffusion(template, rules, band, width):
    """(bottom, top) of a diffusion of this width: against the rail side of the logic part of its band, or as near it
    as lets a contact of a net other than the rail's keep li.3 from the rail's li1. A device wider than the logic part
    takes as much more of the band as it needs."""
    needed = templates.rail_clearance(template, rules) + rules.need("width", "licon") + rules.need("enclosure_end", "diff", "licon")
    whole, logic = template.bands[band], template.logic[band]
    if band == "p":
        edge = min(whole.top, whole.bottom + max(logic.height, width))
        top = min(edge, max(template.height - needed + width, whole.bottom + width))
        return (top - width, top)
    edge = max(whole.bottom, whole.top - max(logic.height, width))
    bottom = max(edge, min(needed - width, whole.top - width))
    return (bottom, bottom + width)


def _contact_li1(template, rules, band, width, rail_net):
    """(bottom, top) of the li1 over the licons of a contact in a diffusion of this width."""
    diff = _diffusion(template, rules, band, width)
    span = templates.contact_span(template, rules, templates.Band(band, *diff), rail_net)
    if span is None:
        raise PlanError(f"no contact fits a {width / 1000:g} um {band} diffusion")
    bottoms = primitives.contact_stack(rules, *span)
    end = rules.need("enclosure_end", "li1", "licon")
    return (bottoms[0] - end, bottoms[-1] + rules.need("width", "licon") + end)


def _pad_places(column, template, rules, cell, before=()):
    """Choose where each pad of a gate column sits: a split column's pads and a lone gate's pad each against its own
    band, and a through gate's pad against whichever band keeps it farther from the pads of the gate column before,
    so that neighbouring pads stagger."""
    p, n = column.p, column.n
    offset, p_offset = _pad_offset(rules), _pad_offset(rules, "p")
    p_width = p.width if p else column.passing.get("p", (None, 0))[1]
    n_width = n.width if n else column.passing.get("n", (None, 0))[1]
    p_bottom = _diffusion(template, rules, "p", p_width)[0] if p_width else template.height
    n_top = _diffusion(template, rules, "n", n_width)[1] if n_width else 0
    if p is None or n is None:
        lone = p or n
        if lone.band == "p":
            y = p_bottom - p_offset
            if n is None and "n" in column.passing and y - offset < n_top:
                raise PlanError(f"{cell}: the pad of {lone.name} does not fit above the N diffusion under it")
            column.pads["p"] = (lone.gate, y)
        else:
            y = n_top + offset
            if "p" in column.passing and y + p_offset > p_bottom:
                raise PlanError(f"{cell}: the pad of {lone.name} does not fit below the P diffusion over it")
            column.pads["n"] = (lone.gate, y)
        return
    if p.gate == n.gate:
        low, high = n_top + offset, p_bottom - p_offset
        if high < low:
            raise PlanError(f"{cell}: no pad fits between {p.name} and {n.name}")
        places = sorted({low, high})
        column.pads["through"] = (p.gate, max(places, key=lambda y: (min((abs(y - other) for other in before), default=0), -abs(y - template.contact_y))))
        return
    found = _split_pads(template, rules, p.width, n.width)
    if found is None:
        raise PlanError(f"{cell}: {p.name} over {n.name} is a split column, and their two pads do not fit between them")
    column.pads["p"] = (p.gate, found[0])
    column.pads["n"] = (n.gate, found[1])


def _column_shapes(column, index, template, rules, extents, joins):
    shapes = []
    group = column.name
    length = rules.need("width", "poly")
    endcap = rules.need("extension", "poly", "diff")
    mcon = []
    if column.kind == "gate":
        p, n = column.p, column.n
        pad_half = (rules.need("width", "licon") // 2 + rules.need("enclosure", "poly", "licon"))
        if p is not None:
            diff = _diffusion(template, rules, "p", p.width)
            if n is not None and n.gate == p.gate:
                low = _diffusion(template, rules, "n", n.width)[1]
            else:
                low = column.pads["p"][1] - pad_half
            shapes += _gate(rules, f"{group}.p", "p", column.strips["p"], p.gate, diff, p.length, low, diff[1] + endcap)
        if n is not None:
            diff = _diffusion(template, rules, "n", n.width)
            high = diff[1] if p is not None and p.gate == n.gate else column.pads["n"][1] + pad_half
            if p is not None and p.gate == n.gate:
                high = column.pads["through"][1]
            shapes += _gate(rules, f"{group}.n", "n", column.strips["n"], n.gate, diff, n.length, diff[0] - endcap, high)
        strips = frozenset(column.strips.values())
        for shape in shapes:
            if shape.layer == "poly":
                shape.exempt = strips
                shape.group = group
        for band, (strip, width) in column.passing.items():
            diff = _diffusion(template, rules, band, width)
            half = length // 2 + rules.need("extension", "diff", "poly")
            shapes.append(Shape("diff", -half, diff[0], half, diff[1], None, strip, ("diff", "pdiff" if band == "p" else "ndiff")))
        pads = list(column.pads.items())
        for side, (net, y) in pads:
            pad = primitives.poly_contact(rules, f"{group}.{side}", net, y, pad_height(rules))
            pad = [shape.moved(column.shift.get(side, 0)) for shape in pad]
            own = _pad_li1(rules, side, y, column.narrow.get(side, False))
            low, high = extents.get((index, net), own)
            for shape in pad:
                if shape.layer == "li1":
                    if column.narrow.get(side):
                        half = rules.need("width", "li1") // 2
                        shape.left, shape.right = column.shift.get(side, 0) - half, column.shift.get(side, 0) + half
                    shape.bottom, shape.top = min(low, own[0]), max(high, own[1])
                if shape.layer == "poly":
                    shape.group = group
                if shape.layer == "npc":
                    shape.net, shape.group = None, NITRIDE
            shapes += pad
            mcon += [(net, y_track, column.shift.get(side, 0)) for y_track in joins.get((index, net), [])]
        if len(pads) == 2:
            # the npc of two pads in one column is drawn as one, since a gap under npc.2 between them would be a notch
            npcs = [shape for shape in shapes if shape.layer == "npc"]
            if npcs[0].bottom - npcs[1].top < rules.need("spacing", "npc", "npc") and npcs[1].bottom - npcs[0].top < rules.need("spacing", "npc", "npc"):
                for shape in npcs:
                    shapes.remove(shape)
                shapes.append(Shape("npc", min(s.left for s in npcs), min(s.bottom for s in npcs), max(s.right for s in npcs),
                                    max(s.top for s in npcs), None, NITRIDE))
    else:
        for band in ("p", "n"):
            node = getattr(column, band)
            if node is None:
                continue
            diff = _diffusion(template, rules, band, column.widths[band])
            rail_net = node.net == RAILS[band]
            span = templates.contact_span(template, rules, templates.Band(band, *diff), rail_net)
            extent = extents.get((index, node.net))
            contacted = extent is not None
            if contacted:
                shapes += primitives.diffusion_contact(rules, f"{group}", band, column.strips[band], node.net, diff, span, extent)
                mcon += [(node.net, y_track, 0) for y_track in joins.get((index, node.net), [])]
            else:
                side = rules.need("enclosure", "diff", "licon")
                half = rules.need("width", "licon") // 2 + side
                shapes.append(Shape("diff", -half, diff[0], half, diff[1], None, column.strips[band], ("diff", "pdiff" if band == "p" else "ndiff")))
    # psdm around each P diffusion, for the compactor only: it keeps poly licons of other columns licon.9 away
    enclosure = rules.need("enclosure", "psdm", "diff")
    for shape in [shape for shape in shapes if "pdiff" in shape.names]:
        shapes.append(Shape("psdm", shape.left - enclosure, shape.bottom - enclosure, shape.right + enclosure,
                            template.height + template.implant_overhang, None, IMPLANT))
    # one net's tracks nearer than an mcon pitch share one mcon under a met1 bar across both
    apart = _mcon_apart(rules)
    last = {}
    for net, y, x in sorted(set(mcon)):
        near = last.get(net)
        if near is not None and y - near[0] < apart:
            near[1].top = y + (near[1].top - near[0])
            continue
        for shape in primitives.mcon(rules, net, x, y, f"{group}.m{y}"):
            # an mcon may come near one of its net in another column, which _shared_mcons then leaves out or spaces
            shape.joins = True
            if shape.layer == "met1":
                last[net] = (y, shape)
            shapes.append(shape)
    return shapes


def _shared_mcons(items, rules):
    """Two mcons of one net in different columns that come nearer than ct.2, as (left out, constraints).

    Where the two stand on one track and the li1 under them overlaps by at least the least li1 width, the later one
    is left out, given as (item name, group), and the earlier joins both columns to the track. Any other pair is kept
    ct.2 apart by a constraint, with the later column right.
    """
    space = rules.need("spacing", "mcon", "mcon")
    least = rules.need("width", "li1")
    left_out, found = [], []
    for (first, a, a_at), (second, b, b_at), apart_x, apart_y in _same_net_pairs(items, "mcon"):
        if math.hypot(apart_x, apart_y) >= space:
            continue
        (left, one, one_at), (right, other, other_at) = sorted(((first, a, a_at), (second, b, b_at)),
                                                               key=lambda entry: (entry[0].order, entry[0].name))
        if (one_at.bottom, one_at.top) == (other_at.bottom, other_at.top) and _li1_overlap(left, one_at, right, other_at, least):
            left_out.append((right.name, other.group))
        else:
            found.append((left.name, right.name, one.right + space - other.left))
    return left_out, found


def _same_net_pairs(items, layer):
    """Each two shapes of one net on the layer in different columns, placed, with their gaps along x and y."""
    placed = [(item, shape, shape.moved(item.x)) for item in items for shape in item.shapes if shape.layer == layer and shape.net]
    for number, (first, a, a_at) in enumerate(placed):
        for second, b, b_at in placed[number + 1:]:
            if first is second or a.net != b.net:
                continue
            apart_x = max(b_at.left - a_at.right, a_at.left - b_at.right, 0)
            apart_y = max(b_at.bottom - a_at.top, a_at.bottom - b_at.top, 0)
            yield (first, a, a_at), (second, b, b_at), apart_x, apart_y


def _li1_overlap(left, left_mcon, right, right_mcon, least):
    """Whether li1 of the mcons' net under the left mcon overlaps li1 under the right one by at least least along
    one axis, so that the two are one piece of li1 with no neck narrower than the least li1 width."""
    def under(item, mcon):
        return [shape for shape in item.placed() if shape.layer == "li1" and shape.net == mcon.net and shape.left <= mcon.left
                and shape.right >= mcon.right and shape.bottom <= mcon.bottom and shape.top >= mcon.top]
    for a in under(left, left_mcon):
        for b in under(right, right_mcon):
            across = min(a.right, b.right) - max(a.left, b.left)
            along = min(a.top, b.top) - max(a.bottom, b.bottom)
            if across > 0 and along > 0 and max(across, along) >= least:
                return True
    return False


def _crowded(items, rules):
    """Constraints that keep two shapes of one net in different columns their spacing apart, where they come nearer
    and a fill as wide as the layer's least width can't join them: they face each other across less than that
    width, or only corner to corner. The column later in the row goes right, as every other constraint has it. A layer
    with no spacing row in the table asks none."""
    found = []
    for layer in JOINED:
        space, least = rules.get("spacing", layer, layer), rules.get("width", layer, default=GRID)
        if space is None:
            continue
        for (first, a, a_at), (second, b, b_at), apart_x, apart_y in _same_net_pairs(items, layer):
            if not 0 < math.hypot(apart_x, apart_y) < space:
                continue
            facing_x = min(a_at.top, b_at.top) - max(a_at.bottom, b_at.bottom)
            facing_y = min(a_at.right, b_at.right) - max(a_at.left, b_at.left)
            if (apart_x and facing_x >= least) or (apart_y and facing_y >= least):
                continue
            (left, one), (right, other) = sorted(((first, a), (second, b)), key=lambda pair: pair[0].order)
            found.append((left.name, right.name, one.right + space - other.left))
    return found


def _joined(rules, shapes, cell_name):
    """Fills that join shapes of one net on li1, poly and met1 which come nearer than their spacing, such as the pads
    of one net in neighbouring columns and their mcon covers. A fill that one shape of its net holds already is left
    out, and one too near another shape is refused, since its gap would stay open. A layer with no spacing row in
    the table is left as it is."""
    fills = []
    for layer in (layer for layer in JOINED if rules.get("spacing", layer, layer) is not None):
        for fill in fill_gaps(rules, shapes + fills, layer):
            if any(shape.layer == layer and shape.net == fill.net and shape.left <= fill.left and shape.right >= fill.right
                   and shape.bottom <= fill.bottom and shape.top >= fill.top for shape in shapes + fills):
                continue
            for shape in shapes + fills:
                if shape.layer == layer and shape.net == fill.net:
                    continue
                needed = rules.spacing(fill.names, shape.names)
                apart_x = max(shape.left - fill.right, fill.left - shape.right, 0)
                apart_y = max(shape.bottom - fill.top, fill.bottom - shape.top, 0)
                if needed is not None and math.hypot(apart_x, apart_y) < needed:
                    raise RouteError(f"{cell_name}: {layer} of {fill.net} comes nearer than its spacing to itself at "
                                     f"({fill.left / 1000:g}, {fill.bottom / 1000:g}), where a fill would come too near {shape.net or shape.layer}")
            fills.append(fill)
    return fills


def _nitride(shapes, rules):
    """npc over each pair of pads' npc that come nearer than npc.2."""
    found = [shape for shape in shapes if shape.layer == "npc"]
    fills = [_nitride_fill(a, b, rules) for number, a in enumerate(found) for b in found[number + 1:]]
    return [fill for fill in fills if fill is not None]


def _nitride_fill(a, b, rules):
    """The npc that joins two pads' npc nearer than npc.2, as one rectangle across both, or None where they overlap,
    touch or keep npc.2 apart."""
    space = rules.need("spacing", "npc", "npc")
    apart_x = max(a.left, b.left) - min(a.right, b.right)
    apart_y = max(a.bottom, b.bottom) - min(a.top, b.top)
    if apart_x <= 0 and apart_y <= 0 or max(apart_x, 0) ** 2 + max(apart_y, 0) ** 2 >= space ** 2:
        return None
    return Shape("npc", min(a.left, b.left), max(min(a.bottom, b.bottom), max(a.bottom, b.bottom) - space), max(a.right, b.right),
                 min(max(a.top, b.top), min(a.top, b.top) + space), None, NITRIDE)


def _nitride_crowded(items, rules):
    """Constraints that keep two pads' npc npc.2 apart, so that they need no fill, where the fill that would join
    them comes nearer than the table allows to another shape, such as a diffusion licon under licon.4. The compactor
    places the columns by each pad's own npc and never sees the fill, which reaches over both pads' columns."""
    space = rules.need("spacing", "npc", "npc")
    placed = [(item, shape, shape.moved(item.x)) for item in items for shape in item.shapes]
    npcs = [entry for entry in placed if entry[1].layer == "npc"]
    found = []
    for number, (first, a, a_at) in enumerate(npcs):
        for second, b, b_at in npcs[number + 1:]:
            fill = _nitride_fill(a_at, b_at, rules)
            if fill is None:
                continue
            for _, shape, at in placed:
                needed = rules.spacing(fill.names, shape.names)
                if shape.layer == "npc" or needed is None:
                    continue
                apart_x = max(at.left - fill.right, fill.left - at.right, 0)
                apart_y = max(at.bottom - fill.top, fill.bottom - at.top, 0)
                if math.hypot(apart_x, apart_y) < needed:
                    break
            else:
                continue
            if first is second:
                raise compactor.CompactionError(f"the npc that joins two pads of {first.name} comes too near {shape.layer} of {shape.group}")
            (left, one), (right, other) = sorted(((first, a), (second, b)), key=lambda pair: (pair[0].order, pair[0].name))
            found.append((left.name, right.name, one.right + space - other.left))
    return found


def _implant(band, shapes, rules, width):
    """The psdm band with a notch under each poly licon that comes within licon.9 of it.

    Notches nearer than psd.2 to each other or to a cell edge are drawn as one. Its top steps with the notches in
    it and takes the lower top of two neighbours between them, so that psdm still encloses a P diffusion beside a
    shallower notch by psd.5a and covers each of its contacts whole.
    """
    space = rules.need("spacing", "poly_licon", "psdm")
    least = max(rules.need("width", "psdm"), rules.need("spacing", "psdm", "psdm"))
    notches = sorted((shape.left - space, shape.right + space, shape.top + space) for shape in shapes
                     if "poly_licon" in shape.names and shape.top + space > band.bottom)
    groups = []
    for notch in notches:
        if groups and notch[0] - max(high for _, high, _ in groups[-1]) < least:
            groups[-1].append(notch)
        else:
            groups.append([notch])
    pieces, left = [], 0
    for number, group in enumerate(groups):
        low, high = group[0][0], max(notch[1] for notch in group)
        if number == 0 and low < least:
            low = 0
        if number == len(groups) - 1 and width - high < least:
            high = width
        if low > left:
            pieces.append(dataclasses.replace(band, left=left, right=low))
        for step_left, step_right, top in _steps(group, low, high):
            if top < band.top:
                pieces.append(dataclasses.replace(band, left=max(step_left, 0), right=min(step_right, width), bottom=top))
        left = high
    if left < width:
        pieces.append(dataclasses.replace(band, left=left, right=width))
    return pieces


def _steps(notches, low, high):
    """(left, right, top) of the runs of one merged notch from low to high: under each notch the highest top over it,
    in a gap between notches the lower of the two tops beside it, and past the first and last notch their tops."""
    edges = sorted({low, high} | {x for notch in notches for x in notch[:2] if low < x < high})
    runs = []
    for left, right in zip(edges, edges[1:]):
        over = [top for start, end, top in notches if start <= left and right <= end]
        if over:
            top = max(over)
        else:
            beside = [max((top for start, end, top in notches if end == left), default=None),
                      max((top for start, end, top in notches if start == right), default=None)]
            top = min(top for top in beside if top is not None)
        if runs and runs[-1][2] == top and runs[-1][1] == left:
            runs[-1] = (runs[-1][0], right, top)
        else:
            runs.append((left, right, top))
    return runs


def _gate(rules, *args):
    """A gate whose diffusion is on no net, since it is the gate's source and drain and not its poly's net, so that a
    pad of the gate's net keeps poly.4 from it."""
    return [dataclasses.replace(shape, net=None) if shape.layer == "diff" else shape for shape in primitives.gate(rules, *args)]


def _segments(routing, ordered, items, rules):
    """Track wires between the placed columns: li1 or met1 as the track's layer, as tall as an li1 wire or as the
    least met1 width, each end inside its column's li1 or mcon cover of the net."""
    shapes = []
    for segment in (segment for found in routing.segments.values() for segment in found):
        track = ordered[segment.track]
        if track.layer == "li1":
            half = rules.need("width", "li1") // 2
            reach = half
        else:
            half = rules.need("width", "met1") // 2
            reach = rules.need("width", "mcon") // 2 + rules.need("enclosure_end", "met1", "mcon")
        band = (track.y - half, track.y + half)
        first, last = items[segment.first], items[segment.last]
        left = max(first.x - reach, _ends(first, segment.net, track.layer, band)[0])
        right = min(last.x + reach, _ends(last, segment.net, track.layer, band)[1])
        shapes.append(Shape(track.layer, left, band[0], right, band[1], segment.net, f"track_{segment.net}"))
    return shapes


def _ends(item, net, layer, band):
    """(left, right) of the item's shapes of the net on the layer across band, which a pad's lean moves off the
    column's centre, or no bound where the item has none."""
    found = [shape for shape in item.placed() if shape.layer == layer and shape.net == net and shape.bottom <= band[0] and shape.top >= band[1]]
    if not found:
        return (-math.inf, math.inf)
    return (min(shape.left for shape in found), max(shape.right for shape in found))


def _pin_labels(plan, template, items, pin_columns):
    labels = []
    for net in plan.pins:
        if net not in pin_columns:
            raise RouteError(f"{plan.name}: pin {net} reaches no column")
        index = pin_columns[net]
        item = items[index]
        shape = next((shape for shape in item.placed() if shape.layer == "li1" and shape.net == net), None)
        ys = template.pin_ys(shape.bottom, shape.top) if shape else []
        if not ys:
            raise RouteError(f"{plan.name}: pin {net} has no li1 on a pin track")
        middle = min(ys, key=lambda y: abs(y - template.contact_y))
        x = template.snap_pin_x(shape.left + GRID)
        if x > shape.right - GRID:
            raise RouteError(f"{plan.name}: pin {net} has no li1 on a pin track")
        labels.append(Label(net, "li1", x, middle, (shape.left, shape.bottom, shape.right, shape.top)))
    return labels


def tap_cell(plan, template, rules):
    """A one-row cell of well taps, with the template's tap implants in place of the row's."""
    shapes = []
    implants = templates.tap_implants(template, rules)
    for tap in plan.taps:
        reach = (template.height, template.height) if tap.band == "p" else (0, 0)
        shapes += primitives.well_tap(rules, f"t_{tap.band}", tap.band, tap.net, tap_region(template, rules, tap.band, implants), reach)
    items = [Item("tap", 0, shapes, template.pin_x)]
    width = compactor.compact(items, rules, template.site_width)
    placed = items[0].placed() + rails(rules, template, width) + wells(template, width, implants)
    labels = supply_labels(template, width, plan.ports)
    # a tap holds no strip and no gate column, as its layout reads back
    return Drawn(full_name(template, plan.name), template, width, template.height, placed, labels, plan.ports, plan.domain, "welltap",
                 order.Arrangement([], [], [], 0))
