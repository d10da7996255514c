.subckt inv_fingers_as_m A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
