# ==============================================================================
# layout.mk  Drawn amplifier core and its plot
# ==============================================================================
# Included by the top Makefile from the project root. The GDS is built, never
# committed. The plot is committed with its generator.

PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)

LAYOUT_GDS   := build/gds/amplifier.gds
LAYOUT_CELLS := cells/amplifier.spice cells/ota.spice cells/trimres.spice cells/cmfb.spice
LAYOUT_PLOT  := doc/amplifier_layout.png

.PHONY: gds layout-plot wells wells-table leaves

$(LAYOUT_GDS): layout/amplifier.py $(LAYOUT_CELLS)
	$(PYTHON_EXE) layout/amplifier.py --out $@

gds: $(LAYOUT_GDS)

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

$(LAYOUT_PLOT): $(LAYOUT_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) $@

layout-plot: $(LAYOUT_PLOT)

# ------------------------------------------------------------------------------
# Well junctions
# ------------------------------------------------------------------------------
# cells/amplifier_wells.spice is committed. Rebuild it after any change to
# the layout and commit the result. Sign-off compares it with the copy built
# under build/wells from the GDS.

WELLS_BUILT := build/wells/amplifier_wells.spice

$(WELLS_BUILT): $(LAYOUT_GDS) layout/wells.py
	$(PYTHON_EXE) layout/wells.py $(LAYOUT_GDS) --out $@

cells/amplifier_wells.spice: $(WELLS_BUILT)
	cp $< $@

wells: cells/amplifier_wells.spice

# The table needs the extracted netlist that signoff writes
wells-table: $(LAYOUT_GDS)
	$(SIGNOFF) extract signoff/amplifier.toml amplifier
	$(PYTHON_EXE) layout/wells.py $(LAYOUT_GDS) --extracted build/extracted/amplifier.spice --table build/wells/wells.csv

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
