// Saturating Gray-coded hit counter with binary readout.
module counter (
  input  logic       hit_n,
  input  logic       inhibit,
  input  logic       rst_n,
  output logic [3:0] count
);

  logic [3:0] state;
  logic [3:0] binary;
  logic [3:0] toggle;
  logic [3:0] advance;

  // GRAY TO BINARY
  always_comb begin
    binary[3] = state[3];
    for (int i = 2; i >= 0; i--) binary[i] = binary[i + 1] ^ state[i];
  end

  // BIT THAT CHANGES ON THE NEXT COUNT
  always_comb begin
    toggle = '0;
    if (binary != 4'd15) toggle = state ^ ((binary + 4'd1) ^ ((binary + 4'd1) >> 1));
  end

  // The gate is kept as its own module through synthesis so that inhibit reaches
  // each flip-flop only through an AND with a static toggle bit. A late inhibit
  // edge then moves at most the one toggling bit, which gives n or n+1.
  counter_gate gate (
    .toggle (toggle),
    .inhibit(inhibit),
    .advance(advance)
  );

  // STATE
  always_ff @(negedge hit_n or negedge rst_n) begin
    if (!rst_n) state <= 4'b0000;
    else state <= state ^ advance;
  end

  assign count = binary;

endmodule

module counter_gate (
  input  logic [3:0] toggle,
  input  logic       inhibit,
  output logic [3:0] advance
);

  assign advance = toggle & {4{~inhibit}};

endmodule
