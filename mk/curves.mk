.PHONY: curves

# datasheet curves from the output folder of a sign-off run; needs matplotlib
#   make curves CURVES_RUN=build/signoff/arosc CURVES_NAME="CI run of 863c5db"
CURVES_RUN ?= build/signoff/arosc

curves:
	@test -n "$(CURVES_NAME)" || { echo "curves: set CURVES_NAME to the run, such as CI run of 863c5db"; exit 1; }
	$(PYTHON) doc/curves.py --run $(CURVES_RUN) --name "$(CURVES_NAME)" --out doc
