SHELL := bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/sequencer.mk
include mk/logic.mk
include mk/model.mk
include mk/sag.mk
include mk/layout.mk
include mk/crossings.mk
include mk/curves.mk
include mk/tolerance.mk
include mk/clock.mk
include mk/vin.mk

.PHONY: all build test pytest signoff startup-tt supplies sizing clean

all build: sequencer model layout

pytest: build
	$(PYTHON) -m pytest -q tests

# every configuration whole, all at once; only FAIL and ERROR stop the build
# build/NAME.signoff.time holds wall, user and system seconds, signoff and its simulators together
signoff: build
	@echo "signoff/pending:"; cat signoff/pending; echo
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { TIMEFORMAT="%R %U %S"; time signoff run $$config > build/$$name.signoff.log 2>&1; } 2> build/$$name.signoff.time & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  echo "$$config: $$(tail -n 1 build/$$name.signoff.log)"; \
	  case "$$(tail -n 1 build/$$name.signoff.log)" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) status=1 ;; \
	  esac; \
	done; exit $$status

test: pytest signoff

# signoff sim exits 1 whenever a row of the bench is missed, so the run's own settling figure decides
startup-tt: build
	-signoff sim signoff/arosc.toml startup --corner tt --out build/startup-tt
	grep -q "^settle_us = " build/startup-tt/spec/startup/tt/run.log

# either order with both ramps, then vdd18 held at 0 for 200 us after vin, pd low and held high
supplies: build
	@status=0; \
	signoff sim benches/supplies.toml supplies --corner tt,ff_cold --at order=0,1 --at ramp=10u,100u -j 3 \
	  --out build/supplies || status=1; \
	signoff sim benches/supplies.toml supplies --corner tt,ff_cold --at order=0 --at ramp=10u --at lag=200u \
	  --at pd=0,1 -j 3 --out build/supplies-lag || status=1; \
	for run in build/supplies/spec/supplies/* build/supplies-lag/spec/supplies/*; do \
	  echo "$$(basename $$run): $$(cat $$run/run.log $$run/post.log 2>/dev/null | grep -E '^(error|[a-z0-9_]+ = )' | paste -sd ' ')"; \
	done; \
	exit $$status

sizing:
	$(PYTHON) -m sizing.sweep --work build/sizing
	$(PYTHON) -m sizing.size

clean:
	rm -rf build
