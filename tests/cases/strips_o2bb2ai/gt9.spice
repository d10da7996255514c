.subckt sky130_gt_sc_gt9__strips_o2bb2ai A1_N A2_N B1 B2 VGND VNB VPB VPWR Y
*.PININFO A1_N:I A2_N:I B1:I B2:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPA1N X A1_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2N X A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPX Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1 Y B1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB2 P1 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA1N X A1_N N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2N N1 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNX N2 X Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N2 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
