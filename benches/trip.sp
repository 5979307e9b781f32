Spacor channel static and pulsed trip at threshold codes 8 and 0
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 200n {vdd})
ibench 0 ibias pwl(0 0 200n {ibias})
vvref vref_drive 0 pwl(0 0 200n {vref})
rvref vref_drive vref 1k
vhalf half 0 {vdd/2}

* CODE AND CONTROL PINS
* Code 8 until 5.5 us, then code 0.
vthr3 thr3_drive 0 pwl(0 0 200n {vdd} 5.5u {vdd} 5.5002u 0)
vlow low_drive 0 0
vrst rst_drive 0 pwl(0 0 1500n 0 1500.2n {vdd})
rthr3 thr3_drive thr3 1k
rthr2 low_drive thr2 1k
rthr1 low_drive thr1 1k
rthr0 low_drive thr0 1k
rtrim4 low_drive trim4 1k
rtrim3 low_drive trim3 1k
rtrim2 low_drive trim2 1k
rtrim1 low_drive trim1 1k
rtrim0 low_drive trim0 1k
rinhibit low_drive inhibit 1k
rrst rst_drive rst_n 1k

* DETECTOR
* The bias settles to 1 mV by 1.3 us, so nothing starts before 1.5 us. Slow
* ramps of 10 uA/us give the static trip (10 to 22 uA at code 8, -9 to 1 uA at
* code 0). Staircases of 5 ns pulses every 50 ns, 0.25 uA apart, give the
* pulsed trip (12 to 24 uA at code 8; at code 0 pulses rise from a -9 uA base
* to peaks of -5 to +5 uA). The code 0 channel fires near -2 uA and releases
* 2 uA lower, so its base must sit well below that.
vramp ramp 0 pwl(0 0 1.5u 0 1.5001u 10 2.7u 22 2.7001u 0 5.8u 0 5.8001u -9 6.8u 1 6.8001u -9 9.1u -9)
vshape8 shape8 0 pulse(0 1 3u 2n 2n 3n 50n 49)
vshape0 shape0 0 pulse(0 1 7u 2n 2n 3n 50n 41)
bdetector in 0 i = 1e-6*(v(ramp) + v(shape8)*(12 + 0.25*floor((time - 3u)/50n + 1e-6)) + v(shape0)*(4 + 0.25*floor((time - 7u)/50n + 1e-6)))
cdetector in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save half xdut.hit_n
option method=gear
tran 100p 9.1u 0 1n

* STATIC TRIPS
meas tran t_static8 when v(xdut.hit_n)=v(half) fall=1 td=1.5u
meas tran t_static0 when v(xdut.hit_n)=v(half) fall=1 td=5.85u
let static_ua = 10 + 10*(t_static8 - 1.5u)/1u
let static_code0_ua = -9 + 10*(t_static0 - 5.8u)/1u
echo "static_ua = $&static_ua"
echo "static_code0_ua = $&static_code0_ua"

* PULSED TRIPS
* Each pulse window is checked for a fall of hit_n, and the trip is placed
* halfway between the last step that did not fire and the first that did.
set pulsed_ua = none
let k = 0
while k lt 49
  let window_start = 3u + k*50n
  let window_end = window_start + 25n
  meas tran hit_low min v(xdut.hit_n) from=$&window_start to=$&window_end
  if hit_low lt 0.9
    let trip = 12 + 0.25*k - 0.125
    set pulsed_ua = $&trip
    break
  end
  let k = k + 1
end
echo "pulsed_ua = $pulsed_ua"
set pulsed_code0_ua = none
let k = 0
while k lt 41
  let window_start = 7u + k*50n
  let window_end = window_start + 25n
  meas tran hit_low min v(xdut.hit_n) from=$&window_start to=$&window_end
  if hit_low lt 0.9
    let trip = -5 + 0.25*k - 0.125
    set pulsed_code0_ua = $&trip
    break
  end
  let k = k + 1
end
echo "pulsed_code0_ua = $pulsed_code0_ua"
.endc
.end
