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

The figures in this section are superseded by the 20-sample grid in the section Trim hold grid, 20 samples.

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

## Trim procedure with its DAC checks

The procedure now reads the trips at codes -16 and +15 once, refuses a bracket wider than 0.7 uA, a slope outside 0.125 to 0.5 uA a code and a span outside 7.30 to 8.20 uA, and stops at six staircases a part. We reran the trim row at the two corners that bound it. Command: `signoff sim signoff/channel.toml trim --corner tt_27C_1v80,ss_0C_1v70 --samples 20 -j 2`, at commit 9d21998 on 2026-12-24, about 32 min of CPU. The later commits change no decision of the procedure.

| Corner | Held error | Trimmed error | Untrimmed error | Codes written | Staircases | DAC span | Slope |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | -0.15 to +0.15 uA | -0.15 to +0.15 uA | -1.1 to +1.0 uA | -4 to +3 | 5 to 6 | 7.6 to 8.0 uA | 0.245 to 0.259 uA |
| ss_0C_1v70 | +0.35 to +0.65 uA | -0.05 to +0.15 uA | -0.4 to +1.7 uA | -7 to 0 | 5 to 6 | 7.6 to 8.0 uA | 0.246 to 0.259 uA |

Every sample was written, none was flagged, and the held errors and codes are those of the README's trim table. Two samples at ff_85C_1v70 (`--samples 2`, same commit) read a span of 7.7 uA and held +0.25 to +0.35 uA.

The trip span is wider than the DAC's own 7.51 to 7.60 uA because the pulsed trip grows a little with the trip current.

## Dead trim bit

Command: `make trim-dead-bit`, at commit b062335 on 2026-12-24, about 1 min of CPU. The target ties t3 off in a scratch copy of the trim DAC under build/ and runs the trim bench without mismatch. Both parts were refused, and their trim staircases are the known-answer case `tests/cases/trim_dead_bit_transistor.json`.

| Corner | Refusal | Staircases | What the procedure saw |
|---|---|---|---|
| tt_27C_1v80 | ReadingBudgetExceeded | 4 | the trip at code -1 lay 2.4 uA below the one at code 0, so code -1 took three windows |
| ff_0C_1v90 | SpanOutOfRange | 5 | codes 3 and 4 bracketed 16 uA, but the trip at code +15 lay below 18.2 uA against the 18.8 uA that a healthy DAC gives |

Before the repair the same copy was written as code 0 at +0.35 uA (tt_27C_1v80) and code 4 at +0.05 uA (ff_0C_1v90).

## Pulse pairs

Pairs of 32 uA pulses at threshold code 8 and trim code 0, their starts 6.50 to 7.00 ns apart in 10 ps steps. Each pair starts from the operating point with reset asserted, and the deck steps at 20 ps at most. Command: `make pulse-pair`, at commit c2191fd on 2026-12-24, about 17 min of CPU. The counter is the synthesised netlist of `make counter` (no routed netlist was available).

| Corner | Limit (smallest spacing that counts 2) | High time of `hit_n` at the limit, at half supply | Peak of `hit_n` between the falls | 10-90% rise of `hit_n` |
|---|---|---|---|---|
| tt_27C_1v80 | 6.54 ns | 0.37 ns | 0.94 of the supply | 0.28 ns |
| ss_0C_1v70 | 6.84 ns | 0.43 ns | 0.94 of the supply | 0.33 ns |

Every spacing read 1 or 2, and 0 before the first pulse. The count was 1 below the limit and 2 from the limit up, at both corners. The limit is the dead time tau of the count-loss record at each corner.

The flip-flop `sky130_fd_sc_hd__dfrtn_1` has a minimum high pulse width on `CLK_N` of 0.47 ns at the sharpest edge (0.01 ns) in the slow Liberty corner `ss_100C_1v60`, rising with the edge to about 0.8 ns at the measured edges. At the limit `hit_n` is high for 0.37 ns (tt) and 0.43 ns (ss_0C_1v70), below that width, although the transistor counter counted both pulses. The high time first exceeds 0.47 ns at 6.56 ns (1.06 ns) at tt and at 6.85 ns (0.64 ns) at ss_0C_1v70, and exceeds 0.8 ns at 6.56 ns and 6.86 ns.

## Low threshold codes with a pedestal

Threshold codes 3 and 4 with a +3 uA pedestal that ramps with the supply, trim code 0, reset released 1.5 us after the ramp, then six 12 uA pulses 50 ns apart. Command: `make low-codes`, at commit c2191fd on 2026-12-24, 16.8 min of CPU. The counter is the synthesised netlist.

| Corner | Code 3, count of 6 | `hit_n` after the pulses, code 3 | Code 4, count of 6 | `hit_n` after the pulses, code 4 |
|---|---|---|---|---|
| tt_27C_1v80 | 3 | low (latched) | 6 | high |
| ss_0C_1v70 | 6 | high | 6 | high |
| ff_85C_1v70 | 1 | low (latched) | 6 | high |

Every run read 0 before the first pulse, with `hit_n` high. At code 3 the channel stayed fired after a pulse at tt and at ff_85C_1v70 and counted no further pulse. Code 4 counted every pulse at the three corners, so it is the lowest usable code with a +3 uA pedestal.

## Train with a flat top

The 100 MHz train of 12 pulses of 32 uA with 2 ns edges and a 5 ns flat top (mean 22.4 uA), on a +3 uA pedestal that ramps with the supply, threshold code 8, trim code 0. Command: `make train-flat-top`, at commit c2191fd on 2026-12-24, 15.8 min of CPU. The counter is the synthesised netlist.

| Corner | Count before the train | Count | Lowest level of `in` |
|---|---|---|---|
| tt_27C_1v80 | 0 | 12 | 0.452 V |
| ss_85C_1v70 | 0 | 12 | 0.455 V |
| ss_0C_1v70 | 0 | 12 | 0.451 V |
| ff_0C_1v90 | 0 | 12 | 0.448 V |
| ff_85C_1v70 | 0 | 12 | 0.449 V |

Every corner counted all 12 pulses.

## Capacitance of x

The capacitance of `x` at idle was read from an AC current into `x` of the extracted core, with both DACs as schematics at threshold code 8 and trim code 0, as the imaginary part of the admittance over 2 pi f. Command: `make x-capacitance` at tt_27C_1v80, at commit 7a3550d on 2026-12-24, 28 s of CPU. `x` idled at 1.105 V.

| Frequency | Capacitance of `x` | Without the edge-feedback device's extra source area |
|---|---|---|
| 10 MHz | 70.9 fF | 65.3 fF |
| 100 MHz | 87.6 fF | 82.0 fF |
| 1 GHz | 79.8 fF | 74.3 fF |
| 3 GHz | 71.4 fF | 65.8 fF |

Extraction gives the edge-feedback device (w 0.42, l 0.5, source and drain on `x`) a source area of 4.88 um2 and perimeter 37.16 um, the whole n-diffusion of `x`, which M1's drains also carry. The right-hand column comes from a scratch copy of the same run with that device's source area and perimeter set to its drain's (0.1218 um2, 1.42 um), run by ngspice on the same day, and the unchanged copy gave the left-hand column exactly. The double count is 5.6 fF at every frequency. The capacitance is not flat: it peaks near 100 MHz, which this run does not explain.

## Centroids of the drawn arrays

Command: `make core-centroids`, at commit 7a3550d on 2026-12-24. The script places the core as `layout/frontend.py` does and takes the mean gate centre of every finger of a group, in the layout's coordinates.

| Group | Fingers | Centroid x | Centroid y |
|---|---|---|---|
| Load (`xload`, `xload25`) | 24 | 48.230 um | 168.940 um |
| Load reference `xpref` | 5 | 47.341 um | 168.840 um |
| Load reference `xpn` | 5 | 50.685 um | 168.840 um |
| Load half-unit stack (`xloadsa`, `xloadsb`) | 2 | 42.915 um | 142.160 um |
| Sink (`xsink`) | 25 | 49.076 um | 6.555 um |
| Sink reference `xnref` | 5 | 49.560 um | 7.424 um |

| From | To | dx | dy | Distance |
|---|---|---|---|---|
| Load | `xpref` | -0.889 um | -0.100 um | 0.894 um |
| Load | `xpn` | +2.455 um | -0.100 um | 2.457 um |
| `xpref` | `xpn` | +3.344 um | 0 | 3.344 um |
| Sink | `xnref` | +0.484 um | +0.869 um | 0.995 um |

The rows `sink_a`, `load_a` and `load_c` are palindromes, and `sink_b` and `load_b` are not.

## Trim hold grid, 20 samples

Twenty mismatch samples of each of tt, ss and ff were trimmed at 27 C and 1.8 V by the procedure with its DAC checks, then held at their own corner and at each combination of 0 or 85 C and 1.7 or 1.9 V, against the row's limit of +-1 uA. Command: `make trim-hold-grid` (corners tt_27C_1v80, ss_0C_1v70 and ff_85C_1v70), at commit 0e8bb79 on 2026-12-25, 67 min of CPU.

| Process | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V | Codes | DAC span |
|---|---|---|---|---|---|---|
| tt | +0.35 to +0.65 uA | -0.35 to -0.05 uA | +0.05 to +0.45 uA | -0.55 to -0.25 uA | -4 to +3 | 7.6 to 8.0 uA |
| ss | +0.35 to +0.65 uA | -0.35 to -0.05 uA | +0.15 to +0.45 uA | -0.45 to -0.05 uA | -7 to 0 | 7.6 to 8.0 uA |
| ff | +0.55 to +0.75 uA | -0.35 to +0.15 uA | -0.05 to +0.65 uA | -0.95 to -0.55 uA | 0 to +8 | 7.5 to 8.0 uA |

All 60 samples were written within six staircases, none was flagged, and every held error is inside the limit. The worst is a fast part at 85 C and 1.9 V, -0.95 uA, 0.05 uA inside the limit; that combination is inside the specified range but is not a locked corner. The trip moves with the supply more than with temperature. The samples held at tt_27C_1v80 and ss_0C_1v70 read the same errors and codes as the trim row run above, so the two configurations draw the same mismatch.
