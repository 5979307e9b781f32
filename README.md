# Spacor

Spacor is a hard-macro photon-counting channel for a bump-bonded multi-anode photomultiplier readout chip, on SKY130 at 1.8 V. Each anode sinks 5 ns current pulses from the channel input. The channel compares that current with a programmable threshold at an input node held near 0.5 V by a regulated common gate, turns the difference into a logic pulse and counts it in a 4-bit Gray-coded counter. A signed trim DAC, set by a production trim procedure, centres the trip on the threshold.

## Block diagram

```
            vdd                               vdd
             |                                 |
  thr[3:0] --[threshold DAC]--+         [PMOS load 48 uA, cascoded]
 trim[4:0] --[trim DAC]-------+                |
                              |                x --+--[inv]--[inv]-- raw_n --[hit shaper]-- hit_n --> [counter] --> count[3:0]
  detector ----- in ----------+-------- M1     |   |                              ^    ^
  (2 pF, sinks)   |                     | g   [upper and lower clamps of x,    inhibit rst_n
                  |          +---[feedback amp]   levels from an inverter replica]
             [50 uA sink]    in (inverting), vref (non-inverting)
```

| Block | File | Ports |
|---|---|---|
| Common-gate input | `circuits/cg_input.sp` | in g x fire nbias ncas pbias pcas vclh vcll vm vdd vss |
| Feedback amplifier | `circuits/fb_amp.sp` | inp inn out pbias vdd vss |
| Gain stage | `circuits/gain_stage.sp` | x raw_n fire vdd vss |
| Bias | `circuits/bias.sp` | ibias nbias ncas pbias pcas vclh vcll vm vdd vss |
| Core (drawn) | `circuits/frontend.sp`, `layout/frontend.py` | in vref ibias raw_n nbias ncas pbias pcas vdd vss |
| Hit shaper (drawn) | `circuits/hit_shaper.sp`, `layout/hit_shaper.py` | raw_n hit_n nbias pbias vdd vss |
| Threshold DAC | `circuits/threshold_dac.sp` | out b3 b2 b1 b0 pbias pcas vdd vss |
| Trim DAC | `circuits/trim_dac.sp` | out t4 t3 t2 t1 t0 nbias ncas pbias pcas vdd vss |
| Counter | `rtl/counter.sv` | hit_n inhibit rst_n count[3:0] |
| Channel | `circuits/channel.sp` | in vref ibias thr3..thr0 trim4..trim0 inhibit rst_n count3..count0 vdd vss |

The trim code is two's complement, so the trim current is -4 t4 + 2 t3 + t2 + 0.5 t1 + 0.25 t0 uA, and a positive code raises the trip. The core's output is the gain stage's `raw_n`, and the hit shaper between it and the counter's clock `hit_n` serves each fall of `raw_n` with one clock pulse of a guaranteed least low and high time, and holds one further fall pending while it is busy. The shaper drives the counter's four clock pins directly, with no clock tree. The counter counts on the falling edge of `hit_n`, holds while `inhibit` is high, clears while `rst_n` is low and saturates at 15.

## Results

The core (common-gate input, feedback amplifier, gain stage and bias) is drawn by `layout/frontend.py`, and every channel bench simulates its extracted netlist, with the DACs as schematics and the counter as the routed netlist of the OpenROAD flow with its routed wiring. The log of each run shows this: its `cells.spice` begins the core with "frontend, extracted by Magic". signoff still labels the channel's rows "met on the schematic", because the DACs and the counter are not drawn with the core. The loop bench is the exception: it opens the loop inside the core, so it runs on the block schematics with the extracted wiring of each net lumped to ground.

The hit shaper is drawn by `layout/hit_shaper.py`, signed off on its own configuration, and placed in the channel as a second drawn leaf, so every channel bench also simulates its extracted netlist. The counter's constraints clock it at the 4.5 ns period and 1.2 ns high time that the shaper's rows guarantee.

The figures below were made by `.ci/run` (that is, `make test`) on a clean clone of commit 0ac43bd on 2026-12-26, with an empty HOME. It ended with SIGNOFF PASS for the core's, the shaper's and the channel's configurations, with the twelve open items of `signoff/pending` printed after them (`trim-readout-retry` was listed after it). It ran 536 unit tests (17 listed misses) and caught all four planted faults. It took 1,902 s (31 min 42 s) on 8 cores, over the 30 minutes that CI may take, and the channel's rows took 1,724 s of it. The trim bench's 100 mismatch samples took 80 s of wall time each on average (7.9 staircases a sample, 10 or 11 at tt_27C_1v80, which holds every sample at all four combinations of the temperature and supply ends). In that run 19 of the 40 fast samples were run once more after a `RecordError` in their first staircase, where count bit 1 read low at counts 2 and 3, which the counter's logic cannot give, and every second run read clean. A second clean-clone run of the same commit took 2,127 s, ran no sample again and gave the same figures, and 31 further runs of fast samples read clean, so the cause is not found (listed as `trim-readout-retry`). The datasheet (`doc/datasheet.md`) gives the same figures with the curves, the model's parameters and the counter's timing.

| Row | Limit | Netlist | tt_27C_1v80 | ss_85C_1v70 | ss_0C_1v70 | ff_0C_1v90 | ff_85C_1v70 | Status |
|---|---|---|---|---|---|---|---|---|
| Response (`response.delay_ns`) | at most 5 ns, extracted | extracted core and shaper, routed counter | 2.79 ns | 3.40 ns | 3.48 ns | 2.33 ns | 2.82 ns | met |
| Input resistance at 10 MHz (`rin.zin_ohm`), at idle, with 3 uA sourced into `in` and with 3 uA sunk, trim code 0 | at most 300 Ohm, extracted | extracted | 228.9, 243.5 and 218.1 Ohm | 246.7, 262.2 and 235.3 Ohm | 217.1, 231.0 and 206.9 Ohm | 233.1, 247.4 and 222.6 Ohm | 275.9, 292.6 and 263.9 Ohm | met |
| Input resistance of the core alone (`rin_core.zin_ohm`, core configuration), at idle | at most 300 Ohm, extracted | extracted | 228.9 Ohm | 246.7 Ohm | 217.1 Ohm | 233.1 Ohm | 275.9 Ohm | met, signed off |
| 100 MHz train (`train.count`) | exactly 12 | extracted core and shaper, routed counter | 12 | 12 | 12 | 12 | 12 | met |
| Phase margin (`loop.pm_deg`) | at least 50 deg | schematic with extracted wiring | 53.0 deg | 54.2 deg | 53.9 deg | 56.5 deg | 58.7 deg | met |
| Threshold error after trim (`trim.error_ua`), 20 samples | within +-1 uA | extracted core and shaper, RTL counter | -0.15 to +0.15 uA | +0.25 to +0.65 uA | +0.15 to +0.45 uA | -0.35 to +0.05 uA | +0.35 to +0.75 uA | met |
| Trim held at the corner's share of 0 or 85 C and 1.7 or 1.9 V (`trim.grid_error_ua`, project row), 20 samples | within +-1 uA | extracted core and shaper, RTL counter | -0.35 to +0.55 uA | -0.05 to +0.65 uA | -0.35 to +0.45 uA | -0.35 to +0.45 uA | -0.35 to +0.75 uA | met |
| Channel power over the train (`train.power_mw`), trim code -1, count pins unloaded, no pedestal and +3 uA sinking | at most 0.8 mW at tt | extracted core and shaper, routed counter | 0.760 and 0.764 mW | | | | | met |
| Stretch: response at typical | at most 3 ns, extracted | extracted | 2.79 ns | | | | | met |
| Stretch: threshold DAC DNL (`dac.dnl_max_lsb`), 20 samples | at most 0.25 LSB | schematic | 0.017 to 0.070 LSB | | | | | met |
| Function at typical (`channel.count`) | exactly 6 | extracted core and shaper, routed counter | 6 | | | | | met |
| Model delay error (`model.delay_error_ns`) | at most 0.7 ns | model against extracted core and shaper | 0.031 ns | 0.037 ns | 0.028 ns | 0.023 ns | 0.034 ns | met |
| Counter bench (`counter.failures`) | 0 failures | RTL, and RTL around the model | 0 | | | | | met |
| Counter reset test (`counter.unknown_bits`) | 0 bits | RTL and routed netlist in Icarus | 0 | | | | | met |
| Counter setup slack (`flow.setup_slack_ns`), slow and fast Liberty, 5% derate | at least 0 ns | routed, 4.5 ns period | 0.94 ns | | | | | met |
| Counter hold slack (`flow.hold_slack_ns`) | at least 0 ns | routed | 0.18 ns | | | | | met |
| Counter clock pulse width slack (`flow.pulse_width_slack_ns`), 1.2 ns high time | at least 0 ns | routed | 0.32 ns | | | | | met |
| Counter route violations (`flow.route_violations`) | 0 | routed | 0 | | | | | met |
| Shaper's least period (`shaper.least_period_ns`, shaper configuration), 20 samples at tt | at least 4.5 ns | extracted shaper | 5.88 ns | | | | | met, signed off |
| Shaper's least high time (`shaper.least_high_ns`), 20 samples at tt | at least 1.2 ns | extracted shaper | 2.39 ns | | | | | met, signed off |

Planted faults, each caught in that run: `amp_output_diode_wide` (input resistance), `clamp_length_copied` (response, and a move of the model's charge term), `counter_saturation_gray` (counter bench) and `clamp_well_on_vdd` (LVS of the core).

The shaper's configuration runs its mismatch samples at the typical corner, as signoff runs a row with samples: 5.88 to 6.60 ns of least period and 2.39 to 2.73 ns of least high time over the 20 samples in that CI run. Its recorded runs with 20 samples at ff_85C_1v70 and ss_0C_1v70 gave least periods of 5.26 to 5.91 ns and 6.80 to 8.10 ns and least high times of 2.09 to 2.48 ns and 2.72 to 3.05 ns (commit 488dc97). `make shaper-search` through the whole extracted channel at tt_27C_1v80, ss_0C_1v70 and ff_0C_1v90 counted 312 pairs across their limits as the shaper's pending rule allows, with no fall of `hit_n` closer than 5.78 ns to the last and no high time under 2.53 ns (commit a7a2071). The flip-flops' clock pins sit on `hit_n`, so the response row is also the delay to them.

### Offset before and after trim

The untrimmed error is the pulsed trip at threshold code 8 minus 16 uA, read from the coarse staircase (0.7 uA steps). The trimmed error is read at 27 C and 1.8 V, and the held error at the corner's own supply and temperature (the `trim_error` row). Each range is the least and greatest over the 20 samples of each corner in the CI run of commit 0ac43bd. Every sample was written within five or six readings, with a DAC span of 7.6 to 8.1 uA and no flag.

| Corner | Untrimmed, at 27 C and 1.8 V | Trimmed, at 27 C and 1.8 V | Held at the corner | Trim codes written |
|---|---|---|---|---|
| tt_27C_1v80 | -1.1 to +1.7 uA | -0.15 to +0.15 uA | -0.15 to +0.15 uA | -6 to +4 |
| ss_85C_1v70 | -0.4 to +2.4 uA | -0.15 to +0.15 uA | +0.25 to +0.65 uA | -8 to +1 |
| ss_0C_1v70 | -0.4 to +2.4 uA | -0.15 to +0.15 uA | +0.15 to +0.45 uA | -8 to +1 |
| ff_0C_1v90 | -2.5 to +1.0 uA | -0.15 to +0.15 uA | -0.35 to +0.05 uA | -2 to +9 |
| ff_85C_1v70 | -2.5 to +1.0 uA | -0.15 to +0.15 uA | +0.35 to +0.75 uA | -2 to +9 |

The two slow and the two fast corners share their samples up to the hold, because trimming is done at 27 C and 1.8 V for the sample's process and mismatch. The untrimmed error stays inside the -3.5 to +3.25 uA that leaves 0.5 uA of trim range at each end.

Each corner also holds its samples at both supply ends at its own temperature, and the typical corner at all four combinations, so every process is held at each combination of 0 or 85 C and 1.7 or 1.9 V (the `trim_hold_grid` row). In the same CI run all 20 samples of each process stayed inside the +-1 uA row:

| Process | 0 C, 1.7 V | 0 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V |
|---|---|---|---|---|
| tt | +0.15 to +0.45 uA | -0.35 to -0.05 uA | +0.25 to +0.55 uA | -0.15 to +0.05 uA |
| ss | +0.15 to +0.45 uA | -0.35 to -0.05 uA | +0.25 to +0.65 uA | -0.05 to +0.35 uA |
| ff | +0.15 to +0.45 uA | -0.35 to +0.05 uA | +0.35 to +0.75 uA | -0.35 to -0.05 uA |

The worst is +0.75 uA, fast parts at 85 C and 1.7 V.

### Start-up and low thresholds

- Reset must stay asserted for 1.5 us after the supply reaches its level, because `pbias` settles to within 1 mV only 1.3 us after the ramp. Every bench that starts from a ramp releases `rst_n` at 1.5 us.
- The lowest usable threshold code with a +3 uA pedestal is 4. From power-up with a +3 uA pedestal, six 12 uA pulses counted 6 at code 4 at tt_27C_1v80, ss_0C_1v70 and ff_85C_1v70, while at code 3 the channel stayed fired after a pulse at tt_27C_1v80 and ff_85C_1v70 (`make low-codes` on the routed counter, commit 7d34031, 2026-12-25).

### Simulation notes

Each bench simulates one of three counter netlists:

| Counter netlist | Benches |
|---|---|
| Routed netlist of the OpenROAD flow (`build/counter/counter.spice`, typed out by `scripts/counter_spice.py` from the flow's `6_final.v`; the 20 cells of synthesis, with no clock tree and no port buffers) | `channel`, `train`, `response`, `rin`, `loop`, `trip`, `overload`, `pedestal`, and the recorded `pair`, `low_codes`, `train_flat_top`, `inhibit_sweep` |
| RTL through d_cosim (`build/counter/counter_cosim.so`, built by Verilator) | `trim`, `model` and the model's recorded runs, and the model-driven part of `counter` |
| RTL and routed netlist in Verilator and Icarus | `counter` (self-checking bench and reset test) |

- One trim sample at ss_85C_1v70 without mismatch took 28.8 s of CPU for the whole `signoff sim` command, extraction included (`trim` bench with `--samples 0`, 4 staircases, commit 0896947, 2026-12-24), against 146 s with the transistor counter in an earlier session.
- The decks that simulate the counter's cells use Gear with a 50 ps step, and `make half-step` repeats them at 25 ps with every count unchanged.

The macro's datasheet is `doc/datasheet.md`. The sweeps that are not in CI are in the notes Recorded runs, the design failures in the notes Design failures, and the review findings with their tests in Design review of the channel, all under `doc/`.

## Running it

The project's sign-off is the `signoff` command installed on the machine. Only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. `make` needs these tools:

| Tool | Used for | How `.ci/run` gets it |
|---|---|---|
| `signoff` | sign-off of both configurations | comes with the machine; checked |
| ngspice and libngspice (`/usr/local/lib/libngspice.so`) | every bench; libngspice for the trim and model benches | comes with the machine; checked |
| sky130A PDK under `$PDK_ROOT` | models, cells, DRC and LVS decks | comes with the machine; checked |
| Yosys with `read_slang` | counter synthesis | comes with the machine; checked |
| OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow` in both the Makefile and `.ci/run`) | routed counter (`make counter`) | comes with the machine; checked |
| OpenSTA's `sta` | timing of the routed counter in the `flow` bench | comes with OpenROAD on the machine; checked |
| Verilator and g++ | counter RTL for d_cosim (`ngspice vlnggen`) and the counter's self-checking bench | Debian packages, installed when missing |
| Icarus Verilog | reset test of the RTL and the routed netlist | Debian package, installed when missing |
| OpenVAF | Verilog-A model (`make model`) | comes with the machine; checked |
| Magic, netgen and KLayout | DRC, LVS and extraction inside `signoff` | come with the machine; checked |
| klayout Python module in `$PYTHON_EXE` | `layout/frontend.py`, `layout/hit_shaper.py` and the routed counter's picture | comes with the machine; checked |
| Python 3 with venv, make, patch | the project's scripts; packages pinned in `requirements.txt` go into `build/venv` | make and patch are Debian packages, installed when missing |

```
make          # builds the venv, the routed counter, the model and the layout, then runs the channel and response benches at typical
make layout   # draws the core and the hit shaper into build/layout/
make test     # unit tests, then signoff run on signoff/channel.toml with signoff/frontend.toml and signoff/hit_shaper.toml beside it, their reports, then signoff/pending
make plots    # reruns the datasheet's curves and redraws the PNG plots in doc/
```

`make test` is the command that CI runs, after `make setup counter`. The recorded sweeps (`trim-hold-grid`, `pulse-pair`, `shaper-search`, `pulse-pair-model`, `low-codes`, `train-flat-top`, `trim-dead-bit`, `count-loss`, `model-amplitude`, `inhibit-sweep`, `extra-benches`, `half-step`, `pedestal-start`, `crossings`, `loop-trim`) are make targets whose results are in the notes Recorded runs rather than in CI. `make plots` installs matplotlib (pinned in `requirements-plots.txt`) into the same venv.

The machine's own `python3` shares site-packages with the interpreter that `signoff` uses, so nothing is installed into it.
