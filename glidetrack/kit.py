# the net of each band's rail
RAILS = {"p": "VPWR", "n": "VGND"}
# an always-on cell's P devices and island take real VDD, which reaches them on met2
ISLAND_SUPPLY = "VDD"

# the MOS devices of the kit's combined SPICE models, which a unit test compares with the installed kit
KIT_MODELS = frozenset("""
    sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8_esd sky130_fd_pr__nfet_03v3_nvt
    sky130_fd_pr__nfet_05v0_nvt sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_g5v0d16v0 sky130_fd_pr__nfet_20v0
    sky130_fd_pr__nfet_20v0_iso sky130_fd_pr__nfet_20v0_nvt sky130_fd_pr__nfet_20v0_zvt
    sky130_fd_pr__esd_nfet_05v0_nvt sky130_fd_pr__esd_nfet_g5v0d10v5 sky130_fd_pr__esd_pfet_g5v0d10v5
    sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_g5v0d10v5
    sky130_fd_pr__pfet_g5v0d16v0 sky130_fd_pr__pfet_20v0
""".split())
