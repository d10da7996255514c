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


def supply_pins(cell, width, height):
    """The pins of the gt9 row's rails and wells, for a cell of this width and height in nm."""
    pin(cell, "VGND", "met1", 230, 0, (0, -240, width, 240))
    pin(cell, "VPWR", "met1", 230, height, (0, height - 240, width, height + 240))
    pin(cell, "VPB", "nwell", 230, height, (-190, 1305, width + 190, 2910))
    pin(cell, "VNB", "pwell", 230, 0, (0, -190, width, 190))


def row_frame(cell, width, height):
    """The gt9 row of a cell of this width and height in nm: its boundary, wells, implants and rails."""
    rectangle(cell, "boundary", 0, 0, width, height)
    rectangle(cell, "areaid_sc", 0, 0, width, height)
    rectangle(cell, "nwell", -190, 1305, width + 190, 2910)
    rectangle(cell, "nsdm", 0, -190, width, 1015)
    rectangle(cell, "psdm", 0, 1355, width, 2910)
    rectangle(cell, "hvtp", 0, 1250, width, height)
    for y in (0, height):
        rectangle(cell, "met1", 0, y - 240, width, y + 240)
        rectangle(cell, "li1", 0, y - 85, width, y + 85)
        for x in range(230, width, 460):
            rectangle(cell, "mcon", x - 85, y - 85, x + 85, y + 85)
