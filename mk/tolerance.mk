TOLERANCE := build/tolerance
TOLERANCE_JOBS ?= 4

# out folder, bench and options of each pair; a pair runs reference=1 and reference=0 side by side, and the
# model bench runs two ngspice of its own, so it takes its pair one at a time to keep 8 ngspice at most
TOLERANCE_PAIRS := \
	"startup startup -j 2" \
	"powerdown powerdown -j 2" \
	"phases phases --samples 0 -j 2" \
	"model model -j 1" \
	"steady/vin3.0-iload0.1-duty0.5 steady --at vin=3.0 --at iload=0.1 --at duty=0.5 -j 2" \
	"steady/vin2.5-iload0.1-duty0.5 steady --at vin=2.5 --at iload=0.1 --at duty=0.5 -j 2" \
	"steady/vin3.0-iload0.01-duty0.5 steady --at vin=3.0 --at iload=0.01 --at duty=0.5 -j 2" \
	"steady/vin3.0-iload0-duty0.5 steady --at vin=3.0 --at iload=0 --at duty=0.5 -j 2" \
	"steady/vin2.5-iload0.1-duty0.49 steady --at vin=2.5 --at iload=0.1 --at duty=0.49 -j 2" \
	"steady/vin2.5-iload0.1-duty0.51 steady --at vin=2.5 --at iload=0.1 --at duty=0.51 -j 2" \
	"steady/vin3.0-iload0.1-duty0.49 steady --at vin=3.0 --at iload=0.1 --at duty=0.49 -j 2" \
	"steady/vin3.0-iload0.1-duty0.51 steady --at vin=3.0 --at iload=0.1 --at duty=0.51 -j 2"

.PHONY: tolerance

# each long bench at tt with the reference tolerances and with the CI settings, and the table of differences;
# signoff sim exits 1 on a missed row, such as a row read away from its own load, so the run logs decide
# (command.log for the model bench, which is a command)
tolerance: build
	@rm -rf $(TOLERANCE); mkdir -p $(TOLERANCE)/steady
	@printf '%s\n' $(TOLERANCE_PAIRS) | xargs -P $(TOLERANCE_JOBS) -L 1 sh -c 'out=$$0 bench=$$1; shift; \
	  signoff sim signoff/arosc.toml $$bench --corner tt --at reference=0,1 "$$@" --out $(TOLERANCE)/$$out \
	    > $(TOLERANCE)/$$out.log 2>&1 || echo "$$out: signoff sim exited $$?, see $(TOLERANCE)/$$out.log"'
	@status=0; for pair in $(TOLERANCE_PAIRS); do \
	  set -- $$pair; \
	  for reference in 0 1; do \
	    logs=$$(ls $(TOLERANCE)/$$1/spec/$$2/tt_*reference_$$reference.0*/run.log \
	      $(TOLERANCE)/$$1/spec/$$2/tt_*reference_$$reference.0*/command.log 2>/dev/null | wc -l); \
	    [ "$$logs" = 1 ] || { echo "$$1: $$logs run logs at reference=$$reference, expected 1"; status=1; }; \
	  done; \
	done; exit $$status
	$(PYTHON) doc/tolerance.py $(TOLERANCE) > $(TOLERANCE)/table.rst
	@cat $(TOLERANCE)/table.rst
