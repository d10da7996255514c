Row templates
=============

A template fixes everything that two abutting cells must agree on. The generator reads the row from
``templates/NAME.toml`` and nothing else, and derives the bands from the rule table in
``rules/sky130.toml``. Two templates exist. ``gt9`` is the source template, 2.72 um high, whose edges
match the kit's sky130_fd_sc_hd cells so that its cells abut them. ``gt12`` is the target template,
12 tracks of 0.34 um and 4.08 um high, on a site of its own.

All heights below are measured from the VGND edge of the row, in um. The row above is flipped, so
every number also holds mirrored about the VPWR edge.

Row and site
------------

.. list-table::
   :header-rows: 1

   * - Item
     - gt9
     - gt12
   * - Row height
     - 2.72 (8 tracks)
     - 4.08 (12 tracks)
   * - Site
     - unithd, the kit's, 0.46 x 2.72
     - gt12site, 0.46 x 4.08, SYMMETRY Y, in ``lef/gt12_site.lef``
   * - Two-row cell height
     - 5.44
     - 8.16
   * - Rails
     - met1 0.48 and li1 0.17, centred on each row edge, mcon every 0.46 from x = 0.23
     - same
   * - Pin tracks
     - li1, x = 0.23 + 0.46 k, y = 0.17 + 0.34 k
     - same
   * - Tap policy
     - tap_1 at most every 30 um of row
     - same

Bands
-----

Each row holds an N band above the VGND edge, a channel, and a P band below the VPWR edge. A gate's
poly runs 0.13 past its diffusion (poly.8) and must keep 0.105 from the row edge, half of poly.2, so
that the flipped row's poly keeps the full spacing. That puts the outer edge of each band 0.235 from
the row edge. The band heights are the template's own choice. The channel between them must hold a
poly contact with 0.19 to diffusion on each side (licon.14), which takes 0.55.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule or origin
     - gt9
     - gt12
   * - N band
     - 0.235 from VGND, height from the template
     - 0.235 to 0.885
     - 0.235 to 1.235
   * - Channel contact centre
     - template, 0.19 from both bands (licon.14)
     - 1.16
     - 1.53
   * - P band
     - 0.235 from VPWR, height from the template
     - 1.485 to 2.485
     - 1.945 to 3.845
   * - Height budget
     - 2 x 0.235 + N + 0.55 + P
     - 2.67 of 2.72
     - 3.92 of 4.08
   * - Contacts of other nets than the rail
     - 0.335 from the rail centre (li1 rail, li.3, li.5)
     - P contacts up to 2.385
     - P contacts up to 3.745
   * - met1 tracks over the N band
     - 0.495 from the rail centre (half rail, m1.2, half an mcon and m1.4)
     - 0.51, 0.85
     - 0.51, 0.85, 1.19
   * - met1 tracks over the P band
     - same
     - 1.53, 1.87, 2.21
     - 2.21, 2.55, 2.89, 3.23, 3.57

A logic device keeps its width in both templates. In a one-row cell a device narrower than the logic
part of its band sits against the rail side of that part, so the channel widens by the difference (Gate
generator and channel router). The logic part is the whole band in gt9. In gt12 it is the 0.65 um of
the N band and the 1.0 um of the P band next to the channel, as tall as gt9's bands, from 0.585 to
1.235 and from 1.945 to 2.945, so that a retargeted gate's poly crosses a channel about as tall as in
gt9. Where a cell can only be drawn, or is drawn narrower, with its devices against the rail side of
the whole bands, it is drawn so. In the two-row always-on cells a device sits at the channel side of
its band, so that drains reach the channel with the least li1.

A sleep device grows to the height of its band. In a two-row always-on cell its finger runs across both
P bands and the middle VPWR rail, from the lower row's P band bottom to its mirror in the upper row.
That finger is 2.47 um in gt9 (1.485 to 3.955) and 4.27 um in gt12 (1.945 to 6.215). The gt12
schematic of each header uses the 4.27 um finger.

Wells and implants
------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Rule or origin
     - gt9
     - gt12
   * - Gated n-well
     - bottom 0.18 below the P band (difftap.8), 0.34 above the N band at least (difftap.9)
     - 1.305 to 0.19 past VPWR, 0.19 past each side, as the kit's hd cells
     - 1.765 to 0.19 past VPWR, 0.19 past each side
   * - Always-on island inset
     - nwell.2a (1.27) plus the neighbour's overhang (0.19)
     - 1.46
     - 1.46
   * - nsdm
     - 0.125 past the N band (nsd.5a), to 0.19 past VGND
     - up to 1.015
     - up to 1.36
   * - psdm
     - 0.125 past the P band (psd.5a), 0.11 from the channel contact (licon.9); a one-row cell cuts a
       notch under each poly licon nearer than licon.9
     - from 1.355
     - from 1.82
   * - hvtp
     - 0.18 past the P band at least (hvtp.4), up to the VPWR edge
     - from 1.25
     - from 1.715

The gated n-well is biased at VPWR through tap_1 and never reaches real VDD (Design review of the
architecture, finding 1). The gt12 well keeps the side and top overhang of gt9, so that a tap at the end
of a row still encloses its n-tap by 0.18 (difftap.10).

A tap cell keeps the row's implants continuous. It holds a p-tap under psdm and an n-tap under nsdm, and
the strips of the other implant that remain at each rail are exactly one least width (nsd.1, psd.1)
tall. Its psdm ends 0.38 below the row's psdm and its nsdm starts 0.38 above the row's nsdm, so that
each implant keeps its spacing (nsd.2, psd.2) to the same implant in the neighbouring cell.

.. list-table::
   :header-rows: 1

   * - Tap implant
     - gt9
     - gt12
   * - nsdm at VGND
     - -0.19 to 0.19
     - -0.19 to 0.19
   * - psdm around the p-tap
     - 0.19 to 0.975
     - 0.19 to 1.44
   * - nsdm around the n-tap
     - 1.395 to 2.53
     - 1.74 to 3.89
   * - psdm at VPWR
     - 2.53 to 2.91
     - 3.89 to 4.27

Two-row always-on cells
-----------------------

An always-on cell is two rows high, with rails VGND, VPWR and VGND. The lower row is drawn as a one-row
cell and the upper row is the same frame mirrored about the middle VPWR rail. The two P bands and the
middle rail form the merged band, where a sleep device runs as one diffusion from the lower P band's
bottom to its mirror. Every PMOS device of the cell sits in one n-well island that reaches across the
middle rail and is tied to VDD inside the cell. NMOS devices and the p-well tie stay outside it.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule or origin
     - gt9
     - gt12
   * - Cell height
     - two rows
     - 5.44
     - 8.16
   * - Island, x
     - 1.46 from each side (nwell.2a beside a neighbour's well 0.19 past the edge)
     - 1.46 to width - 1.46
     - 1.46 to width - 1.46
   * - Island, y
     - the gated well's bottom and its mirror
     - 1.305 to 4.135
     - 1.765 to 6.395
   * - P diffusion and n-tap, x
     - 0.18 inside the island (difftap.8, difftap.10)
     - 1.64 from each side at least
     - 1.64 from each side at least
   * - Merged band
     - lower P band bottom to its mirror
     - 1.485 to 3.955
     - 1.945 to 6.215
   * - VDD pin
     - met2 along the middle rail, 0.48 tall, at least 0.07 from every edge
     - y 2.48 to 2.96
     - y 3.84 to 4.32
   * - VDD landings
     - mcon, met1, via and met2 on the met1 track of the P band next to the middle rail
     - y 2.21 and 3.23
     - y 3.57 and 4.59

Real VDD never runs on a rail. Each VDD contact and the island's n-tap land on met2 through a via,
and met2 drops from each landing to the pin along the middle rail, so the LEF gives the pin on met1
and met2 and the island under PIN VDD. A VDD contact of the merged band has one li1 strip on each
side of the middle rail's li1 and one landing on each. A net that both rows carry, other than a
supply, crosses the middle rail in li1 at a contact column that each row draws at the same x, and the
rail's li1 leaves a gap there. A row that has no P contact of that net, where the net is only a gate
or an N terminal, carries it up from its channel track in a strip of li1 of its own. The VPWR rail's met1 stays whole.

The tap column of an always-on cell holds a p-tap to VGND in each N band and an n-tap to VDD in each P
band, with the implants of a tap cell cut into the row's own. It stands first inside the island.

A gated row's n-well ends at each always-on cell, and a well without a tap breaks nwell.4. The library
therefore places tap_1 against both sides of every always-on cell, as the block flow does.

Budget check
------------

The loader refuses a template whose bands, channel, well edge, implants, hvtp or tap implants do not
fit under the rule table, and names the budget that failed. A row one track shorter than gt9 or gt12,
with the same bands, is refused by the height budget, and an island one grid step nearer the side
than nwell.2a allows, or a VDD pin with no distance from the edge, is refused too
(``tests/test_template.py``).

Each template gives its number of tracks as ``tracks``, and the loader refuses a template whose tracks
of ``track_pitch`` do not make its height. It also refuses a key that no template holds, and a height,
pitch, band or width of zero or less, before any budget is worked out (``tests/test_bad_input.py``).

inv_1 width in gt9
------------------

inv_1 has one P finger of 1.0 um at 0.15 um length over one N finger of 0.42 um at 0.19 um length, on
one poly line. Its contact columns are the supplies' at the left and Y's at the right, whose li1 joins
the two drains across the channel. The pad of A sits on the gate beside Y's strip, so its li1 is as
narrow as its licon. Each pin's label stands one grid step inside its li1 on a pin track
(x = 0.23 + 0.46 n). From the left cell edge:

.. list-table::
   :header-rows: 1

   * - Step
     - Rule
     - um
   * - Cell edge to diffusion
     - difftap.3 / 2
     - 0.135
   * - Diffusion around the supply contact
     - licon.5a
     - 0.04
   * - The supply contact's li1
     - licon.1
     - 0.17
   * - To the li1 of A's pad, and half of it
     - li.3 + licon.1 / 2
     - 0.255
   * - Least x of the gate
     -
     - 0.60
   * - Gate, with the pin track at 0.69 one grid step inside the pad's li1
     - 0.69 - 0.085 + 0.005
     - 0.61
   * - Least x of the Y column, half the pad's li1, li.3, half Y's li1
     - 0.085 + li.3 + 0.085
     - 0.95
   * - Y column, with the pin track at 1.15 one grid step inside its li1
     - 1.15 - 0.085 + 0.005
     - 1.07
   * - Half the Y contact, diffusion around it, edge
     - licon.1 / 2 + licon.5a + difftap.3 / 2
     - 0.26
   * - Sum
     -
     - 1.33

The width rounds up to three sites, 1.38 um, as wide as the kit's inv_1. The N gate's length sets no
step of this path, since the supply contact's li1 and the pad's li1 hold the gate farther out than
licon.11 does, so a 0.15 um N gate gives the same width. ``tests/test_cells.py`` builds inv_1 and
compares the pin places, the diffusion's edge and the width with these numbers to the grid step, and
builds it again with a 0.15 um N gate.
