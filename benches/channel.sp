Spacor channel, typical function sequence
.include circuits/frontend.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 100n {vdd})
vvref vref 0 pwl(0 0 100n {vref})
iibias 0 ibias pwl(0 0 100n {ibias})

* CODE AND CONTROL PINS
* Reset is held until 900 ns because the bias lines take about 1 us to settle,
* and an earlier release let a start-up edge of hit_n reach the counter.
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
vrst rst_drive 0 pwl(0 0 900n 0 900.2n {vdd})
rrst rst_n rst_drive 1k
vinhibit inhibit_drive 0 pwl(0 0 1420n 0 1420.2n {vdd} 1620n {vdd} 1620.2n 0)
rinhibit inhibit inhibit_drive 1k

* DETECTOR
* 32 and 8 uA interleaved at 20 MHz, then 3 of 32 uA under inhibit, then 2 more
idet_large in 0 pulse(0 32u 1000n 2n 2n 3n 100n 4)
idet_small in 0 pulse(0 8u 1050n 2n 2n 3n 100n 4)
idet_inhibited in 0 pulse(0 32u 1450n 2n 2n 3n 50n 3)
idet_last in 0 pulse(0 32u 1650n 2n 2n 3n 50n 2)
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
save vdd count3 count2 count1 count0
tran 0.1n 1800n 0 0.25n

* COUNT BEFORE THE FIRST PULSE
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran r3 find v(count3) at=990n
meas tran r2 find v(count2) at=990n
meas tran r1 find v(count1) at=990n
meas tran r0 find v(count0) at=990n
let count_idle = 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
echo "count_idle = $&count_idle"

* COUNT AFTER EACH PHASE
meas tran a3 find v(count3) at=1400n
meas tran a2 find v(count2) at=1400n
meas tran a1 find v(count1) at=1400n
meas tran a0 find v(count0) at=1400n
let count_interleaved = 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
echo "count_interleaved = $&count_interleaved"
meas tran b3 find v(count3) at=1640n
meas tran b2 find v(count2) at=1640n
meas tran b1 find v(count1) at=1640n
meas tran b0 find v(count0) at=1640n
let count_inhibited = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
echo "count_inhibited = $&count_inhibited"

* COUNT
meas tran c3 find v(count3) at=1790n
meas tran c2 find v(count2) at=1790n
meas tran c1 find v(count1) at=1790n
meas tran c0 find v(count0) at=1790n
let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
echo "count = $&count"
.endc
.end
