VIN_RUNS ?= build/vin
VIN_JOBS ?= 3

# corner, mode and fall time of each run, the longest first
VIN_LOSS_CASES := "tt 1 1m" "tt 0 1m" "tt 0 10u" "tt 1 10u" "ff_hot 0 10u" "ff_hot 1 10u"
VIN_LOSS_FIGURES := en7_us por_us por_vin_v cfb_min_mv cft_over_vin_mv iin_reverse_ma vout_end_v vcf_end_v \
	vout_over_vin_mv well_forward_mv

# the deepest dip at each corner is 10 mV above the VIN-valid detector's falling level (vin_detect bench:
# 1.8846 V at tt, 1.6466 V at ff_hot)
VIN_DIP_DEPTHS_tt := 1.9 1.895
VIN_DIP_DEPTHS_ff_hot := 1.9 1.657
VIN_DIP_CASES := $(foreach corner,tt ff_hot,$(foreach iload,0 0.1,$(foreach rise,5u 1u,$(foreach dip,$(VIN_DIP_DEPTHS_$(corner)),"$(corner) $(iload) $(rise) $(dip)"))))
VIN_DIP_FIGURES := vout_peak_v vcf_step_v cfb_min_mv stress_pct

# one line per run: its folder, each figure that the deck and its post script printed or the error line, and
# the CPU seconds of the run
define vin_report
for log in $(1)/*.log; do \
  run=$${log%.log}; line="$$(basename $$run):"; found=0; \
  text=$$(cat $$run/spec/*/*/*.log 2>/dev/null); \
  if grep -q "^error:" <<< "$$text"; then line="$$line $$(grep -m 1 "^error:" <<< "$$text")"; found=1; \
  else for figure in $(2); do \
    value=$$(sed -n "s/^$$figure = //p" <<< "$$text" | tail -n 1); \
    [ -z "$$value" ] || { line="$$line $$figure=$$value"; found=1; }; \
  done; fi; \
  [ $$found = 1 ] || line="$$line no figures, see $$log"; \
  echo "$$line cpu_s=$$(awk '{print $$2 + $$3}' $$run.time)"; \
done
endef

.PHONY: vin-loss vin-dip

# whole macro, vin lost with vdd18 up, in power-down (mode 0) and running at 100 mA (mode 1)
vin-loss: build
	@rm -rf $(VIN_RUNS)/loss; mkdir -p $(VIN_RUNS)/loss
	@printf '%s\n' $(VIN_LOSS_CASES) | xargs -P $(VIN_JOBS) -L 1 bash -c 'run=$(VIN_RUNS)/loss/$$0-mode$$1-fall$$2; \
	  { TIMEFORMAT="%R %U %S"; time signoff sim benches/vin.toml vin_loss --corner $$0 --at mode=$$1 --at fall=$$2 \
	    --samples 0 -j 1 --out $$run > $$run.log 2>&1; } 2> $$run.time'
	@$(call vin_report,$(VIN_RUNS)/loss,$(VIN_LOSS_FIGURES))

# core running, vin dips below the range and returns
vin-dip: build
	@rm -rf $(VIN_RUNS)/dip; mkdir -p $(VIN_RUNS)/dip
	@printf '%s\n' $(VIN_DIP_CASES) | xargs -P $(VIN_JOBS) -L 1 bash -c 'run=$(VIN_RUNS)/dip/$$0-iload$$1-rise$$2-dip$$3; \
	  { TIMEFORMAT="%R %U %S"; time signoff sim benches/vin.toml vin_dip --corner $$0 --at iload=$$1 --at rise=$$2 \
	    --at dip=$$3 --samples 0 -j 1 --out $$run > $$run.log 2>&1; } 2> $$run.time'
	@$(call vin_report,$(VIN_RUNS)/dip,$(VIN_DIP_FIGURES))
