// Background calibration of the outer DAC: unit sequence, error estimates and corrected output word.
module coutrim_cal #(
  parameter int SET_BITS = 20                 // cycles per unit, log2; at least 6 so a set outlasts its finish
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cal_en,
  input  logic [6:0]         code,            // thermometer code from the latch pairs
  output logic [2:0]         sel,
  output logic               swap,
  output logic signed [15:0] y_cal            // 4 integer and 12 fraction bits, DAC units
);

  // CONSTANTS
  // Band-pass, scale and g taps come from calibration.constants(), the loop with its OTAs at tt.
  localparam int FILTER_FRAC = 10;
  localparam int F1 = 13, Q1 = 40;           // 2nd-order Butterworth 600 kHz to 1.5 MHz, in 1/64
  localparam int F2 = 25, Q2 = 38;
  localparam int Y_BITS   = 18;              // y band-pass states, 2.4 times the L1 bound
  localparam int S_BITS   = 15;              // s band-pass states, 3.4 times the L1 bound
  localparam int SUM_BITS = 30 + SET_BITS;

  localparam int MEAN_EXTRA  = 4;
  localparam int MEAN_BITS   = 24;
  localparam int MULT_BITS   = 17;
  localparam int PROD_BITS   = MEAN_BITS + MULT_BITS;
  localparam int SCALE       = 50170;
  localparam int SCALE_SHIFT = 19;
  localparam int RECIP_SHIFT = 16;
  localparam int ERROR_BITS  = 16;           // stored errors, 17 fraction bits of a DAC unit
  localparam int MAX_FRAMES  = 16;
  localparam int OVERLOAD_RUN = 4;

  localparam int SUM_EPS_BITS = 21;          // eps at the errors' 17 fraction bits
  localparam int EPS_BITS  = 15;             // eps rounded to 12 fraction bits
  localparam int MEAN_RECIP = 9362;          // 2^16 / 7
  localparam int EPS_SHIFT = 5;
  localparam int FIR_BITS  = 28;
  localparam int FIR_SHIFT = 10;             // tap fraction bits
  localparam int G1 = 319, G2 = 973, G3 = 173, G4 = -367, G5 = -237, G6 = 57, G7 = 128, G8 = 31, G9 = -43;
  localparam int G10 = -32, G11 = 5, G12 = 16, G13 = 5, G14 = -5, G15 = -4;

  localparam logic [SET_BITS-1:0] SET_LAST = '1;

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

  // CODE OF THE CYCLE
  // At this edge, CODE and the SEL, SWAP and count registers all belong to the same cycle.
  logic [2:0]              ones;
  logic signed [4:0]       y_code;
  logic                    unit_bit;
  logic                    all_high, all_low;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 7; i++) ones = ones + code[i];
  end

  assign y_code   = $signed({2'b00, ones}) * 5'sd2 - 5'sd7;
  assign unit_bit = |(code & (7'd1 << (sel - 3'd1)));  // 0 while SEL is 0
  assign all_high = &code;
  assign all_low  = ~|code;

  // INPUT STAGE
  // The first edge after reset takes no code, because CODE before it belongs to no cycle.
  logic                    primed;
  logic signed [Y_BITS-1:0] y_in;
  logic signed [S_BITS-1:0] s_in;
  logic [2:0]              run_high, run_low;
  logic [2:0]              run_high_next, run_low_next;
  logic                    active_1, first_1, last_1, over_1;
  logic [2:0]              unit_1;

  assign run_high_next = all_high ? run_high + {2'b00, run_high != 3'(OVERLOAD_RUN)} : 3'd0;
  assign run_low_next  = all_low  ? run_low  + {2'b00, run_low  != 3'(OVERLOAD_RUN)} : 3'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed   <= 1'b0;
      y_in     <= '0;
      s_in     <= '0;
      run_high <= '0;
      run_low  <= '0;
      active_1 <= 1'b0;
      first_1  <= 1'b0;
      last_1   <= 1'b0;
      over_1   <= 1'b0;
      unit_1   <= '0;
    end else begin
      primed   <= 1'b1;
      y_in     <= primed ? Y_BITS'(y_code) <<< FILTER_FRAC : '0;
      if (sel == 3'd0)          s_in <= '0;
      else if (unit_bit ^ swap) s_in <= -(S_BITS'(1) <<< FILTER_FRAC);
      else                      s_in <= S_BITS'(1) <<< FILTER_FRAC;
      run_high <= primed ? run_high_next : 3'd0;
      run_low  <= primed ? run_low_next : 3'd0;
      active_1 <= sel != 3'd0;
      first_1  <= count == '0;
      last_1   <= count == SET_LAST;
      over_1   <= primed & ((run_high_next == 3'(OVERLOAD_RUN)) | (run_low_next == 3'(OVERLOAD_RUN)));
      unit_1   <= sel;
    end
  end

  // BAND-PASS
  // The second section takes the first one's output of the cycle before.
  logic signed [Y_BITS-1:0] y_mid, y_band;
  logic signed [S_BITS-1:0] s_mid, s_band, s_late_1, s_late_2;

  coutrim_cal_section #(.WIDTH(Y_BITS), .F(F1), .Q(Q1)) u_y_first  (.clk, .rst_n, .x(y_in),  .bp(y_mid));
  coutrim_cal_section #(.WIDTH(Y_BITS), .F(F2), .Q(Q2)) u_y_second (.clk, .rst_n, .x(y_mid), .bp(y_band));
  coutrim_cal_section #(.WIDTH(S_BITS), .F(F1), .Q(Q1)) u_s_first  (.clk, .rst_n, .x(s_in),  .bp(s_mid));
  coutrim_cal_section #(.WIDTH(S_BITS), .F(F2), .Q(Q2)) u_s_second (.clk, .rst_n, .x(s_mid), .bp(s_band));

  // CORRELATION
  logic                         active_2, first_2, last_2, over_2;
  logic                         active_3, first_3, last_3, over_3;
  logic [2:0]                   unit_2, unit_3;
  logic signed [Y_BITS+S_BITS-1:0] product;
  logic signed [SUM_BITS-1:0]   sum;
  logic                         set_over, set_over_next;
  logic                         set_done;

  assign set_over_next = (first_3 ? 1'b0 : set_over) | over_3;
  assign set_done      = active_3 & last_3 & !set_over_next;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s_late_1 <= '0;
      s_late_2 <= '0;
      active_2 <= 1'b0;
      first_2  <= 1'b0;
      last_2   <= 1'b0;
      over_2   <= 1'b0;
      unit_2   <= '0;
      active_3 <= 1'b0;
      first_3  <= 1'b0;
      last_3   <= 1'b0;
      over_3   <= 1'b0;
      unit_3   <= '0;
      product  <= '0;
      sum      <= '0;
      set_over <= 1'b0;
    end else begin
      s_late_1 <= s_band;
      s_late_2 <= s_late_1;
      {active_2, first_2, last_2, over_2, unit_2} <= {active_1, first_1, last_1, over_1, unit_1};
      {active_3, first_3, last_3, over_3, unit_3} <= {active_2, first_2, last_2, over_2, unit_2};
      product  <= y_band * s_late_2;
      if (active_3) begin
        sum      <= (first_3 ? SUM_BITS'(0) : sum) + SUM_BITS'(product);
        set_over <= set_over_next;
      end
    end
  end

  // FINISH OF A SET
  // One serial product scales the set's mean, a second weights it into the store.
  localparam int STEP_LOAD    = 1;
  localparam int STEP_ESTIMATE = STEP_LOAD + MULT_BITS + 1;
  localparam int STEP_WRITE   = STEP_ESTIMATE + MULT_BITS + 1;

  logic [5:0]                   step;
  logic [2:0]                   unit_f;
  logic signed [PROD_BITS-1:0]  mult_a, prod;
  logic [MULT_BITS-1:0]         mult_b;
  logic signed [ERROR_BITS-1:0] estimate, estimate_q;
  logic signed [ERROR_BITS-1:0] error [1:7];
  logic [7:1]                   valid;
  logic [4:0]                   frames [1:7];
  logic [4:0]                   frames_next;
  logic signed [SUM_BITS-1:0]   mean_full;
  logic signed [MEAN_BITS-1:0]  mean;
  logic signed [PROD_BITS-1:0]  rounded;
  logic signed [ERROR_BITS:0]   difference;
  logic signed [ERROR_BITS-1:0] error_new;
  logic signed [SUM_EPS_BITS-1:0] total_new;
  logic signed [SUM_EPS_BITS+15:0] mean_product;
  logic signed [SUM_EPS_BITS-1:0] error_mean;             // mean of the seven stored errors

  localparam logic signed [SUM_BITS-1:0] MEAN_HIGH = SUM_BITS'((64'sd1 <<< (MEAN_BITS - 1)) - 1);
  localparam logic signed [SUM_BITS-1:0] MEAN_LOW  = -SUM_BITS'(64'sd1 <<< (MEAN_BITS - 1));
  localparam logic signed [PROD_BITS-1:0] EST_HIGH = PROD_BITS'((64'sd1 <<< (ERROR_BITS - 1)) - 1);
  localparam logic signed [PROD_BITS-1:0] EST_LOW  = -PROD_BITS'(64'sd1 <<< (ERROR_BITS - 1));

  function automatic logic [MULT_BITS-1:0] reciprocal(input logic [4:0] frame);
    case (frame)
      5'd2:    return 17'd32768;
      5'd3:    return 17'd21845;
      5'd4:    return 17'd16384;
      5'd5:    return 17'd13107;
      5'd6:    return 17'd10923;
      5'd7:    return 17'd9362;
      5'd8:    return 17'd8192;
      5'd9:    return 17'd7282;
      5'd10:   return 17'd6554;
      5'd11:   return 17'd5958;
      5'd12:   return 17'd5461;
      5'd13:   return 17'd5041;
      5'd14:   return 17'd4681;
      5'd15:   return 17'd4369;
      default: return 17'd4096;
    endcase
  endfunction

  assign mean_full   = sum >>> (SET_BITS - MEAN_EXTRA);
  assign mean        = (mean_full > MEAN_HIGH) ? MEAN_HIGH[MEAN_BITS-1:0]
                     : (mean_full < MEAN_LOW)  ? MEAN_LOW[MEAN_BITS-1:0] : mean_full[MEAN_BITS-1:0];
  assign rounded     = (prod + (PROD_BITS'(1) <<< (SCALE_SHIFT - 1))) >>> SCALE_SHIFT;
  assign estimate    = (rounded > EST_HIGH) ? EST_HIGH[ERROR_BITS-1:0]
                     : (rounded < EST_LOW)  ? EST_LOW[ERROR_BITS-1:0] : rounded[ERROR_BITS-1:0];
  assign frames_next = (frames[unit_f] == 5'(MAX_FRAMES)) ? 5'(MAX_FRAMES) : frames[unit_f] + 5'd1;
  assign difference  = (ERROR_BITS + 1)'(estimate) - (ERROR_BITS + 1)'(error[unit_f]);
  assign error_new   = !valid[unit_f] ? estimate_q
                     : error[unit_f] + ERROR_BITS'((prod + (PROD_BITS'(1) <<< (RECIP_SHIFT - 1))) >>> RECIP_SHIFT);

  // The mean is registered with the error it follows, so that it stays off the path from CODE.
  always_comb begin
    total_new = SUM_EPS_BITS'(error_new);
    for (int unit = 1; unit <= 7; unit++)
      if (unit != int'(unit_f) && valid[unit]) total_new = total_new + SUM_EPS_BITS'(error[unit]);
  end

  assign mean_product = (SUM_EPS_BITS+16)'(total_new) * (SUM_EPS_BITS+16)'(MEAN_RECIP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= '0;
      unit_f     <= 3'd1;
      mult_a     <= '0;
      mult_b     <= '0;
      prod       <= '0;
      estimate_q <= '0;
      valid      <= '0;
      error_mean <= '0;
      for (int unit = 1; unit <= 7; unit++) begin
        error[unit]  <= '0;
        frames[unit] <= '0;
      end
    end else if (set_done) begin
      step   <= 6'(STEP_LOAD);
      unit_f <= unit_3;
    end else if (step == 6'(STEP_LOAD)) begin
      mult_a <= PROD_BITS'(mean);
      mult_b <= MULT_BITS'(SCALE);
      prod   <= '0;
      step   <= step + 6'd1;
    end else if (step == 6'(STEP_ESTIMATE)) begin
      estimate_q <= estimate;
      mult_a     <= PROD_BITS'(difference);
      mult_b     <= reciprocal(frames_next);
      prod       <= '0;
      step       <= step + 6'd1;
    end else if (step == 6'(STEP_WRITE)) begin
      error[unit_f]  <= error_new;
      valid[unit_f]  <= 1'b1;
      frames[unit_f] <= valid[unit_f] ? frames_next : 5'd1;
      error_mean     <= SUM_EPS_BITS'((mean_product + ((SUM_EPS_BITS+16)'(1) <<< 15)) >>> 16);
      step <= '0;
    end else if (step != '0) begin
      if (mult_b[0]) prod <= prod + mult_a;
      mult_a <= mult_a <<< 1;
      mult_b <= mult_b >> 1;
      step   <= step + 6'd1;
    end
  end

  // CORRECTION
  // eps sums the stored errors of the units that carry data, less the mean of the seven, so that
  // the spare's own error stays a gain error of the channel; g_0 is 0, so only past eps enter.
  logic signed [SUM_EPS_BITS-1:0] eps_sum;
  logic signed [SUM_EPS_BITS-1:0] centred [1:7];
  logic signed [EPS_BITS-1:0]     eps;
  logic signed [EPS_BITS-1:0]     eps_late [1:15];
  logic signed [FIR_BITS-1:0]     fir;
  logic signed [FIR_BITS-1:0]     corrected;

  // Conditional operators rather than if, so that an unknown valid bit reaches Y_CAL in simulation.
  // Each unit's term, its error less the mean (or the mean alone where it carries no error), comes
  // from registers, so that CODE only sets its sign.
  always_comb
    for (int unit = 1; unit <= 7; unit++)
      centred[unit] = ((valid[unit] && !(swap && sel == 3'(unit))) ? SUM_EPS_BITS'(error[unit]) : SUM_EPS_BITS'(0))
                      - error_mean;

  always_comb begin
    eps_sum = '0;
    for (int unit = 1; unit <= 7; unit++)
      eps_sum = eps_sum + (code[unit - 1] ? centred[unit] : -centred[unit]);
  end

  assign eps = EPS_BITS'((eps_sum + (SUM_EPS_BITS'(1) <<< (EPS_SHIFT - 1))) >>> EPS_SHIFT);

  assign fir = FIR_BITS'(G1) * FIR_BITS'(eps_late[1]) + FIR_BITS'(G2) * FIR_BITS'(eps_late[2])
             + FIR_BITS'(G3) * FIR_BITS'(eps_late[3]) + FIR_BITS'(G4) * FIR_BITS'(eps_late[4])
             + FIR_BITS'(G5) * FIR_BITS'(eps_late[5]) + FIR_BITS'(G6) * FIR_BITS'(eps_late[6])
             + FIR_BITS'(G7) * FIR_BITS'(eps_late[7]) + FIR_BITS'(G8) * FIR_BITS'(eps_late[8])
             + FIR_BITS'(G9) * FIR_BITS'(eps_late[9]) + FIR_BITS'(G10) * FIR_BITS'(eps_late[10])
             + FIR_BITS'(G11) * FIR_BITS'(eps_late[11]) + FIR_BITS'(G12) * FIR_BITS'(eps_late[12])
             + FIR_BITS'(G13) * FIR_BITS'(eps_late[13]) + FIR_BITS'(G14) * FIR_BITS'(eps_late[14])
             + FIR_BITS'(G15) * FIR_BITS'(eps_late[15]);

  assign corrected = (FIR_BITS'(y_code) <<< 12) + ((fir + (FIR_BITS'(1) <<< (FIR_SHIFT - 1))) >>> FIR_SHIFT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int tap = 1; tap <= 15; tap++) eps_late[tap] <= '0;
      y_cal <= '0;
    end else begin
      eps_late[1] <= eps;
      for (int tap = 2; tap <= 15; tap++) eps_late[tap] <= eps_late[tap - 1];
      if (corrected > FIR_BITS'(32767))       y_cal <= 16'sd32767;
      else if (corrected < -FIR_BITS'(32768)) y_cal <= -16'sd32768;
      else                                     y_cal <= corrected[15:0];
    end
  end

endmodule

// One state-variable section; bp is the band-pass output.
module coutrim_cal_section #(
  parameter int WIDTH = 18,
  parameter int F = 13,                       // coefficients in 1/64
  parameter int Q = 40,
  parameter int COEF_SHIFT = 6
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic signed [WIDTH-1:0] x,
  output logic signed [WIDTH-1:0] bp
);

  logic signed [WIDTH-1:0] lp, lp_next, hp;
  logic signed [WIDTH+7:0] f_bp, q_bp, f_hp;

  assign f_bp    = (WIDTH + 8)'(F) * (WIDTH + 8)'(bp);
  assign q_bp    = (WIDTH + 8)'(Q) * (WIDTH + 8)'(bp);
  assign lp_next = lp + WIDTH'(f_bp >>> COEF_SHIFT);
  assign hp      = x - lp_next - WIDTH'(q_bp >>> COEF_SHIFT);
  assign f_hp    = (WIDTH + 8)'(F) * (WIDTH + 8)'(hp);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lp <= '0;
      bp <= '0;
    end else begin
      lp <= lp_next;
      bp <= bp + WIDTH'(f_hp >>> COEF_SHIFT);
    end
  end

endmodule
