Spacor channel overload and pedestal counts
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 200n {vdd})
ibench 0 ibias pwl(0 0 200n {ibias})
vvref vref_drive 0 pwl(0 0 200n {vref})
rvref vref_drive vref 1k

* CODE AND CONTROL PINS
* Code 8 for the overload pair, then code 15 with a second reset for the
* pedestal run.
vthr3 thr3_drive 0 pwl(0 0 200n {vdd})
vthr_low thr_low_drive 0 pwl(0 0 1800n 0 1800.2n {vdd})
vlow low_drive 0 0
vrst rst_drive 0 pwl(0 0 1500n 0 1500.2n {vdd} 1850n {vdd} 1850.2n 0 2300n 0 2300.2n {vdd})
rthr3 thr3_drive thr3 1k
rthr2 thr_low_drive thr2 1k
rthr1 thr_low_drive thr1 1k
rthr0 thr_low_drive thr0 1k
rtrim4 low_drive trim4 1k
rtrim3 low_drive trim3 1k
rtrim2 low_drive trim2 1k
rtrim1 low_drive trim1 1k
rtrim0 low_drive trim0 1k
rinhibit low_drive inhibit 1k
rrst rst_drive rst_n 1k

* DETECTOR
* 320 uA at 1.6 us and 32 uA 10 ns later. From 1.82 us a 3 uA pedestal, and
* the same pair at 2.6 us on top of it. The second reset is released only after
* in settles from the pedestal step (about 0.4 us).
vbig big 0 pulse(0 1 1600n 2n 2n 3n 1000n 2)
vsmall small 0 pulse(0 1 1610n 2n 2n 3n 1000n 2)
vpedestal pedestal 0 pwl(0 0 1820n 0 1840n 3)
bdetector in 0 i = 1e-6*(320*v(big) + 32*v(small) + v(pedestal))
cdetector in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save count3 count2 count1 count0 in
* Gear with a 50 ps step, as in the train bench
option method=gear
tran 10p 2700n 0 50p
meas tran a3 find v(count3) at=1790n
meas tran a2 find v(count2) at=1790n
meas tran a1 find v(count1) at=1790n
meas tran a0 find v(count0) at=1790n
meas tran p3 find v(count3) at=2590n
meas tran p2 find v(count2) at=2590n
meas tran p1 find v(count1) at=2590n
meas tran p0 find v(count0) at=2590n
meas tran b3 find v(count3) at=2690n
meas tran b2 find v(count2) at=2690n
meas tran b1 find v(count1) at=2690n
meas tran b0 find v(count0) at=2690n
meas tran in_min min v(in) from=1600n to=1630n
let count = (a3 gt 0.9)*8 + (a2 gt 0.9)*4 + (a1 gt 0.9)*2 + (a0 gt 0.9)
let pedestal_idle_count = (p3 gt 0.9)*8 + (p2 gt 0.9)*4 + (p1 gt 0.9)*2 + (p0 gt 0.9)
let pedestal_count = (b3 gt 0.9)*8 + (b2 gt 0.9)*4 + (b1 gt 0.9)*2 + (b0 gt 0.9)
echo "count = $&count"
echo "pedestal_idle_count = $&pedestal_idle_count"
echo "pedestal_count = $&pedestal_count"
echo "in_min_v = $&in_min"
.endc
.end
