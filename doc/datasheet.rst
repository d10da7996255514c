Datasheet
=========

Tri-modal headers
-----------------

trimode_hdr_1 and trimode_hdr_4 are the tri-modal MTCMOS header of the reference paper (Pakbaznia and
Pedram, "Design of a Tri-modal Multi-Threshold CMOS Switch with Application to Data Retentive Power
Gating", Section II, Figure 2), redrawn for SKY130. The sleep device MS, a sky130_fd_pr__pfet_01v8_hvt,
connects the real supply VDD to the virtual rail VPWR of a gated block. Its gate GS is driven by three
paths. MS1 pulls GS to VGND, which turns MS on. MS2 in series with MD2 pulls GS to VDD, which turns MS
off. MS2 in series with MD1 joins GS to VPWR, which connects MS as a diode. Two inverters on VDD drive
SLEEP_B and DROWSY_B, so the controls work while VPWR is down. Every control device is of minimum size,
0.42 um wide and 0.15 um long, and every PMOS sits in an n-well island tied to VDD. The cell is two
rows high, with VPWR on the middle rail.

Both headers are built in gt9 and gt12 and differ only in MS. The gt12 fingers are taller, and the
finger count is kept.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rating
     - MS in gt9
     - MS in gt12
   * - trimode_hdr_1
     - one unit block
     - 4 fingers of 2.47 um, 9.88 um
     - 4 fingers of 4.27 um, 17.08 um
   * - trimode_hdr_4
     - four unit blocks
     - 16 fingers of 2.47 um, 39.52 um
     - 16 fingers of 4.27 um, 68.32 um

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - SLEEP
     - input
     - 1 turns MS off or into a diode, as DROWSY selects. 0 turns MS on.
   * - DROWSY
     - input
     - With SLEEP at 1, 1 selects drowsy and 0 selects sleep. It has no effect while SLEEP is 0.
   * - VDD
     - supply
     - Real supply, on a met2 pin inside the cell. It also ties the n-well island.
   * - VGND
     - supply
     - Ground. It also ties the p-well.
   * - VPWR
     - output
     - Virtual rail of the gated block, on the middle met1 rail.

GS and N are internal nets. They are labelled in the layout, so a bench can probe them.

Modes
-----

Table I of the reference paper gives the mode map, which the header keeps with an active-high SLEEP.

.. list-table::
   :header-rows: 1

   * - SLEEP
     - DROWSY
     - Mode
     - GS
     - VPWR
   * - 0
     - 0 or 1
     - active
     - VGND, through MS1
     - VDD less the drop across MS
   * - 1
     - 0
     - sleep
     - VDD, through MD2 and MS2
     - falls until the block's leakage meets that of MS
   * - 1
     - 1
     - drowsy
     - VPWR, through MD1 and MS2
     - one source-gate drop of the diode-connected MS below VDD

In drowsy the block keeps its state at a lowered rail, and a wake from drowsy is shorter than a wake
from sleep because the rail has less to rise. The Verilog models in ``verilog/gt9.v`` and
``verilog/gt12.v`` drive VPWR to 1 while SLEEP is 0, to 0 in sleep, and to x in drowsy, where the rail
holds state but is no logic level and dff_1 keeps its bit. While VDD is off or unknown, while SLEEP is
unknown, and while DROWSY is unknown with SLEEP at 1, they drive VPWR to 0 as in sleep. dff_1 then loses
its bit, and its Q stays unknown until a clock edge writes it again.

Rating
------

Each header is rated for a load that the benches hold it to at both corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Block
     - Rail capacitance
     - Active current
   * - trimode_hdr_1
     - one unit block of 64 inv_1, 32 with the input at VPWR and 32 at VGND
     - 0.25 pF
     - 100 uA
   * - trimode_hdr_4
     - four unit blocks, 256 inv_1
     - 1 pF
     - 400 uA

The benches write every inv_1 as an instance of its own, with no ``m=``, because an instance's ``m=``
changes the multiplier of the devices in every instance of the cell in ngspice 45 (Studies, simulator
settings).

Placement
---------

Each header is two rows high, with VGND at its bottom and top edges and VPWR on its middle rail, so it
takes a pair of rows whose shared rail is VPWR. Its n-well is an island of its own, 1.46 um inside each
side, and the n-well of a gated row ends at it. A tap_1 is therefore placed against both sides of every
header, so that the gated wells beside it are tied. VDD is a met2 pin along the middle rail, at least
0.07 um inside every edge, which a strap of the block reaches through a via stack. The header has no VPB
or VNB pin, and its LEF gives the island under PIN VDD.

Drowsy target
-------------

The drowsy level of each header is the DC level of VPWR that the header's schematic reaches with its
rated block in drowsy, as the drowsy target study solves it (Studies, drowsy target). The block's
inv_1 is taken from its extracted netlist, since the junction leakage of its drains, which its
schematic leaves out, sets the level at ss. Each target names the run that made it. The file
``benches/drowsy_targets.csv`` states each target once, and ``benches/write_benches.py`` writes it into
the drowsy and mode_map benches, which hold the measured level to it within 25 mV (drowsy_error).

.. csv-table:: Drowsy targets
   :file: ../benches/drowsy_targets.csv
   :header-rows: 1

The levels that tell the modes apart in the mode_map bench are stated for each corner in
``benches/mode_levels.csv``. A state is active when VPWR is at least 0.95 VDD and GS at most 0.1 VDD,
sleep when VPWR is at most the stated sleep level and GS at least 0.9 VDD, and drowsy when VPWR is
within the stated band of the target and GS within 0.1 VDD of VPWR. Each state must give its own mode
and no other. The sleep level is half of VDD. The band keeps the drowsy window below 0.95 VDD for every
header at both corners. The targets taken with the extracted inv_1 put the window at ss between 1.338
and 1.433 V, still above the sleep level of 0.80 V and below 0.95 VDD, 1.52 V, so the levels stand.

.. csv-table:: Mode levels
   :file: ../benches/mode_levels.csv
   :header-rows: 1

Measured figures
----------------

The figures below come from ``signoff run signoff/LIB.toml --only spec`` at commit 390a827, on the
extracted netlists of the headers and of inv_1. Each bench runs one ngspice session for each corner.
Every mode starts from its own DC point and is held for 1 ms at a maximum step of 20 us, and VPWR
ended every hold within 0.25 mV of its DC point. Limits are those of the specification.

.. list-table:: mode_map
   :header-rows: 1

   * - Figure
     - Limit
     - Cell
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - mode_map_ok
     - at least 1
     - both
     - 1
     - 1
     - 1
     - 1
   * - active_vpwr, VDD
     - at least 0.95
     - both
     - 0.977
     - 0.965
     - 0.987
     - 0.981
   * - sleep_ratio
     - at most 0.2
     - trimode_hdr_1
     - 0.049
     - 0.076
     - 0.049
     - 0.081
   * - sleep_ratio
     - at most 0.2
     - trimode_hdr_4
     - 0.016
     - 0.047
     - 0.016
     - 0.052
   * - VPWR in sleep, V
     -
     - trimode_hdr_1
     - 0.434
     - 0.0049
     - 0.429
     - 0.0055
   * - VPWR in sleep, V
     -
     - trimode_hdr_4
     - 0.402
     - 0.0040
     - 0.393
     - 0.0046

.. list-table:: drowsy
   :header-rows: 1

   * - Figure
     - Limit
     - Cell
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - VPWR in drowsy, V
     -
     - trimode_hdr_1
     - 1.54316
     - 1.38706
     - 1.55138
     - 1.40215
   * - VPWR in drowsy, V
     -
     - trimode_hdr_4
     - 1.54300
     - 1.38603
     - 1.55129
     - 1.40113
   * - drowsy_error, mV
     - at most 25
     - trimode_hdr_1
     - 0.24
     - 9.16
     - 0.22
     - 9.25
   * - drowsy_error, mV
     - at most 25
     - trimode_hdr_4
     - 3.5e-5
     - 8.13
     - 0.09
     - 8.23
   * - drowsy_gs_offset, mV
     - at most 10
     - both
     - 6.46e-7
     - 7.85e-5
     - 6.42e-7
     - 7.58e-5

.. list-table:: wakeup
   :header-rows: 1

   * - Figure
     - Limit
     - Cell
     - gt9 tt
     - gt9 ss
     - gt12 tt
     - gt12 ss
   * - wake_sleep_ns
     - at most 10
     - trimode_hdr_1
     - 0.91
     - 1.45
     - 0.71
     - 1.11
   * - wake_sleep_ns
     - at most 10
     - trimode_hdr_4
     - 1.21
     - 1.98
     - 1.18
     - 1.91
   * - wake_drowsy_ns
     - at most 10
     - trimode_hdr_1
     - 0.42
     - 0.62
     - 0.38
     - 0.57
   * - wake_drowsy_ns
     - at most 10
     - trimode_hdr_4
     - 0.63
     - 0.97
     - 0.68
     - 1.05
   * - wake_order
     - at least 1
     - both
     - 1
     - 1
     - 1
     - 1

A second simulation checks the wake times of gt9 at ss. The deck that ``signoff sim signoff/gt9.toml
wakeup --corner ss_100C_1v60`` wrote at commit ca7c9de was run by ngspice with a hold of 10 ns in
place of 1 ms and a maximum step of 20 ps through the wake, and gave 1.47 and 1.94 ns from sleep
and 0.59 and 0.93 ns from drowsy, 0.03 to 0.07 ns under the bench's figures at that commit, 1.50
and 2.01 ns from sleep and 0.63 and 0.99 ns from drowsy. Its judging lines reported the shortened
holds, as they must.

Every row that the benches measure is met at both corners in both libraries. The drowsy level
differs from its target by at most 0.25 mV at tt and by 8.1 to 9.3 mV at ss. The targets were taken
with the earlier inv_1 of four sites, and the pending list holds them as a study to run again. The
target solves the header's schematic, while the benches carry the header as drawn, and on the
schematics the two differed by about 0.5 mV at ss (``signoff sim signoff/LIB.toml drowsy
--schematic``, commit 9b14f72), a difference whose cause was not traced. Against the targets of the
study on inv_1's schematic, 1.4606 and 1.4605 V for gt9 at ss, the same levels each miss by 74 mV,
past the limit of 25 mV (Studies, drowsy target).

The row drowsy_saving is not measured, because its definition needs the block's high outputs to
drive always-on receivers through aoniso_2, which is not drawn. The drowsy bench prints the saving of
the bare block and the saving with one unclamped always-on receiver instead, under names of their
own, and Studies, drowsy target gives both. At ss the bare block saves only 0.053 to 0.059, far under
the limit of 0.3, since the block's leakage falls little from active standby to the drowsy level.

The paper's figures are for 90 nm at 1.2 V and serve as context only.
