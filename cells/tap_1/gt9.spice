.subckt sky130_gt_sc_gt9__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ends
