PDK_ROOT ?= /opt/pdk

SEQ_DIR := build/seq
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_IVERILOG := TMPDIR=/tmp iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v

.PHONY: seq-bench seq-reset
seq-bench: $(SEQ_DIR)/gibor_seq_tb.vvp
	@vvp -n $< > $(SEQ_DIR)/bench.log; status=$$?; cat $(SEQ_DIR)/bench.log; \
	test $$status -eq 0 && grep -q '^failures = ' $(SEQ_DIR)/bench.log

seq-reset: $(SEQ_DIR)/gibor_seq_reset_tb.vvp
	@vvp -n $< > $(SEQ_DIR)/reset.log; status=$$?; cat $(SEQ_DIR)/reset.log; \
	test $$status -eq 0 && grep -q '^unknown_outputs = ' $(SEQ_DIR)/reset.log

$(SEQ_DIR)/gibor_seq_tb.vvp: rtl/gibor_seq.sv rtl/gibor_model.sv rtl/tb/gibor_seq_tb.sv mk/seq.mk
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s gibor_seq_tb -o $@ rtl/gibor_seq.sv rtl/gibor_model.sv rtl/tb/gibor_seq_tb.sv

$(SEQ_DIR)/gibor_seq_reset_tb.vvp: rtl/gibor_seq.sv rtl/tb/gibor_seq_reset_tb.sv mk/seq.mk
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s gibor_seq_reset_tb -o $@ rtl/gibor_seq.sv rtl/tb/gibor_seq_reset_tb.sv
