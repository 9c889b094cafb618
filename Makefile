# ------------------------------------------------------------------------------
# Makefile   build, tests and sign-off of colsplit-sar
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG  := signoff/colsplit.toml
ARRAY_CONFIG := signoff/colsplit_array.toml
BUILD   := build

.PHONY: all setup netlists rtl gds converter crossings flow plots test test-model test-rtl signoff pending clean

all: netlists rtl

# ==============================================================================
# Set-up and build
# ==============================================================================

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy pytest klayout matplotlib
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e model

netlists:
	$(PYTHON) tools/gen_tsc_array.py --check

rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/sar_ctrl.sv

gds:
	$(PYTHON_EXE) layout/tsc_array.py $(BUILD)/gds/tsc_array.gds
	$(PYTHON_EXE) layout/check_rules.py $(BUILD)/gds/tsc_array.gds

# ==============================================================================
# Main job: the whole converter at the typical corner
# ==============================================================================

converter: setup all gds
	signoff sim $(CONFIG) converter --corner tt --samples 0

# ==============================================================================
# Crossing corners, outside CI
# ==============================================================================
# Each block's shortest bench once at every crossing. doc/crossings.md quotes
# the figures of build/crossings/*/spec/table.md.

CROSSINGS := ss_cold_hv ff_hot_lv ss_passives_bcs ff_passives_wcs

crossings: setup all gds
	for corner in $(CROSSINGS); do \
	    for bench in comparator dac_skew; do \
	        signoff sim crossings/colsplit_crossings.toml $$bench --corner $$corner \
	            --out $(BUILD)/crossings/$$bench.$$corner || exit 1; \
	    done; \
	    signoff sim crossings/colsplit_array_crossings.toml array --corner $$corner \
	        --out $(BUILD)/crossings/array.$$corner || exit 1; \
	done

# ==============================================================================
# Controller through the PDK's stock OpenROAD flow
# ==============================================================================

flow:
	$(PYTHON) flow/run_flow.py

# ==============================================================================
# Datasheet plots, outside CI
# ==============================================================================
# The model bench takes about 4 minutes, the converter bench about 20.

PLOTS := $(BUILD)/plots

# signoff sim exits non-zero while a row on the pending list misses, so its
# status is ignored here; plots.py then fails on any output a bench did not write.
plots: setup all gds
	rm -rf $(PLOTS)
	-signoff sim $(CONFIG) model --corner tt --out $(PLOTS)/model
	-signoff sim $(CONFIG) converter --corner tt --samples 0 --out $(PLOTS)/converter
	$(PYTHON) tools/plots.py $(PLOTS) doc/plots
	$(PYTHON_EXE) layout/layout_png.py

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: setup all test-model test-rtl gds signoff pending

test-model:
	$(PYTHON) -m pytest -q tests/model tests/benches tests/layout tests/flow

test-rtl:
	$(MAKE) -C tests/rtl

signoff:
	signoff run $(CONFIG)
	signoff run $(ARRAY_CONFIG)

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
