Reader and retargeter
=====================

Every gt12 cell is made from its gt9 layout. ``glidetrack retarget`` reads the gt9 GDS back into a
device plan, and the generator draws that plan again in the gt12 template. The reader never opens the
plan that the layout was drawn from, so the same command serves layouts that glidetrack did not draw.

.. code-block:: none

   build/venv/bin/glidetrack retarget build/gds/gt9/sky130_gt_sc_gt9__inv_1.gds --to gt12

The command writes ``build/gds/gt12/sky130_gt_sc_gt12__inv_1.gds`` and its ``.mag``. The Makefile
makes every gt12 layout this way, so gt12 has no plans. The gt12 schematics are written from the
circuit, as before, and LVS compares each retargeted layout with its own schematic.

Reading a layout
----------------

The reader opens the GDS with klayout.db and takes its one top cell. The cell name gives the library and
the short name (``sky130_gt_sc_LIBRARY__CELL``), and the boundary layer gives the size. Nets are traced
through diffusion, poly and tap, licon, li1, mcon, met1, via and met2, and take their names from the
labels on li1, met1 and met2. A net with no label is named ``net1``, ``net2`` and so on.

.. list-table::
   :header-rows: 1

   * - Plan item
     - Recovered from
   * - Gate
     - each rectangle of poly over diffusion
   * - Device type
     - psdm or nsdm over the gate, and hvtp for the hvt PMOS
   * - Width and length
     - the gate's height and width
   * - Source and drain
     - the diffusion on the gate's left and right, and the nets that reach it
   * - Fingers
     - neighbouring gates of one diffusion with the same net, size and type, whose terminals alternate
   * - Device order
     - x, within each band
   * - Strips and gate columns of a one-row cell
     - each band's diffusion strips in x order, and a P and an N gate that overlap in x as one
       column, whether their poly is one line or cut in the channel
   * - N device position in a two-row cell
     - the P gate on the same poly line, or else the nearest free P gate of the same net
   * - Body
     - the label on the n-well (VPB) or the p-well (VNB)
   * - Pins
     - li1 labels with a pin shape under them
   * - Ports
     - the pins and the supply labels, in the kit's order: inputs, supplies, outputs, each by name
   * - Inner labels
     - labels of nets that are not ports, kept under ``labels`` in the plan
   * - Terminals without a contact
     - diffusion that no licon reaches, kept under ``uncontacted`` in the plan
   * - Taps
     - tap under psdm (tied to VGND) or nsdm (tied to VPWR)

A one-row cell is drawn again from its strips and gate columns as read, so every gate keeps its
column, its neighbours and its contacts, and only the template's heights and the compactor's x
positions change (Gate generator and channel router). A sleep device of a one-row cell grows in its
strips as in its plan.

The schematic is read for one thing only, the sleep role. A device whose line carries a comment
``role=sleep`` (after ``$`` or ``;``) is matched to a recovered device by its gate, source and drain.
A net that the layout labels must match by name, and a net that it does not label matches any net
without a label. A sleep device that matches no device, or more than one, is refused. By default
``retarget`` reads ``cells/CELL/SOURCE.spice`` where it exists, and ``--schematic`` names another file.

Inner labels and uncontacted terminals are written back by the generator. A plan's ``labels`` puts a
label with no pin shape on the first li1 of each net it lists, and its ``uncontacted`` draws the
diffusion of each net it lists with no contact. A bench can then probe a retargeted cell at the same
names, and a layout fault that removes a contact survives retargeting (Design review of the
architecture, finding 16).

Refusals
--------

The reader refuses a layout with one line that names the file and the cause. The command exits 1.

.. list-table::
   :header-rows: 1

   * - Cause
     - Test in ``tests/test_retarget.py``
   * - No such file, or a file that is no layout
     - ``test_reading_a_missing_layout_fails``, ``test_a_file_that_is_no_layout_is_refused``
   * - No top cell, or more than one
     - ``test_a_layout_with_no_top_cell_is_refused``
   * - A gate with no diffusion on one side
     - ``test_a_gate_with_no_diffusion_on_one_side_is_refused``
   * - One shape with labels of two nets
     - ``test_one_shape_with_labels_of_two_nets_is_refused``
   * - A shape on a layer that the reader does not know
     - ``test_a_shape_on_an_unknown_layer_is_refused``
   * - Two labels of different nets on one net
     - ``test_two_labels_on_one_net_are_refused``
   * - A contact that does not join one shape below to one above
     - ``test_a_contact_on_nothing_is_refused``
   * - A gate that is not a rectangle, or lies in both implants or none
     - none yet
   * - An N gate with no free P gate of its net to stand under
     - none yet

A gate whose diffusion stops at its poly has no terminal on that side, and is refused as garbled. A
terminal that has diffusion but no contact is a legal layout (a series stack, or the contact removed by a
fault), and is kept as an uncontacted net.

Drawing in the target template
------------------------------

The recovered plan is drawn by the same generator as a gt9 plan. Each device keeps its order and finger
count. A logic device keeps its width, and one wider than its band in the target template is refused. A
sleep device grows to the height of its band, so the switch devices get wider.

Shapes of one net in neighbouring columns
-----------------------------------------

The kit draws some gates without lining them up in x, so a P gate and an N gate of one net may be read
as a lone P column and a lone N column side by side. The compactor lets the pads of one net, their li1
and their mcon covers come as near to each other as it likes, and in the target template such columns
may then end up closer than the spacing rule of their layer without touching. The generator closes these
gaps on li1, poly and met1 after placement.

.. list-table::
   :header-rows: 1

   * - Two shapes of one net nearer than their spacing
     - What the generator does
   * - facing each other across at least the layer's width
     - fills the gap at the height or width that the two share
   * - facing across less than the layer's width, or only corner to corner
     - keeps them the spacing apart, the later column to the right, and places the row again, at most 20
       times (``SPACING_LIMIT`` in ``glidetrack/gates.py``)

A fill that would come nearer than its spacing to a shape of another net is refused with an error that
names the net, and no layout is written. A layer with no spacing row in the rule table is left as drawn,
so the poly2_dropped fault still reaches drc. Two further rules keep a retargeted row clean. A channel
track wire ends inside the li1 or the mcon cover of its end columns, which a leaning pad moves off the
column's centre, and no longer reaches past it toward a contact of another net. A gate column under
which a strip only passes stays between that strip's own gates, so that the narrow passing diffusion
reaches past neither.

The psdm notches under pads are drawn with stepped tops (Gate generator and channel router, Pads and
implants), so that a merged notch under a pad beside a narrow device no longer reaches into the wider
diffusion next to it. Before this, a P contact of such a diffusion could lie partly outside psdm, which
Magic reports as a P-diffusion contact narrower than licon.1.

Two-row cells
-------------

The always-on cells, trimode_hdr_1 and trimode_hdr_4, are two rows high. The reader takes a layout as a
two-row cell when a met1 rail runs across its whole width at half its height. Its rails must then carry
VGND, VPWR and VGND from the bottom. Row 0 lies below the middle rail and row 1 above it, mirrored, so the
bands are N, P, P and N from the bottom. The recovered plan has ``rows = 2`` and ``domain = "always-on"``.

.. list-table::
   :header-rows: 1

   * - Plan item
     - Recovered from
   * - Row
     - a gate below the middle rail is in row 0, and a gate above it in row 1
   * - Merged band
     - a P gate whose diffusion runs across the middle rail, listed as row 0
   * - Device order
     - x, within each band of each row; the plan lists row 0, then row 1, then the merged band
   * - N device position
     - a P gate of the same row, found as in a one-row cell
   * - Body
     - VDD for P devices, from the island's label, and VGND for N devices
   * - Taps
     - a tap inside the island ties VDD, and a tap outside it ties the p-well to VGND

The n-well is one island labelled VDD. The VDD net must reach met2, where the cell's VDD pin runs along the
middle rail, and a tap of the island must tie VDD. A two-row cell has no VPB or VNB, so its p-well carries
no label and the body of its N devices is the net of the p-well's tap, which must be VGND. Inner labels
such as GS and N, and terminals with no contact, are kept as in a one-row cell.

In the target template a sleep device of the merged band grows to the height of the target's merged band,
which holds both P bands and the middle rail (2.47 um in gt9 and 4.27 um in gt12). The generator draws
every merged-band device across the whole band, so a merged-band device that the schematic does not mark
``role=sleep`` is refused where the two heights differ. The command reads ``cells/CELL/gt9.spice`` by
default, which marks MS.

.. list-table::
   :header-rows: 1

   * - Cause of a refusal
     - Test in ``tests/test_two_row.py``
   * - An N gate across the middle rail
     - ``test_an_n_gate_across_the_middle_rail_is_refused``
   * - Rails other than VGND, VPWR and VGND
     - ``test_a_middle_rail_of_another_net_is_refused``
   * - An n-well that is not one island labelled VDD
     - ``test_an_island_labelled_vpb_is_refused``, ``test_a_second_n_well_is_refused``
   * - A VDD net with no met2
     - ``test_a_vdd_net_with_no_met2_is_refused``
   * - An island or p-well that no tap ties to VDD or VGND
     - ``test_a_well_with_no_tap_is_refused``
   * - An N gate whose net has P gates only in the other row
     - ``test_an_n_gate_whose_net_has_p_gates_only_in_the_other_row_is_refused``
   * - A merged-band device with no sleep role whose band changes height
     - ``test_a_merged_device_with_no_sleep_role_is_refused_where_its_band_grows``

``tests/test_two_row.py`` draws both headers in gt9 and requires that each reads back as its plan, that the
recovered plan loads as a plan file, and that a gt9 to gt9 retarget gives the same geometry and labels. It
retargets each header to gt12 and reads the result back as the same plan with the taller MS. It also draws
trimode_hdr_1 with MD1's VPWR-side contact removed, as the md1_contact fault does, and requires that the
uncontacted terminal and the GS and N labels survive the retarget to gt12. The gt12 layouts of both headers
made by ``make`` pass ``signoff run signoff/gt12.toml --only drc,lvs``, and the width report lists both.

Two further always-on cells are test cases. ``always_on_buffer`` holds an inverter in each row, so its
middle net is a drain in row 0 and only a gate in row 1, and ``always_on_fanout`` drives a gate in each
row from one input. The round trip covers both. ``tests/cases/router_signoff/check`` draws both in gt9,
retargets them to gt12 and judges the four layouts in signoff's drc, lvs and abutment in CI (Gate
generator and channel router, Sign-off of the test cases). At commit e8adf75 all four pass drc and lvs.

Round trip
----------

``tests/test_retarget.py`` draws inv_1, tap_1 and every plan under ``tests/cases`` that the generator
can draw in gt9 (all but ``router_interleaved``, which is kept as a case that the router refuses), reads each
layout back and compares the recovered plan with the plan it was drawn from. Devices are compared in
order with their type, fingers, width, length and body, N devices with the P gate they stand under, and
nets by name where the plan names them as ports or labels and by place elsewhere. The same test retargets
each gt9 layout to gt9 and requires the same geometry on every layer and the same labels.

The width of each cell before and after retargeting is in the width report, ``doc/width_report.rst``,
which ``make`` writes to ``build/width_report.rst`` and signoff's rebuilt check compares with the
committed copy. Its misses are on the pending list.

A layout that the generator did not draw
----------------------------------------

``tests/cases/foreign_nand2/draw.py`` is a gdstk script that draws a two-input NAND in gt9 without the generator, in
an arrangement that the generator would not pick. Its P devices stand in the order B, A with VPWR in
the middle, the middle node of its N stack has no contact, the gate contact of B runs under the
contact column of the output, and the two output contacts of the P band meet only on met1. It is
1.84 um (four sites) wide and passes signoff's drc and lvs in gt9.

``tests/cases/router_signoff/check`` draws it, retargets it to gt12 and judges it in both libraries
beside tap_1 (Gate generator and channel router, Sign-off of the test cases). At commit e8adf75 it passes
drc, lvs and abutment in both. An earlier check of the gt12 layout alone gave the following at commit
0c2414e.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - gt12 width
     - 1.84 um (four sites), as in gt9
   * - drc (KLayout deck and Magic's full rules)
     - no violation in either cell
   * - lvs
     - 4 devices and 7 ports match, port order as configured

The gt12 cell is drawn from the strips and columns read from the script's layout, each gate with a pad
of its own.

``tests/cases/foreign_offset_nand2/draw.py`` draws a two-input NAND of two fingers an input, 3.22 um (seven
sites) wide, in the kit's manner of offset gates. The first fingers of A and B are straight poly lines
through both bands. The second B finger of the N band stands left of the second B finger of the P band, and
the second A finger of the P band left of that of the N band, each pair joined by a poly jog in the channel.
The reader takes it as the columns A, B, lone N B, lone P B, lone P A and lone N A. The runs below were
made by a script of the case, which drew it, retargeted it to gt12 and ran ``signoff run --only drc,lvs``
on scratch configurations of both layouts. That script was replaced by the check of the drawn cases, which
judges the case in drc, lvs and abutment in both libraries in CI.

.. list-table::
   :header-rows: 1

   * - Run of the check
     - gt9 layout
     - gt12 retarget
   * - on a copy of cbebbbd with the case's three files added
     - drc and lvs clean
     - lvs clean, and drc fails poly.2 (pads of B 0.01 um apart), li.3 (an li1 track of B 0.16 um from
       a contact of Y) and m1.2 (mcon covers of A 0.07 um apart)
   * - at 1a81372
     - drc and lvs clean
     - drc and lvs clean
   * - at b6cd857
     - drc and lvs clean
     - drc and lvs clean

The gt12 retarget was 3.68 um wide in the first two runs, one site wider than the gt9 layout. The gt9
layout joins each offset pair by a jog with one pad, where the retarget draws each gate as a lone column
with a pad of its own. The compactor's longest path ran through the pads of A. Both of them join the met1
track of A at y = 1.19 um by an mcon, and two mcons in neighbouring columns were kept ct.2 apart whatever
their net, so the lone N gate of A stood 0.54 um right of the lone P gate. The li1 of the two pads
overlaps, so one mcon joins both to the track, and the generator now leaves out the second (Gate
generator and channel router, Channel router). At b6cd857 the retarget is 3.22 um wide, as wide as the gt9
layout, and the width report no longer lists the case as a miss.

``tests/test_foreign.py`` requires of the gt12 retarget of both foreign cases that no two
shapes of one net on poly, li1, met1 or met2 leave a gap or notch narrower than the layer's spacing row in
``rules/sky130.toml``, that every licon is whole, and that every track wire ends inside its end columns.
It requires of the offset NAND2 that its gt12 retarget is no wider than its gt9 layout.

The kit's own cells
-------------------

``tests/test_kit_cells.py`` copies twenty-one of the kit's sky130_fd_sc_hd cells from the kit's GDS under
``$PDK_ROOT``, each flat under a glidetrack name, and reads them back. Nothing of them is committed. For
each cell that is read, the recovered devices are compared with the kit's CDL by model, width, length
and gate net, one entry per finger. The CDL's special_nfet_01v8 is drawn as a plain nfet_01v8 and is
compared as one. The test then retargets each cell to gt12, and requires of the gt12 layout that every
licon is a whole square of licon.1's width, wholly on its diffusion, tap or poly and wholly in one implant,
that no two shapes of one net come nearer than their spacing, and that npc keeps licon.4 from every licon
on diffusion or tap, measured corner to corner as the kit's deck measures it.

.. list-table::
   :header-rows: 1

   * - Result
     - Cells
   * - Read, devices equal to the CDL, retargeted to gt12, and the gt12 layout read back with the
       kit's devices
     - inv_1, inv_2, clkinv_1, buf_1, nor2_1, nand2_1, nand3_1, nand4_1, nor3_1, o21ai_0, a21oi_1,
       a21o_1, a22oi_1, and2_1, or2_1, xor2_1, mux2i_1, einvp_1, dfxtp_1, mux4_2
   * - Refused by the reader
     - conb_1, which holds a poly resistor on a layer the reader does not know

A one-row layout is read as strips and gate columns, and a P gate and an N gate that overlap in x are
one column whatever their nets, so einvp_1's enable NMOS is read as the lower half of a split column.
The reader takes supply labels with pin shapes on li1, which the kit draws, as supplies and not as
signal pins. conb_1 is a listed miss of the test (xfail). mux4_2 is in the list because its gt12 layout
had P contacts cut by a merged psdm notch, which the stepped notches now keep whole.

``tests/cases/kit_cells/check`` retargets the same cells to gt12 and runs signoff's drc and lvs on them
beside tap_1, in a scratch configuration of kind cells. The schematic of each is the kit's CDL of the
cell under its gt12 name, with its devices as they are, since none is a sleep device. ``make check``
runs it, and ``tests/cases/verdicts.py`` judges its report against the expected misses of
``tests/cases/kit_cells/misses.toml``.

.. list-table::
   :header-rows: 1

   * - Run of the check
     - Result
   * - at commit e8adf75, nineteen cells
     - All pass lvs. einvp_1 fails drc poly.2, its two pads of TE 0.18 um apart and not merged, and
       mux2i_1 fails m1.2 and met1.2, a notch of 0.07 um in the met1 of one inner net.
   * - after the joining of shapes of one net and the logic part of the bands, twenty cells with mux4_2
     - All pass lvs. mux4_2 fails drc licon.4, a joining rectangle of two pads' npc 0.089 um from a P
       contact.
   * - at commit b6cd857
     - All twenty pass drc and lvs, and the list of expected misses is empty.
