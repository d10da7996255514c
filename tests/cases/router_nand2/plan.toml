name = "router_nand2"
domain = "gated"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A", "B", "Y"]

[[device]]
name = "MPA"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "VPWR"
gate = "A"
drain = "Y"
body = "VPB"

[[device]]
name = "MPB"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "Y"
gate = "B"
drain = "VPWR"
body = "VPB"

[[device]]
name = "MNA"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "MID"
gate = "A"
drain = "Y"
body = "VNB"
under = "MPA.0"

[[device]]
name = "MNB"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "VGND"
gate = "B"
drain = "MID"
body = "VNB"
under = "MPB.0"
