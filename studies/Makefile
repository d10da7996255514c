# drowsy_target reads inv_1 after extraction: run make and signoff extract on both configurations first
CASES = retention_entry constraint_bracket isolation_load drowsy_target
CORNERS = tt ss
RUNS = $(foreach case,$(CASES),$(foreach corner,$(CORNERS),$(case)/$(corner))) simulator_settings/tt

all: $(RUNS)

$(RUNS):
	$(@D)/run $(@F)

.PHONY: all $(RUNS)

# inv_1 after extraction beside the kit's: run make, signoff extract on both configurations, and
# signoff extract signoff/gt9.toml sky130_fd_sc_hd__inv_1 first
fo4:
	fo4_inv_1/run

.PHONY: fo4

# sizes of inv_1 drawn, extracted and simulated one by one, beside the kit's inv_1; run make first
fo4_sweep:
	../build/venv/bin/python fo4_inv_1/sweep.py

.PHONY: fo4_sweep

# the retention bench's hold on the extracted cells: run make and signoff extract of dff_1, trimode_hdr_1 and inv_1 first
retention_hold:
	retention_hold/run tt
	retention_hold/run ss

.PHONY: retention_hold
