.subckt sky130_gt_sc_gt9__router_majority A B CIN VGND VNB VPB VPWR COUT
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O
* the mirror carry of a full adder, COUT_B = not (A B + CIN (A + B))
XMPA1 PX A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1 PX B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPC COUT_B CIN PX VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2 PS A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB2 COUT_B B PS VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA1 NX A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 NX B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC COUT_B CIN NX VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 NS A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 COUT_B B NS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO COUT COUT_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNO COUT COUT_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends
