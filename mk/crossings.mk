SIGNOFF ?= signoff

CROSSINGS_DIR := build/crossings
CROSSINGS_CONFIG := crossings/gibor.toml
CROSSINGS_BENCHES := por_slow por_fast bias_start marginal offset model
CROSSINGS_CORNERS := ff_lowv_hot ss_highv_cold ss_rclow_cold ff_rchigh_hot sf_highv_cold fs_lowv_hot
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_CORNERS:%=$(bench).%))

.PHONY: crossings crossings-runs

# The runs go through a make of their own so that at most three share the
# machine, whatever -j the caller gave. A run fails on its exit status or on a
# figure printed without a value, never on a missed limit.
crossings: build
	rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	$(MAKE) --no-print-directory -j3 -f $(firstword $(MAKEFILE_LIST)) crossings-runs
	@cat $(CROSSINGS_RUNS:%=$(CROSSINGS_DIR)/%.log) > $(CROSSINGS_DIR)/all.log
	@cat $(CROSSINGS_DIR)/all.log
	@failed=""; \
	for run in $(CROSSINGS_RUNS); do \
	  if [ "$$(cat $(CROSSINGS_DIR)/$$run.status)" != 0 ] || \
	     grep -Eq '=none|not measured' $(CROSSINGS_DIR)/$$run.log; then failed="$$failed $$run"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed runs:$$failed"; exit 1; fi; \
	echo "crossings: $(words $(CROSSINGS_RUNS)) runs, logs in $(CROSSINGS_DIR)"

crossings-runs: $(CROSSINGS_RUNS:%=$(CROSSINGS_DIR)/%.log)

# the exit status goes beside the log, so that one failed run does not stop the others
$(CROSSINGS_DIR)/%.log:
	OMP_NUM_THREADS=1 $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(word 1,$(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) --samples 0 -j 1 --out $(CROSSINGS_DIR)/$* \
	  > $@.tmp 2>&1; echo $$? > $(CROSSINGS_DIR)/$*.status
	mv $@.tmp $@
