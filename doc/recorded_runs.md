# Recorded runs

These runs are too long for CI or are one-off checks of a design point. Each entry names the command that made it and the date. All figures are from the schematic with estimated wire loads.

## Loop at the ends of the untrimmed trip

The `loop` bench was run at tt_27C_1v80 with two trim codes that move the static trip to either side of its untrimmed spread, so that the point 1 uA below the trip is exercised away from 16 uA. Command: `make loop-trim` (2026-12-24).

| Trim code | Static trip | Phase margin (lowest point) | Idle margin |
|---|---|---|---|
| 10110 | 13.88 uA | 61.5 deg | 71.5 deg |
| 00111 | 18.02 uA | 62.7 deg | 73.4 deg |

At both codes `in` moved by less than 1 mV between the three points and M1 stayed saturated, so the bench printed its margin.

## Counter inhibit edge

A scratch ngspice run on the counter's cell netlist at tt swept an `inhibit` rise across a `hit_n` fall from -240 to +240 ps in 20 ps steps, from counts 1, 7 and 15. Only n or n+1 was read (7 or 8 from count 7, and 15 from count 15). The plan's sweep in 10 ps steps as a make target is not built yet and stands in the pending list.
