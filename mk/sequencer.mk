SEQUENCER_RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: sequencer
sequencer: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s arosc_sequencer_cosim -o $@ $(SEQUENCER_RTL)
