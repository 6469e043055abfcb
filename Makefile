# Sneldo regulator build

PYTHON ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
DESIGN ?= designs/ldo.toml
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout tables extract report report-schematic study-r11 test clean

all: netlist layout report

# Generate the schematic and the bench parameters
netlist: cells/ldo_core.spice cells/ldo_core.sizes.spice

cells/ldo_core.spice: $(DESIGN) generators/ldo_core.py sneldo/design.py
	$(HDL21_PYTHON) generators/ldo_core.py $(DESIGN) $@

cells/ldo_core.sizes.spice: $(DESIGN) sneldo/views.py sneldo/design.py
	$(PYTHON) -m sneldo.cli bench-params $(DESIGN) $@

# Sweep the kit's transistors into the committed gm/ID tables
tables:
	$(PYTHON) -m sneldo.cli tables

# Draw the layout in Magic
layout: build/gds/ldo_core.gds

build/layout/ldo_core.tcl: $(DESIGN) sneldo/views.py sneldo/design.py
	$(PYTHON) -m sneldo.cli layout-params $(DESIGN) $@

build/gds/ldo_core.gds: build/layout/ldo_core.tcl $(wildcard layout/*.tcl)
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null

# Extract the layout and report its stability over the grid and corners
extract: layout cells/ldo_core.sizes.spice
	signoff extract signoff/ldo.toml ldo_core

report: extract
	$(PYTHON) -m sneldo.cli stability --cells build/extracted/ldo_core.spice --folder build/stability/extracted

report-schematic: netlist
	$(PYTHON) -m sneldo.cli stability --cells cells/ldo_core.spice --folder build/stability/schematic

# Study finding R11: regulation at ss_cold on the schematic with the first stage's currents tripled
STUDY_FILES = benches cells designs generators sneldo signoff Makefile

study-r11:
	for variant in tail_threefold first_stage_threefold; do \
	  folder=build/study/$$variant; \
	  echo "study-r11: $$variant in $$folder"; \
	  rm -rf $$folder && mkdir -p $$folder && cp -r $(STUDY_FILES) $$folder/ && \
	  patch -d $$folder -p1 -s < tests/cases/$$variant.patch && \
	  $(HDL21_PYTHON) $$folder/generators/ldo_core.py $$folder/designs/ldo.toml $$folder/cells/ldo_core.spice || exit 1; \
	  (cd $$folder && signoff sim signoff/ldo.toml regulation --schematic --corner ss_cold --samples 0) || \
	    echo "study-r11: $$variant misses a row; the figures above say which"; \
	done

# Run the tests, then the whole sign-off
test: netlist layout
	$(PYTHON) -m pytest
	signoff run signoff/ldo.toml

clean:
	rm -rf build
