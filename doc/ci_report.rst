CI run time
===========

CI runs ``.ci/run`` on a fresh clone of the repository with an empty home folder. The script builds
with ``make -j2`` and then runs ``make check``, which runs the unit tests and ``signoff run`` on both
configurations. The plan gives CI 60 minutes on two cores and keeps its budget as counts, checked
against measured costs at each landing.

Run
---

The figures below come from one clean-clone run of commit c1ef0f1 with ``../shared/tools/clean-ci``,
held to two of the machine's eight cores with ``taskset -c 0,1``. The stage times are the ones that
``.ci/run`` and ``make check`` print.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it does
     - Time (s)
   * - build
     - creates ``build/venv`` and installs the package, draws inv_1 and tap_1 in gt9 (GDS and .mag),
       retargets both to gt12, writes both LEF files and the width report
     - 34
   * - unit tests
     - 258 tests under ``tests/``, and 11 listed misses marked xfail
     - 63
   * - signoff gt9
     - ``signoff run signoff/gt9.toml``, with one fault replay
     - 48
   * - signoff gt12
     - ``signoff run signoff/gt12.toml``, with one fault replay
     - 38
   * - whole run
     - clone, build and check
     - 183

The build also writes the width report, which draws and retargets every case under ``tests/cases``
besides the library's cells. Alone, ``make report`` took 23 s on this machine with all eight cores
free. Each fault replay runs ``make all`` in a copy of the project, so it draws the report again.

Counts
------

.. list-table::
   :header-rows: 1

   * - Work
     - Count in this run
     - Count in the plan's budget
   * - ngspice sessions of the project
     - 0
     - about 80 for characterisation, and the benches at two corners
   * - ngspice sessions of signoff
     - 4, the logic check of inv_1 at tt and ss in each library
     - not counted in the plan
   * - dff_1 and other characterisation transients
     - 0
     - about 2,050
   * - block place and route
     - 0
     - 1
   * - signoff checks, each configuration
     - 15 checks, of which 9 pass in gt9 and 8 in gt12, 2 are not applicable, and the rest are open
       on the pending list
     - the same 15 checks
   * - fault replays, each configuration
     - 1, the dropped poly.2 row
     - 4

Each configuration passes drc, abutment, lvs, pex, lef, original, logic and rebuilt, the gt12 ones on
the retargeted layouts. In gt9 the fault replay passes too. Open in both are routed, liberty, arcs and
the twelve spec rows, and in gt12 the fault replay, whose miss is on the pending list. lock and goals
have nothing to judge. The run ends SIGNOFF OPEN in both configurations, and ``.ci/run`` exits 0.

The studies under ``studies/`` are not part of CI, and neither is the FO4 sweep of inv_1 (Studies, FO4
of inv_1) or the check of the NAND2 that a script draws (Reader and retargeter).

Budget
------

The run uses about three minutes of the 60 that the plan allows. Nearly all of the budget is held for
the characterisation of dff_1 and the block flow, which are not built yet. The bracket rule of the
characteriser raises a constraint search from 8 to between 10 and 15 transients (Studies,
constraint bracket). The 42 searches of dff_1 in each template and corner then take 420 to 630
transients in place of 336, and the dff_1 line of the budget grows from about 1,550 to between
1,880 and 2,720 transients. That line is measured again when the characteriser lands.
