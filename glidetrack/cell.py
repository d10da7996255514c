import dataclasses
import itertools

from . import compactor, primitives, router, template as templates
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


# the devices whose layers the generator draws: hvtp over every P band, thin oxide, no lvt or high-voltage marker
DRAWN_MODELS = {"p": "sky130_fd_pr__pfet_01v8_hvt", "n": "sky130_fd_pr__nfet_01v8"}


def build(plan, template, rules):
    for device in plan.devices:
        if device.model != DRAWN_MODELS.get(device.band):
            raise PlanError(f"{plan.name}: {device.name} is a {device.model}, which the generator does not draw; "
                            f"it draws {' and '.join(sorted(DRAWN_MODELS.values()))}")
    if plan.domain != "gated":
        raise PlanError(f"{plan.name}: always-on cells need the VDD island, which the generator does not draw yet")
    if plan.taps:
        return _tap(plan, template, rules)
    return _logic(plan, template, rules)


def _sequence(plan):
    """Columns and gates of the P band, left to right: ["c", {band: net}, strip] or ["g", device, finger, strip]."""
    slots, strip, last = [], 0, None
    for device in plan.band("p"):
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


def _logic(plan, template, rules):
    if not plan.band("p"):
        raise PlanError(f"{plan.name}: a cell needs a P device for the N devices to stand under")
    slots = _sequence(plan)
    gate_slot = {(slot[1].name, slot[2]): n for n, slot in enumerate(slots) if slot[0] == "g"}
    under_n = {}  # P slot of a gate -> (N device, finger)
    n_strips, places = {}, []
    for device in plan.band("n"):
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
    topology = router.plan_nets(columns, gates, RAILS)
    devices_of = {device.name: device for device in plan.devices}

    items = []
    p_band, n_band = template.bands["p"], template.bands["n"]
    length = rules.need("width", "poly")
    endcap = rules.need("extension", "poly", "diff")
    y = template.contact_y
    pins = set(plan.pins)

    def diff_of(device):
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
            items.append(Item(f"g{n}", n, shapes))
            continue
        nets, strip = slot[1], slot[2]
        shapes = []
        neighbours = [slots[k] for k in (n - 1, n + 1) if 0 <= k < len(slots) and slots[k][0] == "g"]
        p_device = neighbours[0][1]
        p_diff = diff_of(p_device)
        reach = None
        if nets["p"] == RAILS["p"]:
            reach = (template.height, template.height)
        elif topology.crossing.get(nets["p"]) == n or (n, "p") in topology.channel.get(nets["p"], []):
            reach = (y - length // 2, y + length // 2)
        span = templates.contact_span(template, rules, dataclasses.replace(p_band, bottom=p_diff[0], top=p_diff[1]), nets["p"] == RAILS["p"])
        if nets["p"] not in plan.uncontacted:
            shapes += primitives.diffusion_contact(rules, f"c{n}", "p", f"p{strip}", nets["p"], p_diff, span, reach)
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
        items.append(Item(f"c{n}", n, shapes, snap))

    li1_height = _pad_height(rules)
    choices = []
    for net, pad in topology.pads.items():
        orders = [n for n, slot in enumerate(slots) if slot[0] == "g" and slot[1].gate == net]
        choices.append((net, pad, [order + 0.5 for order in range(min(orders) - 2, max(orders) + 2)]))
    best, refusals = None, []
    for picked in itertools.product(*(orders for _, _, orders in choices)):
        trial = [dataclasses.replace(item, shapes=list(item.shapes)) for item in items]
        for (net, pad, _), order in zip(choices, picked):
            trial.append(Item(pad, order, primitives.poly_contact(rules, pad, net, y, li1_height), template.pin_x))
        try:
            width = compactor.compact(trial, rules, template.site_width)
            problems = compactor.violations(trial, rules)
            if problems:
                raise compactor.CompactionError("; ".join(problems))
            wired = _wire(rules, template, trial, gates, topology, plan.pins)
        except (compactor.CompactionError, router.RouteError) as error:
            refusals.append(str(error))
            continue
        centre = sum(abs(order - (len(slots) / 2)) for order in picked)
        if best is None or (width, centre) < best[0]:
            best = ((width, centre), wired)
    if best is None:
        raise router.RouteError(f"{plan.name}: no place for the poly contacts of {', '.join(topology.pads)} works: {refusals[0]}")
    (width, _), (shapes, labels) = best
    shapes += _rails(rules, template, width)
    shapes += _wells(template, width)
    labels += _supply_labels(template, width, plan.ports)
    labels += _inner_labels(plan, shapes)
    return Drawn(full_name(template, plan.name), template, width, template.height, shapes, labels, plan.ports, plan.domain, "core")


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


def _wire(rules, template, items, gates, topology, pins):
    shapes = _merge_diffusion([shape for item in items for shape in item.placed()])
    shapes += router.poly_bars(rules, template, items, gates, topology.pads)
    shapes += router.channel_wires(rules, template, items, topology, shapes)
    shapes += router.straps(rules, template, items, topology, shapes)
    return shapes, router.pin_labels(template, items, topology, pins, shapes)


def _pad_height(rules):
    """li1 over a poly contact, tall enough for the least li1 area."""
    width = rules.need("width", "licon") + 2 * rules.need("enclosure_end", "li1", "licon")
    area = next((rule.value for rule in rules.find("area", "li1")), 0) * 1e6
    # keep 20% over li.6, so that the area never rests on rounding
    height = max(rules.need("width", "li1"), -(-int(area * 1.2) // width))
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


def _rails(rules, template, width):
    shapes = []
    half_li, half_m1 = template.rail_li1_width // 2, template.rail_width // 2
    half = rules.need("width", "mcon") // 2
    for net, y in (("VGND", 0), ("VPWR", template.height)):
        shapes.append(Shape("li1", 0, y - half_li, width, y + half_li, net, f"rail_{net}"))
        shapes.append(Shape("met1", 0, y - half_m1, width, y + half_m1, net, f"rail_{net}"))
        x = template.mcon_offset
        while x + half <= width:
            shapes.append(Shape("mcon", x - half, y - half, x + half, y + half, net, f"rail_{net}"))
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


def _supply_labels(template, width, ports):
    labels = []
    middle = template.mcon_offset
    half = template.rail_width // 2
    for net, y in (("VGND", 0), ("VPWR", template.height)):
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
    placed = items[0].placed() + _rails(rules, template, width) + _wells(template, width, implants)
    labels = _supply_labels(template, width, plan.ports)
    return Drawn(full_name(template, plan.name), template, width, template.height, placed, labels, plan.ports, plan.domain, "welltap")
