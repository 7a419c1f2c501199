// Real-number model of the Tanlix front end: gain code, bandwidth, noise floor and trimmed offset.
`timescale 1ns / 1ps

module tanlix_model #(
  // core and string, tt
  parameter real TRANSFER   = 1.00085,     // voltage across R over Vin
  parameter real R_OHM      = 12259.1,     // R, differential
  parameter real RL2_OHM    = 24518.2,     // string from the outputs to the sensed tap, differential
  parameter real RL4_OHM    = 49036.4,
  parameter real RL8_OHM    = 98072.6,
  parameter real RL16_OHM   = 196145.0,
  parameter real RL32_OHM   = 392291.0,
  parameter real FS2_HZ     = 4.71643e6,   // string transimpedance pole at each tap
  parameter real FS4_HZ     = 3.66581e6,
  parameter real FS8_HZ     = 3.55484e6,
  parameter real FS16_HZ    = 5.35058e6,
  parameter real FS32_HZ    = 10.4713e6,
  // OTA loop, tt
  parameter real RB_OHM     = 95116.3,     // bleed from the sense nodes to VCM, differential
  parameter real A0         = 5513.17,     // OTA open-loop gain with its load
  parameter real FU_HZ      = 30.0990e6,   // OTA unity-gain frequency with its load
  // input-referred errors, tt
  parameter real NOISE2_NV  = 35.46,       // white density at each tap, nV/rtHz
  parameter real NOISE4_NV  = 30.64,
  parameter real NOISE8_NV  = 28.81,
  parameter real NOISE16_NV = 28.07,
  parameter real NOISE32_NV = 27.75,
  parameter real OFFSET_MV  = 0.0,
  parameter real TRIM_STEP_MV = 0.508502,  // input-referred offset that one trim code takes off
  parameter integer SEED    = 1,
  parameter real VCM        = 1.65,
  parameter real STEP_NS    = 1.0          // under a quarter of every loop pole's time constant
) (
  input  real        inp, inn,   // input pins, V
  input  logic [4:0] sel,        // SEL4..SEL0 as the level shifters see them (sel[0] gain 2)
  input  logic [5:0] trim,       // TRIM5..TRIM0 as the level shifters see them, two's complement
  output real        outp, outn  // output pins, V, about VCM
);

  localparam real PI = 3.14159265358979;
  localparam real NOISE_BW_HZ = 0.5e9 / STEP_NS;   // white up to the step's Nyquist frequency

  // PARAMETER OVERRIDES
  // +tanlix_NAME=VALUE on the vvp command line, NAME in lower case
  real transfer = TRANSFER, r_ohm = R_OHM;
  real rl2_ohm = RL2_OHM, rl4_ohm = RL4_OHM, rl8_ohm = RL8_OHM, rl16_ohm = RL16_OHM, rl32_ohm = RL32_OHM;
  real fs2_hz = FS2_HZ, fs4_hz = FS4_HZ, fs8_hz = FS8_HZ, fs16_hz = FS16_HZ, fs32_hz = FS32_HZ;
  real rb_ohm = RB_OHM, a0 = A0, fu_hz = FU_HZ;
  real noise2_nv = NOISE2_NV, noise4_nv = NOISE4_NV, noise8_nv = NOISE8_NV, noise16_nv = NOISE16_NV;
  real noise32_nv = NOISE32_NV, offset_mv = OFFSET_MV, trim_step_mv = TRIM_STEP_MV;
  integer seed = SEED;

  initial begin
    void'($value$plusargs("tanlix_transfer=%f", transfer));
    void'($value$plusargs("tanlix_r_ohm=%f", r_ohm));
    void'($value$plusargs("tanlix_rl2_ohm=%f", rl2_ohm));
    void'($value$plusargs("tanlix_rl4_ohm=%f", rl4_ohm));
    void'($value$plusargs("tanlix_rl8_ohm=%f", rl8_ohm));
    void'($value$plusargs("tanlix_rl16_ohm=%f", rl16_ohm));
    void'($value$plusargs("tanlix_rl32_ohm=%f", rl32_ohm));
    void'($value$plusargs("tanlix_fs2_hz=%f", fs2_hz));
    void'($value$plusargs("tanlix_fs4_hz=%f", fs4_hz));
    void'($value$plusargs("tanlix_fs8_hz=%f", fs8_hz));
    void'($value$plusargs("tanlix_fs16_hz=%f", fs16_hz));
    void'($value$plusargs("tanlix_fs32_hz=%f", fs32_hz));
    void'($value$plusargs("tanlix_rb_ohm=%f", rb_ohm));
    void'($value$plusargs("tanlix_a0=%f", a0));
    void'($value$plusargs("tanlix_fu_hz=%f", fu_hz));
    void'($value$plusargs("tanlix_noise2_nv=%f", noise2_nv));
    void'($value$plusargs("tanlix_noise4_nv=%f", noise4_nv));
    void'($value$plusargs("tanlix_noise8_nv=%f", noise8_nv));
    void'($value$plusargs("tanlix_noise16_nv=%f", noise16_nv));
    void'($value$plusargs("tanlix_noise32_nv=%f", noise32_nv));
    void'($value$plusargs("tanlix_offset_mv=%f", offset_mv));
    void'($value$plusargs("tanlix_trim_step_mv=%f", trim_step_mv));
    void'($value$plusargs("tanlix_seed=%d", seed));
  end

  // TAP DECODE
  // Tap 2 closes on sel[0] or when no other line is high. With two taps
  // closed, the one nearer the outputs shorts the rest of the string, so the
  // lower gain wins. The decode reads sel itself, not continuous wires,
  // because a wire settles after the step that sees the new select.
  function automatic integer closed_tap(input logic [4:0] lines);
    if (lines[0] || lines[4:1] == 4'b0000) return 2;
    if (lines[1]) return 4;
    if (lines[2]) return 8;
    if (lines[3]) return 16;
    return 32;
  endfunction

  // CLOSED LOOP
  // beta is the share of the output that the bleed leaves at the OTA inputs.
  // The pole factors are worked out here, once a tap changes, because the
  // two exponentials per step took about a third of the model's run time.
  real rl_ohm, string_pole_hz, noise_nv, beta, gain, loop_pole_hz;
  real string_factor, loop_factor, noise_scale;

  function automatic real step_factor(input real pole_hz);
    return 1.0 - $exp(-2.0 * PI * pole_hz * STEP_NS * 1.0e-9);
  endfunction

  task automatic close_loop(input logic [4:0] lines);
    case (closed_tap(lines))
      2:  begin rl_ohm = rl2_ohm;  string_pole_hz = fs2_hz;  noise_nv = noise2_nv;  end
      4:  begin rl_ohm = rl4_ohm;  string_pole_hz = fs4_hz;  noise_nv = noise4_nv;  end
      8:  begin rl_ohm = rl8_ohm;  string_pole_hz = fs8_hz;  noise_nv = noise8_nv;  end
      16: begin rl_ohm = rl16_ohm; string_pole_hz = fs16_hz; noise_nv = noise16_nv; end
      default: begin rl_ohm = rl32_ohm; string_pole_hz = fs32_hz; noise_nv = noise32_nv; end
    endcase
    beta = rb_ohm / (rb_ohm + rl_ohm);
    gain = transfer * rl_ohm / r_ohm / (1.0 + 1.0 / (a0 * beta));
    loop_pole_hz = beta * fu_hz;
    string_factor = step_factor(string_pole_hz);
    loop_factor = step_factor(loop_pole_hz);
    noise_scale = noise_nv * 1.0e-9 * $sqrt(NOISE_BW_HZ);
  endtask

  // TIME STEP
  // Each pole advances by its exact step response, so the step only has to
  // resolve the poles, not keep the update stable.
  real vos_mv, vin, first, vout, nan;
  logic [4:0] closed_sel;   // the select that the factors were worked out for
  logic ready = 1'b0;

  function automatic real unit_normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    nan = $bitstoreal(64'h7ff8000000000000);
    first = 0.0;
    vout = 0.0;
    outp = VCM;
    outn = VCM;
  end

  // Each code is tested on its own, because Icarus 13 finds an all-zero
  // concatenation unknown.
  always #(STEP_NS) begin
    if ($isunknown(sel) || $isunknown(trim)) begin
      first = 0.0;   // restart from common mode once both codes are known again
      vout = 0.0;
      outp = nan;
      outn = nan;
    end else begin
      // plusargs are read at time 0, so the first step works the factors out
      if (!ready || sel !== closed_sel) begin
        close_loop(sel);
        closed_sel = sel;
        ready = 1'b1;
      end
      vos_mv = offset_mv - $signed(trim) * trim_step_mv;   // positive codes lower the offset
      vin = inp - inn + vos_mv * 1.0e-3 + noise_scale * unit_normal();
      first = first + (gain * vin - first) * string_factor;
      vout = vout + (first - vout) * loop_factor;
      outp = VCM + 0.5 * vout;
      outn = VCM - 0.5 * vout;
    end
  end

  // an unknown select or trim code shows on the outputs at once
  always @(sel or trim) begin
    if ($isunknown(sel) || $isunknown(trim)) begin
      outp = nan;
      outn = nan;
    end
  end

endmodule
