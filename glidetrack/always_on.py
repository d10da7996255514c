import dataclasses
import itertools

from . import compactor, primitives, router, template as templates
from .geometry import Item, Label, Shape
from .kit import ISLAND_SUPPLY, RAILS
from .plan import PlanError
from .row import Drawn, fill_gaps, flip, full_name, inner_labels, merge_diffusion, pad_height, rails, supply_labels, tap_region

SUPPLIES = {RAILS["p"], RAILS["n"], ISLAND_SUPPLY}
# at most this many pairings of the two rows' best pad places are tried together
PAIRINGS = 16

# merged-band items come after every item of either row, since they span both
MERGED_ORDER = 100000


def build(plan, template, rules):
    """A two-row always-on cell: rails VGND, VPWR, VGND, the VDD island across the middle and the VDD pin on met2.

    Row 0 is drawn in its own frame and row 1 in the same frame mirrored about the middle rail, so one drawing of a row
    serves both. The merged band's devices belong to row 0's sequence and run across the middle rail.
    """
    if plan.rows != 2:
        raise PlanError(f"{plan.name}: an always-on cell is two rows high, and the plan gives {plan.rows}")
    if not template.met1_tracks["p"]:
        raise templates.TemplateError(f"{template.path}: no met1 track lies over the P band, where an always-on cell lands its VDD")
    top = 2 * template.height
    supplies = {"p": {RAILS["p"], ISLAND_SUPPLY}, "n": {RAILS["n"]}}
    row_nets = []
    for number in (0, 1):
        devices = plan.band("p", number) + plan.band("n", number) + (plan.band("merged") if number == 0 else [])
        row_nets.append({net for device in devices for net in (device.source, device.drain, device.gate)})
    rises = sorted((row_nets[0] & row_nets[1]) - SUPPLIES)
    rows, rising = [], []
    for number in (0, 1):
        row, found = _row(plan, template, rules, plan.band("p", number), plan.band("n", number), supplies,
                          plan.band("merged") if number == 0 else (), rises)
        missing = [net for net in rises if net not in found]
        if missing:
            raise PlanError(f"{plan.name}: {', '.join(missing)} joins the two rows but has no P contact in row {number} "
                            f"to cross the middle rail from")
        rows.append(row)
        rising.append(found)
    taps = _island_taps(plan, template, rules)
    margins = {"pdiff": template.island_inset + rules.need("enclosure", "nwell", "pdiff"),
               "ntap": template.island_inset + rules.need("enclosure", "nwell", "ntap")}
    merged = [item for item in rows[0].items if item.order >= MERGED_ORDER]

    # best pad places of each row alone, with what the other parts bring into its frame
    ranked = []
    for number, row in enumerate(rows):
        others = [taps[number]] + ([_mirrored(item, top, "m.") for item in merged] if number == 1 else [])
        found, refusals = _placements(row, template, rules, others, margins)
        if not found:
            raise router.RouteError(f"{plan.name}: no place for the poly contacts of row {number}, "
                                    f"{', '.join(row.topology.pads) or 'which has none'}, works: {refusals[0] if refusals else 'no trial'}")
        ranked.append([picked for _, picked, _ in found])
    refusals = []
    pairs = sorted(((a, b) for a in range(len(ranked[0])) for b in range(len(ranked[1]))), key=lambda pair: (sum(pair), pair))
    for a, b in pairs[:PAIRINGS]:
        try:
            return _draw(plan, template, rules, rows, rising, taps, margins, (ranked[0][a], ranked[1][b]))
        except (compactor.CompactionError, router.RouteError) as error:
            refusals.append(str(error))
    raise router.RouteError(f"{plan.name}: the two rows do not place together: {refusals[0]}")


def _draw(plan, template, rules, rows, rising, taps, margins, picked):
    top = 2 * template.height
    framed = []  # per row: its items and pads in its own frame
    placed = []  # the same items in the cell's frame, named apart
    for number, row in enumerate(rows):
        items = [dataclasses.replace(item, shapes=list(item.shapes)) for item in row.items]
        items += _pad_items(rules, template, row.choices, picked[number])
        items.append(dataclasses.replace(taps[number], shapes=list(taps[number].shapes)))
        framed.append(items)
        prefix = f"r{number}."
        placed += [_mirrored(item, top, prefix) if number else dataclasses.replace(item, name=prefix + item.name) for item in items]
    extra = [("r0.tap", "r1.tap", 0), ("r1.tap", "r0.tap", 0)]
    for net, column in rising[0].items():
        other = rising[1][net]
        extra += [(f"r0.c{column}", f"r1.c{other}", 0), (f"r1.c{other}", f"r0.c{column}", 0)]
    found = compactor.constraints(placed, rules)
    width = compactor.compact(placed, rules, template.site_width, extra, margins, found)
    problems = compactor.violations(placed, rules, found)
    if problems:
        raise compactor.CompactionError("; ".join(problems))
    where = {item.name: item.x for item in placed}
    shapes, labels = [], []
    for number, row in enumerate(rows):
        for item in framed[number]:
            item.x = where[f"r{number}.{item.name}"]
        others = [shape for item in placed if not item.name.startswith(f"r{number}.") for shape in item.placed()]
        if number:
            others = [flip(shape, top) for shape in others]
        wired, marks = _wire(rules, template, framed[number], row.gates, row.topology, row.pins, others)
        if number:
            wired = [flip(shape, top) for shape in wired]
            marks = [_flip_label(label, top) for label in marks]
        shapes += wired
        labels += marks
    shapes += fill_gaps(rules, shapes)
    crossings = [where[f"r0.c{column}"] for column in rising[0].values()]
    edges = (("VGND", 0), ("VPWR", template.height), ("VGND", 2 * template.height))
    shapes += rails(rules, template, width, edges, crossings)
    shapes += _wells(template, rules, width, where["r0.tap"], taps[0])
    spine = _spine(rules, template, width, shapes)
    shapes.append(spine)
    labels.append(Label(ISLAND_SUPPLY, "met2", (spine.left + spine.right) // 2, template.height, (spine.left, spine.bottom, spine.right, spine.top)))
    labels += supply_labels(template, width, plan.ports, edges)
    labels.append(Label(ISLAND_SUPPLY, "nwell", width // 2, template.height))
    labels += inner_labels(plan, shapes)
    return Drawn(full_name(template, plan.name), template, width, top, shapes, labels, plan.ports, plan.domain, "core")


def _mirrored(item, top, prefix):
    return dataclasses.replace(item, name=prefix + item.name, shapes=[flip(shape, top) for shape in item.shapes])


def _flip_label(label, top):
    box = label.box and (label.box[0], top - label.box[3], label.box[2], top - label.box[1])
    return dataclasses.replace(label, y=top - label.y, box=box)


def _island_taps(plan, template, rules):
    """The tap column of each row, in the row's frame: a p-well tap to VGND and an island tap to VDD, each in
    implants of its own that the row's implants are cut around."""
    if sorted(tap.band for tap in plan.taps) != ["n", "p"]:
        raise PlanError(f"{plan.name}: an always-on cell ties its p-well and its island, so it needs one tap in each band")
    implants = templates.tap_implants(template, rules)
    enclosure = {"nsdm": rules.need("enclosure", "nsdm", "diff"), "psdm": rules.need("enclosure", "psdm", "diff")}
    licon = rules.need("width", "licon")
    half = max(licon // 2 + max(enclosure.values()), rules.need("width", "nsdm") // 2, rules.need("width", "psdm") // 2)
    landing_y = template.met1_tracks["p"][-1]
    mcon = rules.need("width", "mcon") // 2
    shapes = []
    for band in ("n", "p"):
        reach = (landing_y - mcon, landing_y + mcon) if band == "p" else (0, 0)
        shapes += primitives.well_tap(rules, f"t_{band}", band, plan.tap_net(band), tap_region(template, rules, band, implants), reach)
    shapes += _supply_drop(rules, template, ISLAND_SUPPLY, landing_y, "t_p")
    shapes += [Shape(layer, -half, low, half, high, None, f"tap.{layer}{n}") for n, (layer, low, high) in enumerate(implants)]
    return [Item("tap", -1, shapes), Item("tap", -1, [dataclasses.replace(shape) for shape in shapes])]


def _wells(template, rules, width, tap_x, tap):
    """The island, hvtp over it, the boundary, and the implants of both rows, cut around the tap column."""
    t = template
    top = 2 * t.height
    left, bottom, right, upper = t.island(width)
    shapes = [Shape("nwell", left, bottom, right, upper, ISLAND_SUPPLY, "island"),
              Shape("hvtp", left, bottom, right, upper, None, "hvtp"),
              Shape("areaid_sc", 0, 0, width, top, None, "boundary"),
              Shape("boundary", 0, 0, width, top, None, "boundary")]
    column = [shape.moved(tap_x) for shape in tap.shapes if shape.layer in ("nsdm", "psdm")]
    cut = (min(shape.left for shape in column), max(shape.right for shape in column))
    over = t.implant_overhang
    bands = [("nsdm", -over, t.nsdm_top), ("psdm", t.psdm_bottom, top - t.psdm_bottom), ("nsdm", top - t.nsdm_top, top + over)]
    for layer, low, high in bands:
        for number, (start, end) in enumerate(((0, cut[0]), (cut[1], width))):
            if end > start:
                shapes.append(Shape(layer, start, low, end, high, None, f"{layer}_{low}_{number}"))
    shapes += column + [flip(shape, top) for shape in column]
    return shapes


def _spine(rules, template, width, shapes):
    """The VDD pin: met2 along the middle rail over every drop of the supply, kept clear of the cell's edges."""
    drops = [shape for shape in shapes if shape.layer == "met2" and shape.net == ISLAND_SUPPLY]
    if not drops:
        raise PlanError("an always-on cell needs at least one tie to VDD")
    half = template.rail_width // 2
    spine = Shape("met2", min(shape.left for shape in drops), template.height - half,
                  max(shape.right for shape in drops), template.height + half, ISLAND_SUPPLY, "vdd_pin")
    if spine.left < template.vdd_edge or width - spine.right < template.vdd_edge:
        raise router.RouteError(f"the VDD pin comes within {template.vdd_edge / 1000:g} um of a cell edge")
    return spine


@dataclasses.dataclass
class Row:
    """One row of a cell before placement: its items, the nets its gates carry, its wiring and where its pads may go."""

    items: list
    gates: dict  # gate item name: net
    topology: router.Topology
    choices: list  # (net, pad item name, [orders it may take])
    columns: dict  # column index: {band: net}
    pins: list


def _row(plan, template, rules, p_devices, n_devices, supplies, merged=(), rises=()):
    """The items of one row, in the row's own frame with VGND at y = 0.

    supplies gives each band's supply nets, which no channel carries. merged devices are drawn after the P band's own,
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
    topology = router.plan_nets(columns, gates, supplies)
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
        if nets["p"] not in plan.uncontacted:
            span = _contact_span(plan, template, rules, p_device, p_diff, nets["p"] == RAILS["p"])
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
            span = _contact_span(plan, template, rules, n_device, n_diff, nets["n"] == RAILS["n"])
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


def _contact_span(plan, template, rules, device, diff, rail_net):
    """Where the licons of a contact column may sit in a device's diffusion (bottom, top)."""
    span = templates.contact_span(template, rules, dataclasses.replace(template.bands[device.band], bottom=diff[0], top=diff[1]), rail_net)
    if span is None:
        raise PlanError(f"{plan.name}: no contact fits the {(diff[1] - diff[0]) / 1000:g} um diffusion of {device.name}")
    return span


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
    upper = [flip(shape, 2 * template.height) for shape in shapes if shape.layer in ("licon", "li1")]
    for shape in upper:
        shape.group = shape.group.replace(f"{column}.p.", f"{column}.q.")
    shapes += upper
    shapes += _supply_drop(rules, template, net, landing_y, f"{column}.p")
    shapes += [flip(shape, 2 * template.height) for shape in _supply_drop(rules, template, net, landing_y, f"{column}.q")]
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


def _pad_items(rules, template, choices, picked):
    li1_height = pad_height(rules)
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


def _wire(rules, template, items, gates, topology, pins, others=()):
    """The wiring of one row's placed items; others are shapes of the cell outside the row that the wires must clear."""
    shapes = merge_diffusion([shape for item in items for shape in item.placed()])
    shapes += router.poly_bars(rules, template, items, gates, topology.pads)
    shapes += router.channel_wires(rules, template, items, topology, shapes + list(others))
    shapes += router.straps(rules, template, items, topology, shapes + list(others))
    return shapes, router.pin_labels(template, items, topology, pins, shapes)
