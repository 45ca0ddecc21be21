# ==============================================================================
# plots.mk  Datasheet plots from the last sign-off run
# ==============================================================================
# Included by the top Makefile from the project root. The plots read the
# run folders that make check leaves under build/signoff/aloholdr/spec, and
# fail when that run is missing.

PYTHON ?= python3

PLOTS_RUN := build/signoff/aloholdr/spec
PLOTS     := doc/held_step.png doc/loop_gain.png doc/trim_transfer.png

.PHONY: plots

plots: | $(VENV_READY)
	@test -d $(PLOTS_RUN) || { echo "plots: no sign-off run in $(PLOTS_RUN), run make check first"; exit 1; }
	$(PYTHON) scripts/plot_curves.py step $(PLOTS_RUN)/settle/slow --out doc/held_step.png \
	  --title "Held full-scale steps, extracted leaves, slow corner"
	$(PYTHON) scripts/plot_curves.py loop $(PLOTS_RUN)/loop/fast --out doc/loop_gain.png \
	  --title "Loop gain in hold, extracted leaves, fast corner"
	$(PYTHON) scripts/plot_curves.py trim $(PLOTS_RUN)/trim --out doc/trim_transfer.png \
	  --title "Offset against trim code, 10 mismatch samples, extracted leaves, tt"
