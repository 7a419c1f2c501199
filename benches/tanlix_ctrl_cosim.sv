// Icarus top for d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module tanlix_ctrl_cosim (
  input  logic [4:0] pins,   // RST_N, CLK, GAIN[2], GAIN[1], GAIN[0]
  output logic [4:0] sel
);

  tanlix_ctrl ctrl (
    .clk   (pins[3]),
    .rst_n (pins[4]),
    .gain  (pins[2:0]),
    .sel   (sel)
  );

endmodule
