Spacor channel, pairs of 32 uA pulses across the dead time
.include circuits/frontend.sp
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
.param spacing=6500  $ ps from the first start to the second
idet in 0 pulse(0 32u 20n 2n 2n 3n {spacing*1e-12} 2)
cdet in 0 2p

xdut in vref ibias thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 inhibit rst_n count3 count2 count1 count0 vdd 0 channel

.control
set num_threads=1
save vdd xdut.hit_n count3 count2 count1 count0
option method=gear
foreach ps 6500 6510 6520 6530 6540 6550 6560 6570 6580 6590 6600 6610 6620 6630 6640 6650 6660 6670 6680 6690 6700 6710 6720 6730 6740 6750 6760 6770 6780 6790 6800 6810 6820 6830 6840 6850 6860 6870 6880 6890 6900 6910 6920 6930 6940 6950 6960 6970 6980 6990 7000 
  alterparam spacing=$ps
  reset
  tran 10p 45n 0 20p
  let half = 0.5*v(vdd)[0]
  let low10 = 0.1*v(vdd)[0]
  let high90 = 0.9*v(vdd)[0]
  meas tran i3 find v(count3) at=19n
  meas tran i2 find v(count2) at=19n
  meas tran i1 find v(count1) at=19n
  meas tran i0 find v(count0) at=19n
  let count_idle = 8*(i3 gt half) + 4*(i2 gt half) + 2*(i1 gt half) + (i0 gt half)
  echo "count_idle_$ps = $&count_idle"
  meas tran c3 find v(count3) at=44n
  meas tran c2 find v(count2) at=44n
  meas tran c1 find v(count1) at=44n
  meas tran c0 find v(count0) at=44n
  let count = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
  echo "count_$ps = $&count"

  * HIGH TIME OF hit_n BETWEEN THE TWO FALLS
  if count eq 2
    meas tran rise1 when v(xdut.hit_n)=$&half rise=1
    meas tran fall2 when v(xdut.hit_n)=$&half fall=2
    meas tran peak_v max v(xdut.hit_n) from=$&rise1 to=$&fall2
    meas tran rise_s trig v(xdut.hit_n) val=$&low10 rise=1 targ v(xdut.hit_n) val=$&high90 rise=1
    let high_ns = (fall2 - rise1)*1e9
    let peak_fraction = peak_v/v(vdd)[0]
    let rise_ns = rise_s*1e9
    echo "high_ns_$ps = $&high_ns"
    echo "peak_fraction_$ps = $&peak_fraction"
    echo "rise_ns_$ps = $&rise_ns"
  end
  destroy all
end
.endc
.end
