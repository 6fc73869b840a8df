// Envelope detector model
`timescale 1ns / 1ps

module detector_model #(
  parameter real LEVEL_IDLE_V   = 0.7981,
  parameter real LEVEL_GAIN     = 0.8176,
  parameter real LEVEL_KNEE_V   = 0.1036,
  parameter real RISE_TAU_NS    = 11.1,
  parameter real FALL_SLEW_V_NS = 0.0042,
  parameter real FALL_TAU_NS    = 11.7,
  parameter real STEP_NS        = 0.5
) (
  input  real if_peak_v,
  output real vdet_v
);

  real target_v;
  real rise_fraction;
  real fall_fraction;

  // Level against peak amplitude: square law below the knee, linear above it
  assign target_v = LEVEL_IDLE_V
                  + LEVEL_GAIN * ($sqrt(if_peak_v * if_peak_v + LEVEL_KNEE_V * LEVEL_KNEE_V) - LEVEL_KNEE_V);

  initial begin
    rise_fraction = 1.0 - $exp(-STEP_NS / RISE_TAU_NS);
    fall_fraction = 1.0 - $exp(-STEP_NS / FALL_TAU_NS);
    vdet_v = LEVEL_IDLE_V;
  end

  // Charge through the follower, discharge at the sink's slew, then the tail
  // Steps fall half a step off the clock grid, so a latch never samples vdet as it moves.
  initial begin
    #(STEP_NS / 2.0);
    forever begin
      if (target_v >= vdet_v)
        vdet_v = vdet_v + (target_v - vdet_v) * rise_fraction;
      else if ((vdet_v - target_v) * fall_fraction > FALL_SLEW_V_NS * STEP_NS)
        vdet_v = vdet_v - FALL_SLEW_V_NS * STEP_NS;
      else
        vdet_v = vdet_v - (vdet_v - target_v) * fall_fraction;
      #(STEP_NS);
    end
  end

endmodule
