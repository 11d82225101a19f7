AROSC precharge level shifter with vdd18 absent, vin ramped to its level, and the precharge gate it feeds
.include ../spice/arosc_level_shifter.spice
.include ../spice/arosc_precharge_comp.spice

* supplies, vdd18 absent
vsrc vsrc 0 pwl(0 0 1u 0 11u {vin})
rsrc vsrc vin 20m
rsrc18 vdd18 0 0.5
cbyp18 vdd18 0 100n

* pre from the sequencer's buffer, unpowered, and okb as the vdd18 detector holds it without vdd18
rpre pre 0 50
xls_pre vin vdd18 0 pre preh prehb arosc_level_shifter
xcomp vin vdd18 0 0 0 preh prehb vin charged pon ponb arosc_precharge_comp
cload charged 0 5f

.tran 10n 20u
.save v(vin) v(preh) v(prehb) v(pon) v(ponb)

.control
set num_threads=1
run
let last = length(time) - 1
let preh_v = v(preh)[last]
let prehb_v = v(prehb)[last]
let preh_high = preh_v gt prehb_v
meas tran pon_peak max v(pon) from=11u to=20u
echo "preh_v = $&preh_v"
echo "prehb_v = $&prehb_v"
echo "preh_high = $&preh_high"
echo "pon_max_v = $&pon_peak"
.endc
.end
