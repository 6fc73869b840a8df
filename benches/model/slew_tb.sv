// Full-scale slew of the loop on the channel model
`timescale 1ns / 1ps

module slew_tb;

  localparam real SETTLE_NS = 80000.0;
  localparam real LOCK_NS   = 20000.0;
  localparam real SLEW_NS   = 150000.0;

  logic       clk;
  logic       rst_n;
  logic       supply_on;
  logic       wide;
  real        source_v;
  real        if_peak_v;
  real        vref_v;
  real        vdet_v;
  logic       up;
  logic       down;
  logic       ready;
  logic [6:0] code;
  logic       lock;

  channel_model #(
    `include "channel_params.svh"
  ) channel (
    .clk      (clk),
    .wide     (wide),
    .supply_on(supply_on),
    .if_peak_v(if_peak_v),
    .vref_v   (vref_v),
    .vdet_v   (vdet_v),
    .up       (up),
    .down     (down),
    .ready    (ready)
  );

  gain_stage #(.STEP_DB(0.25), .CODE_UNITY(64)) gain (
    .in_peak_v (source_v),
    .code      (code),
    .out_peak_v(if_peak_v)
  );

  tracker loop (
    .clk  (clk),
    .rst_n(rst_n),
    .ready(ready),
    .up   (up),
    .down (down),
    .code (code),
    .lock (lock)
  );

  // Clock of 10 MHz, rising at 50 ns and every 100 ns after
  initial begin
    clk = 1'b0;
    forever #50 clk = ~clk;
  end

  // Wait for a code, and for lock where asked, or give up after a time
  task automatic wait_for_code(input logic [6:0] wanted, input logic need_lock, input real limit_ns, output logic met);
    real start_ns;
    start_ns = $realtime;
    met = 1'b0;
    while (!met && $realtime - start_ns < limit_ns) begin
      @(negedge clk);
      #1;
      met = (code === wanted) && (lock === 1'b1 || !need_lock);
    end
  endtask

  // Rail the loop, lock it there, then step the IF and time the slew to lock
  task automatic slew(input string name, input logic [6:0] rail, input logic [6:0] target,
                      input real rail_v, input real lock_v, input real step_v);
    logic met;
    real  step_ns;
    rst_n = 1'b0;
    supply_on = 1'b0;
    source_v = rail_v;
    #200;
    rst_n = 1'b1;
    supply_on = 1'b1;
    wait_for_code(rail, 1'b0, SETTLE_NS, met);
    if (!met) begin
      $display("slew: %s never reached code %0d", name, rail);
      $finish;
    end
    source_v = lock_v;
    wait_for_code(rail, 1'b1, LOCK_NS, met);
    if (!met) begin
      $display("slew: %s never locked at code %0d", name, rail);
      $finish;
    end

    // Step just after a decision, the latest the loop can see it
    @(posedge clk);
    #1;
    step_ns = $realtime;
    source_v = step_v;
    fork
      @(posedge lock);
      #(SLEW_NS);
    join_any
    disable fork;
    if (lock !== 1'b1) begin
      $display("slew: %s never locked after the step", name);
      $finish;
    end
    $display("%s_step_ns = %.3f", name, step_ns);
    $display("%s_lock_ns = %.3f", name, $realtime);
    $display("%s_end_code = %0d", name, code);
    if (code !== target)
      $display("slew: %s locked at code %0d, not %0d", name, code, target);
  endtask

  initial begin
    wide = 1'b0;
    vref_v = `SLEW_VREF_V;
    slew("rise", 7'd0, 7'd127, `RISE_RAIL_V, `RISE_LOCK_V, `RISE_STEP_V);
    slew("fall", 7'd127, 7'd0, `FALL_RAIL_V, `FALL_LOCK_V, `FALL_STEP_V);
    $finish;
  end

endmodule
