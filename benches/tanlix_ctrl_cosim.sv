// Icarus top for d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module tanlix_ctrl_cosim (
  input  logic [10:0] pins,    // RST_N, CLK, GAIN[2:0], TRIM[5:0]
  output logic [10:0] lines    // sel[4:0], trim_line[5:0]
);

  // The adc_bridge gives X between 0.3 and 0.7 VDDD, and Icarus takes both
  // 0 to X and X to 1 as rising edges, so the raw CLK bit clocked the logic
  // twice on every edge. The clock is read as high only once it is known high.
  wire clk = pins[9] === 1'b1;

  tanlix_ctrl ctrl (
    .clk       (clk),
    .rst_n     (pins[10]),
    .gain      (pins[8:6]),
    .trim      (pins[5:0]),
    .sel       (lines[10:6]),
    .trim_line (lines[5:0])
  );

endmodule
