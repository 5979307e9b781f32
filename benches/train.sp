Spacor channel, 12 pulses at 100 MHz
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 100n {vdd})
vvref vref_drive 0 pwl(0 0 100n {vref})
rvref vref_drive vref 1k
iibias 0 ibias_source pwl(0 0 100n {ibias})
vibias ibias_source ibias 0

* CODE AND CONTROL PINS
* Reset is held until 1.5 us because pbias settles to 1 mV only 1.3 us after
* the supply ramp, and an earlier release let a start-up edge of hit_n reach
* the counter. It clears the count again before the second train.
* Threshold code 8, trim code -1 (11111), which the typical part is trimmed to,
* inhibit low.
rthr3 thr3 vdd 1k
rthr2 thr2 0 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k
rtrim4 trim4 vdd 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 vdd 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 vdd 1k
rinhibit inhibit 0 1k
vrst rst_drive 0 pwl(0 0 1500n 0 1500.2n {vdd} 1750n {vdd} 1750.2n 0 1780n 0 1780.2n {vdd})
rrst rst_n rst_drive 1k

* DETECTOR
* The second train runs on a sinking pedestal, ramped in after the first.
.param pedestal=3u
idet in 0 pulse(0 32u 1600n 2n 2n 3n 10n 12)
idet2 in 0 pulse(0 32u 1800n 2n 2n 3n 10n 12)
ipedestal in 0 pwl(0 0 1740n 0 1750n {pedestal})
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.param maxstep=50p
.csparam maxstep={maxstep}

.control
set num_threads=1
save vdd vref in ibias rst_n count3 count2 count1 count0 vdd#branch vvref#branch vibias#branch vrst#branch
* Gear with a 50 ps step, because a step of 0.25 ns resolved a flip-flop's
* master latch wrongly and lost counts, with the trapezoidal rule on the
* schematic and with Gear on the extracted core at ff_85C_1v70.
option method=gear
tran 0.1n 1940n 0 $&maxstep

* COUNT BEFORE THE FIRST PULSE
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran r3 find v(count3) at=1590n
meas tran r2 find v(count2) at=1590n
meas tran r1 find v(count1) at=1590n
meas tran r0 find v(count0) at=1590n
let count_idle = 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
echo "count_idle = $&count_idle"

* COUNT
meas tran c3 find v(count3) at=1735n
meas tran c2 find v(count2) at=1735n
meas tran c1 find v(count1) at=1735n
meas tran c0 find v(count0) at=1735n
let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
echo "count = $&count"

* POWER OVER EACH TRAIN
* every pin that draws from a bench source: supply, vref, bias current and reset driver
let pin_power = -v(vdd)*vdd#branch - v(vref)*vvref#branch + v(ibias)*vibias#branch - v(rst_n)*vrst#branch
meas tran power_w avg pin_power from=1600n to=1720n
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
meas tran power_pedestal_w avg pin_power from=1800n to=1920n
let power_pedestal_mw = power_pedestal_w*1e3
echo "power_mw = $&power_pedestal_mw"

* COUNT ON THE PEDESTAL
meas tran p3 find v(count3) at=1935n
meas tran p2 find v(count2) at=1935n
meas tran p1 find v(count1) at=1935n
meas tran p0 find v(count0) at=1935n
let count_pedestal = 8*(p3 gt half) + 4*(p2 gt half) + 2*(p1 gt half) + (p0 gt half)
echo "count_pedestal = $&count_pedestal"

meas tran in_min_v min v(in) from=1600n to=1720n
echo "in_min_v = $&in_min_v"
.endc
.end
