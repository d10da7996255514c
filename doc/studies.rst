Studies
=======

The three cases of "Cases from a second review of the plan" concern parts that are not built yet, so
each was simulated on stand-ins before the part exists. A fourth study sizes inv_1 by its FO4 delay
and skew after extraction. Each study is a set of ngspice decks under
``studies/CASE/`` with a ``run`` script that takes the corner, ``tt`` or ``ss``.
``make -C studies`` runs the three studies at both corners and the check of simulator settings at
tt. This page gives what each study simulates, its figures and its verdict, and states the rule that
the part it concerns must follow. The retention bench, the characteriser and the datasheet follow
the rules given here.

Set-up
------

Every study runs the kit's combined models,
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, at the two corners of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model section
     - Temperature
     - VDD
   * - tt
     - tt
     - 25 C
     - 1.80 V
   * - ss
     - ss
     - 100 C
     - 1.60 V

The decks name no path of the machine. The run script writes the ``.lib`` line and the include of
the kit's hd cell netlists into a file ``kit.spice`` of the run folder, from ``$PDK_ROOT``, and
writes a ``.spiceinit`` that sets ``num_threads=1``. Each run has a folder of its own under
``build/``, which is never committed, or under ``$STUDY_RUN_DIR`` where that is set. Every figure
below is a line ``name = value`` that a deck printed, and each table names the deck and the corner
that made it. Each transient is bounded by its count of accepted steps (ngspice's ``stop after``),
and a run that stops short of its end time fails. No deck draws a random number, so no seed enters.

The parts that are not built yet are replaced as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Stand-in
   * - trimode_hdr_1
     - ``studies/parts/trimode_hdr_1.spice``, written at schematic level from the device table of the
       plan (glidetrack architecture, Tri-modal header). MS is 7.5 um as three 2.5 um fingers, and
       every control device is 0.42 um wide.
   * - rated unit block
     - ``studies/parts/unit_block.spice``, 64 instances of the library's own inv_1 schematic
       (``cells/inv_1/gt9.spice``), 32 with the input at VPWR and 32 at VGND, and 0.25 pF of rail
       capacitance. The rated 100 uA of active current is left out, since it bears only on
       active_vpwr. The 64 instances alone form the subcircuit standin_unit_devices, whose own
       capacitance on VPWR the drowsy target study measures. That study takes inv_1 from its
       extracted netlist instead.
   * - dff_1
     - the kit's sky130_fd_sc_hd__dfxtp_1
   * - always-on receiver
     - an inverter on VDD, 4 um of pfet_01v8_hvt in four 1 um fingers over 0.42 um of nfet_01v8
   * - proposed isolation cell
     - the kit's sky130_fd_sc_hd__lpflow_inputiso0p_1 on VDD, X = A and not SLEEP

Simulator settings
------------------

Three settings of ngspice change the figures of these studies by more than the effects under study.
The plan's benches need the same settings. The runs of ``studies/simulator_settings/`` (tt),
``studies/isolation_load/drowsy.sp`` (both corners, with gmin at 1e-15 and at the default) and
``studies/isolation_load/sleep.sp`` (tt, gear and trapezoidal) show them.

.. list-table::
   :header-rows: 1

   * - Setting
     - Figure with the default
     - Figure with the setting
     - Run
   * - gmin 1e-15. The default 1e-12 S across each junction carries 1.8 pA at 1.8 V, as much as a
       device's real leakage.
     - supply current in active standby 493 pA, MS current in drowsy 241 pA, drowsy level 1.422 V
     - 198 pA, 21.7 pA and 1.500 V
     - ``studies/isolation_load/drowsy.sp``, tt
   * - gmin 1e-15, as above
     - drowsy_saving 0.219, which fails the limit of 0.3
     - 0.345
     - ``studies/isolation_load/drowsy.sp``, ss
   * - gear integration. The trapezoidal rule rings from step to step at the 100 us steps of a long
       hold.
     - header supply current at the end of sleep 2.6 uA
     - 3.1 pA
     - ``studies/isolation_load/sleep.sp``, tt
   * - no ``m=`` on an instance. Once any instance of a cell whose devices carry ``m=`` has an
       ``m=`` of its own, ngspice 45 replaces the devices' multiplier with the instance's in every
       instance of that cell and applies none to the devices without one.
     - PMOS multiplier 1 in an instance without ``m=`` and 2 in one with ``m=2``, NMOS multiplier 1
       in the latter, where 4, 8 and 2 are written
     - 4 in a deck where no instance carries ``m=``
     - ``studies/simulator_settings/multiplier.sp`` and ``multiplier_alone.sp``, tt, on an inverter
       whose four PMOS fingers are written as ``m=4``
   * - no ``m=`` on an instance, as above. Where the fingers are written as separate lines, an
       instance's ``m=`` is ignored.
     - pull-up current 534.9 uA with ``m=2`` on the instance
     - 534.9 uA without it
     - ``studies/simulator_settings/multiplier_lines.sp``, tt, on inv_1's own schematic

The schematics of the library give each finger a line of its own, so that no instance changes
another.

The plan writes the unit block as instances with m=32. The benches must write out the 64 instances
instead, as ``studies/parts/unit_block.spice`` does.

Retention entry
---------------

The case is that the retention bench starts drowsy from its own DC point with ``.nodeset`` on the
storage nodes taken from the write phase, so the bench puts the written data back after entry and
cannot see a bit lost while SLEEP rises or VPWR falls (Cases from a second review of the plan,
case 1).

``studies/retention_entry/continuous.sp`` runs the whole sequence as one transient on the header
stand-in, its rated unit block and two dfxtp_1. One clock edge at 2 ns writes 0 into XFF0 and 1 into
XFF1, and CLK then stays low. DROWSY rises at 10 ns and SLEEP at 20 ns. The hold lasts 6 ms at a
maximum step of 10 us. D of each flop goes to the complement 50 ns before the wake, SLEEP falls, and
Q is read 30 ns later, before any clock edge. The drowsy DC point is solved afterwards in the same
session and serves only as the reference for settling. A second run of the same deck with
``upset=1`` plants an upset, a 1 ns pulse of 100 uA that pulls charge out of the stored 1 of XFF1 50
ns after SLEEP rises, while VPWR falls. ``studies/retention_entry/restart.sp`` runs the plan's
scheme. It solves the drowsy DC point with ``.nodeset`` on the four latch nodes of each flop, set
from the write phase of the continuous run, holds, drives D to the complement, wakes and reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Run
   * - drowsy DC level of VPWR
     - 1.4957 V
     - 1.4014 V
     - ``studies/retention_entry/continuous.sp``
   * - time from SLEEP rising to VPWR within 10 mV of the DC level
     - 2.75 ms
     - 1.40 ms
     - ``studies/retention_entry/continuous.sp``
   * - VPWR against the DC level 1 ms after SLEEP rises
     - 101 mV
     - 33 mV
     - ``studies/retention_entry/continuous.sp``
   * - retention_vpwr_error at the end of the 6 ms hold
     - 0.28 mV
     - 0.22 mV
     - ``studies/retention_entry/continuous.sp``
   * - retained
     - 1
     - 1
     - ``studies/retention_entry/continuous.sp``
   * - accepted steps of the transient
     - 779
     - 777
     - ``studies/retention_entry/continuous.sp``
   * - retained, with the planted upset
     - 0
     - 0
     - ``studies/retention_entry/continuous.sp``, upset=1
   * - retention_vpwr_error at time zero of the hold
     - 2 uV
     - 4 uV
     - ``studies/retention_entry/restart.sp``
   * - retained
     - 1
     - 1
     - ``studies/retention_entry/restart.sp``

The continuous run keeps both bits at both corners, so the stand-ins lose no data on entry. The
plan's scheme meets its hold condition at time zero by construction. The 2 and 4 uV that
``restart.sp`` prints are only the rounding of the DC level, which the deck carries to six digits.
Its time line has no entry at all, so an upset during entry cannot appear in it. The planted upset
shows that the continuous run reports such a loss. The case holds for the plan. The plan's estimate
of about 1 ms of hold at tt is short, since VPWR is still 101 mV above its DC level at 1 ms and
comes within 10 mV only after 2.75 ms.

The retention bench follows this rule. It runs the write, the drowsy entry, the hold, the wake and
the read as one transient, with no ``.nodeset``, ``.ic`` or restart after the write. The hold lasts
until VPWR has come within the limit of its drowsy point, and a margin after that, counted in time
constants of the rail (Retention hold, below). It runs at a maximum step of 10 us. The drowsy DC
point is solved separately and serves only as the reference for retention_vpwr_error, VPWR at the
end of the hold against that point. Q is read before any clock edge with D at the complement. The
bench uses the simulator settings above. The same hold for trimode_hdr_4 was not simulated.

The bench, ``benches/gt9/retention.sp`` and ``benches/gt12/retention.sp``, holds two dff_1 on
trimode_hdr_1 and its rated block, written out as 64 inv_1. The first clock edge, at 2 ns, writes 1
into XFF0 and 0 into XFF1, and the second, at 8 ns, writes 0 and 1, so that each bit read back was
written in the transient. DROWSY rises at 20 ns and SLEEP at 30 ns. The run is void when either
write leaves a Q more than 10% of VDD from its rail, and a bit counts as read back on the same
terms. Signoff judges the rows on extracted netlists, and dff_1 is neither drawn nor listed in the
configurations, so the bench was run with ngspice on the schematics of dff_1, trimode_hdr_1 and inv_1
at commit e4c657b, in a scratch folder that added the kit's combined models, the temperature and VDD
of the corner.

Runs of the same deck without its ``.nodeset`` line show that the drowsy DC point, solved from
nothing, does not hold the written data. In gt9 at tt it leaves the slave latch of XFF1 at its
metastable point, with SB at 0.545 V and S at 0.542 V, and XFF0 at the other bit. The crowbar
current of that latch puts VPWR at 1.2066 V, 331 mV under its level at the end of the hold. In the
other three runs one latch settles at the other bit, which moves the reference by 0.34 mV in gt12 at
tt and by 3.1 and 2.9 mV at ss. The bench therefore seeds SB and S of both flops with ``.nodeset``
at the written data. The seed acts on the DC points only, since the first write of the transient
overwrites it with the complement, and the run is void when the drowsy DC point does not hold the
written data. No ``.nodeset``, ``.ic`` or restart acts after the write.

.. list-table::
   :header-rows: 1

   * - Figure
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - drowsy DC level of VPWR, V
     - 1.53422
     - 1.45156
     - 1.54235
     - 1.46668
   * - retention_vpwr_error, mV
     - 2.90
     - 0.40
     - 2.26
     - 0.20
   * - retained
     - 1
     - 1
     - 1
     - 1
   * - accepted steps of the transient
     - 799
     - 797
     - 800
     - 799
   * - retained, with the planted upset
     - 0
     - 0
     - 0
     - 0
   * - accepted steps, with the planted upset
     - 833
     - 830
     - 833
     - 831
   * - time from SLEEP rising to VPWR within 10 mV of the DC level, ms
     - 4.72
     - 2.07
     - 4.45
     - 1.82
   * - VPWR against the DC level 1 ms after SLEEP rises, mV
     - 136
     - 48
     - 127
     - 35

Every row is from the bench at commit e4c657b on the schematics. The rows with the planted upset are
from the same deck with ``tests/faults/retention_upset.patch`` applied, which pulls 100 fC out of SB
of XFF1, the node that holds its 1, 50 ns after SLEEP rises. The last two rows are from a scratch
copy of the bench with two measures added before its end. Each run of the bench took 5.6 to 10.0 s
on one thread, with two runs side by side.

The schematic flops keep both bits at both corners in both libraries, and the planted upset flips
the stored 1 in all four runs. VPWR settles more slowly on the header's schematic than on the
stand-in. At tt it comes within 10 mV of its DC level 4.72 ms after SLEEP rises in gt9 and 4.45 ms
in gt12, against 2.75 ms on the stand-in, so the bench's hold, then 6 ms, had 1.28 ms in hand at tt,
and retention_vpwr_error ended at 2.90 mV against its limit of 10 mV.

On the extracted netlists of dff_1, trimode_hdr_1 and inv_1, a hold of 6 ms was too short.
``signoff run`` of both configurations at commit e6b4ae9 gave retained = 1 at tt and ss in both
libraries, and retention_vpwr_error of 0.38 mV in gt9 and 0.34 mV in gt12 at ss, but 11.97 mV in gt9
and 11.03 mV in gt12 at tt, over the limit of 10 mV. At the end of the hold at tt, VPWR stood at
1.5482 V in gt9 against a drowsy DC level of 1.5362 V, still falling toward it. ``signoff run
signoff/gt9.toml --only spec`` and the same for gt12 at commit cbebbbd gave 11.89 and 11.46 mV at tt.

Retention hold
~~~~~~~~~~~~~~

In drowsy, MS is a diode from VDD to VPWR, since MS2 and MD1 tie its gate to VPWR. When SLEEP rises,
VPWR stands at VDD, where MS carries almost nothing, and the leakage of the block and the flops
discharges the rail. MS's current grows by a factor of e for each I/g_MS that VPWR falls, where I is
its current and g_MS its small-signal conductance at the drowsy point, so the fall turns into an
exponential approach to the drowsy point. Its time constant is that of the rail, ``C / (g_MS +
g_L)``, where C is the capacitance on VPWR and g_L the slope of the block's leakage against VPWR,
all at the drowsy point.

``studies/retention_hold/run`` runs the committed bench on the extracted netlists of dff_1,
trimode_hdr_1 and inv_1, as ``benches/upset`` does but without the upset, and adds three steps after
the bench's own figures. First, a current of 1 A AC into VPWR at 100 Hz, at the drowsy DC point,
gives the rail's admittance. Its real part is g_MS + g_L, its imaginary part over the angular
frequency is C, and the part of the current that flows through VDD gives g_MS alone. The DC point
gives I. Second, a model of the settling from these four figures, ``C dx/dt = -(I (1 - exp(-x g_MS
/ I)) + g_L x)``, with x the height of VPWR above its drowsy point, is integrated from x equal to VDD
less the drowsy level. Third, the bench's own waveform is timed where it falls through 20, 10 and
5 mV above the drowsy point, and its decay time between 20 and 10 mV, the time between the two
crossings over ln 2, is set against the model's over the same levels. Times run from SLEEP rising.

.. list-table::
   :header-rows: 1

   * - Figure
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - C, capacitance on VPWR, pF
     - 0.461
     - 0.465
     - 0.493
     - 0.497
   * - I, current from VDD through the header, pA
     - 13.6
     - 175.9
     - 14.2
     - 175.4
   * - g_MS, nS
     - 0.287
     - 4.12
     - 0.309
     - 4.06
   * - g_L, nS
     - 0.073
     - 0.030
     - 0.078
     - 0.032
   * - time constant of the rail, ms
     - 1.280
     - 0.112
     - 1.274
     - 0.121
   * - model, VPWR within 10 mV of the drowsy point, ms
     - 6.87
     - 0.72
     - 6.80
     - 0.73
   * - the same, in time constants
     - 5.36
     - 6.43
     - 5.34
     - 6.04
   * - waveform, VPWR within 10 mV of the drowsy point, ms
     - 6.26
     - 0.69
     - 6.21
     - 0.70
   * - model, decay time from 20 to 10 mV, ms
     - 1.44
     - 0.132
     - 1.44
     - 0.143
   * - waveform, decay time from 20 to 10 mV, ms
     - 1.51
     - 0.137
     - 1.54
     - 0.148

Every row is from ``studies/retention_hold/run tt`` and ``studies/retention_hold/run ss`` at commit
8c6c933, which the target ``retention_hold`` of ``studies/Makefile`` runs, after ``signoff run`` of
both configurations had extracted the cells.

In gt9 at tt, the rail's time constant worked from the small-signal figures is 0.461 pF over
0.287 + 0.073 nS, which is 1.28 ms.
The rated rail capacitor gives 0.25 pF of the 0.461 pF, and the devices and wiring of the block, the
flops and the header the rest. I over g_MS is 47.5 mV at tt and 42.7 mV at ss, the step in VPWR that
changes MS's current by a factor of e.

The model and the bench's waveform give the same decay between 20 and 10 mV within 8% in all four
runs, 1.44 against 1.51 ms in gt9 at tt. Both lie 12 to 22% above the rail's time constant, since MS
is not yet linear 10 to 20 mV above the drowsy point. A time constant wrong by a factor of 2, through
C or through either conductance, would move the model's decay by that factor against the waveform's.
The model comes within 10 mV later than the waveform, 6.87 against 6.26 ms in gt9 at tt, because the
block's leakage grows faster than the straight line of g_L above the drowsy point. At VDD the block
and the flops draw 64.8 pA from the header at tt, at the first DC point of the bench's transient, where
the line gives 32.9 pA. The model's settling errs on the long side, which is the side that a hold
may take.

The hold is counted in time constants of the rail at tt, the slower corner, where the rail takes
6.87 ms against 0.73 ms at ss. ``benches/write_benches.py`` holds three figures. The time constant
is 1.28 ms, the larger of the two libraries. The settling takes 5.4 time constants, the larger of
5.36 and 5.34 rounded up. The margin is 3 time constants, after which an exponential tail has come
to 5% of the limit. The hold is 8.4 time constants, 10.75 ms, fixed when the deck is written. The
study stops with an error when the bench's hold is shorter than the model's settling and three time
constants in either library at the corner that it runs, so a change of the cells that slows the rail
shows when the study is run again. At the maximum step of 10 us, the transient takes about 1276
accepted steps, against about 800 with the 6 ms hold.

.. list-table::
   :header-rows: 1

   * - Library and corner
     - retention_vpwr_error, mV
     - retained
     - hold, ms
     - time constant, ms
     - retained, with the planted upset
   * - gt9 tt
     - 0.43
     - 1
     - 10.75
     - 1.280
     - 0
   * - gt9 ss
     - 0.45
     - 1
     - 10.75
     - 0.112
     - 0
   * - gt12 tt
     - 0.67
     - 1
     - 10.75
     - 1.274
     - 0
   * - gt12 ss
     - 0.44
     - 1
     - 10.75
     - 0.121
     - 0

retention_vpwr_error and retained are from ``signoff run signoff/gt9.toml`` and ``signoff run
signoff/gt12.toml`` at commit 8c6c933, on the netlists that those runs extracted. The time constants
are from the study above, and the last column is from ``benches/upset gt9`` and ``benches/upset
gt12`` at the same commit, after the sign-off runs. The study's own runs of the bench print
retention_vpwr_error within 0.1 mV of signoff's. At ss the hold lasts more than 80 time constants,
so the 0.4 mV that remains there is a standing difference between the end of the transient and the
DC point, not settling.

The gt12 cells changed after that run, when one-row logic devices moved into the logic part of each
band (Studies, FO4 of inv_1). The clean-clone CI run of commit 58b1201 on two cores then printed the
figures below, and ``benches/upset`` in the same run gave retained = 0 at both corners in both
libraries.

.. list-table::
   :header-rows: 1

   * - Library
     - retention_vpwr_error at tt, mV
     - retention_vpwr_error at ss, mV
     - retained
   * - gt9
     - 0.44
     - 0.45
     - 1 at both corners
   * - gt12
     - 0.40
     - 0.46
     - 1 at both corners

The decks that signoff ran at cbebbbd and 8c6c933 were copied and timed in ngspice on one thread,
one after another, in two passes on the eight-core machine with other work running on it. One run of
the bench took 3.3 to 6.1 s with the 6 ms hold, of which the analyses took 1.6 to 3.0 s, and 4.3 to
6.6 s with the hold of 10.75 ms, of which the analyses took 2.6 to 4.1 s.

Verdict: built. The bench runs in one transient, holds until VPWR has settled, keeps both bits and
loses the planted upset on the extracted cells, and retention_vpwr_error meets its limit at both
corners in both libraries.

Constraint bracket
------------------

The case is that each setup and hold search of the characteriser covers only the neighbouring grid
point's result within 100 ps, and eight halvings of that window leave no step to check its ends. If
the answer moves by more than 100 ps between neighbouring slews, the search converges on the edge of
its window (Cases from a second review of the plan, case 2).

``studies/constraint_bracket/setup.sp`` measures the setup time of dfxtp_1 at CLK rising, for D
rising and D falling, with the clock slew at 0.01 ns and the data slew at each point of the grid. A
slew is the 20 to 80% time, so a ramp lasts the slew over 0.6. The output load is 0.5 fF. A point
passes when Q takes the new value and its CLK-to-Q delay is within 10% of the delay with D settled
long before the edge, as the kit's ``violation_delay_degrade_pct`` of 10 states. Each search follows
the bracket rule below and bisects to 1 ps or less. At every grid point after the first, the deck
then replays the plan's search, eight halvings of the plan's own previous result plus or minus
100 ps with the ends never simulated, and prints what it returns. One session runs all searches of a
corner, and the run at ss also repeats them on the kit's ss grid of 0.01, 2.5 and 5.0 ns.

.. list-table::
   :header-rows: 1

   * - Data slew
     - Setup, D falling
     - Move from the neighbour
     - Plan's search returns
     - Setup, D rising
     - Move from the neighbour
     - Plan's search returns
   * - 0.01 ns, tt
     - 84.0 ps
     -
     -
     - 34.2 ps
     -
     -
   * - 0.5 ns, tt
     - 287.1 ps
     - 203.1 ps
     - 184.0 ps
     - 117.8 ps
     - 83.6 ps
     - 117.8 ps
   * - 1.5 ns, tt
     - 547.3 ps
     - 260.2 ps
     - 284.0 ps
     - 142.8 ps
     - 25.0 ps
     - 142.8 ps
   * - 0.01 ns, ss
     - 157.2 ps
     -
     -
     - 75.2 ps
     -
     -
   * - 0.5 ns, ss
     - 395.5 ps
     - 238.3 ps
     - 257.2 ps
     - 222.9 ps
     - 147.7 ps
     - 175.2 ps
   * - 1.5 ns, ss
     - 766.6 ps
     - 371.1 ps
     - 357.2 ps
     - 373.6 ps
     - 150.8 ps
     - 275.2 ps
   * - 2.5 ns, ss
     - 1048.6 ps
     - 891.4 ps
     - 257.2 ps
     - 462.7 ps
     - 387.5 ps
     - 175.2 ps
   * - 5.0 ns, ss
     - 1601.0 ps
     - 552.3 ps
     - 357.2 ps
     - 572.9 ps
     - 110.2 ps
     - 275.2 ps

All rows come from ``studies/constraint_bracket/setup.sp``, at the corner given, with ``slew2=2.5n
slew3=5n`` for the last two. The reference CLK-to-Q delay is 153.7 ps for D falling and 172.1 ps for
D rising at tt, and 245.9 ps and 279.1 ps at ss.

The kit's tt_025C_1v80 Liberty for sky130_fd_sc_hd__dfxtp_1, at a clock slew of 0.01 ns, gives
103.3, 318.8 and 620.7 ps for D falling, moves of 215.5 and 301.9 ps, so the kit's own
characterisation shows moves of the same size.

The answer moves by up to 260 ps between neighbours at tt and by up to 891 ps on the kit's ss grid,
against the 167 ps the case estimated. Wherever the move exceeds 100 ps, the plan's search returns
the edge of its window. At tt with D falling it returns 184.0 ps where the setup is 287.1 ps,
103 ps short, and 284.0 ps where it is 547.3 ps, 263 ps short, because each search starts from its
own short result. Every such error is optimistic, a setup time shorter than the flop needs.
The case holds.

The characteriser follows this bracket rule for every setup, hold and minimum pulse width search.

#. The first grid point of a table starts from the full-range window, -1 to 3 ns. Every later point
   starts from the neighbouring point's result plus or minus 100 ps.
#. Both ends are simulated first. While the low end passes, the window moves down by its width, and
   while the high end fails, it moves up by its width. The width doubles at each move. In all three
   searches the larger value passes, with hold measured as the time D stays after the clock edge.
#. A search that has no bracket, one end passing and the other failing, after four moves fails with
   an error naming the cell, arc, corner and grid point, and writes no value.
#. The bracket is then halved until it is 1 ps or less wide, and the passing end is the result.

In these runs a search took two end simulations, up to three moves, and 8 to 10 halvings, or 12 from
the full-range window. That is 10 to 15 transients where the plan counts 8, which the CI budget of
the characteriser must carry.

Verdict: not built yet. The characteriser does not exist, its rule is stated above, and the case
goes on the pending list.

Isolation load
--------------

The case is that a gated output held high sits at VPWR in drowsy, so an always-on receiver on VDD
has the same source-gate voltage as MS and draws a share of the block's leakage, and that in sleep
the output decays through mid-rail, drawing crowbar current and then reading as a false 0 (Cases
from a second review of the plan, case 3).

``studies/isolation_load/drowsy.sp`` solves the DC points of active standby and drowsy for the
header stand-in and its rated unit block, with one more gated inv_1 whose output OUT is high. OUT
drives two receivers and the isolation stand-in, each on a VDD source of its own, so that each
current reads apart. An ammeter carries MS's current into the rail. The receivers add no load to
VPWR, so the figures with one and two receivers follow from the same DC points.
``studies/isolation_load/sleep.sp`` then runs the entry to sleep with OUT high, for 200 ms at tt and
20 ms at ss, where VPWR falls about ten times faster.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Run
   * - source-gate voltage of MS in drowsy
     - 0.300 V
     - 0.192 V
     - ``studies/isolation_load/drowsy.sp``
   * - MS current in drowsy
     - 21.7 pA
     - 61.0 pA
     - ``studies/isolation_load/drowsy.sp``
   * - receiver current in drowsy
     - 131.4 pA
     - 169.7 pA
     - ``studies/isolation_load/drowsy.sp``
   * - receiver share, receiver current over MS current
     - 6.05
     - 2.78
     - ``studies/isolation_load/drowsy.sp``
   * - drowsy supply current with two receivers over that with none
     - 11.0
     - 6.4
     - ``studies/isolation_load/drowsy.sp``
   * - drowsy_saving without receivers (limit at least 0.3)
     - 0.867
     - 0.345
     - ``studies/isolation_load/drowsy.sp``
   * - drowsy_saving with one receiver
     - 0.227
     - -1.37
     - ``studies/isolation_load/drowsy.sp``
   * - drowsy_saving with two receivers
     - -0.376
     - -2.98
     - ``studies/isolation_load/drowsy.sp``
   * - drowsy_saving with the isolation stand-in in place of the receivers
     - 0.851
     - 0.358
     - ``studies/isolation_load/drowsy.sp``
   * - isolation stand-in current, active standby and drowsy
     - 4.7 and 3.8 pA
     - 4.3 and 1.5 pA
     - ``studies/isolation_load/drowsy.sp``
   * - time from SLEEP rising to OUT at mid-rail
     - 74.5 ms
     - 7.74 ms
     - ``studies/isolation_load/sleep.sp``
   * - time at which the receiver reads 0, and OUT then
     - 77.9 ms, 0.882 V
     - 7.42 ms, 0.825 V
     - ``studies/isolation_load/sleep.sp``
   * - peak crowbar current of the receiver
     - 11.0 uA
     - 3.78 uA
     - ``studies/isolation_load/sleep.sp``
   * - time the receiver draws more than a tenth of its peak
     - 75.5 ms
     - 4.86 ms
     - ``studies/isolation_load/sleep.sp``
   * - charge drawn by the receiver from 1 ms to the end
     - 462 nC
     - 9.79 nC
     - ``studies/isolation_load/sleep.sp``
   * - charge that leaves the rail capacitance over the same run
     - 0.38 pC
     - 0.37 pC
     - ``studies/isolation_load/sleep.sp``
   * - isolation stand-in, peak current and output after 1 ms
     - 3.8 pA, 0 V
     - 1.5 pA, 0 V
     - ``studies/isolation_load/sleep.sp``

One receiver draws six times MS's current at tt, not half of it, and drowsy_saving falls from 0.867
to 0.227, below its limit, with one receiver on one high output. At ss the saving is negative with a
single receiver. In sleep OUT takes about 75 ms, not 1 ms, to reach mid-rail at tt, and the receiver
then draws 462 nC in the first 200 ms of one entry, as much charge as the rated block leaks in about
39 minutes of active standby. The isolation stand-in holds its output at 0 and draws no more than
its own leakage in both modes.
The case holds, more strongly than it was stated.

The share was checked against a hand figure. The case's figure is the width ratio, 4/7.5 = 0.53,
which is 11 times too small. ``studies/isolation_load/drain_bias.sp`` measures single fingers at
the drowsy source-gate voltage that ``drowsy.sp`` printed, a 2.5 um finger of MS as a diode and a
1 um finger of the receiver both as a diode and with its drain at 0 V, as it is in the receiver.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - Run
   * - width ratio, 4 um over 7.5 um
     - 0.533
     - 0.533
     -
   * - drain factor, 1 um finger with its drain at 0 V over the same as a diode
     - 5.48
     - 2.86
     - ``studies/isolation_load/drain_bias.sp``
   * - width factor, current per um of a 1 um finger over that of a 2.5 um finger, both as diodes
     - 2.08
     - 1.82
     - ``studies/isolation_load/drain_bias.sp``
   * - hand figure, width ratio times drain factor times width factor
     - 6.06
     - 2.78
     -
   * - receiver share
     - 6.05
     - 2.78
     - ``studies/isolation_load/drowsy.sp``

The hand figure agrees with the bench within 0.3%, so a finger count lost from either device, a
factor of 3 or 4, would show. The width ratio alone misses because MS conducts at a drain-source
voltage of only 0.30 V while the receiver sees the full supply, and because the narrower fingers of
the receiver carry twice the current per um.

The library needs an isolation cell on real VDD whose clamp cuts the input's path from VDD, as in
the kit's clamp-low cell, where the input's NMOS stands in series with a device that SLEEP turns off
and the input's PMOS then has no drain-source voltage. The proposed row of the library table is
this.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - domain
     - height
     - first release
   * - aoniso_2
     - isolation, X = A and not SLEEP, clamps a gated output low while SLEEP is high
     - always-on
     - two rows
     - yes

Like the other always-on cells it sits on the rails VGND, VPWR, VGND with its PMOS in the VDD
island, takes VDD on a met2 pin, and has no VPB or VNB pin. The drowsy bench loads the rated block's
high outputs with always-on receivers through aoniso_2, and the routed block passes its outputs
through it.

Verdict: still open, and listed. The library table has no isolation cell yet. The proposed row is
above, and the cell, the drowsy bench's receivers and the block's isolation go on the pending list.

FO4 of inv_1
------------

inv_1 is sized for the least FO4 delay that meets the bound of the specification, fo4_skew of at most
0.20 at tt and ss, with margin at both corners, on the extracted netlist (glidetrack architecture,
Core cells, Design review of the architecture, finding 12, and Review of the cell-model change,
finding 17). It has one pfet_01v8_hvt finger of 1.0 um at 0.15 um length over one nfet_01v8 finger of
0.42 um at 0.19 um length, and is three sites (1.38 um) wide in both libraries, as wide as the kit's
inv_1. The fo4 bench covers inv_1 and aonbuf_2 together and waits for aonbuf_2, so this study shows
inv_1 alone.

``studies/fo4_inv_1/fo4.sp`` has an inv_1 drive four inv_1 inputs. Its input edge comes from one inv_1
driven by a 100 ps ramp, which also drives three more inputs, and every inverter of the chain is of
the kind under test. Delays are taken at 50% of VDD and slews from 20% to 80%. Rise is the delay to
the rising output and fall to the falling one, the FO4 delay is their mean, and fo4_skew is
abs(rise - fall) over the mean. The switching energy is the energy drawn from the supply of the device
under test over one rise and one fall of its output, from 0.9 to 4.9 ns, so the charge that its
input's coupling returns during the fall is netted out. The input capacitance is a quarter of the
charge per volt that the four loads draw while the output rises.

Figures
~~~~~~~

``studies/fo4_inv_1/run`` (``make -C studies fo4``) runs the deck at tt and ss on inv_1 of both
libraries, once on the netlist that ``signoff extract`` writes and once on the schematic, and on the
kit's sky130_fd_sc_hd__inv_1 as extracted by ``signoff extract signoff/gt9.toml
sky130_fd_sc_hd__inv_1``. ``make`` and those extractions come first. The ratio is the FO4 delay over
that of the kit's inv_1 at the same corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Rise (ps)
     - Fall (ps)
     - fo4_skew
     - FO4 delay (ps)
     - Ratio to the kit's inv_1
     - Energy (fJ)
     - Input (fF)
   * - gt9 inv_1, extracted
     - tt
     - 125.2
     - 104.7
     - 0.178
     - 114.9
     - 1.15
     - 33.76
     - 2.13
   * - gt9 inv_1, extracted
     - ss
     - 190.8
     - 166.8
     - 0.134
     - 178.8
     - 1.20
     - 26.59
     - 2.09
   * - gt12 inv_1, extracted
     - tt
     - 125.3
     - 104.8
     - 0.178
     - 115.0
     - 1.15
     - 33.80
     - 2.13
   * - gt12 inv_1, extracted
     - ss
     - 190.9
     - 167.0
     - 0.134
     - 179.0
     - 1.20
     - 26.62
     - 2.09
   * - sky130_fd_sc_hd__inv_1, extracted
     - tt
     - 114.8
     - 84.7
     - 0.302
     - 99.8
     - 1.00
     - 37.65
     - 2.42
   * - sky130_fd_sc_hd__inv_1, extracted
     - ss
     - 164.7
     - 133.0
     - 0.213
     - 148.8
     - 1.00
     - 29.53
     - 2.37
   * - inv_1 of both libraries, schematic
     - tt
     - 100.7
     - 81.7
     - 0.209
     - 91.2
     - 0.91
     - 26.43
     - 1.82
   * - inv_1 of both libraries, schematic
     - ss
     - 149.7
     - 128.8
     - 0.150
     - 139.2
     - 0.94
     - 20.54
     - 1.77

Every row comes from ``make -C studies fo4`` at commit 60854d8. The gt9 rows agree with the chosen
row of the sweep below. The two libraries' inv_1 differ by at most 0.2 ps, since both take 0.29 fF of
wiring on A. inv_1 is 1.15 times slower than the kit's at tt and 1.20 at ss, and draws 0.90 times its
energy. The kit's inv_1 exceeds the bound itself. The schematic gives no diffusion areas and so
carries no junction capacitance. It reads 21% to 22% fast, and its skew at tt, 0.209, is past the
bound, so the margin rests on the extracted drains. The extracted rows are the ones that stand.

These figures hold for the input edge of the ramp-driven inv_1. With the edge of a steady FO4 chain,
inv_1 fails the bound of 0.20 at tt in both libraries.

Input wiring in gt12
~~~~~~~~~~~~~~~~~~~~

Before commit 7abff1d, gt12 drew each logic device against the rail side of a band sized for the
sleep devices. The 1.0 um P diffusion of inv_1 then stood at 2.845 to 3.845 um over an N diffusion
at 0.235 to 0.655 um, and the poly of A crossed 2.19 um of channel over the p-well and the n-well.
gt12 now draws logic devices in the logic part of each band, next to the channel (Row templates,
Bands), where the channel of inv_1 is 0.94 um against 0.83 um in gt9. The extracted capacitors on A
are summed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - gt12, cbebbbd
     - gt12, 7abff1d
     - gt9
     - Kit's inv_1
   * - wiring on A to VNB (fF)
     - 0.252
     - 0.166
     - 0.154
     - 0.133
   * - wiring on A to VPB (fF)
     - 0.115
     - 0.046
     - 0.040
     - 0.045
   * - all wiring on A (fF)
     - 0.471
     - 0.286
     - 0.286
     - 0.319
   * - input from the gate oxide and the wiring on A (fF)
     - 2.36
     - 2.17
     - 2.17
     - 2.36
   * - input in the deck at tt (fF)
     - 2.33
     - 2.13
     - 2.13
     - 2.42
   * - rise and fall at tt (ps)
     - 136.0 and 114.4
     - 125.3 and 104.8
     - 125.2 and 104.7
     - 114.8 and 84.7
   * - rise and fall at ss (ps)
     - 207.4 and 182.4
     - 190.9 and 167.0
     - 190.8 and 166.8
     - 164.7 and 133.0
   * - ratio to the kit's inv_1, tt and ss
     - 1.26 and 1.31
     - 1.15 and 1.20
     - 1.15 and 1.20
     - 1.00

The wiring comes from the netlists of ``signoff extract signoff/gt12.toml`` at each commit, of
``signoff extract signoff/gt9.toml`` and of ``signoff extract signoff/gt9.toml
sky130_fd_sc_hd__inv_1``. The delays at cbebbbd come from ``make -C studies fo4`` at that commit, set
against the kit's figures of the run at 60854d8, and the other delays from the run at 60854d8. The
input from the gate oxide and wiring is that of ``studies/fo4_inv_1/input_capacitance.awk``, and the input in the deck at
cbebbbd a quarter of that run's fanout_ff. At cbebbbd, fo4_skew of gt12 was 0.172 at tt and 0.128 at
ss, and the energy 36.75 and 28.95 fJ. The gt12 wiring on Y fell with the channel too, from 0.388 to
0.263 fF.

Second estimate
~~~~~~~~~~~~~~~

``studies/fo4_inv_1/lumped.sp`` runs the same stage with each inv_1 load replaced by a capacitor of
the input worked out from the netlist, the gate oxide of both devices at the tt models' oxide thickness
(4.148 nm for nfet_01v8 and 4.23 nm for pfet_01v8_hvt, so 8.325 and 8.163 fF/um2) and the extracted
wiring on A. The run script takes that input from each extracted netlist with
``input_capacitance.awk`` and runs the deck after ``fo4.sp``. The device under test keeps its
extracted netlist, and its input edge still comes from an inv_1, whose three side loads are
capacitors as well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Load (fF)
     - Rise, FO4 and lumped (ps)
     - Fall, FO4 and lumped (ps)
   * - gt9 inv_1
     - tt
     - 8.70
     - 125.2 and 125.1
     - 104.7 and 114.3
   * - gt9 inv_1
     - ss
     - 8.70
     - 190.8 and 194.1
     - 166.8 and 184.6
   * - gt12 inv_1
     - tt
     - 8.70
     - 125.3 and 125.1
     - 104.8 and 114.4
   * - gt12 inv_1
     - ss
     - 8.70
     - 190.9 and 194.2
     - 167.0 and 184.6
   * - sky130_fd_sc_hd__inv_1
     - tt
     - 9.42
     - 114.8 and 113.8
     - 84.7 and 84.9
   * - sky130_fd_sc_hd__inv_1
     - ss
     - 9.42
     - 164.7 and 168.0
     - 133.0 and 134.9

The figures are from the same run at commit 60854d8. The rise agrees within 2.1% in every row, and
the kit's fall within 1.5%. The fall of the library's inv_1 is 9% to 11% slower with the capacitors
than in the FO4 stage, which the kit's inv_1 does not show, so the capacitors stand for the loads'
falling edge less well. A load or a delay off by a factor of two would still show, and so would
exchanged edges, since the FO4 fall lies 16% under the lumped rise at tt and 14% at ss. The input by
hand lies 2% above the deck's figure for the library's inv_1 and 3% below it for the kit's.

The energy was checked against C VDD^2 from the extracted gt9 netlist at 7abff1d and the models. At
tt:

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - gate oxide of the four inputs, 4 x (1.0 x 0.15 x 8.163 + 0.42 x 0.19 x 8.325)
     - 7.56
   * - extracted wiring of A in the four loads, 4 x 0.286
     - 1.14
   * - extracted wiring of Y in the device under test
     - 0.26
   * - lower sum, 29.0 fJ at 1.80 V and 22.9 fJ at 1.60 V
     - 8.96
   * - drain junctions on Y at zero bias, from the extracted ad and pd and the tt models' cjs,
       cjsws and cjswgs (NMOS 0.43, PMOS 0.83)
     - 1.27
   * - gate-drain overlap of the device under test, cgdo x W, counted twice for the opposite swing
       of A
     - 0.32
   * - upper sum, 34.2 fJ at 1.80 V and 27.0 fJ at 1.60 V
     - 10.55

The simulated 33.76 fJ at tt and 26.59 fJ at ss fall between the sums, whose ratio is 1.18, so an
energy off by a factor of two, a load counted twice or a lost input would show. The charge that the
device under test delivers to its four loads over VDD is 8.53 fF at tt, 2.0% under the gate oxide
and A wiring of the loads (8.70 fF).

Sweep
~~~~~

``studies/fo4_inv_1/sweep.py`` (``make -C studies fo4_sweep``, after ``make``) takes each sizing of
its list in a run folder of its own under ``build/studies/fo4_inv_1_sweep/``. It writes a plan and
a schematic with one line for each finger, draws the gt9 layout with the generator, extracts it
with ``signoff extract`` through a scratch configuration in that folder, and runs ``fo4.sp`` at tt
and ss. The N finger stands under the first P finger, or under the second of three or four. The
kit's sky130_fd_sc_hd__inv_1 is extracted in the same way and runs through the same deck in the same
run. No NMOS length of 0.18 um is swept, since that length is the edge of two of the models' length
bins.

The rule of choice is stated in the script. A sizing must give fo4_skew of at most 0.18 at both
corners, a margin of a tenth of the bound. Of those, the one with the least mean delay at tt is
taken, unless a sizing of fewer sites comes within 5% of that delay, in which case the fastest of
the fewest sites is taken. The one-finger sizings are three sites wide, the two-finger sizings five,
the three-finger sizing six and the first sizing eight. The chosen sizing is both the fastest that
meets the margin and one of the narrowest, so the width rule does not decide.

.. list-table::
   :header-rows: 1

   * - P fingers x width / N width at length (um)
     - Sites
     - Mean, tt (ps)
     - fo4_skew, tt
     - Energy, tt (fJ)
     - Mean, ss (ps)
     - fo4_skew, ss
     - Energy, ss (fJ)
   * - 4 x 1.00 / 0.42 at 0.15, the first sizing
     - 8
     - 177.5
     - 0.074
     - 102.77
     - 291.2
     - 0.060
     - 81.06
   * - 2 x 0.70 / 0.42 at 0.19
     - 5
     - 141.9
     - 0.118
     - 49.64
     - 224.7
     - 0.101
     - 38.97
   * - 2 x 0.70 / 0.42 at 0.15
     - 5
     - 129.3
     - 0.164
     - 48.17
     - 208.5
     - 0.110
     - 37.84
   * - 2 x 0.70 / 0.42 at 0.17
     - 5
     - 136.9
     - 0.130
     - 48.91
     - 225.6
     - 0.088
     - 38.41
   * - 2 x 0.70 / 0.42 at 0.22
     - 5
     - 146.1
     - 0.134
     - 50.71
     - 228.9
     - 0.128
     - 39.82
   * - 2 x 0.60 / 0.42 at 0.17
     - 5
     - 144.5
     - 0.132
     - 47.72
     - 239.3
     - 0.085
     - 37.42
   * - 2 x 0.60 / 0.42 at 0.19
     - 5
     - 149.7
     - 0.121
     - 48.46
     - 238.6
     - 0.100
     - 38.00
   * - 2 x 0.80 / 0.42 at 0.17
     - 5
     - 139.3
     - 0.123
     - 53.23
     - 229.5
     - 0.091
     - 41.86
   * - 2 x 1.00 / 0.42 at 0.15
     - 5
     - 132.7
     - 0.148
     - 58.45
     - 213.9
     - 0.111
     - 46.11
   * - 3 x 0.70 / 0.42 at 0.15
     - 6
     - 138.9
     - 0.128
     - 62.43
     - 225.5
     - 0.094
     - 49.01
   * - 1 x 1.00 / 0.42 at 0.17
     - 3
     - 110.0
     - 0.195
     - 32.92
     - 177.5
     - 0.119
     - 25.92
   * - 1 x 1.00 / 0.42 at 0.19, chosen
     - 3
     - 114.9
     - 0.178
     - 33.76
     - 178.8
     - 0.134
     - 26.59
   * - 1 x 1.00 / 0.42 at 0.21
     - 3
     - 118.0
     - 0.188
     - 34.58
     - 182.2
     - 0.153
     - 27.24
   * - 1 x 0.90 / 0.42 at 0.19
     - 3
     - 116.4
     - 0.182
     - 32.34
     - 180.7
     - 0.133
     - 25.41
   * - sky130_fd_sc_hd__inv_1, 1 x 1.00 / 0.65 at 0.15
     - 3
     - 99.8
     - 0.302
     - 37.65
     - 148.8
     - 0.213
     - 29.53

Every row comes from one run of ``studies/fo4_inv_1/sweep.py --jobs 3`` at commit 3dcfd7d, on the
extracted netlists. The first run at commit 68aeb92 chose the same sizing, which was then four sites
wide, as were the two- and three-finger sizings, and the first sizing five. Eleven sizings meet the
margin at both corners. The chosen one is the fastest of them at tt and also at ss, where it is 14%
faster than the next. Of the other one-finger sizings, the one at 0.17 um is faster at tt but exceeds
0.18 there at 0.195, and those at 0.21 um and at 0.90 um are slower and exceed it too. None of the
library's sizings exceeds 0.18 at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - First sizing
     - inv_1
     - Kit's inv_1
   * - rise, tt and ss (ps)
     - 184.1 and 299.9
     - 125.2 and 190.8
     - 114.8 and 164.7
   * - fall, tt and ss (ps)
     - 170.9 and 282.5
     - 104.7 and 166.8
     - 84.7 and 133.0
   * - mean delay, tt and ss (ps)
     - 177.5 and 291.2
     - 114.9 and 178.8
     - 99.8 and 148.8
   * - fo4_skew, tt and ss
     - 0.074 and 0.060
     - 0.178 and 0.134
     - 0.302 and 0.213
   * - switching energy, tt and ss (fJ)
     - 102.77 and 81.06
     - 33.76 and 26.59
     - 37.65 and 29.53
   * - width in gt9 (um), and sites of 0.46 um
     - 3.68, 8
     - 1.38, 3
     - 1.38, 3
   * - cell area in gt9 (um2)
     - 10.01
     - 3.75
     - 3.75
   * - gate area (um2)
     - 0.663
     - 0.230
     - 0.248

The figures are from the same sweep. At tt inv_1 is 35% faster than the first sizing (39% at ss),
draws a third of its energy, and takes five sites less. The pin tracks of A and Y set its width, not
the longer N gate (Row templates, inv_1 width in gt9).

The skew margin of the chosen sizing is 0.002 under 0.18 at tt, with the input edge of the ramp-driven
inv_1 of ``fo4.sp``. With the edge of a steady FO4 chain it fails the bound of 0.20 at tt. Its
neighbours in length, 0.17 and 0.21 um, and in width, 0.90 um, give 0.182 to 0.195 at tt, past the
margin but inside the bound. The deck's on-current of the 0.42 um NMOS is 185.4, 171.1, 165.1, 164.8
and 164.0 uA at lengths of 0.15, 0.17, 0.19, 0.21 and 0.22 um at tt, and 99.6, 89.5, 91.6, 92.7 and
92.7 uA at ss, where it rises again past 0.18 um, the edge of two of the models' length bins. Past
0.19 um a longer NMOS therefore slows the fall mostly through its own gate load, which slows the rise
of the stage before as well, and the skew grows again.

Effect on the other studies
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rated unit block of the header studies and the pull-up check of ``multiplier_lines.sp`` take
``cells/inv_1/gt9.spice``, so they now run with the resized inv_1. The figures of Retention entry,
Isolation load and Simulator settings above were made with the first sizing. A run of ``make -k -C
studies -j7`` at commit 68aeb92 gives the following, and the rows
``glidetrack:study:rated_block``, ``glidetrack:study:isolation_sleep`` and
``glidetrack:study:multiplier_lines`` of the pending list hold them.

.. list-table::
   :header-rows: 1

   * - Figure
     - First sizing
     - inv_1 as resized
     - Run
   * - drowsy_saving without receivers, tt and ss (limit at least 0.3)
     - 0.867 and 0.345
     - 0.767 and 0.239
     - ``studies/isolation_load/drowsy.sp``
   * - drowsy_saving with the isolation stand-in, tt and ss
     - 0.851 and 0.358
     - 0.719 and 0.291
     - ``studies/isolation_load/drowsy.sp``
   * - drowsy DC level of VPWR, tt and ss
     - 1.4957 and 1.4014 V
     - 1.5228 and 1.4340 V
     - ``studies/retention_entry/continuous.sp``
   * - time from SLEEP rising to VPWR within 10 mV of the DC level, tt and ss
     - 2.75 and 1.40 ms
     - 4.69 and 1.93 ms
     - ``studies/retention_entry/continuous.sp``
   * - retained, and retained with the planted upset, at both corners
     - 1 and 0
     - 1 and 0
     - ``studies/retention_entry/continuous.sp``
   * - time from SLEEP rising to OUT at mid-rail, tt and ss
     - 74.5 and 7.74 ms
     - 170 and 17.2 ms
     - ``studies/isolation_load/sleep.sp``
   * - pull-up current with and without m=2 on the instance
     - 534.9 uA
     - 133.7 uA
     - ``studies/simulator_settings/multiplier_lines.sp``

The block leaks less, so VPWR settles higher in drowsy and decays more than twice as slowly in
sleep. The stand-in header with 7.5 um of MS then misses the drowsy_saving limit at ss, and
``sleep.sp`` fails at both corners, since the receiver's crowbar current has not fallen to a tenth
of its peak by the end of its run, 200 ms at tt and 20 ms at ss. The retention bench's hold, then 6 ms,
still covered the settling. inv_1 now has a single PMOS finger, so ``multiplier_lines.sp`` no longer shows that
separate finger lines ignore an instance's m=.


Drowsy target
-------------

The drowsy target of each header is the DC level of VPWR that its schematic reaches with its rated
block in drowsy (glidetrack architecture, Tri-modal header). ``studies/drowsy_target/circuit.sp``
solves the DC points of both headers of one library on the schematics under ``cells/``, each with its
rated block built from ``studies/parts/unit_block.spice``, in drowsy, in active with the rated
current, and in sleep. The block's inv_1 is the library's cell as drawn, the netlist
``build/extracted/sky130_gt_sc_LIB__inv_1.spice`` that ``signoff extract signoff/LIB.toml
sky130_gt_sc_LIB__inv_1`` writes, so ``make`` and that extraction in both libraries come first. The
run script stops before any simulation, naming the file, when that netlist is missing, is older than
the layout of inv_1, or does not open with the ports of inv_1's schematic. It also stops when the
width or finger count of MS or the width or length of MS1 in a header's schematic is missing, is
given twice, or is not a plain number. An ammeter from MS's drain
into the block reads the block's leakage at the drowsy level. ``studies/drowsy_target/block.sp``
measures the capacitance of one unit block's own devices on VPWR. ``studies/drowsy_target/device.sp``
then simulates one finger of MS and one MS1 alone at the corner and makes five hand calculations
from them.

* Drowsy level. MS is diode-connected in drowsy, so the level is VDD less the source-gate voltage at
  which the fingers of MS, diode-connected, carry the block's leakage. The deck sweeps one finger
  diode-connected and reads that voltage from its current times the finger count.
* Drop at the rated current. The current of one finger at a source-gate voltage of VDD and an 80 mV
  drop gives the on-conductance, and the drop is the rated current over it.
* Wake time. The rated capacitance is charged over the step from the level of the mode to 95% of
  VDD by MS's current at the middle of that step, with the gate at VGND.
* Wake time with the gate. Before that current flows, MS1 must pull GS from its level in the mode
  to VGND. GS sits at VDD in sleep and at VPWR in drowsy. The deck ramps the gate of one finger of
  MS over that fall in 1 us, with the drain held at VPWR of the mode and the source and body at VDD,
  and integrates the gate current for the charge, which the finger count multiplies. MS1, at the
  size that the header's schematic gives and with its gate at VDD, supplies its current at the
  middle of the fall. The gate charge over that current is added to the rail charge above.
* Wake time with the gate and the block. The rail charge is taken again with the capacitance of the
  rated block's own devices beside the rated capacitance, one unit block for trimode_hdr_1 and four
  for trimode_hdr_4, and the gate term is added as before.

The capacitance of the block's devices is measured on the 64 inv_1 of one unit block without its
0.25 pF, on inv_1's extracted netlist with its wiring capacitance. A voltage source holds their VPWR
at the level of the mode from the circuit run, ramps it to 95% of VDD over 1 us and holds it there.
The charge that the source delivers over the ramp, divided by the step, is the capacitance over that
step, one figure from sleep and one from drowsy. The ramp is slow enough that the block's outputs
follow VPWR, so the figure is the quasi-static capacitance. The current at the end of the hold is the
block's leakage at the top of the step, and the deck fails when that current over the 1 us ramp
reaches 1% of the charge. It reaches 0.7% at ss from drowsy and 0.1% at tt, so leakage raises the
capacitance by less than that. The deck also fails when a level lies outside 0 V to 95% of VDD or the
block draws no charge, and device.sp fails when a block capacitance is zero or there is no block.

The block was first built from inv_1's schematic, which gives its devices no diffusion areas. With the
targets of that study (commit f061173), the drowsy and mode_map benches failed at ss on the extracted
netlists. ``signoff sim signoff/gt9.toml drowsy --corner ss_100C_1v60`` with the decks of commit
f5e71bc gave VPWR in drowsy of 1.3794 and 1.3785 V, so drowsy_error was 81 and 82 mV against the limit
of 25 mV, and ``signoff sim signoff/gt9.toml mode_map`` at the same corner and commit gave a
mode_map_ok of 0. At tt the same netlists lie within 1.7 mV of the former targets. The extracted inv_1
differs from its schematic at DC only in the ad, pd, as and ps of its two devices. With them the block
leaks 170 pA at the drowsy level at ss in place of 21.6 pA, and the level falls to 1.378 V, so the
junctions of the block's drains set the drowsy level at ss. The header stays at its schematic, since
the target is the level that its schematic gives. Datasheet, Measured figures gives how near the
benches, which carry the header as drawn, come to the targets.

``studies/drowsy_target/run CORNER`` runs both libraries. Each figure below is from that run at commit
f504b40, gt9 before gt12, trimode_hdr_1 before trimode_hdr_4, except the last eleven rows. Of those,
the first seven are from the same run at commit 1ee8ad4 and the last four from the same run at
commit 76d5791. Each of those commits left the figures of the earlier rows unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - drowsy level, DC point, V
     - 1.54339, 1.54302
     - 1.37793, 1.37792
     - 1.55161, 1.55121
     - 1.39295, 1.39294
   * - block leakage at that level, pA
     - 7.38, 29.8
     - 170, 680
     - 7.88, 31.9
     - 170, 681
   * - drowsy level, hand calculation, V
     - 1.54330, 1.54299
     - 1.37792, 1.37791
     - 1.55152, 1.55119
     - 1.39294, 1.39293
   * - subthreshold slope of MS above the level, mV per decade
     - 74.3
     - 94.3
     - 74.0
     - 95.1
   * - current of MS at an 80 mV drop, uA per um
     - 19.1
     - 14.3
     - 19.5
     - 15.1
   * - drop at the rated current, DC point, mV
     - 41.3
     - 55.4
     - 23.1
     - 29.9
   * - drop at the rated current, hand calculation, mV
     - 42.3
     - 56.5
     - 24.0
     - 31.1
   * - VPWR in sleep, DC point, V
     - 0.454, 0.415
     - 0.0027, 0.0024
     - 0.448, 0.405
     - 0.0031, 0.0029
   * - wake from sleep, hand calculation, ns
     - 0.31, 0.32
     - 0.51, 0.51
     - 0.18, 0.18
     - 0.29, 0.29
   * - wake from drowsy, hand calculation, ns
     - 0.11, 0.11
     - 0.14, 0.14
     - 0.06, 0.06
     - 0.07, 0.07
   * - gate capacitance of MS over the fall from VDD, fF
     - 8.65, 34.6
     - 8.53, 34.1
     - 14.9, 59.7
     - 14.6, 58.3
   * - gate capacitance of MS over the fall from the drowsy level, fF
     - 9.62, 38.5
     - 9.44, 37.8
     - 16.6, 66.3
     - 16.2, 64.6
   * - current of MS1 at the middle of the fall from VDD, uA
     - 165
     - 87.3
     - 165
     - 87.3
   * - current of MS1 at the middle of the fall from the drowsy level, uA
     - 160
     - 84.9
     - 160
     - 85.1
   * - discharge of GS, from sleep and from drowsy, ns
     - 0.09, 0.38 and 0.09, 0.37
     - 0.16, 0.62 and 0.15, 0.61
     - 0.16, 0.65 and 0.16, 0.64
     - 0.27, 1.07 and 0.26, 1.06
   * - wake from sleep, hand calculation with the gate, ns
     - 0.40, 0.69
     - 0.67, 1.13
     - 0.34, 0.83
     - 0.55, 1.35
   * - wake from drowsy, hand calculation with the gate, ns
     - 0.20, 0.48
     - 0.29, 0.75
     - 0.22, 0.70
     - 0.34, 1.13
   * - capacitance of one unit block's devices over the step from sleep, fF
     - 165, 164
     - 165, 165
     - 182, 181
     - 182, 182
   * - capacitance of one unit block's devices over the step from drowsy, fF
     - 170, 170
     - 174, 174
     - 187, 187
     - 191, 191
   * - wake from sleep, hand calculation with the gate and the block, ns
     - 0.61, 0.90
     - 1.00, 1.47
     - 0.47, 0.96
     - 0.76, 1.56
   * - wake from drowsy, hand calculation with the gate and the block, ns
     - 0.27, 0.55
     - 0.39, 0.85
     - 0.26, 0.75
     - 0.39, 1.19

The hand calculation of the drowsy level meets the DC point within 0.09 mV, so the level is where
the diode-connected MS carries the block's leakage, and GS sits 0.25 nV (tt) and 2.1 nV (ss) from
VPWR. These DC levels are the targets in ``benches/drowsy_targets.csv``, rounded to 0.1 mV. The
level of trimode_hdr_1 in gt12 at ss, printed as 1.39295, is 1.392949 V when the deck prints it
with nine digits, so its target is 1.3929. At tt the extracted block leaks about 5% less than the
schematic one did, and the levels rose by 1.5 to 2.0 mV. The hand calculation of the drop is 2 to
4% above the DC point, because the conductance of MS falls as its drop grows, so the conductance
taken at 80 mV is lower than at the drop that the block sees. It puts active_vpwr at 0.976 and 0.965
for gt9 at tt and ss, against 0.977 and 0.965 from the mode_map bench (Datasheet, measured
figures). The plan's estimate of about 13 uA per um at an 80 mV drop at ss is close to the 14.3 and
15.1 uA per um found here.

The wakeup bench measures 0.73 to 2.01 ns from sleep and 0.39 to 1.07 ns from drowsy on the
extracted netlists (Datasheet, measured figures), 2.9 to 15 times the hand calculation of the rail
charge alone, which covers only the charge of the rated capacitance. The discharge of GS by MS1
takes 0.09 to 1.07 ns and grows with the width of MS. It is nearly the same from sleep and from
drowsy, because the fall from the drowsy level is shorter but its gate capacitance is about 11%
higher, the channel of MS forming over more of it. With the gate the hand calculation comes within
a factor of 0.95 to 2.33 of the bench. The table gives the bench's figure over the hand calculation
with the gate.

.. list-table::
   :header-rows: 1

   * - Bench over hand calculation with the gate
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - wake from sleep
     - 2.33, 1.79
     - 2.25, 1.77
     - 2.15, 1.44
     - 2.04, 1.45
   * - wake from drowsy
     - 2.14, 1.34
     - 2.15, 1.31
     - 1.77, 0.99
     - 1.75, 0.95

For trimode_hdr_4 every ratio lies between 0.95 and 1.79, so a bench figure of twice the true wake
would stand 1.9 to 3.6 times the calculation and would be caught. For trimode_hdr_1 the calculation
misses the aim of a factor of 2. Six of its eight ratios lie between 2.04 and 2.33, and the other
two are 1.75 and 1.77. The shortfall is largest where the gate term is smallest, which puts most of
what is still missing in the rail phase. This calculation leaves out the capacitance of the block's
own devices and of the extracted wiring, which the bench carries on VPWR beside the rated
capacitance, and the calculation with the block adds it.

One unit block's own devices hold 164 to 191 fF on VPWR, 66 to 77% of its rated 0.25 pF, so the
rail charge of both headers grows by that share. That is 2.6 to 3.0 fF for each inv_1, the higher
figures in gt12. The capacitance over the step from drowsy is 3 to 6% above that from sleep. With
the block the hand calculation comes within a factor of 0.90 to 1.61 of the bench. The table gives
the bench's figure over the hand calculation with the gate and the block.

.. list-table::
   :header-rows: 1

   * - Bench over hand calculation with the gate and the block
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - wake from sleep
     - 1.55, 1.38
     - 1.50, 1.37
     - 1.56, 1.24
     - 1.48, 1.25
   * - wake from drowsy
     - 1.56, 1.16
     - 1.61, 1.16
     - 1.47, 0.93
     - 1.50, 0.90

Every one of the sixteen ratios now lies within a factor of 2, so the calculation meets that aim for
both headers at both corners in both libraries. For trimode_hdr_1 the ratios lie between 1.47 and
1.61, where they were 1.75 to 2.33 with the gate alone, and for trimode_hdr_4 between 0.90 and 1.38.
A bench figure of twice the true wake would stand 1.80 to 3.22 times this calculation. It would stand
under twice the calculation only for trimode_hdr_4 of gt12 from drowsy, at 1.86 and 1.80. Those two
ratios, the only ones under 1, are where the gate term is largest, 0.64 and 1.06 ns of the 0.75 and
1.19 ns.

The calculation with the block still leaves out the capacitance of the header's own devices and
wiring on VPWR, the delay of the SLEEP inverter that drives MS1, the charge of MS's gate-drain
overlap as VPWR rises, and the current of MS2 while it turns off. It takes MS's current at the middle
of the step for the whole step. It takes the block's capacitance as quasi-static, while in a wake of
about 1 ns the block's outputs may lag VPWR. It also takes the fall of GS and the rise of VPWR one
after the other, while in the bench the rail starts to rise before GS reaches VGND, which makes the
wake shorter. The bench's figures are well inside the limit of 10 ns, and all three calculations give
the drowsy wake as the shorter, as the bench does.

The row drowsy_saving needs the block's high outputs to drive always-on receivers through
aoniso_2, which is not drawn. The drowsy bench prints two figures in its place, under names of their
own. bare_block_saving is one less the drowsy over the active-standby supply current of the header
with its rated block alone. one_receiver_saving adds the current of one unclamped always-on receiver
on VDD (the isolation load study's stand-in, 4 um of hvt PMOS over 0.42 um of NMOS), driven by a
high output of the block, to both currents. Each figure is from the drowsy bench of ``signoff run
signoff/LIB.toml --only spec`` at commit ca7c9de, on the extracted netlists, trimode_hdr_1 before
trimode_hdr_4.

.. list-table::
   :header-rows: 1

   * - Figure
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - bare_block_saving
     - 0.766, 0.826
     - 0.048, 0.051
     - 0.756, 0.816
     - 0.046, 0.049
   * - one_receiver_saving
     - 0.122, 0.642
     - -1.692, -0.406
     - 0.250, 0.671
     - -1.173, -0.271

At ss the bare block saves about 0.05 with either header in either library, far under the limit of
0.3, so the supply current in drowsy is 95% of that in active standby. On the schematics, whose
inv_1 had no drain junctions, it saved 0.206 to 0.243 at ss (``signoff sim signoff/LIB.toml drowsy
--schematic``, commit 9b14f72). At tt it saves 0.76 to 0.83, against 0.75 to 0.82 on the schematics.
One unclamped receiver costs more than the whole saving of either header at ss. At tt it takes 67 to
84% of the saving of trimode_hdr_1 and 18 to 22% of that of trimode_hdr_4, whose block is four times
larger against the same receiver.

``make -C studies`` runs the study at both corners, after ``make`` and the extraction of inv_1 in
both libraries. A run is six ngspice sessions, one circuit and two devices for each library. Three
runs of the same decks and netlists, the last at commit f504b40, each with tt and ss side by side on
one thread apiece, took 78 to 98 s a corner and printed the same figures.

Runs
----

One pass of ``make -C studies -j7`` runs 21 ngspice sessions, each on one thread. Two passes on
eight cores took 58.6 and 59.4 s and printed the same figures. The constraint searches took 108
transients at tt, 112 at ss and 118 on the kit's ss grid, counting the reference runs and the
replays of the plan's search. The targets ``fo4``, ``fo4_sweep`` and ``retention_hold`` are not
part of a pass. ``retention_hold`` runs four ngspice sessions, one for each library and corner.
``fo4`` runs 16 ngspice sessions one after another, the FO4 deck on ten netlists and corners and the
lumped deck on the six extracted ones, and took 153 s at commit 60854d8. ``fo4_sweep`` draws and
extracts 14 sizings and the kit's inv_1 and runs 30 ngspice sessions. At commit 68aeb92 it ran four
points at a time in 74 s on eight cores, and two runs printed the same table. At commit 3dcfd7d,
three points at a time took 96 s on a machine shared with other work, in one run. The runs were not
repeated on two cores.
