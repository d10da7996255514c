CI run time
===========

CI runs ``.ci/run`` on a fresh clone of the repository with an empty home folder. The script builds
with ``make -j2`` and then runs ``make check``, which runs the unit tests, ``signoff run`` on both
configurations and the stand-in check of the headers between taps. The plan gives CI 60 minutes on
two cores and keeps its budget as counts, checked against measured costs at each landing.

Run
---

The figures below come from one clean-clone run of commit b63aabb with ``../shared/tools/clean-ci``,
held to two of the machine's eight cores with ``taskset -c 0,1``. The stage times are the ones that
``.ci/run`` and ``make check`` print, and the check times within each sign-off run are the ones that
signoff prints.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it does
     - Time (s)
   * - build
     - creates ``build/venv`` and installs the package, draws inv_1, tap_1 and both headers in gt9
       (GDS and .mag), retargets all four to gt12, writes both LEF files and the width report
     - 89
   * - unit tests
     - 407 tests under ``tests/``, and 11 listed misses marked xfail
     - 284
   * - signoff gt9
     - ``signoff run signoff/gt9.toml``, with four fault replays
     - 163
   * - signoff gt12
     - ``signoff run signoff/gt12.toml``, with four fault replays
     - 161
   * - headers between taps
     - ``tests/cases/header_between_taps/check gt9 gt12``, signoff's drc on each header between tap_1
       stacks
     - 19
   * - whole run
     - clone, build and check
     - 716

.. list-table::
   :header-rows: 1

   * - Check
     - gt9 (s)
     - gt12 (s)
   * - drc
     - 10
     - 10
   * - abutment
     - 18
     - 20
   * - logic
     - 28
     - 30
   * - spec, the three benches at two corners
     - 46
     - 47
   * - faults, four replays
     - 115
     - 113

Signoff runs its checks side by side, so the check times overlap and add up to more than the run.
The fault replays take the longest. Each builds a copy of the project, ``make all`` for the dropped
poly.2 row and ``make headers`` or a header target for the three header faults, and then simulates
or checks the one item that the fault names.

Counts
------

.. list-table::
   :header-rows: 1

   * - Work
     - Count in this run
     - Count in the plan's budget
   * - ngspice sessions of the benches, each configuration
     - 6, the mode_map, drowsy and wakeup benches at tt and ss, each session holding both headers
       with their rated blocks
     - 5 benches at two corners
   * - ngspice sessions of the fault replays, each configuration
     - 4, the drowsy bench at two corners for md1_contact and the mode_map bench at two corners for
       swapped_inputs
     - not counted in the plan
   * - ngspice sessions of signoff's logic check, each configuration
     - 2, inv_1 at tt and ss. The headers' logic items take the mode_map bench's result.
     - not counted in the plan
   * - ngspice sessions in all
     - 24
     - about 80 for characterisation, and the benches
   * - dff_1 and other characterisation transients
     - 0
     - about 2,050
   * - block place and route
     - 0
     - 1
   * - signoff checks, each configuration
     - 15 checks. In gt9, 8 pass, 2 are not applicable and 5 are open on the pending list. In gt12,
       7 pass, 2 are not applicable and 6 are open.
     - the same 15 checks
   * - fault replays, each configuration
     - 4
     - 4

Both configurations pass drc, lvs, pex, lef, original, logic and rebuilt for all four cells, the gt12
ones on the retargeted layouts. Open in both are abutment (the ``tool:`` row of the two-row stacks),
routed, liberty, arcs and the spec rows drowsy_saving, retention_vpwr_error, retained and fo4_skew. In
gt9 all four faults are caught. In gt12 three are caught and the dropped poly.2 row is the listed
miss. lock and goals have nothing to judge. The run ends SIGNOFF OPEN in both configurations, and
``.ci/run`` exits 0.

The studies under ``studies/`` are not part of CI, and neither is the FO4 sweep of inv_1 (Studies, FO4
of inv_1), the drowsy target study (Studies, drowsy target) or the check of the NAND2 that a script
draws (Reader and retargeter).

Budget
------

The run uses about 12 minutes of the 60 that the plan allows. The benches at both corners cost
about 50 s of each sign-off run, and the fault replays about two minutes. The rest of the budget is
held for the characterisation of dff_1 and the block flow, which are not built yet. The bracket rule
of the characteriser raises a constraint search from 8 to between 10 and 15 transients (Studies,
constraint bracket). The 42 searches of dff_1 in each template and corner then take 420 to 630
transients in place of 336, and the dff_1 line of the budget grows from about 1,550 to between
1,880 and 2,720 transients. That line is measured again when the characteriser lands.
