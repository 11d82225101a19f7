AROSC precharge of an empty cf through segment 1 of s1 and s4, ended by the precharge comparator
.include ../spice/arosc_sw_high.spice
.include ../spice/arosc_sw_mid_first.spice
.include ../spice/arosc_mid_junctions.spice
.include ../spice/arosc_sw_low.spice
.include ../spice/arosc_drv_low.spice
.include ../spice/arosc_drv_high_pre.spice
.include ../spice/arosc_drv_low_pre.spice
.include ../spice/arosc_precharge_comp.spice
.include ../spice/arosc_level_shifter.spice
.include ../spice/arosc_slice_first.spice

* supplies
vsrc vsrc 0 {vin}
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18 0.5
cbyp18 vdd18 0 100n

* pre from 1 us, phases and enable off as in the precharge
vpre pres 0 pwl(0 0 1u 0 1.002u {vdd})
rpre pres pre 50

xls_pre vin vdd18 0 pre preh prehb arosc_level_shifter
xcomp vin vdd18 0 cft cfb preh prehb 0 charged pon ponb arosc_precharge_comp
xseg1 vin 0 0 vin 0 vin 0 vin pon ponb cft1 cft cfb cfb out2 out3 gnd4 0 0 arosc_slice_first
cload charged 0 5f

* branch wiring as in the core, 20 mohm each in metal4
rw1 cft1 cft sky130_fd_pr__res_generic_m4 w=200 l=87
rw2 out2 vout sky130_fd_pr__res_generic_m4 w=200 l=87
rw3 out3 vout sky130_fd_pr__res_generic_m4 w=200 l=87
rw4 gnd4 0 sky130_fd_pr__res_generic_m4 w=200 l=87

* flying and output capacitors with their esr, 30 ohm load
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 30

vpar_vin par_vin 0 {vin}
vpar_vdd par_vdd 0 {vdd}

.option klu
.tran 5n 40u 0 20n
.save v(cft) v(cfb) v(cfi) v(charged) v(pon) v(par_vin) v(par_vdd) i(vmeas_vin)

.control
set num_threads=1
run

let half_vin = 0.5*v(par_vin)[0]
let threshold = 0.5*v(par_vdd)[0]
let vcf = v(cfi)-v(cfb)

* the trip, the level that cf keeps, and any later trip of the same precharge
let trip_at = -1
meas tran trip_at when v(charged)=$&threshold rise=1 from=1u
if trip_at < 0
  echo "error: charged never rose"
else
  meas tran trip_v find vcf at=$&trip_at
  let settled = trip_at + 2u
  meas tran held_v find vcf at=$&settled
  meas tran end_v find vcf at=40u
  let trip_ratio = trip_v/half_vin
  let trip_us = (trip_at - 1u)*1e6
  let above = v(charged) gt $&threshold
  let last = length(above) - 1
  let before_last = last - 1
  let later = above[1,$&last]
  let earlier = above[0,$&before_last]
  let rises = mean(later gt earlier)*(length(later))
  meas tran iin_peak max i(vmeas_vin) from=1u to=40u
  let iin_peak_ma = iin_peak*1000
  echo "trip_us = $&trip_us"
  echo "trip_v = $&trip_v"
  echo "trip_ratio = $&trip_ratio"
  echo "held_v = $&held_v"
  echo "end_v = $&end_v"
  echo "charged_rises = $&rises"
  echo "iin_peak_ma = $&iin_peak_ma"
end
.endc
.end
