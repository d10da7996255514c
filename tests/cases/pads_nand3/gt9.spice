.subckt sky130_gt_sc_gt9__pads_nand3 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N2 B N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC Y C N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
