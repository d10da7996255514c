import klayout.db as db

# drawn layers whose shapes carry nets, each spaced to itself by a row of the rule table
NET_LAYERS = ("poly", "li1", "met1", "met2")
# the layers under a licon whose overlap with it magic reads as one contact, with the implant that names its kind
CONTACT_LAYERS = (("diff", "psdm"), ("diff", "nsdm"), ("tap", "psdm"), ("tap", "nsdm"), ("poly", None))


def region(shapes):
    found = db.Region()
    for shape in shapes:
        found.insert(db.Box(shape.left, shape.bottom, shape.right, shape.top))
    return found.merged()


def crowded(shapes, table, layers=NET_LAYERS):
    """(layer, net, distance, (x, y)) in nm of each gap or notch narrower than the layer's spacing between shapes of
    one net, whether the shapes are apart or joined through others."""
    found = []
    for layer in layers:
        space = table.need("spacing", layer, layer)
        nets = {}
        for shape in shapes:
            if shape.layer == layer and shape.net is not None:
                nets.setdefault(shape.net, []).append(shape)
        for net, own in sorted(nets.items()):
            for pair in region(own).space_check(space).each():
                found.append((layer, net, pair.distance(), (pair.first.p1.x, pair.first.p1.y)))
    return found


def cut_contacts(shapes, table):
    """(x, y) in nm of the lower left corner of each licon that is no square of licon.1's width, or that diffusion, tap,
    poly or the implant over them covers in part only, where magic would read a contact narrower than the licon."""
    size = table.need("width", "licon")
    layers = {name: region(shape for shape in shapes if shape.layer == name) for name in ("diff", "tap", "poly", "psdm", "nsdm")}
    covers = [layers[base] & layers[implant] if implant else layers[base] for base, implant in CONTACT_LAYERS]
    found = []
    for shape in (shape for shape in shapes if shape.layer == "licon"):
        cut = db.Region(db.Box(shape.left, shape.bottom, shape.right, shape.top))
        partial = any(not (cut & cover).is_empty() and not (cut - cover).is_empty() for cover in covers)
        if partial or (shape.width, shape.height) != (size, size):
            found.append((shape.left, shape.bottom))
    return found


def layers_of(shapes, names=("licon", "diff", "tap", "npc")):
    """Merged regions of the shapes by layer name, as reader.Layout holds a cell read back."""
    return {name: region(shape for shape in shapes if shape.layer == name) for name in names}


def licons_near_npc(layers, table):
    """(x, y) in nm of each licon on diffusion or tap that npc overlaps or comes nearer to than licon.4, measured
    corner to corner as the kit's deck measures it. layers holds merged regions by layer name, such as those of
    layers_of or of a reader.Layout."""
    space = table.need("spacing", "difftap_licon", "npc")
    npc = layers["npc"]
    found = []
    for polygon in (layers["licon"] & (layers["diff"] + layers["tap"])).each():
        cut = db.Region(polygon)
        if not (cut & npc).is_empty() or not cut.separation_check(npc, space).is_empty():
            found.append((polygon.bbox().left, polygon.bbox().bottom))
    return found


def loose_track_ends(shapes):
    """(layer, net, x, y) in nm of each end of a channel track wire that no other shape of its net on its layer covers,
    so that the wire reaches past its column's own li1 or mcon cover."""
    found = []
    for wire in (shape for shape in shapes if shape.group.startswith("track_")):
        own = region(shape for shape in shapes if shape is not wire and shape.layer == wire.layer and shape.net == wire.net
                     and not shape.group.startswith(("track_", "fill_")))
        for x in (wire.left, wire.right - 1):
            end = db.Region(db.Box(x, wire.bottom, x + 1, wire.top))
            if not (end - own).is_empty():
                found.append((wire.layer, wire.net, x, wire.bottom))
    return found
