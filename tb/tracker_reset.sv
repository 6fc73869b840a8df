// Tracker reset test
`timescale 1ns / 1ps

module tracker_reset #(
  parameter int SEED = 1
);

  localparam real PERIOD_NS = 100.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ready;
  logic       up;
  logic       down;
  logic [6:0] code;
  logic       lock;

  int unsigned random_state = 32'h9e37_79b9 ^ SEED;
  bit reset_seen = 1'b0;
  bit cycle_unknown = 1'b0;
  int unknown_cycles = 0;
  int checked_cycles = 0;
  int lowest_code = 127;
  int highest_code = 0;
  int locks = 0;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  tracker dut (
    .clk  (clk),
    .rst_n(rst_n),
    .ready(ready),
    .up   (up),
    .down (down),
    .code (code),
    .lock (lock)
  );

  // Draw a number below the bound from the test's own generator
  function automatic int draw(input int bound);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return int'(random_state % bound);
  endfunction

  // Pick 0, 1, x or z
  function automatic logic any_value();
    case (draw(4))
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  always @(negedge rst_n) reset_seen = 1'b1;

  // Look at the outputs after both edges and just after any reset change
  task automatic look();
    if (reset_seen && ($isunknown(code) || $isunknown(lock)))
      cycle_unknown = 1'b1;
  endtask

  always @(posedge clk) begin
    #1;
    look();
  end

  always @(rst_n) begin
    #1;
    look();
  end

  always @(negedge clk) begin
    #1;
    look();
    if (reset_seen) begin
      checked_cycles++;
      if (cycle_unknown)
        unknown_cycles++;
      if (!$isunknown(code)) begin
        lowest_code = (code < lowest_code) ? code : lowest_code;
        highest_code = (code > highest_code) ? code : highest_code;
      end
      if (lock === 1'b1)
        locks++;
    end
    cycle_unknown = 1'b0;
  end

  // Drive unknown inputs for a number of cycles
  task automatic unknown_inputs(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(7.0);
      up = any_value();
      down = any_value();
      ready = any_value();
    end
  endtask

  // Drive runs of known decisions with ready high
  task automatic known_runs(input int cycles);
    logic [1:0] pair;
    int length;
    while (cycles > 0) begin
      pair = draw(3);
      length = 1 + draw(12);
      repeat (length) begin
        @(posedge clk);
        #(7.0);
        ready = 1'b1;
        {up, down} = (pair == 2'd0) ? 2'b10 : (pair == 2'd1) ? 2'b01 : 2'b00;
      end
      cycles -= length;
    end
  endtask

  // Mix known runs with single unknown cycles
  task automatic mixed_inputs(input int cycles);
    repeat (cycles) begin
      if (draw(5) == 0)
        unknown_inputs(1);
      else
        known_runs(1);
    end
  endtask

  // Hold reset for some time, starting a given time after a rising edge
  task automatic pulse_reset(input real offset_ns, input real length_ns);
    @(posedge clk);
    #(offset_ns);
    rst_n = 1'b0;
    #(length_ns);
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 12);
    $display("reset: tracker reset test, seed %0d", SEED);

    // Power up with unknown inputs and reset
    rst_n = 1'bx;
    up = 1'bx;
    down = 1'bx;
    ready = 1'bx;
    #(120.0);
    $display("reset: reset from unknown at %0t", $time);
    rst_n = 1'b0;
    unknown_inputs(3);
    rst_n = 1'b1;
    unknown_inputs(20);

    // Release reset just before and just after the falling edge
    $display("reset: release near the falling edge");
    pulse_reset(10.0, 38.0);
    unknown_inputs(10);
    pulse_reset(10.0, 42.0);
    known_runs(60);

    // Reset in the middle of runs, at several points of the cycle
    for (int offset = 5; offset < 100; offset += 15) begin
      $display("reset: reset in mid-run, %0d ns after the rising edge", offset);
      known_runs(40 + draw(40));
      pulse_reset(offset, 30.0 + draw(200));
      mixed_inputs(30);
    end

    // Drive long unknown and known stretches after a last reset
    $display("reset: unknown stretch after reset");
    pulse_reset(70.0, 150.0);
    unknown_inputs(200);
    known_runs(400);
    mixed_inputs(400);

    // Glitch reset shorter than a cycle while inputs are unknown
    $display("reset: short reset pulses");
    repeat (5) begin
      fork
        unknown_inputs(4);
        pulse_reset(20.0 + draw(60), 2.0);
      join
    end
    unknown_inputs(10);

    $display("reset: %0d cycles checked, code %0d to %0d, %0d cycles locked",
             checked_cycles, lowest_code, highest_code, locks);
    $display("reset_unknowns = %0d", unknown_cycles);
    $finish;
  end

endmodule
