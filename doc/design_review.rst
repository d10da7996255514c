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

A second review of the plan raised three more cases, which follow in a table of their own.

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
     - Partly built in issue 2. inv_1 and tap_1 have their n-well on VPWR, and the unit test checks
       them. The always-on island and the mode_map and drowsy benches are not built yet.
   * - 2
     - The drowsy and sleep benches left each mode 2 us after entry, while VPWR still sat
       near the full supply, so retention was read at the wrong level and a wake-up from 1 pF had no
       crossing.
     - high
     - Each mode is held until VPWR is within 10 mV of its DC level, with a large time step, and Q is
       read before any clock with D at the complement.
     - The retention and wakeup rows at tt and ss.
     - Not built yet. The retention entry study adds that the sequence runs as one transient and
       that the hold is 6 ms (Studies, retention entry).
   * - 3
     - The drowsy window held the sleep level and the level with MD1's contact missing, so it told
       neither fault apart.
     - high
     - A drowsy target per header and corner, held within 25 mV, and a new row drowsy_gs_offset,
       GS against VPWR, at most 10 mV. GS and N are labelled in the top cell.
     - The MD1 fault with ``fails = "spec:drowsy_gs_offset"``.
     - Not built yet.
   * - 4
     - With no defined load, the sleep ratio allowed an MS far narrower than the wake-up bound
       needed.
     - high
     - Each header has a stated rating, and MS is sized against both bounds at both corners for it.
     - The mode_map, drowsy and wakeup rows with the rated load, and a hand calculation of MS's
       on-resistance against the bench's active drop.
     - Not built yet.
   * - 5
     - Two planted faults could not be caught, because their build extracted a layout that no
       longer matched its schematic, and one named no spec row.
     - high
     - A fault's build redraws only the layouts it touches and never extracts, characterises or
       routes. Spec rows are named after their figures, and faults name rows.
     - The four fault entries in each sign-off run.
     - Partly built in issue 2. The poly.2 fault is an entry of both configurations. Its build
       redraws the layouts with ``make all`` and never extracts, characterises or routes. The
       other three faults wait for the header.
   * - 6
     - Without the poly.2 row two uncontacted gates could merge, which DRC does not report as
       poly.2, and snapping to the site grid could hide the rule.
     - medium
     - The compactor keeps one grid step between shapes of different nets or devices whatever the
       table holds, solves on the 0.005 um grid and snaps only pins and the cell width to the site
       grid. The loader refuses a missing file, a garbled row or an unknown rule.
     - A unit test that the dff_1 stack gap is 0.21 um with poly.2 and less without it, and the
       poly.2 fault.
     - Partly built in issue 2. The compactor and the loader carry the fix, with unit tests of their
       own, among them two uncontacted gates placed 0.21 um apart with poly.2 and one grid step
       apart without it. The fault is caught in gt9 by abutment, where gate ends of facing rows
       come within one grid step of each other. In gt12 it is not caught, because the fingers of
       inv_1 sit at the channel side of the taller bands, and that miss is on the pending list. The
       dff_1 stack test and the catch by DRC inside one cell wait for dff_1.
   * - 7
     - One schematic cannot match both the source cell and the retargeted header, whose MS is wider
       and whose subcircuit name differs.
     - high
     - One schematic per library per cell. The gt12 width of each sleep device is worked out from
       the template and stated once in the template document.
     - LVS of both versions of each header.
     - Partly built in issue 2. inv_1 and tap_1 have a schematic per library. The header, whose
       sleep device the finding concerns, is not built yet.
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
     - Built in issue 2 for tap_1, whose ports are VGND and VPWR only. The always-on cells are not
       built yet.
   * - 10
     - The characterisation of dff_1 alone took 19 to 41 core-minutes, and fault builds that call
       make repeated it, so CI did not close on two cores.
     - medium
     - Characterisation is split by cell, template, corner and arc, searches start from the
       neighbouring point, fault builds are layout-only, and the budget is kept as counts.
     - The CI run time on two cores, with the counts of sessions and transients.
     - Not built yet. The bracket rule raises a search from 8 transients to 10 to 15 (Studies,
       constraint bracket).
   * - 11
     - The gt9 channel holds one li1 track, while a flip-flop needs four nets across its
       master-slave boundary.
     - medium
     - The router uses the met1 tracks over the bands with li1 branches to the devices, and
       split-gate contacts stagger by one poly pitch.
     - DRC and LVS of dff_1 in gt9, and the width report.
     - Partly built in issue 2. The router uses met1 over the bands for inv_1 and tap_1. dff_1 and
       the width report are not built yet.
   * - 12
     - With hvt pull-ups, an inverter sized for equal rise and fall misses the FO4 skew of 0.20, and
       one balanced at tt misses at ss.
     - medium
     - inv_1 and aonbuf_2 are sized for the least FO4 delay that meets 0.20 with margin at both
       corners on the extracted netlist, not for equality.
     - The fo4 rows at tt and ss.
     - Partly built in issues 2 and 6. inv_1 has one 1.0 um PMOS finger over 0.42 um of NMOS at
       0.19 um, the fastest of 14 extracted sizings with a skew of at most 0.18, and its FO4 skew
       after extraction is 0.176 at tt and 0.132 at ss (Studies, FO4 of inv_1). The fo4 bench and
       aonbuf_2 are not built yet.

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
