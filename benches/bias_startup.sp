bias_startup: start-up of tresa_bias on a 10 us supply ramp
* ---------------------------------------------------------------------------
* bias_startup.sp    Bias start-up time from a supply ramp
* ---------------------------------------------------------------------------

* supplies and reference
vdda vdda 0 pwl(0 0 10u {vdd})
vref ref  0 0.3
rref ref  vref 1k

* bias with the OTA as its load, the OTA as a follower
xbias  vdda 0 ibias tresa_bias
vmeter ib ibias 0
xota   vdda 0 vref out out ib tresa_ota
cload  out 0 5p

.control
set num_threads=1
tran 10n 60u

* settled once the IB current stays within 5% of its final value
meas tran ib_final avg i(vmeter) from=50u to=60u
let error = abs(i(vmeter) / ib_final - 1)
meas tran t_settled when error=0.05 cross=last
let t_start_us = t_settled * 1e6
let ib_ua = ib_final * 1e6
print ib_ua
print t_start_us
.endc
.end
