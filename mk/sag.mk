.PHONY: sag

# whole-macro vdd18 sag at the typical corner, printing the input-current peak on recovery
sag: build
	signoff sim benches/sag.toml sag_macro --corner tt --out build/sag
