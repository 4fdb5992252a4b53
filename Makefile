PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build deps layout png test quick signoff ci crossings clean

all: build

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# BUILD
build: layout
	$(MAKE) -C rtl cosim

# DRAWN CORE
layout: build/layout/ota_core.gds build/layout/ota_core.spice

# Magic exits 0 after a script error, so the GDS is removed first and must exist afterwards.
build/layout/ota_core.gds: layout/ota_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ota_core.tcl </dev/null
	test -s $@

# The netlist that the benches simulate: Magic's extraction with each device's fingers joined.
build/layout/ota_core.spice: build/layout/ota_core.gds layout/extract.tcl scripts/extracted.py cells/ota_core.spice
	rm -f $@ build/layout/extract/ota_core_fingers.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl </dev/null
	test -s build/layout/extract/ota_core_fingers.spice
	PYTHONPATH=scripts $(PYTHON) scripts/extracted.py build/layout/extract/ota_core_fingers.spice cells/ota_core.spice $@

png: build/layout/ota_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ota_core.gds doc/ota_core.png

# OWN TESTS
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest

test: build deps
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

# MAIN JOB
quick: build
	signoff sim signoff/sense.toml quick --corner tt

# FLOW
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py

# SIGN-OFF
signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

ci: test signoff

# CROSSINGS
# Every run has its own folder and one core, CROSSING_JOBS at a time. The benches run without mismatch, except
# trim, which needs a sample's seed and so runs two samples.
CROSSING_CONFIG := signoff/crossings/crossings.toml
CROSSING_JOBS ?= 2
CROSSING_CORNERS := slow_mim_bcs fast_low_supply fast_mim_wcs
CROSSING_BENCHES := trim chain startup settle quick cm loop noise core_gain
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench).$(corner)))

crossings: build
	@rm -rf build/crossings
	@$(MAKE) --no-print-directory -j$(CROSSING_JOBS) $(addprefix build/crossings/,$(addsuffix .status,$(CROSSING_RUNS)))
	@cat build/crossings/*.status
	@! grep -q -v ' 0$$' build/crossings/*.status

build/crossings/%.status:
	@mkdir -p build/crossings
	@signoff sim $(CROSSING_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
	  --samples $(if $(filter trim,$(basename $*)),2,0) \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; echo "$* $$?" > $@

# CALIBRATION RECORD
# 200 Monte Carlo parts of the model over the imbalance range, outside CI. Records and failures stay in
# build/calibration.
.PHONY: calibration
calibration:
	@mkdir -p build/calibration
	$(PYTHON) scripts/logic.py calibration build/calibration

# DATASHEET PLOTS
# Typical-corner runs of quick, noise and loop stay in build/plots; the PNGs in doc are committed.
.PHONY: plots
PLOT_BENCHES := quick noise loop

plots: build $(foreach bench,$(PLOT_BENCHES),build/plots/$(bench)/spec/values.csv)
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	PYTHONPATH=scripts $(PYTHON) scripts/plots.py build/plots doc

# A failed run leaves a values.csv of one header line, so it is removed to be run again next time.
build/plots/%/spec/values.csv:
	signoff sim signoff/sense.toml $* --corner tt -j 1 --out build/plots/$* || { rm -f $@; exit 1; }
	test -s $@

# ROBUSTNESS
# Over 200 transient decks at the corners, the crossings and 32 mismatch samples at slow, outside CI. The report
# in build/robustness counts the decks that stop and gives each stop's instant and clock edge.
.PHONY: robustness
robustness: build
	$(PYTHON) scripts/robustness.py build/robustness
