.subckt sky130_gt_sc_gt9__router_buffer A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2a Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2b Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2a Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2b Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
