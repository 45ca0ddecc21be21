# ==============================================================================
# Makefile  Aloholdr builds, runs and tests
# ==============================================================================

SIGNOFF ?= signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# Packages go into a virtual environment under build/, never into the
# system Python. PATH puts it first, so that the benches signoff starts
# with python3 run in it too.

VENV        := $(abspath build/venv)
VENV_READY  := $(VENV)/ready
PYTHON      := $(VENV)/bin/python3
BASE_PYTHON ?= python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup typical check tests signoff

all: build/thctl/thctl.spice

include mk/thctl.mk
include mk/sweep.mk
include mk/layout.mk
include mk/addback.mk
include mk/resistor_noise.mk
include mk/crossings.mk
include mk/plots.mk
include mk/model.mk
include mk/spectrum.mk

# Every rule that runs $(PYTHON) waits for the environment
$(THCTL_ROUTED) $(THCTL_BUILD)/thctl.spice $(MODEL_EXECUTABLE) flow logic logic-gates \
logic-routed device-sweep sampler-track offset-spread resistor-noise: | $(VENV_READY)

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# Tools come from the machine, Python packages from requirements.txt into
# the virtual environment

TOOLS := ngspice yosys iverilog vvp verilator openroad klayout magic netgen make $(SIGNOFF)

$(VENV_READY): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV_READY)
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "setup: $$tool not found on PATH"; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "setup: PDK_ROOT is not set"; exit 1; }

# ------------------------------------------------------------------------------
# Main run
# ------------------------------------------------------------------------------

typical: setup
	$(PYTHON) scripts/run_typical.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN passes the
# check while the rows of signoff/pending stay open.

tests: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole, and each must end PASS or
# OPEN. The pending list is printed once, after the last, and then the time
# each bench took, from its run folders.

SIGNOFF_CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: setup build/thctl/thctl.spice $(LAYOUT_GDS) $(LEAF_GDS) $(ADDBACK_BUILT)
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config | tee build/signoff_$$name.log; \
	  tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' \
	    || { echo "check: $$config verdict is not PASS or OPEN"; status=1; }; \
	done; \
	echo "==== signoff/pending ===="; \
	cat signoff/pending; \
	echo "==== bench times ===="; \
	$(PYTHON) scripts/bench_times.py $(addprefix build/signoff/,$(notdir $(SIGNOFF_CONFIGS:.toml=))) || status=1; \
	exit $$status

check: tests signoff
