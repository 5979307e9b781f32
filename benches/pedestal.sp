Spacor channel start-up with a sourcing pedestal and no pulses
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
* threshold code 8, trim code 0, reset released at 1.5 us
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
* The pedestal ramps with the supply, because a current source into a node
* that nothing powers yet gives an operating point of tens of volts.
.param pedestal=-3u
ipedestal in 0 pwl(0 0 100n {pedestal})
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save vdd in count3 count2 count1 count0
option method=gear
tran 1n 3000n 0 1n
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran c3 find v(count3) at=2990n
meas tran c2 find v(count2) at=2990n
meas tran c1 find v(count1) at=2990n
meas tran c0 find v(count0) at=2990n
let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
echo "count = $&count"
meas tran in_settled find v(in) at=1500n
meas tran in_final find v(in) at=2990n
let in_step_mv = 1e3*abs(in_final - in_settled)
echo "in_step_mv = $&in_step_mv"
.endc
.end
