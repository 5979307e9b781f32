Spacor channel input impedance at idle and on a pedestal
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
* Each ramped source carries its settled value as its DC value, so that the
* operating point for the AC run is the state that the ramp reaches.
vsupply vdd 0 dc {vdd} pwl(0 0 200n {vdd})
ibench 0 ibias dc {ibias} pwl(0 0 200n {ibias})
vvref vref_drive 0 dc {vref} pwl(0 0 200n {vref})
rvref vref_drive vref 1k

* CODE AND CONTROL PINS
vthr3 thr3_drive 0 dc {vdd} pwl(0 0 200n {vdd})
vtrim4 trim4_drive 0 dc 0
vlow low_drive 0 0
vrst rst_drive 0 dc {vdd} pwl(0 0 400n 0 400.2n {vdd})
rthr3 thr3_drive thr3 1k
rthr2 low_drive thr2 1k
rthr1 low_drive thr1 1k
rthr0 low_drive thr0 1k
rtrim4 trim4_drive trim4 1k
rtrim3 low_drive trim3 1k
rtrim2 low_drive trim2 1k
rtrim1 low_drive trim1 1k
rtrim0 low_drive trim0 1k
rinhibit low_drive inhibit 1k
rrst rst_drive rst_n 1k

* DETECTOR AND PROBE
vpulse pulse 0 0
gdetector in 0 pulse 0 1u
cdetector in 0 2p
iprobe 0 in dc 0 ac 1

* PEDESTAL
* Sourced into in from 1.6 us and sunk from 2.4 us, the two ends of the
* operating range, so each operating point below has a settled state to match.
ipedestal in 0 dc 0 pwl(0 0 1600n 0 1610n -3u 2400n -3u 2410n 3u)

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save vdd in xdut.xfrontend.g xdut.xfrontend.x

* SETTLED STATES
tran 1n 3200n 1590n
set tran_plot = $curplot
set settle_times = ( 1599n 2399n 3199n )
set pedestals = ( 0 -3u 3u )
let index = 0

* INPUT IMPEDANCE AT EACH PEDESTAL
foreach settle_time $settle_times
  setplot $tran_plot
  meas tran in_ramp find v(in) at=$settle_time
  meas tran g_ramp find v(xdut.xfrontend.g) at=$settle_time
  meas tran x_ramp find v(xdut.xfrontend.x) at=$settle_time
  set in_ramp = $&in_ramp
  set g_ramp = $&g_ramp
  set x_ramp = $&x_ramp
  let index = index + 1
  set pedestal = $pedestals[$&index]
  alter ipedestal dc = $pedestal
  op
  let pedestal_ua = $pedestal*1e6
  let vin_v = v(in)
  let op_error_v = abs(v(in) - $in_ramp) + abs(v(xdut.xfrontend.g) - $g_ramp) + abs(v(xdut.xfrontend.x) - $x_ramp)
  echo "pedestal_ua = $&pedestal_ua"
  echo "vin_v = $&vin_v"
  echo "op_error_v = $&op_error_v"
  let op_ok = op_error_v lt 0.005
  set op_ok = $&op_ok
  ac lin 1 10meg 10meg
  let zin_ohm = mag(v(in))
  if $op_ok
    echo "zin_ohm = $&zin_ohm"
  else
    echo "the operating point is not the state that the transient reached, so zin_ohm is not printed"
  end
end

* IDLE AGAIN
alter ipedestal dc = 0
op
let supply = v(vdd)
set supply = $&supply

* IMPEDANCE OVER FREQUENCY FOR THE DATASHEET
ac dec 10 100k 3g
let zin_sweep_ohm = mag(v(in))
wrdata zin_sweep.txt zin_sweep_ohm

* TRIM SINK ON
* The 4 uA sink of the trim DAC only conducts with trim4 set, so its margin
* comes from a second operating point with that bit high.
alter vtrim4 dc = $supply
op
let trim_sink_margin_v = @m.xdut.xtrim.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtrim.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
let trim_sink_cascode_margin_v = @m.xdut.xtrim.xsinkcascode1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtrim.xsinkcascode1.msky130_fd_pr__nfet_01v8[vdsat]
echo "trim_sink_margin_v = $&trim_sink_margin_v"
echo "trim_sink_cascode_margin_v = $&trim_sink_cascode_margin_v"
.endc
.end
