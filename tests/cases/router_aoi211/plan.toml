name = "router_aoi211"
domain = "gated"
pins = ["A1", "A2", "B1", "C1", "Y"]
