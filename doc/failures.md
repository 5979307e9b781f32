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

## Bias

- **Slow bias settling.** The bias lines were not settled 200 ns after the supply ramp, so the trip drifted inside a staircase (raw error +3.0 uA against +1.3 uA settled). The trim bench holds `rst_n` low for 1 us before the first pulse.
