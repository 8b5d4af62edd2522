// Drives CAL_EN and CODE from a stimulus file and writes SEL, SWAP and Y_CAL after every rising edge.
`timescale 1ns/1ps
module coutrim_cal_trace_tb;

  parameter int SET_BITS = 10;
  localparam int MAX_CYCLES = 1 << 20;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               cal_en = 1'b0;
  logic [6:0]         code = 7'b0001111;
  logic [2:0]         sel;
  logic               swap;
  logic signed [15:0] y_cal;

  logic [7:0]         stimulus [0:MAX_CYCLES-1];    // {cal_en, code} of each cycle
  int                 cycles;
  int                 trace;
  string              stimulus_file, trace_file;

  coutrim_cal #(.SET_BITS(SET_BITS)) dut (.*);

  always #24.414 clk = ~clk;

  // STIMULUS
  // CAL_EN of cycle n is taken at rising edge n, and CODE of cycle n changes on falling edge n.
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("trace=%s", trace_file)
        || !$value$plusargs("cycles=%d", cycles)) begin
      $display("error: +stimulus, +trace and +cycles are required");
      $fatal(1);
    end
    if (cycles < 1 || cycles > MAX_CYCLES) begin
      $display("error: cycles out of range");
      $fatal(1);
    end
    $readmemh(stimulus_file, stimulus, 0, cycles - 1);
    trace = $fopen(trace_file, "w");
    if (trace == 0) begin
      $display("error: cannot write %s", trace_file);
      $fatal(1);
    end

    cal_en = stimulus[0][7];
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk);
      #1 $fwrite(trace, "%0d %0d %0d %0d\n", n, sel, swap, y_cal);
      @(negedge clk);
      code = stimulus[n][6:0];
      if (n + 1 < cycles) cal_en = stimulus[n + 1][7];
    end

    // Y_CAL of the last cycle, then the store
    @(posedge clk);
    #1 $fwrite(trace, "%0d %0d %0d %0d\n", cycles, sel, swap, y_cal);
    for (int unit = 1; unit <= 7; unit++)
      $fwrite(trace, "store %0d %0d %0d %0d\n", unit, dut.error[unit], dut.valid[unit], dut.frames[unit]);
    $fwrite(trace, "end\n");
    $fclose(trace);
    $finish;
  end

endmodule
