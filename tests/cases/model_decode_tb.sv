// Tap decode, gain, sign, offset, trim and noise of tanlix_model with round parameters.
`timescale 1ns / 1ps

module model_decode_tb;
  real inp = 1.65, inn = 1.65, outp, outn;
  logic [4:0] sel = 5'b00000;
  logic [5:0] trim = 6'd0;

  tanlix_model #(.TRANSFER(1.0), .R_OHM(1.0), .RL2_OHM(2.0), .RL4_OHM(4.0), .RL8_OHM(8.0), .RL16_OHM(16.0),
                 .RL32_OHM(32.0), .RB_OHM(1.0e6), .A0(1.0e12), .NOISE2_NV(0.0), .NOISE4_NV(0.0),
                 .NOISE8_NV(0.0), .NOISE16_NV(0.0), .NOISE32_NV(0.0), .TRIM_STEP_MV(0.5))
    dut (.inp(inp), .inn(inn), .sel(sel), .trim(trim), .outp(outp), .outn(outn));

  task automatic show(input logic [4:0] code);
    sel = code;
    #5000;
    $display("sel=%b gain=%.6f", code, (outp - outn) / (inp - inn));
  endtask

  // output rms at zero input over 20 us, referred to the input by the tap's gain
  task automatic noise(input logic [4:0] code, input real gain);
    real sum = 0.0;
    sel = code;
    #2000;
    repeat (2000) begin
      #10;
      sum += (outp - outn) * (outp - outn);
    end
    $display("noise sel=%b rms=%.9f", code, $sqrt(sum / 2000) / gain);
  endtask

  int trims [4] = '{-32, -1, 1, 31};

  initial begin
    inp = 1.655;
    inn = 1.645;
    show(5'b00000);
    show(5'b00001);
    show(5'b00010);
    show(5'b00100);
    show(5'b01000);
    show(5'b10000);
    show(5'b01010);
    show(5'b01100);
    show(5'b11000);
    show(5'b10001);
    show(5'b00011);
    show(5'b10000);
    sel = 5'b1x000;
    #0.5;
    $display("unknown outp=%f outn=%f", outp, outn);
    sel = 5'b10000;
    #5000;
    $display("recovered gain=%.6f", (outp - outn) / (inp - inn));
    inp = 1.65;
    inn = 1.65;
    #5000;
    $display("offset output=%.6f", outp - outn);
    foreach (trims[index]) begin
      trim = trims[index];
      #5000;
      $display("trim=%0d output=%.6f", trims[index], outp - outn);
    end
    trim = 6'b0x0000;
    #0.5;
    $display("unknown trim outp=%f outn=%f", outp, outn);
    trim = 6'd0;
    #5000;
    $display("trim recovered output=%.6f", outp - outn);
    noise(5'b00001, 2.0);
    noise(5'b00010, 4.0);
    noise(5'b00100, 8.0);
    noise(5'b01000, 16.0);
    noise(5'b10000, 32.0);
    $finish;
  end
endmodule
