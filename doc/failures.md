# Design failures

Each note gives what failed, its cause and the fix. They are in the order they were met.

## Benches and simulation

- **Whole-channel transient took 220 s of CPU.** The first `channel` deck asked for `tran 20p 1200n`. In ngspice the print step also caps the time step, so the run was forced through 60,000 steps. The decks now use a 0.1 ns step, which brought the run to 44 s at tt_27C_1v80.
- **`>` in a control block.** ngspice's control language reads `>` as output redirection, so a count formed with `(v > half)` failed with "ambiguous output redirect". The decks use `gt`.
- **False DAC current from trapezoidal ringing.** At code 0 the threshold DAC showed about 1 uA and a DNL of 1.4 LSB, although every switch carried no current. The trapezoidal method rang on the 1 kOhm code-pin resistor against the switch gates after a 10 ns step. The DAC benches use `option method=gear`.
- **Double counts from a coarse step in the trim bench.** With the default `trtol` and a 1 ns maximum step, the flip-flops took 0.4 ns steps and the record jumped from 2 to 11. The trim bench uses `trtol=1` with a 2 ns maximum step, which matched a 20 ps reference run on one staircase.
- **Temperature not changed by `reset`.** In libngspice, `reset` restores the deck's `.temp`, and `option temp` followed by `reset` did nothing. The trim bench sets `temp` after `reset` and reads the temperature back from the simulator (`temper`) and the supply from `v(vdd)`.
- **`unset temp` crashed libngspice** with a double free. The trim bench never unsets it.

## Counter

- **Static hazard on a holding bit.** abc merged the `inhibit` enable into the next-state logic, which left a hazard on bits that must hold (bit 0 at count 1). The enable is now a module of its own (`counter_gate`), mapped apart and flattened only after abc, so each flip-flop sees the state XOR (toggle AND NOT inhibit).
- **`read_slang` flattened the design** and ignored `keep_hierarchy`. The synthesis script passes `--keep-hierarchy`.

## Trim DAC

- **Series stacks short of their ratio.** Stacks of the 2 uA PMOS unit gave 4 to 8% less than 2/n uA, from body effect along the stack. The trim step is therefore 0.241 to 0.244 uA and the positive end +3.60 to +3.65 uA. We kept the stacks, since the search-based trim does not need an exact step.

## Core

- **Bias start-up hung with `pcas` high.** `pcas` depended on `nbias`, which depended on `pcas`. The `pcas` sink now hangs from the bench-driven input diode.
- **ngspice died at start-up with a cascoded input diode.** A cascode gated by `ncas` left the bench current no path while `ncas` was still at zero. The input diode is plain.
- **Upper clamp too weak.** At W=0.42 it let `x` sit at the load's knee, V_M + 0.43 V. The clamps and their replicas are W=2, which puts `x` about 0.2 V above V_M.
- **Input resistance of 286 Ohm at tt.** M1 at L=0.15 had a high gds, and `x` swings about 7 kOhm per ampere of input current, which fed back through it. M1 is now L=0.25.
- **Phase margin of 41.6 degrees at ss_0C_1v70.** A0, set only by the pair's gds, jumped from 5 to 10 between pair lengths of 0.15 and 0.18 um. The pair is at L=0.18 with a weak diode on the output side, which brings A0 to 5.3 to 7.3 over corners.
- **No room for a tail on `pbias`.** The pfet threshold puts the pair's source near 1.3 V at ss_0C_1v70, so a tail needing 0.3 V does not fit. The tail has its own gate line near weak inversion, made inside the amplifier from `pbias`.
- **Spurious counts at the start of the channel benches.** With reset released 250 ns after the supply ramp, `hit_n` fell once while the bias was still settling, and the typical sequence read 7 and the train 13. Reset is now released at 900 ns and the first pulse comes at 1 us.
- **No count up to 25 uA in one mismatch sample.** The first inverter and its replica in the bias were minimum size, with 35 mV sigma between their switching points, and the lower clamp stops `x` only 0.2 V below the replica's level. In seed 5 `x` crossed the replica's V_M at 17.3 uA while `hit_n` fell only at 25.1 uA, so the trim found no trip at any corner. Both inverters are now 0.84/0.3 (n) and 2/0.15 (p), for 6.8 mV sigma.
- **Runt pulses on `hit_n` near the trip.** Pulses that barely cross the trip dipped `hit_n` to 0.3 to 0.9 V. A weak keeper onto `y` came too late, and a feedback NMOS from `x` to ground latched the channel with `x` at 0.76 V. The second inverter is now a Schmitt trigger (thresholds near 1.01 V rising and 0.71 V falling on `y`), which completes every edge it starts.
- **False double counts in the trim bench.** A 2 ns maximum step through the counter's edges counted 2 or 4 for one full-swing pulse in 9 of 20 samples. The same staircases at 0.25 ns count exactly one per pulse, so the detector source now carries a point every 0.25 ns over each pulse, which forces that step where the flip-flops switch.

## Bias

- **Slow bias settling.** The bias lines were not settled 200 ns after the supply ramp, so the trip drifted inside a staircase (raw error +3.0 uA against +1.3 uA settled). The trim bench holds `rst_n` low for 1 us before the first pulse.

## Trim

- **Trimmed error of +1.1 to +1.8 uA at ss_0C_1v70.** Every slow sample trimmed at 27 C and 1.8 V holds about 1.3 uA high at 0 C and 1.7 V, and one fast sample reads +1.075 uA at 0 C and 1.9 V. Before the Schmitt second stage the same shift showed at 85 C and 1.7 V instead (+1.2 uA), so we suspect the gain stage thresholds against the clamp levels. The cause is not found yet, and the row stands in the pending list.
