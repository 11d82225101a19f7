* arosc macro
.subckt arosc vin vdd18 gnd clk pd vref vout cft cfb pgood
xcore vin vdd18 gnd clk run pre charged disch en0 en1 en2 en3 en4 en5 en6 en7 cft cfb vout clkbuf dischh okb arosc_core
xpor vin vdd18 gnd por arosc_por
xseq vdd18 gnd clkbuf pd por charged okb pre run disch done en0 en1 en2 en3 en4 en5 en6 en7 arosc_sequencer
xdivider vout tap gnd arosc_pgood_divider
xpgood vin vdd18 gnd tap vref dischh done pgood arosc_pgood_comp
.ends
