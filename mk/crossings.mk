CROSSING_BENCHES := phases detector vin_detect por
CROSSING_CORNERS := sf_cold sf_hot fs_cold fs_hot
CROSSING_JOBS ?= 8

.PHONY: crossings

# dead time and detectors at the process crossings
crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0-$$1 \
	    > build/crossings/$$0-$$1.log 2>&1 || echo "$$0 $$1: failed, see build/crossings/$$0-$$1.log"'
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  grep -h "^$$bench $$corner" build/crossings/$$bench-$$corner.log || echo "$$bench $$corner: no result"; \
	done; done
