name = "strips_o2bb2ai"
domain = "gated"
pins = ["A1_N", "A2_N", "B1", "B2", "Y"]

[order]
n = ["XMNA1N", "XMNA2N", "XMNB2", "XMNB1", "XMNX"]
