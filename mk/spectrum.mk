# ==============================================================================
# spectrum.mk  Transistor and model spectra at three corners, outside CI
# ==============================================================================
# Included by the top Makefile from the project root. The runs go to
# build/spectrum and the figures to doc/spectrum.rst by hand.

PYTHON ?= python3

SPECTRUM_BUILD   := build/spectrum
SPECTRUM_SAMPLES := 64

# Hold edges after init falls before the first judged sample, at each corner.
# The output common mode leaves init within 17 mV of vcm at every corner
# and halves its error each cycle, so by the sixth hold it has settled
# into its signal pattern.
SPECTRUM_WAIT_TT   := 6
SPECTRUM_WAIT_SLOW := 6
SPECTRUM_WAIT_FAST := 6

.PHONY: spectrum

# ------------------------------------------------------------------------------
# Coherent near-Nyquist sine on the macro and the model, two corners at once
# ------------------------------------------------------------------------------

spectrum: setup $(THCTL_BUILD)/thctl.spice $(LAYOUT_GDS) $(LEAF_GDS) $(ADDBACK_BUILT)
	$(PYTHON) scripts/spectrum.py --out $(SPECTRUM_BUILD) --jobs 2 --samples $(SPECTRUM_SAMPLES) \
	  --wait tt=$(SPECTRUM_WAIT_TT) --wait slow=$(SPECTRUM_WAIT_SLOW) --wait fast=$(SPECTRUM_WAIT_FAST)
