# Narsen build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PYTHON
LAYOUTS := narsen_cmp narsen_trim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function hold loop loop_loads light_step startup startup_ramp idle overshoot trim ctrl_range idle_trip
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_hot ff_cold tt_res_wcs tt_res_bcs

SIGNOFF_BUILD ?= build/signoff/narsen
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)

.PHONY: all deps gmid layout rules tt unit signoff pending test crossings static-trip datasheet clean

all: gmid layout

gmid: build/gmid/sg13_hv_nmos.csv

build/gmid/sg13_hv_nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

# Draw each block from its script
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py layout/rows.py
	$(KLAYOUT_PYTHON) layout/$*.py $@

# Measure LU.b and the wide-metal spacing with the project's own script
rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py $(LAYOUTS:%=build/gds/%.gds)

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Run every bench of the whole circuit at the typical corner
tt: deps all
	@for bench in $(BENCHES); do signoff sim signoff/narsen.toml $$bench --corner tt --samples 0 || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

# Run every configuration, then fail if any failed
signoff: all
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Print the pending list whatever the verdict
test: all unit rules
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

# Run each block bench once at the crossings of the ranges
crossings:
	@mkdir -p build/crossings; for deck in $(BLOCK_BENCHES); do for corner in $(CROSSINGS); do \
	  folder=build/crossings/$$(basename $$deck .sp).$$corner; \
	  echo "== $$deck at $$corner"; \
	  $(PYTHON) tools/runblock.py $$deck --corner $$corner --folder $$folder > $$folder.out 2>&1 \
	    || echo "FAILED: $$deck at $$corner"; \
	  grep -E '^[a-z_0-9]+ += ' $$folder.out || echo "NO FIGURES: $$deck at $$corner"; done; done

# Compare the static and the step trip with the model at tt, outside CI
static-trip:
	$(PYTHON) -m narsen.model_bench --static --temp 27 --vdd 3.3 --folder build/static_trip \
	  --header $(SIGNOFF_BUILD)/spec/model/tt/header.spice \
	  --netlist $(SIGNOFF_BUILD)/spec/model/tt/cells.spice

# Draw the datasheet's figures and table from a finished signoff run
datasheet: layout
	$(PYTHON) tools/datasheet.py --build $(SIGNOFF_BUILD) --run "$(RUN)"

clean:
	rm -rf build
