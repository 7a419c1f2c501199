// Reset of tanlix_ctrl from an unknown power-up state and from every known one.
`timescale 1ns/1ps

module tanlix_ctrl_reset_tb;

  localparam real PERIOD        = 20.0;   // ns, 50 MHz
  localparam int  SETTLE_CLOCKS = 7;      // pin change to the new line alone
  localparam int  RESET_CLOCKS  = 6;      // RST_N low to tap 2 alone
  localparam real VCM           = 1.65;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] gain = 3'd2;
  logic [5:0] trim = 6'd13;
  logic [4:0] sel;
  logic [5:0] trim_line;
  logic       checking = 1'b0;
  logic       counting = 1'b0;
  real        inp = VCM + 0.005, inn = VCM - 0.005;
  real        outp, outn;
  int         failures = 0;
  int         unknown_outputs = 0;
  int         states = 0;

  always #(PERIOD / 2) clk = ~clk;

  tanlix_ctrl dut (.clk(clk), .rst_n(rst_n), .gain(gain), .trim(trim), .sel(sel), .trim_line(trim_line));

  tanlix_model model (.inp(inp), .inn(inn), .sel(sel), .trim(trim_line), .outp(outp), .outn(outn));

  tap_monitor monitor (.clk(clk), .enable(checking), .sel(sel));

  trim_monitor #(.PERIOD(PERIOD))
    trims (.clk(clk), .enable(checking), .in_reset(dut.in_reset), .gain(gain), .trim(trim),
           .target(dut.target), .trim_line(trim_line));

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (sel %b, trim_line %0d)", $realtime, what, sel, $signed(trim_line));
  endtask

  function automatic bit unknown_real(real value);
    return value != value || value > 1.0e30 || value < -1.0e30;
  endfunction

  // UNKNOWN OUTPUTS
  // Every unknown bit of sel and trim_line and every output of the model
  // that is not a number counts once a clock.
  always @(negedge clk) begin
    if (counting) begin
      for (int line = 0; line < 5; line++)
        if ($isunknown(sel[line])) unknown_outputs++;
      for (int line = 0; line < 6; line++)
        if ($isunknown(trim_line[line])) unknown_outputs++;
      if (unknown_real(outp)) unknown_outputs++;
      if (unknown_real(outn)) unknown_outputs++;
    end
  end

  task automatic expect_line(logic [4:0] lines, logic [5:0] trim_code, int clocks, string what);
    repeat (clocks + 1) begin
      if (sel === lines && trim_line === trim_code) return;
      @(negedge clk);
    end
    if (sel !== lines || trim_line !== trim_code)
      fail($sformatf("%s: sel not %b or trim_line not %0d", what, lines, $signed(trim_code)));
  endtask

  // Waits for the first clock edge at which the reset synchroniser is
  // asserted, and judges sel from that edge on.
  task automatic judge_from_reset();
    do @(posedge clk); while (dut.in_reset !== 1'b1);
    checking = 1'b1;
  endtask

  initial begin
    logic [2:0] code;

    // Unknown power-up state, clock running, RST_N low. The unknown lines
    // clear during reset, so sel is judged once it has acted.
    repeat (RESET_CLOCKS) @(negedge clk);
    checking = 1'b1;
    counting = 1'b1;
    if (sel !== 5'b00001 || trim_line !== 6'd0) fail("power-up: tap 2 alone and trim 0 not selected");
    repeat (10) @(negedge clk);
    if (sel !== 5'b00001 || trim_line !== 6'd0) fail("power-up: tap 2 and trim 0 not kept");
    #3.0;
    rst_n = 1'b1;
    @(negedge clk);
    expect_line(5'b00100, 6'd13, SETTLE_CLOCKS + 2, "power-up release at gain 8");
    repeat (20) @(negedge clk);

    // Every state of the tap lines, target and the reset synchroniser at
    // power-up, each with a trim code. Each is written just after a rising
    // edge, so that the checkers take it as the state before the first
    // reset clock. The pins are released on every gain code with a trim,
    // the reserved codes included, which keep gain 2 and trim 0.
    for (int state = 0; state < 1024; state++) begin
      @(posedge clk);
      #2.0;
      checking = 1'b0;
      rst_n = 1'b0;
      code = state % 8;
      dut.sel        = state[4:0];
      dut.target     = state[7:5];
      dut.reset_sync = state[9:8];
      dut.trim_line  = 6'(state * 37 + 11);
      judge_from_reset();
      repeat (RESET_CLOCKS) @(negedge clk);
      if (sel !== 5'b00001 || trim_line !== 6'd0)
        fail($sformatf("state %0d: tap 2 alone and trim 0 not selected", state));
      gain = code;
      trim = 6'(state * 29 + 3);
      #7.0;
      rst_n = 1'b1;
      @(negedge clk);
      expect_line(code < 5 ? 5'b00001 << code : 5'b00001, code < 5 ? trim : 6'd0, SETTLE_CLOCKS + 2,
                  $sformatf("state %0d: release", state));
      if (code >= 5) begin
        repeat (SETTLE_CLOCKS + 2) @(negedge clk);
        if (sel !== 5'b00001 || trim_line !== 6'd0)
          fail($sformatf("state %0d: reserved %0d left gain 2 or trim 0", state, code));
      end
      states++;
    end

    repeat (4) @(negedge clk);
    failures += monitor.failures + trims.failures;
    $display("power_up_states = %0d", states);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
