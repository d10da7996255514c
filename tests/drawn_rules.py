import klayout.db as db

# the layers under a licon whose overlap with it magic reads as one contact, with the implant that names its kind
CONTACT_LAYERS = (("diff", "psdm"), ("diff", "nsdm"), ("tap", "psdm"), ("tap", "nsdm"), ("poly", None))


def region(shapes):
    found = db.Region()
    for shape in shapes:
        found.insert(db.Box(shape.left, shape.bottom, shape.right, shape.top))
    return found.merged()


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
