// Reference ladder model
`timescale 1ns / 1ps

module ladder_model #(
  parameter real NARROW_RATIO = 1.0 / 90.0,
  parameter real WIDE_RATIO   = 4.0 / 90.0
) (
  input  real  vref_v,
  input  logic wide,
  output real  vband_v
);

  // Tap a fixed fraction of the reference
  assign vband_v = vref_v * (1.0 - (wide ? WIDE_RATIO : NARROW_RATIO));

endmodule
