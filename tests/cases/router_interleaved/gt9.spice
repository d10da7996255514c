.subckt sky130_gt_sc_gt9__router_interleaved A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 Z B X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 Y A Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
