[[miss]]
case = "always_on_buffer"
library = "gt9"
item = "abutment:rows_5.44um/nwell.4"
reason = """tool: the check stacks one-row gated cells two high beside the two-row cell with no tap between, and \
their n-well then holds no tap. Always-on cells are placed with tap_1 against both sides (glidetrack architecture, \
Routed block). The item between_taps:drc of this case stands in. It runs signoff's drc on the case between two \
tap_1 stacks with inv_1, tap_1 and the kit's nand2_1, dfxtp_1 and fill_1 beyond them."""

[[miss]]
case = "always_on_buffer"
library = "gt12"
item = "abutment:rows_8.16um/nwell.4"
reason = """tool: the check stacks one-row gated cells two high beside the two-row cell with no tap between, and \
their n-well then holds no tap. Always-on cells are placed with tap_1 against both sides (glidetrack architecture, \
Routed block). The item between_taps:drc of this case stands in. It runs signoff's drc on the case between two \
tap_1 stacks with inv_1 and tap_1 beyond them."""

[[miss]]
case = "always_on_fanout"
library = "gt9"
item = "abutment:rows_5.44um/nwell.4"
reason = """tool: the check stacks one-row gated cells two high beside the two-row cell with no tap between, and \
their n-well then holds no tap. Always-on cells are placed with tap_1 against both sides (glidetrack architecture, \
Routed block). The item between_taps:drc of this case stands in. It runs signoff's drc on the case between two \
tap_1 stacks with inv_1, tap_1 and the kit's nand2_1, dfxtp_1 and fill_1 beyond them."""

[[miss]]
case = "always_on_fanout"
library = "gt12"
item = "abutment:rows_8.16um/nwell.4"
reason = """tool: the check stacks one-row gated cells two high beside the two-row cell with no tap between, and \
their n-well then holds no tap. Always-on cells are placed with tap_1 against both sides (glidetrack architecture, \
Routed block). The item between_taps:drc of this case stands in. It runs signoff's drc on the case between two \
tap_1 stacks with inv_1 and tap_1 beyond them."""
