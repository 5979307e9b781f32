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

RESULTS_TABLE

## Running it

The project needs the `signoff` command installed on the machine, with ngspice, Yosys and the sky130A PDK under `$PDK_ROOT`. It is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

```
make          # builds the Python environment and the counter netlist, then runs the channel and response benches at typical
make test     # unit tests, then signoff run signoff/channel.toml, then prints signoff/pending
```

`make test` is the command that CI runs. `make trim-hold-grid` holds trimmed samples at the four supply and temperature extremes and is recorded in the datasheet notes rather than run in CI.

The Python code (trim procedure, trim bench, netlist script) runs in a virtual environment under `build/venv` with the pinned packages of `requirements.txt`. The machine's own `python3` shares site-packages with the interpreter that `signoff` uses, so nothing is installed into it.
