.subckt sky130_gt_sc_gt9__foreign_offset_nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA1 Y A mid1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 mid1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 VGND B mid2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 mid2 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
