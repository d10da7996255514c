import dataclasses
import itertools

from . import always_on, compactor, order, primitives, router, template as templates
from .geometry import Item, Label, Shape
from .plan import RAILS, PlanError

LIBRARY_PREFIX = "sky130_gt_sc"


def full_name(template, short):
    return f"{LIBRARY_PREFIX}_{template.name}__{short}"


@dataclasses.dataclass
class Drawn:
    """A finished cell in nm: shapes on drawn layers, labels, and its size."""

    name: str
    template: object
    width: int
    height: int
    shapes: list
    labels: list
    ports: list
    domain: str
    kind: str  # "core" or "welltap"
    arrangement: object = None  # the strips and gate columns of a one-row gated cell, as drawn


# the devices whose layers the generator draws: hvtp over every P band, thin oxide, no lvt or high-voltage marker
DRAWN_MODELS = {"p": "sky130_fd_pr__pfet_01v8_hvt", "n": "sky130_fd_pr__nfet_01v8"}


def build(plan, template, rules):
    for device in list(plan.devices) + list(plan.fingers or ()):
        if device.model != DRAWN_MODELS.get("p" if device.band == "merged" else device.band):
            raise PlanError(f"{plan.name}: {device.name} is a {device.model}, which the generator does not draw; "
                            f"it draws {' and '.join(sorted(DRAWN_MODELS.values()))}")
    if plan.domain == "always-on":
        return always_on.build(plan, template, rules)
    if plan.taps:
        return _tap(plan, template, rules)
    return _logic(plan, template, rules)


def _sequence(devices, strip=0):
    """Columns and gates of the P band, left to right: ["c", {band: net}, strip] or ["g", device, finger, strip]."""
    slots, last = [], None
    for device in devices:
        ends = [device.source, device.drain]
        if last is not None and ends[0] != last and ends[1] == last:
            ends.reverse()
        if last is None or ends[0] != last:
            strip += 1
            slots.append(["c", {"p": ends[0]}, strip])
        for finger in range(device.fingers):
            slots.append(["g", device, finger, strip])
            slots.append(["c", {"p": ends[(finger + 1) % 2]}, strip])
        last = slots[-1][1]["p"]
    return slots


@dataclasses.dataclass
class Row:
    """One row of a cell before placement: its items, the nets its gates carry, its wiring and where its pads may go."""

    items: list
    gates: dict  # gate item name: net
    topology: router.Topology
    choices: list  # (net, pad item name, [orders it may take])
    columns: dict  # column index: {band: net}
    pins: list


# merged-band items come after every item of either row, since they span both
MERGED_ORDER = 100000


def _row(plan, template, rules, p_devices, n_devices, rails, merged=(), rises=()):
    """The items of one row, in the row's own frame with VGND at y = 0.

    rails gives each band's supply nets, which no channel carries. merged devices are drawn after the P band's own,
    across the middle rail of a two-row cell, and the first P column of each net in rises runs up to the VPWR edge,
    where it meets the same net coming from the other row.
    """
    if not p_devices:
        raise PlanError(f"{plan.name}: a row needs a P device for the N devices to stand under")
    slots = _sequence(p_devices)
    first_merged = len(slots)
    if merged:
        slots += _sequence(merged, max(slot[-1] for slot in slots))
    order = [n + (MERGED_ORDER if n >= first_merged else 0) for n in range(len(slots))]
    gate_slot = {(slot[1].name, slot[2]): n for n, slot in enumerate(slots) if slot[0] == "g"}
    under_n = {}  # P slot of a gate -> (N device, finger)
    n_strips, places = {}, []
    for device in n_devices:
        if not device.under:
            raise PlanError(f"{plan.name}: {device.name} stands under no P gate, which the generator does not place yet")
        first = gate_slot[device.under]
        for finger in range(device.fingers):
            under_n[first + 2 * finger] = (device, finger)
        n_strips[device.name] = f"n{device.name}"
        places.append((device, [first - 1 + 2 * k for k in range(device.fingers + 1)]))
    chosen = _orient(places, slots)
    if chosen is None:
        raise PlanError(f"{plan.name}: no orientation of the N devices agrees on the columns they share")
    for device, columns in places:
        for column in columns:
            slots[column][1]["n"] = chosen[column]
            if len(slots[column]) > 3:
                # devices that meet on a column share one diffusion
                joined, kept = n_strips[device.name], n_strips[slots[column][3]]
                n_strips.update({name: kept for name, strip in n_strips.items() if strip == joined})
            else:
                slots[column].append(device.name)
    columns = {n: slot[1] for n, slot in enumerate(slots) if slot[0] == "c"}
    gates = {f"g{n}": slot[1].gate for n, slot in enumerate(slots) if slot[0] == "g"}
    topology = router.plan_nets(columns, gates, rails)
    devices_of = {device.name: device for device in plan.devices}
    rising = {}
    for n, parts in sorted(columns.items()):
        if parts["p"] in rises and n < first_merged:
            rising.setdefault(parts["p"], n)
    risers = []
    for net in rises:
        if net in rising:
            continue
        # with no P contact of its own here, the net rises from the channel track in a strip of li1 of its own
        places = [(n, band) for n, parts in sorted(columns.items()) for band, other in parts.items() if other == net]
        used = [n for n, slot in enumerate(slots) if slot[0] == "g" and slot[1].gate == net] + [n for n, _ in places]
        if not used:
            continue
        index = len(slots) + len(risers)
        channel = topology.channel.setdefault(net, [])
        channel += [place for place in places if place not in channel] + [(index, "p")]
        rising[net] = index
        risers.append((index, net, order[min(used)] - 0.25))

    items = []
    p_band, n_band = template.bands["p"], template.bands["n"]
    length = rules.need("width", "poly")
    endcap = rules.need("extension", "poly", "diff")
    y = template.contact_y
    pins = set(plan.pins)
    supply = plan.tap_net("p")
    landing_y = template.met1_tracks["p"][-1]

    def diff_of(device):
        if device.band == "merged":
            return (template.merged.bottom, template.merged.top)
        band = template.bands[device.band]
        return (band.bottom, band.bottom + device.width) if device.band == "p" else (band.top - device.width, band.top)

    for n, slot in enumerate(slots):
        if slot[0] == "g":
            device, finger, strip = slot[1], slot[2], slot[3]
            p_diff = diff_of(device)
            below = under_n.get(n)
            top = p_diff[1] + endcap
            if below:
                n_diff = diff_of(below[0])
                shapes = primitives.gate(rules, f"g{n}", "p", f"p{strip}", device.gate, p_diff, device.length, n_diff[1], top)
                shapes += primitives.gate(rules, f"g{n}", "n", n_strips[below[0].name], device.gate, n_diff, below[0].length, n_diff[0] - endcap, y)
                both = frozenset({f"p{strip}", n_strips[below[0].name]})
                for shape in shapes:
                    if shape.layer == "poly":
                        shape.exempt = both
            else:
                shapes = primitives.gate(rules, f"g{n}", "p", f"p{strip}", device.gate, p_diff, device.length, y - length // 2, top)
            items.append(Item(f"g{n}", order[n], shapes))
            continue
        nets, strip = slot[1], slot[2]
        shapes = []
        neighbours = [slots[k] for k in (n - 1, n + 1) if 0 <= k < len(slots) and slots[k][0] == "g" and (k >= first_merged) == (n >= first_merged)]
        p_device = neighbours[0][1]
        p_diff = diff_of(p_device)
        if p_device.band == "merged":
            if nets["p"] not in plan.uncontacted:
                shapes += _merged_contact(rules, template, f"c{n}", f"p{strip}", nets["p"], supply)
            items.append(Item(f"c{n}", order[n], shapes))
            continue
        reach, landing = None, False
        if nets["p"] == RAILS["p"]:
            reach = (template.height, template.height)
        elif nets["p"] == supply and plan.domain == "always-on":
            reach, landing = (landing_y - rules.need("width", "mcon") // 2, landing_y + rules.need("width", "mcon") // 2), True
        else:
            if topology.crossing.get(nets["p"]) == n or (n, "p") in topology.channel.get(nets["p"], []):
                reach = (y - length // 2, y + length // 2)
            if rising.get(nets["p"]) == n:
                reach = (min(reach[0], template.height) if reach else template.height, template.height)
        span = templates.contact_span(template, rules, dataclasses.replace(p_band, bottom=p_diff[0], top=p_diff[1]), nets["p"] == RAILS["p"])
        if nets["p"] not in plan.uncontacted:
            shapes += primitives.diffusion_contact(rules, f"c{n}", "p", f"p{strip}", nets["p"], p_diff, span, reach)
            if landing:
                shapes += _supply_drop(rules, template, nets["p"], landing_y, f"c{n}.p")
            if plan.domain == "always-on" and (nets["p"] == RAILS["p"] or rising.get(nets["p"]) == n):
                # strips of the two rows meet on the middle rail, a rail's or a net's that crosses it
                shapes = _meeting(rules, template, shapes)
        if "n" in nets and nets["n"] not in plan.uncontacted:
            n_device = devices_of[slot[3]]
            n_diff = diff_of(n_device)
            reach = None
            if nets["n"] == RAILS["n"]:
                reach = (0, 0)
            elif topology.crossing.get(nets["n"]) == n or (n, "n") in topology.channel.get(nets["n"], []):
                reach = (y - length // 2, y + length // 2)
            span = templates.contact_span(template, rules, dataclasses.replace(n_band, bottom=n_diff[0], top=n_diff[1]), nets["n"] == RAILS["n"])
            shapes += primitives.diffusion_contact(rules, f"c{n}", "n", n_strips[n_device.name], nets["n"], n_diff, span, reach)
        snap = template.pin_x if topology.crossing.get(nets["p"]) == n and nets["p"] in pins else None
        items.append(Item(f"c{n}", order[n], shapes, snap))

    half = rules.need("width", "li1") // 2
    for index, net, place in risers:
        items.append(Item(f"c{index}", place, _meeting(rules, template, [Shape("li1", -half, y - half, half, template.height, net, f"c{index}.li1")])))

    choices = []
    for net, pad in topology.pads.items():
        orders = [n for n, slot in enumerate(slots) if slot[0] == "g" and slot[1].gate == net]
        places = []
        for k in range(min(orders) - 2, max(orders) + 2):
            inside = min(max(k, 0), len(order) - 1)
            # a pad among the fingers of a merged-band device only widens it, so those gaps are not tried
            left = next((slots[j][1] for j in range(inside, -1, -1) if slots[j][0] == "g"), None)
            right = next((slots[j][1] for j in range(inside + 1, len(slots)) if slots[j][0] == "g"), None)
            if left is not None and left is right and left.band == "merged":
                continue
            places.append(order[inside] + (k - inside) + 0.5)
        choices.append((net, pad, places))
    row_nets = {net for parts in columns.values() for net in parts.values()} | set(gates.values())
    return Row(items, gates, topology, choices, columns, [pin for pin in plan.pins if pin in row_nets]), rising


def _merged_contact(rules, template, column, strip, net, supply):
    """A contact column of the merged band: one strip across the middle rail for VPWR, or two strips, one each side
    of the rail's li1, joined on met2 for the supply."""
    band = template.merged
    end = rules.need("enclosure_end", "diff", "licon")
    if net == RAILS["p"]:
        shapes = primitives.diffusion_contact(rules, column, "p", strip, net, (band.bottom, band.top), (band.bottom + end, band.top - end), None)
        return _meeting(rules, template, shapes)
    if net != supply:
        raise PlanError(f"net {net} meets the merged band, which carries only {RAILS['p']} and {supply}")
    low, high = templates.contact_span(template, rules, dataclasses.replace(band, top=template.bands["p"].top), rail_net=False)
    landing_y = template.met1_tracks["p"][-1]
    half = rules.need("width", "mcon") // 2
    shapes = primitives.diffusion_contact(rules, column, "p", strip, net, (band.bottom, band.top), (low, high), (landing_y - half, landing_y + half))
    upper = [_flip(shape, 2 * template.height) for shape in shapes if shape.layer in ("licon", "li1")]
    for shape in upper:
        shape.group = shape.group.replace(f"{column}.p.", f"{column}.q.")
    shapes += upper
    shapes += _supply_drop(rules, template, net, landing_y, f"{column}.p")
    shapes += [_flip(shape, 2 * template.height) for shape in _supply_drop(rules, template, net, landing_y, f"{column}.q")]
    return shapes


def _meeting(rules, template, shapes):
    """The shapes with each li1 strip that reaches the middle rail cut where it nears the rail, and that end piece
    free to meet li1 of its own net from the other row.

    Only the end piece joins, since a whole strip that joins could stand a notch under li.3 from a pad of its net.
    """
    near = rules.need("spacing", "li1", "li1")
    low, high = template.height - near, template.height + near
    kept = []
    for shape in shapes:
        if shape.layer != "li1" or shape.top < template.height or shape.bottom > template.height:
            kept.append(shape)
            continue
        pieces = [(shape.bottom, max(shape.bottom, low), False), (max(shape.bottom, low), min(shape.top, high), True),
                  (min(shape.top, high), shape.top, False)]
        kept += [dataclasses.replace(shape, bottom=bottom, top=top, joins=joins) for bottom, top, joins in pieces if top > bottom]
    return kept


def _supply_drop(rules, template, net, y, group):
    """A landing from li1 to met2 at y, with met2 on up to the row's VPWR edge, where the supply's met2 spine runs."""
    shapes = primitives.landing(rules, net, 0, y, group)
    cover = shapes[-1]
    shapes.append(Shape("met2", cover.left, cover.bottom, cover.right, template.height, net, f"{group}.drop", joins=True))
    return shapes


def _flip(shape, height):
    return dataclasses.replace(shape, bottom=height - shape.top, top=height - shape.bottom)


def _pad_items(rules, template, choices, picked):
    li1_height = _pad_height(rules)
    return [Item(pad, order, primitives.poly_contact(rules, pad, net, template.contact_y, li1_height), template.pin_x)
            for (net, pad, _), order in zip(choices, picked)]


def _placements(row, template, rules, others=(), margins=None):
    """Every choice of pad places that compacts and wires, best first: ((width, spread), picked, width)."""
    found, refusals = [], []
    count = len(row.items)
    for picked in itertools.product(*(orders for _, _, orders in row.choices)):
        trial = [dataclasses.replace(item, shapes=list(item.shapes)) for item in list(row.items) + list(others)]
        trial += _pad_items(rules, template, row.choices, picked)
        try:
            found_constraints = compactor.constraints(trial, rules)
            width = compactor.compact(trial, rules, template.site_width, margins=margins, found=found_constraints)
            problems = compactor.violations(trial, rules, found_constraints)
            if problems:
                raise compactor.CompactionError("; ".join(problems))
            _wire(rules, template, trial[:len(row.items)] + trial[len(row.items) + len(others):], row.gates, row.topology, row.pins,
                  [shape for item in trial[len(row.items):len(row.items) + len(others)] for shape in item.placed()])
        except (compactor.CompactionError, router.RouteError) as error:
            refusals.append(str(error))
            continue
        centre = sum(abs(order % MERGED_ORDER - count / 2) for order in picked)
        found.append(((width, centre), picked, width))
    found.sort(key=lambda entry: entry[0])
    return found, refusals


def _logic(plan, template, rules):
    from . import gates

    arrangement = plan.arrangement
    allowed = gates.split_allowed(template, rules)
    if arrangement is None:
        fingers = plan.fingers if plan.fingers is not None else fingers_of(plan.devices)
        arrange = lambda can_split: order.arrange(fingers, can_split, pins=plan.pins, uncontacted=plan.uncontacted, hint=plan.order)  # noqa: E731
        arrangement = arrange(allowed)
        try:
            return gates.build(plan, arrangement, template, rules)
        except router.RouteError as error:
            # split columns whose nets swap with no column of their own between leave a cycle that no dogleg or
            # fork breaks, so the arrangement without split columns is tried once
            if not any(p is not None and n is not None and p.gate != n.gate for p, n in arrangement.columns):
                raise
            first = error
        arrangement = arrange(lambda p, n: False)
        try:
            return gates.build(plan, arrangement, template, rules)
        except router.RouteError:
            raise first from None
    else:
        try:
            order.check(arrangement, [finger for column in arrangement.columns for finger in column if finger is not None], allowed)
        except order.OrderError as error:
            raise PlanError(f"{plan.name}: the arrangement can't be drawn in {template.name}: {error}") from None
    return gates.build(plan, arrangement, template, rules)


def fingers_of(devices):
    """The fingers of a plan's devices, each finger's source and drain alternating as a device's fingers share diffusion."""
    from .netlist import Finger

    found = []
    for device in devices:
        for k in range(device.fingers):
            ends = (device.source, device.drain) if k % 2 == 0 else (device.drain, device.source)
            name = device.name if device.fingers == 1 else f"{device.name}.{k}"
            found.append(Finger(name, device.name, device.band, device.model, device.gate, ends[0], ends[1], device.body,
                                device.width, device.length))
    return found


def fill_gaps(rules, shapes, layer="li1"):
    """Fill each gap under the layer's spacing between two shapes of one net that face each other, so that pads and
    strips of a net, which may come close, leave no notch that li.3 reports."""
    space = rules.need("spacing", layer, layer)
    found = [shape for shape in shapes if shape.layer == layer and shape.net is not None]
    fills = []
    for a in found:
        for b in found:
            if a is b or a.net != b.net:
                continue
            low, high = max(a.bottom, b.bottom), min(a.top, b.top)
            if 0 < b.left - a.right < space and high > low:
                fills.append(Shape(layer, a.right, low, b.left, high, a.net, f"fill_{a.net}"))
            left, right = max(a.left, b.left), min(a.right, b.right)
            if 0 < b.bottom - a.top < space and right > left:
                fills.append(Shape(layer, left, a.top, right, b.bottom, a.net, f"fill_{a.net}"))
    return fills


def _inner_labels(plan, shapes):
    """A label with no pin shape on the first li1 of each inner net that the plan labels, so that benches can probe it."""
    labels = []
    for net in plan.labels:
        found = sorted((shape for shape in shapes if shape.layer == "li1" and shape.net == net), key=lambda shape: (shape.left, shape.bottom))
        if not found:
            raise PlanError(f"{plan.name}: the labelled net {net} has no li1 to carry its label")
        shape = found[0]
        labels.append(Label(net, "li1", (shape.left + shape.right) // 2, (shape.bottom + shape.top) // 2))
    return labels


def _orient(places, slots):
    """{column: N net} for the orientation of the N devices that agrees on shared columns and meets most P nets."""
    best = None
    for flips in itertools.product((False, True), repeat=len(places)):
        chosen = {}
        for (device, columns), flip in zip(places, flips):
            ends = [device.drain, device.source] if flip else [device.source, device.drain]
            for k, column in enumerate(columns):
                chosen.setdefault(column, set()).add(ends[k % 2])
        if any(len(nets) > 1 for nets in chosen.values()):
            continue
        chosen = {column: nets.pop() for column, nets in chosen.items()}
        score = sum(slots[column][1].get("p") == net for column, net in chosen.items())
        if best is None or score > best[0]:
            best = (score, chosen)
    return best[1] if best else None


def _wire(rules, template, items, gates, topology, pins, others=()):
    """The wiring of one row's placed items; others are shapes of the cell outside the row that the wires must clear."""
    shapes = _merge_diffusion([shape for item in items for shape in item.placed()])
    shapes += router.poly_bars(rules, template, items, gates, topology.pads)
    shapes += router.channel_wires(rules, template, items, topology, shapes + list(others))
    shapes += router.straps(rules, template, items, topology, shapes + list(others))
    return shapes, router.pin_labels(template, items, topology, pins, shapes)


def _pad_height(rules, narrow=False):
    """li1 over a poly contact, tall enough for the least li1 area: as wide as its licon and li.5 past it at both
    sides, or, where narrow, as wide as the licon and li.5 past it above and below."""
    end = rules.need("enclosure_end", "li1", "licon")
    width = rules.need("width", "li1") if narrow else rules.need("width", "licon") + 2 * end
    least = rules.need("width", "licon") + 2 * end if narrow else rules.need("width", "li1")
    area = next((rule.value for rule in rules.find("area", "li1")), 0) * 1e6
    # keep 20% over li.6, so that the area never rests on rounding
    height = max(least, -(-int(area * 1.2) // width))
    return -(-height // 10) * 10


def _merge_diffusion(shapes):
    """The diffusion of each strip, continuous from its first piece to its last.

    A gap between two pieces is filled at the height the two share, and touching pieces of one height become
    one rectangle, so that each device of a strip keeps its own width where devices of different widths meet.
    """
    strips, kept = {}, []
    for shape in shapes:
        if shape.layer == "diff":
            strips.setdefault(shape.group, []).append(shape)
        else:
            kept.append(shape)
    for found in strips.values():
        found.sort(key=lambda shape: shape.left)
        filled = list(found)
        for before, after in zip(found, found[1:]):
            if before.right < after.left:
                filled.append(dataclasses.replace(before, left=before.right, right=after.left,
                                                  bottom=max(before.bottom, after.bottom), top=min(before.top, after.top)))
        heights = {}
        for shape in sorted(filled, key=lambda shape: shape.left):
            heights.setdefault((shape.bottom, shape.top), []).append(shape)
        for runs in heights.values():
            run = runs[0]
            for shape in runs[1:]:
                if shape.left <= run.right:
                    run = dataclasses.replace(run, right=max(run.right, shape.right))
                else:
                    kept.append(dataclasses.replace(run, net=None))
                    run = shape
            kept.append(dataclasses.replace(run, net=None))
    return kept


def rails(rules, template, width, edges=None, crossings=()):
    """met1 rails over li1 with mcons, VGND at y = 0 and VPWR at the row height unless edges gives (net, y) pairs.

    The VPWR rail's li1 leaves a gap at each x of crossings, where li1 of a net runs across it between two rows.
    """
    shapes = []
    half_li, half_m1 = template.rail_li1_width // 2, template.rail_width // 2
    half = rules.need("width", "mcon") // 2
    clear = rules.need("width", "li1") // 2 + rules.need("spacing", "li1", "li1")
    for net, y in edges or (("VGND", 0), ("VPWR", template.height)):
        gaps = sorted((x - clear, x + clear) for x in crossings) if net == "VPWR" else []
        pieces, left = [], 0
        for low, high in gaps:
            if low > left:
                pieces.append((left, low))
            left = max(left, high)
        if left < width:
            pieces.append((left, width))
        shapes += [Shape("li1", low, y - half_li, high, y + half_li, net, f"rail_{net}_{y}") for low, high in pieces]
        shapes.append(Shape("met1", 0, y - half_m1, width, y + half_m1, net, f"rail_{net}_{y}"))
        x = template.mcon_offset
        while x + half <= width:
            if any(low <= x - half and x + half <= high for low, high in pieces):
                shapes.append(Shape("mcon", x - half, y - half, x + half, y + half, net, f"rail_{net}_{y}"))
            x += template.mcon_pitch
    return shapes


def _wells(template, width, tap=None):
    t = template
    over = t.implant_overhang
    shapes = [Shape("nwell", -t.well_overhang, t.well_bottom, width + t.well_overhang, t.height + t.well_overhang, "VPB" if not tap else "VPWR", "nwell"),
              Shape("hvtp", 0, t.hvtp_bottom, width, t.height, None, "hvtp"),
              Shape("areaid_sc", 0, 0, width, t.height, None, "boundary"),
              Shape("boundary", 0, 0, width, t.height, None, "boundary")]
    if tap is None:
        shapes += [Shape("nsdm", 0, -over, width, t.nsdm_top, None, "nsdm"), Shape("psdm", 0, t.psdm_bottom, width, t.height + over, None, "psdm")]
    else:
        shapes += [Shape(layer, 0, low, width, high, None, f"{layer}{n}") for n, (layer, low, high) in enumerate(tap)]
    return shapes


def supply_labels(template, width, ports, edges=None):
    labels = []
    middle = template.mcon_offset
    half = template.rail_width // 2
    for net, y in edges or (("VGND", 0), ("VPWR", template.height)):
        if net in ports:
            labels.append(Label(net, "met1", middle, y, (0, y - half, width, y + half)))
    if "VPB" in ports:
        labels.append(Label("VPB", "nwell", middle, template.height))
    if "VNB" in ports:
        labels.append(Label("VNB", "pwell", middle, 0))
    return labels


def _tap(plan, template, rules):
    shapes = []
    implants = templates.tap_implants(template, rules)
    enclosure = {"nsdm": rules.need("enclosure", "nsdm", "diff"), "psdm": rules.need("enclosure", "psdm", "diff")}
    for tap in plan.taps:
        band = template.bands[tap.band]
        layer = "psdm" if tap.band == "n" else "nsdm"
        low, high = next((lo, hi) for name, lo, hi in implants if name == layer and lo < band.top and hi > band.bottom)
        region = (low + enclosure[layer], high - enclosure[layer])
        if tap.band == "p":
            region = (max(region[0], template.well_bottom + rules.need("enclosure", "nwell", "ntap")), region[1])
            reach = (template.height, template.height)
        else:
            region = (region[0], min(region[1], template.well_bottom - rules.need("spacing", "ptap", "nwell")))
            reach = (0, 0)
        shapes += primitives.well_tap(rules, f"t_{tap.band}", tap.band, tap.net, region, reach)
    items = [Item("tap", 0, shapes, template.pin_x)]
    width = compactor.compact(items, rules, template.site_width)
    placed = items[0].placed() + rails(rules, template, width) + _wells(template, width, implants)
    labels = supply_labels(template, width, plan.ports)
    # a tap holds no strip and no gate column, as its layout reads back
    return Drawn(full_name(template, plan.name), template, width, template.height, placed, labels, plan.ports, plan.domain, "welltap",
                 order.Arrangement([], [], [], 0))
