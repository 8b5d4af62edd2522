// Calibration sequencer of the outer DAC: unit select, swap bit and output word.
module coutrim_cal #(
  parameter int SET_BITS = 20                 // cycles per unit, log2
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cal_en,
  input  logic [6:0]         code,            // thermometer code from the latch pairs
  output logic [2:0]         sel,
  output logic               swap,
  output logic signed [15:0] y_cal            // 4 integer and 12 fraction bits, DAC units
);

  // SWAP SOURCE
  // x^23 + x^18 + 1, maximal length
  logic [22:0] lfsr;
  logic        lfsr_next;

  assign lfsr_next = lfsr[22] ^ lfsr[17];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lfsr <= 23'h5A5A5A;
    else        lfsr <= {lfsr[21:0], lfsr_next};
  end

  // UNIT SEQUENCE
  logic [SET_BITS-1:0] count;
  logic [2:0]          sel_next;

  always_comb begin
    sel_next = sel;
    if (!cal_en)                sel_next = 3'd0;
    else if (sel == 3'd0)       sel_next = 3'd1;
    else if (&count)            sel_next = (sel == 3'd7) ? 3'd1 : sel + 3'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel   <= 3'd0;
      swap  <= 1'b0;
      count <= '0;
    end else begin
      sel   <= sel_next;
      swap  <= (sel_next != 3'd0) & lfsr_next;
      count <= (sel_next != sel) ? '0 : count + 1'b1;
    end
  end

  // OUTPUT WORD
  // Uncorrected for now: twice the count of ones less seven, in DAC units.
  logic [2:0] ones;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 7; i++) ones = ones + code[i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) y_cal <= '0;
    else        y_cal <= (16'sd2 * $signed({13'd0, ones}) - 16'sd7) <<< 12;
  end

endmodule
