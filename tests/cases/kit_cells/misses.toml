[[miss]]
case = "einvp_1"
library = "gt12"
item = "drc:poly.2"
reason = """The kit draws the gates of TE as a P-only and an N-only column side by side. In gt12 their pads, both \
of TE, come 0.18 um apart and are not merged, under poly.2 (0.21 um)."""

[[miss]]
case = "mux2i_1"
library = "gt12"
item = "drc:m1.2"
reason = """The met1 that joins the mcons of one inner net in neighbouring columns leaves a notch 0.07 um wide \
between their covers, under the KLayout deck's m1.2 (0.14 um)."""

[[miss]]
case = "mux2i_1"
library = "gt12"
item = "drc:met1.2"
reason = """The same notch of 0.07 um in the met1 of one inner net, under Magic's met1.2 (0.14 um)."""
