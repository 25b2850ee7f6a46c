# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off tiq_adc
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS ?= tt,ss_cold,ff_hot

include mk/logic.mk

.PHONY: all deps build layout layout-png generated-check sim test check sign-off corners bound three-corner crossings crossing-runs \
	plots clean

all: build

# Python packages that the measurement, layout and plot scripts and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk matplotlib

# Generated netlists and the drawn array, always made again from their sources
build:
	$(MAKE) --no-print-directory -B logic
	$(MAKE) --no-print-directory layout

# Comparator array layout and its picture
layout:
	$(PYTHON) layout/tiq_array.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_tiq_array.py

generated-check: build
	@git diff --exit-code --stat -- spice || { echo "error: a generated netlist differs from its committed copy"; exit 1; }

# Main job: the whole converter at the typical corner
sim: deps build
	$(SIGNOFF) sim signoff/tiq_adc.toml adc_tran --corner tt

# Tests, then every configuration
check:
	$(PYTHON) -m pytest -q tests

test: deps generated-check check rtl-test sign-off

sign-off:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Block benches at every corner, outside CI
corners:
	$(SIGNOFF) sim signoff/tiq_adc.toml th_tran unit_dc unit_tran regulator_trim logic_tran --corner $(CORNERS)

# Three-corner fit of the array against unit 16's corner rails (about 15 min on 7 cores), outside CI; prints the
# fitted table and the least INL for each candidate of unit 16, and leaves the committed table as it is
three-corner:
	$(PYTHON) tools/three_corner.py --valley --jobs 7

# Decision-time bound of the low units at tt, ss_cold and ff_hot, outside CI
bound:
	$(PYTHON) tools/low_unit_bound.py

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------
CROSSINGS_CONFIG  := crossings/tiq_adc_crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_CORNERS := sf_cold sf_hot fs_cold fs_hot ff_hot_low ss_cold_rc_low ff_hot_rc_high ss_hot
CROSSINGS_BENCHES := th_tran unit_dc array_dc regulator_dc regulator_ac regulator_startup
LOGIC_CROSSINGS   ?= $(CROSSINGS_CORNERS)
CROSSINGS_JOBS    ?= 2

# logic_tran goes first because each of its runs takes about 12 minutes
CROSSINGS_RUNS := $(foreach corner,$(LOGIC_CROSSINGS),$(CROSSINGS_DIR)/logic_tran.$(corner).txt) \
	$(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_DIR)/$(bench).$(corner).txt))

# The runs go through a make of their own with a fixed -j, so a parent's -j never raises the number of ngspice
# processes. Every signoff sim call takes one core, so no more than CROSSINGS_JOBS simulations run at once.
crossings:
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	-$(MAKE) --no-print-directory -k -j$(CROSSINGS_JOBS) crossing-runs
	@sort $(CROSSINGS_DIR)/outcomes.txt
	@met=$$(grep -c ' met ' $(CROSSINGS_DIR)/outcomes.txt); \
	missed=$$(grep -c ' missed ' $(CROSSINGS_DIR)/outcomes.txt); \
	failed=$$(( $(words $(CROSSINGS_RUNS)) - met - missed )); \
	echo "$(words $(CROSSINGS_RUNS)) runs: $$met met every row, $$missed missed a row, $$failed failed"; \
	test $$failed -eq 0

crossing-runs: $(CROSSINGS_RUNS)

# One run per bench and corner, with its own output folder
$(CROSSINGS_DIR)/%.txt:
	@bench=$(basename $*); corner=$(patsubst .%,%,$(suffix $*)); \
	echo "$$bench at $$corner"; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
		--out $(CROSSINGS_DIR)/runs/$* > $@ 2>&1; \
	status=$$?; \
	if grep -q "; see \|no line 'name = number'" $@ || ! grep -q '^Not a sign-off' $@; then outcome=failed; \
	elif [ $$status -eq 0 ]; then outcome=met; \
	elif [ $$status -eq 1 ]; then outcome=missed; \
	else outcome=failed; fi; \
	echo "$* $$outcome (exit $$status)" >> $(CROSSINGS_DIR)/outcomes.txt; \
	exit $$status

# ----------------------------------------------------------------------------
# Plots of doc/, outside CI
# ----------------------------------------------------------------------------
PLOTS_DIR := build/plots

# Status 1 is a missed row, as in the crossings rule, and the run folders are still written, so only a
# higher status stops here. plots.py then fails on any run file that is missing or garbled.
plots: deps build
	$(SIGNOFF) sim signoff/tiq_adc.toml array_dc --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(PLOTS_DIR)/array_dc \
		|| test $$? -eq 1
	$(SIGNOFF) sim signoff/tiq_adc.toml adc_tran --corner tt --samples 0 -j 1 --out $(PLOTS_DIR)/adc_tran \
		|| test $$? -eq 1
	$(SIGNOFF) sim signoff/tiq_adc.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(PLOTS_DIR)/model \
		|| test $$? -eq 1
	$(PYTHON) tools/plots.py --array-dc $(PLOTS_DIR)/array_dc --adc-tran $(PLOTS_DIR)/adc_tran \
		--model $(PLOTS_DIR)/model --doc doc

clean:
	rm -rf build
