Spacor channel, typical function sequence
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
* Reset is held until 1.5 us because pbias settles to 1 mV only 1.3 us after
* the supply ramp, and an earlier release let a start-up edge of hit_n reach
* the counter.
* threshold code 8, trim code 0
rthr3 thr3 vdd 1k
rthr2 thr2 0 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vrst rst_drive 0 pwl(0 0 1500n 0 1500.2n {vdd})
rrst rst_n rst_drive 1k
vinhibit inhibit_drive 0 pwl(0 0 2020n 0 2020.2n {vdd} 2220n {vdd} 2220.2n 0)
rinhibit inhibit inhibit_drive 1k

* DETECTOR
* 32 and 8 uA interleaved at 20 MHz, then 3 of 32 uA under inhibit, then 2 more
idet_large in 0 pulse(0 32u 1600n 2n 2n 3n 100n 4)
idet_small in 0 pulse(0 8u 1650n 2n 2n 3n 100n 4)
idet_inhibited in 0 pulse(0 32u 2050n 2n 2n 3n 50n 3)
idet_last in 0 pulse(0 32u 2250n 2n 2n 3n 50n 2)
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.param maxstep=50p
.csparam maxstep={maxstep}

.control
set num_threads=1
save vdd count3 count2 count1 count0
* Gear with a 50 ps step, because a step of 0.25 ns resolved a flip-flop's
* master latch wrongly and lost counts, with the trapezoidal rule on the
* schematic and with Gear on the extracted core at ff_85C_1v70.
option method=gear
tran 0.1n 2400n 0 $&maxstep

* COUNT BEFORE THE FIRST PULSE
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran r3 find v(count3) at=1590n
meas tran r2 find v(count2) at=1590n
meas tran r1 find v(count1) at=1590n
meas tran r0 find v(count0) at=1590n
let count_idle = 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
echo "count_idle = $&count_idle"

* COUNT AFTER EACH PHASE
meas tran a3 find v(count3) at=2000n
meas tran a2 find v(count2) at=2000n
meas tran a1 find v(count1) at=2000n
meas tran a0 find v(count0) at=2000n
let count_interleaved = 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
echo "count_interleaved = $&count_interleaved"
meas tran b3 find v(count3) at=2240n
meas tran b2 find v(count2) at=2240n
meas tran b1 find v(count1) at=2240n
meas tran b0 find v(count0) at=2240n
let count_inhibited = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
echo "count_inhibited = $&count_inhibited"

* COUNT
meas tran c3 find v(count3) at=2390n
meas tran c2 find v(count2) at=2390n
meas tran c1 find v(count1) at=2390n
meas tran c0 find v(count0) at=2390n
let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
echo "count = $&count"
.endc
.end
