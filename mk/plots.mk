# ==============================================================================
# plots.mk  Datasheet plots from bench runs, outside CI
# ==============================================================================
# Included by the top Makefile from the project root. Each plot reruns its
# bench with signoff sim at the corner named, on the extracted core.

PYTHON  ?= python3
SIGNOFF ?= signoff

PLOTS_BUILD  := build/plots
PLOTS_CONFIG := signoff/aloholdr.toml
PLOTS_INPUTS := $(LAYOUT_GDS) $(WELLS_BUILT) build/thctl/thctl.spice
PLOTS        := doc/held_step.png doc/loop_gain.png doc/trim_transfer.png

.PHONY: plots

plots: $(PLOTS)

# ------------------------------------------------------------------------------
# Held steps at the worst settling corner
# ------------------------------------------------------------------------------

doc/held_step.png: scripts/plot_curves.py benches/settle.sp $(PLOTS_INPUTS) | setup
	$(SIGNOFF) sim $(PLOTS_CONFIG) settle --corner fast --out $(PLOTS_BUILD)/settle_fast
	$(PYTHON) scripts/plot_curves.py step $(PLOTS_BUILD)/settle_fast --out $@ \
	  --title "Held full-scale steps, extracted core, fast corner"

# ------------------------------------------------------------------------------
# Loop gain at the worst phase margin corner
# ------------------------------------------------------------------------------

doc/loop_gain.png: scripts/plot_curves.py benches/loop.sp $(PLOTS_INPUTS) | setup
	$(SIGNOFF) sim $(PLOTS_CONFIG) loop --corner fast --out $(PLOTS_BUILD)/loop_fast
	$(PYTHON) scripts/plot_curves.py loop $(PLOTS_BUILD)/loop_fast --out $@ \
	  --title "Loop gain in hold, extracted core, fast corner"

# ------------------------------------------------------------------------------
# Trim transfer on four mismatch samples
# ------------------------------------------------------------------------------
# Four samples, not the row's ten, keep the run near 10 minutes on 2 cores

doc/trim_transfer.png: scripts/plot_curves.py benches/trim.sp $(PLOTS_INPUTS) | setup
	$(SIGNOFF) sim $(PLOTS_CONFIG) trim --corner tt --samples 4 -j 2 --out $(PLOTS_BUILD)/trim_tt
	$(PYTHON) scripts/plot_curves.py trim $(PLOTS_BUILD)/trim_tt --out $@ \
	  --title "Offset against trim code, 4 mismatch samples, extracted core, tt"
