.subckt sky130_gt_sc_gt9__pads_nor4 A B C D VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPA P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB P2 B P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPC P3 C P2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPD Y D P3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
