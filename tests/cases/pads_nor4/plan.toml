name = "pads_nor4"
domain = "gated"
ports = ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A", "B", "C", "D", "Y"]

[[device]]
name = "MPA"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "VPWR"
gate = "A"
drain = "P1"
body = "VPB"

[[device]]
name = "MPB"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "P1"
gate = "B"
drain = "P2"
body = "VPB"

[[device]]
name = "MPC"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "P2"
gate = "C"
drain = "P3"
body = "VPB"

[[device]]
name = "MPD"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "P3"
gate = "D"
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
drain = "Y"
body = "VNB"
under = "MPB.0"

[[device]]
name = "MNC"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "VGND"
gate = "C"
drain = "Y"
body = "VNB"
under = "MPC.0"

[[device]]
name = "MND"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "VGND"
gate = "D"
drain = "Y"
body = "VNB"
under = "MPD.0"
