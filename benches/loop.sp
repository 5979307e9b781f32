Spacor regulation loop gain broken at the amplifier output
.include circuits/bias.sp
.include circuits/cg_input.sp
.include circuits/fb_amp.sp
.include circuits/gain_stage.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice

* SUPPLY AND BIAS
vsupply vdd 0 dc {vdd} pwl(0 0 200n {vdd})
ibench 0 ibias dc {ibias} pwl(0 0 200n {ibias})
vvref vref_drive 0 dc {vref} pwl(0 0 200n {vref})
rvref vref_drive vref 1k

* CODE AND CONTROL PINS
vthr3 thr3_drive 0 dc {vdd} pwl(0 0 200n {vdd})
vlow low_drive 0 0
* The counter is held in reset, so that its flip-flops stay static through
* the DC sweep and the operating points.
vrst rst_drive 0 0
rthr3 thr3_drive thr3 1k
rthr2 low_drive thr2 1k
rthr1 low_drive thr1 1k
rthr0 low_drive thr0 1k
* trim bits are parameters so that a run can move the trip (signoff sim --at t4=1 ...)
.param t4=0 t3=0 t2=0 t1=0 t0=0
vtrim4 trim4_drive 0 dc {t4*vdd} pwl(0 0 200n {t4*vdd})
vtrim3 trim3_drive 0 dc {t3*vdd} pwl(0 0 200n {t3*vdd})
vtrim2 trim2_drive 0 dc {t2*vdd} pwl(0 0 200n {t2*vdd})
vtrim1 trim1_drive 0 dc {t1*vdd} pwl(0 0 200n {t1*vdd})
vtrim0 trim0_drive 0 dc {t0*vdd} pwl(0 0 200n {t0*vdd})
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
rinhibit low_drive inhibit 1k
rrst rst_drive rst_n 1k

* DETECTOR
* The pedestal is a DC source only, so it is present in the operating points
* and not in the start-up ramp.
idetector in 0 dc 0 pwl(0 0 1600n 0 1601n 10u 2800n 22u)
ipedestal in 0 dc 0
cdetector in 0 2p

* CHANNEL WITH THE LOOP OPENED AT G
* The blocks and wire loads are those of frontend and channel, with a voltage
* probe between the amplifier output (gamp) and the gate of M1 (g) and a
* current probe into gamp, for Tian's two-injection loop gain.
xbias ibias nbias ncas pbias pcas vclh vcll vm vdd 0 bias
xinput in g x fire nbias ncas pbias pcas vclh vcll vm vdd 0 cg_input
xamp vref in gamp pbias vdd 0 fb_amp
xgain x raw_n fire vdd 0 gain_stage
xshaper raw_n hit_n nbias pbias vdd 0 hit_shaper
xthreshold in thr3 thr2 thr1 thr0 pbias pcas vdd 0 threshold_dac
xtrim in trim4 trim3 trim2 trim1 trim0 nbias ncas pbias pcas vdd 0 trim_dac
xcounter hit_n inhibit rst_n count3 count2 count1 count0 vdd 0 counter
vbreak g gamp dc 0 ac 1
ibreak 0 gamp dc 0 ac 0

* WIRE LOADS
* The loop is opened inside the drawn core, so the blocks are simulated as
* schematics with each net's wiring from the core's extraction lumped to ground
* (coupling counted as if to ground). The input adds 100 fF for the bump and
* route, and raw_n and hit_n 5 fF each for the routes to the shaper and the counter.
cx x 0 30f
cg g 0 39f
cnbias nbias 0 94f
cncas ncas 0 22f
cpbias pbias 0 161f
cpcas pcas 0 38f
cvclh vclh 0 35f
cvcll vcll 0 37f
cin in 0 146f
craw raw_n 0 15f
chit hit_n 0 5f

.control
set num_threads=1
save vdd in g gamp x vm xamp.tail vbreak#branch

* IDLE AND STATIC TRIP FROM THE RAMP
* A DC sweep through the trip stalled for minutes in gmin stepping, so the
* trip comes from a 10 uA/us ramp once the bias has settled.
tran 1n 2800n 1590n
meas tran in_ramp find v(in) at=1599n
set in_ramp = $&in_ramp
meas tran t_trip when v(x)=v(vm) fall=1 td=1601n
let trip_ua = 10 + 10*(t_trip - 1601n)/1u
let trip_a = trip_ua*1e-6
echo "static_trip_ua = $&trip_ua"
let below_a = trip_a - 1u
set below_a = $&below_a

* LOOP GAIN AT IDLE, BELOW THE TRIP AND AT THE PULSE PEAK
set pm_low = 360
set all_ok = 1
* The last point is the peak at threshold code 0 with a +3 uA pedestal, where
* M1 carries its largest current.
let supply = v(vdd)[0]
set supply = $&supply
set levels = ( 0 $below_a 32u 32u )
set codes = ( $supply $supply $supply 0 )
set pedestals = ( 0 0 0 3u )
set names = ( idle below peak peak_code0 )
foreach point 1 2 3 4
  set level = $levels[$point]
  set tag = $names[$point]
  alter idetector dc = $level
  alter vthr3 dc = $codes[$point]
  alter ipedestal dc = $pedestals[$point]
  alter vbreak ac = 1
  alter ibreak ac = 0
  op
  let shift = abs(v(in) - $in_ramp)
  let m1_margin = @m.xinput.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xinput.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m1_current = @m.xinput.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let ok = (shift lt 0.02) * (m1_margin gt 0) * (m1_current gt 1u)
  let m1_current_ua = m1_current*1e6
  echo "m1_current_ua_$tag = $&m1_current_ua"
  echo "in_shift_v_$tag = $&shift"
  if $point = 1
    * Margins at idle; the core is extracted elsewhere, so they are taken here on the schematic.
    let tail_margin_v = v(vdd) - v(xamp.tail) - @m.xamp.xtail1.msky130_fd_pr__pfet_01v8[vdsat]
    let sink_margin_v = @m.xinput.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xinput.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
    let sink_cascode_margin_v = @m.xinput.xsinkc1.msky130_fd_pr__nfet_01v8[vds] - @m.xinput.xsinkc1.msky130_fd_pr__nfet_01v8[vdsat]
    let load_margin_v = @m.xinput.xload1.msky130_fd_pr__pfet_01v8[vds] - @m.xinput.xload1.msky130_fd_pr__pfet_01v8[vdsat]
    let load_cascode_margin_v = @m.xinput.xloadc1.msky130_fd_pr__pfet_01v8[vds] - @m.xinput.xloadc1.msky130_fd_pr__pfet_01v8[vdsat]
    let clamp_sink_margin_v = @m.xbias.xclhs.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xclhs.msky130_fd_pr__nfet_01v8[vdsat]
    let clamp_source_margin_v = @m.xbias.xclls.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xclls.msky130_fd_pr__pfet_01v8[vdsat]
    echo "tail_margin_v = $&tail_margin_v"
    echo "sink_margin_v = $&sink_margin_v"
    echo "sink_cascode_margin_v = $&sink_cascode_margin_v"
    echo "load_margin_v = $&load_margin_v"
    echo "load_cascode_margin_v = $&load_cascode_margin_v"
    echo "clamp_sink_margin_v = $&clamp_sink_margin_v"
    echo "clamp_source_margin_v = $&clamp_source_margin_v"
  end
  echo "m1_margin_v_$tag = $&m1_margin"
  if ok = 0
    set all_ok = 0
  end
  ac dec 40 1meg 10g
  let tv = -v(gamp)/v(g)
  set voltage_plot = $curplot
  alter vbreak ac = 0
  alter ibreak ac = 1
  ac dec 40 1meg 10g
  let ib = -i(vbreak)
  let ti = (1 - ib)/ib
  let tv = {$voltage_plot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(tloop)
  let phase_deg = 180/pi*cph(tloop)
  meas ac f_cross when gain_db=0 fall=1
  meas ac phase_cross find phase_deg at=f_cross
  let pm = 180 + phase_cross
  let a0 = mag(tloop[0])
  let f_mhz = f_cross/1e6
  echo "loop_gain_$tag = $&a0"
  echo "f_cross_mhz_$tag = $&f_mhz"
  echo "pm_deg_$tag = $&pm"
  if pm lt $pm_low
    set pm_low = $&pm
  end
end
if $all_ok = 1
  echo "pm_deg = $pm_low"
else
  echo "M1 left saturation or in moved more than 20 mV at a point, so pm_deg is not printed"
end
.endc
.end
