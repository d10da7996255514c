.subckt sky130_gt_sc_gt9__always_on_buffer A VDD VGND VPWR X
*.PININFO A:I VDD:I VGND:I VPWR:I X:O
XMP0 X_B A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0 X_B A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X X_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X X_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
