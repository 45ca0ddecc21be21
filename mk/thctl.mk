# ==============================================================================
# thctl.mk  Control logic netlists, OpenROAD flow and logic bench targets
# ==============================================================================
# Included by the top Makefile from the project root.

PYTHON ?= python3

THCTL_BUILD  := build/thctl
THCTL_GATES  := $(THCTL_BUILD)/thctl_gates.v
THCTL_FLOW   := build/flow
THCTL_ROUTED := $(THCTL_FLOW)/thctl_routed.v

FLOW_SOURCES := cells/thctl_gates.v constraints/thctl.sdc scripts/flow_thctl.py \
                scripts/flow_thctl.tcl scripts/netlist_thctl.py

.PHONY: thctl thctl-gates flow logic logic-gates logic-routed

# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------
# cells/thctl_gates.v is committed and is where the flow starts. Rebuild it
# with make thctl-gates after any change to the RTL or the synthesis script,
# and commit it. The check stops the build while the two differ.

$(THCTL_GATES): rtl/thctl.sv scripts/synth_thctl.tcl
	mkdir -p $(THCTL_BUILD)
	THCTL_GATES=$@ TMPDIR=/tmp yosys -q -c scripts/synth_thctl.tcl

$(THCTL_BUILD)/gates.checked: $(THCTL_GATES) cells/thctl_gates.v
	@cmp -s $(THCTL_GATES) cells/thctl_gates.v || { \
	  echo "thctl: cells/thctl_gates.v differs from $(THCTL_GATES), run make thctl-gates"; exit 1; }
	touch $@

thctl-gates: $(THCTL_GATES)
	cp $< cells/thctl_gates.v

# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------
# cells/thctl.spice is committed and is the routed netlist that the benches
# simulate. Sign-off compares it with the copy built under build/thctl.

$(THCTL_ROUTED): $(THCTL_BUILD)/gates.checked $(FLOW_SOURCES)
	$(PYTHON) scripts/flow_thctl.py --out $(THCTL_FLOW)

$(THCTL_BUILD)/thctl.spice: $(THCTL_ROUTED) scripts/netlist_thctl.py
	$(PYTHON) scripts/netlist_thctl.py --routed $(THCTL_ROUTED) $@

cells/thctl.spice: $(THCTL_BUILD)/thctl.spice
	cp $< $@

thctl: cells/thctl.spice

# The flow alone and from scratch. --check fails it on negative slack or
# any violation.
flow: $(THCTL_BUILD)/gates.checked
	$(PYTHON) scripts/flow_thctl.py --out $(THCTL_FLOW) --check

# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------
# --check makes any failure or unknown output fail the target

logic:
	$(PYTHON) scripts/logic_bench.py --check

logic-gates: $(THCTL_GATES)
	$(PYTHON) scripts/logic_bench.py --check --gates $(THCTL_GATES)

logic-routed: $(THCTL_ROUTED)
	$(PYTHON) scripts/logic_bench.py --check --gates $(THCTL_ROUTED) --work build/logic_routed
