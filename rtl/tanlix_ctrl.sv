// Gain-select sequencer for the Tanlix feedback taps, VDDD domain.
module tanlix_ctrl (
  input  logic       clk,
  input  logic       rst_n,   // asynchronous to clk, synchronised here
  input  logic [2:0] gain,    // 0 to 4 for gain 2 to 32, 5 to 7 reserved; asynchronous pins
  output logic [4:0] sel      // one tap line per gain, sel[0] for gain 2
);

  localparam logic [2:0] LAST_CODE = 3'd4;

  // SYNCHRONISERS
  logic [1:0] reset_sync;
  logic [2:0] gain_meta;
  logic [2:0] gain_sync;
  logic [2:0] gain_held;
  logic [2:0] gain_older;

  always_ff @(posedge clk) begin
    reset_sync <= {reset_sync[0], rst_n};
    gain_meta  <= gain;
    gain_sync  <= gain_meta;
    gain_held  <= gain_sync;
    gain_older <= gain_held;
  end

  // A code is taken once three edges in a row have seen it. A pulse shorter
  // than two clocks spans two edges at most, so it is never taken. A
  // reserved code is never taken, so the present gain stays.
  wire in_reset = !reset_sync[1];
  wire gain_stable = gain_sync == gain_held && gain_held == gain_older;
  wire gain_valid = gain_sync <= LAST_CODE;

  // TAP SEQUENCER
  // Outside reset, target only moves while sel is settled on it, so during an
  // overlap the newer tap is always the wanted one.
  logic [2:0] target;
  wire  [4:0] wanted = 5'b00001 << target;

  // Reset has no asynchronous path into sel, because dropping the taps at
  // once would open the loop. It goes through the overlap like any change.
  // With several lines high (an overlap, or any state at power-up) it keeps
  // the lowest of them, which is already closed, and points target at it,
  // so that a release at any clock finishes on a line that is high.
  wire [4:0] lowest = sel & (~sel + 5'd1);

  function automatic logic [2:0] code_of(logic [4:0] line);
    return {line[4], line[3] | line[2], line[3] | line[1]};
  endfunction

  always_ff @(posedge clk) begin
    if (in_reset) begin
      if (sel[0]) begin
        sel    <= 5'b00001;
        target <= 3'd0;
      end else if ($countones(sel) > 1) begin
        sel    <= lowest;
        target <= code_of(lowest);
      end else begin
        sel    <= sel | 5'b00001;           // close tap 2 beside the old one
        target <= 3'd0;
      end
    end else if (sel == wanted) begin
      if (gain_stable && gain_valid) target <= gain_sync;
    end else if ((sel & wanted) != 5'b00000) begin
      sel <= wanted;                        // new tap is closed, open the old
    end else begin
      sel <= sel | wanted;                  // close the new tap first
    end
  end

endmodule
