import dataclasses

from . import primitives
from .errors import GlidetrackError
from .geometry import Label, Shape
from .rules import GRID


class RouteError(GlidetrackError):
    pass


@dataclasses.dataclass
class Topology:
    """How each net is wired, decided before compaction.

    crossing: net -> column whose li1 runs through the channel from band to band
    channel: net -> [(column, band)] strips that reach the channel track, joined there by li1
    straps: (net, band) -> [column] joined by met1 over the band
    pads: net -> pad item name
    """

    crossing: dict = dataclasses.field(default_factory=dict)
    channel: dict = dataclasses.field(default_factory=dict)
    straps: dict = dataclasses.field(default_factory=dict)
    pads: dict = dataclasses.field(default_factory=dict)


def plan_nets(columns, gates, rail_nets):
    """Decide the topology from the columns {index: {band: net}} and the gates {name: net}.

    rail_nets gives each band's supply net, or a set of them, which the channel never carries.
    """
    topology = Topology()
    rails = {band: {found} if isinstance(found, str) else set(found) for band, found in rail_nets.items()}
    nets = {}
    for index, parts in sorted(columns.items()):
        for band, net in parts.items():
            if net not in rails[band]:
                nets.setdefault(net, []).append((index, band))
    for net, places in nets.items():
        if any(net in found for found in rails.values()):
            raise RouteError(f"net {net} is a rail of one band and reaches the other band, which the router can't wire")
        bands = {band for _, band in places}
        if len(bands) == 2:
            shared = sorted({index for index, band in places if band == "p"} & {index for index, band in places if band == "n"})
            if shared:
                topology.crossing[net] = shared[len(shared) // 2]
            else:
                topology.channel[net] = [min(places, key=lambda place: (place[1] != band, place[0])) for band in ("p", "n")]
        for band in bands:
            indexes = sorted(index for index, other in places if other == band)
            if len(indexes) > 1:
                topology.straps[net, band] = indexes
    for net in sorted(set(gates.values())):
        topology.pads[net] = f"pad_{net}"
        if net in topology.crossing:
            topology.channel[net] = [(topology.crossing[net], "p")]
        elif net in nets and net not in topology.channel:
            topology.channel[net] = [min(nets[net])]
    return topology


def poly_bars(rules, template, items, gates, pads):
    """A horizontal poly bar on the channel track for each gate net, from its first to its last gate or pad.

    The bar is as tall as the pad, so that no notch narrower than poly.2 is left between the pad and a gate.
    """
    length = rules.need("width", "poly")
    tall = rules.need("width", "licon") + 2 * rules.need("enclosure", "poly", "licon")
    y = template.contact_y
    bars, spans = [], {}
    by_name = {item.name: item for item in items}
    for net, pad in pads.items():
        xs = [by_name[name].x for name, other in gates.items() if other == net] + [by_name[pad].x]
        spans[net] = (min(xs), max(xs))
        bars.append(Shape("poly", min(xs) - length // 2, y - tall // 2, max(xs) + length // 2, y + tall // 2, net, f"bar_{net}"))
    for net, (low, high) in spans.items():
        for name, other in gates.items():
            if other != net and low <= by_name[name].x <= high:
                raise RouteError(f"net {net} can't be routed: its poly bar would cross the gate {name} of net {other}")
    space = rules.spacing(["poly"], ["poly"]) or GRID
    for bar in bars:
        for other in bars:
            if other.net != bar.net and bar.left - space < other.right and other.left - space < bar.right:
                raise RouteError(f"net {bar.net} can't be routed: its poly bar meets that of net {other.net}")
    return bars


def channel_wires(rules, template, items, topology, shapes):
    """li1 on the channel track, from each strip that reaches it to the rest of its net there."""
    by_name = {item.name: item for item in items}
    height = rules.need("width", "li1")
    y = template.contact_y
    wires = []
    for net, places in topology.channel.items():
        xs = [by_name[f"c{index}"].x for index, _ in places]
        if net in topology.pads:
            xs.append(by_name[topology.pads[net]].x)
        if len(xs) < 2:
            continue
        wire = Shape("li1", min(xs) - height // 2, y - height // 2, max(xs) + height // 2, y + height // 2, net, f"channel_{net}")
        space = rules.need("spacing", "li1", "li1")
        for other in shapes + wires:
            if other.layer == "li1" and other.net != net and _near(wire, other, space):
                raise RouteError(f"net {net} can't be routed: the channel track is taken by net {other.net}")
        wires.append(wire)
    return wires


def straps(rules, template, items, topology, shapes):
    """met1 straps over the bands, each on the first track where its mcons land on all of its strips."""
    by_name = {item.name: item for item in items}
    space = rules.need("spacing", "met1", "met1")
    half = rules.need("width", "mcon") // 2
    drawn = []
    for (net, band), indexes in sorted(topology.straps.items()):
        strips = []
        for index in indexes:
            strip = next((shape for shape in by_name[f"c{index}"].placed() if shape.layer == "li1" and shape.group == f"c{index}.{band}.li1"), None)
            if strip is None:
                raise RouteError(f"net {net} can't be routed: it has no contact in column c{index} of the {band} band for a met1 strap to land on")
            strips.append(strip)
        for y in template.met1_tracks[band]:
            if not all(strip.bottom <= y - half and y + half <= strip.top for strip in strips):
                continue
            cuts = [piece for strip in strips for piece in primitives.mcon(rules, net, (strip.left + strip.right) // 2, y, f"strap_{net}_{strip.group}")]
            covers = [piece for piece in cuts if piece.layer == "met1"]
            strap = Shape("met1", min(c.left for c in covers), covers[0].bottom, max(c.right for c in covers), covers[0].top, net, f"strap_{net}_{band}")
            if any(other.layer == "met1" and other.net != net and _near(strap, other, space) for other in shapes + drawn):
                continue
            drawn += [strap] + [piece for piece in cuts if piece.layer == "mcon"]
            break
        else:
            raise RouteError(f"net {net} can't be routed: no met1 track over the {band} band reaches all of its strips")
    return drawn


def pin_labels(template, items, topology, pins, shapes):
    """A label for each pin, on li1 at a pin track, and the li1 shape that it marks."""
    by_name = {item.name: item for item in items}
    labels = []
    for net in pins:
        if net in topology.pads:
            candidates = [shape for shape in by_name[topology.pads[net]].placed() if shape.layer == "li1"]
        else:
            candidates = [shape for shape in shapes if shape.layer == "li1" and shape.net == net]
            if net in topology.crossing:
                column = f"c{topology.crossing[net]}"
                candidates.sort(key=lambda shape: not shape.group.startswith(column))
        for shape in candidates:
            x = (shape.left + shape.right) // 2
            ys = template.pin_ys(shape.bottom, shape.top)
            if ys and (x - template.pin_x[1]) % template.pin_x[0] == 0:
                middle = ys[len(ys) // 2] if net not in topology.crossing else min(ys, key=lambda y: abs(y - template.contact_y))
                labels.append(Label(net, "li1", x, middle, (shape.left, shape.bottom, shape.right, shape.top)))
                break
        else:
            raise RouteError(f"pin {net} has no li1 on a pin track")
    return labels


def _near(a, b, space):
    return a.left - space < b.right and b.left - space < a.right and a.bottom - space < b.top and b.bottom - space < a.top
