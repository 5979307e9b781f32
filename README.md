# Spacor

Spacor is a hard-macro photon-counting channel for a bump-bonded multi-anode photomultiplier readout chip, on SKY130 at 1.8 V. Each anode sinks 5 ns current pulses from the channel input. The channel compares that current with a programmable threshold at an input node held near 0.5 V by a regulated common gate, turns the difference into a logic pulse and counts it in a 4-bit Gray-coded counter. A signed trim DAC, set by a production trim procedure, centres the trip on the threshold.

## Block diagram

```
            vdd                               vdd
             |                                 |
  thr[3:0] --[threshold DAC]--+         [PMOS load 49 uA, cascoded]
 trim[4:0] --[trim DAC]-------+                |
                              |                x --+--[inv]--[inv]-- hit_n --> [counter] --> count[3:0]
  detector ----- in ----------+-------- M1     |   |                              ^    ^
  (2 pF, sinks)   |                     | g   [upper and lower clamps of x,    inhibit rst_n
                  |          +---[feedback amp]   levels from an inverter replica]
             [50 uA sink]    in (inverting), vref (non-inverting)
```

| Block | File | Ports |
|---|---|---|
| Common-gate input | `circuits/cg_input.sp` | in g x fire nbias ncas pbias pcas vclh vcll vdd vss |
| Feedback amplifier | `circuits/fb_amp.sp` | inp inn out pbias vdd vss |
| Gain stage | `circuits/gain_stage.sp` | x hit_n fire vdd vss |
| Bias | `circuits/bias.sp` | ibias nbias ncas pbias pcas vclh vcll vdd vss |
| Core (drawn) | `circuits/frontend.sp`, `layout/frontend.py` | in vref ibias hit_n nbias ncas pbias pcas vdd vss |
| Threshold DAC | `circuits/threshold_dac.sp` | out b3 b2 b1 b0 pbias pcas vdd vss |
| Trim DAC | `circuits/trim_dac.sp` | out t4 t3 t2 t1 t0 nbias ncas pbias pcas vdd vss |
| Counter | `rtl/counter.sv` | hit_n inhibit rst_n count[3:0] |
| Channel | `circuits/channel.sp` | in vref ibias thr3..thr0 trim4..trim0 inhibit rst_n count3..count0 vdd vss |

The trim code is two's complement, so the trim current is -4 t4 + 2 t3 + t2 + 0.5 t1 + 0.25 t0 uA, and a positive code raises the trip. The counter counts on the falling edge of `hit_n`, holds while `inhibit` is high, clears while `rst_n` is low and saturates at 15.

## Results

The core (common-gate input, feedback amplifier, gain stage and bias) is drawn by `layout/frontend.py` and every channel bench simulates its extracted netlist, with the DACs and the counter as schematics. The log of each run shows this: its `cells.spice` begins the core with "frontend, extracted by Magic". signoff still labels the channel's rows "met on the schematic", because the DACs and the counter are not drawn. The loop bench is the exception: it opens the loop inside the core, so it runs on the block schematics with the extracted wiring of each net lumped to ground.

The figures below were made by `.ci/run` (that is, `make test`) on a clean clone of commit 3066d58 on 2026-12-24, with an empty HOME. It ended with SIGNOFF PASS for the core's configuration and SIGNOFF OPEN for the channel's, and took 820 s on 8 cores.

| Row | Limit | Netlist | tt_27C_1v80 | ss_85C_1v70 | ss_0C_1v70 | ff_0C_1v90 | ff_85C_1v70 | Status |
|---|---|---|---|---|---|---|---|---|
| Response (`response.delay_ns`) | at most 5 ns, extracted | extracted | 2.18 ns | 2.65 ns | 2.62 ns | 1.83 ns | 2.16 ns | met |
| | | schematic | 1.53 ns | 1.85 ns | 1.83 ns | 1.22 ns | 1.49 ns | |
| Input resistance at 10 MHz (`rin.zin_ohm`) | at most 300 Ohm, extracted | extracted | 228.7 Ohm | 246.5 Ohm | 216.7 Ohm | 232.8 Ohm | 275.9 Ohm | met |
| | | schematic | 222.1 Ohm | 235.5 Ohm | 208.9 Ohm | 229.1 Ohm | 271.1 Ohm | |
| Input resistance of the core alone (`rin_core.zin_ohm`, core configuration) | at most 300 Ohm, extracted | extracted | 228.7 Ohm | 246.5 Ohm | 216.7 Ohm | 232.8 Ohm | 275.9 Ohm | met, signed off |
| 100 MHz train (`train.count`) | exactly 12 | extracted core | 12 | 12 | 12 | 12 | 12 | met |
| Phase margin (`loop.pm_deg`) | at least 50 deg | schematic with extracted wiring | 53.0 deg | 54.5 deg | 54.2 deg | 56.5 deg | 58.6 deg | met |
| Threshold error after trim (`trim.error_ua`), 20 samples | within +-1 uA | extracted core | -0.15 to +0.15 uA | +0.15 to +0.45 uA | +0.35 to +0.65 uA | -0.35 to +0.15 uA | -0.05 to +0.65 uA | met |
| Channel power over the train (`train.power_mw`) | at most 0.8 mW at tt | extracted core | 0.728 mW | | | | | met |
| Stretch: response at typical | at most 3 ns, extracted | extracted | 2.18 ns | | | | | met |
| Stretch: threshold DAC DNL (`dac.dnl_max_lsb`), 20 samples | at most 0.25 LSB | schematic | 0.019 to 0.093 LSB | | | | | met |
| Function at typical (`channel.count`) | exactly 6 | extracted core | 6 | | | | | met |
| Model delay error (`model.delay_error_ns`) | at most 0.7 ns | | | | | | | not built |
| Counter RTL bench and reset test | 0 failures, 0 unknown bits | | | | | | | not built |
| Counter flow: setup and hold slack, route violations | at least 0 ns, 0 violations | | | | | | | not built |

The schematic lines of `rin` come from `signoff sim` of `rin` with `--schematic` at commit 3066d58 (2026-12-24), which carries junction areas but no wiring. The response deck probes the extracted core's flat net `xbias_vm`, so on the schematic it finds nothing; its schematic line comes from scratch copies of that run's decks with the probe renamed to `xbias.vm`, run by ngspice on the same day. The core alone was drawn at 98.8 by 183.4 um (18,398 um2) with 1.14 pF of wiring over all its nets, and it passed KLayout and Magic DRC and netgen LVS in the same CI run. The plan budgets 270 Ohm for the worst input resistance, and the extracted core gives 275.9 Ohm at ff_85C_1v70, inside the specification's 300 Ohm but over that budget. Power at tt rose from 0.662 mW to 0.728 mW when the first inverter and its replica got a second finger (trim attempt 3).

### Offset before and after trim

The untrimmed error is the pulsed trip at threshold code 8 minus 16 uA, read from the coarse staircase (0.7 uA steps). The trimmed error is read at 27 C and 1.8 V, and the held error at the corner's own supply and temperature (the `trim_error` row). Each range is the least and greatest over the samples of the CI run.

| Corner | Untrimmed, at 27 C and 1.8 V | Trimmed, at 27 C and 1.8 V | Held at the corner | Trim codes written |
|---|---|---|---|---|
| tt_27C_1v80 | -1.1 to +1.0 uA | -0.15 to +0.15 uA | -0.15 to +0.15 uA | -4 to +3 |
| ss_85C_1v70 | -0.4 to +1.7 uA | -0.05 to +0.15 uA | +0.15 to +0.45 uA | -7 to 0 |
| ss_0C_1v70 | -0.4 to +1.7 uA | -0.05 to +0.15 uA | +0.35 to +0.65 uA | -7 to 0 |
| ff_0C_1v90 | -1.8 to -0.4 uA | -0.15 to +0.15 uA | -0.35 to +0.15 uA | 0 to +8 |
| ff_85C_1v70 | -1.8 to -0.4 uA | -0.15 to +0.15 uA | -0.05 to +0.65 uA | 0 to +8 |

The two slow and the two fast corners share their samples up to the hold, because trimming is done at 27 C and 1.8 V for the sample's process and mismatch. The untrimmed error stays inside the -3.5 to +3.25 uA that leaves 0.5 uA of trim range at each end.

### Start-up and low thresholds

- Reset must stay asserted for 1.5 us after the supply reaches its level, because `pbias` settles to within 1 mV only 1.3 us after the ramp. Every bench that starts from a ramp releases `rst_n` at 1.5 us.
- The lowest usable threshold code with a +3 uA pedestal is 4. At code c the static trip is about 2c - 1 uA (the code 0 static trip is -0.86 to -1.82 uA over the corners in `make extra-benches` at commit 0896947, and code 8 is 14.07 to 14.85 uA), and the channel must release after each pulse, 2 uA below the trip. At code 4 the release sits near +4.1 uA at the worst corner (ff_85C_1v70), above the pedestal; at code 3 it would sit near +2.1 uA, below it. This is derived from those runs, not simulated at code 4.

### Simulation notes

- The trim bench simulates the counter as its RTL (`rtl/counter.sv`) through ngspice's d_cosim, using a Verilator model that `make counter` builds at `build/counter/counter_cosim.so`. Every other bench keeps the transistor counter. One trim sample at ss_85C_1v70 without mismatch took 28.8 s of CPU for the whole `signoff sim` command, extraction included (`trim` bench with `--samples 0`, 4 staircases, commit 0896947, 2026-12-24), against 146 s with the transistor counter in an earlier session.
- The decks that simulate the counter's cells use Gear with a 50 ps step, and `make half-step` repeats them at 25 ps with every count unchanged.

The sweeps that are not in CI (`make extra-benches`, `half-step`, `pedestal-start`, `crossings`, `trim-hold-grid`, `loop-trim`) are in the notes Recorded runs. The design failures met so far are in the notes Design failures, and the review findings with their tests are in Design review of the channel, all under `doc/`. The layout of the core is `doc/frontend_layout.png`.

## Running it

The project's sign-off is the `signoff` command installed on the machine. Only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. `make` needs these tools:

| Tool | Used for | How `.ci/run` gets it |
|---|---|---|
| `signoff` | sign-off of both configurations | comes with the machine; checked |
| ngspice and libngspice (`/usr/local/lib/libngspice.so`) | every bench; libngspice for the trim and model benches | comes with the machine; checked |
| sky130A PDK under `$PDK_ROOT` | models, cells, DRC and LVS decks | comes with the machine; checked |
| Yosys with `read_slang` | counter synthesis | comes with the machine; checked |
| OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` | routed counter (`make counter`) and the `flow` bench | comes with the machine; checked |
| Verilator and g++ | counter RTL for d_cosim (`ngspice vlnggen`) and the counter's self-checking bench | Debian packages, installed when missing |
| Icarus Verilog | reset test of the RTL and the routed netlist | Debian package, installed when missing |
| OpenVAF | Verilog-A model (`make model`) | comes with the machine; checked |
| Magic, netgen and KLayout | DRC, LVS and extraction inside `signoff` | come with the machine; checked |
| klayout Python module in `$PYTHON_EXE` | `layout/frontend.py` and the routed counter's picture | comes with the machine; checked |
| Python 3 with venv, make, patch | the project's scripts; packages pinned in `requirements.txt` go into `build/venv` | make and patch are Debian packages, installed when missing |

```
make          # builds the venv, the routed counter, the model and the layout, then runs the channel and response benches at typical
make layout   # draws the core into build/layout/frontend.gds
make test     # unit tests, then signoff run on signoff/frontend.toml and signoff/channel.toml, then prints signoff/pending
make plots    # reruns the datasheet's curves and redraws the PNG plots in doc/
```

`make test` is the command that CI runs, after `make setup counter`. The recorded sweeps (`trim-hold-grid`, `pulse-pair`, `pulse-pair-model`, `low-codes`, `train-flat-top`, `trim-dead-bit`, `count-loss`, `model-amplitude`, `inhibit-sweep`, `extra-benches`, `half-step`, `pedestal-start`, `crossings`, `loop-trim`) are make targets whose results are in the notes Recorded runs rather than in CI. `make plots` installs matplotlib (pinned in `requirements-plots.txt`) into the same venv.

The machine's own `python3` shares site-packages with the interpreter that `signoff` uses, so nothing is installed into it.
