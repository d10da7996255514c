name = "router_majority"
domain = "gated"
pins = ["A", "B", "CIN", "COUT"]

[order]
p = ["XMPO", "XMPA2", "XMPB2", "XMPC", "XMPA1", "XMPB1"]
n = ["XMNO", "XMNA2", "XMNB2", "XMNC", "XMNA1", "XMNB1"]
