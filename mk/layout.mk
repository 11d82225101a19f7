LAYOUT_GDS := build/layout/arosc_seg_mid.gds
LAYOUT_NETLIST := build/layout/arosc_seg_mid.spice

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS) $(LAYOUT_NETLIST)

$(LAYOUT_GDS): layout/arosc_seg_mid.py
	$(PYTHON) layout/arosc_seg_mid.py $@

# magic writes every finger as a device, so the netlist that the benches simulate has them merged
$(LAYOUT_NETLIST): $(LAYOUT_GDS) spice/arosc_seg_mid.spice layout/merge_fingers.py
	signoff extract layout/extract.toml arosc_seg_mid
	$(PYTHON) layout/merge_fingers.py build/extracted/arosc_seg_mid.spice $@

# needs the klayout python module
layout-plot: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $(LAYOUT_GDS) doc/arosc_seg_mid.png
