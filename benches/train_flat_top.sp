Spacor channel, 12 pulses at 100 MHz with a 5 ns flat top on a +3 uA pedestal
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
* threshold code 8, trim code 0, inhibit low, reset released at 1.5 us
rthr3 thr3 vdd 1k
rthr2 thr2 0 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rinhibit inhibit 0 1k
vrst rst_drive 0 pwl(0 0 1500n 0 1500.2n {vdd})
rrst rst_n rst_drive 1k

* DETECTOR
* 2 ns edges and a 5 ns top leave 1 ns at the pedestal between pulses (mean
* 22.4 uA above it). The pedestal ramps with the supply.
ipedestal in 0 pwl(0 0 100n 3u)
idet in 0 pulse(0 32u 1600n 2n 2n 5n 10n 12)
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save vdd in xdut.hit_n count3 count2 count1 count0
option method=gear
tran 0.1n 1800n 0 50p
let half = 0.5*v(vdd)[length(v(vdd))-1]

* COUNT BEFORE THE FIRST PULSE
meas tran r3 find v(count3) at=1590n
meas tran r2 find v(count2) at=1590n
meas tran r1 find v(count1) at=1590n
meas tran r0 find v(count0) at=1590n
let count_idle = 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
echo "count_idle = $&count_idle"

* COUNT
meas tran c3 find v(count3) at=1790n
meas tran c2 find v(count2) at=1790n
meas tran c1 find v(count1) at=1790n
meas tran c0 find v(count0) at=1790n
let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
echo "count = $&count"

* MARGINS
* lowest level of in, and lowest level of hit_n for a full swing
meas tran in_min_v min v(in) from=1600n to=1720n
meas tran hit_low_v min v(xdut.hit_n) from=1600n to=1720n
echo "in_min_v = $&in_min_v"
echo "hit_low_v = $&hit_low_v"
.endc
.end
