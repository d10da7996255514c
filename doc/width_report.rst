.. glidetrack widths --source gt9 --target gt12 inv_1 dff_1 tap_1 trimode_hdr_1 trimode_hdr_4

Width report
============

Each cell is drawn in gt9 and read back from its layout, then drawn again in gt12 by retarget. The widths are those of the two layouts, and the ratio is the target's over the source's. A cell whose target is wider than its source, or that fails to retarget, is a miss.

Library cells
-------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Source (um)
     - Target (um)
     - Ratio
   * - inv_1
     - 1.38
     - 1.38
     - 1.00
   * - dff_1
     - 10.12
     - 9.66
     - 0.95
   * - tap_1
     - 0.46
     - 0.46
     - 1.00
   * - trimode_hdr_1
     - 8.74
     - 8.74
     - 1.00
   * - trimode_hdr_4
     - 13.80
     - 13.80
     - 1.00

Misses among the library cells:

None of these cells is a miss.

Against the kit
---------------

Each cell with a counterpart among the kit's sky130_fd_sc_hd cells, in gt9, which abuts them, against the counterpart's width in the kit's LEF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit cell
     - gt9 (um)
     - Kit (um)
     - Ratio
   * - inv_1
     - sky130_fd_sc_hd__inv_1
     - 1.38
     - 1.38
     - 1.00
   * - dff_1
     - sky130_fd_sc_hd__dfxtp_1
     - 10.12
     - 7.36
     - 1.38

Sleep devices
-------------

A sleep device keeps its fingers and grows to the height of its band in gt12, so its width is that of its fingers in each template.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers
     - Finger in gt9 (um)
     - Finger in gt12 (um)
     - Width in gt9 (um)
     - Width in gt12 (um)
   * - trimode_hdr_1
     - MM1
     - 4
     - 2.47
     - 4.27
     - 9.88
     - 17.08
   * - trimode_hdr_4
     - MM1
     - 16
     - 2.47
     - 4.27
     - 39.52
     - 68.32

Test cases
----------

The plans under ``tests/cases`` are cells that the library does not hold, and are measured the same way. A case with a script ``draw.py`` in place of a plan is a layout that the generator did not draw, and is read from the layout that its script writes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source (um)
     - Target (um)
     - Ratio
   * - always_on_buffer
     - 5.52
     - 5.06
     - 0.92
   * - always_on_fanout
     - 5.06
     - 5.06
     - 1.00
   * - foreign_nand2
     - 1.84
     - 1.84
     - 1.00
   * - foreign_offset_nand2
     - 3.22
     - 3.22
     - 1.00
   * - pads_aoi211
     - 3.68
     - 3.22
     - 0.88
   * - pads_nand3
     - 2.76
     - 2.30
     - 0.83
   * - pads_nor4
     - 4.14
     - 3.22
     - 0.78
   * - pads_oai211
     - 3.68
     - 3.22
     - 0.88
   * - router_aoi211
     - 3.68
     - 3.22
     - 0.88
   * - router_buffer
     - 2.76
     - 2.76
     - 1.00
   * - router_clocked_inverter
     - 2.76
     - 2.76
     - 1.00
   * - router_interleaved
     - 2.30
     - 2.30
     - 1.00
   * - router_majority
     - 5.06
     - 4.14
     - 0.82
   * - router_nand2
     - 2.30
     - 1.84
     - 0.80
   * - router_oai221
     - 5.52
     - 4.60
     - 0.83
   * - router_tg_latch
     - 4.60
     - 4.60
     - 1.00
   * - strips_o2bb2ai
     - 5.06
     - 4.60
     - 0.91

Misses among the test cases:

None of these cells is a miss.
