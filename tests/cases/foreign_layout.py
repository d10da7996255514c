import gdstk

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "hvtp": (78, 44), "areaid_sc": (81, 4), "nsdm": (93, 44),
          "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
PINS = {"li1": (67, 16), "met1": (68, 16), "nwell": (64, 16), "pwell": (122, 16)}


def rectangle(cell, layer, left, bottom, right, top, table=LAYERS):
    """A rectangle given in nm on a layer of the kit's GDS numbers."""
    number, datatype = table[layer]
    cell.add(gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000), layer=number, datatype=datatype))


def pin(cell, net, layer, x, y, box):
    """A label at (x, y) in nm and the pin shape under it."""
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))
    rectangle(cell, layer, *box, table=PINS)
