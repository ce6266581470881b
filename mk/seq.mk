PDK_ROOT ?= /opt/pdk

SEQ_DIR := build/seq
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: seq-bench
seq-bench: $(SEQ_DIR)/gibor_seq_tb.vvp
	@vvp -n $< > $(SEQ_DIR)/bench.log; status=$$?; cat $(SEQ_DIR)/bench.log; \
	test $$status -eq 0 && grep -q '^failures = ' $(SEQ_DIR)/bench.log

$(SEQ_DIR)/gibor_seq_tb.vvp: rtl/gibor_seq.sv rtl/tb/gibor_seq_tb.sv mk/seq.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s gibor_seq_tb -o $@ \
	  $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v rtl/gibor_seq.sv rtl/tb/gibor_seq_tb.sv
