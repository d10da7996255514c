name = "router_buffer"
domain = "gated"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A", "Y"]

[[device]]
name = "MP1"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "VPWR"
gate = "A"
drain = "X"
body = "VPB"

[[device]]
name = "MP2"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 2
width = 1.0
length = 0.15
source = "VPWR"
gate = "X"
drain = "Y"
body = "VPB"

[[device]]
name = "MN1"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = 0.42
length = 0.15
source = "VGND"
gate = "A"
drain = "X"
body = "VNB"
under = "MP1.0"

[[device]]
name = "MN2"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 2
width = 0.42
length = 0.15
source = "VGND"
gate = "X"
drain = "Y"
body = "VNB"
under = "MP2.0"
