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
column carries psdm around its own P diffusion, so a pad of another column keeps licon.9 from it. The npc
of two pads nearer than npc.2 is drawn as one rectangle across both, so pads are not spaced for npc.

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
each in both templates. ``tests/cases/router_signoff/check`` draws each in gt9, retargets it to gt12,
runs signoff's drc on it between two tap_1 and its lvs alone, each in a scratch configuration. It is not
part of CI. Its run at commit 8573c04 gave the following.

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

Track count from the net spans
------------------------------

router_oai221 in gt9 has five routed nets. Their spans over the row's columns are B1 from 1 to 11, C1
from 1 to 9, N1 from 2 to 6, N2 from 0 to 8 and Y from 0 to 10. All five span column 6, so the density is
5 and no routing can use fewer than five tracks. The router used five met1 tracks, one net on each, so it
meets the bound. router_majority has a density of 4 and used five tracks, the fifth because its vertical
constraints stack five nets in one order. dff_1 has a density of 4 and uses seven wires on six y values,
since CLKN and CLKP each fork into two.
