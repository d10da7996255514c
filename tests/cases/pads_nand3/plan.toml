name = "pads_nand3"
domain = "gated"
ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A", "B", "C", "Y"]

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
name = "MPC"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "VPWR"
gate = "C"
drain = "Y"
body = "VPB"

[[device]]
name = "MNA"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "VGND"
gate = "A"
drain = "N1"
body = "VNB"
under = "MPA.0"

[[device]]
name = "MNB"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "N1"
gate = "B"
drain = "N2"
body = "VNB"
under = "MPB.0"

[[device]]
name = "MNC"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "N2"
gate = "C"
drain = "Y"
body = "VNB"
under = "MPC.0"
