// Self-checking bench of tanlix_ctrl driving the real-number model.
`timescale 1ns/1ps

module tanlix_ctrl_tb;

  localparam real PERIOD           = 20.0;   // ns, 50 MHz
  localparam int  SETTLE_CLOCKS    = 7;      // pin change to the new line alone
  localparam int  TRIM_CLOCKS      = 5;      // pin change to the new trim code
  localparam int  RESET_CLOCKS     = 6;      // RST_N low to tap 2 alone
  localparam real VCM              = 1.65;
  localparam real INPUT_DIFF       = 0.02;   // V, DC, both polarities
  localparam real GAIN_TOLERANCE   = 0.02;   // relative
  localparam real TRIM_STEP_MV     = 0.5;    // model's offset per trim code
  localparam real OFFSET_TOLERANCE = 0.1;    // mV at the input, a fifth of a step
  localparam real SETTLE_NS        = 5000.0; // model output before reading

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic [5:0] trim = 6'd0;
  logic [4:0] sel;
  logic [5:0] trim_line;
  logic       checking = 1'b0;
  real        inp = VCM, inn = VCM;
  real        outp, outn;
  int         failures = 0;
  int         changes = 0;
  real        slowest = 0.0;     // clocks

  always #(PERIOD / 2) clk = ~clk;

  tanlix_ctrl dut (.clk(clk), .rst_n(rst_n), .gain(gain), .trim(trim), .sel(sel), .trim_line(trim_line));

  tanlix_model #(.OFFSET_MV(0.0), .TRIM_STEP_MV(TRIM_STEP_MV))
    model (.inp(inp), .inn(inn), .sel(sel), .trim(trim_line), .outp(outp), .outn(outn));

  tap_monitor monitor (.clk(clk), .enable(checking), .sel(sel));

  trim_monitor #(.PERIOD(PERIOD))
    trims (.clk(clk), .enable(checking), .in_reset(dut.in_reset), .gain(gain), .trim(trim),
           .target(dut.target), .trim_line(trim_line));

  // HELPERS
  function automatic logic [4:0] line_of(logic [2:0] code);
    return 5'b00001 << code;
  endfunction

  function automatic real gain_of(logic [2:0] code);
    return 2.0 * (1 << code);
  endfunction

  // the index-th of all 64 trim codes in an order that flips many bits
  function automatic logic [5:0] trim_sequence(int index);
    return 6'(index * 23 + 5);
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (gain pins %0d, trim pins %0d, sel %b, trim_line %0d)", $realtime, what,
             gain, $signed(trim), sel, $signed(trim_line));
  endtask

  // Moves to a point phase ns after a rising edge of clk.
  task automatic at_phase(real phase);
    @(posedge clk);
    #(phase);
  endtask

  // Waits for sel to hold the code's line alone and trim_line the trim code.
  // Neither may move within two clocks of the pin change. When both move,
  // trim_line moves on the clock that target takes the code, which is one
  // clock before the new line rises. The lines are sampled half a clock
  // after they move, so that half clock is taken off the latency.
  task automatic expect_settled(logic [2:0] code, logic [5:0] trim_code, string what, bit after_reset = 0);
    realtime start = $realtime;
    realtime rise_at = -1.0, trim_at = -1.0;
    bit gain_moves = sel !== line_of(code);
    bit trim_moves = trim_line !== trim_code;
    real latency;
    bit early = 0;
    repeat (SETTLE_CLOCKS + 1) begin
      @(negedge clk);
      if (rise_at < 0.0 && (sel & line_of(code)) != 0) rise_at = $realtime;
      if (trim_at < 0.0 && trim_line === trim_code) trim_at = $realtime;
      if (!after_reset && $realtime - start < 2.0 * PERIOD &&
          ((gain_moves && rise_at >= 0.0) || (trim_moves && trim_at >= 0.0)))
        early = 1;
      if (sel === line_of(code) && trim_line === trim_code) break;
    end
    latency = ($realtime - PERIOD / 2 - start) / PERIOD;
    if (sel !== line_of(code) || trim_line !== trim_code || latency > SETTLE_CLOCKS)
      fail($sformatf("%s: not on gain %0.0f and trim %0d within %0d clocks", what, gain_of(code),
                     $signed(trim_code), SETTLE_CLOCKS));
    else if (early)
      fail($sformatf("%s: gain %0.0f or trim %0d taken before two clocks", what, gain_of(code), $signed(trim_code)));
    else if (trim_moves && (trim_at - PERIOD / 2 - start) / PERIOD > TRIM_CLOCKS)
      fail($sformatf("%s: trim %0d not applied within %0d clocks", what, $signed(trim_code), TRIM_CLOCKS));
    else if (!after_reset && gain_moves && trim_moves && rise_at - trim_at != PERIOD)
      fail($sformatf("%s: trim applied %0.1f clocks before the new line rose, not one", what,
                     (rise_at - trim_at) / PERIOD));
    if (latency > slowest) slowest = latency;
  endtask

  // Holds for the given clocks and checks that neither sel nor trim_line moves.
  task automatic expect_still(int clocks, string what);
    logic [4:0] held = sel;
    logic [5:0] held_trim = trim_line;
    repeat (clocks) begin
      @(negedge clk);
      if (sel !== held || trim_line !== held_trim) begin
        fail($sformatf("%s: moved from sel %b, trim_line %0d", what, held, $signed(held_trim)));
        return;
      end
    end
  endtask

  // Gain and input-referred offset of the model, from a positive and a
  // negative DC input. The difference of the outputs gives the gain without
  // the offset, and their mean gives the offset.
  task automatic expect_output(logic [2:0] code, logic [5:0] trim_code, string what);
    real high, low, measured, offset_mv, expected_mv;
    inp = VCM + INPUT_DIFF / 2; inn = VCM - INPUT_DIFF / 2;
    #(SETTLE_NS);
    read_output(high);
    inp = VCM - INPUT_DIFF / 2; inn = VCM + INPUT_DIFF / 2;
    #(SETTLE_NS);
    read_output(low);
    inp = VCM; inn = VCM;
    measured = (high - low) / (2.0 * INPUT_DIFF);
    offset_mv = (high + low) / 2.0 / measured * 1.0e3;
    expected_mv = -1.0 * $signed(trim_code) * TRIM_STEP_MV;
    if (!(measured >= gain_of(code) * (1.0 - GAIN_TOLERANCE) &&
          measured <= gain_of(code) * (1.0 + GAIN_TOLERANCE)))
      fail($sformatf("%s: model gain %0.4f, expected %0.0f", what, measured, gain_of(code)));
    if (!(offset_mv >= expected_mv - OFFSET_TOLERANCE && offset_mv <= expected_mv + OFFSET_TOLERANCE))
      fail($sformatf("%s: model offset %0.4f mV, expected %0.2f mV", what, offset_mv, expected_mv));
  endtask

  // Sixteen readings 50 ns apart, against the model's noise.
  task automatic read_output(output real value);
    real sum = 0.0;
    repeat (16) begin
      sum += outp - outn;
      #50;
    end
    value = sum / 16.0;
  endtask

  // Changes the pins to a gain code and a trim code at once, at a phase
  // after a rising edge, and waits for both.
  task automatic change_word(logic [2:0] code, logic [5:0] trim_code, real phase, string what);
    at_phase(phase);
    gain = code;
    trim = trim_code;
    changes++;
    expect_settled(code, trim_code, what);
  endtask

  task automatic change(logic [2:0] code, real phase, string what);
    change_word(code, trim, phase, what);
  endtask

  // STIMULUS
  localparam int CODES = 5;        // 0 to 4 select gain 2 to 32, 5 to 7 are reserved
  real phases [4] = '{1.0, 7.5, 13.0, 19.5};
  real widths [6] = '{0.3, 0.9, 1.0, 1.2, 1.5, 1.9};   // clocks
  real skews  [4] = '{0.5, 1.0, 1.5, 1.9};             // clocks
  int  reset_lengths [4] = '{1, 2, 3, 8};              // clocks

  // Changes of more than one bit, and the orders in which their bits may
  // arrive. 3 to 4 changes all three bits.
  int skew_pairs [5][2] = '{'{0, 3}, '{1, 2}, '{1, 4}, '{2, 4}, '{3, 4}};
  int orders [6][3] = '{'{0, 1, 2}, '{0, 2, 1}, '{1, 0, 2}, '{1, 2, 0}, '{2, 0, 1}, '{2, 1, 0}};

  // Pulses on TRIM, each with the GAIN lines that pulse with it
  logic [5:0] trim_flips [8] = '{6'b000001, 6'b000010, 6'b000100, 6'b001000, 6'b010000, 6'b100000,
                                 6'b111111, 6'b101010};
  logic [2:0] gain_flips [8] = '{3'b000, 3'b000, 3'b000, 3'b000, 3'b000, 3'b000, 3'b111, 3'b001};

  // Orders of a gain-and-trim change: gain first, trim first, and the trim
  // bits one by one upwards and downwards around the gain bits
  localparam int WORD_ORDERS = 4;

  initial begin
    int count;
    int next_trim;
    logic [2:0] base, other, from, to, flips;
    logic [5:0] base_trim, new_trim, kept_trim;
    logic [4:0] allowed;
    int bits [$];
    int spread;

    // Reset held from power-up, then released at gain 2
    repeat (RESET_CLOCKS) @(negedge clk);
    checking = 1'b1;
    repeat (4) @(negedge clk);
    if (sel !== 5'b00001) fail("reset: tap 2 alone not selected");
    if (trim_line !== 6'd0) fail("reset: trim 0 not applied");
    at_phase(5.0);
    rst_n = 1'b1;
    expect_still(12, "reset release at gain 2");
    expect_output(3'd0, 6'd0, "after reset");

    // Trim changes alone, every code, 13 at each gain
    for (int code = 0; code < CODES; code++) begin
      if (gain != code) change(code, phases[code % 4], "setup");
      for (int step = 0; step < 13; step++) begin
        new_trim = trim_sequence(next_trim++);
        change_word(code, new_trim, phases[(code + step) % 4],
                    $sformatf("trim %0d at %0d", $signed(new_trim), code));
        expect_output(code, new_trim, $sformatf("trim %0d at %0d", $signed(new_trim), code));
      end
    end

    // Every ordered pair of codes, each with a new trim
    for (int from = 0; from < CODES; from++) begin
      for (int to = 0; to < CODES; to++) begin
        if (to == from) continue;
        if (gain != from) change(from, phases[count % 4], "setup");
        new_trim = trim_sequence(next_trim++);
        change_word(to, new_trim, phases[(count + 1) % 4],
                    $sformatf("%0d to %0d with trim %0d", from, to, $signed(new_trim)));
        expect_output(to, new_trim, $sformatf("%0d to %0d with trim %0d", from, to, $signed(new_trim)));
        count++;
      end
    end

    // Reserved codes from every gain with a new trim, held, then the trim
    // moved again, then back to a valid code that takes the pins' trim
    for (int code = 0; code < CODES; code++) begin
      for (int reserved = CODES; reserved < 8; reserved++) begin
        if (gain != code) change(code, phases[reserved % 4], "setup");
        kept_trim = trim_line;
        at_phase(phases[(code + reserved) % 4]);
        gain = reserved;
        trim = trim_sequence(next_trim++);
        expect_still(12, $sformatf("reserved %0d at %0d with trim %0d", reserved, code, $signed(trim)));
        at_phase(phases[(code + reserved + 1) % 4]);
        trim = trim_sequence(next_trim++);
        expect_still(12, $sformatf("reserved %0d at %0d with trim %0d", reserved, code, $signed(trim)));
        if (reserved == 7) expect_output(code, kept_trim, $sformatf("reserved %0d at %0d", reserved, code));
        change((code + reserved - 4) % CODES, 4.0,
               $sformatf("reserved %0d to %0d", reserved, (code + reserved - 4) % CODES));
      end
    end

    // Repeats of the code in force
    for (int code = 0; code < CODES; code++) begin
      change(code, 3.0, "setup");
      repeat (3) begin
        at_phase(11.0);
        gain = code;
        expect_still(12, $sformatf("repeat of %0d", code));
      end
    end

    // Glitches on GAIN shorter than two clocks, to every other value of the pins
    foreach (widths[w]) begin
      foreach (phases[p]) begin
        for (int glitch = 1; glitch < 8; glitch++) begin
          base = (w + p) % CODES;
          other = base ^ glitch;
          if (gain != base) change(base, 2.0, "setup");
          at_phase(phases[p]);
          gain = other;
          #(widths[w] * PERIOD);
          gain = base;
          expect_still(12, $sformatf("glitch of %0.1f clocks to %0d", widths[w], other));
        end
      end
    end

    // Glitches on TRIM shorter than two clocks, some with GAIN
    foreach (widths[w]) begin
      foreach (phases[p]) begin
        foreach (trim_flips[f]) begin
          base = (w + p + f) % CODES;
          base_trim = trim_sequence(w * 8 + p + f);
          if (gain != base || trim != base_trim) change_word(base, base_trim, 2.0, "setup");
          at_phase(phases[p]);
          gain = base ^ gain_flips[f];
          trim = base_trim ^ trim_flips[f];
          #(widths[w] * PERIOD);
          gain = base;
          trim = base_trim;
          expect_still(12, $sformatf("glitch of %0.1f clocks to gain %0d and trim %0d", widths[w],
                                     base ^ gain_flips[f], $signed(base_trim ^ trim_flips[f])));
        end
      end
    end

    // Changes of several bits with a skew, the bits in every order. The
    // first and last bits arrive the skew apart, any middle one halfway.
    foreach (skews[s]) begin
      foreach (skew_pairs[pair]) begin
        for (int direction = 0; direction < 2; direction++) begin
          from = skew_pairs[pair][direction];
          to = skew_pairs[pair][1 - direction];
          flips = from ^ to;
          foreach (orders[order]) begin
            // a two-bit change takes the two orders whose unchanged bit comes last
            if (flips != 3'b111 && flips[orders[order][2]]) continue;
            bits.delete();
            for (int position = 0; position < 3; position++)
              if (flips[orders[order][position]]) bits.push_back(orders[order][position]);
            if (gain != from) change(from, 4.0, "setup");
            allowed = line_of(from) | line_of(to);
            at_phase(phases[s]);
            fork
              begin
                spread = bits.size() - 1;
                foreach (bits[position]) begin
                  if (position > 0) #(skews[s] * PERIOD / spread);
                  gain[bits[position]] = to[bits[position]];
                end
              end
              begin
                repeat (SETTLE_CLOCKS + 2) begin
                  @(negedge clk);
                  if ((sel & ~allowed) != 0)
                    fail($sformatf("skew of %0.1f clocks, %0d to %0d: code between taken", skews[s], from, to));
                end
              end
            join
            if (sel !== line_of(to))
              fail($sformatf("skew of %0.1f clocks, %0d to %0d: not settled", skews[s], from, to));
            changes++;
          end
          expect_output(to, trim, $sformatf("skew of %0.1f clocks, %0d to %0d", skews[s], from, to));
        end
      end
    end

    // Gain-and-trim changes with a skew between their lines, where only the
    // old and the new word may be taken
    foreach (skews[s]) begin
      foreach (skew_pairs[pair]) begin
        for (int order = 0; order < WORD_ORDERS; order++) begin
          from = skew_pairs[pair][order % 2];
          to = skew_pairs[pair][1 - order % 2];
          base_trim = trim;
          new_trim = ~base_trim ^ (6'b000001 << (s + pair) % 6);
          if (gain != from) change(from, 4.0, "setup");
          allowed = line_of(from) | line_of(to);
          at_phase(phases[(s + order) % 4]);
          fork
            begin
              case (order)
                0: begin gain = to; #(skews[s] * PERIOD); trim = new_trim; end
                1: begin trim = new_trim; #(skews[s] * PERIOD); gain = to; end
                2: begin
                  for (int line = 0; line < 6; line++) begin
                    if (line > 0) #(skews[s] * PERIOD / 5);
                    trim[line] = new_trim[line];
                    if (line == 2) gain = to;
                  end
                end
                default: begin
                  for (int line = 5; line >= 0; line--) begin
                    trim[line] = new_trim[line];
                    if (line == 3) gain = to;
                    if (line > 0) #(skews[s] * PERIOD / 5);
                  end
                end
              endcase
            end
            begin
              repeat (SETTLE_CLOCKS + 3) begin
                @(negedge clk);
                if ((sel & ~allowed) != 0 || (trim_line !== base_trim && trim_line !== new_trim))
                  fail($sformatf("skew of %0.1f clocks, order %0d, %0d to %0d: word between taken",
                                 skews[s], order, from, to));
              end
            end
          join
          if (sel !== line_of(to) || trim_line !== new_trim)
            fail($sformatf("skew of %0.1f clocks, order %0d, %0d to %0d: not settled", skews[s], order, from, to));
          changes++;
        end
      end
      expect_output(gain, trim, $sformatf("skew of %0.1f clocks between gain and trim", skews[s]));
    end

    // Reset in mid-change of gain and trim, at every clock of it and for
    // several lengths. A long reset ends at gain 2 and trim 0.
    for (int delay = 0; delay < 8; delay++) begin
      foreach (reset_lengths[r]) begin
        from = (delay + r) % CODES;
        to = (from + 1 + (delay + r) % 4) % CODES;
        if (gain != from) change(from, 6.0, "setup");
        new_trim = trim_sequence(next_trim++);
        if (new_trim == trim) new_trim = ~new_trim;
        at_phase(9.0);
        gain = to;
        trim = new_trim;
        repeat (delay) @(posedge clk);
        #3.0;
        rst_n = 1'b0;
        for (int clock = 1; clock <= reset_lengths[r]; clock++) begin
          @(negedge clk);
          if (clock == RESET_CLOCKS && (sel !== 5'b00001 || trim_line !== 6'd0))
            fail($sformatf("reset %0d clocks into %0d to %0d: gain 2 and trim 0 not applied", delay, from, to));
        end
        at_phase(3.0);
        rst_n = 1'b1;
        expect_settled_after_reset(to, new_trim, $sformatf("reset %0d clocks into %0d to %0d", delay, from, to));
      end
    end

    // Reset held long at gain 32 with a trim, then released
    if (gain != 3'd4) change(3'd4, 5.0, "setup");
    if (trim == 6'd0) change_word(3'd4, 6'd19, 5.0, "setup");
    at_phase(8.0);
    rst_n = 1'b0;
    repeat (RESET_CLOCKS) @(negedge clk);
    if (sel !== 5'b00001 || trim_line !== 6'd0) fail("reset held: gain 2 and trim 0 not applied");
    expect_output(3'd0, 6'd0, "reset held");
    if (sel !== 5'b00001 || trim_line !== 6'd0) fail("reset held: gain 2 and trim 0 not kept");
    at_phase(12.0);
    rst_n = 1'b1;
    expect_settled(3'd4, trim, "release at gain 32");
    expect_output(3'd4, trim, "release at gain 32");

    // Reset released with a reserved code and a trim on the pins, which
    // keeps gain 2 and trim 0
    at_phase(8.0);
    rst_n = 1'b0;
    gain = 3'd6;
    trim = 6'd42;
    repeat (RESET_CLOCKS) @(negedge clk);
    at_phase(12.0);
    rst_n = 1'b1;
    expect_still(12, "release at reserved 6");
    if (sel !== 5'b00001 || trim_line !== 6'd0) fail("release at reserved 6: gain 2 and trim 0 not kept");

    repeat (4) @(negedge clk);
    failures += monitor.failures + trims.failures;
    $display("changes = %0d", changes);
    $display("trim_changes = %0d", trims.changes);
    $display("overlap_clocks = %0d", monitor.overlaps);
    $display("slowest_change_clocks = %0.2f", slowest);
    $display("failures = %0d", failures);
    $finish;
  end

  // After a release the pins' word must be reached as after any change,
  // once the reset synchroniser has let go.
  task automatic expect_settled_after_reset(logic [2:0] code, logic [5:0] trim_code, string what);
    repeat (2) @(posedge clk);
    expect_settled(code, trim_code, what, 1);
  endtask

endmodule
