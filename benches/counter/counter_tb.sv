// Self-checking bench of the counter RTL against its binary reference.
module counter_tb;

  localparam int RANDOM_EVENTS = 20000;

  logic       hit_n = 1'b1;
  logic       inhibit = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] count;
  logic [3:0] expected;

  int unsigned seed = 32'h5eed_c0de;
  int failures = 0;
  int reads = 0;
  int hits = 0;

  counter dut (.hit_n(hit_n), .inhibit(inhibit), .rst_n(rst_n), .count(count));
  counter_reference reference (.hit_n(hit_n), .inhibit(inhibit), .rst_n(rst_n), .count(expected));

  // xorshift32, so that the sequence does not depend on the simulator's generator
  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  task automatic hit();
    #3 hit_n = 1'b0;
    #5 hit_n = 1'b1;
    hits++;
  endtask

  task automatic hits_of(int number);
    repeat (number) hit();
  endtask

  task automatic set_inhibit(logic level);
    #2 inhibit = level;
  endtask

  task automatic pulse_reset();
    #2 rst_n = 1'b0;
    #4 rst_n = 1'b1;
  endtask

  // count is read only with inhibit asserted and hit_n settled; inhibit is
  // restored afterwards
  task automatic check(string label, int wanted = -1);
    logic previous;
    previous = inhibit;
    #2 inhibit = 1'b1;
    #2;
    reads++;
    if (count !== expected || (wanted >= 0 && expected != wanted[3:0])) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t (%s): count %b, reference %0d, directed %0d", $time, label, count,
                 expected, wanted);
    end
    #1 inhibit = previous;
  endtask

  // DIRECTED CASES
  task automatic directed();
    pulse_reset();
    check("after reset", 0);

    hits_of(20);
    check("saturation", 15);
    hit();
    check("saturation held", 15);

    pulse_reset();
    hits_of(5);
    set_inhibit(1'b1);
    hits_of(7);
    check("held under inhibit", 5);
    set_inhibit(1'b0);
    hits_of(2);
    check("after inhibit", 7);

    hits_of(2);
    #2 rst_n = 1'b0;
    check("reset in the middle of a count", 0);
    hits_of(3);
    check("hits during reset", 0);
    #1 hit_n = 1'b0;
    #2 rst_n = 1'b1;
    #2 hit_n = 1'b1;
    check("reset released between edges", 0);
    hit();
    check("first count after release", 1);

    for (int value = 1; value <= 15; value++) begin
      pulse_reset();
      hits_of(value);
      check("each value", value);
    end
  endtask

  // RANDOM SEQUENCE
  task automatic random_sequence();
    int unsigned pick;
    pulse_reset();
    for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
      pick = next_random() % 100;
      if (pick < 70) hit();
      else if (pick < 82) set_inhibit(~inhibit);
      else if (pick < 85) pulse_reset();
      else if (pick < 87) begin
        #2 rst_n = 1'b0;
        hits_of(1 + next_random() % 3);
        #2 rst_n = 1'b1;
      end
      else check("random");
    end
    check("end of random sequence");
  endtask

  initial begin
    #10 rst_n = 1'b1;
    directed();
    random_sequence();
    $display("events = %0d", RANDOM_EVENTS);
    $display("hits = %0d", hits);
    $display("reads = %0d", reads);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
