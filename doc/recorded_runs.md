# Recorded runs

These runs are too long for CI or are one-off checks of a design point. Each entry names the command that made it and the date. All figures are from the schematic with estimated wire loads.

## Loop at the ends of the untrimmed trip

The `loop` bench was run at tt_27C_1v80 with two trim codes that move the static trip to either side of its untrimmed spread, so that the point 1 uA below the trip is exercised away from 16 uA. Command: `make loop-trim` (2026-12-24). This run was made with the first gain stage, before the Schmitt second stage and the larger first inverter went in, and has not been repeated since. The loop does not pass through the gain stage, so we expect the same figures.

| Trim code | Static trip | Phase margin (lowest point) | Idle margin |
|---|---|---|---|
| 10110 | 13.88 uA | 61.5 deg | 71.5 deg |
| 00111 | 18.02 uA | 62.7 deg | 73.4 deg |

At both codes `in` moved by less than 1 mV between the three points and M1 stayed saturated, so the bench printed its margin.

## Counter inhibit edge

A scratch ngspice run on the counter's cell netlist at tt swept an `inhibit` rise across a `hit_n` fall from -240 to +240 ps in 20 ps steps, from counts 1, 7 and 15. Only n or n+1 was read (7 or 8 from count 7, and 15 from count 15). The plan's sweep in 10 ps steps as a make target is not built yet and stands in the pending list.

## Benches without a row

`trip`, `overload` and `trim_dac` carry no locked row, so `signoff run` leaves them out. `make extra-benches` runs them at all four corners. It has not been run on the present circuits. The figures below were taken with `signoff sim` on 2026-12-24 on the first cut of the core (before the Schmitt second stage) and, for the trim DAC, on the first issue of the bias, and they will move.

| Corner | Static trip, code 8 | Pulsed trip, code 8 | Static trip, code 0 | Pulsed trip, code 0 |
|---|---|---|---|---|
| tt_27C_1v80 | 16.34 uA | 16.38 uA | 0.52 uA | 0.63 uA |
| ss_85C_1v70 | 15.87 uA | 16.88 uA | 0.12 uA | 0.13 uA |
| ss_0C_1v70 | 16.43 uA | 17.13 uA | 0.77 uA | 0.88 uA |
| ff_0C_1v90 | 16.96 uA | 16.88 uA | 1.04 uA | 1.13 uA |

The pulsed trips were found with 0.25 uA steps. The `overload` bench, run at tt_27C_1v80 only, counted 2 for 320 uA followed 10 ns later by 32 uA, and 2 pulses with a +3 uA pedestal at threshold code 15 (none at idle with the pedestal). `in` fell to 0.383 V at its lowest after the 320 uA pulse.

The trim DAC without mismatch gave a step of 0.241 to 0.244 uA, ends of -3.86 to -3.92 uA and +3.60 to +3.65 uA over the four corners, and was monotonic. Over 20 mismatch samples at each corner it stayed monotonic, with a sign-bit step of 0.16 to 0.38 uA and a largest step error of 0.13 uA. The positive end falls short of +3.75 uA because the 0.25 uA bits are series stacks of the 2 uA unit, which give 4 to 8% less than their ratio.
