# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off tiq_adc
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS ?= tt,ss_cold,ff_hot

include mk/logic.mk

.PHONY: all deps build layout layout-png generated-check sim test check sign-off corners clean

all: build

# Python packages that the measurement and layout scripts and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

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

clean:
	rm -rf build
