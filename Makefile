# Sneldo regulator build

PYTHON ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
DESIGN ?= designs/ldo.toml
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout antenna tables size size-tree extract report report-schematic study-r11 crossings mismatch test clean

all: netlist layout size size-tree report

# Generate the schematics and the bench parameters
CELLS = ldo_core ldo_bias ldo
VARIANT_NETLISTS = $(CELLS:%=cells/ldo_3v3/%.spice) cells/ldo_3v3/ldo_core.sizes.spice

netlist: $(CELLS:%=cells/%.spice) cells/ldo_core.sizes.spice cells/bias_tree.spice $(VARIANT_NETLISTS)

cells/%.spice: $(DESIGN) generators/ldo_core.py sneldo/design.py
	$(HDL21_PYTHON) generators/ldo_core.py --cell $* $(DESIGN) $@

cells/ldo_core.sizes.spice: $(DESIGN) sneldo/views.py sneldo/design.py
	$(PYTHON) -m sneldo.cli bench-params $(DESIGN) $@

# Generate the 3.3 V variant's schematics under the same cell names, in a folder of their own
cells/ldo_3v3/%.spice: designs/ldo_3v3.toml generators/ldo_core.py sneldo/design.py
	$(HDL21_PYTHON) generators/ldo_core.py --cell $* designs/ldo_3v3.toml $@

cells/ldo_3v3/ldo_core.sizes.spice: designs/ldo_3v3.toml sneldo/views.py sneldo/design.py
	$(PYTHON) -m sneldo.cli bench-params designs/ldo_3v3.toml $@

cells/bias_tree.spice: designs/bias_tree.toml generators/bias_tree.py sneldo/tree.py sneldo/design.py
	$(HDL21_PYTHON) generators/bias_tree.py designs/bias_tree.toml $@

# Sweep the kit's transistors into the committed gm/ID tables
tables:
	$(PYTHON) -m sneldo.cli tables

# Choose the compensation capacitors from the loop model; the sized design is kept beside the default
size: designs/ldo_sized.toml

designs/ldo_sized.toml: designs/ldo.toml signoff/ldo.toml signoff/crossings.toml cells/ldo_bias.spice cells/ldo.spice cells/ldo_core.sizes.spice sneldo/sizer.py sneldo/reference.py sneldo/model.py sneldo/operating.py sneldo/gmid.py $(wildcard data/gmid/*.npz)
	$(PYTHON) -m sneldo.cli size designs/ldo.toml --out $@ --report doc/sizing_report.txt

# Choose the bias tree's groups, sizes and cascodes from the gm/ID tables and the mismatch model
size-tree: designs/bias_tree_sized.toml

designs/bias_tree_sized.toml: designs/bias_tree.toml signoff/bias_tree.limits.toml sneldo/tree_sizer.py sneldo/tree.py sneldo/mismatch.py sneldo/gmid.py data/mismatch/sky130A.toml $(wildcard data/gmid/*.npz)
	$(PYTHON) -m sneldo.cli size-tree designs/bias_tree.toml --out $@ --report doc/tree_sizing_report.txt

# Draw the layouts in Magic, the top cell from the other two
layout: $(CELLS:%=build/gds/%.gds) build/gds/bias_tree.gds $(CELLS:%=build/gds/ldo_3v3/%.gds)

build/layout/ldo_core.tcl: $(DESIGN) sneldo/views.py sneldo/design.py
	$(PYTHON) -m sneldo.cli layout-params $(DESIGN) $@

# Remove the old GDS first and require a new one, since Magic exits 0 when a script stops on an error
build/gds/ldo_core.gds build/gds/ldo_bias.gds: build/gds/%.gds: build/layout/ldo_core.tcl $(wildcard layout/*.tcl)
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	test -s $@

build/gds/ldo.gds: build/gds/ldo_core.gds build/gds/ldo_bias.gds layout/ldo.tcl layout/primitives.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo.tcl < /dev/null
	test -s $@

# Draw the 3.3 V variant with the same scripts, from its own sizes into folders of its own
VARIANT_LAYOUT = env LAYOUT_SIZES=build/layout/ldo_3v3/ldo_core.tcl LAYOUT_GDS=build/gds/ldo_3v3

build/layout/ldo_3v3/ldo_core.tcl: designs/ldo_3v3.toml sneldo/views.py sneldo/design.py
	$(PYTHON) -m sneldo.cli layout-params designs/ldo_3v3.toml $@

build/gds/ldo_3v3/ldo_core.gds build/gds/ldo_3v3/ldo_bias.gds: build/gds/ldo_3v3/%.gds: build/layout/ldo_3v3/ldo_core.tcl $(wildcard layout/*.tcl)
	mkdir -p build/gds/ldo_3v3
	rm -f $@
	$(VARIANT_LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	test -s $@

build/gds/ldo_3v3/ldo.gds: build/gds/ldo_3v3/ldo_core.gds build/gds/ldo_3v3/ldo_bias.gds layout/ldo.tcl layout/primitives.tcl
	rm -f $@
	$(VARIANT_LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo.tcl < /dev/null
	test -s $@

build/layout/bias_tree.tcl: designs/bias_tree.toml sneldo/tree.py sneldo/design.py
	$(PYTHON) -m sneldo.cli tree-layout-params designs/bias_tree.toml $@

build/gds/bias_tree.gds: build/layout/bias_tree.tcl layout/bias_tree.tcl layout/tree.tcl layout/primitives.tcl layout/devices.tcl layout/rows.tcl layout/channels.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_tree.tcl < /dev/null
	test -s $@

# Check each cell's antenna rules with Magic, on the GDS that signoff signs off
antenna: layout
	$(PYTHON) -m sneldo.cli antenna $(CELLS) bias_tree
	$(PYTHON) -m sneldo.cli antenna --gds 'build/gds/ldo_3v3/{cell}.gds' --work build/antenna_3v3 $(CELLS)

# Extract the layout, let signoff run the stability bench, and report the model beside it
extract: layout cells/ldo_core.sizes.spice
	signoff extract signoff/ldo.toml ldo_core ldo_bias ldo

REPORT_TEXT ?= doc/probe_report.txt

report: extract
	mkdir -p build/report
	date +%s.%N > build/report/probe_seconds
	signoff sim signoff/ldo.toml stability > build/report/probe.log 2>&1 || echo "report: signoff sim reports missed rows; see build/report/probe.log"
	date +%s.%N >> build/report/probe_seconds
	$(PYTHON) -m sneldo.cli report --probe-time build/report/probe_seconds --text $(REPORT_TEXT) \
	  --source "make report: signoff sim signoff/ldo.toml stability on the extracted top cell ldo, with the model from schematic operating points"

report-schematic: netlist
	mkdir -p build/report-schematic
	date +%s.%N > build/report-schematic/probe_seconds
	signoff sim signoff/ldo.toml stability --schematic > build/report-schematic/probe.log 2>&1 || echo "report: signoff sim reports missed rows; see build/report-schematic/probe.log"
	date +%s.%N >> build/report-schematic/probe_seconds
	$(PYTHON) -m sneldo.cli report --out build/report-schematic --probe-time build/report-schematic/probe_seconds \
	  --source "make report-schematic: signoff sim signoff/ldo.toml stability --schematic, with the model from schematic operating points"

# Run every bench at every corner and crossing on the extracted top cell, outside CI, and type out the tables:
# each row's worst figure, and the load step's dip at every delay of its re-step grid
BENCHES = stability quiescent regulation psrr load_step startup sink_loop

crossings: extract
	signoff sim signoff/crossings.toml $(BENCHES) --out build/crossings > build/crossings.txt 2>&1 || \
	  echo "crossings: signoff sim reports missed rows; see build/crossings.txt"
	$(PYTHON) doc/crossings.py --run build/crossings --config signoff/ldo.toml --config signoff/crossings.toml \
	  --out build/crossings/study.md
	$(PYTHON) doc/restep.py --run build/crossings tt ss_hot ss_cold ff_cold ff_hot ss_lowrc_hot ss_lowrc_cold \
	  ff_highrc_hot ff_highrc_hot_high ff_highrc_cold ff_lowrc_hot_low sf_hot fs_cold > build/crossings/restep.md

# Draw 30 mismatch samples of the load step at tt and ff_hot and of Iq at ss_hot, outside CI
mismatch: extract
	signoff sim signoff/mismatch.toml load_step quiescent --seed 17 --samples 30 --out build/mismatch > build/mismatch.txt 2>&1 || \
	  echo "mismatch: signoff sim reports missed rows; see build/mismatch.txt"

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

# Run the tests, then the whole sign-off of each design, the second even where the first fails
test: netlist layout size size-tree antenna
	$(PYTHON) -m pytest
	status=0; \
	signoff run signoff/ldo.toml || status=1; \
	signoff run signoff/bias_tree.toml || status=1; \
	exit $$status

clean:
	rm -rf build
