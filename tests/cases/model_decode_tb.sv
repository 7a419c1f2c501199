// Tap decode, gain, sign and offset of tanlix_model with round parameters.
`timescale 1ns / 1ps

module model_decode_tb;
  real inp = 1.65, inn = 1.65, outp, outn;
  logic [3:0] sel = 4'b0000;

  tanlix_model #(.TRANSFER(1.0), .R_OHM(1.0), .RL2_OHM(2.0), .RL4_OHM(4.0), .RL8_OHM(8.0), .RL16_OHM(16.0),
                 .RB_OHM(1.0e6), .A0(1.0e12), .NOISE_NV(0.0))
    dut (.inp(inp), .inn(inn), .sel(sel), .outp(outp), .outn(outn));

  task automatic show(input logic [3:0] code);
    sel = code;
    #5000;
    $display("sel=%b gain=%.6f", code, (outp - outn) / (inp - inn));
  endtask

  initial begin
    inp = 1.655;
    inn = 1.645;
    show(4'b0000);
    show(4'b0001);
    show(4'b0010);
    show(4'b0100);
    show(4'b1000);
    show(4'b1010);
    show(4'b1100);
    show(4'b0011);
    show(4'b1000);
    sel = 4'b1x00;
    #0.5;
    $display("unknown outp=%f outn=%f", outp, outn);
    sel = 4'b1000;
    #5000;
    $display("recovered gain=%.6f", (outp - outn) / (inp - inn));
    inp = 1.65;
    inn = 1.65;
    #5000;
    $display("offset output=%.6f", outp - outn);
    $finish;
  end
endmodule
