.subckt sky130_gt_sc_gt9__router_tg_latch D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* transparent while GATE is high, when Q is the complement of D
XMPG GATE_B GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNG GATE_B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT S GATE_B D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNT S GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQ Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNQ Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* feedback, driving S while GATE is low
XMPF1 PF Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPF2 S GATE PF VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNF2 S GATE_B NF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNF1 NF Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
