# ==============================================================================
# layout.mk  Drawn leaves and their plots
# ==============================================================================
# Included by the top Makefile from the project root. The GDS is built, never
# committed. The plot is committed with its generator.

PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)

LAYOUT_GDS   := build/gds/amplifier.gds
LAYOUT_CELLS := cells/amplifier.spice cells/ota.spice cells/trimres.spice cells/cmfb.spice
LAYOUT_PLOT  := doc/amplifier_layout.png

.PHONY: gds layout-plot leaves

$(LAYOUT_GDS): layout/amplifier.py $(LAYOUT_CELLS)
	$(PYTHON_EXE) layout/amplifier.py --out $@

gds: $(LAYOUT_GDS)

# ------------------------------------------------------------------------------
# Drawn leaves
# ------------------------------------------------------------------------------
# Each leaf script draws its own cell from its subcircuit, with the device,
# contact, well and tap helpers of layout/amplifier.py.

LEAVES    := sampler inswitch bias clkgen
LEAF_GDS  := $(LEAVES:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/amplifier.py cells/%.spice
	$(PYTHON_EXE) layout/$*.py --out $@

leaves: $(LEAF_GDS)

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

layout-plot: $(LAYOUT_PLOT) $(LEAVES:%=doc/%_layout.png)
