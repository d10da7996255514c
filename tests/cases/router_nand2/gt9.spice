.subckt sky130_gt_sc_gt9__router_nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A MID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB MID B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
