// Window comparator channel model
`timescale 1ns / 1ps

module channel_model #(
  parameter real LEVEL_IDLE_V         = 0.7981,
  parameter real LEVEL_GAIN           = 0.8176,
  parameter real LEVEL_KNEE_V         = 0.1036,
  parameter real RISE_TAU_NS          = 11.1,
  parameter real FALL_SLEW_V_NS       = 0.0042,
  parameter real FALL_TAU_NS          = 11.7,
  parameter real NARROW_RATIO         = 1.0 / 90.0,
  parameter real WIDE_RATIO           = 4.0 / 90.0,
  parameter real UPPER_GAIN_A         = 7.964,
  parameter real UPPER_LIMIT_A_V      = 0.7941,
  parameter real UPPER_GAIN_B         = 7.962,
  parameter real UPPER_LIMIT_B_V      = 0.7926,
  parameter real UPPER_OFFSET_V       = -0.08e-3,
  parameter real UPPER_GAIN_2         = 6.0,
  parameter real UPPER_LIMIT_2_V      = 0.35,
  parameter real UPPER_OFFSET_2_V     = 0.0,
  parameter real LOWER_GAIN_A         = 7.965,
  parameter real LOWER_LIMIT_A_V      = 0.7934,
  parameter real LOWER_GAIN_B         = 7.960,
  parameter real LOWER_LIMIT_B_V      = 0.7944,
  parameter real LOWER_OFFSET_V       = 0.31e-3,
  parameter real LOWER_GAIN_2         = 6.0,
  parameter real LOWER_LIMIT_2_V      = 0.35,
  parameter real LOWER_OFFSET_2_V     = 0.0,
  parameter real UPPER_LATCH_OFFSET_V = 1.19e-3,
  parameter real LOWER_LATCH_OFFSET_V = 1.19e-3,
  parameter real DECISION_NS          = 2.07,
  parameter real NOISE_V              = 0.227e-3,
  parameter real READY_DELAY_NS       = 1500.0,
  parameter real STEP_NS              = 0.5,
  parameter int  SEED                 = 1
) (
  input  logic clk,
  input  logic wide,
  input  logic supply_on,
  input  real  if_peak_v,
  input  real  vref_v,
  output real  vdet_v,
  output logic up,
  output logic down,
  output logic ready
);

  real vband_v;
  real noise_upper_v;
  real noise_lower_v;
  real upper_v;
  real lower_v;

  detector_model #(
    .LEVEL_IDLE_V  (LEVEL_IDLE_V),
    .LEVEL_GAIN    (LEVEL_GAIN),
    .LEVEL_KNEE_V  (LEVEL_KNEE_V),
    .RISE_TAU_NS   (RISE_TAU_NS),
    .FALL_SLEW_V_NS(FALL_SLEW_V_NS),
    .FALL_TAU_NS   (FALL_TAU_NS),
    .STEP_NS       (STEP_NS)
  ) detector (
    .if_peak_v(if_peak_v),
    .vdet_v   (vdet_v)
  );

  ladder_model #(
    .NARROW_RATIO(NARROW_RATIO),
    .WIDE_RATIO  (WIDE_RATIO)
  ) ladder (
    .vref_v (vref_v),
    .wide   (wide),
    .vband_v(vband_v)
  );

  // Input-referred noise at vdet, one source for each comparison
  noise_model #(.SIGMA_V(NOISE_V), .SEED(2 * SEED)) noise_upper (
    .clk     (clk),
    .sample_v(noise_upper_v)
  );

  noise_model #(.SIGMA_V(NOISE_V), .SEED(2 * SEED + 1)) noise_lower (
    .clk     (clk),
    .sample_v(noise_lower_v)
  );

  // Upper preamp: vdet - vref against vref - vband
  preamp_model #(
    .GAIN_A   (UPPER_GAIN_A),
    .LIMIT_A_V(UPPER_LIMIT_A_V),
    .GAIN_B   (UPPER_GAIN_B),
    .LIMIT_B_V(UPPER_LIMIT_B_V),
    .OFFSET_V (UPPER_OFFSET_V),
    .GAIN_2   (UPPER_GAIN_2),
    .LIMIT_2_V(UPPER_LIMIT_2_V),
    .OFFSET_2_V(UPPER_OFFSET_2_V)
  ) preamp_upper (
    .ina_p_v(vdet_v + noise_upper_v),
    .ina_n_v(vref_v),
    .inb_p_v(vref_v),
    .inb_n_v(vband_v),
    .out_v  (upper_v)
  );

  // Lower preamp: vref - vdet against vref - vband
  preamp_model #(
    .GAIN_A   (LOWER_GAIN_A),
    .LIMIT_A_V(LOWER_LIMIT_A_V),
    .GAIN_B   (LOWER_GAIN_B),
    .LIMIT_B_V(LOWER_LIMIT_B_V),
    .OFFSET_V (LOWER_OFFSET_V),
    .GAIN_2   (LOWER_GAIN_2),
    .LIMIT_2_V(LOWER_LIMIT_2_V),
    .OFFSET_2_V(LOWER_OFFSET_2_V)
  ) preamp_lower (
    .ina_p_v(vref_v),
    .ina_n_v(vdet_v + noise_lower_v),
    .inb_p_v(vref_v),
    .inb_n_v(vband_v),
    .out_v  (lower_v)
  );

  latch_model #(.OFFSET_V(UPPER_LATCH_OFFSET_V), .DECISION_NS(DECISION_NS)) latch_upper (
    .clk (clk),
    .in_v(upper_v),
    .q   (up)
  );

  latch_model #(.OFFSET_V(LOWER_LATCH_OFFSET_V), .DECISION_NS(DECISION_NS)) latch_lower (
    .clk (clk),
    .in_v(lower_v),
    .q   (down)
  );

  bias_model #(.READY_DELAY_NS(READY_DELAY_NS)) bias (
    .supply_on(supply_on),
    .ready    (ready)
  );

endmodule
