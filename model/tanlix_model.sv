// Real-number model of the Tanlix front end: gain code, bandwidth, noise floor and offset.
`timescale 1ns / 1ps

module tanlix_model #(
  // core and string, tt
  parameter real TRANSFER   = 1.00085,     // voltage across R over Vin
  parameter real R_OHM      = 12259.1,     // R, differential
  parameter real RL2_OHM    = 24518.2,     // string from the outputs to the sensed tap, differential
  parameter real RL4_OHM    = 49036.4,
  parameter real RL8_OHM    = 98072.6,
  parameter real RL16_OHM   = 196145.0,
  parameter real FS2_HZ     = 4.40468e6,   // string transimpedance pole at each tap
  parameter real FS4_HZ     = 3.45586e6,
  parameter real FS8_HZ     = 3.51594e6,
  parameter real FS16_HZ    = 5.32441e6,
  // OTA loop, tt
  parameter real RB_OHM     = 95116.8,     // bleed from the sense nodes to VCM, differential
  parameter real A0         = 5513.17,     // OTA open-loop gain with its load
  parameter real FU_HZ      = 30.1449e6,   // OTA unity-gain frequency with its load
  // input-referred errors, tt
  parameter real NOISE_NV   = 28.07,       // white density, nV/rtHz
  parameter real OFFSET_MV  = 0.0,
  parameter integer SEED    = 1,
  parameter real VCM        = 1.65,
  parameter real STEP_NS    = 1.0          // under a quarter of the fastest pole's time constant
) (
  input  real        inp, inn,   // input pins, V
  input  logic [3:0] sel,        // SEL3..SEL0 as the level shifters see them (sel[0] gain 2)
  output real        outp, outn  // output pins, V, about VCM
);

  localparam real PI = 3.14159265358979;
  localparam real NOISE_BW_HZ = 0.5e9 / STEP_NS;   // white up to the step's Nyquist frequency

  // PARAMETER OVERRIDES
  // +tanlix_NAME=VALUE on the vvp command line, NAME in lower case
  real transfer = TRANSFER, r_ohm = R_OHM;
  real rl2_ohm = RL2_OHM, rl4_ohm = RL4_OHM, rl8_ohm = RL8_OHM, rl16_ohm = RL16_OHM;
  real fs2_hz = FS2_HZ, fs4_hz = FS4_HZ, fs8_hz = FS8_HZ, fs16_hz = FS16_HZ;
  real rb_ohm = RB_OHM, a0 = A0, fu_hz = FU_HZ;
  real noise_nv = NOISE_NV, offset_mv = OFFSET_MV;
  integer seed = SEED;

  initial begin
    void'($value$plusargs("tanlix_transfer=%f", transfer));
    void'($value$plusargs("tanlix_r_ohm=%f", r_ohm));
    void'($value$plusargs("tanlix_rl2_ohm=%f", rl2_ohm));
    void'($value$plusargs("tanlix_rl4_ohm=%f", rl4_ohm));
    void'($value$plusargs("tanlix_rl8_ohm=%f", rl8_ohm));
    void'($value$plusargs("tanlix_rl16_ohm=%f", rl16_ohm));
    void'($value$plusargs("tanlix_fs2_hz=%f", fs2_hz));
    void'($value$plusargs("tanlix_fs4_hz=%f", fs4_hz));
    void'($value$plusargs("tanlix_fs8_hz=%f", fs8_hz));
    void'($value$plusargs("tanlix_fs16_hz=%f", fs16_hz));
    void'($value$plusargs("tanlix_rb_ohm=%f", rb_ohm));
    void'($value$plusargs("tanlix_a0=%f", a0));
    void'($value$plusargs("tanlix_fu_hz=%f", fu_hz));
    void'($value$plusargs("tanlix_noise_nv=%f", noise_nv));
    void'($value$plusargs("tanlix_offset_mv=%f", offset_mv));
    void'($value$plusargs("tanlix_seed=%d", seed));
  end

  // TAP DECODE
  // Tap 2 closes on sel[0] or when no other line is high. With two taps
  // closed, the one nearer the outputs shorts the rest of the string, so the
  // lower gain wins.
  wire tap2 = sel[0] || !(sel[1] || sel[2] || sel[3]);
  wire tap4 = !tap2 && sel[1];
  wire tap8 = !tap2 && !sel[1] && sel[2];

  // CLOSED LOOP
  // beta is the share of the output that the bleed leaves at the OTA inputs
  real rl_ohm, string_pole_hz, beta, gain, loop_pole_hz;

  task automatic close_loop();
    rl_ohm = tap2 ? rl2_ohm : tap4 ? rl4_ohm : tap8 ? rl8_ohm : rl16_ohm;
    string_pole_hz = tap2 ? fs2_hz : tap4 ? fs4_hz : tap8 ? fs8_hz : fs16_hz;
    beta = rb_ohm / (rb_ohm + rl_ohm);
    gain = transfer * rl_ohm / r_ohm / (1.0 + 1.0 / (a0 * beta));
    loop_pole_hz = beta * fu_hz;
  endtask

  // TIME STEP
  // Each pole advances by its exact step response, so the step only has to
  // resolve the poles, not keep the update stable.
  real vin, first, vout, nan;

  function automatic real unit_normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real advance(input real state, input real target, input real pole_hz);
    return state + (target - state) * (1.0 - $exp(-2.0 * PI * pole_hz * STEP_NS * 1.0e-9));
  endfunction

  initial begin
    nan = $bitstoreal(64'h7ff8000000000000);
    first = 0.0;
    vout = 0.0;
    outp = VCM;
    outn = VCM;
  end

  always #(STEP_NS) begin
    if ($isunknown(sel)) begin
      first = 0.0;   // restart from common mode once the select is known again
      vout = 0.0;
      outp = nan;
      outn = nan;
    end else begin
      close_loop();
      vin = inp - inn + offset_mv * 1.0e-3 + noise_nv * 1.0e-9 * $sqrt(NOISE_BW_HZ) * unit_normal();
      first = advance(first, gain * vin, string_pole_hz);
      vout = advance(vout, first, loop_pole_hz);
      outp = VCM + 0.5 * vout;
      outn = VCM - 0.5 * vout;
    end
  end

  // an unknown select shows on the outputs at once
  always @(sel) begin
    if ($isunknown(sel)) begin
      outp = nan;
      outn = nan;
    end
  end

endmodule
