// Reset test of the counter in Icarus, on the RTL or on a gate-level netlist.
`timescale 1ns / 1ps
module reset_test;

  reg        hit_n = 1'b1;
  reg        inhibit = 1'b0;
  reg        rst_n = 1'b1;
  wire [3:0] count;

  integer start_unknown = 0;
  integer unknown_bits = 0;
  integer wrong_bits = 0;
  integer index;

  counter dut (.hit_n(hit_n), .inhibit(inhibit), .rst_n(rst_n), .count(count));

  initial begin
    #5;
    for (index = 0; index < 4; index = index + 1)
      if (count[index] === 1'bx || count[index] === 1'bz) start_unknown = start_unknown + 1;

    #5 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #20;

    // every bit still unknown or floating is counted, and a known 1 is a wrong bit
    for (index = 0; index < 4; index = index + 1) begin
      if (count[index] === 1'bx || count[index] === 1'bz) unknown_bits = unknown_bits + 1;
      else if (count[index] !== 1'b0) wrong_bits = wrong_bits + 1;
    end

    $display("count = %b", count);
    $display("start_unknown = %0d", start_unknown);
    $display("unknown_bits = %0d", unknown_bits);
    $display("wrong_bits = %0d", wrong_bits);
    $finish;
  end

endmodule
