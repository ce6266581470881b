PDK_ROOT ?= /opt/pdk

COSIM_DIR := build/cosim
COSIM_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM_SOURCES := rtl/gibor_seq.sv rtl/gibor_cosim.sv
COSIM_PATTERNS := $(patsubst tests/cases/%.txt,%,$(wildcard tests/cases/checkerboard.txt tests/cases/permuted.txt))

.PHONY: cosim
cosim: $(COSIM_PATTERNS:%=$(COSIM_DIR)/%.so)

.PRECIOUS: $(COSIM_DIR)/%.vc

# the parameters go through a Verilator option file because vlnggen hands its
# arguments to a shell, which breaks on the quote of a sized literal
$(COSIM_DIR)/%.vc: tests/cases/%.txt scripts/pattern.py
	@mkdir -p $(@D)
	pattern=$$(python3 scripts/pattern.py hex $<) && \
	printf -- "-GPATTERN=256'h%s\n-GPOWER_ON_CYCLES=4\n" "$$pattern" > $@.tmp
	mv $@.tmp $@

# vlnggen names its library after the first .v source, here the kit primitives,
# and exits with status 0 even when Verilator fails
$(COSIM_DIR)/%.so: $(COSIM_DIR)/%.vc $(COSIM_SOURCES) mk/cosim.mk
	rm -f $@ $(COSIM_DIR)/$*/primitives.so
	@mkdir -p $(COSIM_DIR)/$*
	cd $(COSIM_DIR)/$* && TMPDIR=/tmp ngspice vlnggen -- \
	  --top-module gibor_cosim -f ../$*.vc -DFUNCTIONAL -DUNIT_DELAY= \
	  $(COSIM_CELLS)/primitives.v $(COSIM_CELLS)/sky130_fd_sc_hd.v \
	  $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) < /dev/null > ../$*.log 2>&1
	@test -f $(COSIM_DIR)/$*/primitives.so || { tail -n 30 $(COSIM_DIR)/$*.log; exit 1; }
	mv $(COSIM_DIR)/$*/primitives.so $@
