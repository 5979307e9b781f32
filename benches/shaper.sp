Spacor hit shaper, runts, pairs and trains of raw_n falls
.include circuits/bias.sp

* SUPPLY AND BIAS
* The shaper has a supply of its own, so that its current is read apart from
* the bias block, the driver and the load.
vdd vdd 0 {vdd}
vshaper vdd_shaper 0 {vdd}
iibias 0 ibias {ibias}
xbias ibias nbias ncas pbias pcas vclh vcll vm vdd 0 bias

* DRIVER
* A copy of the gain stage's output inverter. fire is the sum of three pulses,
* each with its own start, top width and height (ps and thousandths of vdd).
.param edge=80
.param t1=1000 w1=3000 h1=1000
.param t2=0 w2=0 h2=0
.param t3=0 w3=0 h3=0
.param train=0
.param window=12000   $ ps simulated after the last event
.csparam window={window}
vfire1 fire fire12 pulse(0 {h1*vdd/1000} {t1*1e-12} {edge*1e-12} {edge*1e-12} {w1*1e-12} 1)
vfire2 fire12 fire23 pulse(0 {h2*vdd/1000} {t2*1e-12} {edge*1e-12} {edge*1e-12} {w2*1e-12} 1)
vfire3 fire23 firetr pulse(0 {h3*vdd/1000} {t3*1e-12} {edge*1e-12} {edge*1e-12} {w3*1e-12} 1)
vtrain firetr 0 pulse(0 {train*vdd} 1n {edge*1e-12} {edge*1e-12} 3n 10n 5)
xn4 raw_n fire 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 raw_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOAD
* The routed counter has no clock tree. Its four clock pins take at most
* 7.74 fF over the kit's Liberty corners and its own route 6.5 fF, and 5 fF
* of route to the counter is added.
chit hit_n 0 19.2f

xdut raw_n hit_n nbias pbias vdd_shaper 0 hit_shaper

* Both latches start cleared, so no start-up pulse needs to be waited out.
.ic v(xdut.p)=0 v(xdut.l)=0

.control
set num_threads=1
option method=gear
save vdd raw_n hit_n vshaper#branch

* CASES
* family 0 single fall, 1 long low, 2 runt, 3 pair, 4 pair closing to one
* fall, 6 three falls inside one served period
let cases = 60
let c_family = vector(cases)*0
let c_w1 = vector(cases)*0
let c_h1 = vector(cases)*0
let c_t2 = vector(cases)*0
let c_w2 = vector(cases)*0
let c_t3 = vector(cases)*0
let c_edge = vector(cases)*0 + 80
let n = 0

let c_family[n] = 0
let c_w1[n] = 3000
let c_h1[n] = 1000
let n = n + 1
let c_family[n] = 1
let c_w1[n] = 9000
let c_h1[n] = 1000
let n = n + 1

* runts in height, real edges and a 300 ps top
let h = 480
while h le 600
  let c_family[n] = 2
  let c_w1[n] = 300
  let c_h1[n] = h
  let n = n + 1
  let h = h + 20
end

* runts in width, full height with fast edges; the narrowest top is 1 ps,
* because ngspice reads a pulse width of zero as the whole run
let w = 1
while w le 241
  let c_family[n] = 2
  let c_w1[n] = w
  let c_h1[n] = 1000
  let c_edge[n] = 20
  let n = n + 1
  let w = w + 60
end

* pairs 300 ps apart at fire's low level, spacing swept through the low time
* and across the end of the high time; then a short first pulse
foreach s 700 2500 4500 5000 5500 6000 7000
  let c_family[n] = 3
  let c_w1[n] = $s - 300 - 160
  let c_h1[n] = 1000
  let c_t2[n] = $s
  let c_w2[n] = 3000
  let n = n + 1
end
foreach s 1500
  let c_family[n] = 3
  let c_w1[n] = 200
  let c_h1[n] = 1000
  let c_t2[n] = $s
  let c_w2[n] = 3000
  let n = n + 1
end

* pairs whose high time closes to nothing
let g = -40
while g le 40
  let c_family[n] = 4
  let c_w1[n] = 3000
  let c_h1[n] = 1000
  let c_t2[n] = 3000 + 160 + g
  let c_w2[n] = 3000
  let n = n + 1
  let g = g + 20
end

* three falls inside one served period; the third is lost
foreach s 1200
  let c_family[n] = 6
  let c_w1[n] = $s - 300 - 160
  let c_h1[n] = 1000
  let c_t2[n] = $s
  let c_w2[n] = $s - 300 - 160
  let c_t3[n] = 2*$s
  let n = n + 1
end
let cases = n

* SWEEP
let start = 0.5e-9
let raw_falls = 0
let hit_falls = 0
let fall_errors = 0
let least_period = 1
let least_high = 1
let least_low = 1
let greatest_period = 0
let delay = 1
let k = 0
while k lt cases
  let family = c_family[k]
  let v_w1 = c_w1[k]
  let v_h1 = c_h1[k]
  let v_t2 = c_t2[k] + 1000
  let v_w2 = c_w2[k]
  let v_h2 = 1000*(c_t2[k] gt 0)
  let v_t3 = c_t3[k] + 1000
  let v_h3 = 1000*(c_t3[k] gt 0)
  let v_edge = c_edge[k]
  alterparam w1=$&v_w1
  alterparam h1=$&v_h1
  alterparam t2=$&v_t2
  alterparam w2=$&v_w2
  alterparam h2=$&v_h2
  alterparam t3=$&v_t3
  alterparam w3=$&v_w2
  alterparam h3=$&v_h3
  alterparam edge=$&v_edge
  alterparam train=0
  reset
  let stop = (1000 + c_t3[k] + c_t2[k] + window)*1e-12 + (c_w1[k] gt 9000)*c_w1[k]*1e-12
  tran 10p $&stop 0 10p

  * falls after the start-up window, counted on booleans at half supply and
  * rounded, because the mean carries the sum with rounding error
  let half = 0.5*v(vdd)[0]
  let rawb = (v(raw_n) gt half) or (time lt start)
  let hitb = (v(hit_n) gt half) or (time lt start)
  let points = length(time)
  let rawf = floor(mean(rawb[0,points-2] gt rawb[1,points-1])*(points-1) + 0.5)
  let hitf = floor(mean(hitb[0,points-2] gt hitb[1,points-1])*(points-1) + 0.5)
  let hitr = floor(mean(hitb[0,points-2] lt hitb[1,points-1])*(points-1) + 0.5)
  let raw_falls = raw_falls + rawf
  let hit_falls = hit_falls + hitf

  * counts that the pending rule allows
  let low_count = rawf
  let high_count = rawf
  * A runt counts once if raw_n stays below a quarter of the supply for
  * 0.2 ns, and never if it stays above three quarters; between, either.
  if family eq 2
    let quarter = 0.25*v(vdd)[0]
    let lowb = (v(raw_n) lt quarter) and (time gt start)
    let below = mean(lowb[1,points-1]*(time[1,points-1] - time[0,points-2]))*(points-1)
    meas tran raw_min min v(raw_n) from=0.5n to=$&stop
    let low_count = below ge 0.2e-9
    let high_count = raw_min lt 0.75*v(vdd)[0]
  end
  if family eq 4
    let threequarter = 0.75*v(vdd)[0]
    let gap_from = (1000 + v_w1)*1e-12
    let gap_to = (v_t2 + 200)*1e-12
    let highb = (v(raw_n) gt threequarter) and (time gt gap_from) and (time lt gap_to)
    let above = mean(highb[1,points-1]*(time[1,points-1] - time[0,points-2]))*(points-1)
    meas tran raw_max max v(raw_n) from=$&gap_from to=$&gap_to
    let low_count = 1 + (above ge 0.2e-9)
    let high_count = 1 + (raw_max gt 0.25*v(vdd)[0])
  end
  if family eq 6
    let low_count = 2
    let high_count = 2
  end
  let wrong = (hitf lt low_count) or (hitf gt high_count) or (hitr ne hitf)
  let fall_errors = fall_errors + wrong
  echo "case $&k family $&family w1 $&v_w1 h1 $&v_h1 t2 $&v_t2 raw $&rawf hit $&hitf rises $&hitr allowed $&low_count to $&high_count wrong $&wrong"

  * low, high and period of each served fall
  let j = 1
  while j le hitf
    meas tran tf when v(hit_n)=$&half fall=$&j td=$&start
    * A rise that never comes leaves tr at the end of the run and no low
    * time; the fall count then differs from the rise count, an error.
    let tr = stop
    meas tran tr when v(hit_n)=$&half rise=$&j td=$&start
    if tr lt stop
      let low_ns = (tr - tf)*1e9
      let least_low = (least_low*1e9 lt low_ns)*least_low + (least_low*1e9 ge low_ns)*low_ns*1e-9
    end
    if j gt 1
      let period_ns = (tf - tf_last)*1e9
      let high_ns = (tf - tr_last)*1e9
      echo "  period_ns $&period_ns high_ns $&high_ns"
      let least_period = (least_period*1e9 lt period_ns)*least_period + (least_period*1e9 ge period_ns)*period_ns*1e-9
      let least_high = (least_high*1e9 lt high_ns)*least_high + (least_high*1e9 ge high_ns)*high_ns*1e-9
    end
    let tf_last = tf
    let tr_last = tr
    let j = j + 1
  end

  * response and pending service
  if family eq 0
    meas tran raw_fall when v(raw_n)=$&half fall=1 td=$&start
    let hit_fall = stop
    meas tran hit_fall when v(hit_n)=$&half fall=1 td=$&start
    let delay = hit_fall - raw_fall
  end
  if (family eq 3) and (hitf eq 2)
    meas tran raw_fall2 when v(raw_n)=$&half fall=2 td=$&start
    meas tran hit_fall1 when v(hit_n)=$&half fall=1 td=$&start
    meas tran hit_fall2 when v(hit_n)=$&half fall=2 td=$&start
    let served = hit_fall2 - hit_fall1
    if (hit_fall2 - raw_fall2 gt delay + 0.1e-9) and (served gt greatest_period)
      let greatest_period = served
    end
  end
  destroy all
  let k = k + 1
end

* 100 MHZ TRAIN
alterparam h1=0
alterparam h2=0
alterparam h3=0
alterparam edge=80
alterparam train=1
reset
tran 10p 46n 0 10p
let half = 0.5*v(vdd)[0]
let hitb = (v(hit_n) gt half) or (time lt start)
let points = length(time)
let hitf = floor(mean(hitb[0,points-2] gt hitb[1,points-1])*(points-1) + 0.5)
let hit_falls = hit_falls + hitf
let raw_falls = raw_falls + 5
let fall_errors = fall_errors + (hitf ne 5)
meas tran supply avg vshaper#branch from=11n to=41n

let least_period_ns = least_period*1e9
let least_high_ns = least_high*1e9
let least_low_ns = least_low*1e9
let greatest_period_ns = greatest_period*1e9
let delay_ns = delay*1e9
let supply_ua = -supply*1e6
echo "least_period_ns = $&least_period_ns"
echo "least_high_ns = $&least_high_ns"
echo "least_low_ns = $&least_low_ns"
echo "greatest_period_ns = $&greatest_period_ns"
echo "delay_ns = $&delay_ns"
echo "supply_ua = $&supply_ua"
echo "hit_falls = $&hit_falls"
echo "raw_falls = $&raw_falls"
echo "fall_errors = $&fall_errors"
.endc
.end
