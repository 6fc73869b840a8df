// Seeded Gaussian noise model
`timescale 1ns / 1ps

module noise_model #(
  parameter real SIGMA_V = 0.0,
  parameter int  SEED    = 1
) (
  input  logic clk,
  output real  sample_v
);

  localparam real TWO_PI = 6.283185307179586;

  logic [31:0] state;
  logic [31:0] first;
  logic [31:0] second;

  // Step a xorshift generator, the same in every simulator
  function automatic logic [31:0] next_state(input logic [31:0] current);
    logic [31:0] value;
    value = current;
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    value = value ^ (value << 5);
    return value;
  endfunction

  // Map 31 bits to (0, 1]
  function automatic real uniform(input logic [30:0] value);
    return ($itor({1'b0, value}) + 1.0) / 2147483648.0;
  endfunction

  initial begin
    state = (SEED == 0) ? 32'd1 : SEED;
    sample_v = 0.0;
  end

  assign first  = next_state(state);
  assign second = next_state(first);

  // Draw the next rising edge's sample on the falling edge (Box-Muller)
  always @(negedge clk) begin
    state    <= second;
    sample_v <= SIGMA_V * $sqrt(-2.0 * $ln(uniform(first[31:1]))) * $cos(TWO_PI * uniform(second[31:1]));
  end

endmodule
