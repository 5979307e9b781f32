Spacor channel at threshold codes 3 and 4 with a +3 uA pedestal, from power-up
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 100n {vdd})
vvref vref_drive 0 pwl(0 0 100n {vref})
rvref vref_drive vref 1k
iibias 0 ibias pwl(0 0 100n {ibias})

* CODE AND CONTROL PINS
* threshold code 0 0 1 b0 (3 or 4 by b0 and b2), trim code 0, reset released at 1.5 us
.param b2=0 b1=1 b0=1
vthr2 thr2_drive 0 pwl(0 0 100n {b2*vdd})
rthr2 thr2 thr2_drive 1k
vthr1 thr1_drive 0 pwl(0 0 100n {b1*vdd})
rthr1 thr1 thr1_drive 1k
vthr0 thr0_drive 0 pwl(0 0 100n {b0*vdd})
rthr0 thr0 thr0_drive 1k
rthr3 thr3 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rinhibit inhibit 0 1k
vrst rst_drive 0 pwl(0 0 1500n 0 1500.2n {vdd})
rrst rst_n rst_drive 1k

* DETECTOR
* Six 12 uA pulses 50 ns apart on a +3 uA pedestal that ramps with the supply.
ipedestal in 0 pwl(0 0 100n 3u)
idet in 0 pulse(0 12u 1600n 2n 2n 3n 50n 6)
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save vdd xdut.raw_n count3 count2 count1 count0
option method=gear
foreach code 3 4
  if $code eq 3
    alterparam b2=0
    alterparam b1=1
    alterparam b0=1
  else
    alterparam b2=1
    alterparam b1=0
    alterparam b0=0
  end
  reset
  tran 0.1n 1950n 0 50p
  let half = 0.5*v(vdd)[length(v(vdd))-1]

  * COUNT BEFORE THE FIRST PULSE
  meas tran r3 find v(count3) at=1590n
  meas tran r2 find v(count2) at=1590n
  meas tran r1 find v(count1) at=1590n
  meas tran r0 find v(count0) at=1590n
  let count_idle = 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
  echo "count_idle_code$code = $&count_idle"

  * COUNT AND RELEASE
  meas tran c3 find v(count3) at=1940n
  meas tran c2 find v(count2) at=1940n
  meas tran c1 find v(count1) at=1940n
  meas tran c0 find v(count0) at=1940n
  let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
  echo "count_code$code = $&count"
  * The shaper returns hit_n high after its low time, so a channel that stays
  * fired shows only on the gain stage's output.
  meas tran raw_idle_v find v(xdut.raw_n) at=1590n
  meas tran raw_end_v find v(xdut.raw_n) at=1940n
  echo "raw_idle_v_code$code = $&raw_idle_v"
  echo "raw_end_v_code$code = $&raw_end_v"
  destroy all
end
.endc
.end
