Spacor trim DAC, 32 codes into the input node
.include circuits/frontend.sp

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 1u {vdd})
iibias 0 ibias_source pwl(0 0 1u {ibias})
vibias ibias_source ibias 0
vvref vref_drive 0 pwl(0 0 1u {vref})
rvref vref_drive vref 1k

* INPUT NODE
* The DAC drives the input node as the common-gate input holds it, through a
* zero-volt ammeter.
xfrontend in vref ibias raw_n nbias ncas pbias pcas vdd 0 frontend
cdetector in 0 2p
vout out in 0

* CODE PINS
* Each pin is high outside its low pulses, so the unsigned code counts 0 to 31 from 4 us
* in 2 us steps.
vt4 t4_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 31.9998u 64u 1)
vt3 t3_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 15.9998u 32u 2)
vt2 t2_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 7.9998u 16u 4)
vt1 t1_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 3.9998u 8u 8)
vt0 t0_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 1.9998u 4u 16)
rt4 t4 t4_drive 1k
rt3 t3 t3_drive 1k
rt2 t2 t2_drive 1k
rt1 t1 t1_drive 1k
rt0 t0 t0_drive 1k

xtrim out t4 t3 t2 t1 t0 nbias ncas pbias pcas vdd 0 trim_dac

.control
set num_threads=1
save vout#branch
* Gear integration, because trapezoidal steps of 10 ns ring on the 1 kOhm code-pin RC
* and leave a false current at the output.
option method=gear
tran 10n 68u
linearize vout#branch

* SETTLED CURRENT OF EVERY CODE
* Codes 16 to 31 are the negative half, so they fill the low end of the signed list.
let signed = vector(32)
let early = vector(32)
* Samples are 10 ns apart, and a code lasts 200 samples from sample 400.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let index = $code + 16 - 32*($code gt 15)
  let signed[$&index] = vout#branch[590 + 200*$code]
  let early[$&index] = vout#branch[520 + 200*$code]
end

* STEPS IN SIGNED ORDER
let steps = signed[1,31] - signed[0,30]
let trim_step_ua = 1e6*(signed[31] - signed[0])/31
let trim_min_ua = 1e6*signed[0]
let trim_max_ua = 1e6*signed[31]
let trim_zero_ua = 1e6*signed[16]
let trim_step_error_ua = 1e6*vecmax(abs(steps - 0.25u))
let trim_sign_step_ua = 1e6*steps[15]
let trim_monotonic = vecmin(steps) gt 0
let trim_settle_na = 1e9*vecmax(abs(signed - early))
echo "trim_step_ua = $&trim_step_ua"
echo "trim_min_ua = $&trim_min_ua"
echo "trim_max_ua = $&trim_max_ua"
echo "trim_zero_ua = $&trim_zero_ua"
echo "trim_step_error_ua = $&trim_step_error_ua"
echo "trim_sign_step_ua = $&trim_sign_step_ua"
echo "trim_monotonic = $&trim_monotonic"
echo "trim_settle_na = $&trim_settle_na"

* TRANSFER FOR THE DATASHEET
let code = vector(32) - 16
setscale code
let current_ua = signed*1e6
wrdata trim_transfer.txt current_ua
.endc
.end
