# ==============================================================================
# model.mk  Verilator build of the real-number model
# ==============================================================================
# Included by the top Makefile from the project root.

PYTHON ?= python3

MODEL_BUILD      := build/model
MODEL_EXECUTABLE := $(MODEL_BUILD)/Valoholdr_bench
MODEL_SOURCES    := model/aloholdr_text.sv model/aloholdr.sv model/aloholdr_bench.sv

.PHONY: model

# ------------------------------------------------------------------------------
# Model and its bench
# ------------------------------------------------------------------------------
# aloholdr/model.py holds the one Verilator command, shared with the tests

$(MODEL_EXECUTABLE): $(MODEL_SOURCES) aloholdr/model.py
	$(PYTHON) -m aloholdr.model build $(MODEL_BUILD)

model: $(MODEL_EXECUTABLE)
