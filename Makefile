# POTRA build and checks

PYTHON ?= python3
CELLS := enable_buffer bandgap_core bandgap_ota bandgap_startup reference_filter trim_shifter trim_rearm error_amp gate_buffer pass_stage
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem-home)
CONFIG := signoff/potra.toml
JOBS ?= 8
LAYOUTS := bandgap_core bandgap_ota bandgap_startup
DRAWN_CONFIGS := $(LAYOUTS:%=signoff/%.toml)

.PHONY: all netlists layout rules wake test unit signoff logic flow case-lift mismatch-split crossings layout-plot model-mismatch model-noise trim-mismatch datasheet clean

all: netlists

netlists: $(NETLISTS) build/trim_register.spice

# Give xschem a home of its own, because an empty HOME makes it exit without a netlist.
build/%.spice: xschem/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# Run the trim register's testbench and reset test
logic:
	benches/trim_register_logic.sh

# Route the trim register and time it at the slow and fast corners
FLOW_RESULTS := build/flow/results/ihp-sg13g2/trim_register/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
flow: build/flow/slack_fast.rpt

build/flow/slack_fast.rpt: rtl/trim_register.sv $(wildcard flow/*)
	flow/run.sh

# Turn the routed register's netlist into SPICE on the kit's standard cells
build/trim_register.spice: build/flow/slack_fast.rpt potra/gate_netlist.py
	$(PYTHON) -m potra.gate_netlist $(FLOW_RESULTS)/6_final.v $(STDCELL_SPICE) $@ \
	  --ports "clk rst_n we wdata rdata code code_n"

# Strip the wire loads from a drawn cell's netlist, which extraction replaces
build/drawn/%.spice: build/%.spice
	@mkdir -p build/drawn
	grep -v cparasitic $< >$@

# Draw a cell in Magic from its script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.magic.log 2>&1
	@test -s $@ || { echo "no GDS from $<, see build/layout/$*.magic.log"; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@

# Extract the core with its npn13G2 self-heating off, as in its schematic,
# leave out the dummy npn units whose terminals are all on VSS, and share each
# rhigh body's capacitance between its terminals, read from Magic's .ext file
CORE_EXT := build/signoff/extract.extract.bandgap_core/cells/bandgap_core/flat.ext
build/pex/bandgap_core.spice: build/layout/bandgap_core.gds build/bandgap_core.spice layout/pex_selft.py
	signoff extract layout/extract.toml bandgap_core
	$(PYTHON) layout/pex_selft.py build/extracted/bandgap_core.spice $(CORE_EXT) $@

layout: $(LAYOUTS:%=build/layout/%.gds) build/pex/bandgap_core.spice

# Check latch-up ties and wide-metal spacing on every drawn cell
rules: layout
	@for cell in $(LAYOUTS); do \
	  echo "rules $$cell"; \
	  $(PYTHON) -m potra.layout_rules build/layout/$$cell.gds $$cell || exit 1; \
	done

# Draw the pictures of the drawn cells for the README
layout-plot: $(LAYOUTS:%=build/layout/%.gds)
	$(PYTHON) layout/plot_layout.py build/layout/bandgap_core.gds doc/bandgap_core.png 900
	$(PYTHON) layout/plot_layout.py build/layout/bandgap_ota.gds doc/bandgap_ota.png 600
	$(PYTHON) layout/plot_layout.py build/layout/bandgap_startup.gds doc/bandgap_startup.png 600

# Draw the datasheet's plots from the last full sign-off run
datasheet:
	@test -s build/signoff-run.txt || { echo "no sign-off run recorded, run make signoff first"; exit 1; }
	$(PYTHON) -m potra.datasheet build/signoff/potra/spec doc/datasheet
	$(PYTHON) -m potra.characteristics build/signoff/potra/spec signoff/pending doc/characteristics.inc "$$(cat build/signoff-run.txt)"

# Run the typical wake-up and plot it
wake: netlists layout
	signoff sim $(CONFIG) wake --corner tt --samples 0
	$(PYTHON) -m potra.plot build/signoff/potra.sim.wake/spec/wake/tt/wake.txt build/wake_tt.png
	@echo "plot: build/wake_tt.png"

# Run the measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# Run every check of the configuration
signoff: netlists layout rules
	@echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@rm -f build/signoff-run.txt
	signoff run $(CONFIG)
	@echo "make signoff on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')" >build/signoff-run.txt
	@for config in $(DRAWN_CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# Show the review case of the lift resistors at 85 C
case-lift:
	@mkdir -p build/cases
	sed 's|@MODELS@|$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models|' tests/cases/lift_mismatch.sp >build/cases/lift_mismatch.sp
	ls $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi | sed 's/^/osdi /' >build/cases/.spiceinit
	cd build/cases && ngspice -b lift_mismatch.sp | grep -E '^(shared|v\()'

# Split the output's mismatch into device groups at ff_hot and 3.6 V
SPLIT_SAMPLES ?= 100
SPLIT_GROUPS := divider bandgap_resistors q1_q2 q3 core_mirror bandgap_ota error_amp gate_buffer rest whole
mismatch-split: netlists
	rm -rf build/split build/mismatch
	$(PYTHON) -m potra.mismatch write build build/split $(SPLIT_SAMPLES)
	for group in $(SPLIT_GROUPS); do \
	  signoff sim build/split/$$group.toml dc --corner ff_hot --out build/mismatch/$$group || exit 1; \
	done
	$(PYTHON) -m potra.mismatch report build/mismatch doc/mismatch_split.inc \
	  "make mismatch-split on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

# Compare the model's output distribution under mismatch with the transistors' at tt
MODEL_SAMPLES ?= 30
MISMATCH_SAMPLES ?= 300
model-mismatch: netlists layout
	rm -rf build/model_mismatch
	signoff sim $(CONFIG) model --corner tt --samples $(MODEL_SAMPLES) -j $(JOBS) --out build/model_mismatch/model
	signoff sim $(CONFIG) dc --corner tt --at vdd=3.3 --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/model_mismatch/dc
	$(PYTHON) -m potra.model_mismatch build/model_mismatch/model/spec/model build/model_mismatch/dc/spec/dc doc \
	  "make model-mismatch on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

# Trim 30 samples at each corner and record the trimmed output
TRIM_SAMPLES ?= 30
trim-mismatch: netlists layout
	rm -rf build/trim_mismatch
	@status=0; for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim_search --corner $$corner --samples $(TRIM_SAMPLES) -j $(JOBS) \
	    --out build/trim_mismatch/$$corner || status=1; \
	done; \
	$(PYTHON) -m potra.trim_record build/trim_mismatch doc/trim.rst \
	  "make trim-mismatch on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')" \
	  || status=1; \
	exit $$status

# Split the output noise by source at every corner
model-noise: netlists layout
	signoff sim $(CONFIG) model -j $(JOBS) --out build/model_noise
	$(PYTHON) -m potra.model_noise build/model_noise/spec/model doc/model_noise.inc \
	  "make model-noise on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

# Run each block's shortest bench at the crossings of the specification's ranges
crossings: netlists
	signoff sim corners/crossings.toml dc wake loop bandgap_loop --samples 0 --out build/crossings

clean:
	rm -rf build
