Spacor threshold DAC, 16 codes into the input node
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
* Each pin is high outside its low pulses, so the code counts 0 to 15 from 4 us in 2 us steps
vb3 b3_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 15.9998u 32u 1)
vb2 b2_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 7.9998u 16u 2)
vb1 b1_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 3.9998u 8u 4)
vb0 b0_drive 0 pulse({vdd} 0 4u 0.2n 0.2n 1.9998u 4u 8)
rb3 b3 b3_drive 1k
rb2 b2 b2_drive 1k
rb1 b1 b1_drive 1k
rb0 b0 b0_drive 1k

xdac out b3 b2 b1 b0 pbias pcas vdd 0 threshold_dac

.control
set num_threads=1
save vout#branch
* Gear integration, because trapezoidal steps of 10 ns ring on the 1 kOhm code-pin RC
* and leave a false current of about 1 uA at the output.
option method=gear
tran 10n 36u
linearize vout#branch

* SETTLED CURRENT OF EVERY CODE
let cur = vector(16)
let early = vector(16)
* Samples are 10 ns apart, and a code lasts 200 samples from sample 400.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cur[$k] = vout#branch[590 + 200*$k]
  let early[$k] = vout#branch[520 + 200*$k]
end

* LINEARITY AGAINST THE END POINTS
let lsb = (cur[15] - cur[0])/15
let dnl = (cur[1,15] - cur[0,14])/lsb - 1
let inl = (cur - cur[0])/lsb - vector(16)
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let settle_lsb = vecmax(abs(cur - early))/lsb
let lsb_ua = lsb*1e6
let full_scale_ua = cur[15]*1e6
let code8_ua = cur[8]*1e6
let zero_na = cur[0]*1e9
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ua = $&full_scale_ua"
echo "code8_ua = $&code8_ua"
echo "zero_na = $&zero_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "settle_lsb = $&settle_lsb"

* TRANSFER FOR THE DATASHEET
let code = vector(16)
setscale code
let current_ua = cur*1e6
wrdata dac_transfer.txt current_ua
.endc
.end
