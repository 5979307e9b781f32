Counter, inhibit edge swept across a hit_n fall at counts 7 and 15
.include build/counter/counter.spice

.param count_before=7
.param offset=0
.param period=5n
.param first_fall=5n
.param sweep_start=-800p
.param sweep_steps=101
.param sweep_step=10p
.param maxstep=50p
.csparam period={period}
.csparam first_fall={first_fall}
.csparam sweep_start={sweep_start}
.csparam sweep_steps={sweep_steps}
.csparam sweep_step={sweep_step}
.csparam maxstep={maxstep}
.csparam supply={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* Every input goes through 1 kOhm with 0.2 ns edges. hit_n falls every period
* from first_fall on; the fall after count_before counts is the swept one, and
* inhibit rises offset after it (50% points at the sources) and stays high, so
* later falls are held.
vhit hit_drive 0 pulse({vdd} 0 {first_fall - 0.1n} 0.2n 0.2n {period/2 - 0.2n} {period})
rhit hit_drive hit_n 1k
vinhibit inhibit_drive 0 pwl(0 0 {first_fall + count_before*period + offset - 0.1n} 0
+ {first_fall + count_before*period + offset + 0.1n} {vdd})
rinhibit inhibit_drive inhibit 1k
vrst rst_drive 0 pwl(0 0 2n 0 2.2n {vdd})
rrst rst_drive rst_n 1k

xcounter hit_n inhibit rst_n count3 count2 count1 count0 vdd 0 counter

.control
set num_threads=1
save count3 count2 count1 count0
* Gear with a 50 ps step, because the flip-flops' master latches resolve
* wrongly at a coarser trapezoidal step.
option method=gear

let misreads = 0
foreach before 7 15
  alterparam count_before = $before
  reset
  let wanted_low = $before
  let wanted_high = $before + 1
  if wanted_high gt 15
    let wanted_high = 15
  end
  let reads_low = 0
  let reads_high = 0
  let misreads_here = 0
  let steps = 0
  while steps lt sweep_steps
    let at = sweep_start + steps*sweep_step
    alterparam offset = $&at
    reset
    let stop = first_fall + ($before + 0.8)*period
    tran 50p $&stop 0 $&maxstep

    * READING
    * count is read with inhibit high and hit_n settled at the end of the run
    let last = length(v(count3)) - 1
    let b3 = v(count3)[last]
    let b2 = v(count2)[last]
    let b1 = v(count1)[last]
    let b0 = v(count0)[last]
    let high = 0.8*supply
    let low = 0.2*supply
    let undecided = 0
    let value = 0
    let weight = 8
    foreach name b3 b2 b1 b0
      if $name gt high
        let value = value + weight
      else
        if $name gt low
          let undecided = undecided + 1
        end
      end
      let weight = weight/2
    end
    let offset_ps = floor(at*1e12 + 0.5)
    echo "count $before offset $&offset_ps ps read $&value undecided $&undecided"
    if undecided gt 0
      let misreads_here = misreads_here + 1
    else
      if value eq wanted_low
        let reads_low = reads_low + 1
      else
        if value eq wanted_high
          let reads_high = reads_high + 1
        else
          let misreads_here = misreads_here + 1
        end
      end
    end
    let steps = steps + 1
    destroy all
  end
  echo "steps_$before = $&steps"
  echo "reads_n_$before = $&reads_low"
  echo "reads_n_plus_1_$before = $&reads_high"
  echo "misreads_$before = $&misreads_here"
  let misreads = misreads + misreads_here
end
echo "misreads = $&misreads"
.endc
.end
