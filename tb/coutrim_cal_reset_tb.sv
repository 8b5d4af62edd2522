// Counts output bits that are unknown or floating at any sample after reset is asserted.
`timescale 1ns/1ps
module coutrim_cal_reset_tb;

  localparam int SET_BITS = 6;
  localparam int CYCLES = 3000;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               cal_en = 1'b0;
  logic [6:0]         code = 7'b0000000;
  logic [2:0]         sel;
  logic               swap;
  logic signed [15:0] y_cal;

  int                 unknown = 0;
  int                 samples = 0;
  int unsigned        seed = 7;

  coutrim_cal #(.SET_BITS(SET_BITS)) dut (.*);

  always #24.414 clk = ~clk;

  task automatic check_outputs();
    logic [19:0] bits;
    bits = {sel, swap, y_cal};
    for (int i = 0; i < 20; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown++;
    samples++;
  endtask

  // RESET FROM AN UNKNOWN STATE
  // Inputs are driven from time zero; reset is asserted mid-cycle, before any clock edge is seen.
  initial begin
    #10 rst_n = 1'b0;
    #1 check_outputs();
    repeat (3) begin
      @(posedge clk);
      #1 check_outputs();
    end
    @(negedge clk) rst_n = 1'b1;

    // RANDOM THERMOMETER CODES, CALIBRATION ON AND OFF
    for (int n = 0; n < CYCLES; n++) begin
      @(negedge clk);
      code = 7'((8'd1 << ($urandom(seed) % 8)) - 1);
      seed = seed + 1;
      cal_en = (n % 900) < 700;
      if (n % 500 == 250) code = 7'h7f;
      @(posedge clk);
      #1 check_outputs();
      #20 check_outputs();
    end

    // RESET AGAIN WHILE RUNNING
    @(negedge clk) rst_n = 1'b0;
    #1 check_outputs();
    @(posedge clk);
    #1 check_outputs();
    @(negedge clk) rst_n = 1'b1;
    repeat (200) begin
      @(posedge clk);
      #1 check_outputs();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
