// Self-checking bench of tanlix_ctrl driving the real-number model.
`timescale 1ns/1ps

module tanlix_ctrl_tb;

  localparam real PERIOD         = 20.0;   // ns, 50 MHz
  localparam int  SETTLE_CLOCKS  = 7;      // pin change to the new line alone
  localparam int  RESET_CLOCKS   = 6;      // RST_N low to tap 2 alone
  localparam real VCM            = 1.65;
  localparam real INPUT_DIFF     = 0.02;   // V, DC, both polarities
  localparam real GAIN_TOLERANCE = 0.02;   // relative
  localparam real SETTLE_NS      = 5000.0; // model output before reading

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic [4:0] sel;
  logic       checking = 1'b0;
  real        inp = VCM, inn = VCM;
  real        outp, outn;
  int         failures = 0;
  int         changes = 0;
  real        slowest = 0.0;     // clocks

  always #(PERIOD / 2) clk = ~clk;

  tanlix_ctrl dut (.clk(clk), .rst_n(rst_n), .gain(gain), .sel(sel));

  tanlix_model model (.inp(inp), .inn(inn), .sel(sel), .outp(outp), .outn(outn));

  tap_monitor monitor (.clk(clk), .enable(checking), .sel(sel));

  // HELPERS
  function automatic logic [4:0] line_of(logic [2:0] code);
    return 5'b00001 << code;
  endfunction

  function automatic real gain_of(logic [2:0] code);
    return 2.0 * (1 << code);
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (gain pins %0d, sel %b)", $realtime, what, gain, sel);
  endtask

  // Moves to a point phase ns after a rising edge of clk.
  task automatic at_phase(real phase);
    @(posedge clk);
    #(phase);
  endtask

  // Waits for sel to hold the code's line alone, and checks that the new
  // line did not rise before two clocks had passed. sel is sampled half a
  // clock after it moves, so that half clock is taken off the latency.
  task automatic expect_settled(logic [2:0] code, int clocks, string what, bit after_reset = 0);
    realtime start = $realtime;
    real latency;
    bit early = 0;
    repeat (clocks + 1) begin
      @(negedge clk);
      if (!after_reset && (sel & line_of(code)) != 0 && $realtime - start < 2.0 * PERIOD)
        early = 1;
      if (sel === line_of(code)) break;
    end
    latency = ($realtime - PERIOD / 2 - start) / PERIOD;
    if (sel !== line_of(code) || latency > clocks)
      fail($sformatf("%s: not on gain %0.0f within %0d clocks", what, gain_of(code), clocks));
    else if (early)
      fail($sformatf("%s: gain %0.0f taken before two clocks", what, gain_of(code)));
    if (latency > slowest) slowest = latency;
  endtask

  // Holds for the given clocks and checks that sel does not move.
  task automatic expect_still(int clocks, string what);
    logic [4:0] held = sel;
    repeat (clocks) begin
      @(negedge clk);
      if (sel !== held) begin
        fail($sformatf("%s: sel moved from %b", what, held));
        return;
      end
    end
  endtask

  // Differential output over differential input, from a positive and a
  // negative DC input so that the model's offset cancels.
  task automatic expect_gain(logic [2:0] code, string what);
    real high, low, measured;
    inp = VCM + INPUT_DIFF / 2; inn = VCM - INPUT_DIFF / 2;
    #(SETTLE_NS);
    read_output(high);
    inp = VCM - INPUT_DIFF / 2; inn = VCM + INPUT_DIFF / 2;
    #(SETTLE_NS);
    read_output(low);
    inp = VCM; inn = VCM;
    measured = (high - low) / (2.0 * INPUT_DIFF);
    if (!(measured >= gain_of(code) * (1.0 - GAIN_TOLERANCE) &&
          measured <= gain_of(code) * (1.0 + GAIN_TOLERANCE)))
      fail($sformatf("%s: model gain %0.4f, expected %0.0f", what, measured, gain_of(code)));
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

  // Changes the pins to code at a phase after a rising edge and waits for it.
  task automatic change(logic [2:0] code, real phase, string what);
    at_phase(phase);
    gain = code;
    changes++;
    expect_settled(code, SETTLE_CLOCKS, what);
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

  initial begin
    int count;
    logic [2:0] base, other, from, to, flips;
    logic [4:0] allowed;
    int bits [$];
    int spread;

    // Reset held from power-up, then released at gain 2
    repeat (RESET_CLOCKS) @(negedge clk);
    checking = 1'b1;
    repeat (4) @(negedge clk);
    if (sel !== 5'b00001) fail("reset: tap 2 alone not selected");
    at_phase(5.0);
    rst_n = 1'b1;
    expect_still(12, "reset release at gain 2");
    expect_gain(3'd0, "after reset");

    // Every ordered pair of codes
    for (int from = 0; from < CODES; from++) begin
      for (int to = 0; to < CODES; to++) begin
        if (to == from) continue;
        if (gain != from) change(from, phases[count % 4], "setup");
        change(to, phases[(count + 1) % 4], $sformatf("%0d to %0d", from, to));
        expect_gain(to, $sformatf("%0d to %0d", from, to));
        count++;
      end
    end

    // Reserved codes from every gain, held, then back to a valid code
    for (int code = 0; code < CODES; code++) begin
      for (int reserved = CODES; reserved < 8; reserved++) begin
        if (gain != code) change(code, phases[reserved % 4], "setup");
        at_phase(phases[(code + reserved) % 4]);
        gain = reserved;
        expect_still(12, $sformatf("reserved %0d at %0d", reserved, code));
        if (reserved == 7) expect_gain(code, $sformatf("reserved %0d at %0d", reserved, code));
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

    // Glitches shorter than two clocks, to every other value of the pins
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
          expect_gain(to, $sformatf("skew of %0.1f clocks, %0d to %0d", skews[s], from, to));
        end
      end
    end

    // Reset in mid-change, at every clock of it and for several lengths
    for (int delay = 0; delay < 8; delay++) begin
      foreach (reset_lengths[r]) begin
        from = (delay + r) % CODES;
        to = (from + 1 + (delay + r) % 4) % CODES;
        if (gain != from) change(from, 6.0, "setup");
        at_phase(9.0);
        gain = to;
        repeat (delay) @(posedge clk);
        #3.0;
        rst_n = 1'b0;
        for (int clock = 1; clock <= reset_lengths[r]; clock++) begin
          @(negedge clk);
          if (clock == RESET_CLOCKS && sel !== 5'b00001)
            fail($sformatf("reset %0d clocks into %0d to %0d: tap 2 alone not selected", delay, from, to));
        end
        at_phase(3.0);
        rst_n = 1'b1;
        expect_settled_after_reset(to, $sformatf("reset %0d clocks into %0d to %0d", delay, from, to));
      end
    end

    // Reset held long at gain 32, then released
    if (gain != 3'd4) change(3'd4, 5.0, "setup");
    at_phase(8.0);
    rst_n = 1'b0;
    repeat (RESET_CLOCKS) @(negedge clk);
    if (sel !== 5'b00001) fail("reset held: tap 2 alone not selected");
    expect_gain(3'd0, "reset held");
    if (sel !== 5'b00001) fail("reset held: tap 2 not kept");
    at_phase(12.0);
    rst_n = 1'b1;
    expect_settled(3'd4, SETTLE_CLOCKS, "release at gain 32");
    expect_gain(3'd4, "release at gain 32");

    // Reset released with a reserved code on the pins, which keeps gain 2
    at_phase(8.0);
    rst_n = 1'b0;
    gain = 3'd6;
    repeat (RESET_CLOCKS) @(negedge clk);
    at_phase(12.0);
    rst_n = 1'b1;
    expect_still(12, "release at reserved 6");
    if (sel !== 5'b00001) fail("release at reserved 6: gain 2 not kept");

    repeat (4) @(negedge clk);
    failures += monitor.failures;
    $display("changes = %0d", changes);
    $display("overlap_clocks = %0d", monitor.overlaps);
    $display("slowest_change_clocks = %0.2f", slowest);
    $display("failures = %0d", failures);
    $finish;
  end

  // After a release the pins' code must be reached as after any change,
  // once the reset synchroniser has let go.
  task automatic expect_settled_after_reset(logic [2:0] code, string what);
    repeat (2) @(posedge clk);
    expect_settled(code, SETTLE_CLOCKS, what, 1);
  endtask

endmodule
