// Tracker reference
`timescale 1ns / 1ps

module tracker_reference (
  input  logic clk,
  input  logic rst_n,
  input  logic ready,
  input  logic up,
  input  logic down,
  output int   code,
  output bit   lock
);

  // Decisions since the count last restarted, one letter each
  byte history[$];

  // Count the equal letters at the end of the history
  function automatic int trailing_run();
    int length = 0;
    for (int index = history.size() - 1; index >= 0; index--) begin
      if (history[index] != history[history.size() - 1])
        break;
      length++;
    end
    return length;
  endfunction

  // Apply one sampled decision
  task automatic decide();
    byte letter;
    if (ready !== 1'b1) begin
      history.delete();
      lock = 0;
      return;
    end
    if (up === 1'b1 && down === 1'b1) begin
      history.delete();
      return;
    end
    letter = (up === 1'b1) ? "u" : (down === 1'b1) ? "d" : "h";
    history.push_back(letter);
    if (trailing_run() < 8) begin
      while (history.size() > 8)
        void'(history.pop_front());
      return;
    end
    history.delete();
    case (letter)
      "u": begin
        lock = 0;
        code = (code > 0) ? code - 1 : 0;
      end
      "d": begin
        lock = 0;
        code = (code < 127) ? code + 1 : 127;
      end
      default: lock = 1;
    endcase
  endtask

  // Sample on the falling edge, reset at once
  always @(negedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      code = 64;
      lock = 0;
      history.delete();
    end else begin
      decide();
    end
  end

endmodule
