// Single-vector wrapper of coutrim_cal for ngspice co-simulation.
`timescale 1ns/1ps
module coutrim_cal_cosim (
  input  wire [9:0] in,                       // clk, rst_n, cal_en, code[6:0]
  output wire [3:0] out                       // sel[2:0], swap
);

  wire [2:0]  sel;
  wire        swap;
  wire [15:0] y_cal;

  coutrim_cal u_cal (
    .clk    (in[9]),
    .rst_n  (in[8]),
    .cal_en (in[7]),
    .code   (in[6:0]),
    .sel    (sel),
    .swap   (swap),
    .y_cal  (y_cal)
  );

  assign out = {sel, swap};

endmodule
