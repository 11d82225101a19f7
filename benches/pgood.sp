pgood: divider and comparator, slow vout ramp up and down

.include ../spice/arosc_pgood_divider.spice
.include ../spice/arosc_pgood_comp.spice

* supplies
vvin vinsource 0 {vin}
rvin vinsource vin 20m
cbypass vin bypass 10u
rbypass bypass 0 5m
vsensevin vin vincomp 0

vvdd vddsource 0 {vdd}
rvdd vddsource vdd18 0.5
cvdd vdd18 0 100n
vsensevdd vdd18 vddcomp 0

vvref vrefsource 0 0.75
rvref vrefsource vref 1k

* vout ramp, 0.5 mv/us across both thresholds
vvout voutsource 0 pwl(0 1.0 5u 1.0 15u 1.04 255u 1.16 265u 1.16 545u 1.02)
rvout voutsource vout 0.1

* reset held low through the ramp, then raised for the power-down current
vdisch dischsource 0 pwl(0 0 560u 0 560.002u {vin})
rdisch dischsource dischh 50

vdone donesource 0 pwl(0 0 1u 0 1.002u {vdd})
rdone donesource done 50

xdivider vout tap 0 arosc_pgood_divider
xcomp vincomp vddcomp 0 tap vref dischh done pgood arosc_pgood_comp
cpgood pgood 0 20f

.control
set num_threads=1
save v(vout) v(pgood) v(vincomp) v(xcomp.tail) v(xcomp.fail) i(vsensevin) i(vsensevdd)
tran 0.1u 600u 0 0.25u
set filetype=binary
write curves.raw v(vout) v(pgood)

* a failed meas keeps the old value, so start from a marker and print only what was found
let voutrise = -1
let voutfall = -1
meas tran voutrise find v(vout) when v(pgood)=0.9 rise=1 from=15u to=255u
meas tran voutfall find v(vout) when v(pgood)=0.9 fall=1 from=265u to=545u
if voutrise > 0
  echo "rise_v = $&voutrise"
else
  echo "error: pgood never rose"
end
if voutfall > 0
  echo "fall_v = $&voutfall"
else
  echo "error: pgood never fell"
end
if voutrise > 0 and voutfall > 0
  let hyst_mv = 1000*(voutrise - voutfall)
  echo "hyst_mv = $&hyst_mv"
end

* supply currents from the transient, vin and vdd18 together
meas tran ivin_on avg i(vsensevin) from=547u to=557u
meas tran ivdd_on avg i(vsensevdd) from=547u to=557u
meas tran ivin_off avg i(vsensevin) from=580u to=600u
meas tran ivdd_off avg i(vsensevdd) from=580u to=600u
let iq_ua = 1e6*(ivin_on + ivdd_on)
let ioff_ua = 1e6*(ivin_off + ivdd_off)
let iq_vin_ua = 1e6*ivin_on
let ioff_vin_ua = 1e6*ivin_off
echo "iq_ua = $&iq_ua"
echo "iq_vin_ua = $&iq_vin_ua"
echo "ioff_ua = $&ioff_ua"
echo "ioff_vin_ua = $&ioff_vin_ua"

* tail source headroom with the tap at the falling trip, and pgood held low in power-down
let headroom = v(vincomp) - v(xcomp.tail)
meas tran tailheadroom avg headroom from=547u to=557u
meas tran pgoodoff max v(pgood) from=565u to=600u
echo "tail_headroom_v = $&tailheadroom"
echo "pgood_off_v = $&pgoodoff"

* highest gate voltage on a 1.8 v device, kicked by the vin-domain edge
meas tran failpeak max v(xcomp.fail)
echo "lv_peak_v = $&failpeak"
.endc

.end
