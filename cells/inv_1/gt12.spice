.subckt sky130_gt_sc_gt12__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.19
.ends
