# ==============================================================================
# resistor_noise.mk  One-resistor noise run against 4kTR, outside CI
# ==============================================================================
# Included by the top Makefile from the project root.

NOISE_BUILD := build/resistor_noise
NOISE_TECH   = $(PDK_ROOT)/sky130A/libs.tech
NOISE_TOL   := 0.03

.PHONY: resistor-noise

# ------------------------------------------------------------------------------
# Each res_high_po model and size used, typical, 27 C
# ------------------------------------------------------------------------------
# Runs the deck on both of the kit's model libraries: combined, which the
# sign-off decks include, and ngspice, whose width-specific res_high_po
# models are behavioral resistors. The library path is written into a copy
# of the deck at run time, and enable_noisy_r into the run folder's
# .spiceinit. Fails when a density is zero, differs from sqrt(4kTR) by more
# than NOISE_TOL, or when a resistor of the deck prints no line.

NOISE_LIBRARIES := combined ngspice

resistor-noise:
	@test -n "$(PDK_ROOT)" || { echo "resistor-noise: PDK_ROOT is not set"; exit 1; }
	@for library in $(NOISE_LIBRARIES); do \
	  file=$(NOISE_TECH)/$$library/sky130.lib.spice; \
	  test -f $$file || { echo "resistor-noise: no model library $$file"; exit 1; }; \
	  folder=$(NOISE_BUILD)/$$library; mkdir -p $$folder; \
	  $(PYTHON) -m aloholdr.kit $$folder --line 'set enable_noisy_r' || exit 1; \
	  sed "s|@LIBRARY@|$$file|" benches/resistor_noise.sp > $$folder/resistor_noise.sp; \
	  echo "resistor-noise: $$file"; \
	  ( cd $$folder && ngspice -b resistor_noise.sp > resistor_noise.log 2>&1 ) \
	    || { echo "resistor-noise: ngspice failed, see $$folder/resistor_noise.log"; exit 1; }; \
	done
	@awk -v tol=$(NOISE_TOL) -v want=$$(grep -c '^x' benches/resistor_noise.sp) ' \
	  FNR == 1 { library = FILENAME; sub(".*/resistor_noise/", "", library); sub("/.*", "", library); \
	    if (seen) check(); seen = 1; n = 0 } \
	  function check() { \
	    if (n != want) { printf "resistor-noise: %s printed %d of %d resistors\n", last, n, want; bad++ } } \
	  /^resistor_noise: / { \
	    n++; last = library; ratio = ($$6 > 0) ? $$5 / $$6 : 0; \
	    verdict = ($$5 > 0 && ratio > 1 - tol && ratio < 1 + tol) ? "met" : "missed"; \
	    if (verdict != "met") bad++; \
	    if (!header++) { \
	      printf "%-9s %-17s %5s %9s %9s %9s %7s  %s\n", "library", "model", "l", "R", "density", "4kTR", "ratio", "verdict"; \
	      printf "%-9s %-17s %5s %9s %9s %9s %7s\n", "", "", "um", "ohm", "nV/rtHz", "nV/rtHz", "" } \
	    printf "%-9s %-17s %5s %9.1f %9.3f %9.3f %7.4f  %s\n", library, $$2, $$3, $$4, $$5, $$6, ratio, verdict } \
	  END { \
	    check(); \
	    if (bad) { printf "resistor-noise: %d lines missed, tolerance %g\n", bad, tol; exit 1 } }' \
	  $(foreach library,$(NOISE_LIBRARIES),$(NOISE_BUILD)/$(library)/resistor_noise.log)
