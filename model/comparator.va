// Current comparator chain of the Spacor channel from in to hit_n.
`include "disciplines.vams"
`include "constants.vams"

module comparator(in, vref, hit_n, vdd, vss);
  inout in, vref, hit_n, vdd, vss;
  electrical in, vref, hit_n, vdd, vss;
  electrical g, x, stored, y1, y2, y3;
  electrical raw1, raw2, armed, request, taken, low, low_time, high, high_time;

  // INPUT
  parameter real gm_cg = 0.75e-3 from (0:inf);      // common-gate transconductance, S
  parameter real a_amp = 4.8 from (0:inf);          // feedback amplifier gain at low frequency
  parameter real tau_amp = 0.65e-9 from (0:inf);    // feedback amplifier time constant, s
  parameter real c_in = 0.28e-12 from [0:inf);      // capacitance of the input node, F
  parameter real i_cg_max = 250e-6 from (0:inf);    // largest current that the common gate adds to its idle, A

  // DECISION AT X
  parameter real i_trip = 15e-6;                    // static trip, A
  parameter real i_hyst = 2e-6 from [0:inf);        // trip minus release, A
  parameter real c_x = 70e-15 from (0:inf);         // capacitance at x, F
  parameter real v_m = 0.9 from (0:inf);            // first inverter switching point, V
  parameter real v_high = 1.1 from (0:inf);         // x at idle, V
  parameter real v_slope_high = 0.06 from (0:inf);  // upper clamp, V per e-fold of current
  parameter real v_slope_low = 0.06 from (0:inf);   // lower clamp, V per e-fold of current
  parameter real q_kick = 3e-15 from [0:inf);       // charge the dropped unit stores while off, C
  parameter real tau_store = 4e-9 from (0:inf);     // time constant of storing it, s
  parameter real tau_kick = 0.5e-9 from (0:inf);    // time constant of giving it to x on release, s

  // GAIN STAGE
  parameter real v_gain = 0.05 from (0:inf);        // overdrive of x that the first inverter's drive saturates at, V
  parameter real tau_gate = 0.3e-9 from (0:inf);    // time constant of each ladder section, s
  parameter real r_out = 100 from (0:inf);          // output resistance at hit_n, ohm

  // HIT SHAPER
  parameter real t_low = 2.6e-9 from (0:inf);       // least low time of hit_n, s
  parameter real t_high = 2.6e-9 from (0:inf);      // least high time of hit_n, s
  parameter real tau_latch = 10e-12 from (0:inf);   // time constant of setting and clearing the shaper's state cells, s
  parameter real tau_shaper = 0.2e-9 from (0:inf);  // time constant of each of the two sections before the shaper, s
  parameter integer shaper = 1 from [0:1];          // 1 if hit_n comes through the hit shaper, 0 if straight from the gain stage

  // Widths of the smooth steps, as a fraction of a level from 0 to 1. The
  // dropped load unit switches within 0.2 mV of x around v_m, so that its
  // positive feedback cannot trip the model before x reaches v_m.
  localparam real w_fire = 1e-3;
  localparam real w_logic = 0.02;
  localparam real w_time = 1e-3;   // the end of a timer, 6 ps of a 6 ns ramp
  localparam real w_edge = 2e-4;   // a cell read as done or cleared
  localparam real w_raw = 1e-3;    // raw_n read as low, at half its swing

  real supply, v_amp, ratio, i_m1, i_cg, firing, i_kick, i_load, i_knee, i_up, i_down, overdrive, swing;
  real raw_low, raw_high, request_set, low_done, high_done, running;

  analog function real beyond;
    input level, threshold, width;
    real level, threshold, width;
    begin
      beyond = 0.5 * (1.0 + tanh((level - threshold) / width));
    end
  endfunction

  // A cell's level read as on (past 0.5), done (past 0.9) or cleared (under 0.1)
  analog function real on;
    input level;
    real level;
    begin
      on = beyond(level, 0.5, w_logic);
    end
  endfunction

  analog function real done;
    input level;
    real level;
    begin
      done = beyond(level, 0.9, w_edge);
    end
  endfunction

  analog function real cleared;
    input level;
    real level;
    begin
      cleared = 1.0 - beyond(level, 0.1, w_edge);
    end
  endfunction

  // A state cell from 0 to 1, as tau_latch times its rate of change: set
  // pulls it up and clear pulls it down, and with neither it holds. It has no
  // positive feedback, and no loop of cells below has any, so each time step
  // has one solution however long it is. A latch that regenerated with a
  // 10 ps time constant had three at any step over about a picosecond, and
  // ngspice's iteration carried a settled latch to its other state (a second
  // hit_n fall in a long train). A cell that a short set leaves part way acts
  // on nothing, because its readers act only past 0.9 or under 0.1 within
  // 0.0002, and each set below lasts until its cell is past 0.9. A leak of
  // 1e-9 of the clear, 10 ms at 10 ps, gives the operating point a solution.
  analog function real cell_rate;
    input state, set, clear;
    real state, set, clear;
    begin
      cell_rate = set * (1.0 - state) - clear * state - 1e-9 * state;
    end
  endfunction

  analog begin
    supply = V(vdd, vss);

    // REGULATED INPUT
    // The amplifier output g carries its own deviation from idle, and its
    // target is limited to the swing that i_cg_max gives through gm_cg, so it
    // cannot wind up beyond the current that the common gate can pass.
    v_amp = i_cg_max / gm_cg;
    I(g, vss) <+ V(g, vss) - v_amp * tanh(a_amp * V(vref, in) / v_amp);
    I(g, vss) <+ ddt(tau_amp * V(g, vss));
    i_m1 = gm_cg * (V(vref, in) + V(g, vss));
    ratio = i_m1 / i_cg_max;
    i_cg = i_m1 / sqrt(sqrt(1.0 + ratio * ratio * ratio * ratio));
    I(vdd, in) <+ i_cg;
    I(in, vss) <+ ddt(c_in * V(in, vss));

    // TRIP AT X
    // I_trip is the load's surplus over the sink and the DACs, so x crosses
    // v_m when the common gate's current beyond idle reaches i_trip. The upper
    // clamp carries the whole surplus at idle, so a pulse must first remove
    // about c_x * (v_high - v_m). Both clamps pass i_knee with x at v_m.
    firing = 1.0 - beyond(V(y2, vss), 0.5, w_fire);
    i_load = i_trip - i_hyst * firing;
    i_knee = i_trip * exp((v_m - v_high) / v_slope_high);
    i_up = i_trip * limexp((V(x, vss) - v_high) / v_slope_high);
    i_down = i_knee * limexp((v_m - V(x, vss)) / v_slope_low);
    // While the unit is dropped its drain charges up, and on release that
    // charge goes into x, which lifts x above v_high for a few ns.
    I(stored, vss) <+ -(firing * tau_kick / tau_store * (1.0 - V(stored, vss)) - (1.0 - firing) * V(stored, vss));
    I(stored, vss) <+ ddt(tau_kick * V(stored, vss));
    i_kick = q_kick / tau_kick * (1.0 - firing) * V(stored, vss);
    I(vss, x) <+ i_load + i_kick - i_cg - i_up + i_down;
    I(x, vss) <+ ddt(c_x * V(x, vss));

    // GAIN STAGE
    // The first inverter integrates the overdrive of x past v_m, so its delay
    // follows the slew of x, and the two sections after it add a fixed delay.
    // Its output settles at 0 or 1, with a width of 1% of v_gain between.
    overdrive = tanh((V(x, vss) - v_m) / v_gain);
    swing = sqrt(overdrive * overdrive + 1e-4);
    I(y1, vss) <+ -(0.5 * overdrive + 0.5 * swing * (1.0 - 2.0 * V(y1, vss)));
    I(y1, vss) <+ ddt(tau_gate * V(y1, vss));
    I(y2, vss) <+ V(y2, vss) - V(y1, vss);
    I(y2, vss) <+ ddt(tau_gate * V(y2, vss));
    I(y3, vss) <+ V(y3, vss) - V(y2, vss);
    I(y3, vss) <+ ddt(tau_gate * V(y3, vss));

    // HIT SHAPER
    // Each fall of raw_n (y3 low) arms one request, and a request is served
    // with a low time of t_low and a high time of t_high. A fall that comes
    // while hit_n is held stays pending, and a third fall is lost.
    // The shaper reads raw_n as low below half its swing, as the shaper's set
    // stack does, within 1 mV so that a fall sets a request whole or not at
    // all, and as high above 0.7 of its swing, so a slow crossing near the
    // trip gives one request and not two.
    // Two more sections give the shaper's own delay from raw_n to hit_n.
    I(raw1, vss) <+ V(raw1, vss) - V(y3, vss);
    I(raw1, vss) <+ ddt(tau_shaper * V(raw1, vss));
    I(raw2, vss) <+ V(raw2, vss) - V(raw1, vss);
    I(raw2, vss) <+ ddt(tau_shaper * V(raw2, vss));
    raw_low = 1.0 - beyond(V(raw2, vss), 0.5, w_raw);
    raw_high = beyond(V(raw2, vss), 0.7, w_logic);

    // armed is set while raw_n is high and no request is left, and cleared
    // once a request is done; a request is set only while armed is done, so
    // one fall makes one request.
    I(armed, vss) <+ -cell_rate(V(armed, vss), raw_high * cleared(V(request, vss)), done(V(request, vss)));
    I(armed, vss) <+ ddt(tau_latch * V(armed, vss));

    // A request is cleared once the low time that serves it is done, and
    // taken is set once the request is cleared, which ends the clear; as in
    // the shaper's hand-over, a fall after that stays pending until the high
    // time ends. A fall while the request is set wins over the clear.
    request_set = 10.0 * raw_low * done(V(armed, vss));
    I(request, vss) <+ -cell_rate(V(request, vss), request_set,
                                  done(V(low, vss)) * cleared(V(taken, vss)) * (1.0 - request_set));
    I(request, vss) <+ ddt(tau_latch * V(request, vss));
    I(taken, vss) <+ -cell_rate(V(taken, vss), done(V(low, vss)) * cleared(V(request, vss)), cleared(V(low, vss)));
    I(taken, vss) <+ ddt(tau_latch * V(taken, vss));

    // The low time runs while low is on; the high time starts when it ends,
    // and clears low once it is done itself, so the two never race. The high
    // time runs until high is cleared, so that its end holds the clear.
    low_done = beyond(V(low_time, vss), 1.0, w_time);
    I(low, vss) <+ -cell_rate(V(low, vss), done(V(request, vss)) * cleared(V(high, vss)), done(V(high, vss)));
    I(low, vss) <+ ddt(tau_latch * V(low, vss));
    running = on(V(low, vss));
    I(low_time, vss) <+ -(running - (1.0 - running) * V(low_time, vss) * t_low / tau_latch);
    I(low_time, vss) <+ ddt(t_low * V(low_time, vss));

    high_done = beyond(V(high_time, vss), 1.0, w_time);
    I(high, vss) <+ -cell_rate(V(high, vss), low_done, high_done);
    I(high, vss) <+ ddt(tau_latch * V(high, vss));
    running = beyond(V(high, vss), 0.05, w_logic);
    I(high_time, vss) <+ -(running - (1.0 - running) * V(high_time, vss) * t_high / tau_latch);
    I(high_time, vss) <+ ddt(t_high * V(high_time, vss));

    if (shaper)
      I(hit_n, vss) <+ (V(hit_n, vss) - supply * (1.0 - on(V(low, vss)))) / r_out;
    else
      I(hit_n, vss) <+ (V(hit_n, vss) - supply * V(y3, vss)) / r_out;
  end
endmodule
