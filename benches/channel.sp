Spacor channel, typical function sequence
.include circuits/frontend.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 50n {vdd})
vvref vref 0 pwl(0 0 50n {vref})
iibias 0 ibias pwl(0 0 50n {ibias})

* CODE AND CONTROL PINS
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
vrst rst_drive 0 pwl(0 0 250n 0 250.2n {vdd})
rrst rst_n rst_drive 1k
vinhibit inhibit_drive 0 pwl(0 0 820n 0 820.2n {vdd} 1020n {vdd} 1020.2n 0)
rinhibit inhibit inhibit_drive 1k

* DETECTOR
* 32 and 8 uA interleaved at 20 MHz, then 3 of 32 uA under inhibit, then 2 more
idet_large in 0 pulse(0 32u 400n 2n 2n 3n 100n 4)
idet_small in 0 pulse(0 8u 450n 2n 2n 3n 100n 4)
idet_inhibited in 0 pulse(0 32u 850n 2n 2n 3n 50n 3)
idet_last in 0 pulse(0 32u 1050n 2n 2n 3n 50n 2)
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
save vdd count3 count2 count1 count0
tran 0.1n 1200n

* COUNT AFTER EACH PHASE
meas tran a3 find v(count3) at=800n
meas tran a2 find v(count2) at=800n
meas tran a1 find v(count1) at=800n
meas tran a0 find v(count0) at=800n
let count_interleaved = 8*(a3 gt 0.9) + 4*(a2 gt 0.9) + 2*(a1 gt 0.9) + (a0 gt 0.9)
echo "count_interleaved = $&count_interleaved"
meas tran b3 find v(count3) at=1040n
meas tran b2 find v(count2) at=1040n
meas tran b1 find v(count1) at=1040n
meas tran b0 find v(count0) at=1040n
let count_inhibited = 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
echo "count_inhibited = $&count_inhibited"

* COUNT
meas tran c3 find v(count3) at=1190n
meas tran c2 find v(count2) at=1190n
meas tran c1 find v(count1) at=1190n
meas tran c0 find v(count0) at=1190n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
echo "count = $&count"
.endc
.end
