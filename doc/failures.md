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
- **Trim attempt 2: one sample of 100 at +1.15 uA.** With the load one unit short of the sink, the drawn core's shorter tracks at `x` and the two buffer inverters, the CI run of commit 8c24690 read -0.15 to +0.15 uA at tt_27C_1v80, +0.25 to +0.55 uA at ss_85C_1v70, +0.55 to +1.15 uA at ss_0C_1v70, -0.35 to +0.25 uA at ff_0C_1v90 and +0.25 to +0.95 uA at ff_85C_1v70 (20 samples each). The static trip hardly moves with supply, but the pulsed trip at tt rises 0.75 uA from 1.9 to 1.7 V, so the remaining drift is the dynamic term. Near V_M the node `x` is held only by the two clamps at about 0.5 uA each, which gives it a time constant of about 2 ns against a 3 ns pulse top. The row stays listed; attempt 3 should make `x` faster near V_M without moving the static trip, and the two tries above that raised the clamp currents show that this cannot come from the clamp replicas alone.
- **Trim attempt 3: every sample inside the limit.** Changed at commit 4c05f8d: the gain stage's n half is drawn straight under its p half, which cut the wiring of `y` and `z` from 10.5 and 11.8 fF to 7.3 and 9.2 fF; the first inverter and its replica have two fingers each; the upper clamp and its four replicas are twice as wide, so `x` idles nearer V_M; a stack of two load units in series (about 1 uA) re-centres the untrimmed trip, which the first three changes had lowered by about 0.5 uA; the load switch sits behind its cascode; and the column and tracks of `x` keep apart from the other nets. Commit 0896947 added the edge feedback from `hit_n` onto `x` (see the drawn-core notes for both). `signoff sim` of the `trim` bench with 20 samples per corner on commit 0896947 (2026-12-24) read -0.15 to +0.15 uA at tt_27C_1v80, +0.15 to +0.45 uA at ss_85C_1v70, +0.35 to +0.65 uA at ss_0C_1v70, -0.35 to +0.15 uA at ff_0C_1v90 and -0.05 to +0.65 uA at ff_85C_1v70, with no sample refused. The runs that led to these changes are in the notes Recorded runs, under benches without a row.
- **A broken t1 written beyond the residual bound.** On synthetic curves of equal steps with t1 dead or stuck and a DAC span of 7.75 or 8.0 uA, the procedure wrote 40 to 53 of 136 untrimmed offsets with no flag, one or two of them at 0.39 to 0.40 uA from the threshold. Their brackets (-1 to 0, -13 to -12, 7 to 8) step 0.75 uA where t1 and t0 turn off together and read 0.7 uA, inside the bracket check, and the span reads 0.5 uA short, inside its window. A fine reading places the trip only within 0.05 uA, so a trip read at 0.35 uA may lie at 0.40 uA. The written code now gets a second staircase on the grid moved by 0.05 uA when it reads more than 0.30 uA off, and is flagged `residual_unresolved` when no reading is left. No part written without a flag now lies beyond 0.30 uA, and 39 to 52 broken parts a case are still written within it.
- **A broken DAC binned with noisy parts.** A dead or stuck t0 or t1 was refused as `ReadingBudgetExceeded` at 14 to 29 of 136 offsets a case, the same refusal that healthy parts get when counts are lost. When the search runs out of readings, the two span readings kept for the end are now taken and every pair of codes read is judged against a healthy DAC, so these parts are refused as `DacStepOutOfRange` or `SpanOutOfRange`. Two to five parts a case with t1 broken at 7.75 and 8.0 uA are still refused for the budget, because every trip read before the budget ran out looks healthy. Of 16,320 healthy parts that lose 2% of counts, 16 are now refused as `DacStepOutOfRange` instead of `ReadingBudgetExceeded`, and the number refused is unchanged at 479.
- **Two lost counts can move a written trip.** With a different draw of the lost counts than the recorded seed, one healthy synthetic part of 16,320 was written 0.38 uA from the threshold: codes 7 and 8 both read 15.85 uA where the truth is 15.62 and 15.86 uA. The fit accepts two counts out of place, and the written code is chosen on the trips as read. This is open.

## Core, second pass

- **Input resistance of 324 Ohm at ff, 85 C, 1.7 V.** The pair's output device had only 0.22 V of source-drain voltage there, and at L 0.18 um its gds of 120 uS set most of the output conductance, so A0 fell to 3.85. The pair is now L 0.25 um with W 56 um and the mirror L 0.3 um, which brings the pair's gds to about 45 uS and leaves the output diode `xno` in charge of A0.
- **Load units at another drain voltage than their reference.** The load cascode (W 12, L 0.15 at 50 uA) and the reference cascode (W 10, L 0.5 at 10 uA) differed, and the units sat 0.15 V apart. Every PMOS copy now uses one cascode unit (W 1, L 0.15 at 2 uA), and the PMOS unit is W 4, L 4 so that it needs 0.21 V instead of 0.3 V. The load unit now matches the sink unit within 0.1%.
- **Cascode unit in triode at W 0.48.** At 4 uA/um the short cascode needed 0.25 to 0.36 V, more than it had. W 1 brings that to 0.12 to 0.17 V. At ff_85C_1v70 the load cascodes still sit at 0.10 V against 0.15 V at idle, which lowers the impedance at `x` but not the current, because the units keep 0.46 V.
- **Clamp-replica currents in triode at 1.7 V and 0 C.** `vclh` sits at 0.08 V and `vcll` 0.21 V below vdd there, and no strong-inversion source fits. Both replica currents now come from weak-inversion devices (W 20, L 1). The upper one still gives 1.7 uA instead of 1.94 uA at 0.08 V, which moves `vclh` by about 2 mV.
- **Slower bias after the wider PMOS unit.** `pbias` carries twice the gate area and settles to 1 mV only 1.3 us after the supply ramp. Every bench releases reset at 1.5 us.
- **Load switch that never conducted.** The first switched load unit used an NMOS gated by `hit_n`, and with its source at `x` near 1.1 V body effect kept it off. The static trip came out 1.6 uA low. The switch is a PMOS driven by a third inverter (`fire`).
- **Wide second inverter.** A second inverter three times the first loaded `y` enough to add 0.25 uA to the pulsed trip on slow parts. It is now a copy of the first.
- **Pulsed trip still about 1 uA above the static trip on slow parts.** The aim is 0.5 uA. The drift from 27 C and 1.8 V to 0 C and 1.7 V on a slow part fell from +1.3 uA to +0.25 uA. The rest comes from the first inverter's speed near V_M on slow parts and from the 25 um of cascode drain at `x`. It is listed as open.

## Benches, second pass

- **DC sweep stalled in the loop bench.** The sweep of the detector current through the trip spent minutes in gmin stepping at ss_0C_1v70. The static trip now comes from a 10 uA/us ramp once the bias has settled, and the counter is held in reset for the operating points.
- **Pulsed trip at code 0 read at the first step.** With the threshold at code 0 the channel fires near 0 uA, so a staircase from 0 uA told nothing. Those pulses now rise from a -4 uA base.

## Drawn core

- **Pulsed trip 3 uA higher once extracted.** The first drawing put 39 fF of wiring on `x` and 40 fF on `g`, against 5 fF estimated. A pulse must take the charge of `x` down to V_M, so at ss_0C_1v70 the pulsed trip at code 8 rose from 17.1 uA on the schematic to 20.1 uA extracted, and one trim sample at ss_0C_1v70 had its untrimmed trip above the coarse staircase. The plan's 35 fF for `x` was not held.
- **Long stubs and a wide drain at `x`.** Channel tracks were ordered only by position, so the stubs of `x` ran past those of the load cascode sources, and M1 had `x` on its outer strips. The tracks of `x` and `g` now sit next to their rows, M1 has `in` outside, and the weak-inversion devices moved to a row of their own. That cut the wiring to 30 fF on `x` and 35 fF on `g`, and the pulsed trip at ss_0C_1v70 to 19.1 uA.
- **Pulsed trip still high at every corner.** Extracted, the pulsed trip at code 8 sat +0.6 to +3.1 uA above 16 uA over the five corners, while the static trip sat within 0.75 uA. The load now has one unit fewer than the sink (48 uA against 50 uA), which sets the static trip 2 uA low and centres the pulsed trip.
- **One clamp replica instead of four.** We tried one upper-clamp replica, which halves the charge at `x`. The pulsed trip at ss_0C_1v70 fell by 2 uA, but at ff_85C_1v70 the static trip fell to 12.2 uA, because at L 0.15 the clamp at 0.9 V of drain voltage passes several times what its replica passes at 0.5 V. We went back to four replicas.
- **Counter lost counts at ff_85C_1v70 on the extracted core.** With Gear and a 0.25 ns step, a flip-flop whose data input had been high for 9 ns failed to capture on a clean `hit_n` edge, and the train read 0 or 9 depending on which nodes were saved. At 0.1 ns and at 50 ps it read 12. The train and channel decks now step at 50 ps, and `make half-step` runs them at 25 ps.
- **Code 0 trip below the trip bench's range.** With the lower load, the code 0 channel fires near -2 uA and releases 2 uA lower, so a ramp from -4 uA never saw `hit_n` rise. The code 0 ramp and staircase now start from -9 uA.
- **Probe lost in the extracted core.** The response deck read `xbias.vm`, which extraction flattens to `xbias_vm`. The deck names the flat net.
- **`hit_n` only dipped part way near the trip.** Extracted, pulses within 1 to 2 uA of the trip pulled `hit_n` down to somewhere between 1.4 and 0.6 V, so the trip depended on where the reader put its threshold, and in five of 20 trim samples at ff_0C_1v90 the counter read two edges for one pulse (staircases of 0.25 uA steps read by a scratch script on the extracted netlists of the CI run at commit bb01639). A weak inverter from `fire` back to `hit_n`, making a latch of the last two stages, changed nothing. Two more inverters after the matched pair now give `hit_n`, and the same staircases switch fully within one 0.25 uA step.
- **Twice the clamp replica current.** To speed `x` near V_M we doubled the current of both clamp replicas. The pulsed trip at tt fell by 0.5 uA at 1.7 and at 1.9 V alike, so its supply dependence stayed, and the spread over the corners grew (17.6 uA at ss_0C_1v70, 14.1 uA at ff_85C_1v70). We went back.
- **Double counts at ff_85C_1v70 after the gain stage moved.** With the gain stage's halves aligned, the column of `fire` ran 0.5 um beside the column of `x`, and 2.4 fF coupled them. As `fire` rose it kicked `x` back up, by an estimated 0.1 V (2.4 fF times 1.7 V over about 32 fF at `x`), so a pulse a few steps above the trip could cross V_M twice: 4 of 20 trim samples at ff_85C_1v70 read two counts for one pulse (`signoff sim` of `trim`, working tree before commit 4c05f8d). The column of `x` now keeps 4 um from the next and its tracks 0.5 um, which leaves 0.8 fF between `fire` and `x`. The load switch also moved between its unit and its cascode, so the swing of its own nodes reaches `x` only through the cascode (0.2 fF from `switchmid`, against 2.6 fF before). The rerun at ff_85C_1v70 read one count per pulse in all 20 samples.
- **Poly spacing in a shared switch diffusion.** Drawing the switch and its cascode as one diffusion put the contacts of two gates on different nets 0.2 um apart, and KLayout and Magic both flagged poly.2 and li.3. They are two diffusions again.
- **`hit_n` stalling near half supply on fast parts.** With the drawing of commit 4c05f8d, `make trim-hold-grid` refused one of five fast samples: at ff_0C_1v90 one pulse a few steps above the trip gave two counts. A replay of that sample (a scratch script around the trim bench that saves `x`, `fire` and `hit_n`) showed `x` crossing V_M, then being kicked back above it by about 8 mV as `y` and `fire` swung, while `hit_n` paused at 0.95 V and turned back up before it fell. With the bench's 0.25 ns step the counter read two edges; at 0.05 ns another pulse of the same staircase turned back by 0.4 V. A gate capacitance of about 1.8 fF from `hit_n` onto `x` (an nfet of 0.42 by 0.5 um with source and drain on `x`) now pushes `x` on once `hit_n` moves. In the replay no fall turned back, and the slowest fall from 1.6 to 0.3 V took 0.31 ns against 0.71 ns.

## Model

- **Model operating point was not a number.** The first model divided the ladder's level by the supply, and ngspice's source stepping takes the supply through zero, so every stepping method failed with NaN. The ladder now carries a level from 0 to 1 and only the output stage multiplies by the supply.
- **Negative input capacitance.** Read from the core's admittance at 10 MHz, the input capacitance came out at -2.4 pF, because the regulation loop makes the input inductive from 100 kHz up to about 1 GHz. The model bench takes R_in from the conductance at 10 MHz and the node's own capacitance at 3 GHz, where only the common-gate device's gm is left (0.27 pF at tt).
- **Long trains with collapsed pulses.** The first count-loss run lost 16% of the pulses at 1 MHz. The train's PWL times were printed with six digits, which at 2 ms is a 20 ns grid, so pulse corners merged. Times are now printed in ns with four decimals, and the same train lost 0.8%, one count for each of its 16 gaps under 7 ns.
- **Two Verilator counters in one deck crashed ngspice.** Two d_cosim instances of the counter's library, or of a copy of it, end in a segmentation fault. The count-loss run therefore reads one counter and resets it only in gaps of the train where no pulse is near, so the reset hides no edge.
- **Model tripped early on its own ramp.** The dropped load unit followed the ladder through a tanh 10 mV wide, a positive feedback of about 110 uA/V against the clamps' 44 uA/V near V_M, so the model folded over 0.43 to 0.59 uA below `i_trip` and kept only half the transistors' hysteresis. The bench copied the transistors' trip into the parameter, so nothing saw it. The unit now switches within 0.2 mV of x around V_M, and the trip and release are fitted on the model's own ramp.
- **Input fit with a negative gm.** Fitting gm, the amplifier's gain and pole and the node capacitance exactly to the admittance at 10 and 100 MHz gave gm = -0.36 mS at ss_0C_1v70, because one amplifier pole does not give both points exactly. gm and the node capacitance now come from 3 GHz and the amplifier's gain and pole from 1/A, which is linear in frequency, at 10 and 100 MHz, repeated until the two agree.
- **Gate delay that did not follow the slew of x.** A wider tanh in front of the linear ladder moved the gate delay on a 24 uA step only from 1.00 to 1.08 ns, against 1.35 ns on the transistors, because a linear lag delays a symmetric input by nearly the same time whatever its slope. The first section now integrates the overdrive of x past V_M, so a slow x drives it late.
- **No common-gate limit fitted on 160 and 240 uA pulses.** Without any limit, the model's x came back through V_M 0.1 to 0.2 ns after the transistors' on these pulses, so a limit could only make it later. On the transistors x returns 7.58, 7.75 and 8.33 ns after the threshold crossing at 160, 240 and 320 uA (ss_0C_1v70), so the limit acts only above about 250 uA. It is fitted on a 400 uA pulse.
- **Shaper timer stuck below its end.** The high-time timer discharged through a term weighted by one minus the latch level, and with the latch at 0.998 that term held the timer at 0.997, short of its threshold, so a pending fall was never served. The timers now charge and discharge on a sharp step of the latch level.
- **`above` is a keyword.** OpenVAF refused a function named `above`, which Verilog-AMS reserves as an event.
- **The model loaded twice in one process.** A second libngspice instance in the same test process refused the model's instance line. The tests share one instance, which loads the model once.
- **A near-trip pulse counted twice in the model.** With the shaper reading the gain stage's output at one level, a pulse barely above the trip let that output cross the level twice, and a 64 uA then near-trip pair read 3 at ss_0C_1v70. The model's shaper now reads it with hysteresis (below 0.3 to request, above 0.7 to arm).
- **A rebuilt model under a running bench.** `make model` wrote the library in place while a pair run had it loaded. The library is now written beside it and renamed over it, so a running bench keeps its copy.
- **Charge at x fitted on the pulsed trip.** Taking `c_x` from the pulsed trip put the model's pulsed trip on the transistors', but with the drawn shaper's 0.7 to 1 ns in the delay the gate fit pushed `c_x` down to 8 fF at ss_0C_1v70 and left 0.85 ns of error at 20 uA. Fitting the gate on `raw_n` instead could not reach the 24 uA step's delay, and then `c_x` could not reach the pulsed trip at all. `c_x` is fitted on the step's crossing of V_M again, the shaper's delay is a term of its own, and the pulsed trip is printed as a check (0.34 uA low at tt_27C_1v80, 0.40 uA high at ss_0C_1v70).
- **Overshoot of x not followed.** On the transistors `x` overshoots its idle level by 45 to 150 mV after a pulse and comes back over several ns, because the dropped load unit's drain charges up while it is off. A near-trip pulse after a 64 uA one then needed 8.2 ns (tt_27C_1v80) where the model counted it from 6.1 ns. The model now gives that charge back to `x` on release. One time constant does not follow the slow tail, so `tau_store` ends at its lower bound of 0.1 ns.
- **Count-loss windows shorter than the shaper's period.** The count-loss record reads and resets the counter 12 ns after a window's last pulse, which held while `hit_n` followed the gain stage. With the drawn shaper's T_low and T_high of 10.5 to 13.8 ns in the model, a pending fall is served after the read, so a window of 8 read 9 at tt_27C_1v80. The wait after the last pulse must cover T_low + T_high. The final shaper's period (6.3 ns at tt_27C_1v80, 7.4 ns at ss_0C_1v70) serves a pending fall well within the 12 ns wait, and the rerun at commit f7a27b4 read no window above its pulse count.
- **A near-trip pulse counted twice by the model.** With the shaper's final times in the model (3.72 and 2.58 ns), the count-loss record no longer had a window problem, but at 1 MHz with a -3 uA pedestal two pulses of 20.9 and 17.1 uA over the pedestal gave two falls of the model's `hit_n` each, and a window read 9 for 8 pulses. The model's gain stage falls a second time after such a pulse, and the model's shaper, which arms as soon as its input is high, serves that as a pending hit. It is not fixed, and the record is listed (recorded runs).
- **The second fall came from the shaper's latches, not the gain stage.** The note above guessed wrong. The same 1 MHz train with a -3 uA pedestal, rerun alone through the model fitted at tt_27C_1v80 with every state of its shaper saved (scratch deck on the run's own files, not committed; model of commit 6486b74), showed one fall of the gain stage's output for every pulse, and one extra fall of `hit_n` in 2,000 pulses, 5.7 ns after the first, with the gain stage's output high all along. Within one time step of 50 ps, the high-time latch and the low latch had both jumped to their other state with no input driving them: each latch regenerated with a 10 ps time constant through a tanh of gain 25, so at any step longer than about a picosecond its implicit equation has three roots, and ngspice's iteration took another one. Ending the clear of a served request on a state instead of a time gave five extra falls in the same train.
- **Shaper cells left part way.** Cells without positive feedback (set pulls up, clear pulls down, neither holds) have one root at any step, but a shallow fall of the gain stage's output then set a request only part way. Read at half its level, a request left at 0.43 set the low cell slowly, never reached its own clear, and made `hit_n` fall every 14.4 ns for 400 ns at ss_0C_1v70, so a window read 15. Read at 0.9 and 0.1 instead, requests left part way were lost: 340 of 2,000 pulses at ss_0C_1v70 with a -3 uA pedestal at 2 MHz made the gain stage's output fall and no `hit_n` fall. A slow regeneration of 20 ns added to the cells finished them, but up to 25 ns late, and a late hit landed after a read. The request is now set whole or not at all: the shaper reads `raw_n` as low below half its swing within 1 mV, as the transistor shaper's set stack switches near half supply, with ten times the set strength, and the cells are read past 0.9 and under 0.1 within 0.0002. In the same 2 MHz train 1,943 of the 1,948 falls of the gain stage's output gave a fall of `hit_n`, none came without a pulse, and all 42 trains of the count-loss record at tt_27C_1v80 and ss_0C_1v70 ran without a window error (scratch runs on the fitted parameters of each corner, commit f7a27b4).
- **Kick fit stopped at one corner.** With the `pcas` diode back at one finger, the step's overshoot of `x` at ff_0C_1v90 (0.076 V) lay beyond what the model's kick charge could give at one trial `tau_kick`, and the bisection of the charge stopped the whole model bench in CI. The charge now stops at its bound there, as `tau_kick` and `tau_store` already did, and the search over `tau_kick` goes on.

## Counter flow and benches

- **Inhibit sweep lost its reading.** The sweep deck freed each run's plot with `destroy all` right after `tran`, which also removed the vectors that the reading had just made in that plot, so ngspice reported `undecided` as missing. The plot is now freed at the end of each step, after the reading is classified.
- **No `round` in ngspice's control language.** The offset printed for each step was formed with `round`, which ngspice does not have. The deck uses `floor(x + 0.5)`.
- **Port buffers in the routed counter.** The stock flow buffers every port, so the routed counter has a clkdlybuf4s15_1 on `inhibit`, on `rst_n` and on each `count` pin, besides a tree of three clkbuf_8 on `hit_n`. No hold cell was added, because `inhibit` and `rst_n` are false paths. The transistor benches simulate these buffers, and the inhibit sweep's window sits about 0.25 ns before the `hit_n` fall at tt because of the delay on `inhibit`.

## Trim procedure and recorded runs

- **A dead trim bit left test as a good part.** With t3 of the trim DAC tied off, the transistor trim bench wrote code 0 at +0.35 uA at tt and code 4 at +0.05 uA at ff_0C_1v90, and exited 0. The procedure used the widest healthy step only to size its residual bound, so a bracket 2.4 uA wide passed, and a bracket away from the dead bit's carry looked healthy. The procedure now refuses a bracket wider than 0.7 uA (the 0.6 uA sign-bit step plus the order tolerance), refuses a slope outside 0.125 to 0.5 uA a code between codes at least three apart, reads the trips at codes -16 and +15 once and refuses a span outside 7.30 to 8.20 uA, and stops at six staircases a part. The same copy is now refused at both corners (`make trim-dead-bit`).
- **Flags did not reach the tester's record.** The end-of-range flag stayed inside the procedure's result. Every result and every refusal now goes to the tester through `log_result`, and the trim bench prints the flags, the span, the slope and the number of staircases as figures without a row.
- **The pulsed trip spans more than the DAC.** The trim DAC alone gives 7.51 to 7.60 uA from code -16 to +15, but the pulsed trip of the channel moves 7.5 to 8.0 uA over the same codes (20 samples each of tt, ss and ff in `make trim-hold-grid`). The span window was first centred on the DAC alone, which left 0.2 uA of margin on either side of the healthy parts. The window was kept at 7.75 +- 0.45 uA and its comment gives the measured spread, because a wider window would let a dead t1 (0.5 uA) through more often.
- **A dead t0 is not caught.** A dead 0.25 uA bit leaves steps of 0.5 and 0 uA and a span 0.25 uA short, both inside what a healthy part can read. It stays a listed miss in the tests. The trimmed error it leaves is within the residual bound of 0.35 uA.
- **Budget against a flat sign-bit window.** A synthetic DAC with a 0.6 uA sign-bit step and its trip exactly on the first fine amplitude needs a window move and a seventh staircase, so it is refused. The transistor parts used five or six staircases, and the case stays a listed miss.
- **Narrow high pulse on `hit_n` at the pair limit.** In `make pulse-pair`, the closest pair that counts 2 leaves `hit_n` high for 0.37 ns (tt_27C_1v80) and 0.43 ns (ss_0C_1v70) at half supply, while the counter's flip-flop needs 0.47 ns at its sharpest edge in the slow Liberty corner. The transistor counter counted both pulses, but the Liberty view gives no such guarantee, so the margin stands in the pending list. A spacing 20 ps wider at tt and 10 ps wider at ss_0C_1v70 gives more than 0.47 ns.

## Integration

- **A planted fault that voided a run instead of failing a row.** With the upper clamp's length copied from the first inverter, `hit_n` never fell at ff_85C_1v70, the response deck's measures found nothing, and signoff reported the run as giving no value rather than as a missed row. The deck now presets each crossing time to the end of its window, and the bench lists those measures as allowed to fail, so a channel that never fires reads as a 29 ns response and misses the row.
- **Clock high time taken from an estimate.** The counter's constraints first carried a 0.72 ns high time for `hit_n` between two pulses at the pair limit. The pair run on the routed counter measured 0.39 ns, and with that figure the clock pulse at the flip-flops is 0.095 ns short of the slow corner's minimum. The constraints carry the measured figure, and the shortfall is listed.
- **Two pair targets with one name.** The model's pair comparison and the transistors' pair run were both written as `make pulse-pair`. The model's is `make pulse-pair-model`.
- **Cell lists copied into every sweep.** The routed counter added two kit cells, and the sweep configurations that kept their own copies of the channel's cell list no longer matched it. The kit cells and the channel's blocks are now each in one file, which the sign-off and sweep configurations include.

## Load cascodes

- **Load cascodes in triode at ff, 85 C, 1.7 V, attempt 1.** The `pcas` diode (one finger, W=3 L=4 at 2 uA) holds the PMOS unit drains 0.33 to 0.5 V below vdd, and with `x` idling 0.2 V above V_M the load cascodes sit 0.034 V inside triode there, which puts the 92 fF of `loadmid` onto `x` as a pulse begins. Widening the diode to three fingers of 3 um lifted `pcas` and every unit drain by about 0.08 V, and the cascodes kept 0.046 V at that corner and the load units 0.063 V at ss_0C_1v70. It also lowered the fast hot corner's pulsed trip by 0.5 uA and raised the slow cold one's by 0.25 uA, and trimmed fast parts held at 85 C and 1.9 V then read -1.15 to -0.75 uA, outside the +-1 uA row (20 samples, recorded runs). The diode is back at one finger, and the margin stays listed.
- **Load cascodes in triode at ff, 85 C, 1.7 V, attempt 2.** Two fingers of 3 um in the `pcas` diode gave the cascodes 0.018 V there and left the load units 0.086 V at ss_0C_1v70, but trimmed fast parts held at 85 C and 1.9 V read -1.05 to -0.65 uA, three of 20 outside the +-1 uA row (recorded runs). The cause is that of attempt 1. Held at 85 C and 1.9 V, a fast part's static trip lies 0.76 uA below the trim point's, because the upper clamp has V_M across it and, through drain-induced barrier lowering at L = 0.15 um, passes 1.5 to 2.4 uA at V_M where its replica units pass 0.5 uA. The cascodes' thin margin there (0.05 V) makes up part of this through the charge of `loadmid`. `pcas` follows vdd and `x` follows V_M, so any diode wide enough for 1.7 V raises the margin at 1.9 V as much and takes that part away. The diode is back at one finger. The clamp's drift has to come down before the margin can be given. With the clamp's drain held at vclh in a scratch deck, the static trip moved only -0.18 to +0.21 uA over the hold grid, but `x` idled up to 0.08 V higher at ff, 85 C, 1.7 V, which the cascodes would then have to find as well. Longer clamps cut the drift the same way but leave vclh no room at ss_0C_1v70 (9 mV at L = 0.25 um).

## Counter clock

- **No floor under the counter's clock.** The gain stage's output could fall twice 3.08 ns apart (a small pulse that barely trips, then a large one, at ss_0C_1v70) and, at the pair limit, stay high between the falls for a time that closes smoothly to zero. The flip-flops need 3.50 ns and 0.53 ns at the slow Liberty corner. A hit shaper was designed and drawn to sit between the gain stage and the counter, with the counter's constraints written at its guaranteed period and high time. Drawn, it draws 52 to 62 uA at 100 MHz, which would put the channel over its power row, so it is not yet placed, and the counter is still clocked by the gain stage (section Hit shaper below, and the pending list).
- **Clock tree on the shaper's clock.** With the counter clocked at the shaper's 4.5 ns period, a clock tree of clkbuf_2 in place of clkbuf_8 saved 0.011 mW of the channel's power at typical, room that the shaper needed. Clocked by the gain stage, the same tree narrowed the clock pulse at the flip-flops by a further 0.06 ns, so the tree stays clkbuf_8 until the shaper is placed.
- **Clock tree and port buffers switching at the hit rate.** Once the shaper was placed, the routed counter still held three clkbuf_2 on `hit_n` and a clkdlybuf4s15_1 on each of its six other ports. In a scratch deck of the routed counter alone at 100 MHz (tt_27C_1v80, not committed) the counter drew 20.9 uA with them and 12.9 uA with `hit_n` on the four clock pins and no port buffers, against about 2 uA more in the shaper's output stage for the clock pins' load. The flow now leaves out the clock tree step and the port buffers. The pulse-width slack at the slow Liberty corner fell from 0.566 to 0.33 ns, because the clock pins now see the shaper's own edges.
- **Pair limits read from a clipped pulse.** The pair deck made its two pulses with one periodic source whose period was shorter than the pulse, so ngspice cut the first pulse's fall when the second began and the two currents never added. The limits it recorded were about 0.1 ns short. The deck now sums two sources, and the limits and everything taken from them were rerun.
- **Counter simulated without its wiring.** The transistor benches ran the routed counter's cells with no routed capacitance. `scripts/counter_spice.py` now adds each net's total capacitance from the flow's SPEF (1 to 9 fF a net).

## Hit shaper

- **Timing node driven below ground.** The first low timer switched its pbias unit on and off at the unit's source. Each time the switch closed, the unit's channel formed and took its charge partly from the timing node, which fell to -0.6 V before the ramp began, so the low time depended on the unit's channel charge. The units now run all the time and are steered into the timing node or away from it, so their drains stay near the node they feed and neither the timing node nor pbias and nbias are kicked.
- **One unit for both timers.** Steering a single unit first into the low timer and then into the ready timer put the low timer's end level on the unit's drain into the ready timer's node at each hand-over, 0.6 V of a 0.9 V swing. Each timer has its own unit.
- **Ready stuck half way.** The ready timer's unit is steered off at ready, and near the detector's threshold this formed a loop that settled with `ready` at 0.8 V, which also slowed the output latch's set. A keeper gated by `ready` pulls `b` on down once the detector starts to move.
- **Low timer's switch closing on slow cold parts.** The NMOS switch from the pbias unit could not pass `a` above 0.7 V at ss_0C_1v70, where body effect raised its threshold, and the ramp bent over. The switches into `a` and `b` are nfet_01v8_lvt.
- **Pending fall lost in the hand-over, and a ready time of nothing.** The clear of the pending latch first lasted until `ready` fell, and the ready timer's precharge waited for `p` to clear. A fall during that window set `p` again, which stopped the precharge, so the clear went on and wiped the new fall, and in the worst case `b` was never set and the next high time collapsed. A taken latch now ends the clear as soon as `p` has fallen and gates the precharge, which then always runs to its end.
- **A runt served twice.** Keeping the arm of a fall during the clear let a raw_n that hovered at mid level set the pending latch again after its own service, two falls of `hit_n` for one of `raw_n`. The arm is cleared by `p` alone again. A raw_n that sits at mid level for nanoseconds is not an output the gain stage gives.
- **Runts that were steps.** The bench's runts were first pulses with a top of zero, which ngspice reads as a top lasting the whole run, so `raw_n` sat at mid level. The narrowest top is now 1 ps.
- **Fall counts off by rounding.** The counts are a mean of booleans times the number of steps, which carried rounding error, so a count of one compared unequal to a count of one. The counts are rounded with `floor(x + 0.5)`.
- **Wiring of the drawn shaper.** Drawn with the core's channel router, every signal net of the shaper carried 7 to 20 fF of wiring, against 2 to 4 fF of device capacitance, because each net ran through its own track in every channel it touched and a met3 column across all of them. The extracted shaper held `hit_n` low for 8 to 12 ns, and the pending fall of a pair was lost behind a slow hand-over. Paired slots (one poly line for an NMOS and PMOS pair, drains joined by a met1 strap) keep most nets in one channel, but a net that reaches both rows and a gate still runs in three channels joined by a column, and each signal net carries 1 to 10 fF.
- **Placement in netlist order.** The slots first stood in netlist order, so `t_n`, `ready`, `hit` and `hit_n` ran 33 to 54 um. Annealing the order on the span of the nets, weighted towards the timing nodes, the response path and the hand-over, shortened these tracks, but the summed wiring of the signal nets fell only from 165 to 142 fF, because most of a net's capacitance is its stubs, channels and column and not its length. Putting the supply tracks next to the rows raised the sum to 161 fF and was dropped. The wider devices of the present schematic bring it back to 165 fF.
- **Timers sized on the schematic.** The timers have no capacitor of their own, and on the drawn shaper `a` and `b` with the units' drains together carry about 21 fF of wiring, so both times grew about 2.5 times. The units are now 1.5 um long instead of the core's 4 um, which holds the drawn period under 8.7 ns at ss_0C_1v70 without mismatch. Their ratio to the core's units now depends on the length, and together they draw about 12 uA instead of 4 uA.
- **A runt lost on slow parts.** On the drawn shaper at ss_0C_1v70 a full-height runt of 0.24 ns raised `p`, but `p_n` had not fallen when `raw_n` rose again, so the clear stack pulled `p` back down and the runt was never served. A wider clear stack, tried for a quicker hand-over, made this worse. The NAND that drives `p_n` is now 1.5 um wide and the clear stack stays at minimum, so the set wins.
- **A close pair lost behind the hand-over.** A second fall 0.7 ns after the first found the pending latch still set, because its clear began only once `hit` rose, three stages after the output latch. The arm then fell again with `raw_n` and took the second set away. The clear now starts from `f`, which is already past the metastability filter, and the last three stages of the response are wider for the drawn load on `hit_n`. This served the pair at every corner without mismatch, but the wider arm below took the margin back. The pair counts 1 again at tt_27C_1v80 and at both slow corners, in every mismatch sample at ss_0C_1v70 and in half of them at ff_85C_1v70 (see the recorded runs).
- **A single fall served twice.** With the clear started from `f`, the clear reached `p_n` before the disarm (`arm` down, then `arm_n` up through two PMOS in series) had finished on 8 of 20 mismatch samples at ss_0C_1v70. The set stack, still armed while `raw_n` stayed low, set `p` again, and one fall of `raw_n` gave two pulses of `hit_n`. The disarm devices are now wider. Widening the PMOS on `arm` alone slowed the rise of `arm` after a re-arm, so every pair whose second fall came 0.4 ns after `raw_n` rose counted 1, and the pull-up of `arm` is widened with it.
- **Low time on slow cold parts with mismatch.** At the units' higher current the minimum switch into `a` needed more overdrive, so the ramp bent over below the detector's threshold on some mismatch samples at ss_0C_1v70, and the low time reached 8.8 ns. The switch is now 1.5 um wide.
- **Supply current of the drawn shaper.** Nearly every signal net switches once per served fall, so at 100 MHz the drawn shaper draws 51 to 60 uA, of which about 12 uA is the two timer units. The 20 uA left for the shaper allows about 90 fF of switched capacitance, devices and wiring together, and the schematic's devices alone come close to that. The row cannot be met by the layout alone. It needs logic with fewer nets or a shaper drawn with its nets in li1 and met1 inside the rows.
- **A slow shaper voided the bench's run.** On the drawn shaper `hit_n` was still low at the end of the 12 ns window, the measure of its rise found nothing, and signoff dropped the whole run. The rise is now preset to the end of the run and listed as allowed to fail, so such a fall adds no low time and counts as an error, and the run still prints every figure.
- **Poly pads on neighbouring tracks.** In the row-pair layout an npc square around each poly pad left corner gaps under npc's 0.27 um spacing (npc.2) between pads on neighbouring tracks, and the sizing that merges the implants does not close a corner gap. Pads that close now get an npc filler between them.
- **Outer tracks too close to the rows.** Moving both outer tracks to 0.28 um from the diffusion broke licon.9 with psdm.5a, a poly licon 0.235 um from p-diffusion, on the PMOS side. The NMOS side keeps 0.28 um and the PMOS side 0.32 um.
- **PMOS implant at several heights.** Once each PMOS island was lowered onto the tracks below it, psdm around islands at different heights left steps and slivers under its 0.38 um width and spacing (psdm.1, psdm.2). One psdm block now covers the PMOS row.
- **Tracks in met2 or spread apart.** Tracks in met2 over met1 landings raised the wiring from 43.8 to 46.0 fF, because the via stacks and the 0.40 um pitch cost more than met2 saves. Spreading long neighbouring tracks over two spare tracks took 1.7 fF of coupling off but added 3.2 fF, and a wider pitch also added more than it took off, because every gate line crosses the whole channel in poly. The tracks stay in met1 at the least pitch, 0.14 um wide between landings, and the placement weighs the channel's density.
- **Series pairs placed apart.** With the partners of each gate column fixed in netlist order, the annealing left `xrb1` and `xrb2` 23 um apart, and their middle node alone carried 6 fF. The placement now exchanges partners between columns and weighs such a node three times, so every node between just two devices in series now lies in a shared diffusion.
- **Row-pair shaper.** Drawn as one NMOS and PMOS row pair with its nets in li1 and a met1 channel, the shaper's signal nets carry 39 fF instead of 124 fF, and it draws 42.6 uA at tt_27C_1v80 instead of 57.4 uA (recorded runs, layout of commit 5628a2b). That is still above the row, so the schematic's own current has to come down as well.
- **Supply current of the row-pair shaper.** With 39 fF of wiring the shaper still drew 42.6 uA at 100 MHz, and placed in the channel it took the train to 0.850 mW (the shaper of commit befa6ed). Its timer units, shortened to 1.5 um, drew 12 uA all the time, the hit inverter added a net that switched with every fall, and the response and pending stages were sized for the old wiring. The units are back at L 2 and 4 um, f drives the timers and the hand-over, and the detectors and response stages are smaller. Drawn, the shaper now draws about 35 uA into the four clock pins at tt_27C_1v80, and the channel 0.79 mW (recorded runs).
- **Ready ramp waiting for its switch.** With `db` parked at vdd, the NMOS switch into `b` passed nothing until the unit had pulled `db` down by one threshold, about 1 ns at tt_27C_1v80 that moved with the process, and the rise of `hit_n` lifted `b` 0.15 V above vdd through the precharge device's gate. A pair of PMOS switches, which need no parking, was tried first: with body effect they stopped conducting near the detector's threshold at ss_0C_1v70 and `ready` never came. A PMOS parking `db` at a level from an lvt follower at vdd turned off at ss_0C_1v70, so `db` fell to 0 V and dumped `b` at the start of the ramp. Two lvt followers from vdd, gated by `f` and by `ready`, now hold `db` where the switch holds it, and the precharge device gated by `hit_n` sits at the vdd end of the stack.
- **Timers estimated with lumped wiring.** With 1.2 fF on every net the schematic gave a period of 5.8 ns at tt_27C_1v80, and drawn the same sizes gave 7.4 to 8.1 ns, because `rst_n`, `ready` and `f` carry 4 to 7 fF of drawn wiring and the minimum detectors switch slowly into it. The units were raised to 3.3 and 3 uA instead.
- **Narrow units at half length.** A pbias unit of W 2.2 and L 2 gave 2.7 uA instead of 2.2 uA, and an nbias unit of W 1.05 and L 2 gave 1.6 to 1.8 uA instead of 2.1 uA, which stretched the high time to 5.5 ns at ss_0C_1v70. The nbias unit is back at L 4 um. The pbias unit keeps L 2 um, which halves its drain on `a`, at 3.3 uA.
- **Two unit fingers placed apart.** A unit drawn as two fingers about one drain was meant to halve the drain on `da`, but the placement put the fingers apart and `da` carried 3.6 fF of wiring. The units are single fingers.
- **Runts lost with a narrower pending set.** With the set stack of `p` and the NAND driving `p_n` at 1 um, a full-height runt of 0.24 ns and a 0.3 ns runt to 0.6 of the supply were not served at ss_0C_1v70 on the drawn shaper. Both are 1.5 um again, as the earlier note on this runt found.
- **Low time on slow cold parts with mismatch, again.** With the low timer's switch at minimum, the ramp on `a` bent over below the detector's threshold on 7 of 20 mismatch samples at ss_0C_1v70, the least low time spread from 3.65 to 6.89 ns, and those samples lost falls behind the long period. The switch is 1.5 um wide again.
- **NMOS followers on vdd in the row layout.** The row-pair drawing took every supply strip to the rail on its own row, and the drain of an NMOS follower on vdd broke that. Such a strip now reaches a channel track, which also lands on the nearest vdd strip of the PMOS row.

## Shaper in the channel

- **Channel power with the drawn shaper.** With the shaper placed between the gain stage and the counter, the 100 MHz train took 0.850 mW at tt_27C_1v80 against the 0.8 mW row (`signoff sim signoff/channel.toml channel train --corner tt_27C_1v80`, commit f5b0cf1), because the drawn shaper draws about 57 uA at that rate. The clkbuf_2 clock tree is in, and the rest has to come from a shaper with fewer switched nets. The row stays failed until then.
- **Fall counts lost their rounding.** Taking back the removal of the shaper from the pair deck brought back the unrounded fall counts of `raw_n` and `hit_n`, which a later fix had rounded because the mean of booleans carries rounding error. Both counts are rounded with `floor(x + 0.5)` again.
- **Search stopped by signoff's time-out.** The first `make shaper-search` ran 87 of its 113 transients at tt_27C_1v80 in 30 min, and signoff stopped ngspice at its default time-out. The pair bench in the sweep configuration now has 60 minutes.
- **Runts of raw_n read as lost falls.** That first run judged each count by the falls of `raw_n` through half supply and a quarter, with no rule for runts, and read 9 pairs within 30 ps of a limit as errors where a shallow or narrow second fall of `raw_n` was not served. The deck now judges the count as the shaper's own bench does, and the rule is tested on drawn `raw_n` shapes.
- **A clean second fall not served.** At ss_0C_1v70, 64 uA then the near-trip pulse 9.336 to 9.341 ns apart counted 1 where `raw_n` fell twice with a clean gap and a clean low, and `hit_n` fell once (`make shaper-search`, commit 7c22da3). A run of the same spacings alone did not trip on the second pulse, so the case sits at the trip's edge and was not reproduced. It is open.

## Trim held over supply and temperature

- **Fast parts held at 85 C and 1.9 V outside the trim row.** Once the trim bench held every sample at its corner's share of the hold grid, a fast sample trimmed at 27 C and 1.8 V read -1.05 uA at 85 C and 1.9 V (the `trim_hold_grid` row at ff_85C_1v70, 20 samples). On fast parts the upper clamp passes 1.1 to 2.4 uA when `x` crosses V_M, not the 0.5 uA that its replica sets, because at L = 0.15 um drain-induced barrier lowering acts on the V_M across the clamp and not on the 0.4 to 0.6 V across its replica units. That current follows V_M up with the supply and grows with temperature, and the trip falls by as much.
- **Replicas that see the clamp's drain voltage.** We first tried to give the clamp and its replica the same drain voltage, in scratch schematic runs: a flipped voltage follower holding the clamp's drain at `vclh`, clamp and replica units of two devices in series, and a PMOS cascode with its gate on vss under both. Each cut the spread of a fast part's static trip over the hold grid from 1.07 to about 0.5 uA. But the clamp then lost the current that the barrier lowering had given it at idle, so `x` idled up to 0.08 V higher at ff, 85 C, 1.7 V. That raised the pulsed trip by up to 2 uA and would have pushed the load cascodes further into triode. The follower also lost its drain voltage at 85 C and 1.9 V, and the series units left `vclh` at 0.04 V at ss, 0 C, 1.7 V, where its sink starves.
- **Clamp current returned to the input.** The clamp is unchanged. A copy of it, `xclq` (four fingers of 2 um), with its source on the replica's `vm`, its gate on `vclh` and its drain on `in`, sources the current that the clamp takes at V_M back into the input node, so the trip no longer depends on it. With `in` at its drain the copy sees less barrier lowering than the clamp, and twice the clamp's width matched it best (three and two clamp widths over- and under-compensated at 85 C in scratch runs). On the schematic, with the load stack below removed, the pulsed trip of a fast part then moved -0.04 to +0.15 uA over the hold grid from its value at 27 C and 1.8 V, against -0.83 to +0.45 uA before. The copy lowers M1's idle current by its own current, which raised the input resistance by 1.3 to 2.7% at every corner. The stack of two load units in series that re-centred the untrimmed trip is removed, because the copy raises the pulsed trip by about as much.
- **A start-up count in the hold.** At ff_0C_1v90 one sample was refused with a count of 1 before the first pulse at 0 C and 1.7 V. The operating point left the shaper's pending latch at its balance point (`p` at 0.73 V, `p_n` at 0.74 V), and it resolved set after the reset's release. The trim bench now clears the shaper's two latches through `.ic`, as the shaper's own bench does.

- **A count that fell in one hold reading.** In a five-corner run of the trim bench with 20 samples (810 staircases), one hold at 0 C and 1.7 V read 0, 0, ..., 1, 0, 1, a count that fell, which only the readout can give, and the part was refused with `RecordError`. Nine reruns of that sample, one alone and eight side by side, read 1, 2, 3 there. The bench now runs a part refused for its record once more from the start, as a tester retries it, and prints `record_retries`.

## Channel power once trimmed

- **Over the power row at the typical part's trim code.** The train bench tied every trim pin low, which is the untrimmed part. At code -1, the code that the typical part is trimmed to, the train drew 0.8010 mW, and 0.8049 mW with a +3 uA sinking pedestal (`signoff sim signoff/channel.toml train --corner tt_27C_1v80`), against 0.8 mW. At code -1 the trim DAC's four PMOS bits source 3.75 uA from `vdd`, and the channel had only 7 uW of margin at code 0. The train deck now runs at code -1 and repeats the train on a +3 uA sinking pedestal, and both powers are judged by the row.
- **Replica inverter at the first inverter's full size.** The replica that sets `vm` was a full copy of the first inverter, two fingers of each device, and it carried 46 uA of through-current at its switching point, more than the load. It is now one finger of each, which halves that current and takes 41 uW from the train at typical. The half-size replica droops more under the clamp current copy that it supplies, which moved the pulsed trip of a fast part at 85 C and 1.9 V by a further -0.19 uA in scratch schematic runs, to -0.23 to +0.21 uA over the hold grid with both changes. Over 20 mismatch samples at tt_27C_1v80 on the schematic, the standard deviation of the untrimmed pulsed trip rose from 0.55 to 0.64 uA.
- **Tail bias from a narrower diode.** Feeding the amplifier's tail diode with 4 uA through a 4 um leg, in place of 10 uA through a 10 um leg, lowered the tail current from 182 to 156 uA at tt_27C_1v80, because the narrow leg does not match the tail's 10 um legs. Five nbias units drawing 10 uA straight from the diode gave 188 uA, so the branch saved only 4 uA. The tail bias was left as it is.

## Input resistance on a pedestal

- **Clamp current copy on the input node.** The copy of the upper clamp sourced its current, 0.5 to 1.3 uA, into `in`, so M1 carried that much less at idle, and a sourcing pedestal takes 3 uA more. The `rin` bench measured only at idle, where ff_85C_1v70 read 283.4 Ohm. Once it also measured on pedestals of -3 and +3 uA, the same corner read 301.88 Ohm with 3 uA sourced into `in`, against the 300 Ohm row (`signoff sim signoff/channel.toml rin`, commit a4154ef). The copy's current now goes into an lvt NMOS diode, which holds the copy's drain near the voltage of `in`, and a PMOS mirror returns it into `x`. It leaves the trip as before without taking M1's idle current, and the same case reads 292.60 Ohm.
- **No margin left for positive trim codes.** A positive trim code sources up to 3.75 uA into `in` as well, and at ff_85C_1v70 on the -3 uA pedestal the input resistance still reads 310.0 Ohm at code +10 with the copy moved. More gain in the loop costs phase margin at the typical corner's pulse peak, which has 3 deg to spare. In scratch schematic runs, M1 at 16 um with the amplifier's output diode at 0.8 um kept the phase margin (53.07 against 53.02 deg) and lowered that figure by only 1%, and M1 at 15.8 by 0.18 um with the same diode raised it by 2%. Neither was kept.
