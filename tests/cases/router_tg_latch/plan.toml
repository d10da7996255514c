name = "router_tg_latch"
domain = "gated"
pins = ["D", "GATE", "Q"]
