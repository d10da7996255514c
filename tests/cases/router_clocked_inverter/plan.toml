name = "router_clocked_inverter"
domain = "gated"
pins = ["A", "EN", "Y"]
