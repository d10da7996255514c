name = "router_oai221"
domain = "gated"
pins = ["A1", "A2", "B1", "B2", "C1", "Y"]
