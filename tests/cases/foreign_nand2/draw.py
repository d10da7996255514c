import sys
from pathlib import Path

import gdstk

# the layer numbers and shape helpers that the foreign cases share
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from foreign_layout import pin, rectangle, row_frame, supply_pins  # noqa: E402

NAME = "sky130_gt_sc_gt9__foreign_nand2"
WIDTH = 1840
HEIGHT = 2720

# columns in nm: contact, gate B, middle, gate A, contact
CONTACT_LEFT = (345, 515)
GATE_B = (570, 720)
MIDDLE = (905, 1075)
GATE_A = (1260, 1410)
CONTACT_RIGHT = (1465, 1635)
DIFFUSION = (305, 1695)
N_BAND = (235, 885)
P_BAND = (1485, 2485)



def contacts(cell, left, bottoms):
    for bottom in bottoms:
        rectangle(cell, "licon", left, bottom, left + 170, bottom + 170)


def draw(path):
    """A two-input NAND in the gt9 row in an arrangement that glidetrack would not choose.

    The P devices run B then A, the series N stack has no contact on its middle node, both gates are straight
    poly lines through both bands with their contacts on the left of each line, and a met1 strap joins the
    outer P contacts to the output.
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(NAME)

    # row and rails
    row_frame(cell, WIDTH, HEIGHT)

    # diffusion
    rectangle(cell, "diff", DIFFUSION[0], N_BAND[0], DIFFUSION[1], N_BAND[1])
    rectangle(cell, "diff", DIFFUSION[0], P_BAND[0], DIFFUSION[1], P_BAND[1])

    # gates, each with its pad on its left in the channel
    for gate, pad_left in ((GATE_B, 120), (GATE_A, 960)):
        rectangle(cell, "poly", gate[0], N_BAND[0] - 130, gate[1], P_BAND[1] + 130)
        rectangle(cell, "poly", pad_left, 995, gate[0], 1325)
    rectangle(cell, "npc", 0, 975, WIDTH, 1345)
    contacts(cell, 170, [1075])
    contacts(cell, 1040, [1075])
    rectangle(cell, "li1", 140, 995, 340, 1325)
    rectangle(cell, "li1", 1010, 995, 1210, 1325)

    # VGND to the left N contact, VPWR to the middle P contact
    contacts(cell, CONTACT_LEFT[0], [295])
    rectangle(cell, "li1", CONTACT_LEFT[0], 0, CONTACT_LEFT[1], 545)
    contacts(cell, MIDDLE[0], [1575, 1915, 2255])
    rectangle(cell, "li1", MIDDLE[0], 1495, MIDDLE[1], HEIGHT)

    # Y on both outer P contacts and the right N contact
    contacts(cell, CONTACT_LEFT[0], [1575, 2215])
    rectangle(cell, "li1", CONTACT_LEFT[0], 1495, CONTACT_LEFT[1], 2465)
    contacts(cell, CONTACT_RIGHT[0], [335, 675, 1575, 2215])
    rectangle(cell, "li1", CONTACT_RIGHT[0], 255, CONTACT_RIGHT[1], 2465)
    for left, right in (CONTACT_LEFT, CONTACT_RIGHT):
        rectangle(cell, "mcon", left, 1785, right, 1955)
    rectangle(cell, "met1", CONTACT_LEFT[0] - 60, 1755, CONTACT_RIGHT[1] + 60, 1985)

    # pins
    pin(cell, "A", "li1", 1150, 1190, (1010, 995, 1210, 1325))
    pin(cell, "B", "li1", 230, 1190, (140, 995, 340, 1325))
    pin(cell, "Y", "li1", 1610, 1190, (CONTACT_RIGHT[0], 255, CONTACT_RIGHT[1], 2465))
    supply_pins(cell, WIDTH, HEIGHT)

    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw.py OUTPUT.gds")
    draw(sys.argv[1])
