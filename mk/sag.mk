.PHONY: sag

# whole-macro vdd18 sag at ff_hot to 1.10 v and to 1.13 v, a depth that the detector catches and the reset
# does not, at ff_cold to 1.10 v and at tt to 1.0 v
# The reset at ff_cold asserts first (near 1.53 v) at every depth that the detector catches, so ff_cold has
# no second depth.
sag: build
	@mkdir -p build/sag; status=0; \
	signoff sim benches/sag.toml sag_macro --corner ff_hot --at low=1.10,1.13 -j 2 --out build/sag/ff_hot \
	  > build/sag/ff_hot.log 2>&1 & hot=$$!; \
	signoff sim benches/sag.toml sag_macro --corner ff_cold --at low=1.10 --out build/sag/ff_cold \
	  > build/sag/ff_cold.log 2>&1 || status=1; \
	signoff sim benches/sag.toml sag_macro --corner tt --out build/sag/tt > build/sag/tt.log 2>&1 || status=1; \
	wait $$hot || status=1; \
	for run in build/sag/*/spec/sag_macro/*; do \
	  echo "$$(basename $$run): $$(grep -E '^(error|[a-z0-9_]+ = )' $$run/run.log | paste -sd ' ')"; \
	done; \
	exit $$status
