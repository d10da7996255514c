Gate generator and channel router
=================================

A one-row gated cell is drawn from its transistors. Where the plan lists no devices, they are read from
the cell's schematic ``cells/CELL/gt9.spice``, one finger to a line, and the plan keeps only the pins,
the labelled inner nets and an optional order hint. The two-row always-on cells are still drawn from
their device plans by the two-row model of the templates document.

.. code-block:: none

   name = "dff_1"
   domain = "gated"
   pins = ["CLK", "D", "Q"]
   labels = ["MB", "M", "SB", "S"]

The generator works in four steps. The order search arranges the fingers in strips and gate columns.
Each column becomes one compactor item with its gates, pads and contacts. The channel router puts the
nets that join columns on tracks and fixes how far each li1 strip reaches. The compactor then places the
items, and the track wires are drawn between them.

Strips and columns
------------------

Each band holds strips of diffusion. A strip runs node, gate, node and so on, each gate a finger whose
source and drain are its two neighbouring nodes. A node that joins exactly two fingers and nothing else is
drawn with no contact. Every other node has a contact column.

A strip's diffusion runs without a break from its first column to its last. Where a band ends one strip
and starts the next in the same gap, the contact column of the end stands left of that of the start, and
a P and an N node of one net share a column only where this order holds in both bands. The compactor
keeps the diffusions of two strips difftap.3 (0.27 um) apart in the order in which the strips start,
over the whole run of each, so a contact that falls inside another strip's run is refused as a positive
cycle instead of being drawn into it.

A gate column holds a P gate, an N gate or both.

.. list-table::
   :header-rows: 1

   * - Column
     - Gates
     - Poly and pads
   * - through
     - a P and an N gate of one net
     - one poly line from band to band, one pad in the channel
   * - split
     - a P and an N gate of two nets
     - the poly is cut in the channel, and each gate has its own pad against its own band
   * - lone
     - one gate
     - the poly ends at a pad against the gate's own band

A device narrower than its band is drawn against the rail side of the band, so the channel widens by
the difference. It moves toward the channel only as far as a contact of a net other than the rail's
needs to keep li.3 from the rail's li1. A split column is drawn only where both pads and their li1 fit
between the two diffusions. In gt9 that allows a P gate of up to 0.755 um over an N gate of 0.42 um,
and 0.525 um over 0.65 um. Everywhere else the two gates go in lone columns.

Each template also gives the logic part of each band, the part next to the channel in which one-row
cells draw their logic devices, and "band" above means that part. In gt9 it is the whole band. In gt12
it is as tall as gt9's bands (Row templates, Bands), since the taller gt12 bands are there for sleep
devices. Against the rail side of the whole gt12 band, a narrow device stood far from the channel, and
the poly of every through gate crossed the channel so widened, which gave the input of inv_1 more
wiring capacitance in gt12 than in gt9 (Studies, FO4 of inv_1). A device wider than the logic part
takes as much more of the band as it needs. Because the narrower channel holds fewer li1 tracks and
staggers fewer pads, a cell in a template whose logic part is not its whole band is drawn a second time
with its devices in the whole bands. That drawing is kept where only it can be drawn or where it is
narrower, and otherwise the first. Split columns are allowed as for the whole bands, and a split that
does not fit the logic part leaves the cell to the second drawing.

Device order
------------

``glidetrack/order.py`` finds each band's strips as trails through the band's diffusion graph, whose
nodes are nets and whose edges are fingers. Only trail sets with the fewest strips are tried. Candidates
come in a fixed order from a search of limited discrepancy, with the plan's hint first where it gives
one, and at most 32 candidates of each band are taken (``TRIES`` in ``glidetrack/order.py``). Each
pair of candidates is aligned into columns by dynamic programming, through columns being best, split
columns next and lone columns last. The arrangement with the least estimated width wins. The estimate
counts a gate pitch for each column and, in each gap, the larger of the P and N needs. These are 0.21 um
for a node without contact, 0.43 um for a contacted node and 0.9 um for a break between strips.

Pads and implants
-----------------

Every gate column carries its own pads, so no pad is searched for. A split or lone pad sits against its
band. Its licon keeps licon.14 from N diffusion, and licon.9 plus psd.5a (0.235 um) from P diffusion. A
through pad sits against the N or the P end of its range, whichever lies farther from the pads of the
gate column before it, so that neighbouring pads stagger. Each pad moves along x by as much as it is
wider than its gate, 0.09 um, away from a neighbour that it would crowd. A neighbouring gate column
always crowds, and a contact column crowds where it has li1 of another net at the pad's height. A
pad's li1 is narrow, a strip no wider than its licon that runs li.5 past it above and below, where that
keeps it nearer to the li1 of its neighbouring contact columns than a wide pad's would, as beside a
drain strip across the channel.

psdm is drawn as the template's band with a notch under each poly licon that comes within licon.9 of
it. Notches nearer than psd.2 to each other or to a cell edge are drawn as one, whose top steps with the
notches in it and takes the lower of two neighbouring tops between them. A notch under a pad beside a
narrow device therefore never reaches into the wider diffusion next to it, and psdm covers every P
contact whole. For the compactor, each
column carries psdm around its own P diffusion, so a pad of another column keeps licon.9 from it. A pad's
npc keeps licon.4 (0.09 um) from every licon on diffusion or tap of another column. The npc of two pads
nearer than npc.2 is drawn as one rectangle across both, so pads are not spaced for npc. The compactor
places the columns by each pad's own npc and does not see this rectangle, which covers the whole width of
both pads and the height between them. Where it would come nearer than licon.4 to a licon on diffusion,
the row is compacted again with the two pads npc.2 apart, so that no rectangle is needed. In the kit's
mux4_2 retargeted to gt12, the rectangle of two pads set corner to corner came 0.089 um from the P
contact beside the lower pad, and the cell keeps its width of 11.5 um with the pads spaced.

Every other layer keeps half its spacing from the sides of the cell, so that two cells of the library
abut cleanly. npc keeps the whole of npc.2 (0.27 um) from either side instead, because the kit's cells
draw their npc up to their sides at the height of their pads. Carrying a pad's npc to the side, as the
kit does, would cost no width, but two cells whose npc reaches the side at different heights would break
npc.1 or npc.2 where they abut. The margin widens pads_oai211 in gt9 by one site, to 3.68 um, and no
cell of the library. ``tests/test_npc_edge.py`` requires of the one-row library cells and of every
drawn case, in both templates, that no npc ends nearer than npc.2 to a side without reaching it.

Channel router
--------------

``glidetrack/channel.py`` routes one row. Its columns are the row's items in x order. Its tracks lie on
the pin y grid, clear of the rails. Each y holds an li1 track and a met1 track, six of each in gt9
(0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um). A net joins a met1 track by an mcon on its strip, and an li1
track by its strip reaching the track.

Nets are taken in left-edge order, each only when the nets that must lie above it are placed. The
vertical constraint graph has an edge wherever one net's strip lies above another's in a column. Among
the tracks a net may take, the router prefers the one that extends its strips least. Where the graph has
a cycle, a net is split by a dogleg at a column of its own between the columns where the cycle enters and
leaves it. Where no such column exists, as with two split columns side by side whose nets are swapped,
each net of the cycle forks into one wire above the others and one below them. The two wires are joined
at the net's own column whose strip reaches farthest, such as a drain strip across the channel. A net
that finds no track raises an error that names it, and no layout is written. The search counts its
tries and stops at 10000 (``ROUTE_LIMIT`` in ``glidetrack/gates.py``).

The router keeps li.3 between strips of different nets in a column and between an li1 track and every
strip in its span, and keeps mcons of two nets in one column 0.37 um apart. Two tracks of one net nearer
than that share one mcon under a met1 bar. The compactor keeps every other distance along x.

mcons of one net in different columns may come near each other. Where two of them on one track come nearer
than ct.2 (0.19 um) and the li1 under them overlaps, the later one is left out and the earlier joins both
columns to the track, as beside a lone P gate and a lone N gate of one input whose pads lean toward each
other. Any other two are kept ct.2 apart, and the row is compacted again.

Floorplan of dff_1
------------------

dff_1 is a master-slave flip-flop of clocked inverters. Two clock inverters make CLKN and CLKP from CLK.
The master's input stage and its feedback, and the slave's, each have a P stack and an N stack of two
gates, the outer gate on the data net and the inner gate on a clock. Q is driven by an output inverter
from S.

Each band holds three strips. The columns in x order are as follows, with the P net over the N net.

.. list-table::
   :header-rows: 1

   * - Strip
     - Gate columns
     - Contacts
   * - clock inverters
     - CLK, CLKN
     - CLKN and CLKP drains across the channel, VPWR and VGND between
   * - master
     - D, CLKP over CLKN, CLKN over CLKP, M, MB
     - MB and M drains across the channel, VPWR and VGND at both stacks
   * - slave and output
     - S, MB, CLKN over CLKP, CLKP over CLKN, S, SB
     - Q, SB and S drains across the channel, VPWR and VGND between

The four clocked stacks give four split columns, each of two 0.42 um devices. The nine other gate
columns are through columns. CLKN and CLKP each fork into two met1 wires, an upper one for the pads
against the P band and a lower one for the pads against the N band, joined at their drain strips. M runs on an li1 track in the channel, and MB, S and SB
on met1 tracks.

The width is budgeted from the columns and the rule table.

.. list-table::
   :header-rows: 1

   * - Item
     - Count
     - Each (um)
     - Total (um)
   * - contact column to gate column
     - 18
     - 0.215
     - 3.87
   * - gate to gate over a node without contact
     - 4
     - 0.36
     - 1.44
   * - break between strips
     - 2
     - 0.52
     - 1.04
   * - cell edge to the first and last contact
     - 2
     - 0.26
     - 0.52
   * - narrow li1 of a through pad beside a drain strip across the channel
     - 5
     - 0.125
     - 0.63
   * - wide li1 of a split pad beside a drain strip across the channel
     - 4
     - 0.205
     - 0.82
   * - pad poly beside the next gate over a node without contact
     - 4
     - 0.09
     - 0.36
   * - pin on the pin grid, half a pitch on average
     - 3
     - 0.23
     - 0.69
   * - budget
     -
     -
     - 9.37, or 21 sites (9.66 um)

The budget misses the aim of 1.25 times the width of the kit's dfxtp_1 (7.36 um), which is 9.20 um, by
one site. The pads, one or two in every gate column, cost 1.81 um of it. The drawn width is in the width
report. It is 10.12 um in gt9, 22 sites and 1.375 times dfxtp_1, one site over the budget. The mcon covers
of two nets on neighbouring tracks in neighbouring columns keep 0.43 um apart where the budget counted
0.215 um, and this happens four times. The miss is on the pending list (``glidetrack:cell:dff_1_width``).

Router cases
------------

``tests/cases`` holds five plans written for the router, each with its schematic. The unit tests draw
each in both templates. ``tests/cases/router_signoff/check``, which then judged these five alone in drc
between two tap_1 and in lvs, gave the following at commit 8573c04.

.. list-table::
   :header-rows: 1

   * - Case
     - gt9 (um)
     - gt12 (um)
     - drc
     - lvs
   * - router_tg_latch, a transmission-gate latch
     - 4.60
     - 4.60
     - pass in both
     - pass in both
   * - router_clocked_inverter
     - 2.76
     - 2.76
     - pass in both
     - pass in both
   * - router_majority, the carry of a full adder
     - 5.06
     - 4.14
     - pass in both
     - pass in both
   * - router_aoi211
     - 3.68
     - 3.22
     - pass in both
     - pass in both
   * - router_oai221
     - 5.52
     - 4.60
     - pass in both
     - pass in both

Sign-off of the test cases
--------------------------

``tests/cases/router_signoff/check`` judges every drawn case under ``tests/cases`` with signoff, in
both libraries, and ``make check`` runs it. A case is found by its files.

.. list-table::
   :header-rows: 1

   * - Kind
     - Files
     - gt9 layout
   * - gated one-row cell, such as the router and pads cases
     - ``plan.toml`` and ``gt9.spice``
     - drawn by the generator
   * - two-row always-on cell
     - ``plan.toml`` and ``schematic.spice``
     - drawn by the generator
   * - layout that the generator did not draw
     - ``draw.py`` and ``schematic.spice``
     - written by the script

Each gt9 layout is retargeted to gt12. The check writes each case's schematic under its cell name in
each library, taking a case's own ``gt12.spice`` where it has one, and a LEF of the cases, and runs
signoff in scratch configurations of kind cells that hold the cases with tap_1. One run in each library
judges drc, with each cell between taps, and lvs. Abutment is judged in batches, since signoff lays at
most 500 side-by-side junctions in a row height and samples beyond that. A batch holds two groups of the
one-row cases, tap_1 and every two-row case, so every two cases meet in some batch. In gt9, with the
kit's nand2_1, dfxtp_1 and fill_1 beside them, this gives three batches of up to 330 junctions, and gt12
needs one batch of 406. Each two-row case is also set between two tap_1 stacks with neighbours beyond
them, as ``tests/cases/header_between_taps`` sets the headers, for signoff's drc.

``tests/cases/verdicts.py`` reads each run's ``report.json`` and the list of expected misses,
``tests/cases/router_signoff/misses.toml``, whose rows give the case, the library, the failing item and
the reason. The check fails on a failure that the list does not name, on a listed miss that passes, on a
crash, a missing or garbled report or list, a case or check that the report leaves unjudged and an
abutment run that was sampled. An item of abutment names a row height and no cell, so it is charged to
every case of that height in its batch.

Run at commit e8adf75 with ``taskset -c 0,1 tests/cases/router_signoff/check``, the check took 84 s on
two cores and passed. All fifteen cases pass drc and lvs in both libraries and abutment in one-row rows.
The listed misses are these.

.. list-table::
   :header-rows: 1

   * - Case
     - Library
     - Item
     - Reason
   * - always_on_buffer, always_on_fanout
     - gt9
     - abutment:rows_5.44um/nwell.4
     - The check stacks one-row cells two high beside the two-row cell with no tap between, so their
       n-well holds no tap. Always-on cells stand between tap_1 stacks, and between them each case
       passes drc beside inv_1, tap_1, nand2_1, dfxtp_1 and fill_1.
   * - always_on_buffer, always_on_fanout
     - gt12
     - abutment:rows_8.16um/nwell.4
     - The same, with inv_1 and tap_1 beyond the taps.

Track count from the net spans
------------------------------

router_oai221 in gt9 has five routed nets. Their spans over the row's columns are B1 from 1 to 11, C1
from 1 to 9, N1 from 2 to 6, N2 from 0 to 8 and Y from 0 to 10. All five span column 6, so the density is
5 and no routing can use fewer than five tracks. The router used five met1 tracks, one net on each, so it
meets the bound. router_majority has a density of 4 and used five tracks, the fifth because its vertical
constraints stack five nets in one order. dff_1 has a density of 4 and uses seven wires on six y values,
since CLKN and CLKP each fork into two.

Refused input
-------------

``glidetrack build`` checks every device of the plan, or of the schematic where the plan lists none,
against the rule table and the template before it draws. A device narrower than the least transistor
width (difftap.2), shorter than the least poly width (poly.1a) or wider than its band is refused, and the
line names the plan or the schematic that gives the device. A plan that lists no devices, whose schematic
holds none either, is refused rather than drawn as a cell of no width. A plan whose name differs from its
folder is refused before its schematic is looked up by that name. A byte that is not UTF-8 in a plan, a
schematic, a template or the rule table is refused with the file and the line, and ``--output`` naming a
folder is refused before anything is written. Each refusal is one line, and the command exits 1. The
cases are in ``tests/test_bad_input.py``.
