# ==============================================================================
# crossings.mk  Shortest benches at the specification's crossings, outside CI
# ==============================================================================
# Included by the top Makefile from the project root. The runs go to
# build/crossings and the figures to doc/crossings.rst by hand.

PYTHON ?= python3

CROSSINGS_BUILD := build/crossings

.PHONY: crossings

# ------------------------------------------------------------------------------
# Supply, temperature and passive crossings, three simulations at once
# ------------------------------------------------------------------------------

crossings: setup $(LAYOUT_GDS) $(LEAF_GDS) $(ADDBACK_BUILT)
	$(PYTHON) scripts/crossings.py --out $(CROSSINGS_BUILD) --jobs 3
