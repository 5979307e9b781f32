# Recorded runs

These runs are too long for CI or are one-off checks of a design point. Each entry names the command that made it, the commit of the circuits and the date. Unless an entry says otherwise, the core is the extracted netlist of the drawn `frontend` and the DACs are schematics.

## Benches without a row

`trip`, `overload` and `trim_dac` carry no locked row, so `signoff run` leaves them out. Command: `make extra-benches`, at commit 0896947 on 2026-12-24.

| Corner | Static trip, code 8 | Pulsed trip, code 8 | Pulsed minus static | Static trip, code 0 | Pulsed trip, code 0 |
|---|---|---|---|---|---|
| tt_27C_1v80 | 14.74 uA | 16.13 uA | 1.39 uA | -1.15 uA | +0.13 uA |
| ss_85C_1v70 | 14.64 uA | 17.13 uA | 2.49 uA | -1.20 uA | +0.88 uA |
| ss_0C_1v70 | 14.85 uA | 17.38 uA | 2.53 uA | -0.86 uA | +1.38 uA |
| ff_0C_1v90 | 14.70 uA | 14.88 uA | 0.17 uA | -1.21 uA | -0.88 uA |
| ff_85C_1v70 | 14.07 uA | 15.38 uA | 1.31 uA | -1.82 uA | -1.13 uA |

The load is 1 uA short of the sink (23 units, the switched unit and a stack of two units in series), so the static trip sits 1.2 to 1.9 uA below the threshold and the pulsed trip lands near it. The pulsed trips were found with 0.25 uA steps, and in every firing pulse `hit_n` went fully low. The run at commit 05d68ca, before trim attempt 3, gave pulsed minus static of 0.80 to 3.05 uA with the load 2 uA short. At commit 4c05f8d, before the edge feedback from `hit_n` onto `x`, it was 0.65 to 2.18 uA; with the feedback the slow corners' pulsed minus static grew by 0.35 to 0.4 uA and the ff_0C_1v90 one fell by 0.5 uA. The feedback's gate adds charge at `x`; why the fast cold corner gained was not looked into.

How the pulsed trip moves from 27 C and 1.8 V to the corners was measured by scratch runs of the `trip` deck on copies of the extracted core, with the staircase refined to 0.05 uA steps and the copies' devices or wiring edited (not committed; 2026-12-24). With the drawing of commit ed6aed5 the move on a slow part was +0.95 uA at 0 C and 1.7 V. Halving the wiring of `y` and `z` brought it to +0.70 uA, and removing all wiring of `x` only to +0.90 uA. Drawing the gain stage's n half under its p half gave +0.70 uA, and two fingers in the first inverter and its replica +0.50 uA. On a fast part at 85 C and 1.7 V the move was +0.70 uA, and it fell to +0.25 uA with the wiring of `loadmid` removed, because the load cascodes sit in triode at idle there and put that node's 92 fF onto `x`. A wider upper clamp lowers the idle level of `x` and brought the move to +0.25 uA without touching `loadmid`. Commit 4c05f8d is the drawing that these runs led to.

`overload` counted 2 at every corner for 320 uA followed 10 ns later by 32 uA, and 2 pulses with a +3 uA pedestal at threshold code 15 (none at idle with the pedestal). `in` fell to 0.32 V at its lowest (ss_85C_1v70) after the 320 uA pulse.

The trim DAC without mismatch gave a step of 0.242 to 0.245 uA, ends of -3.91 to -3.96 uA and +3.60 to +3.64 uA over the five corners, and was monotonic. The positive end falls short of +3.75 uA because the 0.25 uA bits are series stacks of the 2 uA unit.

## Half step

Command: `make half-step`, at commit 0896947 on 2026-12-24. The train at all five corners and the typical sequence ran with the maximum step at 25 ps, half of the 50 ps in CI. The train counted 12 at every corner and the typical sequence gave 6, 4 and 4, as in CI.

## Start-up with a pedestal

Command: `make pedestal-start`, at commit 0896947 on 2026-12-24. With a -3 uA pedestal that ramps with the supply, no pulses, ss_0C_1v70, the count after reset was 0. `in` settled at 0.460 V and moved 0.07 mV afterwards.

## Crossings

Command: `make crossings`, at commit 0896947 on 2026-12-24. Slow and cold and fast and hot at 1.7 V are locked corners of the channel, so every row runs there in CI. This run adds the passives at the opposite extreme from the transistors: ss_0C_1v70 with resistors and capacitors low, and ff_85C_1v70 with both high. No circuit uses a kit resistor or capacitor.

| Bench | ss_0C_1v70, res and cap low | ff_85C_1v70, res and cap high |
|---|---|---|
| `rin` | 216.7 Ohm | 275.9 Ohm |
| `response` | 2.63 ns | 2.18 ns |
| `loop` (lowest point) | 54.2 deg | 58.6 deg |
| `dac` DNL | 0.00002 LSB | 0.00002 LSB |
| `trim_dac` step | 0.242 uA | 0.245 uA |
| `trip` pulsed, code 8 | 17.38 uA | 15.38 uA |

Every block kept working. At ff_85C_1v70 the load cascodes sit 0.034 V inside triode at idle (0.058 V before trim attempt 3 widened the upper clamp), which stays listed.

## Trim hold grid

Command: `make trim-hold-grid`, at commit 0896947 on 2026-12-24. Five mismatch samples of each of tt, ss and ff were trimmed at 27 C and 1.8 V and held at each combination of 0 or 85 C and 1.7 or 1.9 V, against the row's limit of +-1 uA.

| Process | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V |
|---|---|---|---|---|
| tt | +0.45 to +0.55 uA | -0.35 to -0.05 uA | +0.15 to +0.35 uA | -0.55 to -0.45 uA |
| ss | +0.45 to +0.55 uA | -0.35 to -0.15 uA | +0.15 to +0.35 uA | -0.35 to -0.25 uA |
| ff | +0.55 to +0.75 uA | -0.35 to +0.05 uA | +0.25 to +0.35 uA | -0.95 to -0.75 uA |

Every sample was trimmed and held, inside the limit. The trip still moves with the supply more than with temperature, and fast parts at 85 C and 1.9 V come within 0.05 uA of the limit's low end; that combination is not one of the locked corners. The same grid at commit 4c05f8d, before the edge feedback, refused one of five fast samples because one pulse gave two counts (see the notes Design failures). The earlier run at commit 05d68ca, before trim attempt 3, put the slow samples at +0.55 to +1.15 uA at 0 C and 1.7 V.

## Loop at the ends of the untrimmed trip

The `loop` bench was run at tt_27C_1v80 with two trim codes that move the static trip to either side of its untrimmed spread. Command: `make loop-trim`, at commit 0896947 on 2026-12-24.

| Trim code | Static trip | Phase margin (lowest point) | Phase margin at idle |
|---|---|---|---|
| 10110 | 12.31 uA | 52.9 deg | 66.8 deg |
| 00111 | 16.50 uA | 53.3 deg | 67.0 deg |

The lowest point is the code 0 pulse peak with a +3 uA pedestal in both runs.

## Counter inhibit edge

A scratch ngspice run on the counter's cell netlist at tt swept an `inhibit` rise across a `hit_n` fall from -240 to +240 ps in 20 ps steps, from counts 1, 7 and 15. Only n or n+1 was read. The plan's sweep in 10 ps steps as a make target is not built yet and stands in the pending list.

## Counter

The counter is routed by the stock OpenROAD flow on sky130hd from the project's own synthesised netlist. The routed counter has the 20 cells of synthesis, a clock tree of three clkbuf_8 on `hit_n` and a clkdlybuf4s15_1 on each of the six other ports. No hold cell was added. Its picture is `doc/counter_layout.png` (`make flow`).

### Logic bench and flow

Command: `signoff sim signoff/channel.toml counter flow -j 2`, at commit 6481982 on 2026-12-24. It took 77 s of CPU in all, most of it in the flow.

| Figure | Value |
|---|---|
| RTL bench failures (directed cases and 20,000 random events, 15,064 hits, 2,561 reads) | 0 |
| Reset test, unknown output bits (RTL and routed netlist) | 0 and 0 |
| Setup slack, slow and fast Liberty corners, 5% derate | 1.502 ns and 3.860 ns |
| Hold slack, slow and fast | 0.773 ns and 0.183 ns |
| Clock pulse width slack, slow and fast | 0.235 ns and 0.673 ns |
| Detailed-route and antenna violations | 0 and 0 |

The slow corner is ss_100C_1v60 and the fast one ff_n40C_1v95, which bound the channel's 1.7 to 1.9 V and 0 to 85 C. The clock is the fall of `hit_n` at 5 ns, shorter than the 6.65 ns (tt) and 6.9 ns (ss_0C_1v70) at which two pulses still count apart. Its high time is 0.72 ns, the time that `hit_n` spends above half supply between such a pair. At the flip-flops' clock pins that pulse is 0.765 ns wide after the clock tree, against a minimum of 0.530 ns for dfrtn_1 at the slow corner and 0.095 ns at the fast one. Note that above 90% of the supply the pulse is only 0.40 ns wide, and the Liberty minimum is stated at half supply.

The planted fault `counter_saturation_gray` was applied to a scratch copy of commit 6481982 and built with `make counter`, and the counter bench then counted 566 failures, because the faulty counter stops at 10. The clean copy counts none.

### Channel benches on the routed counter

On the routed counter, `signoff sim signoff/channel.toml response --corner tt_27C_1v80` gave a delay of 2.171 ns and `train --corner ss_0C_1v70` counted 12 at 0.585 mW on 2026-12-24 with the files of commit 92da5f5. `channel --corner tt_27C_1v80` gave 6, 4 and 4 at commit cc9f461 on the same day. The `channel` command took 263 s of CPU. A scratch run of the same command with the synthesised counter's SPICE put back in `build/counter/counter.spice` took 198 s and gave the same counts, so the clock tree and port buffers cost about a third more CPU in that bench.

### Inhibit edge

Command: `make inhibit-sweep` on 2026-12-24, started from the working tree a minute before commit 18d3156 with the files of that commit. It took 60 min of CPU (40.5 min on two cores). The deck drives the routed counter's kit cells through 1 kOhm with 0.2 ns edges and steps at 50 ps with Gear. An `inhibit` rise is swept from 800 ps before to 200 ps after the swept `hit_n` fall in 10 ps steps (101 steps, 50% points at the sources), after 7 or 15 counts, and `count` is read with `inhibit` high and `hit_n` settled.

| Corner | Count 7: reads 7 | Count 7: reads 8 | Last offset that holds | Count 15: reads 15 | Other readings |
|---|---|---|---|---|---|
| tt_27C_1v80 | 56 | 45 | -250 ps | 101 | 0 |
| ss_0C_1v70 | 36 | 65 | -450 ps | 101 | 0 |
| ff_0C_1v90 | 66 | 35 | -150 ps | 101 | 0 |

Every step read n or n+1, and no bit was undecided. At count 7 the reading changes once, from 7 to 8, at each corner. The `inhibit` edge must lead the `hit_n` fall by this much to hold, because `inhibit` passes a port buffer while `hit_n` passes the clock tree.
