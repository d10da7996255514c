PYTHON ?= python3.11
SIGNOFF ?= signoff

HEADERS := trimode_hdr_1 trimode_hdr_4
ONE_ROW := inv_1 dff_1 tap_1
# the cells of the retention bench, whose extracted netlists the planted upset runs on
UPSET_CELLS := dff_1 trimode_hdr_1 inv_1
CELLS := $(ONE_ROW) $(HEADERS)
LIBRARIES := gt9 gt12

VENV := build/venv
# run the package from this tree, so that a fault planted in a copy of it is what runs
GLIDETRACK := PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m glidetrack
INSTALLED := $(VENV)/.installed
SOURCES := $(wildcard glidetrack/*.py glidetrack/*/*.py) rules/sky130.toml

cell_name = sky130_gt_sc_$(1)__$(2)
LAYOUTS := $(foreach library,$(LIBRARIES),$(foreach cell,$(CELLS),\
	build/gds/$(library)/$(call cell_name,$(library),$(cell)).gds \
	build/mag/$(library)/$(call cell_name,$(library),$(cell)).mag))
LEFS := $(LIBRARIES:%=build/lef/%.lef)

.PHONY: all venv one-row headers gt9-headers retarget-headers views report test check clean
.DELETE_ON_ERROR:

all: $(LAYOUTS) $(LEFS) build/width_report.rst

venv: $(INSTALLED)

# the one-row layouts alone; without poly.2 the merged band is narrower than MS, and the headers are refused
one-row: $(foreach library,$(LIBRARIES),$(foreach cell,$(ONE_ROW),build/gds/$(library)/$(call cell_name,$(library),$(cell)).gds))

# the header layouts alone, which is all that a fault in a header's plan or wiring changes
headers: $(foreach library,$(LIBRARIES),$(foreach cell,$(HEADERS),build/gds/$(library)/$(call cell_name,$(library),$(cell)).gds))

gt9-headers: $(foreach cell,$(HEADERS),build/gds/gt9/$(call cell_name,gt9,$(cell)).gds)

# the gt12 headers drawn again from the gt9 layouts as they stand, which are not remade first
retarget-headers: $(INSTALLED)
	$(foreach cell,$(HEADERS),$(GLIDETRACK) retarget build/gds/gt9/$(call cell_name,gt9,$(cell)).gds --to gt12 &&) true

$(INSTALLED): pyproject.toml
	@command -v $(PYTHON) >/dev/null 2>&1 || { \
		echo "make: $(PYTHON) is not on PATH; glidetrack needs Python 3.11 (set PYTHON=... to use another)" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --editable '.[test]'
	touch $@

# one rule for each cell, not a pattern rule, so that a missing plan, schematic or template stops make with its name
# instead of leaving the old layout standing as up to date
define drawn_rules
build/gds/gt9/$(call cell_name,gt9,$(1)).gds build/mag/gt9/$(call cell_name,gt9,$(1)).mag &: \
		cells/$(1)/plan.toml cells/$(1)/gt9.spice templates/gt9.toml $(SOURCES) $(INSTALLED)
	$(GLIDETRACK) build $(1) --template gt9

# gt12 has no plans: each cell is read back from its gt9 layout and drawn again
build/gds/gt12/$(call cell_name,gt12,$(1)).gds build/mag/gt12/$(call cell_name,gt12,$(1)).mag &: \
		build/gds/gt9/$(call cell_name,gt9,$(1)).gds cells/$(1)/gt9.spice templates/gt12.toml $(SOURCES) $(INSTALLED)
	$(GLIDETRACK) retarget build/gds/gt9/$(call cell_name,gt9,$(1)).gds --to gt12
endef
$(foreach cell,$(CELLS),$(eval $(call drawn_rules,$(cell))))

# the LEF is read from each cell's GDS, with port order and directions from its schematic
define lef_rules
build/lef/$(1).lef: $(foreach cell,$(CELLS),build/gds/$(1)/$(call cell_name,$(1),$(cell)).gds cells/$(cell)/$(1).spice) \
		templates/$(1).toml $(SOURCES) $(INSTALLED)
	$(GLIDETRACK) lef --template $(1) $(CELLS)
endef
$(foreach library,$(LIBRARIES),$(eval $(call lef_rules,$(library))))

# refresh the committed LEF from the build; signoff's rebuilt check compares the two
views: $(LEFS)
	cp $(LEFS) lef/

# the width report of retargeting; signoff's rebuilt check compares it with the committed doc/width_report.rst
build/width_report.rst: $(LAYOUTS) $(wildcard tests/cases/*/plan.toml tests/cases/*/gt9.spice tests/cases/*/draw.py) tests/cases/foreign_layout.py
	$(GLIDETRACK) widths $(CELLS) --output $@

report: build/width_report.rst
	cp $< doc/width_report.rst

test: $(INSTALLED)
	$(VENV)/bin/python -m pytest -q tests

# run every stage even after a failure, so one check shows all that is open
check: all
	@status=0; start=$$(date +%s); \
	$(VENV)/bin/python -m pytest -q tests || { \
		code=$$?; status=1; \
		if [ $$code -eq 5 ]; then echo "make: pytest collected no test under tests/" >&2; fi; }; \
	echo "make: unit tests took $$(( $$(date +%s) - start )) s"; \
	for library in $(LIBRARIES); do \
		start=$$(date +%s); \
		echo "$(SIGNOFF) run signoff/$$library.toml"; \
		$(SIGNOFF) run signoff/$$library.toml || status=1; \
		echo "make: signoff run signoff/$$library.toml took $$(( $$(date +%s) - start )) s"; \
	done; \
	start=$$(date +%s); \
	tests/cases/header_between_taps/check $(LIBRARIES) || status=1; \
	echo "make: the headers between taps took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	tests/cases/router_signoff/check || status=1; \
	echo "make: the drawn cases took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	tests/cases/kit_cells/check || status=1; \
	echo "make: the kit's cells in gt12 took $$(( $$(date +%s) - start )) s"; \
	for library in $(LIBRARIES); do \
		start=$$(date +%s); \
		$(SIGNOFF) extract signoff/$$library.toml $(foreach cell,$(UPSET_CELLS),sky130_gt_sc_$${library}__$(cell)) \
			&& $(VENV)/bin/python benches/upset $$library || status=1; \
		echo "make: the planted upset of $$library took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

clean:
	rm -rf build
