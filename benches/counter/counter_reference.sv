// Binary reference of the counter, kept free of the RTL's Gray state and gate.
module counter_reference (
  input  logic       hit_n,
  input  logic       inhibit,
  input  logic       rst_n,
  output logic [3:0] count
);

  always @(negedge hit_n or negedge rst_n) begin
    if (!rst_n) count <= 4'd0;
    else if (!inhibit && count < 4'd15) count <= count + 4'd1;
  end

endmodule
