// Two-stage double-pair preamp model
`timescale 1ns / 1ps

module preamp_model #(
  parameter real GAIN_A     = 7.964,
  parameter real LIMIT_A_V  = 0.7941,
  parameter real GAIN_B     = 7.962,
  parameter real LIMIT_B_V  = 0.7926,
  parameter real OFFSET_V   = 0.0,
  parameter real GAIN_2     = 6.0,
  parameter real LIMIT_2_V  = 0.35,
  parameter real OFFSET_2_V = 0.0
) (
  input  real ina_p_v,
  input  real ina_n_v,
  input  real inb_p_v,
  input  real inb_n_v,
  output real out_v
);

  real first_v;

  // Sum the two pairs' compressed transfers on the shared loads
  assign first_v = LIMIT_A_V * $tanh(GAIN_A * (ina_p_v - ina_n_v) / LIMIT_A_V)
                 - LIMIT_B_V * $tanh(GAIN_B * (inb_p_v - inb_n_v) / LIMIT_B_V)
                 + OFFSET_V;

  // Amplify the difference again in the second stage
  assign out_v = LIMIT_2_V * $tanh(GAIN_2 * (first_v + OFFSET_2_V) / LIMIT_2_V);

endmodule
