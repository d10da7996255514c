Design review
=============

The plan of glidetrack was reviewed before any part was built, and the plan was changed for each
finding ("Design review of the architecture"). This page keeps the project's own table of the twelve
findings. Each row gives the failing case, the severity that the review gave, the fix, the test or
run that covers the finding, and its status. Issue 2 builds the rule table and its loader, both
templates with their budget check, the primitives, the compactor, the channel router, the writers,
and the cells inv_1 and tap_1 in both libraries. A finding is marked built only where that work
carries its fix and its test. Everything else is not built yet and stands on the pending list of the
sign-off configuration.

Issue 6 repairs the defects that the first review of the landed tool found, builds the reader and
the retargeter for one-row cells, and resizes inv_1. Its part in findings 1 to 12 is marked in the
first table. Issue 7 builds the two-row always-on cells, both tri-modal headers in both libraries,
their mode_map, drowsy and wakeup benches and the three faults that concern them, and its part is
marked in both tables. Unless a row says otherwise, its figures come from ``signoff run`` on the
extracted netlists at commit ca7c9de. Issue 8 builds the gate generator of one-row cells with split
gates and the channel router with tracks, draws dff_1 in both libraries and runs the retention bench, and its part is marked in rows 6, 11, 13 and 14. The findings of the cell-model review (13 to 17) and the defects of the first review
follow in tables of their own, and so do the three cases of a second review of the plan and the defects
that a third review found in the landed tool, which issue 13 repairs.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the n-well of gated cells at real VDD, the junction and gate-induced drain leakage of
       every gated PMOS flows from VDD around the header, so sleep saves almost nothing and drowsy
       misses its saving.
     - high
     - The gated n-well is biased at VPWR through tap_1. Always-on PMOS devices sit in a VDD island
       1.27 um from other wells, which makes always-on cells two rows high.
     - The mode_map and drowsy rows at tt and ss, and a unit test that no gated cell's n-well
       touches a VDD shape.
     - Built in issues 2 and 7 but for the drowsy saving. inv_1 and tap_1 have their n-well on VPWR,
       and the unit test checks them. Both headers are two rows high with every PMOS in a VDD island
       1.46 um inside each side (``tests/test_always_on.py``). sleep_ratio is at most 0.081 at ss and
       0.049 at tt (Datasheet, Measured figures, run at 390a827). drowsy_saving stays on the pending
       list, since its definition needs aoniso_2, and the bare block saves only 0.053 to 0.059 at ss.
   * - 2
     - The drowsy and sleep benches left each mode 2 us after entry, while VPWR still sat
       near the full supply, so retention was read at the wrong level and a wake-up from 1 pF had no
       crossing.
     - high
     - Each mode is held until VPWR is within 10 mV of its DC level, with a large time step, and Q is
       read before any clock with D at the complement.
     - The retention and wakeup rows at tt and ss.
     - Partly built in issue 7. The mode_map, drowsy and wakeup benches start each mode from its own
       DC point and hold it until VPWR is within 10 mV of that point, and each deck prints the distance
       and voids its run otherwise. Both wake rows have a crossing at both corners. The retention
       bench runs as one transient (Studies, retention entry). Issue 13 lengthens its hold from 6 ms
       to 10.75 ms, the settling of VPWR and three time constants of the rail at tt, and
       retention_vpwr_error is then at most 0.46 mV in both libraries at both corners (CI run of
       58b1201, Studies, retention entry).
   * - 3
     - The drowsy window held the sleep level and the level with MD1's contact missing, so it told
       neither fault apart.
     - high
     - A drowsy target per header and corner, held within 25 mV, and a new row drowsy_gs_offset,
       GS against VPWR, at most 10 mV. GS and N are labelled in the top cell.
     - The MD1 fault with ``fails = "spec:drowsy_gs_offset"``.
     - Built in issue 7. The datasheet states a drowsy target for each header and corner, from the
       DC solution of the header's schematic with its rated block, and drowsy_error is at most
       0.25 mV at tt and 9.25 mV at ss, where the targets predate the inv_1 of three sites (Datasheet,
       Measured figures, run at 390a827). drowsy_gs_offset is under 1e-4 mV on the clean headers and
       1,588 mV with MD1's contact removed, so the md1_contact fault is caught in both configurations. GS and N are
       labelled in the top cell and survive retargeting.
   * - 4
     - With no defined load, the sleep ratio allowed an MS far narrower than the wake-up bound
       needed.
     - high
     - Each header has a stated rating, and MS is sized against both bounds at both corners for it.
     - The mode_map, drowsy and wakeup rows with the rated load, and a hand calculation of MS's
       on-resistance against the bench's active drop.
     - Built in issue 7. MS is four 2.47 um fingers in trimode_hdr_1 and sixteen in trimode_hdr_4 in
       gt9, 4.27 um each in gt12. active_vpwr is at least 0.965 at ss, sleep_ratio at most 0.081 and
       both wake rows at most 1.98 ns (Datasheet, Measured figures, run at 390a827). The hand
       calculation of MS's drop at the rated current is within 4% of the simulated drop (Studies,
       drowsy target).
   * - 5
     - Two planted faults could not be caught, because their build extracted a layout that no
       longer matched its schematic, and one named no spec row.
     - high
     - A fault's build redraws only the layouts it touches and never extracts, characterises or
       routes. Spec rows are named after their figures, and faults name rows.
     - The four fault entries in each sign-off run.
     - Built in issues 2 and 7. All four faults are entries of both configurations, and no fault's
       build extracts, characterises or routes. md1_contact and swapped_inputs redraw the headers
       with ``make headers`` and are caught by drowsy_gs_offset and mode_map_ok. vpwr_vdd_short
       redraws only the configuration's own headers, gt9 with ``make gt9-headers`` and gt12 with
       ``make retarget-headers`` from the clean gt9 layouts, because the reader refuses a layout
       whose VPWR and VDD are one net, and lvs catches it in both. The poly.2 fault is still missed
       in gt12 and listed.
   * - 6
     - Without the poly.2 row two uncontacted gates could merge, which DRC does not report as
       poly.2, and snapping to the site grid could hide the rule.
     - medium
     - The compactor keeps one grid step between shapes of different nets or devices whatever the
       table holds, solves on the 0.005 um grid and snaps only pins and the cell width to the site
       grid. The loader refuses a missing file, a garbled row or an unknown rule.
     - A unit test that the dff_1 stack gap is 0.21 um with poly.2 and less without it, and the
       poly.2 fault.
     - Built in issues 2 and 8. The compactor and the loader carry the fix, with unit tests of their
       own. A unit test draws dff_1 with the full rule table and with poly.2 left out of a copy of it.
       Its nearest poly of two gate columns is 0.21 um apart with poly.2. Without it, the pads of
       a stack whose gates share diffusion with no contact between them come 0.09 um apart. The gaps between the gates of such stacks are 0.30 and 0.39 um, not 0.21 um as
       the plan's test reads, since each gate carries a pad of its own. The poly.2
       fault is caught by drc inside dff_1 in both libraries, where those gates come one grid step
       apart (``signoff run`` of both configurations at the commit named in the CI report).
   * - 7
     - One schematic cannot match both the source cell and the retargeted header, whose MS is wider
       and whose subcircuit name differs.
     - high
     - One schematic per library per cell. The gt12 width of each sleep device is worked out from
       the template and stated once in the template document.
     - LVS of both versions of each header.
     - Built in issues 2 and 7. Each cell has a schematic per library. The gt12 schematics of the
       headers give MS fingers of 4.27 um, the merged band of the gt12 template, which the template
       document states. LVS passes for both versions of both headers.
   * - 8
     - pdngen inserts one switch master and takes every site under a strap, so the block lacks a
       header and the always-on buffers find no site.
     - medium
     - The flow places both headers and the three buffers as fixed two-row instances under planned
       VDD straps and drops via stacks to their met2 pins.
     - The routed check on the block.
     - Not built yet.
   * - 9
     - A cell that ties its wells inside but keeps VPB and VNB as ports has two schematic nets where
       the layout has one.
     - medium
     - Always-on cells and tap_1 have no VPB or VNB port. Gated cells keep both.
     - LVS and the lef check of each cell.
     - Built in issues 2 and 7. tap_1 has the ports VGND and VPWR only, and the headers DROWSY,
       SLEEP, VDD, VGND and VPWR. The headers' LEF puts the island under PIN VDD. LVS and the lef
       check pass for each.
   * - 10
     - The characterisation of dff_1 alone took 19 to 41 core-minutes, and fault builds that call
       make repeated it, so CI did not close on two cores.
     - medium
     - Characterisation is split by cell, template, corner and arc, searches start from the
       neighbouring point, fault builds are layout-only, and the budget is kept as counts.
     - The CI run time on two cores, with the counts of sessions and transients.
     - Partly built in issue 7. Fault builds are layout-only, and the CI run time with the benches
       and its ngspice sessions are in the CI report. The characterisation is not built yet. The
       bracket rule raises a search from 8 transients to 10 to 15 (Studies, constraint bracket).
   * - 11
     - The gt9 channel holds one li1 track, while a flip-flop needs four nets across its
       master-slave boundary.
     - medium
     - The router uses the met1 tracks over the bands with li1 branches to the devices, and
       split-gate contacts stagger by one poly pitch.
     - DRC and LVS of dff_1 in gt9, and the width report.
     - Built in issue 8. The channel router takes li1 tracks of the channel and met1 tracks over the
       bands, six of each in gt9, reached by li1 strips and mcons. dff_1 uses seven wires on six
       y values, and passes drc and lvs in gt9 and gt12. Split gates carry a pad against each band
       instead of contacts staggered by a pitch. Its width is in the width report, and its miss
       against the floorplan budget is on the pending list (Gate generator and channel router,
       Floorplan of dff_1).
   * - 12
     - With hvt pull-ups, an inverter sized for equal rise and fall misses the FO4 skew of 0.20, and
       one balanced at tt misses at ss.
     - medium
     - inv_1 and aonbuf_2 are sized for the least FO4 delay that meets 0.20 with margin at both
       corners on the extracted netlist, not for equality.
     - The fo4 rows at tt and ss.
     - Partly built in issues 2 and 6. inv_1 has one 1.0 um PMOS finger over 0.42 um of NMOS at
       0.19 um, the fastest of 14 extracted sizings with a skew of at most 0.18, and its FO4 skew
       after extraction is 0.178 at tt and 0.134 at ss with a ramp-driven input edge, in both
       libraries (Studies, FO4 of inv_1, run of commit 60854d8). With a steady FO4 edge it fails 0.20
       at tt. The fo4 bench and aonbuf_2 are not built yet.

Findings of the cell-model review
---------------------------------

The plan's second part, "Review of the cell-model change", raised findings 13 to 17 after inv_1 and
tap_1 had landed. Issue 6 builds the reader and the retargeter and resizes inv_1. The split gates, the
channel router with tracks and dff_1 follow in issue 8, and the two-row always-on cells in issue 7.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 13
     - The only li1 track of the gt9 channel is the row of gate contacts, so a net on it is cut by
       every pad and every join from a P drain to an N drain.
     - high
     - A device narrower than its band is drawn against the rail side. The pads keep their spacing
       to gates and joins of other nets as compactor constraints. The width of dff_1 is budgeted from
       a drawn floorplan.
     - The router's unit tests, DRC and LVS of dff_1 in gt9, and its width in the width report.
     - Built in issues 6 and 8. Every pair of shapes of different nets is a compactor constraint
       whatever the order of their items. A narrow device is drawn against the rail side, the pads
       are items of their gate columns, and nets take the tracks that the pads leave free. The router's
       unit tests hold a vertical-constraint cycle broken by a dogleg, a net that can't be routed and
       two nets of unequal span in both orders. The floorplan of dff_1 budgets 9.66 um, and dff_1 is
       drawn 10.12 um wide in gt9, one site over (Gate generator and channel router).
   * - 14
     - Two contacts of a split gate do not fit one gt9 column at full band height.
     - high
     - A split column needs narrow devices pulled to the rails, and otherwise the two gates go in
       offset columns.
     - Cases of a clocked inverter and a transmission-gate latch through DRC and LVS, and dff_1 in
       gt9.
     - Built in issue 8. A split column is drawn only where both pads fit between the diffusions,
       which allows a P gate of up to 0.755 um over an N gate of 0.42 um in gt9, and otherwise the
       two gates go in lone columns. dff_1 has four split columns. The clocked inverter, the
       transmission-gate latch and three other router cases pass signoff's drc and lvs in both
       libraries (Gate generator and channel router, Router cases).
   * - 15
     - The header and aonbuf_2 have two channels and one diffusion across the middle rail, which a
       one-channel cell model can neither draw nor read.
     - high
     - A cell is a stack of rows with one router for each channel. The two P bands and the middle
       rail form one merged band.
     - DRC, LVS and abutment of both headers in both templates, the gt12 headers made by retarget.
     - Built in issue 7. An always-on cell is two rows mirrored about the middle rail, each with its
       own channel router, and the merged band carries MS across the rail. Nets of both rows cross the
       rail in li1 under a gap of the rail's li1, because met1 would cut the VPWR rail. The reader
       and retarget read two-row cells (``tests/test_two_row.py``). DRC, LVS, pex, lef and original
       pass for both headers in both libraries. Abutment fails nwell.4 where signoff stacks gated
       cells beside a header with no tap between. That item is a ``tool:`` row on the pending list,
       and ``tests/cases/header_between_taps/check`` stands in with tap_1 against both sides.
   * - 16
     - The recovered plan keeps only pin nets, so a retargeted header has no GS or N label, and the
       MD1 contact fault may be refused at retarget.
     - medium
     - Every labelled net and every terminal without a contact stay in the recovered plan and are
       written back.
     - A unit test that retargets the patched header, and the md1_contact fault in gt12.
     - Built in issues 6 and 7. A plan's ``labels`` and ``uncontacted`` nets are read back and
       drawn again (``test_an_inner_label_survives_the_round_trip``,
       ``test_an_uncontacted_terminal_survives_the_round_trip``). A unit test retargets the header
       with MD1's contact removed (``tests/test_two_row.py``), and the md1_contact fault is caught in
       gt12.
   * - 17
     - A 0.19 um NMOS gate under a 0.15 um PMOS gate can cost inv_1 a fourth site, and the sizing was
       chosen on the schematic.
     - low
     - The sizing is chosen on the extracted netlist with the width in view, and the site count is
       stated.
     - The FO4 study of inv_1, extracted, beside the kit's inv_1, and the width report.
     - Built in issues 6 and 8. inv_1 is one 1.0 um PMOS finger over 0.42 um of NMOS at 0.19 um. The
       gate generator of issue 8 draws it three sites wide, as wide as the kit's inv_1, whatever its
       NMOS length (Row templates, inv_1 width in gt9). The sweep of issue 6 chose the sizing when it
       was four sites wide, and the sweep of issue 13 chose the same sizing at three sites (Studies,
       FO4 of inv_1).

Defects found by the first review
---------------------------------

The first review of the landed tool drew cells that the project had not drawn and fed it bad input.
Issue 6 repairs what it found. Each repair has a unit test that failed before the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 7 26 25 20

   * - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - Two gate contacts that fall in one gap between columns get no spacing constraint, because the
       compactor skipped every pair of items of equal order. A two-input NAND was drawn with its pads
       0.13 um apart, against poly.2, li.3 and npc.2.
     - high
     - Items of equal order take a fixed order by name, so every pair of shapes of different nets
       or devices is constrained and checked.
     - ``test_pads_of_equal_order_keep_apart_left_to_right_by_name``,
       ``test_pads_of_equal_order_one_step_too_close_are_caught`` and
       ``test_pads_of_three_and_four_gate_nets_keep_their_spacing`` on NAND3, NOR4, OAI211 and
       AOI211 in both templates.
     - Built.
   * - A single-finger device written drain first adds a diffusion break.
     - medium
     - The device is reversed whenever its drain meets the net on its left.
     - ``test_device_written_drain_first_continues_the_diffusion``
     - Built.
   * - Unknown keys, sizes off the grid, models outside the kit, a name that differs from the folder,
       missing keys and fractional finger counts were accepted or gave a bare KeyError.
     - medium
     - The loader checks every key against one table and refuses with one line that names the
       file, the device and the problem.
     - ``tests/test_plan.py``
     - Built.
   * - A deleted plan or template left old layouts standing as up to date, and a failed build left a
       new GDS beside an old .mag.
     - medium
     - One rule for each cell names every source. The GDS and .mag are written under temporary
       names and moved into place together, and the GDS has a fixed timestamp.
     - ``tests/test_build.py``
     - Built.
   * - The LEF had no antenna figures, no SHAPE ABUTMENT, and pin directions guessed from poly.
     - medium
     - The LEF is written from the layout, with directions from the schematic's PININFO line.
     - ``tests/test_views.py``
     - Built.

Cases of the second review
--------------------------

The three cases of "Cases from a second review of the plan" were simulated on stand-ins. Each held
for the plan. The studies, their figures and the rules they give are in Studies.

.. list-table::
   :header-rows: 1
   :widths: 4 38 18 40

   * - No.
     - Case
     - Verdict
     - Where it is handled
   * - 1
     - The retention bench restarts drowsy from a DC point with the written data steered back into
       the latches, so its hold condition is true at time zero and a bit lost during entry still
       reads as retained.
     - not built yet
     - Studies, retention entry, gives the continuous transient as the rule of the retention bench.
       The pending row ``glidetrack:bench:retention_continuous`` holds the case until the bench
       exists.
   * - 2
     - A setup or hold search that covers only the neighbour's result within 100 ps returns the
       edge of its window when the answer moves further between slews, which it does by up to
       260 ps at tt.
     - not built yet
     - Studies, constraint bracket, gives the bracket rule of the characteriser. The pending row
       ``glidetrack:characterise:constraint_bracket`` holds the case until the characteriser exists.
   * - 3
     - A gated output at VPWR makes an always-on receiver on VDD leak six times MS's current in
       drowsy, and in sleep it passes slowly through mid-rail with crowbar current before it reads
       as a false 0. No cell of the library clamps it.
     - still open, and listed
     - Studies, isolation load, proposes the cell aoniso_2 for the library table. The pending rows
       ``glidetrack:cell:aoniso_2``, ``glidetrack:bench:drowsy_receivers`` and
       ``glidetrack:block:johnson_isolation`` hold it.

Defects found by the third review
---------------------------------

The third review measured the tool at commit cbebbbd against gates that the project had never drawn,
against the kit's own cells and against bad input. Issue 13 repairs what it found. Each repair has a test
or a run that failed before the fix, and its commit says which.

.. list-table::
   :header-rows: 1
   :widths: 22 7 26 25 20

   * - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - Where a band holds two strips under one strip of the other band, the contact columns of the gap
       between the two strips were sorted so that the second strip's first contact could stand left of
       the first strip's last. The two diffusions overlapped and joined two nets. The case
       ``strips_o2bb2ai``, an o2bb2ai whose N band is two strips under one P strip, passed drc and
       failed lvs in gt9 with VGND shorted to Y, and its gt12 retarget was refused by the reader.
     - high
     - The contact columns of a gap keep each band's strip end left of its next strip's start, and a
       P and an N node share a column only where that order holds in both bands. The compactor keeps
       the diffusions of two strips difftap.3 apart over each strip's whole run.
     - ``tests/test_diffusion.py`` requires of every case under ``tests/cases`` and every library cell,
       drawn in gt9 and retargeted to gt12, that no two strips overlap, touch or come nearer than
       difftap.3. The check of the drawn cases judges ``strips_o2bb2ai`` in signoff's drc, lvs and
       abutment in both libraries.
     - Built. No library cell changed.
   * - The npc of a gate pad ended 0.20 um from the side of the cell in pads_oai211 (gt9) and
       router_interleaved (gt9 and gt12). The kit's hd cells draw npc up to their sides at the same
       height, so abutment beside nand2_1 or dfxtp_1 broke npc.2 (0.27 um). signoff's abutment check
       places only the library's cells, so the cases were never abutted.
     - medium
     - npc keeps the whole of npc.2 from either side of a one-row cell. pads_oai211 grows in gt9 by one
       site to 3.68 um, and no library cell changes.
     - ``tests/test_npc_edge.py``, and ``tests/cases/router_signoff/check``, which judges every drawn
       case under ``tests/cases`` in signoff's drc, lvs and abutment in both libraries in ``make check``.
       Before the fix it failed abutment:rows_2.72um/npc.2 in gt9.
     - Built. The two always-on cases miss the abutment item nwell.4 as the headers do, a listed
       ``tool:`` miss with the placement between tap_1 stacks standing in.
   * - A P-only and an N-only gate column of one net side by side, as the kit draws some gates,
       retargeted to gt12 with shapes of one net nearer than their spacing and not merged. The case
       ``foreign_offset_nand2`` failed poly.2, li.3 and m1.2 in gt12, and of the kit's cells einvp_1
       failed poly.2 and mux2i_1 met1.2. mux4_2 retargeted with P contacts narrower than licon.1,
       cut by a merged psdm notch.
     - high
     - Shapes of one net on li1, poly and met1 that come nearer than their spacing are joined where
       they face each other, and otherwise spaced and the row compacted again. Track wires end inside
       their end columns, and merged psdm notches are stepped so that psdm covers every P contact.
     - ``tests/test_foreign.py``, ``tests/test_kit_cells.py`` and the rule checks of
       ``tests/drawn_rules.py``. The check of the drawn cases judges ``foreign_offset_nand2`` in
       both libraries.
     - Built. The offset NAND2 is 3.22 um wide in both libraries, since two pads of one net on one
       track now share one mcon.
   * - Nothing judged the gt12 layouts of the nineteen kit cells that ``tests/test_kit_cells.py``
       retargets.
     - medium
     - ``tests/cases/kit_cells/check`` runs signoff's drc and lvs on each gt12 layout in a scratch
       configuration in ``make check``, against a list of expected misses.
     - The check itself. At commit e8adf75 it found einvp_1 and mux2i_1 failing drc, which the repair
       of the row above mends.
     - Built. All twenty cells of the list, mux4_2 added, pass drc and lvs in gt12. mux4_2 first
       failed licon.4 at a joining rectangle of two pads' npc, which the compactor now keeps licon.4
       from diffusion contacts.
   * - retention_vpwr_error was 11.89 mV (gt9) and 11.46 mV (gt12) at tt against 10 mV, because the
       retention bench's hold ended at a fixed 6 ms while VPWR still settled.
     - medium
     - The hold is 10.75 ms, the time for VPWR to come within 10 mV of its drowsy point and three
       time constants more of the rail at tt, the slower corner (Studies, retention entry).
     - The spec row retention_vpwr_error of both configurations, and ``studies/retention_hold/run``,
       which holds the bench's hold to its rule.
     - Built. retention_vpwr_error is at most 0.46 mV in both libraries at both corners in the CI run
       of 58b1201, and the planted upset still gives retained = 0.
