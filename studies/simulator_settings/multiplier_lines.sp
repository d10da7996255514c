* inv_1 as its schematic gives it, four PMOS lines, with and without m= on an instance
.include kit.spice
.include inv_1.spice
.options noinit

VDD VPWR 0 {vdd}
VSINGLE Y1 0 0
VDOUBLE Y2 0 0
XSINGLE 0 0 0 VPWR VPWR Y1 sky130_gt_sc_gt9__inv_1
XDOUBLE 0 0 0 VPWR VPWR Y2 sky130_gt_sc_gt9__inv_1 m=2

.control
set num_threads=1
op
let single_pull_up_ua = i(VSINGLE) * 1e6
let double_pull_up_ua = i(VDOUBLE) * 1e6
echo single_pull_up_ua = $&single_pull_up_ua
echo double_pull_up_ua = $&double_pull_up_ua
.endc
.end
