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
holds state but is no logic level.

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

Drowsy target
-------------

The drowsy level of each header is the DC level of VPWR that the header's schematic reaches with its
rated block in drowsy, as the drowsy target study solves it (Studies, drowsy target). The file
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
header at both corners.

.. csv-table:: Mode levels
   :file: ../benches/mode_levels.csv
   :header-rows: 1

Measured figures
----------------

The figures below come from ``signoff sim signoff/LIB.toml BENCH --schematic -j 1 --corner CORNER`` at
commit 9b14f72, on the schematics, since the layouts of the headers are not drawn yet. Each bench runs
one ngspice session for each corner. Every mode starts from its own DC point and is held for 1 ms at a
maximum step of 20 us, and VPWR ended every hold within 0.1 mV of its DC point. Limits are those of the
specification.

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
     - trimode_hdr_1
     - 0.977
     - 0.965
     - 0.987
     - 0.981
   * - active_vpwr, VDD
     - at least 0.95
     - trimode_hdr_4
     - 0.977
     - 0.965
     - 0.987
     - 0.981
   * - sleep_ratio
     - at most 0.2
     - trimode_hdr_1
     - 0.060
     - 0.179
     - 0.060
     - 0.205
   * - sleep_ratio
     - at most 0.2
     - trimode_hdr_4
     - 0.027
     - 0.149
     - 0.027
     - 0.176
   * - VPWR in sleep, V
     -
     - trimode_hdr_1
     - 0.296
     - 0.051
     - 0.286
     - 0.062
   * - VPWR in sleep, V
     -
     - trimode_hdr_4
     - 0.262
     - 0.048
     - 0.247
     - 0.058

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
     - 1.5414
     - 1.4611
     - 1.5498
     - 1.4762
   * - VPWR in drowsy, V
     -
     - trimode_hdr_4
     - 1.5413
     - 1.4611
     - 1.5497
     - 1.4761
   * - drowsy_error, mV
     - at most 25
     - trimode_hdr_1
     - 0.02
     - 0.52
     - 0.03
     - 0.55
   * - drowsy_error, mV
     - at most 25
     - trimode_hdr_4
     - 0.08
     - 0.56
     - 0.01
     - 0.60
   * - drowsy_gs_offset, mV
     - at most 10
     - both
     - 2.5e-7
     - 2.1e-6
     - 2.5e-7
     - 2.1e-6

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
     - 0.75
     - 1.12
     - 0.57
     - 0.87
   * - wake_sleep_ns
     - at most 10
     - trimode_hdr_4
     - 1.03
     - 1.56
     - 1.02
     - 1.60
   * - wake_drowsy_ns
     - at most 10
     - trimode_hdr_1
     - 0.33
     - 0.39
     - 0.31
     - 0.37
   * - wake_drowsy_ns
     - at most 10
     - trimode_hdr_4
     - 0.52
     - 0.67
     - 0.58
     - 0.76
   * - wake_order
     - at least 1
     - both
     - 1
     - 1
     - 1
     - 1

A second simulation checks the wake times of gt9 at ss. The bench's own deck from the run above was
run with a hold of 10 ns in place of 1 ms and a maximum step of 20 ps through the wake, and gave
1.10 and 1.53 ns from sleep and 0.36 and 0.65 ns from drowsy, 0.02 to 0.03 ns under the bench's
figures.

trimode_hdr_1 in gt12 misses the sleep ratio at ss, 0.205 against 0.2. Its MS is 1.7 times as wide as
in gt9 for the same block, so its leakage in sleep is larger against the block's standby current. The
drowsy level in the bench differs from its target by about 0.5 mV at ss, although both solve the
same schematic at its DC point, the bench as the first point of a transient under signoff's settings
and the study with ``op``. The cause of that difference was not traced. The row
drowsy_saving is not measured, because its definition needs the block's high outputs to drive
always-on receivers through aoniso_2, which is not drawn. The drowsy bench prints the saving of the
bare block and the saving with one unclamped always-on receiver instead, under names of their own, and
Studies, drowsy target gives both.

The paper's figures are for 90 nm at 1.2 V and serve as context only.
