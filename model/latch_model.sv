// StrongARM latch model
`timescale 1ns / 1ps

module latch_model #(
  parameter real OFFSET_V    = 0.0,
  parameter real DECISION_NS = 2.07
) (
  input  logic clk,
  input  real  in_v,
  output logic q
);

  initial q = 1'b0;

  // Decide on the rising edge and hold until the next one
  always @(posedge clk)
    q <= #(DECISION_NS) (in_v > OFFSET_V);

endmodule
