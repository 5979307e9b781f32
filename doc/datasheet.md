# Spacor photon-counting channel

Spacor is one channel of a readout chip for a bump-bonded multi-anode photomultiplier, built as a hard macro on SKY130 at 1.8 V. Each anode sinks 5 ns current pulses from the channel input `in`. The channel holds `in` near 0.5 V with a regulated common gate, compares the detector current with a programmable threshold current at the drain of the common-gate device, turns the difference into a logic pulse on `hit_n` and counts its falling edges in a 4-bit saturating counter. A signed trim DAC, set once per part by a production trim procedure, centres the trip on the threshold.

```
            vdd                               vdd
             |                                 |
  thr[3:0] --[threshold DAC]--+         [PMOS load 48 uA, cascoded]
 trim[4:0] --[trim DAC]-------+                |
                              |                x --+--[inv]--[inv]-- hit_n --> [counter] --> count[3:0]
  detector ----- in ----------+-------- M1     |   |                              ^    ^
  (2 pF, sinks)   |                     | g   [upper and lower clamps of x,    inhibit rst_n
                  |          +---[feedback amp]   levels from an inverter replica]
             [50 uA sink]    in (inverting), vref (non-inverting)
```

The detector current, the 50 uA standing sink and both DAC currents meet at `in`. The common-gate device M1 (nfet_01v8_lvt) supplies the balance, and a PMOS-input feedback amplifier drives its gate so that `in` stays at `vref`. Its drain `x` is loaded by a cascoded PMOS source of 48 uA. When the detector current exceeds the threshold, M1 needs more than the load gives and `x` falls through the switching point V_M of the first inverter. Two clamps hold `x` in a window around V_M, with levels taken from a replica of that inverter, so the charge that a pulse must remove from `x` before the decision is small and follows V_M over process, supply and temperature. The upper clamp still passes 0.5 to 2.4 uA when `x` crosses V_M, and through drain-induced barrier lowering that current rises with the supply and the temperature. A copy of the clamp, biased from the replica, measures the same current, and a pair of mirrors returns it into `x`, so it drops out of the trip without taking from M1's idle current. The pulsed trip is

    I_trip = I_thr + I_trim + (I_load - I_sink) + C_x (V_high - V_M) / t_over

where t_over is the time the pulse spends above the threshold. The counter's state is Gray-coded, so an `inhibit` or `rst_n` edge that arrives inside a flip-flop's setup window moves the count by at most one.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `in` | input, current | held at `vref` (0.40 to 0.55 V over corners) | anode; the detector sinks its pulses from this pin |
| `vref` | input, analog | 0.5 V | reference of the input node |
| `ibias` | input, current | 10 uA into the pin | bias reference of every mirror in the channel |
| `thr3` to `thr0` | input, static CMOS | 0 or `vdd` | threshold code, unsigned binary, 2 uA a step (`thr3` is the MSB) |
| `trim4` to `trim0` | input, static CMOS | 0 or `vdd` | trim code, two's complement, 0.25 uA a step from -4 to +3.75 uA (`trim4` is the sign) |
| `inhibit` | input, CMOS | 0 or `vdd` | asserted high, the counter holds its state |
| `rst_n` | input, CMOS | 0 or `vdd` | asserted low, clears the counter asynchronously |
| `count3` to `count0` | output, CMOS | 0 or `vdd` | count, unsigned binary, saturating at 15 (`count3` is the MSB) |
| `vdd` | supply | 1.7 to 1.9 V | |
| `vss` | ground | 0 V | |

The threshold current is 2 uA times the threshold code, and the trim current is -4 t4 + 2 t3 + t2 + 0.5 t1 + 0.25 t0 uA. A positive trim raises the trip. Code and control pins are static or slow inputs and were driven through 1 kOhm with 0.2 ns edges in every bench. `hit_n` is an internal net of the macro.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 85 | C |
| Bias current into `ibias` | | 10 | | uA |
| `vref` | | 0.5 | | V |
| Detector capacitance at `in` | | 2 | | pF |
| Dark-current pedestal at `in`, either sign | -3 | | +3 | uA |
| Pulse edges, linear ramps (1.6 ns from 10 to 90 %) | | 2 | | ns |
| Pulse width at half maximum | | 5 | | ns |
| Pulse rate | | | 100 | MHz |

Every figure below was taken with the detector as a current source in parallel with 2 pF, `vref` through 1 kOhm and the bias current from an ideal bench source. The threshold is code 8 (16 uA) and pulses peak at 32 uA unless a row says otherwise. Power is the mean power into every pin that a bench source drives (`vdd`, `vref`, `ibias` and `rst_n`) over the train, with `count3` to `count0` unloaded. The count outputs switch with every hit and charge their load from `vdd`, so a readout's input and wiring on those pins adds to it.

## Electrical characteristics

Every figure in this table comes from `.ci/run` on a clean clone of commit 0ac43bd (2026-12-26), in which the core's, the shaper's and the channel's configurations ended SIGNOFF PASS. "Extracted" means the drawn core and the drawn hit shaper as extracted by Magic, with the DACs as schematics and the counter as its routed netlist with the routed wiring. The counter's four clock pins sit on `hit_n`, so the response is also the delay to them.

| Parameter | Limit | Source | tt_27C_1v80 | ss_85C_1v70 | ss_0C_1v70 | ff_0C_1v90 | ff_85C_1v70 |
|---|---|---|---|---|---|---|---|
| Response, threshold crossing to `hit_n` at half supply, 32 uA pulse | at most 5 ns | extracted | 2.79 ns | 3.40 ns | 3.48 ns | 2.33 ns | 2.82 ns |
| Response at typical (stretch) | at most 3 ns | extracted | 2.79 ns | | | | |
| 100 MHz train of 12 pulses | exactly 12 | extracted, whole channel | 12 | 12 | 12 | 12 | 12 |
| Input resistance at 10 MHz, trim code 0, at idle, with 3 uA sourced into `in` and with 3 uA sunk | at most 300 Ohm | extracted | 228.9, 243.5 and 218.1 Ohm | 246.7, 262.2 and 235.3 Ohm | 217.1, 231.0 and 206.9 Ohm | 233.1, 247.4 and 222.6 Ohm | 275.9, 292.6 and 263.9 Ohm |
| Loop phase margin with 2 pF, lowest of four operating points | at least 50 deg | block schematics with extracted wiring | 53.0 deg | 54.2 deg | 53.9 deg | 56.5 deg | 58.7 deg |
| Threshold error after trim, 20 samples | within +-1 uA | extracted, RTL counter | -0.15 to +0.15 uA | +0.25 to +0.65 uA | +0.15 to +0.45 uA | -0.35 to +0.05 uA | +0.35 to +0.75 uA |
| Threshold error after trim, held at both supply ends at the corner's temperature (all four combinations at tt), 20 samples | within +-1 uA | extracted, RTL counter | -0.35 to +0.55 uA | -0.05 to +0.65 uA | -0.35 to +0.45 uA | -0.35 to +0.45 uA | -0.35 to +0.75 uA |
| Channel power over the 100 MHz train, trim code -1, count pins unloaded, without and with a +3 uA sinking pedestal | at most 0.8 mW at typical | extracted, whole channel | 0.760 and 0.764 mW | 0.679 and 0.683 mW | 0.615 and 0.618 mW | 0.936 and 0.939 mW | 0.789 and 0.791 mW |
| Threshold DAC DNL, 20 samples (stretch) | at most 0.25 LSB | schematic | 0.017 to 0.070 LSB | | | | |
| Function at typical (4 of 32 uA and 4 of 8 uA, 3 under `inhibit`, 2 more) | exactly 6 | extracted, whole channel | 6 | | | | |
| Model's response delay against the transistors | at most 0.7 ns | model and extracted | 0.031 ns | 0.037 ns | 0.028 ns | 0.023 ns | 0.034 ns |
| Counter bench failures | 0 | RTL, and RTL around the model | 0 | | | | |
| Counter outputs unknown after reset | 0 | RTL and routed netlist | 0 | | | | |
| Counter setup slack at a 4.5 ns period, slow and fast Liberty, 5% derate | at least 0 ns | routed | 0.94 ns | | | | |
| Counter hold slack | at least 0 ns | routed | 0.18 ns | | | | |
| Counter clock pulse width slack at a 1.2 ns high time | at least 0 ns | routed | 0.32 ns | | | | |
| Counter route violations | 0 | routed | 0 | | | | |
| Hit shaper's least period, 20 samples (shaper configuration) | at least 4.5 ns | extracted shaper | 5.88 to 6.60 ns | | | | |
| Hit shaper's least high time, 20 samples (shaper configuration) | at least 1.2 ns | extracted shaper | 2.39 to 2.73 ns | | | | |

Power is specified at the typical corner only. At the other corners it is given for information. Code -1 is the code that the typical part is trimmed to. On a -3 uA sourcing pedestal the typical part drew 0.757 mW (recorded runs, commit aeba587).

## Offset before and after trim

The untrimmed error is the pulsed trip at threshold code 8 minus 16 uA, read from the coarse staircase of the trim procedure (0.7 uA steps). The trimmed error is read at 27 C and 1.8 V, and the held error at the corner's own supply and temperature. Each range is the least and greatest over 20 mismatch samples (CI, commit 0ac43bd). The two slow and the two fast corners share their samples up to the hold, because trimming is done at 27 C and 1.8 V.

| Corner | Untrimmed | Trimmed | Held at the corner | Trim codes written | DAC span read |
|---|---|---|---|---|---|
| tt_27C_1v80 | -1.1 to +1.7 uA | -0.15 to +0.15 uA | -0.15 to +0.15 uA | -6 to +4 | 7.6 to 8.1 uA |
| ss_85C_1v70 | -0.4 to +2.4 uA | -0.15 to +0.15 uA | +0.25 to +0.65 uA | -8 to +1 | 7.7 to 8.1 uA |
| ss_0C_1v70 | -0.4 to +2.4 uA | -0.15 to +0.15 uA | +0.15 to +0.45 uA | -8 to +1 | 7.7 to 8.1 uA |
| ff_0C_1v90 | -2.5 to +1.0 uA | -0.15 to +0.15 uA | -0.35 to +0.05 uA | -2 to +9 | 7.6 to 8.0 uA |
| ff_85C_1v70 | -2.5 to +1.0 uA | -0.15 to +0.15 uA | +0.35 to +0.75 uA | -2 to +9 | 7.6 to 8.0 uA |

Trimmed at 27 C and 1.8 V and held at every combination of 0 or 85 C and 1.7 or 1.9 V, 20 samples of each process stayed inside the +-1 uA row (the `trim_hold_grid` row in the same CI run):

| Process | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V |
|---|---|---|---|---|
| tt | +0.15 to +0.45 uA | -0.35 to -0.05 uA | +0.25 to +0.55 uA | -0.15 to +0.05 uA |
| ss | +0.15 to +0.45 uA | -0.35 to -0.05 uA | +0.25 to +0.65 uA | -0.05 to +0.35 uA |
| ff | +0.15 to +0.45 uA | -0.35 to +0.05 uA | +0.35 to +0.75 uA | -0.35 to -0.05 uA |

The worst case is a fast part at 85 C and 1.7 V, 0.25 uA inside the limit, where the load cascodes sit at the edge of triode (Known limits). The trip falls by 0.2 to 1.0 uA from 1.7 to 1.9 V in each sample at each temperature.

## Typical curves

Each plot is drawn by `make plots` (`scripts/plots.py`) from bench runs that the target repeats, on the extracted core. The runs behind the plots committed here were made at commit dfd133b on 2026-12-25, except the input impedance, made at commit aeba587 on 2026-12-26.

![Response delay against temperature](response_temperature.png)

The response delay moves by less than 0.3 ns from 0 to 85 C at each process and supply (`response` swept in temperature at tt, 1.8 V, ss, 1.7 V and ff, 1.9 V). The 125 C points are outside the rated range and are given for information.

![Response delay against amplitude](response_amplitude.png)

The delay grows as the pulse approaches the threshold, because the charge at `x` is removed by the overdrive above the threshold (`make model-amplitude`, transistors and model).

![Input impedance](input_impedance.png)

The input impedance at idle is flat at about 230 Ohm up to 30 MHz and peaks at 335 Ohm near 230 MHz, where the regulation loop runs out of gain and the 2 pF detector takes over above it (`rin` with an AC sweep, tt_27C_1v80, commit aeba587).

![Threshold DAC](threshold_dac.png)

![Trim DAC](trim_dac.png)

The trim DAC's positive end falls short of +3.75 uA because its 0.25 uA units are series stacks of the 2 uA unit, and its sign-bit step is the widest (`trim_dac`, tt_27C_1v80).

![Response waveform](response_waveform.png)

One 32 uA pulse at tt_27C_1v80: `x` falls from its upper clamp through V_M to the lower clamp and `hit_n` follows, while `in` moves by a few millivolts.

## Power-up and reset

The bias settles slowly because the PMOS reference mirrors carry a large gate area. After the supply has reached its level, `pbias` comes within 1 mV of its final value in 1.3 us, so `rst_n` must stay asserted for at least 1.5 us after the supply is up. Every bench that starts from a supply ramp releases `rst_n` at 1.5 us. An earlier release let a start-up edge of `hit_n` reach the counter.

A dark-current pedestal present at power-up does no harm once the bias has settled. With a -3 uA pedestal, no pulses and ss_0C_1v70, `in` settled at 0.460 V and the count after reset was 0 (`make pedestal-start`, commit 0896947, recorded runs).

## Reading the counter

`count` is the binary value of the Gray-coded state, decoded by gates. While a count advances, the pins pass through wrong codes for a few hundred picoseconds (7, 15, 11, 8 within 350 ps in one step seen at ss_0C_1v70), so a reading taken while the channel counts can be off by up to 7. Read the counter as follows:

1. Assert `inhibit`. The state then holds, and a pulse already on its way can only add one count.
2. Wait at least 10 ns after `inhibit` rises. This covers the slowest delay from a threshold crossing to the flip-flops' clock pins, which now sit on `hit_n` (3.52 ns at ss_0C_1v70, recorded runs, commit 488dc97), and the decode. A fall that the shaper holds pending is served up to one period later (7.56 ns at ss_0C_1v70), with `inhibit` already high, so it is not counted.
3. Read `count3` to `count0`.
4. Assert `rst_n` to clear the count if the next window starts from zero, then release `inhibit`.

An `inhibit` edge that arrives near a `hit_n` fall gives n or n+1 and never another value. To hold the count, `inhibit` must lead the fall by 150 ps at ff_0C_1v90, 250 ps at tt_27C_1v80 and 450 ps at ss_0C_1v70 (`make inhibit-sweep`, commit 18d3156, recorded runs, on the counter with its clock tree and clocked by the gain stage; not rerun since). The counter saturates at 15 and holds there until reset, so a window must be short enough that 15 is rare at the expected rate.

## Threshold and pedestal

The threshold that pulses see is the threshold current plus the trim current, minus a sinking pedestal. With a sinking pedestal the channel must still release between pulses, which needs the pedestal to stay below the release level of the trip, about 2 uA under the static trip. The lowest usable threshold code is therefore set by the largest pedestal:

| Pedestal | Lowest usable threshold code | Run |
|---|---|---|
| +3 uA (sinking) | 4 | `make low-codes`, routed counter, commit 7d34031 |

At code 4 with a +3 uA pedestal, six 12 uA pulses counted 6 at tt_27C_1v80, ss_0C_1v70 and ff_85C_1v70. At code 3 the channel stayed fired after a pulse and counted 3 of 6 at tt_27C_1v80 and 1 of 6 at ff_85C_1v70, while ss_0C_1v70 counted all 6. A sourcing pedestal raises the threshold that pulses see by the same amount, so with -3 uA the smallest pulses must be 3 uA larger. The count-loss record shows this at ss_0C_1v70, where 20 uA pulses on a -3 uA pedestal fall under the pulsed trip.

## Production trim

Every part is trimmed once, at 27 C and 1.8 V, with the threshold at code 8. The procedure is `trim/procedure.py`. It calls the tester in two ways:

| Call | What the tester does |
|---|---|
| `staircase(code, amplitudes)` | sets the trim code, resets the counter, applies one pulse of each amplitude in order, and returns the count read once before the first pulse and once after every pulse |
| `log_result(entry)` | stores the part's entry in the tester's record (below), once a part, whether written or refused |

Within a staircase the benches release `rst_n` 10 ns after the code is set, apply the first pulse at 20 ns and the next pulses 20 ns apart, and read the count 1 ns before each next pulse would start. A tester may space the pulses further apart, but not closer, because the channel must be settled before each reading.

### Readings

A reading is one staircase of at most 14 pulses of rising amplitude at one trim code, with the pulse shape of the operating conditions. A part gets at most six readings:

1. A coarse staircase at code 0, from 11.75 to 20.85 uA in 0.7 uA steps. It gives the untrimmed trip and the first estimate of the code.
2. Fine staircases, 0.1 uA apart on a grid through 16 uA, at codes chosen by interpolation between the trips already read, until two adjacent codes bracket 16 uA. When the trip falls outside a fine window the window moves, and the move counts as a reading. A trip that fits the window's first or last step as well as the step beyond it is read once more on a window centred on it, because one wrong count past the edge gives the same readings, and that extra reading counts too.
3. One fine staircase each at codes -16 and +15, centred where a healthy DAC puts the trip. An end code already read during the search is not read again. These two readings are kept back during the search, and if the search runs out of readings they are still taken, so that a broken DAC is refused as such.
4. A second fine staircase at the written code when its trip reads more than 0.30 uA from 16 uA and a reading is left. It lies on the grid moved by 0.05 uA, and the mean of the two readings must lie within 0.325 uA of 16 uA.

Each staircase is fitted as a whole, so one count out of place moves the trip by less than a step. The code of the bracket whose trip lies nearer 16 uA is written. A fine reading places the trip within 0.05 uA, so a trip read within 0.30 uA of 16 uA is within the 0.35 uA bound, and the second staircase narrows the rest to 0.025 uA.

### Refusals

A refused part gets no code. Every refusal is raised as its own error and written into the tester's record.

| Refusal | Meaning |
|---|---|
| `RecordError` | The counter record is missing, of the wrong type, too short or too long, not an integer, not 0 before the first pulse, above the pulses sent, decreasing, or rising by more than 1 at one pulse; or the readings fit no single transition (more than 2 counts out of place). |
| `TripOutsideStaircase` | The untrimmed trip lies outside the coarse staircase, or a fine trip is still outside its window after 4 moves. |
| `NoBracket` | Even the end code's trip is more than 0.35 uA from 16 uA, so no code trims the part. |
| `BracketOutOfOrder` | The trip falls by more than 0.1 uA from a code to the next higher one. |
| `BracketTooWide` | The two codes around 16 uA differ by more than 0.7 uA in trip, wider than a healthy DAC's widest step (the sign-bit step) plus the order tolerance. |
| `DacStepOutOfRange` | The trip moves between two codes read by more or less than a healthy DAC gives over those codes (below), judged when the search runs out of readings. It is also raised when the written code's trip lies beyond 0.35 uA over two staircases, because both codes of its bracket are then more than 0.6 uA apart. |
| `ResidualTooLarge` | The written code's trip is more than 0.35 uA from 16 uA. |
| `SlopeOutOfRange` | The trip slope between codes at least 3 apart, or fitted over every code read, lies outside 0.125 to 0.5 uA a code. |
| `SpanOutOfRange` | The trip at code -16 or +15 lies more than 0.65 uA from where a healthy DAC puts it, or the span from -16 to +15 lies outside 7.30 to 8.20 uA. |
| `ReadingBudgetExceeded` | The part would need more than six readings, and every trip read, the span included, is one a healthy DAC can give. |

A healthy DAC moves the trip from code a to a higher code b by 0.2355 to 0.2645 uA a code (the span window of 7.30 to 8.20 uA over 31 codes) and by -0.1 to 0.6 uA at the sign-bit step. The range allowed for a jump is that sum widened by 0.2 uA on each side, one fine step of reading and one count out of place. With t0 dead or stuck, two adjacent codes give the same trip, and with t1 dead or stuck, the trip moves 1.25 uA over three codes where at most 0.99 uA is allowed.

### Flags

A written part can carry three flags:
- `end_of_range`: the written code is -16 or +15, so no trim range is left on one side.
- `no_bracket`: the end code was written although every code read lay on one side of 16 uA. It always comes with `end_of_range`.
- `residual_unresolved`: the written trip reads more than 0.30 uA from 16 uA and no reading was left for the second staircase, so the error may reach 0.40 uA.

### Tester's record

Every part gets one entry. A written part has `result` = `written`, `code`, `trip_ua`, `raw_trip_ua`, `bracket`, `flags`, `span_ua`, `slope_ua` and `reading_count`. A refused part has `result` = `refused`, `refusal` (the name in the table above), `message` and `reading_count`.

### What to do with a part

- A written part without flags passes trim. Its code is programmed on `trim4` to `trim0`.
- A flagged part keeps its written code but is binned apart, because it has no trim range left on one side to take up drift over supply and temperature, or its error may lie beyond the bound.
- A part refused with `RecordError` is retried once, because the fault may lie in the tester's readout. A second refusal rejects it.
- A part refused for any other reason is rejected. `BracketOutOfOrder`, `BracketTooWide`, `DacStepOutOfRange`, `SlopeOutOfRange` and `SpanOutOfRange` point at a defective trim DAC (a dead or stuck bit or a wrong gain), `NoBracket` and `TripOutsideStaircase` at a trip outside the trim range, and `ReadingBudgetExceeded` most often at a noisy reading.

### Broken trim DAC

On synthetic trip curves of equal steps, with t0 or t1 dead (no current) or stuck (current at every code), 136 untrimmed offsets from -3.5 to +3.25 uA gave the parts below (`tests/test_trim.py`). Every part written without a flag lies within 0.30 uA of 16 uA, and healthy parts were all written within 0.16 uA.

| Trim DAC | 7.6 uA span | 7.75 uA span | 8.0 uA span |
|---|---|---|---|
| Healthy | 136 written | 136 written | 136 written |
| t0 dead | 120 written, 2 flagged, 14 refused as a DAC | 119 written, 1 flagged, 16 refused as a DAC | 121 written, 15 refused as a DAC |
| t0 stuck | 121 written, 15 refused as a DAC | 120 written, 16 refused as a DAC | 113 written, 23 refused as a DAC |
| t1 dead | 136 refused as a DAC | 41 written, 93 refused as a DAC, 2 for the budget | 52 written, 79 refused as a DAC, 5 for the budget |
| t1 stuck | 136 refused as a DAC | 40 written, 94 refused as a DAC, 2 for the budget | 39 written, 92 refused as a DAC, 5 for the budget |

A dead or stuck t0 leaves steps of 0 and 0.5 uA. It is refused when the search reads two adjacent codes with the same trip and then runs out of readings, and otherwise the bracket is a 0.5 uA step, which the bracket check cannot tell from a healthy sign-bit step. Healthy synthetic parts that lose 2% of their counts at random were refused at the same rate as before the DAC checks at the end of the search were added, 479 of 16,320 (2.9%): 447 as `ReadingBudgetExceeded`, 15 as `RecordError`, 16 as `DacStepOutOfRange` and 1 as `SpanOutOfRange` (`scripts/trim_refusal_rate.py`, seed 1).

The transistor `trim` bench runs exactly this procedure on the extracted core and prints the written code, the errors, the DAC span and slope, the number of readings and each flag as figures. Over 100 samples at five corners (CI, commit 0ac43bd) every sample was written within six readings and none was flagged. In that run 19 of the 40 fast samples were run once more after a `RecordError` in their first staircase (count bit 1 read low at counts 2 and 3), and each second run read clean. A second CI run of the same commit ran none again. With t3 of the trim DAC tied off, the procedure refused the part as `SpanOutOfRange` at tt_27C_1v80 and ff_0C_1v90 (`make trim-dead-bit`, commit bb567e7). At tt_27C_1v80 the search ran out of readings at code -1, and the span reading kept for the end found code -16 above its window.

## Behavioural model

`model/comparator.va` is a Verilog-A model of the chain from `in` to `hit_n`, built from smooth functions only and compiled by OpenVAF. The input is the regulated common gate, gm (1 + A / (1 + s tau)) beside the node's capacitance, so it is inductive below the loop's crossover as the transistors are, and the common gate passes a limited current. The current that reaches `x` is compared with the static trip, the capacitance C_x is charged between the two clamp levels, the dropped load unit gives its stored charge back to `x` on release, the first inverter integrates the overdrive of `x`, so the gate delay follows the slew of `x`, and two more sections give the gain stage's output. The model also carries the hit shaper (parameter `shaper`), with T_low and T_high from the shaper's own bench at the same corner and two sections fitted to the shaper's delay on the step. Its request is set whole or not at all where the gain stage's output passes half its swing, it arms again only above 0.7 of the swing, and its states are cells without positive feedback, so a long time step in a long train cannot carry one to its other state. The model bench fits every parameter at each corner to block runs of the extracted core (an AC run, a slow ramp, the pulsed trip, 48 and 24 uA steps and a 400 uA pulse), never to the compared pulse, and then runs the transistors and the model on the same 32 uA pulse. The model's own static trip and release on the ramp equal the transistors' within 0.008 uA at every corner (CI, commit 0ac43bd).

| Corner | Transistors | Model | Error (at most 0.7 ns) | Error at 20 uA | Error at 64 uA |
|---|---|---|---|---|---|
| tt_27C_1v80 | 2.787 ns | 2.756 ns | 0.031 ns | 0.197 ns | 0.012 ns |
| ss_85C_1v70 | 3.442 ns | 3.405 ns | 0.037 ns | 0.283 ns | 0.012 ns |
| ss_0C_1v70 | 3.488 ns | 3.461 ns | 0.028 ns | 0.202 ns | 0.010 ns |
| ff_0C_1v90 | 2.261 ns | 2.238 ns | 0.023 ns | 0.116 ns | 0.011 ns |
| ff_85C_1v70 | 2.727 ns | 2.692 ns | 0.034 ns | 0.197 ns | 0.014 ns |

These figures are from the `model` bench in CI (commit 0ac43bd), with the shaper in both. The bench's own transistor run reads the counter as its RTL and starts from the operating point, so its delays differ from the `response` row by up to 0.08 ns. At 10 and 100 MHz the model's input lies within 1.0% of the transistors' in resistance and 5.3% in capacitance at four corners, and within 2.2% and 15.4% at ff_85C_1v70 (same run). With a 3 pF detector its delay error stays at 0.02 ns or less (notes Recorded runs, commit f7a27b4). The model is least accurate near the threshold, 0.12 to 0.28 ns off at 20 uA, and its pulsed trip lies 0.16 to 0.74 uA under the transistors' (same CI run).

The counter runs beside the model as its RTL through d_cosim with Verilator. With the shaper in both, two 32 uA pulses count apart when their starts are at least 6.614 ns apart in the model and 6.628 ns on the transistors at tt_27C_1v80 (6.888 and 6.860 ns at ss_0C_1v70), and a near-trip pulse before a 64 uA one agrees within 0.10 ns at both corners, but a near-trip pulse after a 64 uA one counts 1.75 ns (tt_27C_1v80) and 2.97 ns (ss_0C_1v70) late in the model, and 32 uA after 320 uA 2.15 ns late at tt_27C_1v80 (`make pulse-pair-model`, commit f7a27b4). With a 3 pF detector the model's delay is within 0.02 ns of the transistors', and with 4 ns edges 0.10 ns early.

![Counted fraction against rate](count_loss.png)

Long Poisson trains through the model, with its shaper, and the counter (2,000 pulses a point, amplitudes spread from 20 to 40 uA, `make count-loss`, commit f7a27b4) follow the paralysable law m = n exp(-n tau), with tau the transistors' equal-pair limit (6.628 ns at tt_27C_1v80, 6.860 ns at ss_0C_1v70). Up to 20 MHz the counted fraction lies within 0.72% of the law, except at ss_0C_1v70 with a -3 uA pedestal, where the smallest pulses peak near the pulsed trip and the fraction lies 1.9 to 2.6% under the law, with 2.55% lost at 1 MHz. At 50 and 100 MHz it lies up to 3.9% off. The aim of 1% at every rate and under 1% loss at 1 MHz is therefore not met and stays listed.

## Counter

The counter is `rtl/counter.sv`, synthesised by Yosys with the `inhibit` gate kept as its own module and routed by the kit's stock OpenROAD flow on sky130hd (`flow/`). The routed netlist has the 20 cells of synthesis and nothing else. The flow leaves out its clock tree step and the port buffers, because a tree and buffers on four flip-flops only switch at the hit rate, so `hit_n` from the shaper reaches the four clock pins on one net. `make counter` adds each routed net's capacitance from the flow's SPEF (1 to 9 fF a net) to the netlist that the transistor benches simulate. Every transistor bench simulates this routed netlist, except the trim and model benches, which read the RTL through d_cosim.

![Routed counter](counter_layout.png)

| Figure | Value | Run |
|---|---|---|
| Self-checking bench (directed cases and 20,000 seeded random events) and model-driven sequence | 0 failures | CI, commit 3cc25bb |
| Outputs unknown after reset, RTL and routed netlist | 0 | CI, commit 3cc25bb |
| Setup slack at a 4.5 ns period, slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, 5% derate | 0.94 and 3.33 ns | CI, commit 3cc25bb |
| Hold slack, slow and fast | 0.75 and 0.18 ns | CI, commit 3cc25bb |
| Clock pulse width slack at a 1.2 ns high time, slow and fast (0.88 and 0.51 ns required) | 0.32 and 0.69 ns | CI, commit 3cc25bb |
| Route and antenna violations | 0 and 0 | CI, commit 3cc25bb |
| `inhibit` edge swept across a `hit_n` fall in 10 ps steps at counts 7 and 15 | only n or n+1 | `make inhibit-sweep`, commit 18d3156 |

The constraints clock the counter on the fall of `hit_n` every 4.5 ns with a high time of 1.2 ns, exactly the least period and least high time that the shaper's rows guarantee at every corner over mismatch, and take `hit_n`'s input transition from the shaper's worst edges into the clock pins (0.29 ns rising, 0.18 ns falling). `inhibit` and `rst_n` are asynchronous and carry false paths, because the Gray state makes any arrival time give n or n+1.

## Hit shaper

The hit shaper is a drawn leaf between the gain stage's output `raw_n` and the counter's clock `hit_n`. It serves each fall of `raw_n` with one clock pulse: `hit_n` falls, stays low for at least T_low, rises and stays high for at least T_high. A fall that arrives while `hit_n` is held is kept pending and served when T_high ends, so only a third fall inside one served period is lost, and a `raw_n` that stays low counts once. The output latch reaches `hit_n` only through a metastability filter, so a latch left near its balance point by a runt holds `hit_n` where it is until it has resolved. T_low and T_high come from a bias unit into each timing node, and the low timer ramps up to its detector while the ready timer ramps down to a like one, so their sum follows the supply rather than the threshold. The shaper drives the counter's four clock pins directly, with no clock tree.

| Pin | Direction | Function |
|---|---|---|
| `raw_n` | input | gain stage output, falls on each hit |
| `hit_n` | output | counter clock, one low pulse per served fall |
| `nbias`, `pbias` | input | gate lines of the core's 2 uA NMOS and PMOS units |
| `vdd`, `vss` | supply | 1.7 to 1.9 V, ground |

Its bench drives it from a copy of the gain stage's output inverter with runts of swept width and height, pairs and three falls at swept spacing, a long low and a 100 MHz train, and loads `hit_n` with the four clock pins and their route (19.2 fF).

| Figure | Row or budget | tt_27C_1v80 | ss_85C_1v70 | ss_0C_1v70 | ff_0C_1v90 | ff_85C_1v70 |
|---|---|---|---|---|---|---|
| Least period between falls of `hit_n` | at least 4.5 ns (row) | 6.30 ns | 6.93 ns | 7.41 ns | 5.78 ns | 5.63 ns |
| Greatest period | at most 6.0 ns | 6.40 ns | 7.04 ns | 7.56 ns | 5.85 ns | 5.71 ns |
| Least high time | at least 1.2 ns (row) | 2.58 ns | 2.60 ns | 2.89 ns | 2.54 ns | 2.33 ns |
| Delay from `raw_n` to `hit_n` | at most 0.3 ns | 0.60 ns | 0.78 ns | 0.83 ns | 0.48 ns | 0.56 ns |
| Supply at 100 MHz | at most 10 uA | 34.9 uA | 33.1 uA | 32.2 uA | 37.9 uA | 35.0 uA |
| Cases off the pending rule | 0 | 1 | 1 | 1 | 0 | 1 |

These figures are from `signoff sim signoff/hit_shaper.toml shaper` at the five corners without mismatch (commit 488dc97). The case off the rule is a pair of falls 0.7 ns apart, which counts 1. Over 20 mismatch samples the least period was 5.26 to 5.91 ns at ff_85C_1v70 and 6.80 to 8.10 ns at ss_0C_1v70, and the least high time 2.09 to 2.48 ns and 2.72 to 3.05 ns (same commit). The greatest period, the delay and the supply miss the plan's budgets. The channel's power row holds with the shaper at 0.764 mW at typical, at trim code -1 on a +3 uA sinking pedestal (CI, commit 0ac43bd), and the response row with its delay. The drawn cell is 41.3 by 8.1 um, one NMOS and one PMOS row about a met1 channel, with 38.6 fF of wiring on its signal nets.

![Drawn hit shaper](hit_shaper_layout.png)

## Layout

The core (common-gate input, feedback amplifier, gain stage and bias) is drawn by `layout/frontend.py` with klayout.db in 98.8 by 184.9 um. It passes KLayout and Magic DRC and netgen LVS in CI, and every channel bench simulates its extracted netlist. The DACs and the counter are not drawn with the core. The counter's routed die is 60 by 60 um.

![Drawn core](frontend_layout.png)

The amplifier pair is drawn ABBA with dummies and its mirror interdigitated. Sink and reference, and load and reference, are rows of units with end dummies. The first inverter sits beside its replica in the same orientation. The rows `sink_a`, `load_a` and `load_c` are palindromes, but `sink_b` and `load_b` are not, so the arrays are not common-centroid. The measured centroids (`make core-centroids`, commit 7a3550d) are:

| From | To | Distance |
|---|---|---|
| Load (24 fingers) | load reference `xpref` | 0.89 um |
| Load | reference `xpn` | 2.46 um |
| `xpref` | `xpn` | 3.34 um |
| Sink (25 fingers) | sink reference `xnref` | 1.00 um |

At ordinary gradients these offsets move the trip by well under 0.1 uA.

The node `x` carries 70.9 fF at idle at 10 MHz on the extraction (AC current into `x` at tt_27C_1v80, `make x-capacitance`, commit 7a3550d), against the 35 fF budgeted before the core was drawn. The review of the drawn channel found 29.7 fF of it in wiring, because `x` runs over four rows. The extraction gives the edge-feedback device the whole n-diffusion of `x` as its source area, which the drain devices also carry, and this double count adds 5.6 fF. The capacitance is not flat over frequency (87.6 fF at 100 MHz, 71.4 fF at 3 GHz), and that has not been explained. This charge is what puts the pulsed trip above the static one.

## Known limits and open items

Every row of the specification is met at every corner, the input resistance at trim code 0 with either pedestal, the power row at the typical part's trim code -1 with either pedestal and the count pins unloaded, and the trim row also at every combination of the supply and temperature ends. The input resistance is not met at ff_85C_1v70 on a -3 uA pedestal at trim code +10 (first item below). The items below are still open, and each stands in the project's pending list, which CI prints.

| Item | State |
|---|---|
| Input resistance at positive trim codes | At ff_85C_1v70 with 3 uA sourced into `in` the input resistance is 298.9 Ohm at trim code +4, 310.0 Ohm at +10 and 319.8 Ohm at +15 (scratch runs of the `rin` bench with the trim pins set, commit aeba587, recorded runs), and fast parts were written codes up to +9 in CI. A positive code sources its current into `in`, so M1 carries that much less. More loop gain would cost phase margin at the typical pulse peak, where 3 deg remain. |
| Shaper budgets | The greatest period is 5.71 to 7.56 ns against 6.0 ns, the delay 0.48 to 0.83 ns against 0.3 ns and the supply 32 to 38 uA at 100 MHz against 10 uA, and a pair of falls 0.7 ns apart counts 1 on the shaper's own bench at every corner but ff_0C_1v90. The channel's power and response rows hold with it. |
| Model's pairs after a large pulse | The model's pair limits agree with the transistors' within 0.10 ns for equal pairs and a near-trip pulse before a 64 uA one, but a near-trip pulse after a 64 uA one counts 1.75 ns (tt_27C_1v80) and 2.97 ns (ss_0C_1v70) late, and 32 uA after 320 uA 2.15 ns late at tt_27C_1v80. The aim is 0.2 ns. |
| Trim bench time | A trim sample at tt_27C_1v80 without mismatch, which holds it at all four combinations of the supply and temperature ends, took 176 s of CPU on a slower day (commit 3cc25bb), against the 60 s planned, and CI took 32 min against its 30 (commit 0ac43bd). |
| Load cascodes at ff_85C_1v70 | 0.033 V inside triode at idle, which puts `loadmid` onto `x` as a pulse begins, so trimmed parts held at 85 C and 1.7 V read up to +0.75 uA. `pcas` diodes of three and two fingers gave them margin but pushed trimmed fast parts at 85 C and 1.9 V to -1.15 and -1.05 uA while the upper clamp's current still moved the trip, so both were taken back. The clamp current copy now takes that current out of the trip, and a third attempt has not been made. |
| Count loss against the dead-time law | The channel follows the paralysable law, within 0.72% of it up to 20 MHz except at ss_0C_1v70 with -3 uA (1.9 to 2.6% under, 2.55% lost at 1 MHz, because the smallest pulses peak near the pulsed trip). At 50 and 100 MHz it lies up to 3.9% off. The aim is 1% at every rate and under 1% loss at 1 MHz. |
| Pulsed minus static trip | 0.48 to 2.76 uA over the corners (`trip` bench, commit aeba587, recorded runs), against an aim of 0.5 uA. The trim takes it out at 27 C and 1.8 V, and what is left over supply and temperature stays inside the trim row. |
| Phase margin on the extracted netlist | The loop bench opens the loop inside the core, so it runs on the block schematics with each net's extracted wiring lumped to ground, except the 54 fF of `loadmid`, which a top-level capacitor cannot reach. |
| Broken trim bits | A dead or stuck t0 (and t1 at spans of 7.75 uA and more) is written without a flag at 39 to 121 of 136 offsets, within 0.30 uA of the threshold, because its steps read as healthy. |
| Reading budget | One synthetic good part and 2 to 5 with t1 broken are refused for the budget rather than as a DAC. |
| Trim bench readout | In one CI run 19 of 40 fast samples read count bit 1 low at counts 2 and 3 in their first staircase, which the counter's logic cannot give, and the bench's retry read them clean. A second CI run of the same commit and 31 further runs of fast samples read clean. The cause in the readout path is not found. |
| Model's ramp trip at ss_0C_1v70 | In CI at commit 3cc25bb the model's static trip on the ramp, with its shaper on, lay 0.16 uA above the transistors', although the fit with the shaper off matched it. In CI at commit 0ac43bd it agreed within 0.0001 uA. The cause of the earlier gap is not found. The aim is 0.1 uA. |

Other limits of the present design:
- `x` carries twice the capacitance budgeted before layout, and bringing it onto one row of the core is later work for the stretch response goal.
- The drawn load and sink arrays are not common-centroid (Layout).
- Trimmed parts held at 85 C and 1.7 V leave 0.25 uA of the trim row (Load cascodes above).
- At ff_85C_1v70 with 3 uA sourced into `in` the input resistance at trim code 0 is 292.6 Ohm, 2.5% inside its row (275.9 Ohm at idle).
- The DACs and the counter are not drawn with the core.
