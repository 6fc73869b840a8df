// Tracker for co-simulation
`timescale 1ns / 1ps

module tracker_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       up,
  input  logic       down,
  output logic [6:0] code,
  output logic       lock
);

  tracker tracker (.*);

endmodule
