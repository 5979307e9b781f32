# Recorded runs

These runs are too long for CI or are one-off checks of a design point. Each entry names the command that made it, the commit of the circuits and the date. Unless an entry says otherwise, the core is the extracted netlist of the drawn `frontend` and the DACs are schematics.

## Benches without a row

`trip`, `overload` and `trim_dac` carry no locked row, so `signoff run` leaves them out. Command: `make extra-benches`, at commit 15711d2 on 2026-12-25, with the wider `pcas` diode of the load-cascode attempt (taken back since) and the hit shaper's first cut in the channel.

| Corner | Static trip, code 8 | Pulsed trip, code 8 | Pulsed minus static | Static trip, code 0 | Pulsed trip, code 0 |
|---|---|---|---|---|---|
| tt_27C_1v80 | 14.79 uA | 16.13 uA | 1.34 uA | -1.20 uA | +0.13 uA |
| ss_85C_1v70 | 14.70 uA | 17.13 uA | 2.43 uA | -1.14 uA | +1.13 uA |
| ss_0C_1v70 | 14.82 uA | 17.63 uA | 2.81 uA | -0.89 uA | +1.63 uA |
| ff_0C_1v90 | 14.71 uA | 14.88 uA | 0.16 uA | -1.22 uA | -0.88 uA |
| ff_85C_1v70 | 14.07 uA | 14.88 uA | 0.81 uA | -1.82 uA | -1.13 uA |

The load is 1 uA short of the sink (23 units, the switched unit and a stack of two units in series), so the static trip sits 1.2 to 1.9 uA below the threshold and the pulsed trip lands near it. The pulsed trips were found with 0.25 uA steps, and in every firing pulse `hit_n` went fully low. Against the run at commit 0896947 (0.17 to 2.53 uA), the wider `pcas` diode lowered the fast hot corner's pulsed trip by 0.5 uA, because `loadmid` no longer loads `x` there, and raised the slow cold one's by 0.25 uA. The run at commit 05d68ca, before trim attempt 3, gave pulsed minus static of 0.80 to 3.05 uA with the load 2 uA short. At commit 4c05f8d, before the edge feedback from the gain stage's output onto `x`, it was 0.65 to 2.18 uA; with the feedback the slow corners' pulsed minus static grew by 0.35 to 0.4 uA and the ff_0C_1v90 one fell by 0.5 uA. The feedback's gate adds charge at `x`; why the fast cold corner gained was not looked into.

How the pulsed trip moves from 27 C and 1.8 V to the corners was measured by scratch runs of the `trip` deck on copies of the extracted core, with the staircase refined to 0.05 uA steps and the copies' devices or wiring edited (not committed; 2026-12-24). With the drawing of commit ed6aed5 the move on a slow part was +0.95 uA at 0 C and 1.7 V. Halving the wiring of `y` and `z` brought it to +0.70 uA, and removing all wiring of `x` only to +0.90 uA. Drawing the gain stage's n half under its p half gave +0.70 uA, and two fingers in the first inverter and its replica +0.50 uA. On a fast part at 85 C and 1.7 V the move was +0.70 uA, and it fell to +0.25 uA with the wiring of `loadmid` removed, because the load cascodes sit in triode at idle there and put that node's 92 fF onto `x`. A wider upper clamp lowers the idle level of `x` and brought the move to +0.25 uA without touching `loadmid`. Commit 4c05f8d is the drawing that these runs led to.

`overload` counted 2 at every corner for 320 uA followed 10 ns later by 32 uA, and 2 pulses with a +3 uA pedestal at threshold code 15 (none at idle with the pedestal). `in` fell to 0.32 V at its lowest (ss_85C_1v70) after the 320 uA pulse (commit 15711d2).

The trim DAC without mismatch gave a step of 0.242 to 0.245 uA, ends of -3.90 to -3.96 uA and +3.60 to +3.65 uA over the five corners, and was monotonic (commit 15711d2). The positive end falls short of +3.75 uA because the 0.25 uA bits are series stacks of the 2 uA unit.

## Load cascode margin, attempt 1

Command: `signoff sim signoff/channel.toml loop --corner NAME` at each of the five corners, at commit 5d5c886 on 2026-12-25, and `trip` at the two extreme corners (`signoff sim signoff/channel.toml trip --corner ss_0C_1v70,ff_85C_1v70`). The loop bench runs the block schematics with the extracted wiring lumped, as in CI. Margins are V_DS minus V_DSAT at idle, at threshold code 8.

| Corner | Load unit margin | Load cascode margin | Phase margin at the pulse peak | Static trip |
|---|---|---|---|---|
| tt_27C_1v80 | 0.113 V | 0.243 V | 57.0 deg | 14.82 uA |
| ss_85C_1v70 | 0.068 V | 0.136 V | 56.6 deg | 14.73 uA |
| ss_0C_1v70 | 0.063 V | 0.298 V | 57.1 deg | 14.91 uA |
| ff_0C_1v90 | 0.166 V | 0.288 V | 60.9 deg | 14.61 uA |
| ff_85C_1v70 | 0.164 V | 0.046 V | 62.2 deg | 13.98 uA |

Before the change (commit c271629) the ff_85C_1v70 cascode margin was -0.034 V and the ss_0C_1v70 load unit margin 0.130 V. The pulsed trip at code 8 moved from 17.38 to 17.63 uA at ss_0C_1v70 and from 15.38 to 14.88 uA at ff_85C_1v70 (0.25 uA steps), because `loadmid` no longer loads `x` at the fast hot corner. The extracted input resistance at ff_85C_1v70 went from 275.9 to 276.8 Ohm (`signoff sim signoff/channel.toml rin --corner ff_85C_1v70`, same commit).

The attempt was taken back at commit c1ddd72. Held at every combination of 0 or 85 C and 1.7 or 1.9 V (`signoff sim sweeps/trim_hold_grid.toml trim --corner ff_85C_1v70 --samples 20`, commit 66aa734), 19 fast samples with the wider diode read +0.55 to +0.75 uA at 0 C and 1.7 V, -0.35 to +0.25 uA at 0 C and 1.9 V, -0.25 to +0.05 uA at 85 C and 1.7 V and -1.15 to -0.75 uA at 85 C and 1.9 V, outside the +-1 uA row, against -0.95 to -0.55 uA with the narrow diode (commit 0e8bb79). Sample 4 was refused as RecordError in that run: its span staircase at code -16 read 1, 0, 1 and then 4, a count that fell and then jumped by three, where the same sample in the CI run of the same commit read 1, 2, 3, 4. Its trip at that code sits on the staircase's tenth step, and the gain stage's output drives the counter without the shaper. The cause was not found. With the diode taken back (commit c1ddd72, same command), all 20 fast samples were written and held at +0.55 to +0.75, -0.35 to +0.15, -0.05 to +0.65 and -0.95 to -0.55 uA at the four combinations in the same order, as at commit 0e8bb79.

## Load cascode margin, attempt 2

Before the attempt we looked for what moved the held error of attempt 1 at 85 C and 1.9 V. The held error there is the pulsed trip at 85 C and 1.9 V minus the pulsed trip at the trim point (27 C, 1.8 V). The table gives a fast part without mismatch at commit 8bd20f1 on 2026-12-25. Margins and static trips are from `signoff sim signoff/channel.toml loop --corner ff_85C_1v70 --at temp=T --at vdd=V`, which runs the block schematics. The upper clamp's current was read on the same ramp at the static trip, in a scratch copy of that loop deck.

| Fast part | 27 C, 1.8 V | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V |
|---|---|---|---|---|---|
| Load cascode margin | 0.124 V | 0.135 V | 0.222 V | -0.034 V | 0.049 V |
| Static trip | 14.43 uA | 14.75 uA | 14.63 uA | 14.00 uA | 13.67 uA |
| Upper clamp current with `x` at V_M | 1.54 uA | 1.07 uA | 1.55 uA | 1.80 uA | 2.37 uA |

Two terms make up the held error at 85 C and 1.9 V:

- The static trip falls 0.76 uA from the trim point, and the upper clamp takes 0.83 uA more at V_M there. Its replica units pass 0.47 to 0.52 uA with only vm minus vclh (0.38 to 0.59 V) across them, while the clamp itself has V_M (0.87 to 1.07 V) across it. At L = 0.15 um the drain-induced barrier lowering raises the clamp's current 2.3 to 4.6 times, more when hot and at high supply. In a scratch copy with the clamp's drain held at a copy of vclh (an ideal source, for diagnosis only), the clamp passed the replica unit's current at every point, and the static trip moved -0.18 to +0.21 uA from the trim point instead of -0.76 to +0.32 uA. `x` then idled 0.19 to 0.24 V above V_M instead of 0.13 to 0.16 V.
- The load cascodes keep only 0.05 V at 85 C and 1.9 V, so `loadmid` still loads `x` a little as a pulse begins, and this holds the pulsed trip up there. At the trim point they have 0.12 V and the pulsed trip does not depend on the diode.

Pulsed trips in 0.05 uA steps show the second term. They come from scratch copies of the `trip` deck in the run folders of `signoff sim signoff/channel.toml trip --corner ff_85C_1v70 --at temp=27 --at vdd=1.8` (and `--at temp=85 --at vdd=1.9`), with the staircase refined and the extracted core of each diode width.

| pcas diode | Pulsed trip, 27 C, 1.8 V | Pulsed trip, 85 C, 1.9 V | Difference |
|---|---|---|---|
| One finger of 3 um (drawn now) | 14.825 uA | 13.975 uA | -0.85 uA |
| Two fingers (commit ec34180) | 14.775 uA | 13.875 uA | -0.90 uA |
| Three fingers (attempt 1, drawn as at commit 5d5c886) | 14.825 uA | 13.875 uA | -0.95 uA |

On the `trip` bench the static trips at these two points moved by 0.03 uA or less between one and three fingers. `pcas` follows vdd and `x` follows V_M at about half that slope, so a wider diode raises the margin at 85 C by the same amount at 1.7 and at 1.9 V. Any diode that clears the 0.034 V missing at 1.7 V therefore removes part of the support at 1.9 V, where the narrow diode leaves the worst fast sample 0.05 uA inside the row.

We tried two fingers of 3 um (commit ec34180), which gains about 0.05 V at 85 C instead of attempt 1's 0.08 V, to see whether the mismatch samples stayed inside the row. Command: `signoff sim signoff/channel.toml loop --corner NAME` at each corner, `trip` at ss_0C_1v70 and ff_85C_1v70, at commit ec34180 on 2026-12-25. Margins are V_DS minus V_DSAT at idle, at threshold code 8.

| Corner | Load unit margin | Load cascode margin | Phase margin at the pulse peak | Static trip |
|---|---|---|---|---|
| tt_27C_1v80 | 0.138 V | 0.217 V | 57.0 deg | 14.84 uA |
| ss_85C_1v70 | 0.097 V | 0.106 V | 56.6 deg | 14.75 uA |
| ss_0C_1v70 | 0.086 V | 0.274 V | 57.1 deg | 14.92 uA |
| ff_0C_1v90 | 0.189 V | 0.265 V | 60.9 deg | 14.62 uA |
| ff_85C_1v70 | 0.191 V | 0.018 V | 62.2 deg | 13.99 uA |

The lowest phase margin of the loop bench, at the code 0 peak with a +3 uA pedestal, was 53.0 deg at tt_27C_1v80. The `trip` bench put the pulsed trip at code 8 at 17.63 uA at ss_0C_1v70 and 14.88 uA at ff_85C_1v70, against 17.38 uA (attempt 1's record) and 15.38 uA (same command at commit 8bd20f1) with the drawn diode, so it moved as in attempt 1. The input resistance at ff_85C_1v70 was 276.8 Ohm on the channel's `rin` bench and on the core's own `rin_core` bench (`signoff sim signoff/frontend.toml rin_core --corner ff_85C_1v70`). The drawn core passed DRC and LVS (`signoff run signoff/frontend.toml --only drc,lvs`).

Held at every combination of 0 or 85 C and 1.7 or 1.9 V (`signoff sim sweeps/trim_hold_grid.toml trim --corner ff_85C_1v70 --samples 20 -j 2`, commit ec34180, 20 min of CPU), all 20 fast samples were written within six staircases at codes 0 to +10. They read +0.55 to +0.85 uA at 0 C and 1.7 V, -0.35 to +0.15 uA at 0 C and 1.9 V, -0.25 to +0.15 uA at 85 C and 1.7 V and -1.05 to -0.65 uA at 85 C and 1.9 V. Samples 5, 9 and 11 read -1.05 uA, outside the +-1 uA row, against -0.85 to -0.95 uA for the same samples on the drawn diode (commit c1ddd72). The same grid at ss_0C_1v70 (`--corner ss_0C_1v70`, same commit, 17 min of CPU) wrote all 20 slow samples at codes -8 to 0 and held them at +0.45 to +0.65, -0.25 to -0.05, +0.05 to +0.45 and -0.45 to -0.15 uA in the same order, close to the drawn diode's grid at commit 0e8bb79.

The attempt was taken back at commit c4db988.

Longer clamps would cut the drift but have no room. In scratch copies of the loop deck (commit c4db988) with the upper clamp and its four replica units at L = 0.25 um, a fast part's static trip stayed within -0.21 to +0.01 uA of the trim point's at 0 C and 1.7 V and at 85 C and either supply. But `x` idled 0.23 to 0.26 V above V_M, which put the load cascodes 0.110 V inside triode at ff, 85 C, 1.7 V, and at ss_0C_1v70 vclh fell to 9 mV, where the replica's sink is starved (0.12 uA a unit against 0.44 uA as drawn). At L = 0.5 um vclh reached 4 mV on a fast part at 0 C and 1.7 V.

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

A scratch ngspice run on the synthesised counter's cell netlist at tt swept an `inhibit` rise across a `hit_n` fall from -240 to +240 ps in 20 ps steps, from counts 1, 7 and 15. Only n or n+1 was read. The sweep in 10 ps steps on the routed counter (`make inhibit-sweep`) is recorded under Counter below.

## Model

The comparator model (`model/comparator.va`) takes its parameters from block runs of the extracted core with the DACs at threshold code 8 and trim code 0, at each corner. The fit has changed since the first entries below, which are kept as they were recorded.

- The input is the regulated common gate, gm_cg (1 + A / (1 + s tau_amp)) beside the node's capacitance c_in. gm_cg and c_in come from the core's admittance at 3 GHz, and the amplifier's gain and pole from 10 and 100 MHz, so the input is inductive below the loop's crossover as on the transistors.
- The common gate passes at most `i_cg_max` above its idle current, and the amplifier's output cannot wind up past the same current. It is fitted so that `x` comes back through V_M after a lone 400 uA pulse when the transistors' does. Where the model without a limit already returns within 0.1 ns of the transistors, no limit is taken (4 mA).
- The static trip and release are fitted on the model's own 5 uA/us ramp, read on `raw_n`, until they equal the transistors' within 0.01 uA. The dropped load unit switches within 0.2 mV of `x` around V_M, so the fit moves `i_trip` and `i_hyst` by less than 0.3 uA, most of it for the first inverter's lag on the slow ramp.
- `c_x` is fitted so that `x` reaches V_M as late after the threshold crossing as on the transistors on a 48 uA step held for 40 ns. The first gate section integrates the overdrive of `x` past V_M, so the gate delay follows the slew of `x`. `tau_gate` holds the gate delay (`x` at V_M to `raw_n` at half supply) on the 48 uA step and `v_gain` that on a 24 uA step.
- On release the dropped unit gives back the charge its drain stored while it was off (`q_kick`, `tau_kick`, `tau_store`), fitted on the overshoot of `x` above idle after the 48 uA step and the 400 uA pulse. The transistors' `x` overshoots by 45 to 150 mV and comes back over several ns, which raises the charge that a pulse soon after must remove.
- The hit shaper serves each fall of the gain stage's output with one low time `t_low` and one high time `t_high` on `hit_n`, and holds one fall pending. Both come from a block run of the drawn shaper alone at the corner, biased by an idle core and driven by a copy of the gain stage's output inverter: a lone fall gives T_low and the shaper's own delay (`tau_shaper` is fitted to it), and a second fall 0.3 ns after `hit_n` rises gives T_high.

Then the transistor channel and the model run the 32 uA pulse of the `response` bench, and the bench prints the difference. It also prints the model's own trip, release, step figures and input impedance beside the transistors'.

### Refitted model against the transistors

Command: `signoff sim signoff/channel.toml model --corner tt_27C_1v80 --out build/signoff/model_tt` and the same with `--corner ss_0C_1v70`, at commit f51334b on 2026-12-25, with the drawn shaper in the channel. Each corner took about 5 min of CPU.

| Figure | tt_27C_1v80, transistors | tt_27C_1v80, model | ss_0C_1v70, transistors | ss_0C_1v70, model |
|---|---|---|---|---|
| Static trip on the ramp | 14.812 uA | 14.810 uA | 14.778 uA | 14.778 uA |
| Release on the ramp | 12.605 uA | 12.608 uA | 12.905 uA | 12.907 uA |
| Pulsed trip (not fitted) | 16.40 uA | 16.06 uA | 17.84 uA | 18.24 uA |
| Input, parallel R and C at 10 MHz | 227.8 Ohm, -2.32 pF | 229.8 Ohm, -2.26 pF | 227.4 Ohm, -2.07 pF | 229.0 Ohm, -2.08 pF |
| Input, parallel R and C at 100 MHz | 266.7 Ohm, -1.82 pF | 265.4 Ohm, -1.86 pF | 262.5 Ohm, -1.74 pF | 260.0 Ohm, -1.74 pF |
| Gate delay, 48 uA step (fitted) | 0.694 ns | 0.694 ns | 1.012 ns | 1.010 ns |
| Gate delay, 24 uA step (fitted) | 0.839 ns | 0.839 ns | 1.380 ns | 1.373 ns |
| Return of `x` after a 400 uA pulse (fitted) | 7.879 ns | 7.882 ns | 8.841 ns | 8.842 ns |
| Delay at 32 uA (row, error at most 0.7 ns) | 2.924 ns | 2.876 ns | 3.693 ns | 3.662 ns |
| Delay at 20 uA | 3.495 ns | 3.304 ns | 4.827 ns | 4.719 ns |
| Delay at 64 uA | 2.667 ns | 2.655 ns | 3.276 ns | 3.234 ns |

The model's own trip and release lie within 0.003 uA of the transistors' at both corners. The fit moved `i_trip` by -0.07 and -0.21 uA and `i_hyst` by -0.15 and -0.28 uA from the transistors' figures, for the first inverter's lag on the ramp. The input follows the transistors within 1% in resistance and 3% in capacitance at both frequencies. The delay errors are 0.048 and 0.031 ns at 32 uA, 0.19 and 0.11 ns at 20 uA and 0.01 and 0.04 ns at 64 uA. The pulsed trip, which is not fitted, is 0.34 uA low at tt_27C_1v80 and 0.40 uA high at ss_0C_1v70, and on the 24 uA step the model's `x` reaches V_M 0.10 and 0.15 ns early.

| Corner | gm_cg | a_amp | tau_amp | c_in | i_cg_max | i_trip | i_hyst | c_x | v_gain | tau_gate | q_kick | tau_kick | tau_shaper | t_low | t_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.687 mS | 5.35 | 0.697 ns | 292 fF | none (4 mA) | 14.737 uA | 2.058 uA | 69.3 fF | 0.124 V | 0.178 ns | 34.7 fC | 2.24 ns | 0.218 ns | 11.83 ns | 11.91 ns |
| ss_0C_1v70 | 0.729 mS | 5.00 | 0.654 ns | 300 fF | 348 uA | 14.573 uA | 1.592 uA | 72.0 fF | 0.731 V | 0.139 ns | 31.9 fC | 2.03 ns | 0.265 ns | 13.80 ns | 13.07 ns |

The drawn shaper, extracted, holds `hit_n` low for 11.8 ns (tt_27C_1v80) and 13.8 ns (ss_0C_1v70) and adds 0.69 and 0.95 ns from `raw_n` to `hit_n`, where its schematic gives 2.72 ns low and 3.37 ns high at tt_27C_1v80 (a plain ngspice run of the schematic shaper on the schematic bias, driven as in the model bench). A fall of `raw_n` 1.5 ns after the first, while `hit_n` is low, was not served by the extracted shaper at tt_27C_1v80. The model takes the extracted shaper's T_low and T_high as measured, so the pair limits below carry them.

The other three corners ran the same bench at the same commit (`--corner ss_85C_1v70`, `ff_0C_1v90`, `ff_85C_1v70`, each with its own `--out`).

| Corner | Trip, transistors and model | Release, transistors and model | Pulsed trip, transistors and model | R and C at 10 MHz, transistors and model | R and C at 100 MHz, transistors and model | Delay at 32 uA, transistors and model | Error at 20 and 64 uA | T_low, T_high |
|---|---|---|---|---|---|---|---|---|
| ss_85C_1v70 | 14.585, 14.585 uA | 12.672, 12.671 uA | 17.43, 17.01 uA | 258.9 Ohm -2.32 pF, 261.2 Ohm -2.25 pF | 314.6 Ohm -1.70 pF, 313.7 Ohm -1.74 pF | 3.598, 3.549 ns | 0.252, 0.024 ns | 12.80, 11.97 ns |
| ff_0C_1v90 | 14.647, 14.647 uA | 12.515, 12.517 uA | 15.01, 14.95 uA | 215.6 Ohm -2.20 pF, 217.5 Ohm -2.13 pF | 246.1 Ohm -1.77 pF, 244.8 Ohm -1.81 pF | 2.354, 2.317 ns | 0.112, 0.003 ns | 11.31, 11.75 ns |
| ff_85C_1v70 | 14.014, 14.014 uA | 11.932, 11.932 uA | 15.02, 14.62 uA | 257.7 Ohm -2.28 pF, 260.7 Ohm -2.15 pF | 308.3 Ohm -1.63 pF, 308.2 Ohm -1.70 pF | 2.757, 2.717 ns | 0.126, 0.007 ns | 10.76, 10.54 ns |

At all five corners the model's static trip and release lie within 0.003 uA of the transistors', and the row's error is 0.031 to 0.049 ns. The input follows within 1.2% in resistance and 6% in capacitance. The pulsed trip, which is not fitted, is 0.05 to 0.42 uA off.

### Pair limits against the transistors

Command: `make pulse-pair-model` at commit f51334b (the model bench's fit at that commit, with the pair record's code of commit 911174d onwards) on 2026-12-25, 20 min of wall time on two cores. Each corner fits the model to its own block runs, then bisects the least start-to-start spacing at which a pair counts 2, on the transistor channel (extracted core and shaper, counter RTL) and on the model, in the same run, from 2 to 16 ns down to 0.01 ns. The two pulses come from two sources whose currents add, and the transistor and model pair runs take a step of 10 ps at most. The near-trip pulse is 0.5 uA above the transistors' pulsed trip at the corner. No pair read other than 1 or 2.

| Pair | tt_27C_1v80, transistors | tt_27C_1v80, model | Difference | ss_0C_1v70, transistors | ss_0C_1v70, model | Difference |
|---|---|---|---|---|---|---|
| 32 then 32 uA | 6.635 ns | 6.635 ns | 0.000 ns | 6.888 ns | 6.997 ns | +0.109 ns |
| Near-trip then 64 uA | 6.300 ns | 6.532 ns | +0.232 ns | 6.703 ns | 6.908 ns | +0.205 ns |
| 64 uA then near-trip | 8.125 ns | 11.023 ns | +2.898 ns | 8.474 ns | 15.412 ns | +6.939 ns |
| 320 then 32 uA | 3.347 ns | 5.787 ns | +2.440 ns | 6.245 ns | 5.999 ns | -0.246 ns |

| Delay at 32 uA | tt_27C_1v80, transistors | tt_27C_1v80, model | ss_0C_1v70, transistors | ss_0C_1v70, model |
|---|---|---|---|---|
| 3 pF detector | 3.173 ns | 3.144 ns | 3.956 ns | 3.949 ns |
| 4 ns edges | 3.121 ns | 3.014 ns | 3.988 ns | 3.906 ns |

The near-trip pulses were 16.90 uA (tt_27C_1v80) and 18.34 uA (ss_0C_1v70). The model's pulsed trips were 16.06 and 18.24 uA against the transistors' 16.40 and 17.84 uA.

The aim of 0.2 ns is met for equal pairs only. The near-trip pulse that follows a 64 uA one is where the model is furthest off. We have not found which term holds it back so long. The likely ones are the charge that the dropped unit gives back to `x` (about 35 fC over about 2 ns, stored within 0.1 ns, fitted on a held step and a 400 uA pulse but not on a 5 ns pulse of 64 uA), and at ss_0C_1v70 the near-trip pulse, which is only 0.10 uA above the model's own pulsed trip. Before the kick was added (commit a15c9bf, `signoff sim sweeps/model.toml model_pairs --corner tt_27C_1v80`, channel without the shaper) the same pair was 2.15 ns early in the model (6.09 against 8.24 ns), so the truth lies between the two laws of the kick, and the kick's store and release need a fit on a short pulse. At tt_27C_1v80 the transistors count a 32 uA pulse that starts 3.35 ns after a 320 uA one, because `x` comes back above V_M once the large pulse ends and the second pulse then fires again; from 3.5 to 8 ns every spacing counted 2 in a sweep of 0.5 ns steps on the channel without the shaper (an exploratory run, not recorded otherwise). The model does not do this and counts the pair from 5.79 ns. At ss_0C_1v70 the overload pair is within 0.25 ns, inside the 1 ns aim for recovery after an overload.

The delay with a 3 pF detector is within 0.03 ns and with 4 ns edges within 0.11 ns, the model early in both.

### Count loss with the refitted model, failed

Command: `make count-loss` at commit 5918b55 on 2026-12-25. Both corners stopped with an error and wrote no table. At tt_27C_1v80 a window of 8 pulses read 9, and at ss_0C_1v70 a count bit stood at 0.76 V when it was read. The record reads and resets the counter 12 ns after a window's last pulse has ended, but the model now carries the drawn shaper's T_low and T_high (10.5 to 13.8 ns each), so a fall held pending is served up to about 27 ns after its pulse and lands in the next window or at the read. The read must wait at least T_low + T_high after the last pulse before the record can be rerun. The count-loss law of the earlier entry below is therefore not confirmed with the corrected model.

### Count loss with the refitted model, without the shaper

Command: `make count-loss` at commit 66aa734 on 2026-12-25, with the shaper out of the channel and the model run with `shaper` = 0, about 13 min of CPU a corner. That commit still had the wider `pcas` diode of the load-cascode attempt, taken back afterwards; the record was not rerun. Each corner fits the model to its own block runs first, then bisects the equal-pair limit of the transistors and of the model, and runs Poisson trains of 2,000 pulses a point (20 to 40 uA) with pedestals of -3, 0 and +3 uA through the model and the RTL counter. tau is the transistors' limit.

| Corner | Transistors' pair limit (tau) | Model's pair limit | Largest gap to the paralysable law, 1 to 20 MHz | Largest gap, 50 and 100 MHz | Loss at 1 MHz, worst pedestal |
|---|---|---|---|---|---|
| tt_27C_1v80 | 6.628 ns | 6.628 ns | 0.7% | 3.9% | 0.95% (+3 uA) |
| ss_0C_1v70 | 6.874 ns | 6.922 ns | 0.8% (0 and +3 uA), 2.1% (-3 uA) | 3.9% | 2.25% (-3 uA) |

The channel follows the paralysable law m = n exp(-n tau), within 1% up to 20 MHz at both corners except at ss_0C_1v70 with a -3 uA pedestal, where 1.6 to 2.1% more are lost because the smallest pulses peak under the pulsed trip. The non-paralysable law lies up to 13% away at 100 MHz. At 50 and 100 MHz the counted fraction lies up to 3.9% from the paralysable law, where the earlier model gave 5.4%. 24 to 28 windows over each corner's runs read 15 and are left out of the counted fraction, with their pulses. The table is `build/model/count_loss.csv`, and `doc/count_loss.png` was redrawn from it (`scripts/plots.py build doc --only count_loss`).

### Delay against the transistors

Command: `signoff sim signoff/channel.toml model --corner tt_27C_1v80,ss_85C_1v70,ff_0C_1v90 -j 2` at commit c6e162e, and `signoff sim signoff/channel.toml model --corner ss_0C_1v70` and `--corner ff_85C_1v70` at commit b29468a, all on 2026-12-24. The model and its fit are the same at both commits. One corner took about 65 s of CPU (64 s for tt_27C_1v80 run by hand).

| Corner | Transistors, 32 uA | Model, 32 uA | Error, 32 uA (row, at most 0.7 ns) | Error, 20 uA | Error, 64 uA |
|---|---|---|---|---|---|
| tt_27C_1v80 | 2.197 ns | 2.214 ns | 0.018 ns | 0.184 ns | 0.007 ns |
| ss_85C_1v70 | 2.676 ns | 2.697 ns | 0.020 ns | 0.155 ns | 0.000 ns |
| ss_0C_1v70 | 2.676 ns | 2.619 ns | 0.057 ns | 0.234 ns | 0.026 ns |
| ff_0C_1v90 | 1.777 ns | 1.809 ns | 0.032 ns | 0.220 ns | 0.015 ns |
| ff_85C_1v70 | 2.152 ns | 2.193 ns | 0.041 ns | 0.276 ns | 0.013 ns |

| Corner | R_in | C_in | I_trip | Hysteresis | C_x | V_M | x at idle | Clamp knee | Upper, lower clamp slope | tau_gate |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 228.7 Ohm | 274 fF | 14.83 uA | 2.20 uA | 98.1 fF | 0.924 V | 1.105 V | 1.37 uA | 76, 52 mV | 0.256 ns |
| ss_85C_1v70 | 259.7 Ohm | 288 fF | 14.65 uA | 1.96 uA | 101.1 fF | 0.894 V | 1.119 V | 1.10 uA | 87, 61 mV | 0.318 ns |
| ss_0C_1v70 | 228.6 Ohm | 281 fF | 14.82 uA | 1.92 uA | 94.9 fF | 0.819 V | 1.019 V | 0.96 uA | 73, 47 mV | 0.373 ns |
| ff_0C_1v90 | 216.2 Ohm | 265 fF | 14.66 uA | 2.11 uA | 100.6 fF | 0.988 V | 1.125 V | 1.97 uA | 68, 48 mV | 0.201 ns |
| ff_85C_1v70 | 256.9 Ohm | 272 fF | 14.02 uA | 2.05 uA | 116.7 fF | 0.949 V | 1.112 V | 1.82 uA | 80, 64 mV | 0.229 ns |

The transistor delays agree with the `response` row of the README's CI run within 0.06 ns (the bench starts from the operating point and reads the counter RTL through d_cosim, where `response` ramps the supply and loads `hit_n` with the transistor counter). The fitted `c_x` comes out at 95 to 117 fF against the 71 fF that the extraction puts on `x` at idle. It lumps into one node whatever slows `x`, and we have not broken it down. The model is least accurate near the trip: at 20 uA it is 0.15 to 0.28 ns off, late at four corners and early at ss_0C_1v70.

At commit 8bb9b29 the upper clamp is written through the idle level of `x` instead of a knee current, which is the same law. `signoff sim signoff/channel.toml model --corner tt_27C_1v80,ss_0C_1v70 -j 2` on 2026-12-24 gave the same delays and errors as above to 0.0001 ns (2 min 5 s of CPU for both corners).

### Planted fault on the clamp

The fault `clamp_length_copied` enters the upper clamp with l=0.3 instead of 0.15 in the schematic and the layout script. Command: the patch applied by `patch -p1` to an archive of commit c6e162e, `make -B model layout`, then `signoff sim signoff/channel.toml response --corner tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70 -j 2` and `signoff sim signoff/channel.toml model --corner tt_27C_1v80,ss_85C_1v70 -j 2`, on 2026-12-24.

| Corner | `response` delay, fault | `response` delay, CI | `x` at idle, fault | `x` at idle, clean | `c_x`, fault | `c_x`, clean |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 4.13 ns | 2.18 ns | 1.406 V | 1.105 V | 103.5 fF | 98.1 fF |
| ss_85C_1v70 | 5.55 ns | 2.65 ns | 1.387 V | 1.119 V | 144.1 fF | 101.1 fF |
| ss_0C_1v70 | 3.78 ns | 2.62 ns | | | | |
| ff_0C_1v90 | 4.09 ns | 1.83 ns | | | | |
| ff_85C_1v70 | no fall of `hit_n` | 2.16 ns | | | | |

The response row (at most 5 ns) fails at ss_85C_1v70 and ff_85C_1v70. In the model bench `x` idles 0.27 to 0.30 V higher, so the charge term c_x (v_high - v_m) grows 2.8 times at tt_27C_1v80 and 3.1 times at ss_85C_1v70. The model still followed the transistors on the 32 uA pulse (4.09 against 4.24 ns at tt_27C_1v80, 5.37 against 5.74 ns at ss_85C_1v70), and the bench then stopped with an error because the transistors did not fire on the 20 uA pulse.

### Delay against amplitude

Command: `make model-amplitude` at commit c6e162e on 2026-12-24, which writes `build/model/amplitude.csv` for the datasheet.

| Amplitude | tt_27C_1v80, transistors | tt_27C_1v80, model | ss_0C_1v70, transistors | ss_0C_1v70, model |
|---|---|---|---|---|
| 20 uA | 2.745 ns | 2.930 ns | 3.713 ns | 3.479 ns |
| 24 uA | 2.409 ns | 2.494 ns | 3.074 ns | 2.956 ns |
| 32 uA | 2.197 ns | 2.214 ns | 2.676 ns | 2.619 ns |
| 48 uA | 2.039 ns | 2.039 ns | 2.412 ns | 2.412 ns |
| 64 uA | 1.943 ns | 1.937 ns | 2.276 ns | 2.303 ns |

The 48 uA pulse matches exactly because `hit_n` falls before the pulse's trailing edge, so up to that point it is the step the delay terms were fitted on. The other amplitudes are not fitted.

### Pulse pairs

Command: `make pulse-pair-model` (then named `pulse-pair`) at commit c6e162e on 2026-12-24 (4 min 52 s of CPU for both corners). Two 32 uA pulses run through the model fitted at the corner, their starts 4 to 12 ns apart in 0.1 ns steps, and the counter RTL is read after each pair. The transistors' limit comes from the same pair on the extracted channel, found by halving the spacing between 4 and 12 ns down to 0.01 ns, which assumes a single change from one count to two. Every pair read 1 or 2.

| Corner | Transistors | Model | Difference (aim at most 1 ns) |
|---|---|---|---|
| tt_27C_1v80 | 6.64 ns | 7.0 ns | 0.36 ns |
| ss_0C_1v70 | 6.88 ns | 7.0 ns | 0.13 ns |

The transistors' limits agree with the 6.65 and 6.9 ns given for the extracted channel in Design review of the channel (finding D4). The transistors' limit is the dead time tau of the count-loss laws below.

### Count loss against rate

Command: `make count-loss` at commit 81a282d on 2026-12-24, which writes `build/model/count_loss.csv` for the datasheet. Each point is a Poisson train of 2,000 pulses (fixed seeds) with amplitudes spread evenly from 20 to 40 uA, 2 ns edges and 5 ns at half maximum, on a constant pedestal, through the model fitted at that corner and the counter RTL through d_cosim. The counter is read and reset only in gaps of the train where the last pulse ended at least 12 ns before and the reset is over before the next one starts, after at least 8 pulses, so the reset hides no edge. A window that reads 15 is left out with its pulses and counted apart. The laws use tau from the transistors' pair limit at the corner (previous section; the count-loss run finds it again the same way and got the same figures). Each corner ran on one core for about 6.5 min of wall time.

The table gives the counted fraction, with the number of saturated windows in parentheses.

| Corner | Pedestal | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | -3 uA | 0.9960 | 0.9885 | 0.9670 | 0.9335 | 0.8775 | 0.7135 (3) | 0.5422 (10) |
| tt_27C_1v80 | 0 | 0.9955 | 0.9875 | 0.9720 | 0.9305 | 0.8690 | 0.7055 | 0.4860 (9) |
| tt_27C_1v80 | +3 uA | 0.9905 | 0.9850 | 0.9705 | 0.9250 | 0.8680 | 0.6890 | 0.4612 (5) |
| tt_27C_1v80 | paralysable law | 0.9934 | 0.9868 | 0.9673 | 0.9358 | 0.8756 | 0.7175 | 0.5148 |
| tt_27C_1v80 | non-paralysable law | 0.9934 | 0.9869 | 0.9679 | 0.9377 | 0.8828 | 0.7507 | 0.6009 |
| ss_0C_1v70 | -3 uA | 0.9690 | 0.9615 | 0.9395 | 0.9075 | 0.8540 | 0.6973 (2) | 0.5327 (9) |
| ss_0C_1v70 | 0 | 0.9955 | 0.9875 | 0.9715 | 0.9295 | 0.8670 | 0.7045 | 0.4842 (9) |
| ss_0C_1v70 | +3 uA | 0.9905 | 0.9850 | 0.9705 | 0.9245 | 0.8670 | 0.6865 | 0.4585 (5) |
| ss_0C_1v70 | paralysable law | 0.9931 | 0.9863 | 0.9662 | 0.9336 | 0.8715 | 0.7091 | 0.5028 |
| ss_0C_1v70 | non-paralysable law | 0.9932 | 0.9864 | 0.9668 | 0.9357 | 0.8791 | 0.7442 | 0.5926 |

We read the channel as paralysable. Below 10 MHz the two laws lie within 0.3% of each other, and above it the counted fraction follows the paralysable law, with the non-paralysable one 3.7 to 14% too high at 50 and 100 MHz. This is what pile-up of analog pulses should give, since a pulse that arrives while `x` is still below V_M extends the dead time. The aims are not all met:

- Up to 20 MHz the counted fraction is within 1% of the paralysable law, except at tt_27C_1v80 with +3 uA at 10 MHz (1.1% under) and at ss_0C_1v70 with -3 uA (1.8 to 2.7% under at every rate).
- At 50 and 100 MHz the gap is 0.4 to 5.4%. With 2,000 pulses and about 1,000 lost at 100 MHz, the statistical spread of one point is itself near 1.5%, and the windows left out for saturation are those with the densest pulses, so these points are biased.
- The loss at 1 MHz is 0.45% with no pedestal and 0.95% with +3 uA at both corners, under 1%. At ss_0C_1v70 with -3 uA it is 3.1%. There the smallest pulses reach only 17 uA above the pedestal, and the transistors' pulsed trip at this corner is 17.38 uA (`make extra-benches` above), so about the lowest 0.6 uA of the amplitude spread does not fire. This reading is derived from the table, not from a separate run.
- The model's own pair limit is 0.36 ns (tt_27C_1v80) and 0.13 ns (ss_0C_1v70) longer than the transistors' tau used in the laws, which accounts for part of the excess loss at high rates (at 100 MHz, exp(-n tau) falls from 0.515 to 0.497 at tt_27C_1v80 with the model's 7.0 ns).

At 10 MHz about 6% of Poisson gaps are shorter than the pair limit, so most of the loss there comes from the pulses' own overlap and not from the circuit.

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

The slow corner is ss_100C_1v60 and the fast one ff_n40C_1v95, which bound the channel's 1.7 to 1.9 V and 0 to 85 C. The clock is the fall of `hit_n` at 5 ns, shorter than the 6.65 ns (tt) and 6.9 ns (ss_0C_1v70) at which two pulses still count apart. In this run its high time was 0.72 ns, the figure first given for the time that `hit_n` spends above half supply between such a pair, and the clock pulse at the flip-flops came out 0.765 ns wide against a minimum of 0.530 ns for dfrtn_1 at the slow corner and 0.095 ns at the fast one. The pair run on the routed counter (Pulse pairs, below) measured 0.39 ns, and with that high time the clock pulse at the flip-flops is 0.095 ns short of the slow corner's minimum (listed). Note that above 90% of the supply the pulse is only 0.40 ns wide, and the Liberty minimum is stated at half supply.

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

## Trim procedure with its DAC checks

The procedure now reads the trips at codes -16 and +15 once, refuses a bracket wider than 0.7 uA, a slope outside 0.125 to 0.5 uA a code and a span outside 7.30 to 8.20 uA, and stops at six staircases a part. We reran the trim row at the two corners that bound it. Command: `signoff sim signoff/channel.toml trim --corner tt_27C_1v80,ss_0C_1v70 --samples 20 -j 2`, at commit 9d21998 on 2026-12-24, about 32 min of CPU. The later commits change no decision of the procedure.

| Corner | Held error | Trimmed error | Untrimmed error | Codes written | Staircases | DAC span | Slope |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | -0.15 to +0.15 uA | -0.15 to +0.15 uA | -1.1 to +1.0 uA | -4 to +3 | 5 to 6 | 7.6 to 8.0 uA | 0.245 to 0.259 uA |
| ss_0C_1v70 | +0.35 to +0.65 uA | -0.05 to +0.15 uA | -0.4 to +1.7 uA | -7 to 0 | 5 to 6 | 7.6 to 8.0 uA | 0.246 to 0.259 uA |

Every sample was written, none was flagged, and the held errors and codes are those of the README's trim table. Two samples at ff_85C_1v70 (`--samples 2`, same commit) read a span of 7.7 uA and held +0.25 to +0.35 uA.

The trip span is wider than the DAC's own 7.51 to 7.60 uA because the pulsed trip grows a little with the trip current.

## Dead trim bit

Command: `make trim-dead-bit`, at commit bb567e7 on 2026-12-25, about 1 min of CPU. The target ties t3 off in a scratch copy of the trim DAC under build/ and runs the trim bench without mismatch. Its two corners were run here as two `signoff sim` runs of one corner each, and `trim/replay.py` wrote the case from both run folders. Both parts were refused as a broken DAC, and their trim staircases are the known-answer case `tests/cases/trim_dead_bit_transistor.json`.

| Corner | Refusal | Staircases | What the procedure saw |
|---|---|---|---|
| tt_27C_1v80 | SpanOutOfRange | 5 | the trip at code -1 lay 2.4 uA below the one at code 0, so code -1 took three windows and the search ran out of readings. The span reading kept for the end found code -16 above 10.9 uA against the 10.2 uA that a healthy DAC gives |
| ff_0C_1v90 | SpanOutOfRange | 5 | codes 3 and 4 bracketed 16 uA, but the trip at code +15 lay below 18.2 uA against the 18.8 uA that a healthy DAC gives |

At commit b062335 the tt_27C_1v80 part was refused as ReadingBudgetExceeded after four staircases, the refusal that a noisy part gets. Before that repair the same copy was written as code 0 at +0.35 uA (tt_27C_1v80) and code 4 at +0.05 uA (ff_0C_1v90).

## Pulse pairs

Pairs of 32 uA pulses at threshold code 8 and trim code 0, their starts 6.50 to 7.00 ns apart in 10 ps steps. Each pair starts from the operating point with reset asserted, and the deck steps at 20 ps at most. Command: `make pulse-pair`, at commit c2191fd on 2026-12-24, about 17 min of CPU. The counter is the synthesised netlist of `make counter` (no routed netlist was available).

| Corner | Limit (smallest spacing that counts 2) | High time of `hit_n` at the limit, at half supply | Peak of `hit_n` between the falls | 10-90% rise of `hit_n` |
|---|---|---|---|---|
| tt_27C_1v80 | 6.54 ns | 0.37 ns | 0.94 of the supply | 0.28 ns |
| ss_0C_1v70 | 6.84 ns | 0.43 ns | 0.94 of the supply | 0.33 ns |

Every spacing read 1 or 2, and 0 before the first pulse. The count was 1 below the limit and 2 from the limit up, at both corners. The limit is the dead time tau of the count-loss record at each corner.

The flip-flop `sky130_fd_sc_hd__dfrtn_1` has a minimum high pulse width on `CLK_N` of 0.47 ns at the sharpest edge (0.01 ns) in the slow Liberty corner `ss_100C_1v60`, rising with the edge to about 0.8 ns at the measured edges. At the limit `hit_n` is high for 0.37 ns (tt) and 0.43 ns (ss_0C_1v70), below that width, although the transistor counter counted both pulses. The high time first exceeds 0.47 ns at 6.56 ns (1.06 ns) at tt and at 6.85 ns (0.64 ns) at ss_0C_1v70, and exceeds 0.8 ns at 6.56 ns and 6.86 ns.

The same target on the routed counter (clock tree and port buffers included), at commit 7d34031 on 2026-12-25, gave the same limits, 6.54 ns at tt_27C_1v80 and 6.84 ns at ss_0C_1v70, with every spacing reading 1 or 2 and 0 before the first pulse. At the limit `hit_n` was high for 0.39 ns (tt) and 0.44 ns (ss_0C_1v70) at half supply, and for 0.48 and 0.65 ns one 10 ps step wider. The counter's constraints now carry the 0.39 ns high time, and the `flow` bench reports the clock pulse width at the flip-flops 0.095 ns short of dfrtn_1's 0.530 ns minimum at the slow Liberty corner (`signoff sim signoff/channel.toml flow`, commit dfd133b). The Gray state moves one bit a count, so a flip-flop that a narrow clock leaves undecided can only give n or n+1, but no run shows what the real cell does there.

### Two summed sources, unequal and overload pairs

The runs above made each pair with one periodic source, which cut the first pulse's fall when the second began, so the two currents never added and the limits read about 0.1 ns short. The pair deck now sums two sources. It bisects a single pulse's trip first (9 steps), then each pair's limit between 3 and 12 ns to under 2 ps (15 runs a pair), with a 10 ps maximum step, on the extracted core and the routed counter clocked by the gain stage. The near-trip pulse is 0.5 uA above the least amplitude that counted. Command: `make pulse-pair`, at commit 7423379 on 2026-12-25, 60 runs a corner, about 25 min of CPU a corner, with the wider `pcas` diode of the load-cascode attempt, which was taken back afterwards and not rerun here.

| Pair | tt_27C_1v80 | ss_0C_1v70 |
|---|---|---|
| Pulsed trip of a single pulse | 16.42 uA | 17.80 uA |
| 32 then 32 uA | 6.624 ns | 6.851 ns |
| Near-trip then 64 uA | 6.280 ns | 6.662 ns |
| 64 uA then near-trip | 8.184 ns | 8.387 ns |
| 320 then 32 uA | 3.338 ns | 6.031 ns |
| Least high time of `hit_n` between two falls, over all runs | 0.055 ns | 0.183 ns |
| Least time between two falls of `hit_n`, over all runs | 2.34 ns | 2.63 ns |
| Runs whose count differs from the falls of `hit_n` at half supply | 11 of 60 | 7 of 60 |

The equal-pair limits agree with the 6.636 and 6.848 ns that two summed sources gave in the review of the complete channel. After a 320 uA pulse at tt_27C_1v80 the second pulse counts from 3.34 ns, because `x` comes back above V_M after the large pulse and fires again. Every count was 1 or 2. In 18 runs, all within 40 ps of a limit, `hit_n` crossed half supply twice but the counter counted once, because the narrow second pulse did not pass the clock tree. The falls 2.34 ns apart and the high times down to 0.055 ns are below the 3.50 ns and 0.53 ns that the routed counter needs at the slow Liberty corner, which is what the hit shaper is for (findings C1 and C2 in Design review of the channel, still open).

## Low threshold codes with a pedestal

Threshold codes 3 and 4 with a +3 uA pedestal that ramps with the supply, trim code 0, reset released 1.5 us after the ramp, then six 12 uA pulses 50 ns apart. Command: `make low-codes`, at commit c2191fd on 2026-12-24, 16.8 min of CPU. The counter is the synthesised netlist.

| Corner | Code 3, count of 6 | `hit_n` after the pulses, code 3 | Code 4, count of 6 | `hit_n` after the pulses, code 4 |
|---|---|---|---|---|
| tt_27C_1v80 | 3 | low (latched) | 6 | high |
| ss_0C_1v70 | 6 | high | 6 | high |
| ff_85C_1v70 | 1 | low (latched) | 6 | high |

The same target on the routed counter, at commit 7d34031 on 2026-12-25, gave the same six counts and levels.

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

The same target on the routed counter, at commit dfd133b on 2026-12-25, counted 0 before the train and 12 at every corner again, with the lowest level of `in` between 0.448 V (ff_0C_1v90) and 0.455 V (ss_85C_1v70).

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

The figures in this section are superseded by the `trim_hold_grid` row in CI and the section Trim hold grid in the trim bench.

Twenty mismatch samples of each of tt, ss and ff were trimmed at 27 C and 1.8 V by the procedure with its DAC checks, then held at their own corner and at each combination of 0 or 85 C and 1.7 or 1.9 V, against the row's limit of +-1 uA. Command: `make trim-hold-grid` (corners tt_27C_1v80, ss_0C_1v70 and ff_85C_1v70), at commit 0e8bb79 on 2026-12-25, 67 min of CPU.

| Process | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V | Codes | DAC span |
|---|---|---|---|---|---|---|
| tt | +0.35 to +0.65 uA | -0.35 to -0.05 uA | +0.05 to +0.45 uA | -0.55 to -0.25 uA | -4 to +3 | 7.6 to 8.0 uA |
| ss | +0.35 to +0.65 uA | -0.35 to -0.05 uA | +0.15 to +0.45 uA | -0.45 to -0.05 uA | -7 to 0 | 7.6 to 8.0 uA |
| ff | +0.55 to +0.75 uA | -0.35 to +0.15 uA | -0.05 to +0.65 uA | -0.95 to -0.55 uA | 0 to +8 | 7.5 to 8.0 uA |

All 60 samples were written within six staircases, none was flagged, and every held error is inside the limit. The worst is a fast part at 85 C and 1.9 V, -0.95 uA, 0.05 uA inside the limit; that combination is inside the specified range but is not a locked corner. The trip moves with the supply more than with temperature. The samples held at tt_27C_1v80 and ss_0C_1v70 read the same errors and codes as the trim row run above, so the two configurations draw the same mismatch.

## Trim hold grid in the trim bench

Since commit d85dffb the trim bench holds every trimmed sample at both supply ends at its corner's temperature, and the typical corner's samples at all four combinations, so the five corners together hold each process at every combination of 0 or 85 C and 1.7 or 1.9 V. The project row `trim_hold_grid` judges each of these values against the +-1 uA limit.

Before the fix. Command: `signoff sim signoff/channel.toml trim --corner ff_85C_1v70,ff_0C_1v90 --samples 20 -j 8` at commit d85dffb, before its `.ic` on the shaper's latches, on 2026-12-26, 172 min of CPU. Fast samples only.

| Process | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V |
|---|---|---|---|---|
| ff | +0.45 to +0.85 uA | -0.35 to +0.15 uA | -0.05 to +0.55 uA | -1.05 to -0.65 uA |

Sample 18 read -1.05 uA at 85 C and 1.9 V, outside the row. Sample 9 of ff_0C_1v90 was refused with a count of 1 before the first pulse at 0 C and 1.7 V, because the operating point had left the shaper's pending latch at its balance point (design failures), so the 0 C columns have 19 samples.

After the fix. Command: `signoff sim signoff/channel.toml trim --corner tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70 --samples 20 -j 8` on the circuits of commit af4a8bd (the clamp current copy and the half-size replica) on 2026-12-26, 308 min of CPU.

| Process | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V | Untrimmed | Codes |
|---|---|---|---|---|---|---|
| tt | +0.15 to +0.45 uA | -0.35 to -0.05 uA | +0.25 to +0.75 uA | -0.15 to +0.25 uA | -1.1 to +1.7 uA | -8 to +5 |
| ss | +0.15 to +0.45 uA | -0.35 to -0.05 uA | +0.25 to +0.65 uA | -0.05 to +0.35 uA | -0.4 to +2.4 uA | -10 to +2 |
| ff | +0.05 to +0.45 uA | -0.45 to +0.05 uA | +0.45 to +0.75 uA | -0.35 to +0.05 uA | -2.5 to +1.0 uA | -5 to +10 |

Every held value lies inside the row, the worst +0.75 uA at 85 C and 1.7 V on typical and fast parts. Every sample was written within six readings with a DAC span of 7.6 to 8.1 uA and no flag. One sample of ff_0C_1v90 was refused for a count that fell from 1 to 0 and back in its hold at 0 C and 1.7 V, so the fast 0 C columns have 19 samples. Nine reruns of that sample read it clean (+0.45 and -0.15 uA), and the bench now runs such a part once more. The untrimmed spread is wider than before the fix (tt -0.4 to +1.0 uA in CI at commit 09ef50a), mostly from the half-size replica.

With the clamp's drift taken out, the highest held values are at 85 C and 1.7 V, where the load cascodes sit 0.033 V inside triode at idle on fast parts (loop bench below) and put `loadmid` onto `x` as a pulse begins.

Blocks on the same circuits, on 2026-12-26 (`signoff sim signoff/channel.toml loop rin --corner ...` at all five corners, and `trip` at all five):

| Corner | Input resistance | Phase margin | Load cascode margin | Static trip, code 8 | Pulsed trip, code 8 | Pulsed minus static |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 232.6 Ohm | 53.1 deg | 0.166 V | 14.55 uA | 16.13 uA | 1.57 uA |
| ss_85C_1v70 | 251.3 Ohm | 54.2 deg | 0.044 V | 14.58 uA | 17.13 uA | 2.55 uA |
| ss_0C_1v70 | 219.4 Ohm | 53.9 deg | 0.225 V | 14.42 uA | 17.13 uA | 2.71 uA |
| ff_0C_1v90 | 237.1 Ohm | 56.6 deg | 0.224 V | 14.47 uA | 14.88 uA | 0.41 uA |
| ff_85C_1v70 | 283.4 Ohm | 58.7 deg | -0.033 V | 14.26 uA | 15.63 uA | 1.37 uA |

The input resistance rose by 1.3 to 2.7% at every corner, because the clamp current copy takes its own current from M1's idle current. The pulsed trips were found with 0.25 uA steps.

The schematic runs that chose the fix were scratch decks (not committed) of the core's block schematics with the extracted wiring of each net lumped to ground, the DACs and a 15 fF load on `raw_n`. Each pulsed trip was bisected to 0.02 uA with one pulse of 2 ns ramps and 3 ns top from the operating point. Moves of a fast part's pulsed trip from 27 C, 1.8 V:

| Circuit | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V | Pulsed trip at 27 C, 1.8 V |
|---|---|---|---|---|---|
| Before the fix | +0.45 uA | +0.10 uA | -0.22 uA | -0.83 uA | 15.19 uA |
| Clamp drain held at `vclh` by a flipped voltage follower, `pcas` diode of three fingers | -0.18 uA | -0.07 uA | +0.22 uA | -0.19 uA | 17.44 uA |
| Clamp current copy, two clamp widths, load stack removed | +0.14 uA | +0.01 uA | +0.15 uA | -0.04 uA | 15.05 uA |
| The same with the half-size replica (committed) | +0.21 uA | +0.01 uA | +0.07 uA | -0.23 uA | 15.05 uA |

## Channel power at the trimmed code

The train bench runs at trim code -1 since commit b4bd55f, and repeats the train on a +3 uA sinking pedestal. Power is the mean power into `vdd`, `vref`, `ibias` and `rst_n` over each train, with the count pins unloaded. Command: `signoff sim signoff/channel.toml train --corner tt_27C_1v80`, and `--at pedestal=-3u` for the sourcing pedestal, on 2026-12-26.

| Circuits | Code 0, no pedestal | Code -1, no pedestal | Code -1, +3 uA sinking | Code -1, -3 uA sourcing |
|---|---|---|---|---|
| Commit b4bd55f, before the fix | 0.7932 mW (CI, commit 09ef50a) | 0.8010 mW | 0.8049 mW | |
| Commit af4a8bd, half-size replica | | 0.7574 mW | 0.7614 mW | 0.7543 mW |
| Commit aeba587, clamp current copy into `x` | | 0.7603 mW | 0.7641 mW | 0.7570 mW |

The same run at all five corners counted 12 on both trains at every corner (0.613 to 0.936 mW, given for information).

## Input resistance on a pedestal

Since commit a4154ef the `rin` bench prints the input impedance at 10 MHz at idle and with 3 uA sourced into and sunk from `in`, each pedestal stepped in during the transient so that its operating point is checked against a settled state. Command: `signoff sim signoff/channel.toml rin --corner tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70`, on 2026-12-26. Each cell gives idle, -3 uA (sourced) and +3 uA (sunk).

| Circuits | tt_27C_1v80 | ss_85C_1v70 | ss_0C_1v70 | ff_0C_1v90 | ff_85C_1v70 |
|---|---|---|---|---|---|
| Commit a4154ef, copy into `in` | 232.6, 248.0, 221.2 Ohm | 251.3, 267.8, 239.1 Ohm | 219.4, 233.8, 208.7 Ohm | 237.1, 252.3, 225.9 Ohm | 283.4, 301.9, 270.1 Ohm |
| Commit aeba587, copy into `x` | 228.9, 243.5, 218.1 Ohm | 246.7, 262.2, 235.3 Ohm | 217.1, 231.0, 206.9 Ohm | 233.1, 247.4, 222.6 Ohm | 275.9, 292.6, 263.9 Ohm |

Positive trim codes at ff_85C_1v70, from a scratch copy of the bench (not committed) with the trim pins driven from parameters, `--at t2=1` for code +4 and so on:

| Circuits | Code +4 | Code +10 | Code +15 |
|---|---|---|---|
| Commit a4154ef | 288.7, 308.8, 273.8 Ohm | 298.1, 321.1, 280.6 Ohm | |
| Commit aeba587 | 280.6, 298.9, 267.1 Ohm | 289.1, 310.0, 273.3 Ohm | 296.7, 319.8, 279.0 Ohm |

Blocks on the circuits of commit aeba587, on 2026-12-26 (`signoff sim signoff/channel.toml response train loop trip channel` at all five corners, and `trim --samples 0` at all five). The pulsed trips were found with 0.25 uA steps, and the trim errors are without mismatch.

| Corner | Response | Train count, power | Phase margin | Load cascode margin | Static trip, code 8 | Pulsed trip, code 8 | Trimmed and held over the grid |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2.79 ns | 12, 0.7603 and 0.7641 mW | 53.0 deg | 0.166 V | 14.52 uA | 16.13 uA | +0.05 to +0.65 uA |
| ss_85C_1v70 | 3.40 ns | 12, 0.679 and 0.683 mW | 54.2 deg | 0.044 V | 14.55 uA | 17.13 uA | +0.15 to +0.45 uA |
| ss_0C_1v70 | 3.48 ns | 12, 0.615 and 0.618 mW | 53.9 deg | 0.225 V | 14.37 uA | 17.13 uA | -0.15 to +0.35 uA |
| ff_0C_1v90 | 2.33 ns | 12, 0.936 and 0.939 mW | 56.5 deg | 0.224 V | 14.40 uA | 14.88 uA | -0.25 to +0.25 uA |
| ff_85C_1v70 | 2.82 ns | 12, 0.789 and 0.791 mW | 58.7 deg | -0.033 V | 14.20 uA | 15.63 uA | -0.35 to +0.35 uA |

The pulsed trips are the same as on the circuits of commit af4a8bd, and the static trips lie 0.03 to 0.07 uA lower, so pulsed minus static is 0.48 to 2.76 uA (0.41 to 2.71 uA before). The function sequence counted 6 at every corner.

Readout retries. In the first clean-clone CI run of commit 0ac43bd, 19 of the 40 fast trim samples (ff_0C_1v90 samples 10, 13, 14, 16, 19 and 20, and 13 of ff_85C_1v70), every one started after 730 s of the trim bench's 1,136 s, read 1, 0, 1, 4 where 1, 2, 3, 4 were due in their first staircase and were run again by the bench, and each second run read clean. Reruns on 2026-12-26 that read clean: three copies of ff_85C_1v70 sample 2 side by side, samples 2, 3, 4, 5, 8, 9, 10 and 13 eight at a time (`benches/trim_bench.py` on the CI run's own header and netlist), and `signoff sim signoff/channel.toml trim --corner ff_85C_1v70 --samples 20 -j 8`. A second clean-clone CI run of the same commit ran no sample again and gave the same figures.

Sizings tried for margin at positive codes, in scratch runs on the block schematics (not committed): the phase margin from the `loop` bench at tt_27C_1v80 with the wiring of the drawn core lumped to ground, and the input resistance at ff_85C_1v70, code +10, -3 uA, on the schematic.

| M1 | Output diode `xno` | Phase margin | Input resistance |
|---|---|---|---|
| 22 by 0.25 um (commit aeba587) | 0.9 um | 53.02 deg | 304.4 Ohm |
| 16 by 0.25 um | 0.9 um | 57.25 deg | 320.1 Ohm |
| 16 by 0.25 um | 0.8 um | 53.07 deg | 301.4 Ohm |
| 11 by 0.25 um | 0.8 um | 58.56 deg | 324.4 Ohm |
| 15.8 by 0.18 um | 0.9 um | 57.39 deg | 330.2 Ohm |
| 15.8 by 0.18 um | 0.8 um | 53.21 deg | 310.8 Ohm |
| 15.8 by 0.18 um | 0.75 um | 51.07 deg | 300.9 Ohm |

## Hit shaper

The `shaper` bench drives the shaper alone from a copy of the gain stage's output inverter, with the bias block's schematic and a 9.4 fF load for the counter's clock input and its route. It runs 24 transients (a single fall, a 9 ns low, runts of swept height and width, pairs of falls 0.7 to 7 ns apart, pairs whose high time closes to nothing, three falls inside one served period) and a 100 MHz train of five falls. `greatest_period_ns` is the largest fall-to-fall time of `hit_n` over the pairs whose second fall was served from the pending flag, that is the period under back-to-back pending service. A runt may count 0 or 1 unless `raw_n` stays below a quarter of the supply for 0.2 ns (then 1) or above three quarters (then 0), and a pair whose high time closes counts 1 or 2 unless `raw_n` stays above three quarters of the supply for 0.2 ns (then 2). `fall_errors` counts the cases outside these counts and those whose `hit_n` did not rise again within 12 ns of the last event (the bench's `window`). A sample took 32 to 41 s of CPU on the schematic, above the 15 s aimed at.

Schematic, at commit 52a324b on 2026-12-25, before the circuit was sized for its drawn wiring. Command: `signoff sim signoff/hit_shaper.toml shaper --corner tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70 --schematic --samples 0 -j 2 --out build/signoff/shaper_schematic`.

| Corner | Least period | Greatest period | Least high | Least low | Delay | Supply, 100 MHz | Falls, `hit_n` / `raw_n` | Errors |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 5.65 ns | 5.77 ns | 3.01 ns | 2.64 ns | 0.245 ns | 20.9 uA | 40 / 46 | 0 |
| ss_85C_1v70 | 6.19 ns | 6.34 ns | 3.12 ns | 3.07 ns | 0.316 ns | 19.7 uA | 36 / 44 | 0 |
| ss_0C_1v70 | 6.51 ns | 6.66 ns | 3.32 ns | 3.19 ns | 0.327 ns | 18.6 uA | 36 / 43 | 0 |
| ff_0C_1v90 | 5.29 ns | 5.37 ns | 2.93 ns | 2.36 ns | 0.197 ns | 23.2 uA | 43 / 47 | 0 |
| ff_85C_1v70 | 5.09 ns | 5.18 ns | 2.71 ns | 2.37 ns | 0.234 ns | 21.7 uA | 40 / 45 | 0 |

On the schematic the least period holds its 4.5 ns at every corner, but the greatest period misses its 6.0 ns at both slow corners (6.34 and 6.66 ns), the added delay misses its 0.3 ns at both slow corners, and the supply current is about twice its 10 uA everywhere. About 1 ns of each period is logic delay, which grows by 0.4 ns from the fast to the slow corners, while the ramps follow the supply. The two always-on bias units draw 4 uA of the supply current.

Schematic with 20 mismatch samples at the two corners that bound the period, at commit 52a324b on 2026-12-25. Command: `signoff sim signoff/hit_shaper.toml shaper --corner ss_0C_1v70,ff_85C_1v70 --schematic --samples 20 -j 2 --out build/signoff/shaper_schematic_mc`.

| Corner | Least period | Greatest period | Least high | Least low | Delay | Supply | Errors |
|---|---|---|---|---|---|---|---|
| ss_0C_1v70 | 5.93 to 7.57 ns (sigma 0.42) | 6.07 to 7.70 ns | 3.21 to 3.45 ns | 2.68 to 4.17 ns | 0.320 to 0.335 ns | 18.5 to 18.9 uA | 0 to 1 |
| ff_85C_1v70 | 4.83 to 5.48 ns (sigma 0.17) | 4.90 to 5.55 ns | 2.54 to 2.92 ns | 2.11 to 2.61 ns | 0.230 to 0.239 ns | 20.9 to 22.9 uA | 0 |

The least period holds 4.5 ns in all 40 samples (4.83 ns at its lowest) and the least high time 1.2 ns (2.54 ns). At ss_0C_1v70 the low time spreads far more than the ready time (sigma 0.39 ns against 0.07 ns), so the mismatch of the low timer's switch and detector near the end of its ramp, where the switch passes `a` weakly, is the term to size next. In 3 of the 20 slow samples (6, 11 and 17) the pair 0.7 ns apart counted 1, because its second fall came before the hand-over had taken the first.

The first drawn shaper (layout of commit 42d6c9c, slots in netlist order, the schematic above) was about 2.6 times slower than its schematic. Its least period was 13.40 to 17.46 ns, its delay 0.380 to 0.639 ns and its supply current 25.6 to 40.5 uA over the five corners, and it made two or three count errors at each corner (the 100 MHz train lost falls, the pair 0.7 ns apart counted 1, and at ss_0C_1v70 a full-height runt of 0.24 ns was not served).

Drawn and extracted, layout of commit befa6ed (slots placed by annealing, timer units 1.5 um long, wider pending latch, arm and response stages, hand-over started from `f`), with 40 ns after the last event so that every pulse ends. Command: `signoff sim signoff/hit_shaper.toml shaper --corner tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70 --samples 0 --at window=40000 -j 3 --out build/signoff/shaper4_drawn`, on 2026-12-25. The cell is 62.5 x 14.9 um, with DRC clean and LVS matched (`signoff run signoff/hit_shaper.toml --only drc,lvs`).

| Corner | Least period | Greatest period | Least high | Least low | Delay | Supply, 100 MHz | Falls, `hit_n` / `raw_n` | Errors |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 6.89 ns | 7.08 ns | 3.94 ns | 2.92 ns | 0.451 ns | 57.4 uA | 33 / 43 | 1 |
| ss_85C_1v70 | 7.62 ns | 7.87 ns | 4.06 ns | 3.52 ns | 0.578 ns | 54.4 uA | 30 / 41 | 1 |
| ss_0C_1v70 | 8.40 ns | 8.67 ns | 4.56 ns | 3.78 ns | 0.610 ns | 52.6 uA | 30 / 41 | 1 |
| ff_0C_1v90 | 6.36 ns | 6.52 ns | 3.80 ns | 2.53 ns | 0.360 ns | 62.4 uA | 37 / 45 | 0 |
| ff_85C_1v70 | 6.08 ns | 6.24 ns | 3.44 ns | 2.60 ns | 0.430 ns | 57.8 uA | 34 / 43 | 0 |

The drawn shaper now serves the 100 MHz train in full at every corner, since the greatest period stays under 8.7 ns, and every runt, long low and triple counts as the pending rule allows. The one error at tt_27C_1v80 and at both slow corners is the pair 0.7 ns apart, which counts 1 because its second fall comes before the hand-over has cleared and re-armed the pending latch. The least period holds its 4.5 ns and the least high time its 1.2 ns with a wide margin. The greatest period misses its 6.0 ns at every corner (6.24 ns at ff_85C_1v70 up to 8.67 ns at ss_0C_1v70), the delay misses its 0.3 ns everywhere and its outer 0.5 ns at both slow corners, and the supply current is five to six times its 10 uA budget and far above the 20 uA that the channel's power row leaves. The signal nets carry 165 fF of wiring in all, and the timing nodes 21 fF of it.

An earlier layout of the same work (commit 6fefb35, before the arm and the low timer's switch were widened) counted every case correctly at all five corners without mismatch, with a greatest period of 6.28 to 9.17 ns. With 20 mismatch samples at ss_0C_1v70 it served a single fall twice in 8 samples and stretched the low time past 8.5 ns in two, which led to the present sizes.

With the bench's own window of 12 ns after the last event, ss_0C_1v70 counted three pairs as errors on the layout of commit 38cec99 (the pairs 0.7, 1.5 and 2.5 ns apart), because their second fall is served from the pending flag a period after the first and `hit_n` had not risen again by the end of the run. The drawn runs therefore use a 40 ns window.

Drawn and extracted with 20 mismatch samples at ss_0C_1v70, the corner of the greatest period, layout of commit befa6ed on 2026-12-25. Command: `signoff sim signoff/hit_shaper.toml shaper --corner ss_0C_1v70 --samples 20 --at window=40000 -j 3 --out build/signoff/shaper4_mc_ss`.

| Figure | Range over 20 samples |
|---|---|
| Least period | 8.05 to 10.21 ns (sigma 0.57 ns) |
| Greatest period | 8.31 to 10.45 ns |
| Least high | 4.39 to 4.95 ns |
| Least low | 3.47 to 5.44 ns |
| Delay | 0.601 to 0.628 ns |
| Supply, 100 MHz | 51.4 to 53.1 uA |
| Errors | 1 to 2 |

Every sample counts the pair 0.7 ns apart as 1, and sample 11 also serves only one of three falls 1.2 ns apart, where two are due. The low time still spreads four times as much as the high time, and in sample 17 the greatest period reaches 10.45 ns, which leaves that part little margin for the 100 MHz train.

The same with 20 mismatch samples at ff_85C_1v70, the corner of the least period. Command: `signoff sim signoff/hit_shaper.toml shaper --corner ff_85C_1v70 --samples 20 --at window=40000 -j 3 --out build/signoff/shaper4_mc_ff`. The least period was 5.78 to 6.43 ns (sigma 0.16 ns), so the locked row holds with 1.28 ns to spare, and the least high time 3.24 to 3.67 ns. The greatest period was 5.95 to 6.59 ns, the delay 0.422 to 0.439 ns and the supply current 57.1 to 58.6 uA. Ten of the 20 samples count the pair 0.7 ns apart as 1, the only error at this corner.

With its 12 ns window a sample of the bench took 41 s of CPU on the drawn shaper at tt_27C_1v80 (`signoff sim signoff/hit_shaper.toml shaper --corner tt_27C_1v80 --samples 0 --out build/signoff/shaper4_cpu`), so the 15 s aimed at for CI is not reached. With the inputs held, the drawn shaper takes 11.8 uA at tt_27C_1v80, nearly all of it in the two timer units.

Drawn as one NMOS and PMOS row pair around a single met1 channel (layout of commit 5628a2b), on the schematic of commit befa6ed, with the bench's own 12 ns window. Commands: `signoff sim signoff/hit_shaper.toml shaper --corner tt_27C_1v80 --samples 0 --out build/signoff/lay_tt`, and the same with `--corner ss_0C_1v70 --out build/signoff/lay_ss` and `--corner ff_85C_1v70 --out build/signoff/lay_ff`, on 2026-12-25. The cell is 37.4 x 10.9 um, with DRC clean and LVS matched (`signoff run signoff/hit_shaper.toml --only drc,lvs,pex`).

| Corner | Least period | Greatest period | Least high | Least low | Delay | Supply, 100 MHz | Falls, `hit_n` / `raw_n` | Errors |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 4.56 ns | 4.69 ns | 2.52 ns | 2.04 ns | 0.331 ns | 42.6 uA | 39 / 43 | 0 |
| ss_0C_1v70 | 5.70 ns | 5.89 ns | 2.95 ns | 2.74 ns | 0.447 ns | 39.3 uA | 32 / 42 | 1 |
| ff_85C_1v70 | 4.01 ns | 4.10 ns | 2.20 ns | 1.80 ns | 0.315 ns | 43.0 uA | 38 / 43 | 0 |

We count the wiring as every capacitor of build/extracted/hit_shaper.spice (`signoff extract signoff/hit_shaper.toml hit_shaper`) that has a terminal off vdd, vss, nbias and pbias, each capacitor once. The signal nets carry 38.9 fF by this count, against 124 fF on the slot layout of commit befa6ed. Counting every capacitor on a net, the timing nodes `a`, `b`, `da` and `db` carry 1.4, 1.7, 2.1 and 0.6 fF, and the response path `p`, `l_n`, `l`, `f` and `hit_n` 3.8, 2.7, 1.6, 2.9 and 4.5 fF.

- The only error is the pair 0.7 ns apart at ss_0C_1v70 (case 14), which counts 1.
- The timers now run on far less wiring with the units still 1.5 um long, so the least period at ff_85C_1v70 (4.01 ns) falls below its 4.5 ns, and at tt_27C_1v80 it keeps only 0.06 ns. The units must be lengthened again for this layout.
- The supply current fell by 15 uA at tt_27C_1v80 but is still four times its 10 uA.
- The layout script anneals the placement from four seeds and takes about 50 s.

The same script was run on two edited copies of the schematic, which were not kept. With every 1 um wide device at 0.42 um and the units at W = 4, L = 4 (`xua`) and W = 2, L = 4 (`xub`), the cell was 43.7 x 10.2 um with 41.2 fF of wiring, DRC clean and LVS matched. Without `xka1` and `xka2` it was 36.6 x 11.3 um with 38.1 fF, DRC clean and LVS matched.

## Hit shaper for the channel's power row

The runs in the section after this one were made with the shaper of commit befa6ed, which took the channel to 0.850 mW. The shaper was then resized for its row-pair drawing (timer units at 3.3 and 3 uA with L 2 and 4 um, `f` driving the timers and the hand-over, the ready timer's drain parked by two lvt followers, smaller detectors and response stages), and the counter lost its clock tree and port buffers, so that the shaper drives the four clock pins itself. The runs below are on that shaper, drawn (41.3 x 8.1 um, 384 um2, 38.6 fF of wiring on its signal nets summed from `build/extracted/hit_shaper.spice` by a scratch script) and extracted, at commit 488dc97 on 2026-12-25. DRC, LVS and pex were clean (`signoff run signoff/hit_shaper.toml --only drc,lvs,pex`).

### Shaper bench

Command: `signoff sim signoff/hit_shaper.toml shaper --corner tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70 --samples 0 -j 1 --out build/signoff/fin_sh`. The bench loads `hit_n` with 19.2 fF, the four clock pins (at most 7.74 fF over the kit's Liberty corners), the counter's own 6.5 fF of routed wire and 5 fF of route.

| Corner | Least period | Greatest period | Least high time | Least low time | Delay | Supply at 100 MHz | Count errors |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 6.30 ns | 6.40 ns | 2.58 ns | 3.72 ns | 0.60 ns | 34.9 uA | 1 |
| ss_85C_1v70 | 6.93 ns | 7.04 ns | 2.60 ns | 4.31 ns | 0.78 ns | 33.1 uA | 1 |
| ss_0C_1v70 | 7.41 ns | 7.56 ns | 2.89 ns | 4.52 ns | 0.83 ns | 32.2 uA | 1 |
| ff_0C_1v90 | 5.78 ns | 5.85 ns | 2.54 ns | 3.25 ns | 0.48 ns | 37.9 uA | 0 |
| ff_85C_1v70 | 5.63 ns | 5.71 ns | 2.33 ns | 3.30 ns | 0.56 ns | 35.0 uA | 1 |

Each count error is the pair of falls 0.7 ns apart (case 14), which counts 1.

With 20 mismatch samples (`signoff sim signoff/hit_shaper.toml shaper --corner ff_85C_1v70 --samples 20 -j 2 --out build/signoff/sh_mc2_ff85`, and the same at ss_0C_1v70):

| Figure | ff_85C_1v70 | ss_0C_1v70 |
|---|---|---|
| Least period | 5.26 to 5.91 ns (sigma 0.15 ns) | 6.80 to 8.10 ns (sigma 0.31 ns) |
| Greatest period | 5.34 to 5.98 ns | 6.94 to 8.23 ns |
| Least high time | 2.09 to 2.48 ns | 2.72 to 3.05 ns |
| Delay | 0.546 to 0.570 ns | 0.807 to 0.846 ns |
| Supply at 100 MHz | 34.6 to 35.4 uA | 32.0 to 32.6 uA |
| Count errors | 1 in every sample | 1 or 2 |

The locked 4.5 ns holds with 0.76 ns to spare at the fast corner, and the slowest period stays under the 10 ns of the 100 MHz train.

Before the low timer's switch was widened again (commit 928be37, switch at minimum and unit at 2.7 uA), the same runs gave 4.92 to 5.62 ns at ff_85C_1v70, but 6.50 to 9.74 ns at ss_0C_1v70 with up to 7 count errors, because the ramp on `a` bent over below the detector's threshold on some samples (design failures).

### Channel with the shaper and no clock tree

Commands: `signoff sim signoff/channel.toml train response --corner tt_27C_1v80 -j 1 --out build/signoff/fin_tt` and `signoff sim signoff/channel.toml response --corner ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70 --samples 0 -j 1 --out build/signoff/fin_resp`, at commit 488dc97, with the routed counter of that commit (no clock tree, no port buffers).

| Corner | Response delay | Fall of `hit_n`, 20 to 80 % | Rise of `hit_n`, 20 to 80 % |
|---|---|---|---|
| tt_27C_1v80 | 2.791 ns | 0.133 ns | 0.233 ns |
| ss_85C_1v70 | 3.460 ns | 0.171 ns | 0.255 ns |
| ss_0C_1v70 | 3.515 ns | 0.165 ns | 0.283 ns |
| ff_0C_1v90 | 2.340 ns | 0.109 ns | 0.212 ns |
| ff_85C_1v70 | 2.785 ns | 0.126 ns | 0.219 ns |

The 100 MHz train counted 12 and the channel drew 0.793 mW at tt_27C_1v80, against the 0.8 mW row. The constraints take `hit_n`'s input transition from the worst edges above (0.29 ns rising, 0.18 ns falling).

### Shaper search

Command: `make shaper-search` (tt_27C_1v80, ss_0C_1v70 and ff_0C_1v90, run as `signoff sim sweeps/recorded.toml pair --corner tt_27C_1v80,ss_0C_1v70,ff_0C_1v90 --at sweep=5 -j 3 --out build/signoff/shaper_search`) at commit a7a2071 on 2026-12-25, 43 min on three cores. The deck is the one described under Shaper search in the next section: the single pulse's trip, each pair's limit bisected to 2 ps or less with two summed sources and a 10 ps maximum step, then 11 spacings 2 ps apart across each limit, each count held to the shaper bench's rule. The same bisections are those of `make pulse-pair`, so the pair limits below are also the corrected pair figures with the shaper.

| Figure | tt_27C_1v80 | ss_0C_1v70 | ff_0C_1v90 |
|---|---|---|---|
| Pulsed trip of a single pulse | 16.335 uA | 17.539 uA | 15.089 uA |
| 32 then 32 uA | 6.624 ns | 6.833 ns | 6.440 ns |
| Near-trip then 64 uA | 6.486 ns | 6.848 ns | 6.121 ns |
| 64 uA then near-trip | 8.421 ns | 8.839 ns | 7.807 ns |
| 320 then 32 uA | 3.547 ns | 5.821 ns | 6.654 ns |
| Least high time of `hit_n` between two falls, over all runs | 2.566 ns | 2.880 ns | 2.531 ns |
| Least time between two falls of `hit_n`, over all runs | 6.273 ns | 7.392 ns | 5.782 ns |
| Runs, counting 1 and 2 | 104, 50 and 54 | 104, 48 and 56 | 104, 52 and 52 |
| Runs whose count may be 1 or 2 | 45 | 40 | 41 |
| Runs with two falls of `raw_n` at half supply and one count | 18 | 22 | 12 |
| Count errors | 0 | 0 | 0 |

Every pair counted as the shaper bench's rule allows, and every fall of `hit_n` was counted. The least high time and period of `hit_n` are the shaper's own, well above the 1.2 and 4.5 ns of the counter's constraints. The five errors that the shaper of commit befa6ed gave at ss_0C_1v70 (next section) did not recur. The near-trip pulse after 64 uA now counts 2 from 8.84 ns at ss_0C_1v70, against 9.34 ns before, because the new shaper's period is shorter.

### Count loss with the model's shaper, failed

Command: `make count-loss` at commit a7a2071 on 2026-12-25, with the model's shaper on and its T_low and T_high from the shaper's bench (3.72 and 2.58 ns at tt_27C_1v80). Both corners stopped at their first train (1 MHz, -3 uA pedestal) with "a window of 8 pulses read 9" and wrote no table. The same train, run alone at tt_27C_1v80 with `hit_n` saved (scratch deck from the run's own files, not committed), gave 1,992 falls of `hit_n` for 1,990 pulses, and two pulses of 23.9 and 20.1 uA (20.9 and 17.1 uA over the pedestal, just above the pulsed trip) each gave two falls, 7.7 and 5.8 ns apart. The second fall is a pending request served after the first period, so the model's gain stage fell a second time after such a pulse and its shaper took that as a new hit. With a 1 ns step instead of 4 ns the train gave 1,994 falls. The transistor shaper arms only after `raw_n` has been high for a while, and the model's shaper arms at once. Which of the two, the model's gain stage or its shaper, departs from the transistors was not found, so the count-loss record stands on the earlier run without the shaper, and the law is not confirmed with it. The cause was found later in the model's shaper, and the record was rerun (section Model shaper without regenerating latches).

### Pair limits of the model with its shaper

Command: `make pulse-pair-model` at commit a7a2071 on 2026-12-25, with the shaper placed in the transistor channel and the model's shaper on (T_low and T_high from the shaper's bench at the corner). Each limit is the least spacing at which the pair counts 2, bisected on the transistors and on the model.

| Pair at tt_27C_1v80 | Transistors | Model | Difference |
|---|---|---|---|
| 32 then 32 uA | 6.628 ns | 6.614 ns | -0.014 ns |
| Near-trip then 64 uA | 6.491 ns | 6.478 ns | -0.014 ns |
| 64 uA then near-trip | 8.535 ns | 10.627 ns | +2.09 ns |
| 320 then 32 uA | 3.552 ns | 5.705 ns | +2.15 ns |

The near-trip pulse is 0.5 uA above the transistors' pulsed trip, 16.31 uA. With a 3 pF detector the model's delay was 0.006 ns early, and with 4 ns edges 0.080 ns early. At ss_0C_1v70 the run stopped with an error: the model counted 64 uA followed by the near-trip pulse (18.07 uA) as 1 at every spacing from 2 to 16 ns, so its limit lies outside the bisection's range, where the transistors' lies at 9.34 ns (shaper search). The model follows the transistors within 0.2 ns for equal pairs and for a near-trip pulse before a large one, but not after a large pulse, where its recovery is too slow.

## Hit shaper in the channel

The drawn shaper is placed between the core's `raw_n` and the counter's `hit_n`, with 5 fF of estimated route on each side. The counter is routed with its clock at the waveform that the shaper's rows guarantee (4.5 ns period, 1.2 ns high time) and a clock tree of clkbuf_2. The runs below are on the extracted core and shaper and the routed counter, without mismatch, on 2026-12-25.

### Counter flow

Command: `make counter`, then `signoff sim signoff/channel.toml flow --out build/signoff/place_flow`, with the files of commit f5b0cf1. The routed counter has the 20 cells of synthesis, three clkbuf_2 in the clock tree and a clkdlybuf4s15_1 on each of the six other ports. The flow took 47 s on two cores.

| Figure | Slow Liberty corner (ss_100C_1v60) | Fast Liberty corner (ff_n40C_1v95) |
|---|---|---|
| Setup slack, 5% derate | 0.986 ns | 3.358 ns |
| Hold slack | 0.739 ns | 0.171 ns |
| Clock pulse width slack | 0.566 ns (0.559 ns required) | 1.075 ns (0.113 ns required) |
| Detailed-route and antenna violations | 0 and 0 | |

The constraints take the input transition of `hit_n` from the response runs below (0.25 ns rising, 0.09 ns falling). With the 0.2 ns of the other inputs on `hit_n` as well, the pulse width slack was 0.642 ns at the slow corner, and setup and hold were the same.

### Edges of hit_n at the counter

Command: `signoff sim signoff/channel.toml response --corner tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70 --samples 0 -j 1 --out build/signoff/place_response2`, at commit 05a5cf5. Edges are 20 to 80% of the supply at the counter's `hit_n` pin.

| Corner | Response delay | Delay to the flip-flops' clock pins | Fall of `hit_n` | Rise of `hit_n` |
|---|---|---|---|---|
| tt_27C_1v80 | 2.670 ns | 2.859 ns | 0.066 ns | 0.191 ns |
| ss_85C_1v70 | 3.315 ns | 3.571 ns | 0.089 ns | 0.237 ns |
| ss_0C_1v70 | 3.302 ns | 3.569 ns | 0.082 ns | 0.242 ns |
| ff_0C_1v90 | 2.234 ns | 2.384 ns | 0.057 ns | 0.164 ns |
| ff_85C_1v70 | 2.629 ns | 2.807 ns | 0.074 ns | 0.195 ns |

The response row holds at every corner with the shaper's delay in the path (3.315 ns at most, against 5 ns). The stretch of 3 ns at typical holds at 2.670 ns.

### Channel benches at the typical corner

Commands: `signoff sim signoff/channel.toml channel train --corner tt_27C_1v80 -j 2 --out build/signoff/place_channel_train` at commit f5b0cf1, `signoff sim signoff/channel.toml rin loop dac trim_dac trip overload pedestal --corner tt_27C_1v80 -j 1 --out build/signoff/place_others` at commit ab27af4, and `signoff sim signoff/channel.toml trim --corner tt_27C_1v80 --samples 0 --out build/signoff/place_trim` at commit 05a5cf5. The circuits are the same in all three commits.

| Bench | Figure | Value |
|---|---|---|
| `train` | count of 12 pulses at 100 MHz | 12 |
| `train` | channel power | 0.850 mW, over the 0.8 mW row |
| `channel` | counts (interleaved, inhibited, final) | 4, 4, 6 |
| `rin` | input resistance at 10 MHz | 228.7 Ohm |
| `loop` | least phase margin | 53.05 deg |
| `dac` | DNL, 20 samples | 0.019 to 0.093 LSB |
| `trim_dac` | step, ends | 0.245 uA, -3.949 and +3.633 uA |
| `trip` | static and pulsed trip, code 8 | 14.74 and 16.13 uA |
| `overload` | 320 then 32 uA, pulses on a +3 uA pedestal at code 15 | 2 and 2 |
| `pedestal` | count after start-up | 0 |
| `trim` | error after trim | -0.05 uA (code -1) |

Every row holds at typical except power. The drawn shaper draws about 57 uA at 100 MHz, which is the 0.05 mW over the row.

### Model with its shaper

Commands: `signoff sim signoff/channel.toml model --corner tt_27C_1v80 --out build/signoff/place_model` at commit ab27af4, and the same at ss_0C_1v70 (`--out build/signoff/place_model_ss`) at commit 9f28b2d, about 7 min each on one core. The bench runs the shaper's own bench at the corner on the extracted shaper and takes the model's `t_low` and `t_high` from its least low and least high time, which equal what the shaper's own configuration gave. `tau_shaper` is fitted to the time from `raw_n` to `hit_n` of the transistor channel on the 48 uA step.

| Figure | tt_27C_1v80, transistors | tt_27C_1v80, model | ss_0C_1v70, transistors | ss_0C_1v70, model |
|---|---|---|---|---|
| `t_low` and `t_high` from the shaper's bench | 2.917 and 3.936 ns | | 3.785 and 4.565 ns | |
| `raw_n` to `hit_n` on the step | 0.483 ns | 0.483 ns (`tau_shaper` 0.127 ns) | 0.656 ns | 0.656 ns (`tau_shaper` 0.146 ns) |
| Delay at 32 uA (the row) | 2.682 ns | 2.657 ns | 3.334 ns | 3.336 ns |
| Delay at 20 uA | 3.232 ns | 3.078 ns | 4.371 ns | 4.344 ns |
| Delay at 64 uA | 2.429 ns | 2.439 ns | 2.935 ns | 2.926 ns |
| Pulsed trip | 16.316 uA | 16.016 uA | 17.573 uA | 17.981 uA |

The delay error of the row is 0.025 ns at tt_27C_1v80 and 0.002 ns at ss_0C_1v70, against 0.7 ns. The model's own static trip and release on the ramp are within 0.005 uA of the transistors' at both corners.

### Shaper search

`make shaper-search` runs the pair deck through the whole channel with the shaper placed. It bisects a single pulse's trip (9 runs), then each pair's limit between 3 and 12 ns to 2 ps or less (15 runs a pair), then 11 spacings 2 ps apart centred on each limit, with two summed sources and a 10 ps maximum step. The pairs are 32 then 32 uA, a near-trip pulse (0.5 uA above the bisected trip) then 64 uA, 64 uA then the near-trip pulse, and 320 then 32 uA, 113 transients a corner. Each count is held to the falls of `raw_n` as the shaper's own bench judges them: a fall must be served when `raw_n` then stays under a quarter of the supply for 0.2 ns (the second one only after a gap above three quarters for 0.2 ns), and may be served when `raw_n` crosses a quarter or three quarters both ways. Every fall of `hit_n` must also be counted.

Command: `make shaper-search SEARCH_CORNERS=tt_27C_1v80,ss_0C_1v70`, at commit 7c22da3 on 2026-12-25, 41 min on two cores (80 min of CPU). ff_0C_1v90 was not run.

| Figure | tt_27C_1v80 | ss_0C_1v70 |
|---|---|---|
| Pulsed trip of a single pulse | 16.335 uA | 17.539 uA |
| 32 then 32 uA | 6.640 ns | 6.840 ns |
| Near-trip then 64 uA | 6.493 ns | 6.855 ns |
| 64 uA then near-trip | 8.546 ns | 9.342 ns |
| 320 then 32 uA | 3.565 ns | 5.829 ns |
| Least high time of `hit_n` between two falls, over all runs | 3.907 ns | 4.516 ns |
| Least time between two falls of `hit_n`, over all runs | 6.878 ns | 8.364 ns |
| Runs whose count may be 1 or 2 | 43 of 104 | 34 of 104 |
| Runs with two falls of `raw_n` at half supply and one count | 18 | 24 |
| Count errors | 0 | 5 |

Every count was 1 or 2, and every fall of `hit_n` was counted. Below each limit a pair counts 1, because the gain stage merges it into one fall of `raw_n`, and from the limit up it counts 2, so the count is 2 only for the pairs at or above their limit. The least high time and period of `hit_n` are the shaper's own (3.94 and 6.89 ns at tt_27C_1v80 on its bench), far above the 1.2 and 4.5 ns of the counter's constraints. The runs with two falls of `raw_n` and one count lie within 30 ps of a limit, where the second fall of `raw_n` is a runt in depth or in width.

The five errors at ss_0C_1v70 are 64 uA then the near-trip pulse, 9.336 to 9.341 ns apart. There `raw_n` fell a second time at 36.4 ns, stayed under a quarter of the supply for 0.2 ns after a clean gap, and `hit_n` fell only once, although the shaper's period had ended about 5 ns before. A scratch run of the same deck alone at 9.339 and 9.342 ns (not committed) did not trip on the second pulse at all, so the second pulse sits at the trip's edge at this spacing, and the case was not reproduced or explained.

The first run of the target at tt_27C_1v80 (commit ab27af4, before the pair bench had its own time-out) was stopped by signoff after 87 of the 113 transients. It held each count to the falls of `raw_n` through half supply and a quarter only, and read 9 errors (64 uA then the near-trip pulse 8.519 to 8.545 ns apart, and 320 then 32 uA at 3.562 ns), all of which the rerun with the shaper bench's rule allows as runts.

## Model shaper without regenerating latches

### Model bench fitted with the shaper off

Command: `signoff sim signoff/channel.toml model --corner tt_27C_1v80 --out build/signoff/mfit_tt` at commit f8e13c8 on 2026-12-25, on one core. Every fit but the shaper's delay now runs with the model's shaper off, and the shaper's delay is fitted last with it on. The fitted parameters and the row came out as before: delay error 0.0253 ns, the model's own trip and release 0.0027 uA under and 0.0042 uA over the transistors' 14.832 and 12.638 uA, `tau_shaper` 0.183 ns, pulsed trip 16.306 uA on the transistors and 16.016 uA on the model. The earlier session timed the same bench at about 4.5 min of wall time against about 7 min before the change; this run was not timed.

### The second fall of hit_n

The 1 MHz train with a -3 uA pedestal of the count-loss record, run alone through the model fitted at tt_27C_1v80 (the parameters of the run above) with every state of the model's shaper saved, in scratch decks built from the record's own code and not committed. With the model of commit 6486b74, 2,000 pulses gave 1,991 falls of the gain stage's output and 1,991 of `hit_n`, one of which came 5.7 ns after the first with the gain stage's output high, where the shaper's high and low latches had jumped to their other state within one 50 ps step. The cause and the three fixes tried are in the notes Design failures (model). With the model of commit f7a27b4, the 42 trains of the record at tt_27C_1v80 and ss_0C_1v70 on the same parameters ran without a window error, and the 2 MHz train with a -3 uA pedestal at ss_0C_1v70 gave a fall of `hit_n` for 1,943 of the 1,948 falls of the gain stage's output, with no fall of `hit_n` without a pulse.

### Count loss with the model's shaper

Command: `make count-loss` at commit f7a27b4 on 2026-12-25, about 26 min of wall time on two cores, beside `make pulse-pair-model`. Each corner fits the model to its own block runs, bisects the equal-pair limit of the transistors and of the model (the transistors' is tau), and runs Poisson trains of 2,000 pulses a point (20 to 40 uA) with pedestals of -3, 0 and +3 uA through the model, with its shaper, and the counter RTL. Every train ran; 28 windows at tt_27C_1v80 and 23 at ss_0C_1v70, all at 50 and 100 MHz, read 15 and were left out with their pulses.

| Figure | tt_27C_1v80 | ss_0C_1v70 |
|---|---|---|
| tau, the transistors' equal-pair limit | 6.628 ns | 6.860 ns |
| The model's equal-pair limit | 6.614 ns | 6.888 ns |
| Worst gap to the paralysable law, up to 20 MHz | 0.59% | 0.72% (2.57% with -3 uA) |
| Worst gap to the paralysable law, 50 and 100 MHz | 3.71% | 3.90% |
| Worst gap to the non-paralysable law | 12.3% | 12.9% |
| Loss at 1 MHz, worst pedestal | 0.90% (+3 uA) | 2.55% (-3 uA) |

The channel follows the paralysable law m = n exp(-n tau). At ss_0C_1v70 with a -3 uA pedestal it lies 1.9 to 2.6% under the law up to 20 MHz, because the smallest pulses peak near the pulsed trip (17.57 uA on the transistors, 17.36 uA on the model). At 100 MHz the counted fraction lies 3.7 and 3.9% under the law with +3 uA and 2.8% over it with -3 uA at tt_27C_1v80. The table is `build/model/count_loss.csv`, and the datasheet's plot is drawn from it.

### Pair limits of the model with its shaper

Command: `make pulse-pair-model` at commit f7a27b4 on 2026-12-25, about 26 min of wall time on two cores. The near-trip pulse is 0.5 uA above the transistors' pulsed trip.

| Pair | tt_27C_1v80, transistors | model | difference | ss_0C_1v70, transistors | model | difference |
|---|---|---|---|---|---|---|
| 32 then 32 uA | 6.628 ns | 6.614 ns | -0.014 ns | 6.860 ns | 6.888 ns | +0.027 ns |
| Near-trip then 64 uA | 6.491 ns | 6.478 ns | -0.014 ns | 6.867 ns | 6.772 ns | -0.096 ns |
| 64 uA then near-trip | 8.535 ns | 10.285 ns | +1.750 ns | 9.014 ns | 11.987 ns | +2.974 ns |
| 320 then 32 uA | 3.552 ns | 5.705 ns | +2.153 ns | 6.088 ns | 5.958 ns | -0.130 ns |
| Pulsed trip | 16.306 uA | 15.865 uA | | 17.573 uA | 17.358 uA | |
| Delay at 32 uA, 3 pF detector | 3.048 ns | 3.032 ns | -0.016 ns | 3.777 ns | 3.759 ns | -0.018 ns |
| Delay at 32 uA, 4 ns edges | 2.990 ns | 2.890 ns | -0.100 ns | 3.798 ns | 3.697 ns | -0.101 ns |

Every pair read 1 or 2. At ss_0C_1v70 the model now counts 64 uA then the near-trip pulse as 2 within the range, which it did not at commit a7a2071. After a large pulse the model stays late: in scratch runs at tt_27C_1v80 (not committed) its `x` peaked at 1.179 V after 64 uA where the transistors' peaked at 1.159 V, a larger `tau_store` lowered that peak, but bisected on the model alone with the same fit the pair's limit only moved from 10.285 ns to 10.053 ns at 3 ns and 9.212 ns at 8 ns, still 0.68 ns after the transistors' 8.535 ns, while 320 then 32 uA stayed at 5.705 to 5.739 ns. After 320 uA the model's `x` came back through V_M about 0.6 ns after the transistors', and its input node had fallen 88 mV under the pulse where the transistors' fell 66 mV: the model's common gate has one gm at every current, where the transistor's gm grows with its current. This stays listed as `model-pair-limits`.

