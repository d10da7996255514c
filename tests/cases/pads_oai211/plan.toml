name = "pads_oai211"
domain = "gated"
ports = ["A1", "A2", "B1", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A1", "A2", "B1", "C1", "Y"]

[[device]]
name = "MPA1"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "VPWR"
gate = "A1"
drain = "P1"
body = "VPB"

[[device]]
name = "MPA2"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "P1"
gate = "A2"
drain = "Y"
body = "VPB"

[[device]]
name = "MPB1"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "VPWR"
gate = "B1"
drain = "Y"
body = "VPB"

[[device]]
name = "MPC1"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "VPWR"
gate = "C1"
drain = "Y"
body = "VPB"

[[device]]
name = "MNA1"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "VGND"
gate = "A1"
drain = "N1"
body = "VNB"
under = "MPA1.0"

[[device]]
name = "MNA2"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "VGND"
gate = "A2"
drain = "N1"
body = "VNB"
under = "MPA2.0"

[[device]]
name = "MNB1"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "N1"
gate = "B1"
drain = "N2"
body = "VNB"
under = "MPB1.0"

[[device]]
name = "MNC1"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.65
length = 0.15
source = "N2"
gate = "C1"
drain = "Y"
body = "VNB"
under = "MPC1.0"
