Spacor core, capacitance of x at idle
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
* The AC current goes into x itself, so its admittance is read there.
cdetector in 0 2p
cbump in 0 100f   $ bump and route to the input, as in the channel
craw raw_n 0 5f   $ route to the shaper, as in the channel
chit hit_n 0 5f   $ route to the counter, as in the channel
xshaper raw_n hit_n nbias pbias vdd 0 hit_shaper
iprobe 0 xdut.x dc 0 ac 1

xdut in vref ibias raw_n nbias ncas pbias pcas vdd 0 frontend
xthreshold in thr3 thr2 thr1 thr0 pbias pcas vdd 0 threshold_dac
xtrim in trim4 trim3 trim2 trim1 trim0 nbias ncas pbias pcas vdd 0 trim_dac

.control
set num_threads=1
save vdd in xdut.x

* IDLE FROM THE RAMP
tran 1n 2u 1.99u
meas tran x_ramp find v(xdut.x) at=1999n
set x_ramp = $&x_ramp

* OPERATING POINT
op
let x_idle_v = v(xdut.x)
let op_error_v = abs(v(xdut.x) - $x_ramp)
echo "x_idle_v = $&x_idle_v"
echo "op_error_v = $&op_error_v"

* ADMITTANCE OF x
ac dec 5 10meg 3g
let cx = imag(1/v(xdut.x))/(2*pi*frequency)
meas ac c10meg find cx at=10meg
meas ac c100meg find cx at=100meg
meas ac c1g find cx at=1g
meas ac c3g find cx at=3g
let f10 = c10meg*1e15
let f100 = c100meg*1e15
let f1g = c1g*1e15
let f3g = c3g*1e15
echo "cx_10meg_ff = $&f10"
echo "cx_100meg_ff = $&f100"
echo "cx_1g_ff = $&f1g"
echo "cx_3g_ff = $&f3g"
.endc
.end
