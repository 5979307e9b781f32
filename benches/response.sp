Spacor channel response to one 32 uA pulse
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 200n {vdd})
ibench 0 ibias pwl(0 0 200n {ibias})
vhalf half 0 {vdd/2}
vvref vref_drive 0 pwl(0 0 200n {vref})
rvref vref_drive vref 1k

* CODE AND CONTROL PINS
vthr3 thr3_drive 0 pwl(0 0 200n {vdd})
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
* The pulse is a controlled source so that its level can be measured as a
* voltage (1 V per uA).
vpulse pulse 0 pulse(0 32 1.6u 2n 2n 3n 1)
gdetector in 0 pulse 0 1u
cdetector in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save vdd pulse half in xdut.hit_n xdut.xfrontend.x xdut.xfrontend.vm
option method=gear
tran 10p 1.63u 1.59u 1n
meas tran t_thr when v(pulse)=16 rise=1
* A channel that never fires reads as the end of the window, which fails the
* row instead of voiding the run.
let t_hit = 1.63u
let t_x = 1.63u
meas tran t_hit when v(xdut.hit_n)=v(half) fall=1
meas tran t_x when v(xdut.xfrontend.x)=v(xdut.xfrontend.vm) fall=1
let delay_ns = (t_hit - t_thr)*1e9
let x_cross_ns = (t_x - t_thr)*1e9
echo "delay_ns = $&delay_ns"
echo "x_cross_ns = $&x_cross_ns"

* EDGES OF hit_n AT THE COUNTER
* 20 to 80 %, the Liberty slew thresholds, for the counter's input transition.
* The flip-flops' clock pins sit on hit_n itself, with no clock tree.
let low20 = 0.2*v(vdd)[0]
let high80 = 0.8*v(vdd)[0]
let fall_s = 1u
let rise_s = 1u
meas tran fall_s trig v(xdut.hit_n) val=$&high80 fall=1 targ v(xdut.hit_n) val=$&low20 fall=1
meas tran rise_s trig v(xdut.hit_n) val=$&low20 rise=1 targ v(xdut.hit_n) val=$&high80 rise=1
let hit_fall_ns = fall_s*1e9
let hit_rise_ns = rise_s*1e9
echo "hit_fall_ns = $&hit_fall_ns"
echo "hit_rise_ns = $&hit_rise_ns"

* WAVEFORM FOR THE DATASHEET
wrdata response_wave.txt v(pulse) v(in) v(xdut.xfrontend.x) v(xdut.hit_n)
.endc
.end
