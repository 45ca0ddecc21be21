# ==============================================================================
# sweep.mk  Device sweep, sampler track and offset spread, outside CI
# ==============================================================================
# Included by the top Makefile from the project root.

PYTHON ?= python3

SWEEP_BUILD := build/sweep
TRACK_BUILD := build/sampler_track

.PHONY: device-sweep sampler-track offset-spread

# ------------------------------------------------------------------------------
# Body-tied lvt Vgs at tt, slow and fast
# ------------------------------------------------------------------------------

device-sweep:
	$(PYTHON) scripts/sweep_lvt.py --out $(SWEEP_BUILD) --jobs 2

# ------------------------------------------------------------------------------
# Extracted sampler in track at tt, slow, fast and fast at 1.71 V
# ------------------------------------------------------------------------------

sampler-track: build/addback/sampler.spice build/addback/inswitch.spice
	$(PYTHON) scripts/sampler_track.py --extracted --out $(TRACK_BUILD) --jobs 2

# ------------------------------------------------------------------------------
# Offset before trim over 60 mismatch samples, extracted and schematic
# ------------------------------------------------------------------------------

OFFSET_BUILD := build/offset_spread

offset-spread: $(LAYOUT_GDS) $(LEAF_GDS) $(ADDBACK_BUILT)
	signoff sim crossings/aloholdr_rc.toml offset --corner tt --samples 60 --out $(OFFSET_BUILD)/extracted
	signoff sim crossings/aloholdr_rc.toml offset --corner tt --samples 60 --schematic --out $(OFFSET_BUILD)/schematic
