// Icarus top for d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module tanlix_ctrl_cosim (
  input  logic [3:0] pins,   // RST_N, CLK, GAIN[1], GAIN[0]
  output logic [3:0] sel
);

  tanlix_ctrl ctrl (
    .clk   (pins[2]),
    .rst_n (pins[3]),
    .gain  (pins[1:0]),
    .sel   (sel)
  );

endmodule
