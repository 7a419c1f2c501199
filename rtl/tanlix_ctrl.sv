// Gain-select sequencer and offset-trim register for Tanlix, VDDD domain.
module tanlix_ctrl (
  input  logic       clk,
  input  logic       rst_n,      // asynchronous to clk, synchronised here
  input  logic [2:0] gain,       // 0 to 4 for gain 2 to 32, 5 to 7 reserved; asynchronous pins
  input  logic [5:0] trim,       // two's complement, -32 to 31; asynchronous pins
  output logic [4:0] sel,        // one tap line per gain, sel[0] for gain 2
  output logic [5:0] trim_line   // applied trim code, to the level shifters
);

  localparam logic [2:0] LAST_CODE = 3'd4;

  // SYNCHRONISERS
  // GAIN and TRIM are one word {gain, trim}, so a gain and the trim that
  // goes with it are always taken together.
  logic [1:0] reset_sync;
  logic [8:0] pins_meta;
  logic [8:0] pins_sync;
  logic [8:0] pins_held;
  logic [8:0] pins_older;

  always_ff @(posedge clk) begin
    reset_sync <= {reset_sync[0], rst_n};
    pins_meta  <= {gain, trim};
    pins_sync  <= pins_meta;
    pins_held  <= pins_sync;
    pins_older <= pins_held;
  end

  // A word is taken once three edges in a row have seen it. A pulse shorter
  // than two clocks on any line spans two edges at most, so it is never
  // taken. A reserved gain code is never taken, so the present gain and the
  // present trim both stay.
  wire       in_reset = !reset_sync[1];
  wire [2:0] gain_sync = pins_sync[8:6];
  wire [5:0] trim_sync = pins_sync[5:0];
  wire       pins_stable = pins_sync == pins_held && pins_held == pins_older;
  wire       gain_valid = gain_sync <= LAST_CODE;

  // TAP SEQUENCER
  // Outside reset, target only moves while sel is settled on it, so during an
  // overlap the newer tap is always the wanted one. trim_line moves on the
  // same edge as target.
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
      trim_line <= 6'd0;                    // no loop to keep closed, cleared at once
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
      if (pins_stable && gain_valid) begin
        target    <= gain_sync;
        trim_line <= trim_sync;
      end
    end else if ((sel & wanted) != 5'b00000) begin
      sel <= wanted;                        // new tap is closed, open the old
    end else begin
      sel <= sel | wanted;                  // close the new tap first
    end
  end

endmodule
