// Current comparator chain of the Spacor channel from in to hit_n.
`include "disciplines.vams"
`include "constants.vams"

module comparator(in, vref, hit_n, vdd, vss);
  inout in, vref, hit_n, vdd, vss;
  electrical in, vref, hit_n, vdd, vss;
  electrical x, y1, y2, y3;

  // INPUT
  parameter real r_in = 230 from (0:inf);          // input resistance to vref, ohm
  parameter real c_in = 0.5e-12 from [0:inf);      // input capacitance of the core and DACs, F

  // DECISION AT X
  parameter real i_trip = 15e-6;                    // static trip, A
  parameter real i_hyst = 2e-6 from [0:inf);        // load unit dropped while firing, A
  parameter real c_x = 70e-15 from (0:inf);         // capacitance at x, F
  parameter real v_m = 0.9 from (0:inf);            // first inverter switching point, V
  parameter real v_high = 1.1 from (0:inf);         // x at idle, V
  parameter real v_slope_high = 0.06 from (0:inf);  // upper clamp, V per e-fold of current
  parameter real v_slope_low = 0.06 from (0:inf);   // lower clamp, V per e-fold of current

  // GAIN STAGE
  parameter real v_gain = 0.01 from (0:inf);        // x swing that switches the first inverter, V
  parameter real tau_gate = 0.3e-9 from (0:inf);    // time constant of each ladder section, s
  parameter real r_out = 100 from (0:inf);          // output resistance at hit_n, ohm

  real supply, i_x, firing, i_load, i_knee, i_up, i_down, drive;

  analog begin
    supply = V(vdd, vss);

    // input held at vref through r_in
    i_x = V(vref, in) / r_in;
    I(vdd, in) <+ i_x;
    I(in, vss) <+ ddt(c_in * V(in, vss));

    // The load unit that fire drops follows the middle of the ladder, where
    // fire sits in the transistor chain. The ladder carries a level from 0 to 1.
    firing = 1.0 - V(y2, vss);
    i_load = i_trip - i_hyst * firing;

    // charge balance at x between the clamps
    // The upper clamp carries the whole trip current at idle, so a pulse must
    // remove about c_x * (v_high - v_m) before the decision. Both clamps pass
    // i_knee with x at v_m.
    i_knee = i_trip * exp((v_m - v_high) / v_slope_high);
    i_up = i_trip * limexp((V(x, vss) - v_high) / v_slope_high);
    i_down = i_knee * limexp((v_m - V(x, vss)) / v_slope_low);
    I(vss, x) <+ i_load - i_x - i_up + i_down;
    I(x, vss) <+ ddt(c_x * V(x, vss));

    // inverters as a switching point and an RC ladder
    drive = 0.5 * (1.0 + tanh((V(x, vss) - v_m) / v_gain));
    I(y1, vss) <+ V(y1, vss) - drive;
    I(y1, vss) <+ ddt(tau_gate * V(y1, vss));
    I(y2, vss) <+ V(y2, vss) - V(y1, vss);
    I(y2, vss) <+ ddt(tau_gate * V(y2, vss));
    I(y3, vss) <+ V(y3, vss) - V(y2, vss);
    I(y3, vss) <+ ddt(tau_gate * V(y3, vss));
    I(hit_n, vss) <+ (V(hit_n, vss) - supply * V(y3, vss)) / r_out;
  end
endmodule
