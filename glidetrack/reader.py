import dataclasses
import re
from pathlib import Path

import klayout.db as db

from . import netlist
from .errors import GlidetrackError
from .kit import ISLAND_SUPPLY, RAILS
from .order import Arrangement, Gate as Entry, Node
from .plan import Device, Plan, Tap
from .writers import GDS, LABEL, PIN

SUPPLIES = ("VDD", "VGND", "VNB", "VPB", "VPWR")
# kit layers that carry no device or net: prBoundary and the cell-name text
PASSIVE = {(236, 0), (83, 44)}
MOS = {("p", True): "sky130_fd_pr__pfet_01v8_hvt", ("p", False): "sky130_fd_pr__pfet_01v8", ("n", False): "sky130_fd_pr__nfet_01v8"}
LETTERS = {"p": "P", "n": "N", "merged": "M"}


class ReadError(GlidetrackError):
    pass


def read(path, name):
    """The drawn layers of one cell of a GDS, {layer name: klayout Region in nm}, and its labels [(text, layer, x, y)]."""
    layout, cell = _open(path, name)
    scale = db.ICplxTrans(layout.dbu / 0.001)
    regions, labels = {}, []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        layer = next((key for key, value in GDS.items() if value == pair), None)
        if layer:
            regions[layer] = db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()
        text_layer = next((key for key, value in LABEL.items() if value == pair), None)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            point = scale * shape.text.trans.disp
            labels.append((shape.text.string, text_layer, point.x, point.y))
    return regions, labels


def _open(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"{path}: not a readable layout: {str(error).splitlines()[0]}") from None
    if name is None:
        tops = list(layout.each_top_cell())
        if not tops:
            raise ReadError(f"{path}: holds no top cell")
        if len(tops) > 1:
            raise ReadError(f"{path}: holds {len(tops)} top cells, {', '.join(sorted(layout.cell(i).name for i in tops))}")
        return layout, layout.cell(tops[0])
    if not layout.has_cell(name):
        raise ReadError(f"{path} holds no cell {name}")
    return layout, layout.cell(name)


@dataclasses.dataclass
class Gate:
    band: str
    model: str
    box: db.Box
    net: str
    left: str
    right: str
    left_region: int
    right_region: int
    strip: int
    poly: int
    row: int = 0


@dataclasses.dataclass
class Found:
    """What the reader recovered from a layout: the plan and the cell's size."""

    plan: Plan
    cell: str
    library: str
    width: int
    height: int


class Layout:
    """One cell read back: its layers in nm, its labels and the nets that join its shapes."""

    def __init__(self, path):
        self.path = Path(path)
        where = str(self.path)
        layout, cell = _open(self.path)
        known = set(GDS.values()) | set(LABEL.values()) | set(PIN.values()) | PASSIVE
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) not in known and not cell.begin_shapes_rec(index).at_end():
                raise ReadError(f"{where}: a shape on layer {info.layer}/{info.datatype}, which the reader does not know")
        self.cell = cell.name
        self.library, self.short = _names(cell.name, where)
        scale = db.ICplxTrans(layout.dbu / 0.001)

        def region(layer):
            index = layout.find_layer(*GDS[layer])
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()

        self.layers = {layer: region(layer) for layer in GDS}
        boundary = self.layers["boundary"].bbox() if not self.layers["boundary"].is_empty() else self.layers["areaid_sc"].bbox()
        if boundary.empty():
            raise ReadError(f"{where}: no boundary or areaid_sc shape gives the cell's size")
        self.width, self.height = boundary.width(), boundary.height()
        self.labels = _labels(layout, cell, scale, self.layers, where)
        self.nets = _Nets(self.layers, self.labels, where)
        self.where = where

    def shapes(self, net, layer):
        """The polygons of layer on the named net."""
        return [polygon for k, (other, polygon) in enumerate(self.nets.pieces) if other == layer and self.nets.name(k) == net]

    def net_names(self, layer):
        return sorted({self.nets.name(k) for k, (other, _) in enumerate(self.nets.pieces) if other == layer})

    def gate_area(self, net):
        """Area in nm2 of the gates whose poly is on net."""
        poly = db.Region()
        for polygon in self.shapes(net, "poly"):
            poly.insert(polygon)
        return (poly & self.layers["diff"]).area()

    def diffusion_area(self, net):
        """Area in nm2 of source and drain diffusion on net."""
        return sum(polygon.area() for polygon in self.shapes(net, "sd"))


def recover(source, schematic=None):
    """The device plan of the one top cell of a layout, a path or a Layout read already, from its geometry alone.

    A full-width met1 rail across the middle of the cell makes it a two-row always-on cell. schematic, where given,
    is read only for devices marked role=sleep, which no geometry shows.
    """
    read_back = source if isinstance(source, Layout) else Layout(source)
    layers, labels, nets, where = read_back.layers, read_back.labels, read_back.nets, read_back.where
    middle = _middle(read_back)
    gates = _gates(layers, nets, where, middle)
    devices, named, runs = _devices(gates, nets, where, pair=middle is not None)
    arrangement = None
    if middle is None:
        _bodies(devices, layers, labels, where)
        arrangement = _arrangement(gates, devices, runs, nets)
        taps = [Tap(band, RAILS[band]) for band, layer in (("n", "psdm"), ("p", "nsdm"))
                if not (layers["tap"] & layers[layer]).is_empty()]
    else:
        taps = _island(devices, read_back)
    if schematic is not None:
        _sleep_roles(devices, schematic, {text for text, *_ in labels}, where)

    pins = sorted({text for text, layer, _, _, pinned in labels if layer == "li1" and pinned and text not in SUPPLIES})
    supplies = {text for text, layer, _, _, pinned in labels if text in SUPPLIES}
    ports = _port_order(pins, supplies, devices)
    inner = sorted({text for text, layer, _, _, pinned in labels
                    if layer in ("li1", "met1", "met2") and not pinned and text not in ports})
    uncontacted = sorted(nets.uncontacted(named))
    domain, rows = ("gated", 1) if middle is None else ("always-on", 2)
    plan = Plan(read_back.short, domain, ports, pins, devices, taps, uncontacted=uncontacted, labels=inner, rows=rows,
                arrangement=arrangement)
    return Found(plan, read_back.cell, read_back.library, read_back.width, read_back.height)


def _middle(read_back):
    """y of the middle rail of a two-row cell, or None for a one-row cell; the rails must be VGND, VPWR and VGND."""
    width, height, nets = read_back.width, read_back.height, read_back.nets

    def rail(y):
        line = db.Region(db.Box(0, y - 1, width, y + 1))
        if (line - read_back.layers["met1"]).is_empty():
            return next((nets.name(k) for k in nets.by_layer.get("met1", []) if _touches(nets.pieces[k][1], width // 2, y)), None)
        return None

    if height % 2 or rail(height // 2) is None:
        return None
    found = [rail(y) for y in (0, height // 2, height)]
    if found != ["VGND", RAILS["p"], "VGND"]:
        raise ReadError(f"{read_back.where}: the rails of a two-row cell carry {', '.join(str(net) for net in found)} from the bottom, "
                        f"where VGND, {RAILS['p']} and VGND are needed")
    return height // 2


def _names(name, where):
    match = re.fullmatch(r"sky130_gt_sc_([a-z0-9]+)__([A-Za-z0-9_]+)", name)
    if not match:
        raise ReadError(f"{where}: the top cell {name} is not named sky130_gt_sc_LIBRARY__CELL")
    return match.group(1), match.group(2)


def _labels(layout, cell, scale, layers, where):
    """(text, layer, x, y, pinned) of each label, refusing one shape that carries labels of two nets."""
    found = []
    for layer, pair in LABEL.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        pin_index = layout.find_layer(*PIN[layer])
        pins = db.Region(cell.begin_shapes_rec(pin_index)).transformed(scale) if pin_index is not None else db.Region()
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = (scale * iterator.trans()) * shape.text.trans.disp
                pinned = any(polygon.inside(point) or polygon.bbox().contains(point) for polygon in pins.each())
                found.append((shape.text.string, layer, point.x, point.y, pinned))
            iterator.next()
    for layer in ("li1", "met1", "met2"):
        for polygon in layers[layer].each():
            texts = {text for text, other, x, y, _ in found if other == layer and _touches(polygon, x, y)}
            if len(texts) > 1:
                raise ReadError(f"{where}: one {layer} shape carries labels of two nets, {' and '.join(sorted(texts))}")
    return found


def _at(box):
    return f"({box.center().x / 1000:g}, {box.center().y / 1000:g})"


def _touches(polygon, x, y):
    point = db.Point(x, y)
    return polygon.inside(point) or any(edge.contains(point) for edge in polygon.each_edge())


class _Nets:
    """Connectivity through licon, li1, mcon, met1, via and met2, named by the labels."""

    def __init__(self, layers, labels, where):
        self.pieces = []  # (layer, polygon)
        for layer, shapes in (("sd", layers["diff"] - layers["poly"]), ("poly", layers["poly"]), ("tap", layers["tap"]), ("li1", layers["li1"]),
                              ("met1", layers["met1"]), ("met2", layers["met2"])):
            for polygon in shapes.each():
                self.pieces.append((layer, polygon))
        parent = list(range(len(self.pieces)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        def join(a, b):
            parent[root(a)] = root(b)

        by_layer = {}
        for k, (layer, polygon) in enumerate(self.pieces):
            by_layer.setdefault(layer, []).append(k)
        self.contacted = set()
        for cut, lower, upper in (("licon", ("sd", "poly", "tap"), ("li1",)), ("mcon", ("li1",), ("met1",)),
                                  ("via", ("met1",), ("met2",))):
            for hole in layers[cut].each():
                below = [k for layer in lower for k in by_layer.get(layer, []) if self._overlaps(k, hole)]
                above = [k for layer in upper for k in by_layer.get(layer, []) if self._overlaps(k, hole)]
                if len(below) != 1 or len(above) != 1:
                    raise ReadError(f"{where}: the {cut} at {_at(hole.bbox())} joins "
                                    f"{len(below)} shapes below and {len(above)} above, where one of each is needed")
                join(below[0], above[0])
                self.contacted.add(below[0])
        self.root = [root(k) for k in range(len(self.pieces))]
        self.names = {}
        for text, layer, x, y, _ in labels:
            if layer not in ("li1", "met1", "met2"):
                continue
            owners = [k for k in by_layer.get(layer, []) if _touches(self.pieces[k][1], x, y)]
            if not owners:
                raise ReadError(f"{where}: the label {text} at ({x / 1000:g}, {y / 1000:g}) lies on no {layer} shape")
            net = self.root[owners[0]]
            if self.names.get(net, text) != text:
                raise ReadError(f"{where}: labels {self.names[net]} and {text} name one net")
            self.names[net] = text
        self.by_layer = by_layer
        self._anonymous = {}

    def _overlaps(self, k, hole):
        piece = self.pieces[k][1]
        if not piece.bbox().overlaps(hole.bbox()):
            return False
        return not (db.Region(piece) & db.Region(hole)).is_empty()

    def name(self, k):
        net = self.root[k]
        if net in self.names:
            return self.names[net]
        if net not in self._anonymous:
            self._anonymous[net] = f"net{len(self._anonymous) + 1}"
        return self._anonymous[net]

    def uncontacted(self, named):
        """Nets of diffusion that no contact reaches."""
        reached = {self.root[k] for k in self.contacted}
        return {self.name(k) for k in self.by_layer.get("sd", []) if self.root[k] not in reached and self.name(k) in named}


def _gates(layers, nets, where, middle=None):
    """The gates of a layout. In a two-row cell a gate above the middle rail is in row 1, and a gate across it is in
    the merged band of row 0."""
    gates = []
    strips = list(layers["diff"].each())
    for polygon in (layers["poly"] & layers["diff"]).each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ReadError(f"{where}: the gate at {_at(box)} is not a rectangle")
        centre = db.Region(db.Box(box.center(), box.center()).enlarged(1, 1))
        p_type = not (layers["psdm"] & db.Region(box)).is_empty()
        n_type = not (layers["nsdm"] & db.Region(box)).is_empty()
        if p_type == n_type:
            raise ReadError(f"{where}: the gate at {_at(box)} lies in {'both implants' if p_type else 'no implant'}")
        band = "p" if p_type else "n"
        row = 0
        if middle is not None and box.bottom < middle < box.top:
            if band != "p":
                raise ReadError(f"{where}: the N gate at {_at(box)} runs across the middle rail, which only P devices of the island do")
            band = "merged"
        elif middle is not None and box.bottom >= middle:
            row = 1
        hvt = not (layers["hvtp"] & db.Region(box)).is_empty()
        model = MOS.get(("p" if band == "merged" else band, hvt))
        if model is None:
            raise ReadError(f"{where}: the gate at {_at(box)} is an nfet under hvtp")
        sides = []
        for edge in (db.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1), db.Box(box.right, box.bottom + 1, box.right + 1, box.top - 1)):
            found = [k for k in nets.by_layer.get("sd", []) if not (db.Region(nets.pieces[k][1]) & db.Region(edge)).is_empty()]
            if len(found) != 1:
                raise ReadError(f"{where}: the gate at {_at(box)} has {'no diffusion' if not found else 'broken diffusion'} on its {'left' if edge.left < box.left else 'right'}")
            sides.append(found[0])
        # the gate is poly over diffusion, so a poly and a strip of diffusion each hold its centre
        polys = [k for k in nets.by_layer["poly"] if nets.pieces[k][1].inside(box.center())]
        poly = polys[0]
        strip = next(n for n, diff in enumerate(strips) if not (db.Region(diff) & centre).is_empty())
        gates.append(Gate(band, model, box, nets.name(poly), nets.name(sides[0]), nets.name(sides[1]), sides[0], sides[1], strip,
                          nets.root[poly], row))
    return gates


def _devices(gates, nets, where, pair=True):
    """Devices of each band of each row in x order, fingers grouped, and, where pair is set, each N device under the
    P gates of its net in its row. A two-row cell lists row 0, then row 1, then the merged band, P before N in each row."""
    devices, runs, counts = [], {}, {}
    for row, band in ((0, "p"), (0, "n"), (1, "p"), (1, "n"), (0, "merged")):
        ordered = sorted((gate for gate in gates if gate.band == band and gate.row == row), key=lambda gate: gate.box.left)
        groups = []
        for gate in ordered:
            last = groups[-1][-1] if groups else None
            if (last is not None and gate.strip == last.strip and gate.left_region == last.right_region
                    and (gate.net, gate.model, gate.box.height(), gate.box.width()) == (last.net, last.model, last.box.height(), last.box.width())
                    and gate.right == last.left):
                groups[-1].append(gate)
            else:
                groups.append([gate])
        for group in groups:
            first = group[0]
            counts[band] = counts.get(band, 0) + 1
            device = Device(f"M{LETTERS[band]}{counts[band]}", first.model, band, len(group), first.box.height(), first.box.width(),
                            first.left, first.net, first.right, "", row=row)
            devices.append(device)
            runs[device.name] = group
    named = {net for device in devices for net in (device.source, device.drain)}
    if not pair:
        return devices, named, runs
    p_gates = [(device, k, gate) for device in devices if device.band == "p" for k, gate in enumerate(runs[device.name])]
    taken = set()
    for device in (device for device in devices if device.band == "n"):
        first = runs[device.name][0]
        candidates = [(device_p, k, gate) for device_p, k, gate in p_gates
                      if gate.net == device.gate and device_p.row == device.row and (device_p.name, k) not in taken
                      and k + device.fingers <= device_p.fingers]
        centre = (first.box.left + first.box.right) // 2

        def distance(candidate):
            gate = candidate[2]
            shared = gate.poly == first.poly and gate.box.left < first.box.right and first.box.left < gate.box.right
            return (not shared, abs((gate.box.left + gate.box.right) // 2 - centre))

        if not candidates:
            raise ReadError(f"{where}: the N gate at x = {centre / 1000:g} of net {device.gate} stands under no free run "
                            f"of P gates of its net, which the generator needs")
        owner, index, _ = min(candidates, key=distance)
        device.under = (owner.name, index)
        taken.update((owner.name, index + k) for k in range(device.fingers))
    return devices, named, runs


def _arrangement(gates, devices, runs, nets):
    """The strips and gate columns of a one-row layout as drawn: each gate a finger, each band's strips in x order,
    and a P and an N gate that overlap in x one column, whether their poly is one line or cut in the channel."""
    fingers = {}
    for device in devices:
        for k, gate in enumerate(runs[device.name]):
            name = device.name if device.fingers == 1 else f"{device.name}.{k}"
            fingers[id(gate)] = netlist.Finger(name, device.name, device.band, device.model, gate.net, gate.left, gate.right, device.body,
                                       gate.box.height(), gate.box.width())
    strips = {"p": [], "n": []}
    for band in ("p", "n"):
        found = {}
        for gate in sorted((gate for gate in gates if gate.band == band), key=lambda gate: gate.box.left):
            found.setdefault(gate.strip, []).append(gate)
        for run in sorted(found.values(), key=lambda run: run[0].box.left):
            strip = [Node(run[0].left, run[0].left_region in nets.contacted)]
            for gate in run:
                strip += [Entry(fingers[id(gate)]), Node(gate.right, gate.right_region in nets.contacted)]
            strips[band].append(strip)
    columns, taken = [], set()
    ordered = sorted(gates, key=lambda gate: (gate.box.left, gate.band))
    for gate in ordered:
        if id(gate) in taken:
            continue
        taken.add(id(gate))
        other = next((candidate for candidate in ordered if id(candidate) not in taken and candidate.band != gate.band
                      and candidate.box.left < gate.box.right and gate.box.left < candidate.box.right), None)
        if other is not None:
            taken.add(id(other))
        pair = {gate.band: fingers[id(gate)]}
        if other is not None:
            pair[other.band] = fingers[id(other)]
        columns.append((pair.get("p"), pair.get("n")))
    return Arrangement(strips["p"], strips["n"], columns, 0)


def _bodies(devices, layers, labels, where):
    wells = {text for text, layer, _, _, _ in labels if layer == "nwell"}
    substrate = {text for text, layer, _, _, _ in labels if layer == "pwell"}
    for device in devices:
        found = wells if device.band == "p" else substrate
        if len(found) != 1:
            well = "n-well" if device.band == "p" else "p-well"
            raise ReadError(f"{where}: the {well} of {device.name} carries {len(found)} labels, where one names its body")
        device.body = next(iter(found))


def _island(devices, read_back):
    """The taps and bodies of a two-row always-on cell: P bodies on the VDD island, N bodies on the net of the p-well's tap."""
    layers, nets, where = read_back.layers, read_back.nets, read_back.where
    islands = list(layers["nwell"].each())
    wells = sorted({text for text, layer, _, _, _ in read_back.labels if layer == "nwell"})
    if len(islands) != 1 or wells != [ISLAND_SUPPLY]:
        raise ReadError(f"{where}: a two-row cell has {len(islands)} n-well shapes labelled {', '.join(wells) or 'nothing'}, "
                        f"where one island labelled {ISLAND_SUPPLY} is needed")
    if not read_back.shapes(ISLAND_SUPPLY, "met2"):
        raise ReadError(f"{where}: the island's net {ISLAND_SUPPLY} has no met2, which carries it to the devices of a two-row cell")
    tied = {}
    for k in nets.by_layer.get("tap", []):
        piece = db.Region(nets.pieces[k][1])
        band = "p" if not (piece & layers["nwell"]).is_empty() else "n"
        tied.setdefault(band, set()).add(nets.name(k))
    for band, wanted, well in (("p", ISLAND_SUPPLY, "island"), ("n", RAILS["n"], "p-well")):
        if tied.get(band) != {wanted}:
            found = ", ".join(sorted(tied.get(band, ()))) or "no net"
            raise ReadError(f"{where}: the taps of the {well} tie {found}, where a two-row cell ties its {well} to {wanted}")
    for device in devices:
        device.body = ISLAND_SUPPLY if device.band in ("p", "merged") else RAILS["n"]
    return [Tap("n", RAILS["n"]), Tap("p", ISLAND_SUPPLY)]


def _sleep_roles(devices, schematic, named, where):
    """Mark the devices that the schematic calls sleep devices (a role=sleep comment on the device's line)."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise ReadError(f"{where}: no schematic {schematic} for the sleep roles")
    for number, text, comment in netlist.statements(schematic, ReadError):
        if "role=sleep" not in comment:
            continue
        words = text.split()
        if len(words) < 5 or words[0][0].upper() not in "XM":
            raise ReadError(f"{schematic}:{number}: role=sleep stands on a line that is no transistor: {text.strip() or comment}")
        drain, gate, source = words[1:4]
        matches = [device for device in devices if _same(device.gate, gate, named)
                   and any(_same(device.source, a, named) and _same(device.drain, b, named) for a, b in ((source, drain), (drain, source)))]
        if len(matches) != 1:
            raise ReadError(f"{where}: the sleep device {words[0]} of {schematic.name} matches "
                            f"{'no device' if not matches else f'{len(matches)} devices'} of the layout")
        matches[0].role = "sleep"


def _same(found, wanted, named):
    """A labelled net matches its own name; a net with no label matches any net that the layout does not label."""
    return found == wanted if found in named else wanted not in named


def _port_order(pins, supplies, devices):
    """Inputs, then supplies, then outputs, each in name order, as the kit orders its cells' ports."""
    terminals = {net for device in devices for net in (device.source, device.drain)}
    inputs = [pin for pin in pins if pin not in terminals]
    outputs = [pin for pin in pins if pin in terminals]
    return inputs + sorted(supplies) + outputs
