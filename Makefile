PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gibor.toml
PATTERNS := checkerboard permuted

.PHONY: all build read test pytest signoff array clean
all: read

build: build/antifuse.osdi cosim $(PATTERNS:%=build/cases/%.params) build/gds/sense_core.gds

build/antifuse.osdi: va/antifuse.va
	@mkdir -p $(@D)
	openvaf $< -o $@

build/cases/%.params: tests/cases/%.txt scripts/pattern.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/pattern.py params $< > $@.tmp
	mv $@.tmp $@

include mk/cosim.mk
include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/leakage.mk
include mk/datasheet.mk

# whole macro at the typical corner
read: build
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt --out build/read

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run side by side, each printed when both are done, and
# either failing fails the target
signoff: build
	@mkdir -p build/logs
	( $(SIGNOFF) run signoff/sense_core.toml > build/logs/signoff_sense_core.log 2>&1; \
	  echo $$? > build/logs/signoff_sense_core.status ) & \
	( $(SIGNOFF) run $(CONFIG) > build/logs/signoff_gibor.log 2>&1; \
	  echo $$? > build/logs/signoff_gibor.status ); \
	wait; \
	cat build/logs/signoff_sense_core.log build/logs/signoff_gibor.log; \
	test "$$(cat build/logs/signoff_sense_core.status)" = 0 && \
	  test "$$(cat build/logs/signoff_gibor.status)" = 0

array:
	$(PYTHON) scripts/af_array.py > spice/af_array.spice

clean:
	rm -rf build
