Spacor core input impedance at idle
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include circuits/threshold_dac.sp
.include circuits/trim_dac.sp

* SUPPLY AND BIAS
* Each ramped source carries its settled value as its DC value, so that the
* operating point for the AC run is the state that the ramp reaches.
vsupply vdd 0 dc {vdd} pwl(0 0 200n {vdd})
ibench 0 ibias dc {ibias} pwl(0 0 200n {ibias})
vvref vref_drive 0 {vref}
rvref vref_drive vref 1k

* CODE PINS
* Threshold code 8 and trim code 0.
vhigh high_drive 0 dc {vdd} pwl(0 0 200n {vdd})
vlow low_drive 0 0
rthr3 high_drive thr3 1k
rthr2 low_drive thr2 1k
rthr1 low_drive thr1 1k
rthr0 low_drive thr0 1k
rtrim4 low_drive trim4 1k
rtrim3 low_drive trim3 1k
rtrim2 low_drive trim2 1k
rtrim1 low_drive trim1 1k
rtrim0 low_drive trim0 1k

* DETECTOR AND PROBE
vpulse pulse 0 0
gdetector in 0 pulse 0 1u
cdetector in 0 2p
cbump in 0 100f   $ bump and route to the input, as in the channel
craw raw_n 0 5f   $ route to the shaper, as in the channel
chit hit_n 0 5f   $ route to the counter, as in the channel
xshaper raw_n hit_n nbias pbias vdd 0 hit_shaper
iprobe 0 in dc 0 ac 1

xdut in vref ibias raw_n nbias ncas pbias pcas vdd 0 frontend
xthreshold in thr3 thr2 thr1 thr0 pbias pcas vdd 0 threshold_dac
xtrim in trim4 trim3 trim2 trim1 trim0 nbias ncas pbias pcas vdd 0 trim_dac

.control
set num_threads=1
save vdd in xdut.g xdut.x

* IDLE FROM THE RAMP
tran 1n 2u 1.99u
meas tran in_ramp find v(in) at=1999n
meas tran g_ramp find v(xdut.g) at=1999n
meas tran x_ramp find v(xdut.x) at=1999n
set in_ramp = $&in_ramp
set g_ramp = $&g_ramp
set x_ramp = $&x_ramp

* OPERATING POINT
op
let vin_v = v(in)
let op_error_v = abs(v(in) - $in_ramp) + abs(v(xdut.g) - $g_ramp) + abs(v(xdut.x) - $x_ramp)
echo "vin_v = $&vin_v"
echo "op_error_v = $&op_error_v"
let op_ok = op_error_v lt 0.005
set op_ok = $&op_ok

* INPUT IMPEDANCE
ac lin 1 10meg 10meg
let zin_ohm = mag(v(in))
if $op_ok
  echo "zin_ohm = $&zin_ohm"
else
  echo "the operating point is not the state the ramp reached, so zin_ohm is not printed"
end
.endc
.end
