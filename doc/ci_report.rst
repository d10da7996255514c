CI run time
===========

CI runs ``.ci/run`` on a fresh clone of the repository with an empty home folder. The script builds
with ``make -j2`` and then runs ``make check``, which runs the unit tests, ``signoff run`` on both
configurations, the stand-in check of the headers between taps, the checks of the drawn cases and of
the kit's cells retargeted to gt12, and the planted upset of the retention bench on the extracted
cells. The plan gives CI 60 minutes on two cores and keeps its budget as counts, checked against
measured costs at each landing.

Run
---

The figures below come from one clean-clone run of commit f53352b with ``../shared/tools/clean-ci``,
held to two of the machine's eight cores with ``taskset -c 0,1``. The stage times are the ones that
``.ci/run`` and ``make check`` print, and the check times within each sign-off run are the ones that
signoff prints. The run took 15 min 32 s in all. The run of issue 8, at commit e8d6494, took 6 min 38 s
on the same two cores with less work, and these times move with the machine's load.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it does
     - Time (s)
   * - build
     - creates ``build/venv`` and installs the package, draws inv_1, dff_1, tap_1 and both headers in
       gt9 (GDS and .mag), retargets all five to gt12, writes both LEF files and the width report
     - 57
   * - unit tests
     - 1,082 tests under ``tests/``, and 2 listed misses marked xfail
     - 430
   * - signoff gt9
     - ``signoff run signoff/gt9.toml``, with four fault replays
     - 113
   * - signoff gt12
     - ``signoff run signoff/gt12.toml``, with four fault replays
     - 120
   * - headers between taps
     - ``tests/cases/header_between_taps/check gt9 gt12``, signoff's drc on each header between tap_1
       stacks
     - 16
   * - drawn cases
     - ``tests/cases/router_signoff/check``, the 17 cases under ``tests/cases`` in gt9 and retargeted to
       gt12, in signoff's drc, lvs and abutment, ten sign-off runs
     - 117
   * - the kit's cells in gt12
     - ``tests/cases/kit_cells/check``, twenty of the kit's hd cells retargeted to gt12 in signoff's drc
       and lvs, one sign-off run
     - 18
   * - planted upset
     - ``signoff extract`` of dff_1, trimode_hdr_1 and inv_1 and ``benches/upset``, in each library
     - 32 and 29
   * - check
     - ``make check``, all of the above but the build
     - 875

.. list-table::
   :header-rows: 1

   * - Check
     - gt9 (s)
     - gt12 (s)
   * - drc
     - 9
     - 8
   * - abutment
     - 21
     - 18
   * - logic
     - 33
     - 28
   * - spec, the four benches at two corners
     - 48
     - 43
   * - faults, four replays
     - 64
     - 76

Signoff runs its checks side by side, so the check times overlap and add up to more than the run.
The fault replays take the longest. Each builds a copy of the project, ``make one-row`` for the
dropped poly.2 row and ``make headers`` or a header target for the three header faults, and then
simulates or checks the one item that the fault names. The unit tests now take the largest share of
CI. ``tests/test_diffusion.py`` and the other checks of drawn rules draw every case and library cell in
gt9 and retarget it to gt12, and the two headers cost most of that.

Build time of each cell
-----------------------

``glidetrack build`` in gt9 and ``glidetrack retarget`` to gt12 of each cell, each as one command with
its .mag, were timed one after another in two passes at commit 81cbf28, outside CI, each pass pinned to
one core of the machine while a CI run held two others. A one-row cell is drawn twice in gt12, once with
its logic devices in the logic part of each band and once in the whole bands, and the narrower drawing
is kept (Gate generator and channel router).

.. list-table::
   :header-rows: 1

   * - Cell
     - build in gt9 (s)
     - retarget to gt12 (s)
   * - inv_1
     - 1.07 to 1.17
     - 0.98 to 1.22
   * - dff_1
     - 1.54 to 1.77
     - 1.34 to 1.48
   * - tap_1
     - 0.98 to 1.91
     - 1.07 to 1.48
   * - trimode_hdr_1
     - 2.81 to 3.96
     - 3.21 to 3.51
   * - trimode_hdr_4
     - 8.63 to 8.87
     - 13.1 to 13.3

Counts
------

.. list-table::
   :header-rows: 1

   * - Work
     - Count in this run
     - Count in the plan's budget
   * - ngspice sessions of the benches, each configuration
     - 8, the mode_map, drowsy, wakeup and retention benches at tt and ss. The first three hold both
       headers with their rated blocks, and the retention bench two dff_1 on trimode_hdr_1.
     - 5 benches at two corners
   * - ngspice sessions of the fault replays, each configuration
     - 4, the drowsy bench at two corners for md1_contact and the mode_map bench at two corners for
       swapped_inputs
     - not counted in the plan
   * - ngspice sessions of signoff's logic check, each configuration
     - 4, inv_1 and dff_1 at tt and ss. The headers' logic items take the mode_map bench's result.
     - not counted in the plan
   * - ngspice sessions of the planted upset
     - 4, the retention bench at tt and ss in each library
     - not counted in the plan
   * - ngspice sessions in all, outside the unit tests
     - 36
     - about 80 for characterisation, and the benches
   * - drawn cases and retargeted kit cells in signoff's drc and lvs
     - 54, the 17 drawn cases in each library and twenty kit cells in gt12
     - about 40 cells
   * - sign-off runs of the test cases
     - 13, ten for the drawn cases, one for the kit's cells and two for the headers between taps
     - not counted in the plan
   * - dff_1 and other characterisation transients
     - 0
     - about 2,050
   * - block place and route
     - 0
     - 1
   * - signoff checks, each configuration
     - 15 checks. In each library 9 pass, 1 is not applicable and 5 are open on the pending list.
     - the same 15 checks
   * - fault replays, each configuration
     - 4
     - 4

The unit tests also run ngspice, in the logic test of the router cases and the tests of
``benches/upset`` on the schematics, and those sessions are not counted here.

Both configurations pass drc, lvs, pex, lef, original, logic, rebuilt, lock and faults for all five
cells, the gt12 ones on the retargeted layouts. Open in both are abutment (the ``tool:`` row of the
two-row stacks), routed, liberty, arcs and the spec rows drowsy_saving and fo4_skew. goals has nothing
to judge. The run ends SIGNOFF OPEN in both configurations, and ``.ci/run`` exits 0.

The studies under ``studies/`` are not part of CI, and neither are the FO4 sweep of inv_1 (Studies,
FO4 of inv_1), the drowsy target study (Studies, drowsy target) or the retention hold study (Studies,
retention entry).

Budget
------

The run uses about 16 minutes of the 60 that the plan allows. The rest of the budget is held for the
characterisation of dff_1 and the block flow, which are not built yet. The bracket rule of the
characteriser raises a constraint search from 8 to between 10 and 15 transients (Studies, constraint
bracket). The 42 searches of dff_1 in each template and corner then take 420 to 630 transients in
place of 336, and the dff_1 line of the budget grows from about 1,550 to between 1,880 and 2,720
transients. That line is measured again when the characteriser lands.
