// Threshold search on the channel model
`timescale 1ns / 1ps

module trips_tb;

  localparam real AMPLITUDE_TOP_V = 0.6;
  localparam int  HALVINGS        = 30;

  logic clk;
  logic wide;
  logic supply_on;
  real  if_peak_v;
  real  vref_v;
  real  vdet_v;
  real  vdet_at_edge_v;
  logic up;
  logic down;
  logic ready;
  int   failures;

  channel_model #(
    `include "channel_params.svh"
  ) dut (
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

  // Clock of 10 MHz, rising at 50 ns and every 100 ns after
  initial begin
    clk = 1'b0;
    forever #50 clk = ~clk;
  end

  always @(posedge clk) vdet_at_edge_v = vdet_v;

  // Decide once at an amplitude, two cycles after setting it
  task automatic decide(input real amplitude_v, input logic upper, output logic fired, output real level_v);
    if_peak_v = amplitude_v;
    repeat (2) @(posedge clk);
    @(negedge clk);
    fired = upper ? up : down;
    level_v = vdet_at_edge_v;
  endtask

  // Check the bracket, then bisect the amplitude and report the level at the trip
  task automatic search(input string name, input logic range_wide, input logic upper);
    real  quiet_v;
    real  firing_v;
    real  middle_v;
    real  quiet_level_v;
    real  firing_level_v;
    real  level_v;
    logic fired;
    wide = range_wide;
    quiet_v  = upper ? 0.0 : AMPLITUDE_TOP_V;
    firing_v = upper ? AMPLITUDE_TOP_V : 0.0;
    decide(quiet_v, upper, fired, quiet_level_v);
    if (fired) begin
      $display("trips: %s fired at the quiet end of its bracket", name);
      failures = failures + 1;
    end
    decide(firing_v, upper, fired, firing_level_v);
    if (!fired) begin
      $display("trips: %s did not fire at the firing end of its bracket", name);
      failures = failures + 1;
    end
    repeat (HALVINGS) begin
      middle_v = (quiet_v + firing_v) / 2.0;
      decide(middle_v, upper, fired, level_v);
      if (fired) begin
        firing_v = middle_v;
        firing_level_v = level_v;
      end else begin
        quiet_v = middle_v;
        quiet_level_v = level_v;
      end
    end
    $display("model_%s_v = %.7f", name, (quiet_level_v + firing_level_v) / 2.0);
  endtask

  initial begin
    failures = 0;
    wide = 1'b0;
    vref_v = `VREF_V;
    if_peak_v = 0.0;
    supply_on = 1'b1;
    wait (ready === 1'b1);
    search("upper10", 1'b0, 1'b1);
    search("lower10", 1'b0, 1'b0);
    search("upper40", 1'b1, 1'b1);
    search("lower40", 1'b1, 1'b0);
    $display("search_failures = %0d", failures);
    $finish;
  end

endmodule
