.PHONY: curves

# datasheet curves from the output folder of a sign-off run; needs matplotlib
#   make curves CURVES_RUN=build/signoff/arosc CURVES_NAME="CI run of 863c5db"
CURVES_RUN ?= build/signoff/arosc

curves:
	@test -n "$(CURVES_NAME)" || { echo "curves: set CURVES_NAME to the run, such as CI run of 863c5db"; exit 1; }
	$(PYTHON) doc/curves.py --run $(CURVES_RUN) --name "$(CURVES_NAME)" --out doc

# ripple at 100 mA, tt, VIN 3.0 V, against CO
# signoff sim exits 1 because 47 nF misses the ripple row, so the three figures are checked instead
.PHONY: ripple-co
ripple-co: build
	-signoff sim signoff/arosc.toml steady --corner tt --at vin=3.0 --at iload=0.1 --at duty=0.5 \
	  --at cout=47e-9,100e-9,220e-9 -j 3 --out build/ripple_co
	grep -H "ripple_mv = " build/ripple_co/spec/steady/*/run.log
	test $$(grep -l "ripple_mv = " build/ripple_co/spec/steady/tt_cout_*/run.log | wc -l) -eq 3
