MODEL_OSDI := build/model/arosc.osdi

.PHONY: model model-efficiency

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/arosc.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# efficiency of the averaged model at tt, from its own block runs; needs matplotlib
model-efficiency: model
	signoff sim model/efficiency.toml model_efficiency --corner tt --out build/model/efficiency
