// Make-before-break checker on the five tap lines, sampled once a clock.
`timescale 1ns/1ps
module tap_monitor (
  input logic       clk,
  input logic       enable,   // high once reset has acted
  input logic [4:0] sel
);

  int failures = 0;
  int overlaps = 0;           // clocks with two lines high

  logic [4:0] previous;
  logic       previous_valid = 1'b0;

  // Closed taps as the level shifters decode them: tap 2 on SEL0 or on no
  // other line high.
  function automatic logic [4:0] closed_taps(logic [4:0] lines);
    return {lines[4:1], lines[0] | (lines[4:1] == 4'b0000)};
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (sel %b, before %b)", $realtime, what, sel, previous);
  endtask

  // Sampled on the falling edge, half a clock after sel moves. The state
  // before enable rises is kept, so that the first clock judged is the one
  // that leaves it.
  always @(negedge clk) begin
    if (enable) begin
      if ($isunknown(sel)) begin
        fail("unknown tap line");
      end else begin
        if ($countones(sel) > 2)
          fail("more than two lines high");
        if ($countones(sel) == 2)
          overlaps++;
        if (previous_valid) begin
          if ((closed_taps(sel) & closed_taps(previous)) == 5'b00000)
            fail("no tap closed across the clock");
          if ($countones(sel) == 2 && $countones(previous) == 2)
            fail("two lines high for more than one clock");
          if ((sel & ~previous) != 5'b00000 && (previous & ~sel) != 5'b00000)
            fail("a line rose on the clock another fell");
        end
      end
    end
    previous       <= sel;
    previous_valid <= !$isunknown(sel);
  end

endmodule
