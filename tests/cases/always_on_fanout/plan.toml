name = "always_on_fanout"
domain = "always-on"
rows = 2
ports = ["A", "VDD", "VGND", "VPWR", "Y0", "Y1"]
pins = ["A", "Y0", "Y1"]

[[tap]]
band = "n"
net = "VGND"

[[tap]]
band = "p"
net = "VDD"

[[device]]
name = "MP0"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
row = 0
fingers = 1
width = 0.42
length = 0.15
source = "VDD"
gate = "A"
drain = "Y0"
body = "VDD"

[[device]]
name = "MN0"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
row = 0
fingers = 1
width = 0.42
length = 0.15
source = "VGND"
gate = "A"
drain = "Y0"
body = "VGND"
under = "MP0.0"

[[device]]
name = "MP1"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
row = 1
fingers = 1
width = 0.42
length = 0.15
source = "VDD"
gate = "A"
drain = "Y1"
body = "VDD"

[[device]]
name = "MN1"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
row = 1
fingers = 1
width = 0.42
length = 0.15
source = "VGND"
gate = "A"
drain = "Y1"
body = "VGND"
under = "MP1.0"
