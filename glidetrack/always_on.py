import dataclasses

from . import cell, compactor, primitives, router, template as templates
from .geometry import Item, Label, Shape
from .plan import ISLAND_SUPPLY, RAILS, PlanError

SUPPLIES = {RAILS["p"], RAILS["n"], ISLAND_SUPPLY}
# at most this many pairings of the two rows' best pad places are tried together
PAIRINGS = 16


def build(plan, template, rules):
    """A two-row always-on cell: rails VGND, VPWR, VGND, the VDD island across the middle and the VDD pin on met2.

    Row 0 is drawn in its own frame and row 1 in the same frame mirrored about the middle rail, so both rows use the
    one-row machinery. The merged band's devices belong to row 0's sequence and run across the middle rail.
    """
    if plan.rows != 2:
        raise PlanError(f"{plan.name}: an always-on cell is two rows high, and the plan gives {plan.rows}")
    top = 2 * template.height
    rails = {"p": {RAILS["p"], ISLAND_SUPPLY}, "n": {RAILS["n"]}}
    row_nets = []
    for number in (0, 1):
        devices = plan.band("p", number) + plan.band("n", number) + (plan.band("merged") if number == 0 else [])
        row_nets.append({net for device in devices for net in (device.source, device.drain, device.gate)})
    rises = sorted((row_nets[0] & row_nets[1]) - SUPPLIES)
    rows, rising = [], []
    for number in (0, 1):
        row, found = cell._row(plan, template, rules, plan.band("p", number), plan.band("n", number), rails,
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
    merged = [item for item in rows[0].items if item.order >= cell.MERGED_ORDER]

    # best pad places of each row alone, with what the other parts bring into its frame
    ranked = []
    for number, row in enumerate(rows):
        others = [taps[number]] + ([_mirrored(item, top, "m.") for item in merged] if number == 1 else [])
        found, refusals = cell._placements(row, template, rules, others, margins)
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
        items += cell._pad_items(rules, template, row.choices, picked[number])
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
            others = [cell._flip(shape, top) for shape in others]
        wired, marks = cell._wire(rules, template, framed[number], row.gates, row.topology, row.pins, others)
        if number:
            wired = [cell._flip(shape, top) for shape in wired]
            marks = [_flip_label(label, top) for label in marks]
        shapes += wired
        labels += marks
    shapes += cell.fill_gaps(rules, shapes)
    crossings = [where[f"r0.c{column}"] for column in rising[0].values()]
    edges = (("VGND", 0), ("VPWR", template.height), ("VGND", 2 * template.height))
    shapes += cell.rails(rules, template, width, edges, crossings)
    shapes += _wells(template, rules, width, where["r0.tap"], taps[0])
    spine = _spine(rules, template, width, shapes)
    shapes.append(spine)
    labels.append(Label(ISLAND_SUPPLY, "met2", (spine.left + spine.right) // 2, template.height, (spine.left, spine.bottom, spine.right, spine.top)))
    labels += cell.supply_labels(template, width, plan.ports, edges)
    labels.append(Label(ISLAND_SUPPLY, "nwell", width // 2, template.height))
    labels += cell._inner_labels(plan, shapes)
    return cell.Drawn(cell.full_name(template, plan.name), template, width, top, shapes, labels, plan.ports, plan.domain, "core")


def _mirrored(item, top, prefix):
    return dataclasses.replace(item, name=prefix + item.name, shapes=[cell._flip(shape, top) for shape in item.shapes])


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
        layer = "psdm" if band == "n" else "nsdm"
        low, high = next((lo, hi) for name, lo, hi in implants if name == layer and lo < template.bands[band].top and hi > template.bands[band].bottom)
        region = (low + enclosure[layer], high - enclosure[layer])
        if band == "p":
            region = (max(region[0], template.well_bottom + rules.need("enclosure", "nwell", "ntap")), region[1])
            reach = (landing_y - mcon, landing_y + mcon)
        else:
            region = (region[0], min(region[1], template.well_bottom - rules.need("spacing", "ptap", "nwell")))
            reach = (0, 0)
        shapes += primitives.well_tap(rules, f"t_{band}", band, plan.tap_net(band), region, reach)
    shapes += cell._supply_drop(rules, template, ISLAND_SUPPLY, landing_y, "t_p")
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
    shapes += column + [cell._flip(shape, top) for shape in column]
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
