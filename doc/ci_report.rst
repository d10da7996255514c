CI run time
===========

CI runs ``.ci/run`` on a fresh clone of the repository with an empty home folder. The script builds
with ``make -j2`` and then runs ``make check``, which runs the unit tests, ``signoff run`` on both
configurations, the stand-in check of the headers between taps and the planted upset of the retention
bench on the extracted cells. The plan gives CI 60 minutes on two cores and keeps its budget as counts,
checked against measured costs at each landing.

Run
---

The figures below come from one clean-clone run of commit d875706 with ``../shared/tools/clean-ci``,
held to two of the machine's eight cores with ``taskset -c 0,1``. The stage times are the ones that
``.ci/run`` and ``make check`` print, and the check times within each sign-off run are the ones that
signoff prints. The previous landing's run, of commit b63aabb, took 716 s on the same two cores with
less work, so these times move with the machine's load.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it does
     - Time (s)
   * - build
     - creates ``build/venv`` and installs the package, draws inv_1, dff_1, tap_1 and both headers in
       gt9 (GDS and .mag), retargets all five to gt12, writes both LEF files and the width report
     - 29
   * - unit tests
     - 683 tests under ``tests/``, and 1 listed miss marked xfail
     - 133
   * - signoff gt9
     - ``signoff run signoff/gt9.toml``, with four fault replays
     - 72
   * - signoff gt12
     - ``signoff run signoff/gt12.toml``, with four fault replays
     - 78
   * - headers between taps
     - ``tests/cases/header_between_taps/check gt9 gt12``, signoff's drc on each header between tap_1
       stacks
     - 8
   * - planted upset
     - ``signoff extract`` of dff_1, trimode_hdr_1 and inv_1 and ``benches/upset``, in each library
     - 23
   * - check
     - ``make check``, all of the above but the build
     - 314

.. list-table::
   :header-rows: 1

   * - Check
     - gt9 (s)
     - gt12 (s)
   * - drc
     - 4
     - 7
   * - abutment
     - 11
     - 14
   * - logic
     - 15
     - 20
   * - spec, the four benches at two corners
     - 21
     - 28
   * - faults, four replays
     - 50
     - 49

Signoff runs its checks side by side, so the check times overlap and add up to more than the run.
The fault replays take the longest. Each builds a copy of the project, ``make all`` for the dropped
poly.2 row and ``make headers`` or a header target for the three header faults, and then simulates
or checks the one item that the fault names.

Build time of each cell
-----------------------

``glidetrack build`` in gt9 and ``glidetrack retarget`` to gt12 of each cell, each as one command with
its .mag, were timed one after another at commit b2d11f7, outside CI. The pads of a one-row cell
are placed with their gate columns and need no search, so dff_1 takes no longer than the headers.

.. list-table::
   :header-rows: 1

   * - Cell
     - build in gt9 (s)
     - retarget to gt12 (s)
   * - inv_1
     - 0.58
     - 0.58
   * - dff_1
     - 0.75
     - 0.64
   * - tap_1
     - 0.54
     - 0.55
   * - trimode_hdr_1
     - 1.26
     - 1.44
   * - trimode_hdr_4
     - 4.20
     - 5.68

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
   * - dff_1 and other characterisation transients
     - 0
     - about 2,050
   * - block place and route
     - 0
     - 1
   * - signoff checks, each configuration
     - 15 checks. In each library 8 pass, 2 are not applicable and 5 are open on the pending list.
     - the same 15 checks
   * - fault replays, each configuration
     - 4
     - 4

The unit tests also run ngspice, in the logic test of the router cases and the tests of
``benches/upset`` on the schematics, and those sessions are not counted here.

Both configurations pass drc, lvs, pex, lef, original, logic and rebuilt for all five cells, the gt12
ones on the retargeted layouts. Open in both are abutment (the ``tool:`` row of the two-row stacks),
routed, liberty, arcs and the spec rows drowsy_saving, retention_vpwr_error at tt and fo4_skew. All
four faults are caught in both libraries, the dropped poly.2 row by drc inside dff_1. lock and goals
have nothing to judge. The run ends SIGNOFF OPEN in both configurations, and ``.ci/run`` exits 0.

The studies under ``studies/`` are not part of CI, and neither are the FO4 sweep of inv_1 (Studies,
FO4 of inv_1), the drowsy target study (Studies, drowsy target), the check of the NAND2 that a script
draws (Reader and retargeter) or the sign-off check of the router cases (Gate generator and channel
router).

Budget
------

The run uses about 6 minutes of the 60 that the plan allows. The benches at both corners cost about
25 s of each sign-off run, and the fault replays about 50 s. The rest of the budget is held for the
characterisation of dff_1 and the block flow, which are not built yet. The bracket rule of the
characteriser raises a constraint search from 8 to between 10 and 15 transients (Studies, constraint
bracket). The 42 searches of dff_1 in each template and corner then take 420 to 630 transients in
place of 336, and the dff_1 line of the budget grows from about 1,550 to between 1,880 and 2,720
transients. That line is measured again when the characteriser lands.
