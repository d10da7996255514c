[[miss]]
case = "mux4_2"
library = "gt12"
item = "drc:licon.4"
reason = """Two diffusion licons of the gt12 layout come nearer than 0.09 um to the npc of a pad, against the \
KLayout deck's licon.4, at (10.17, 1.992)."""
