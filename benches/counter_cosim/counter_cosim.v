// Counter RTL with its inputs in one vector, for d_cosim in the trim bench.
module counter_cosim (
  input  wire [2:0] controls,  // hit_n, inhibit, rst_n
  output wire [3:0] count
);

  counter core (
    .hit_n  (controls[2]),
    .inhibit(controls[1]),
    .rst_n  (controls[0]),
    .count  (count)
  );

endmodule
