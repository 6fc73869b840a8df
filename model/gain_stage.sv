// Modelled gain stage
`timescale 1ns / 1ps

module gain_stage #(
  parameter real STEP_DB = 0.25,
  parameter int  CODE_UNITY = 64
) (
  input  real        in_peak_v,
  input  logic [6:0] code,
  output real        out_peak_v
);

  // Step the gain by STEP_DB a code, unity at CODE_UNITY
  assign out_peak_v = in_peak_v * 10.0 ** (STEP_DB * ($itor(code) - CODE_UNITY) / 20.0);

endmodule
