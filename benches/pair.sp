Spacor channel, pulse pairs across the dead time
.include circuits/frontend.sp
.include circuits/hit_shaper.sp
.include build/counter/counter.spice
.include circuits/channel.sp

* SUPPLY AND BIAS
* Each pair starts from the operating point with the supply up and reset
* asserted, so the bias is settled at t = 0 and no ramp is repeated.
vdd vdd 0 {vdd}
vvref vref_drive 0 {vref}
rvref vref_drive vref 1k
iibias 0 ibias {ibias}

* CODE AND CONTROL PINS
* threshold code 8, trim code 0, inhibit low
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
vrst rst_drive 0 pwl(0 0 10n 0 10.2n {vdd})
rrst rst_n rst_drive 1k

* DETECTOR
* Two sources, so the second photon's current adds to the tail of the first.
* Amplitudes are in nA and the spacing in ps, because alterparam takes plain numbers.
.param amp1=32000 amp2=32000 spacing=6500 sweep=0
.csparam sweep={sweep}
idet1 in 0 pulse(0 {amp1*1e-9} 20n 2n 2n 3n 100n)
idet2 in 0 pulse(0 {amp2*1e-9} {20n + spacing*1e-12} 2n 2n 3n 100n)
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save vdd xdut.raw_n xdut.hit_n count3 count2 count1 count0
option method=gear

* Loop state lives in string variables, because destroy clears vectors.
set least_high = 1000
set least_period = 1000
set count_errors = 0
set other_counts = 0
set runs = 0

* PULSED TRIP
* A single pulse, bisected in nA. The near-trip pulse of the unequal pairs is
* 0.5 uA above the least amplitude that counted.
set lo = 8000
set hi = 30000
set step = 0
while $step lt 9
  let mid = floor(($lo + $hi)/2)
  alterparam amp1 = $&mid
  alterparam amp2 = 0
  reset
  tran 10p 45n 0 10p
  let half = 0.5*v(vdd)[0]
  meas tran c3 find v(count3) at=44n
  meas tran c2 find v(count2) at=44n
  meas tran c1 find v(count1) at=44n
  meas tran c0 find v(count0) at=44n
  let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
  if count gt 0
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end
let trip_ua = $hi/1000
echo "pulsed_trip_ua = $&trip_ua"
let near = $hi + 500
set near = "$&near"

* PAIRS
* 1: two 32 uA pulses, 2: near-trip then 64 uA, 3: 64 uA then near-trip,
* 4: 320 uA then 32 uA. Each limit is bisected to under 2 ps between a
* spacing that must count 1 and one that must count 2. With sweep = N the
* 2N + 1 spacings 2 ps apart centred on the limit are run after it.
let bisect_steps = 15
let total_steps = bisect_steps + 2*sweep + 1
if sweep eq 0
  let total_steps = bisect_steps
end
foreach kind 1 2 3 4
  if $kind eq 1
    set first = 32000
    set second = 32000
    set name = equal
  end
  if $kind eq 2
    set first = $near
    set second = 64000
    set name = near_large
  end
  if $kind eq 3
    set first = 64000
    set second = $near
    set name = large_near
  end
  if $kind eq 4
    set first = 320000
    set second = 32000
    set name = overload
  end
  alterparam amp1 = $first
  alterparam amp2 = $second
  set lo = 3000
  set hi = 12000
  set bracket = 1
  set limit = 0
  set step = 0
  while $step lt total_steps
    if $step eq 0
      let spacing = $lo
    end
    if $step eq 1
      let spacing = $hi
    end
    if ($step gt 1) * ($step lt bisect_steps)
      let spacing = floor(($lo + $hi)/2)
    end
    if $step ge bisect_steps
      let spacing = $limit + 2*($step - bisect_steps - sweep)
    end
    alterparam spacing = $&spacing
    reset
    tran 10p 45n 0 10p
    let half = 0.5*v(vdd)[0]
    meas tran c3 find v(count3) at=44n
    meas tran c2 find v(count2) at=44n
    meas tran c1 find v(count1) at=44n
    meas tran c0 find v(count0) at=44n
    let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)

    * FALLS OF raw_n AND hit_n
    * Falls are counted on booleans and rounded, because the mean carries the
    * sum with rounding error.
    let raw = v(xdut.raw_n) gt half
    let hit = v(xdut.hit_n) gt half
    let points = length(raw)
    let raw_falls = floor(mean((raw[0,points-2] - raw[1,points-1]) gt 0.5)*(points - 1) + 0.5)
    let hit_falls = floor(mean((hit[0,points-2] - hit[1,points-1]) gt 0.5)*(points - 1) + 0.5)
    let high_ns = 1000
    let period_ns = 1000
    if hit_falls ge 2
      meas tran fall1 when v(xdut.hit_n)=$&half fall=1
      meas tran rise1 when v(xdut.hit_n)=$&half rise=1
      meas tran fall2 when v(xdut.hit_n)=$&half fall=2
      let high_ns = (fall2 - rise1)*1e9
      let period_ns = (fall2 - fall1)*1e9
      if high_ns lt $least_high
        set least_high = "$&high_ns"
      end
      if period_ns lt $least_period
        set least_period = "$&period_ns"
      end
    end

    * PREDICTED COUNT
    * The pending flag serves every fall of raw_n, so a pair counts its falls,
    * judged as in the shaper's own bench. A fall must be served when raw_n then
    * stays under a quarter of the supply for 0.2 ns, the second one only after
    * a gap above three quarters for 0.2 ns. A fall may be served when raw_n
    * crosses a quarter both ways, or three quarters both ways.
    let quarter = 0.25*v(vdd)[0]
    let threequarter = 0.75*v(vdd)[0]
    let interval = time[1,points-1] - time[0,points-2]
    let later = time[1,points-1]
    let raw_level = v(xdut.raw_n)
    let rawq1 = raw_level gt quarter
    let rawq3 = raw_level gt threequarter
    let q1_falls = floor(mean((rawq1[0,points-2] - rawq1[1,points-1]) gt 0.5)*(points - 1) + 0.5)
    let q3_falls = floor(mean((rawq3[0,points-2] - rawq3[1,points-1]) gt 0.5)*(points - 1) + 0.5)
    let high_count = q1_falls*(q1_falls ge q3_falls) + q3_falls*(q3_falls gt q1_falls)
    let low_count = 0
    if q3_falls ge 1
      let first_fall = 0
      let second_fall = 1
      meas tran first_fall when v(xdut.raw_n)=$&threequarter fall=1
      if q3_falls ge 2
        meas tran second_fall when v(xdut.raw_n)=$&threequarter fall=2
      end
      let lowb = (raw_level lt quarter)[1,points-1]
      let highb = (raw_level gt threequarter)[1,points-1]
      let below_first = mean(lowb*interval*(later gt first_fall)*(later lt second_fall))*(points - 1)
      let gap = mean(highb*interval*(later gt first_fall)*(later lt second_fall))*(points - 1)
      let below_second = mean(lowb*interval*(later gt second_fall))*(points - 1)
      let low_count = (below_first ge 0.2e-9) + (q3_falls ge 2)*(gap ge 0.2e-9)*(below_second ge 0.2e-9)
    end
    if (count lt low_count) + (count gt high_count) + (count ne hit_falls)
      let errors = $count_errors + 1
      set count_errors = "$&errors"
      echo "count error, $name at $&spacing ps: count $&count, allowed $&low_count to $&high_count, raw_n falls $&raw_falls, hit_n falls $&hit_falls"
    end
    if (count lt 1) + (count gt 2)
      let others = $other_counts + 1
      set other_counts = "$&others"
    end
    let done = $runs + 1
    set runs = "$&done"
    echo "run $name at $&spacing ps: count $&count, allowed $&low_count to $&high_count, raw_n falls $&raw_falls, hit_n falls $&hit_falls, high $&high_ns ns, period $&period_ns ns"

    * BISECTION
    if ($step eq 0) * (count ne 1)
      set bracket = 0
    end
    if ($step eq 1) * (count ne 2)
      set bracket = 0
    end
    if ($step gt 1) * ($step lt bisect_steps)
      if count eq 2
        set hi = "$&spacing"
      else
        set lo = "$&spacing"
      end
    end
    if $step eq bisect_steps - 1
      set limit = $hi
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let limit_ns = $hi/1000
  let resolution_ps = $hi - $lo
  echo "limit_ns_$name = $&limit_ns"
  echo "resolution_ps_$name = $&resolution_ps"
  echo "bracket_$name = $bracket"
end

echo "least_high_ns = $least_high"
echo "least_period_ns = $least_period"
echo "count_errors = $count_errors"
echo "other_counts = $other_counts"
echo "runs = $runs"
.endc
.end
