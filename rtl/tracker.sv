// Gain tracker

module tracker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       up,
  input  logic       down,
  output logic [6:0] code,
  output logic       lock
);

  typedef enum logic [1:0] {
    HOLD = 2'd0,
    UP   = 2'd1,
    DOWN = 2'd2
  } decision_t;

  localparam logic [6:0] CODE_RESET = 7'd64;
  localparam logic [6:0] CODE_MAX   = 7'd127;

  decision_t  decision;
  decision_t  run_kind;
  logic [2:0] run_length;
  logic       valid;
  logic       run_done;

  // Decode the latch pair
  always_comb begin
    valid = !(up && down);
    if (up)
      decision = UP;
    else if (down)
      decision = DOWN;
    else
      decision = HOLD;
  end

  // Eighth equal decision in a row
  assign run_done = valid && run_length == 3'd7 && decision == run_kind;

  // Count, step and lock on the falling edge, half a cycle after the latches decide
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= CODE_RESET;
      lock       <= 1'b0;
      run_kind   <= HOLD;
      run_length <= 3'd0;
    end else if (!ready) begin
      lock       <= 1'b0;
      run_kind   <= HOLD;
      run_length <= 3'd0;
    end else if (!valid) begin
      run_kind   <= HOLD;
      run_length <= 3'd0;
    end else if (run_done) begin
      run_length <= 3'd0;
      case (decision)
        UP: begin
          lock <= 1'b0;
          if (code != 7'd0)
            code <= code - 7'd1;
        end
        DOWN: begin
          lock <= 1'b0;
          if (code != CODE_MAX)
            code <= code + 7'd1;
        end
        default: lock <= 1'b1;
      endcase
    end else if (run_length != 3'd0 && decision == run_kind) begin
      run_length <= run_length + 3'd1;
    end else begin
      run_kind   <= decision;
      run_length <= 3'd1;
    end
  end

endmodule
