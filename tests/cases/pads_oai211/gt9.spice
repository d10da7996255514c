.subckt sky130_gt_sc_gt9__pads_oai211 A1 A2 B1 C1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I C1:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPA1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2 Y A2 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPC1 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA1 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N2 B1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC1 Y C1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
