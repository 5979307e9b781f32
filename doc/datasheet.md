# Spacor photon-counting channel

Spacor is one channel of a readout chip for a bump-bonded multi-anode photomultiplier, built as a hard macro on SKY130 at 1.8 V. Each anode sinks 5 ns current pulses from the channel input `in`. The channel holds `in` near 0.5 V with a regulated common gate, compares the detector current with a programmable threshold current at the drain of the common-gate device, turns the difference into a logic pulse on `hit_n` and counts its falling edges in a 4-bit saturating counter. A signed trim DAC, set once per part by a production trim procedure, centres the trip on the threshold.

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

The detector current, the 50 uA standing sink and both DAC currents meet at `in`. The common-gate device M1 (nfet_01v8_lvt) supplies the balance, and a PMOS-input feedback amplifier drives its gate so that `in` stays at `vref`. Its drain `x` is loaded by a cascoded PMOS source of about 49 uA. When the detector current exceeds the threshold, M1 needs more than the load gives and `x` falls through the switching point V_M of the first inverter. Two clamps hold `x` in a window around V_M, with levels taken from a replica of that inverter, so the charge that a pulse must remove from `x` before the decision is small and follows V_M over process, supply and temperature. The pulsed trip is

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
| Pulse edges (10 to 90 % of the ngspice pulse) | | 2 | | ns |
| Pulse width at half maximum | | 5 | | ns |
| Pulse rate | | | 100 | MHz |

Every figure below was taken with the detector as a current source in parallel with 2 pF, `vref` through 1 kOhm and the bias current from an ideal bench source. The threshold is code 8 (16 uA) and pulses peak at 32 uA unless a row says otherwise.

## Electrical characteristics

ELECTRICAL_TABLE

## Offset before and after trim

OFFSET_TABLE

## Typical curves

CURVES

## Power-up and reset

POWER_UP

## Reading the counter

READOUT

## Threshold and pedestal

PEDESTAL

## Production trim

TRIM

## Behavioural model

MODEL

## Counter

COUNTER

## Layout

LAYOUT

## Known limits and open items

OPEN
