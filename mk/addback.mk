# ==============================================================================
# addback.mk  Leaf extractions with well and wire add-backs
# ==============================================================================
# Included by the top Makefile from the project root. Nothing here is
# committed except doc/addbacks.rst, whose generated section
# `make addback-table` rewrites from the built records.

PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF    ?= signoff

ADDBACK_LEAVES := amplifier sampler inswitch bias clkgen
ADDBACK_CONFIG := layout/extract.toml
ADDBACK_DIR    := build/addback
EXTRACTED_DIR  := build/extracted
ADDBACK_RECORD := doc/addbacks.rst

ADDBACK_BUILT  := $(ADDBACK_LEAVES:%=$(ADDBACK_DIR)/%.spice)

.PHONY: addback addback-table

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# signoff extracts only a cell with no `extracted` key, so this uses its own
# configuration. Each leaf logs in a folder of its own, so that two
# extractions can run at once.

$(EXTRACTED_DIR)/%.spice: build/gds/%.gds $(ADDBACK_CONFIG)
	$(SIGNOFF) extract -j 1 $(ADDBACK_CONFIG) $* --to $(EXTRACTED_DIR) --out $(ADDBACK_DIR)/extract_$*

# ------------------------------------------------------------------------------
# Add-backs
# ------------------------------------------------------------------------------

$(ADDBACK_DIR)/%.spice: $(EXTRACTED_DIR)/%.spice build/gds/%.gds layout/addback.py layout/wells.py layout/wires.toml
	$(PYTHON_EXE) layout/addback.py $* --out $@

# Keep each extraction, which make would otherwise drop as intermediate
.PRECIOUS: $(EXTRACTED_DIR)/%.spice

addback: $(ADDBACK_BUILT)

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

addback-table: $(ADDBACK_BUILT)
	$(PYTHON_EXE) layout/addback.py --table $(ADDBACK_RECORD) $(ADDBACK_LEAVES)
