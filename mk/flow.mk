PYTHON ?= python3

FLOW_DIR := build/flow
FLOW_INPUTS := flow/gibor_seq/config.mk flow/gibor_seq/constraint.sdc flow/gibor_seq/post_cts.tcl \
  flow/gibor_seq/activity_tb.sv rtl/gibor_seq.sv

.PHONY: seq-flow

# every run starts from an empty folder with its own copies of the inputs
seq-flow:
	rm -rf $(FLOW_DIR)
	@mkdir -p $(FLOW_DIR)
	cp $(FLOW_INPUTS) $(FLOW_DIR)/
	$(PYTHON) scripts/seq_flow.py $(FLOW_DIR)
