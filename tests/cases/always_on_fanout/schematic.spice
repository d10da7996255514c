.subckt sky130_gt_sc_gt9__always_on_fanout A VDD VGND VPWR Y0 Y1
*.PININFO A:I VDD:I VGND:I VPWR:I Y0:O Y1:O
XMP0 Y0 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0 Y0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 Y1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
