// Bias start-up model
`timescale 1ns / 1ps

module bias_model #(
  parameter real READY_DELAY_NS = 1500.0
) (
  input  logic supply_on,
  output logic ready
);

  // Raise ready a start-up delay after the supply, drop it with the supply
  always begin
    ready = 1'b0;
    wait (supply_on === 1'b1);
    fork
      #(READY_DELAY_NS);
      wait (supply_on !== 1'b1);
    join_any
    disable fork;
    if (supply_on === 1'b1) begin
      ready = 1'b1;
      wait (supply_on !== 1'b1);
    end
  end

endmodule
