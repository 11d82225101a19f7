MODEL_OSDI := build/model/arosc.osdi
EFFICIENCY := build/efficiency

.PHONY: model model-efficiency

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/arosc.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# model efficiency at every corner with its transistor points, and one transistor point at 1 mA, tt; needs matplotlib
model-efficiency: model layout
	signoff sim signoff/arosc.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out $(EFFICIENCY)/model
	signoff sim signoff/arosc.toml steady --corner tt --at vin=3.0 --at iload=0.001 --at duty=0.5 --out $(EFFICIENCY)/light
	$(PYTHON) doc/curves.py --run $(EFFICIENCY)/model --light $(EFFICIENCY)/light \
	  --name "make model-efficiency at $$(git rev-parse --short HEAD)" --out $(EFFICIENCY) efficiency
