// Prints SEL and SWAP after each rising edge for a fixed enable pattern.
`timescale 1ns/1ps
module coutrim_cal_tb;

  localparam int SET_BITS = 4;
  localparam int CYCLES = 400;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               cal_en = 1'b0;
  logic [6:0]         code = 7'b0001111;
  logic [2:0]         sel;
  logic               swap;
  logic signed [15:0] y_cal;

  coutrim_cal #(.SET_BITS(SET_BITS)) dut (.*);

  always #5 clk = ~clk;

  // ENABLE PATTERN
  // on at cycle 3, off for cycles 150 to 159, on again after
  function automatic logic enable_at(int cycle);
    return (cycle >= 3) && !(cycle >= 150 && cycle < 160);
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      cal_en = enable_at(cycle);
      @(posedge clk);
      #1 $display("%0d %0d %0d %0d", cycle, cal_en, sel, swap);
    end
    $finish;
  end

endmodule
