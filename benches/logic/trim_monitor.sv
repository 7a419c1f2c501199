// Checker of the applied trim code against the words held on the pins, sampled once a clock.
`timescale 1ns/1ps
module trim_monitor #(
  parameter real PERIOD = 20.0   // ns
) (
  input logic       clk,
  input logic       enable,      // high once reset has acted
  input logic       in_reset,    // the logic's synchronised reset
  input logic [2:0] gain,        // pins
  input logic [5:0] trim,        // pins
  input logic [2:0] target,
  input logic [5:0] trim_line
);

  int failures = 0;
  int changes = 0;               // clocks on which trim_line moved

  // WORDS ON THE PINS
  // Every value of {gain, trim} with the time it appeared, so that the
  // words held for two clocks or more can be found.
  logic [8:0] words [$];
  realtime    starts [$];

  initial begin
    words.push_back({gain, trim});
    starts.push_back(0.0);
  end

  always @(gain or trim) begin
    words.push_back({gain, trim});
    starts.push_back($realtime);
    while (starts.size() > 1 && starts[1] < $realtime - 8.0 * PERIOD) begin
      void'(words.pop_front());
      void'(starts.pop_front());
    end
  end

  // A word can be taken only after three edges have seen it, so it was on
  // the pins for over two clocks and still there two edges before the one
  // that took it. The check runs half a clock after that edge.
  function automatic bit presented(logic [8:0] word);
    realtime ended;
    for (int index = 0; index < words.size(); index++) begin
      ended = index + 1 < words.size() ? starts[index + 1] : $realtime;
      if (words[index] === word && ended - starts[index] >= 2.0 * PERIOD && ended >= $realtime - 3.0 * PERIOD)
        return 1;
    end
    return 0;
  endfunction

  // APPLIED CODE
  // target and trim_line are judged together, so a trim that moves a clock
  // away from its gain shows as a word that was never on the pins.
  logic [8:0] previous;
  logic       previous_valid = 1'b0;
  logic       acted_in_reset = 1'b0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (target %0d, trim_line %0d, before %0d and %0d)", $realtime, what,
             target, $signed(trim_line), previous[8:6], $signed(previous[5:0]));
  endtask

  always @(posedge clk) acted_in_reset <= in_reset;

  always @(negedge clk) begin
    if (enable) begin
      if ($isunknown(trim_line) || $isunknown(target)) begin
        fail("unknown trim line or target");
      end else begin
        if (acted_in_reset && trim_line !== 6'd0)
          fail("trim line not 0 in reset");
        if (!acted_in_reset && previous_valid && {target, trim_line} !== previous && !presented({target, trim_line}))
          fail("gain and trim taken that were never held on the pins");
        if (previous_valid && trim_line !== previous[5:0])
          changes++;
      end
    end
    previous       <= {target, trim_line};
    previous_valid <= !$isunknown(target) && !$isunknown(trim_line);
  end

endmodule
