# Spacor

Spacor is a hard-macro photon-counting channel for a bump-bonded multi-anode photomultiplier readout chip, on SKY130 at 1.8 V. Each anode sinks 5 ns current pulses from the channel input. The channel compares that current with a programmable threshold at an input node held near 0.5 V by a regulated common gate, turns the difference into a logic pulse and counts it in a 4-bit Gray-coded counter. A signed trim DAC, set by a production trim procedure, centres the trip on the threshold.

## Block diagram

```
            vdd                               vdd
             |                                 |
  thr[3:0] --[threshold DAC]--+         [PMOS load 50 uA, cascoded]
 trim[4:0] --[trim DAC]-------+                |
                              |                x --+--[inv]--[inv]-- hit_n --> [counter] --> count[3:0]
  detector ----- in ----------+-------- M1     |   |                              ^    ^
  (2 pF, sinks)   |                     | g   [upper and lower clamps of x,    inhibit rst_n
                  |          +---[feedback amp]   levels from an inverter replica]
             [50 uA sink]    in (inverting), vref (non-inverting)
```

| Block | File | Ports |
|---|---|---|
| Common-gate input | `circuits/cg_input.sp` | in g x nbias ncas pbias pcas vclh vcll vdd vss |
| Feedback amplifier | `circuits/fb_amp.sp` | inp inn out pbias vdd vss |
| Gain stage | `circuits/gain_stage.sp` | x hit_n vdd vss |
| Bias | `circuits/bias.sp` | ibias nbias ncas pbias pcas vclh vcll vdd vss |
| Core | `circuits/frontend.sp` | in vref ibias hit_n nbias ncas pbias pcas vdd vss |
| Threshold DAC | `circuits/threshold_dac.sp` | out b3 b2 b1 b0 pbias pcas vdd vss |
| Trim DAC | `circuits/trim_dac.sp` | out t4 t3 t2 t1 t0 nbias ncas pbias pcas vdd vss |
| Counter | `rtl/counter.sv` | hit_n inhibit rst_n count[3:0] |
| Channel | `circuits/channel.sp` | in vref ibias thr3..thr0 trim4..trim0 inhibit rst_n count3..count0 vdd vss |

The trim code is two's complement, so the trim current is -4 t4 + 2 t3 + t2 + 0.5 t1 + 0.25 t0 uA, and a positive code raises the trip. The counter counts on the falling edge of `hit_n`, holds while `inhibit` is high, clears while `rst_n` is low and saturates at 15.

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, because the core is not drawn yet. None comes from the model or an extracted layout. They were made by `.ci/run` (that is, `make test` and so `signoff run signoff/channel.toml`) on a clean clone of commit 4fe4751 on 2026-12-24, and again, with the same figures, on commit 6699e07, whose run ended with SIGNOFF OPEN. Each run took 22 minutes on 8 cores. The circuits and benches are unchanged since then.

| Row | Limit | tt_27C_1v80 | ss_85C_1v70 | ss_0C_1v70 | ff_0C_1v90 | Status |
|---|---|---|---|---|---|---|
| Response (`response.delay_ns`) | at most 5 ns, extracted | 1.79 ns | 2.19 ns | 2.35 ns | 1.66 ns | met on the schematic; extracted figure pending |
| 100 MHz train (`train.count`) | exactly 12 | 12 | 12 | 12 | 12 | met |
| Input resistance at 10 MHz (`rin.zin_ohm`) | at most 300 Ohm, extracted | 212.7 Ohm | 224.5 Ohm | 174.5 Ohm | 241.8 Ohm | met on the schematic; extracted figure pending |
| Phase margin (`loop.pm_deg`) | at least 50 deg | 62.2 deg | 65.7 deg | 54.9 deg | 72.0 deg | met |
| Threshold error after trim (`trim.error_ua`), 20 samples | within +-1 uA | -0.075 to +0.125 uA | -0.125 to +0.425 uA | +1.125 to +1.775 uA | +0.125 to +1.075 uA | **missed** at ss_0C_1v70 (20 of 20) and ff_0C_1v90 (1 of 20) |
| Channel power over the train (`train.power_mw`) | at most 0.8 mW at tt | 0.647 mW | | | | met |
| Stretch: response at typical | at most 3 ns, extracted | 1.79 ns | | | | met on the schematic |
| Stretch: threshold DAC DNL (`dac.dnl_max_lsb`), 20 samples | at most 0.25 LSB | 0.013 to 0.078 LSB | | | | met |
| Function at typical (`channel.count`) | exactly 6 | 6 | | | | met |
| Model delay error (`model.delay_error_ns`) | at most 0.7 ns | | | | | not built |
| Counter RTL bench and reset test | 0 failures, 0 unknown bits | | | | | not built |
| Counter flow: setup and hold slack, route violations | at least 0 ns, 0 violations | | | | | not built |

The untrimmed error of the pulsed trip at threshold code 8 (`trim.raw_error_ua`, from the coarse staircase, good to about 0.33 uA) spans -0.6 to +3.3 uA over the 80 samples, and the trim procedure wrote codes from -14 to +3. Trimmed at 27 C and 1.8 V, the error stays within 0.13 uA at the trim point itself.

Further figures from the same run:
- The lowest level of `in` during the train is 0.448 V (ff_0C_1v90) to 0.464 V (ss_85C_1v70).
- `x` crosses the replica's switching point 1.05 to 1.43 ns after the detector current crosses 16 uA.
- At idle, `in` sits at 0.456 to 0.472 V. There the amplifier tail keeps 0.092 V of saturation margin at ss_0C_1v70, the lowest of the corners, and every sink and sink cascode keeps at least 0.046 V (the trim DAC's sink at ff_0C_1v90). These margins are taken at the idle level of `in`, not at the 0.40 V floor.
- One trim sample at ss_85C_1v70 without mismatch took 146 s of CPU (`signoff sim` of the `trim` bench with `--samples 0`, 5 staircases). That is above the 60 s aimed for, and it makes the `trim` bench most of the CI time. The counter is still simulated on transistors in this bench.

The runs of `make loop-trim` and the other one-off checks are in the notes Recorded runs. The design failures met so far are in the notes Design failures, and the review findings with their tests are in Design review of the channel, all under `doc/`.

## Running it

The project needs the `signoff` command installed on the machine, with ngspice, Yosys and the sky130A PDK under `$PDK_ROOT`. It is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

```
make          # builds the Python environment and the counter netlist, then runs the channel and response benches at typical
make test     # unit tests, then signoff run signoff/channel.toml, then prints signoff/pending
```

`make test` is the command that CI runs. `make trim-hold-grid` holds trimmed samples at the four supply and temperature extremes and is recorded in the datasheet notes rather than run in CI.

The Python code (trim procedure, trim bench, netlist script) runs in a virtual environment under `build/venv` with the pinned packages of `requirements.txt`. The machine's own `python3` shares site-packages with the interpreter that `signoff` uses, so nothing is installed into it.
