// Tracker bench around the channel model
`timescale 1ns / 1ps

module tracker_bench #(
  parameter int SEED = 1,
  parameter int RANDOM_CYCLES = 4000
);

  localparam real PERIOD_NS = 100.0;
  localparam real LATCH_DELAY_NS = 7.0;
  localparam real LEVEL_PEAK_V = 0.2;
  localparam real LOST_PEAK_V = 0.001;
  localparam real STRONG_PEAK_V = 3.0;
  localparam int  SLEW_LIMIT = 8 * 128 + 64;
  localparam int  READY_LIMIT = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic supply_on = 1'b0;
  logic wide = 1'b0;
  real  if_source_v = LEVEL_PEAK_V;
  real  vref_v = 0.9;
  real  if_peak_v;
  real  vdet_v;

  logic model_up;
  logic model_down;
  logic model_ready;

  // Bench overrides of the tracker's inputs
  logic override = 1'b0;
  logic override_up = 1'b0;
  logic override_down = 1'b0;
  logic override_ready = 1'b1;

  logic       up;
  logic       down;
  logic       ready;
  logic [6:0] code;
  logic       lock;
  int         reference_code;
  bit         reference_lock;

  int failures = 0;
  int mismatches = 0;
  int cycles = 0;
  int resets = 0;
  int unsigned random_state = 32'h2545_f491 ^ SEED;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  gain_stage stage (
    .in_peak_v (if_source_v),
    .code      (code),
    .out_peak_v(if_peak_v)
  );

  channel_model #(.SEED(SEED)) channel (
    .clk      (clk),
    .wide     (wide),
    .supply_on(supply_on),
    .if_peak_v(if_peak_v),
    .vref_v   (vref_v),
    .vdet_v   (vdet_v),
    .up       (model_up),
    .down     (model_down),
    .ready    (model_ready)
  );

  assign up    = override ? override_up : model_up;
  assign down  = override ? override_down : model_down;
  assign ready = override ? override_ready : model_ready;

  tracker dut (
    .clk  (clk),
    .rst_n(rst_n),
    .ready(ready),
    .up   (up),
    .down (down),
    .code (code),
    .lock (lock)
  );

  tracker_reference reference (
    .clk  (clk),
    .rst_n(rst_n),
    .ready(ready),
    .up   (up),
    .down (down),
    .code (reference_code),
    .lock (reference_lock)
  );

  // Compare with the reference every cycle
  always @(posedge clk) begin
    cycles++;
    if (reference_code < 0 || reference_code > 127 || code !== reference_code[6:0]
        || lock !== reference_lock) begin
      mismatches++;
      failures++;
      if (mismatches <= 10)
        $display("logic: mismatch at %0t: code %0d lock %b, reference code %0d lock %b",
                 $time, code, lock, reference_code, reference_lock);
    end
  end

  // Check that the code never jumps or wraps
  int last_code = -1;
  int last_resets = 0;
  always @(posedge clk) begin
    if (last_code >= 0 && !$isunknown(code) && resets == last_resets
        && (int'(code) - last_code > 1 || last_code - int'(code) > 1)) begin
      failures++;
      $display("logic: code jumped from %0d to %0d at %0t", last_code, code, $time);
    end
    last_code = $isunknown(code) ? -1 : int'(code);
    last_resets = resets;
  end

  always @(negedge rst_n) resets++;

  // Count a failed check
  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("logic: FAILED %s (code %0d lock %b at %0t)", what, code, lock, $time);
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Drive one letter a cycle: u up, d down, h hold, b both, n not ready
  task automatic play(input string pattern);
    for (int index = 0; index < pattern.len(); index++) begin
      @(posedge clk);
      #(LATCH_DELAY_NS);
      override       = 1'b1;
      override_up    = pattern[index] == "u" || pattern[index] == "b";
      override_down  = pattern[index] == "d" || pattern[index] == "b";
      override_ready = pattern[index] != "n";
    end
    @(negedge clk);
    #1;
  endtask

  // Hand the tracker back to the channel model
  task automatic release_override();
    @(posedge clk);
    #(LATCH_DELAY_NS);
    override = 1'b0;
  endtask

  // Wait for lock, or give up after a number of cycles
  task automatic wait_lock(input int limit);
    for (int count = 0; count < limit && lock !== 1'b1; count++)
      @(negedge clk);
    #1;
  endtask

  // Wait for the channel's ready, or give up after a number of cycles
  task automatic wait_ready(input int limit);
    for (int count = 0; count < limit && model_ready !== 1'b1; count++)
      @(posedge clk);
    @(negedge clk);
    #1;
    check(model_ready === 1'b1, "channel ready after start-up");
  endtask

  // Reset the tracker between two clock edges
  task automatic pulse_reset();
    @(posedge clk);
    #(30.0);
    rst_n = 1'b0;
    #1;
    check(code === 7'd64 && lock === 1'b0, "asynchronous reset to code 64, lock low");
    wait_cycles(2);
    #(20.0);
    rst_n = 1'b1;
  endtask

  // Draw a number below the bound from the bench's own generator
  function automatic int draw(input int bound);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return int'(random_state % bound);
  endfunction

  real gain_db_cases[4] = '{1.5, -1.5, 1.5, -1.5};
  bit  wide_cases[4] = '{1'b0, 1'b0, 1'b1, 1'b1};
  real gain_db;
  real settled_vdet_v;
  int  start_code;
  int  full_step;
  int  random_count;

  initial begin
    $timeformat(-9, 0, " ns", 12);
    $display("logic: tracker bench, seed %0d", SEED);

    // Power up in reset
    #(1.0);
    rst_n = 1'b0;
    supply_on = 1'b1;
    #(150.0);
    rst_n = 1'b1;
    wait_ready(READY_LIMIT);
    check(code === 7'd64 && lock === 1'b0, "code 64 and lock low until ready");
    $display("logic: ready at %0t", $time);

    // Set the reference at the detector level for 200 mV peak
    wait_cycles(4);
    settled_vdet_v = 0.0;
    for (int sample = 0; sample < 16; sample++) begin
      @(posedge clk);
      settled_vdet_v += vdet_v / 16.0;
    end
    vref_v = settled_vdet_v;
    $display("logic: vdet %.4f V at 200 mV peak, reference set there", vref_v);
    wait_lock(40);
    check(lock === 1'b1 && code === 7'd64, "lock at code 64 on the reference level");

    // Acquire from 1.5 dB above and below, both bands
    foreach (gain_db_cases[index]) begin
      gain_db = gain_db_cases[index];
      wide = wide_cases[index];
      pulse_reset();
      if_source_v = LEVEL_PEAK_V * 10.0 ** (gain_db / 20.0);
      wait_lock(200);
      $display("logic: acquisition at %.1f dB, wide %b: code %0d lock %b, vdet %.4f V",
               gain_db, wide, code, lock, vdet_v);
      check(lock === 1'b1, "lock after acquisition");
      check(vdet_v < vref_v * (1.0 + (wide ? 4.0 : 1.0) / 90.0)
            && vdet_v > vref_v * (1.0 - (wide ? 4.0 : 1.0) / 90.0), "vdet inside the band at lock");
      full_step = int'(gain_db / 0.25);
      check(full_step > 0 ? code <= 64 && int'(code) >= 64 - full_step - 1
                          : code >= 64 && int'(code) <= 64 - full_step + 1,
            "code between the start and the full step");
    end
    wide = 1'b0;
    if_source_v = LEVEL_PEAK_V;
    wait_lock(200);

    // Drop ready in mid-run, then take up the count again
    $display("logic: ready low in mid-run");
    start_code = int'(code);
    play("hhhhhhhh");
    check(lock === 1'b1, "lock after eight holds");
    play("uuuunnn");
    check(lock === 1'b0 && code === 7'(start_code), "ready low clears lock and holds the code");
    play("uuuuuuu");
    check(code === 7'(start_code), "no step seven cycles after ready returns");
    play("u");
    check(code === 7'(start_code - 1), "step eight cycles after ready returns");

    // Pass a (1, 1) pair in a run of holds and in a run of ups
    $display("logic: (1, 1) pairs");
    start_code = int'(code);
    play("hhhhhbhhhhhhh");
    check(lock === 1'b0, "no lock seven holds after a (1, 1) pair");
    play("h");
    check(lock === 1'b1, "lock eight holds after a (1, 1) pair");
    play("b");
    check(lock === 1'b1, "a (1, 1) pair leaves lock alone");
    play("uuuuubuuuuuuu");
    check(code === 7'(start_code) && lock === 1'b1, "no step seven ups after a (1, 1) pair");
    play("u");
    check(code === 7'(start_code - 1) && lock === 1'b0, "step and unlock eight ups after a (1, 1) pair");

    // Runs of seven and nine equal decisions
    $display("logic: runs of seven and nine");
    start_code = int'(code);
    play("dddddddh");
    check(code === 7'(start_code), "no step after seven downs");
    play("ddddddddd");
    check(code === 7'(start_code + 1), "one step after nine downs");
    play("ddddddd");
    check(code === 7'(start_code + 2), "second step sixteen downs after the first");
    play("uuuuuuuh");
    check(code === 7'(start_code + 2), "no step after seven ups");
    play("uuuuuuuuu");
    check(code === 7'(start_code + 1), "one step after nine ups");
    play("hhhhhhhd");
    check(lock === 1'b0, "no lock after seven holds");
    play("hhhhhhhhh");
    check(lock === 1'b1, "lock after nine holds");
    release_override();

    // Slew to the upper rail with the IF lost
    $display("logic: IF lost, slew to code 127");
    if_source_v = LOST_PEAK_V;
    for (int count = 0; count < SLEW_LIMIT && code !== 7'd127; count++)
      @(negedge clk);
    wait_cycles(40);
    #1;
    check(code === 7'd127, "code held at 127 with the IF lost");
    play("hhhhhhhh");
    check(lock === 1'b1, "lock at the upper rail after eight holds");
    release_override();
    wait_cycles(6);
    @(negedge clk);
    #1;
    check(lock === 1'b1, "lock held seven downs into a run at the upper rail");
    @(negedge clk);
    #1;
    check(lock === 1'b0 && code === 7'd127, "lock falls at the end of a run of eight downs at 127");

    // Slew to the lower rail with the IF too strong
    $display("logic: IF too strong, slew to code 0");
    if_source_v = STRONG_PEAK_V;
    for (int count = 0; count < SLEW_LIMIT && code !== 7'd0; count++)
      @(negedge clk);
    wait_cycles(40);
    #1;
    check(code === 7'd0, "code held at 0 with the IF too strong");
    play("hhhhhhhh");
    check(lock === 1'b1, "lock at the lower rail after eight holds");
    release_override();
    wait_cycles(6);
    @(negedge clk);
    #1;
    check(lock === 1'b1, "lock held seven ups into a run at the lower rail");
    @(negedge clk);
    #1;
    check(lock === 1'b0 && code === 7'd0, "lock falls at the end of a run of eight ups at 0");

    // Reset in the middle of a slew
    $display("logic: reset in mid-run");
    if_source_v = LEVEL_PEAK_V;
    wait_cycles(8 * 20 + 3);
    pulse_reset();
    wait_lock(200);
    check(lock === 1'b1 && code >= 62 && code <= 66, "lock near code 64 after a reset in mid-run");

    // Drop the supply in mid-run and bring it back
    $display("logic: supply dropped in mid-run");
    if_source_v = LEVEL_PEAK_V * 10.0 ** (1.5 / 20.0);
    wait_cycles(12);
    start_code = int'(code);
    supply_on = 1'b0;
    wait_cycles(20);
    #1;
    check(model_ready === 1'b0 && lock === 1'b0, "ready and lock low with the supply off");
    supply_on = 1'b1;
    wait_ready(READY_LIMIT);
    check(code === 7'(start_code), "code held while the supply was off");
    wait_lock(200);
    check(lock === 1'b1, "lock again once ready returns");

    // Seeded random decisions
    $display("logic: %0d random cycles", RANDOM_CYCLES);
    random_count = 0;
    while (random_count < RANDOM_CYCLES) begin
      string letter;
      int length;
      case (draw(16))
        0: letter = "b";
        1: letter = "n";
        2, 3, 4, 5: letter = "h";
        6, 7, 8, 9, 10: letter = "u";
        default: letter = "d";
      endcase
      length = (letter == "b" || letter == "n") ? 1 + draw(2) : 1 + draw(12);
      for (int index = 0; index < length; index++)
        play(letter);
      random_count += length;
      if (draw(200) == 0)
        pulse_reset();
    end
    release_override();
    wait_cycles(2);

    $display("logic: %0d cycles compared, %0d mismatches", cycles, mismatches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
