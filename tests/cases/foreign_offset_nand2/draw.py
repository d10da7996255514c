import sys
from pathlib import Path

import gdstk

# the layer numbers and shape helpers that the foreign cases share
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from foreign_layout import pin, rectangle, row_frame, supply_pins  # noqa: E402

NAME = "sky130_gt_sc_gt9__foreign_offset_nand2"
WIDTH = 3220
HEIGHT = 2720

N_BAND = (235, 885)
P_BAND = (1485, 2485)
# licon columns and gates in nm, left to right
CONTACTS = {"c0": 175, "c1": 635, "c2": 1095, "c3": 1780, "c4": 2240, "c5": 2465}
GATE_A1 = 415
GATE_B1 = 875
GATE_B2_N = 1335
GATE_B2_P = 1510
GATE_A2_P = 2020
GATE_A2_N = 2245
# pads in the channel, each licon's bottom edge and its left edge
PAD_Y = 1075
PAD_A1 = 200
PAD_B = 1095
PAD_A2 = 2120
# licon rows, each licon's bottom edge: three in the P band for a rail, two for Y, and one or two in the N band
P_RAIL_ROWS = (1575, 1915, 2255)
P_ROWS = (1575, 1915)
N_ROWS = (335, 675)
N_LOW_ROW = (335,)
# met1 straps of Y, each through mcons at this y of their bottom edge
Y_LOW = 415
Y_HIGH = 1915



def contact(cell, name, rows, li1_bottom, li1_top):
    """A column of licons under one li1 strip."""
    left = CONTACTS[name]
    for bottom in rows:
        rectangle(cell, "licon", left, bottom, left + 170, bottom + 170)
    rectangle(cell, "li1", left, li1_bottom, left + 170, li1_top)


def mcon(cell, left, bottom):
    rectangle(cell, "mcon", left, bottom, left + 170, bottom + 170)


def pad(cell, left):
    """A poly contact in the channel with its li1, its poly the caller's."""
    rectangle(cell, "licon", left, PAD_Y, left + 170, PAD_Y + 170)
    rectangle(cell, "li1", left, PAD_Y - 80, left + 170, PAD_Y + 250)


def draw(path):
    """A two-input NAND of two fingers an input in the gt9 row, in the kit's manner of offset gates.

    The first fingers of A and B are straight poly lines through both bands. The second B finger of the N band
    stands left of the second B finger of the P band, and the second A finger of the P band left of that of the N
    band, so that neither pair overlaps in x and each pair is joined by a poly jog in the channel. The N stacks
    have no contact on their middle nodes, and met1 straps join the output's contacts.
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(NAME)

    # row and rails
    row_frame(cell, WIDTH, HEIGHT)
    rectangle(cell, "npc", 0, 975, WIDTH, 1345)

    # diffusion, 40 nm past the outer licons, and 60 nm at the N band's right end, where its top licon is 40 nm in
    rectangle(cell, "diff", CONTACTS["c0"] - 40, P_BAND[0], CONTACTS["c4"] + 210, P_BAND[1])
    rectangle(cell, "diff", CONTACTS["c0"] - 40, N_BAND[0], CONTACTS["c5"] + 230, N_BAND[1])

    # straight gates of A1 and B1
    for left in (GATE_A1, GATE_B1):
        rectangle(cell, "poly", left, N_BAND[0] - 130, left + 150, P_BAND[1] + 130)
    # offset gates, each pair joined by a jog as tall as a pad's poly
    jog = (PAD_Y - 50, PAD_Y + 220)
    for n_left, p_left in ((GATE_B2_N, GATE_B2_P), (GATE_A2_N, GATE_A2_P)):
        rectangle(cell, "poly", n_left, N_BAND[0] - 130, n_left + 150, jog[1])
        rectangle(cell, "poly", p_left, jog[0], p_left + 150, P_BAND[1] + 130)
        rectangle(cell, "poly", min(n_left, p_left), jog[0], max(n_left, p_left) + 150, jog[1])
    # pads: A1's left of its gate, B's between B1 and the B jog, A2's on the A jog
    rectangle(cell, "poly", PAD_A1 - 80, jog[0], GATE_A1 + 150, jog[1])
    rectangle(cell, "poly", GATE_B1, jog[0], GATE_B2_N + 150, jog[1])
    for left in (PAD_A1, PAD_B, PAD_A2):
        pad(cell, left)

    # rails' contacts: VPWR at c0, c2 and c4, VGND at c2
    for name in ("c0", "c2", "c4"):
        contact(cell, name, P_RAIL_ROWS, P_RAIL_ROWS[0] - 80, HEIGHT)
    contact(cell, "c2", N_LOW_ROW, 0, N_LOW_ROW[0] + 250)

    # Y: P contacts at c1 and c3, N contacts at c0 and c5; c1's strip runs down across the channel to the N band
    contact(cell, "c1", P_ROWS, Y_LOW - 80, P_ROWS[-1] + 250)
    contact(cell, "c3", P_ROWS, P_ROWS[0] - 80, P_ROWS[-1] + 250)
    contact(cell, "c0", N_LOW_ROW, N_LOW_ROW[0] - 80, Y_LOW + 170)
    contact(cell, "c5", N_ROWS, N_ROWS[0] - 80, N_ROWS[-1] + 250)
    for name in ("c0", "c1", "c5"):
        mcon(cell, CONTACTS[name], Y_LOW)
    rectangle(cell, "met1", CONTACTS["c0"] - 60, Y_LOW - 30, CONTACTS["c5"] + 230, Y_LOW + 200)
    for name in ("c1", "c3"):
        mcon(cell, CONTACTS[name], Y_HIGH)
    rectangle(cell, "met1", CONTACTS["c1"] - 60, Y_HIGH - 30, CONTACTS["c3"] + 230, Y_HIGH + 200)

    # A: the two pads joined on met1
    for left in (PAD_A1, PAD_A2):
        mcon(cell, left, PAD_Y)
    rectangle(cell, "met1", PAD_A1 - 60, PAD_Y - 30, PAD_A2 + 230, PAD_Y + 200)

    # pins
    pin(cell, "A", "li1", PAD_A1 + 85, PAD_Y + 85, (PAD_A1, PAD_Y - 80, PAD_A1 + 170, PAD_Y + 250))
    pin(cell, "B", "li1", PAD_B + 85, PAD_Y + 85, (PAD_B, PAD_Y - 80, PAD_B + 170, PAD_Y + 250))
    c1 = CONTACTS["c1"]
    pin(cell, "Y", "li1", c1 + 85, PAD_Y + 85, (c1, Y_LOW - 80, c1 + 170, P_ROWS[-1] + 250))
    supply_pins(cell, WIDTH, HEIGHT)

    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw.py OUTPUT.gds")
    draw(sys.argv[1])
