.subckt sky130_gt_sc_gt9__router_clocked_inverter A EN VGND VNB VPB VPWR Y
*.PININFO A:I EN:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPE EN_B EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNE EN_B EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y is the complement of A while EN is high and floats while EN is low
XMPA PA A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPEN Y EN_B PA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNEN Y EN NA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA NA A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
