name = "router_interleaved"
domain = "gated"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A", "B", "Y"]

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
fingers = 1
width = 1.0
length = 0.15
source = "X"
gate = "B"
drain = "Z"
body = "VPB"

[[device]]
name = "MP3"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
length = 0.15
source = "Z"
gate = "A"
drain = "Y"
body = "VPB"
