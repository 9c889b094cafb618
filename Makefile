# ------------------------------------------------------------------------------
# Makefile   build, tests and sign-off of colsplit-sar
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG  := signoff/colsplit.toml
ARRAY_CONFIG := signoff/colsplit_array.toml
BUILD   := build

.PHONY: all setup netlists rtl gds converter test test-model test-rtl signoff pending clean

all: netlists rtl

# ==============================================================================
# Set-up and build
# ==============================================================================

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy pytest klayout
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

converter: setup all
	signoff sim $(CONFIG) converter --corner tt --samples 0

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: setup all test-model test-rtl gds signoff pending

test-model:
	$(PYTHON) -m pytest -q tests/model tests/benches tests/layout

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
