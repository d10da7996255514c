import dataclasses

from . import primitives
from .geometry import Label, Shape
from .plan import PlanError
from .template import TemplateError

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


def wells(template, width, tap=None):
    """The n-well, hvtp, boundary and implants of a one-row cell; tap gives a tap cell's implants (layer, bottom, top)
    in place of the row's."""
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


def inner_labels(plan, shapes):
    """A label with no pin shape on the first li1 of each inner net that the plan labels, so that benches can probe it."""
    labels = []
    for net in plan.labels:
        found = sorted((shape for shape in shapes if shape.layer == "li1" and shape.net == net), key=lambda shape: (shape.left, shape.bottom))
        if not found:
            raise PlanError(f"{plan.name}: the labelled net {net} has no li1 to carry its label")
        shape = found[0]
        labels.append(Label(net, "li1", (shape.left + shape.right) // 2, (shape.bottom + shape.top) // 2))
    return labels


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


def merge_diffusion(shapes):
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


def pad_height(rules, narrow=False):
    """li1 over a poly contact, tall enough for the least li1 area: as wide as its licon and li.5 past it at both
    sides, or, where narrow, as wide as the licon and li.5 past it above and below."""
    end = rules.need("enclosure_end", "li1", "licon")
    width = rules.need("width", "li1") if narrow else rules.need("width", "licon") + 2 * end
    least = rules.need("width", "licon") + 2 * end if narrow else rules.need("width", "li1")
    area = next((rule.value for rule in rules.find("area", "li1")), 0) * 1e6
    # keep 20% over li.6, so that the area never rests on rounding
    height = max(least, -(-int(area * 1.2) // width))
    return -(-height // 10) * 10


def flip(shape, height):
    """The shape mirrored in y, so that y becomes height - y."""
    return dataclasses.replace(shape, bottom=height - shape.top, top=height - shape.bottom)


def tap_region(template, rules, band, implants):
    """(bottom, top) of a well tap's diffusion in a band: inside the tap's implant, in the n-well for the P band and
    clear of it for the N band, and tall enough for a contact."""
    layer = "psdm" if band == "n" else "nsdm"
    edges = template.bands[band]
    found = next(((lo, hi) for name, lo, hi in implants if name == layer and lo < edges.top and hi > edges.bottom), None)
    if found is None:
        raise TemplateError(f"{template.path}: no {layer} of a tap reaches the {band} band, so its well tap has no implant")
    enclosure = rules.need("enclosure", layer, "diff")
    low, high = found[0] + enclosure, found[1] - enclosure
    if band == "p":
        low = max(low, template.well_bottom + rules.need("enclosure", "nwell", "ntap"))
    else:
        high = min(high, template.well_bottom - rules.need("spacing", "ptap", "nwell"))
    end = rules.need("enclosure_end", "tap", "licon")
    if not primitives.contact_stack(rules, low + end, high - end):
        raise TemplateError(f"{template.path}: the well tap of the {band} band, from {low / 1000:g} to {high / 1000:g} um, "
                            f"holds no contact")
    return (low, high)
