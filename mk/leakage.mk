PYTHON ?= python3

LEAKAGE_FLOW_DIR := build/flow

.PHONY: logic-leakage

# the routed netlist comes from an earlier make seq-flow
logic-leakage:
	@test -d $(LEAKAGE_FLOW_DIR) || { echo "error: no $(LEAKAGE_FLOW_DIR), run make seq-flow first" >&2; exit 1; }
	$(PYTHON) scripts/logic_leakage.py $(LEAKAGE_FLOW_DIR)
