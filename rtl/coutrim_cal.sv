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
  localparam int Y_BITS   = 18;              // y band-pass states, 2.1 times the L1 bound at 8 units
  localparam int S_BITS   = 15;              // s band-pass states, 3.4 times the L1 bound
  localparam int SUM_BITS = 30 + SET_BITS;

  localparam int MEAN_EXTRA  = 4;
  localparam int MEAN_BITS   = 24;
  localparam int MULT_BITS   = 17;
  localparam int ACC_BITS    = MEAN_BITS + 2; // serial accumulator plus multiplicand, at most 2^24 + 2
  localparam int SCALE       = 50170;
  localparam int SCALE_SHIFT = 19;
  localparam int RECIP_SHIFT = 16;
  localparam int ERROR_BITS  = 16;           // stored errors, 17 fraction bits of a DAC unit
  localparam int MAX_FRAMES  = 16;
  localparam int OVERLOAD_RUN = 4;

  localparam int TOTAL_BITS  = 19;           // sum of the seven errors, at most 7 * 2^15
  localparam int MEAN_RECIP  = 9362;         // 2^16 / 7
  localparam int SUM_EPS_BITS = 20;          // eps at the errors' 17 fraction bits, at most 7 * 2^16
  localparam int EPS_BITS  = 15;             // eps rounded to 12 fraction bits
  localparam int EPS_SHIFT = 5;
  localparam int YCAL_FRAC = 12;
  localparam int FIR_BITS  = 28;             // sum of |g| (2395) times 2^14, and the -7 of y
  localparam int FIR_SHIFT = 10;             // tap fraction bits
  localparam int G1 = 319, G2 = 973, G3 = 173, G4 = -367, G5 = -237, G6 = 57, G7 = 128, G8 = 31, G9 = -43;
  localparam int G10 = -32, G11 = 5, G12 = 16, G13 = 5, G14 = -5, G15 = -4;

  localparam logic [SET_BITS-1:0] SET_LAST = '1;

  // Tap g_k of the correction
  function automatic int tap(input int k);
    case (k)
      1:  return G1;
      2:  return G2;
      3:  return G3;
      4:  return G4;
      5:  return G5;
      6:  return G6;
      7:  return G7;
      8:  return G8;
      9:  return G9;
      10: return G10;
      11: return G11;
      12: return G12;
      13: return G13;
      14: return G14;
      default: return G15;
    endcase
  endfunction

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
  logic                    unit_bit;
  logic                    all_high, all_low;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 7; i++) ones = ones + code[i];
  end

  assign unit_bit = |(code & (7'd1 << (sel - 3'd1)));  // 0 while SEL is 0
  assign all_high = &code;
  assign all_low  = ~|code;

  // INPUT STAGE
  // The first edge after reset takes no code, because CODE before it belongs to no cycle. The
  // estimator takes the corrected word of the same edge, so each set measures what the stored
  // error still misses.
  logic signed [15:0]      y_cal_next;             // the word that y_cal takes at this edge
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
      y_in     <= primed ? Y_BITS'(y_cal_next >>> (YCAL_FRAC - FILTER_FRAC)) : '0;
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
  localparam int SUM_SPLIT = SUM_BITS / 2;

  logic                         active_2, first_2, last_2, over_2;
  logic                         active_3, first_3, last_3, over_3;
  logic [2:0]                   unit_2, unit_3;
  logic signed [Y_BITS+S_BITS-3:0] product;
  logic signed [SUM_BITS-1:0]   sum, sum_base, sum_addend, sum_next;
  logic [SUM_SPLIT:0]           sum_low;
  logic [SUM_BITS-SUM_SPLIT-1:0] sum_high, sum_high_carry;
  logic                         set_over, set_over_next;
  logic                         set_done;

  // Carry-select halves, as one ripple over the whole sum would not fit the period.
  assign sum_base       = first_3 ? SUM_BITS'(0) : sum;
  assign sum_addend     = SUM_BITS'(product);
  assign sum_low        = {1'b0, sum_base[SUM_SPLIT-1:0]} + {1'b0, sum_addend[SUM_SPLIT-1:0]};
  assign sum_high       = sum_base[SUM_BITS-1:SUM_SPLIT] + sum_addend[SUM_BITS-1:SUM_SPLIT];
  assign sum_high_carry = sum_base[SUM_BITS-1:SUM_SPLIT] + sum_addend[SUM_BITS-1:SUM_SPLIT] + 1'b1;
  assign sum_next       = {sum_low[SUM_SPLIT] ? sum_high_carry : sum_high, sum_low[SUM_SPLIT-1:0]};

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
      // The L1 bound of the band-pass output is below 2^16 for y (Y_CAL within 8 units) and 2^13
      // for s, so the top bit of each is a copy of the next and the product takes one bit less of each.
      product  <= $signed(y_band[Y_BITS-2:0]) * $signed(s_late_2[S_BITS-2:0]);
      if (active_3) begin
        sum      <= sum_next;
        set_over <= set_over_next;
      end
    end
  end

  // FINISH OF A SET
  // One serial product scales the set's mean, a second weights it into the store. Each adds the
  // multiplicand for a set multiplier bit and halves, lowest bit first, starting from its rounding
  // constant, so no bit shifted out is needed again.
  localparam int STEP_LOAD     = 1;
  localparam int STEP_ESTIMATE = STEP_LOAD + MULT_BITS + 1;
  localparam int STEP_WRITE    = STEP_ESTIMATE + MULT_BITS + 1;
  localparam int STEP_COMMIT   = STEP_WRITE + 1;
  localparam int MEAN_SHIFT    = SET_BITS - MEAN_EXTRA;

  logic [5:0]                   step;
  logic [2:0]                   unit_f;
  logic signed [MEAN_BITS-1:0]  multiplicand;
  logic [MULT_BITS-1:0]         multiplier;
  logic signed [ACC_BITS-1:0]   acc, acc_next;
  logic signed [ERROR_BITS-1:0] error [1:7];
  logic [7:1]                   valid;
  logic [4:0]                   frames [1:7];
  logic [4:0]                   frames_next;
  logic signed [TOTAL_BITS-1:0] total, total_new;
  logic signed [ERROR_BITS-1:0] mean;                        // mean of the seven stored errors
  logic signed [31:0]           mean_product, total_times_recip;
  logic signed [SUM_BITS-MEAN_SHIFT-1:0] mean_full;
  logic signed [MEAN_BITS-1:0]  set_mean;
  logic signed [ACC_BITS-SCALE_SHIFT+MULT_BITS-1:0] rounded;
  logic signed [ERROR_BITS-1:0] estimate;
  logic signed [ERROR_BITS:0]   delta, change;
  logic signed [ERROR_BITS+1:0] error_sum;
  logic signed [ERROR_BITS-1:0] error_new, error_held;
  logic signed [ERROR_BITS:0]   change_held;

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

  // Saturation from the bits above each result's sign bit
  assign mean_full = sum[SUM_BITS-1:MEAN_SHIFT];
  assign set_mean  = (mean_full[$left(mean_full):MEAN_BITS-1] == '0 || mean_full[$left(mean_full):MEAN_BITS-1] == '1)
                   ? mean_full[MEAN_BITS-1:0]
                   : {mean_full[$left(mean_full)], {(MEAN_BITS-1){!mean_full[$left(mean_full)]}}};
  assign rounded   = acc[ACC_BITS-1:SCALE_SHIFT-MULT_BITS];
  assign estimate  = (rounded[$left(rounded):ERROR_BITS-1] == '0 || rounded[$left(rounded):ERROR_BITS-1] == '1)
                   ? rounded[ERROR_BITS-1:0]
                   : {rounded[$left(rounded)], {(ERROR_BITS-1){!rounded[$left(rounded)]}}};

  assign acc_next    = (acc + (multiplier[0] ? ACC_BITS'(multiplicand) : ACC_BITS'(0))) >>> 1;
  assign frames_next = (frames[unit_f] == 5'(MAX_FRAMES)) ? 5'(MAX_FRAMES) : frames[unit_f] + 5'd1;

  // The estimate is a residual: a valid unit's error moves by the estimate times 1/frames, an
  // invalid one (error 0) takes the estimate. The sum saturates, and the total of the stored
  // errors moves by the step that was taken. The saturated error and its step are held for one
  // edge, so that the mean's product does not follow the saturation in the same cycle.
  assign delta        = valid[unit_f] ? acc[ERROR_BITS:0] : multiplicand[ERROR_BITS:0];
  assign error_sum    = (ERROR_BITS + 2)'(error[unit_f]) + (ERROR_BITS + 2)'(delta);
  assign error_new    = (error_sum[ERROR_BITS+1:ERROR_BITS-1] == '0 || error_sum[ERROR_BITS+1:ERROR_BITS-1] == '1)
                      ? error_sum[ERROR_BITS-1:0]
                      : {error_sum[ERROR_BITS+1], {(ERROR_BITS-1){!error_sum[ERROR_BITS+1]}}};
  assign change       = (ERROR_BITS + 1)'(error_new) - (ERROR_BITS + 1)'(error[unit_f]);
  assign total_new    = total + TOTAL_BITS'(change_held);

  coutrim_cal_times #(.IN_BITS(TOTAL_BITS), .OUT_BITS(32), .CONSTANT(MEAN_RECIP)) u_mean_times (
    .value(total_new), .product(total_times_recip));

  assign mean_product = total_times_recip + (32'sd1 <<< 15);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= '0;
      unit_f       <= 3'd1;
      multiplicand <= '0;
      multiplier   <= '0;
      acc          <= '0;
      error_held   <= '0;
      change_held  <= '0;
      valid        <= '0;
      total        <= '0;
      mean         <= '0;
      for (int unit = 1; unit <= 7; unit++) begin
        error[unit]  <= '0;
        frames[unit] <= '0;
      end
    end else if (set_done) begin
      step   <= 6'(STEP_LOAD);
      unit_f <= unit_3;
    end else if (step == 6'(STEP_LOAD)) begin
      multiplicand <= set_mean;
      multiplier   <= MULT_BITS'(SCALE);
      acc          <= ACC_BITS'(1) <<< (SCALE_SHIFT - 1);
      step         <= step + 6'd1;
    end else if (step == 6'(STEP_ESTIMATE)) begin
      multiplicand <= MEAN_BITS'(estimate);
      multiplier   <= reciprocal(frames_next) << (MULT_BITS - RECIP_SHIFT);
      acc          <= ACC_BITS'(1) <<< (MULT_BITS - 1);
      step         <= step + 6'd1;
    end else if (step == 6'(STEP_WRITE)) begin
      error_held  <= error_new;
      change_held <= change;
      step        <= step + 6'd1;
    end else if (step == 6'(STEP_COMMIT)) begin
      error[unit_f]  <= error_held;
      valid[unit_f]  <= 1'b1;
      frames[unit_f] <= valid[unit_f] ? frames_next : 5'd1;
      total          <= total_new;
      mean           <= ERROR_BITS'(mean_product >>> 16);
      step <= '0;
    end else if (step != '0) begin
      acc        <= acc_next;
      multiplier <= multiplier >> 1;
      step       <= step + 6'd1;
    end
  end

  // CORRECTION
  // eps sums +-(error_j - mean) over the units, with 0 for the error of the unit swapped out, so
  // that the spare's own error stays a gain error of the channel. With c_j the code bits this is
  //   sum_j c_j 2 error_j - 2 ones mean + (7 mean - total), the swapped unit entering as error_j,
  // and 7 mean - total lies within +-10. The carry-save pair is registered, so no carry chain
  // follows CODE.
  logic [7:1]                    parked;
  logic signed [4:0]             residue;              // 7 mean - total, modulo 32
  logic [SUM_EPS_BITS-1:0]       rows [0:11];
  logic [SUM_EPS_BITS-1:0]       eps_s1 [0:3], eps_c1 [0:3], eps_s2 [0:1], eps_c2 [0:1];
  logic [SUM_EPS_BITS-1:0]       eps_s3 [0:1], eps_c3 [0:1], eps_s4, eps_c4, eps_s_next, eps_c_next;
  logic [SUM_EPS_BITS-1:0]       eps_s, eps_c;

  assign residue = 5'(mean[4:0] * 5'd7 - total[4:0]);

  for (genvar unit = 1; unit <= 7; unit++) begin : unit_row
    assign parked[unit]   = swap && sel == 3'(unit);
    assign rows[unit - 1] = parked[unit]   ? SUM_EPS_BITS'(error[unit])
                          : code[unit - 1] ? SUM_EPS_BITS'(error[unit]) << 1 : '0;
  end

  // -2 ones mean as ~mean rows with 2 ones added below, and 2^(EPS_SHIFT-1) to round eps
  for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : mean_row
    assign rows[7 + bit_index] = ones[bit_index] ? ~SUM_EPS_BITS'(mean) << (bit_index + 1) : '0;
  end

  assign rows[10] = SUM_EPS_BITS'({ones, 1'b0}) | (SUM_EPS_BITS'(1) << (EPS_SHIFT - 1));
  assign rows[11] = SUM_EPS_BITS'(residue);

  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps1_0 (.a(rows[0]), .b(rows[1]), .c(rows[2]), .sum(eps_s1[0]), .carry(eps_c1[0]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps1_1 (.a(rows[3]), .b(rows[4]), .c(rows[5]), .sum(eps_s1[1]), .carry(eps_c1[1]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps1_2 (.a(rows[6]), .b(rows[11]), .c(rows[10]), .sum(eps_s1[2]), .carry(eps_c1[2]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps1_3 (.a(rows[7]), .b(rows[8]), .c(rows[9]), .sum(eps_s1[3]), .carry(eps_c1[3]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps2_0 (.a(eps_s1[0]), .b(eps_c1[0]), .c(eps_s1[1]), .sum(eps_s2[0]), .carry(eps_c2[0]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps2_1 (.a(eps_c1[1]), .b(eps_s1[2]), .c(eps_c1[2]), .sum(eps_s2[1]), .carry(eps_c2[1]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps3_0 (.a(eps_s1[3]), .b(eps_c1[3]), .c(eps_s2[0]), .sum(eps_s3[0]), .carry(eps_c3[0]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps3_1 (.a(eps_c2[0]), .b(eps_s2[1]), .c(eps_c2[1]), .sum(eps_s3[1]), .carry(eps_c3[1]));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps4 (.a(eps_s3[0]), .b(eps_c3[0]), .c(eps_s3[1]), .sum(eps_s4), .carry(eps_c4));
  coutrim_cal_compress #(.WIDTH(SUM_EPS_BITS)) u_eps_next (.a(eps_s4), .b(eps_c4), .c(eps_c3[1]), .sum(eps_s_next), .carry(eps_c_next));

  // The carry-select halves keep the taps' adders after eps within the cycle.
  logic [EPS_SHIFT+5:0]           eps_low;
  logic [SUM_EPS_BITS-EPS_SHIFT-6:0] eps_high, eps_high_carry;
  logic signed [EPS_BITS-1:0]     eps, eps_late [1:13];
  logic signed [FIR_BITS-1:0]     back, back_next;
  logic [FIR_BITS-1:0]            fir_rows [0:8];
  logic [FIR_BITS-1:0]            fir_s1 [0:2], fir_c1 [0:2], fir_s2 [0:1], fir_c2 [0:1], fir_s3, fir_c3;
  logic [FIR_BITS-1:0]            fir_s, fir_c;
  logic [13:0]                    fir_low;
  logic [FIR_BITS-14:0]           fir_high, fir_high_carry;
  logic signed [FIR_BITS-FIR_SHIFT-1:0] fir;
  logic signed [FIR_BITS-FIR_SHIFT:0]   corrected;

  assign eps_low        = {1'b0, eps_s[EPS_SHIFT+4:0]} + {1'b0, eps_c[EPS_SHIFT+4:0]};
  assign eps_high       = eps_s[SUM_EPS_BITS-1:EPS_SHIFT+5] + eps_c[SUM_EPS_BITS-1:EPS_SHIFT+5];
  assign eps_high_carry = eps_s[SUM_EPS_BITS-1:EPS_SHIFT+5] + eps_c[SUM_EPS_BITS-1:EPS_SHIFT+5] + 1'b1;
  assign eps            = {eps_low[EPS_SHIFT+5] ? eps_high_carry : eps_high, eps_low[EPS_SHIFT+4:EPS_SHIFT]};

  // Taps 3 to 15 act on eps of two and more cycles back and are summed a cycle ahead. Their
  // register also holds the rounding, the -7 of y and the ones that the negated rows below need.
  localparam logic signed [FIR_BITS-1:0] FIR_OFFSET = FIR_BITS'((1 << (FIR_SHIFT - 1))
                                                    - 7 * (1 << (YCAL_FRAC + FIR_SHIFT)) + 1 + (1 << 6) + (1 << 2));

  logic signed [FIR_BITS-1:0] back_terms [3:15];

  for (genvar k = 3; k <= 15; k++) begin : back_tap
    coutrim_cal_times #(.IN_BITS(EPS_BITS), .OUT_BITS(FIR_BITS), .CONSTANT(tap(k))) u_times (
      .value(eps_late[k - 2]), .product(back_terms[k]));
  end

  always_comb begin
    back_next = FIR_OFFSET;
    for (int k = 3; k <= 15; k++) back_next = back_next + back_terms[k];
  end

  // Taps 1 and 2 as rows, 319 = 2^8 + 2^6 - 1 and 973 = 2^10 - 2^6 + 2^4 - 2^2 + 1
  always_comb begin
    fir_rows[0] = FIR_BITS'(eps) << 8;
    fir_rows[1] = FIR_BITS'(eps) << 6;
    fir_rows[2] = ~FIR_BITS'(eps);
    fir_rows[3] = FIR_BITS'(eps_late[1]) << 10;
    fir_rows[4] = ~FIR_BITS'(eps_late[1]) << 6;
    fir_rows[5] = FIR_BITS'(eps_late[1]) << 4;
    fir_rows[6] = ~FIR_BITS'(eps_late[1]) << 2;
    fir_rows[7] = FIR_BITS'(eps_late[1]);
    fir_rows[8] = back;
  end

  coutrim_cal_compress #(.WIDTH(FIR_BITS)) u_fir1_0 (.a(fir_rows[3]), .b(fir_rows[4]), .c(fir_rows[5]), .sum(fir_s1[0]), .carry(fir_c1[0]));
  coutrim_cal_compress #(.WIDTH(FIR_BITS)) u_fir1_1 (.a(fir_rows[6]), .b(fir_rows[7]), .c(fir_rows[8]), .sum(fir_s1[1]), .carry(fir_c1[1]));
  coutrim_cal_compress #(.WIDTH(FIR_BITS)) u_fir1_2 (.a(fir_rows[0]), .b(fir_rows[1]), .c(fir_rows[2]), .sum(fir_s1[2]), .carry(fir_c1[2]));
  coutrim_cal_compress #(.WIDTH(FIR_BITS)) u_fir2_0 (.a(fir_s1[0]), .b(fir_c1[0]), .c(fir_s1[1]), .sum(fir_s2[0]), .carry(fir_c2[0]));
  coutrim_cal_compress #(.WIDTH(FIR_BITS)) u_fir2_1 (.a(fir_c1[1]), .b(fir_s1[2]), .c(fir_c1[2]), .sum(fir_s2[1]), .carry(fir_c2[1]));
  coutrim_cal_compress #(.WIDTH(FIR_BITS)) u_fir3 (.a(fir_s2[0]), .b(fir_c2[0]), .c(fir_s2[1]), .sum(fir_s3), .carry(fir_c3));
  coutrim_cal_compress #(.WIDTH(FIR_BITS)) u_fir (.a(fir_s3), .b(fir_c3), .c(fir_c2[1]), .sum(fir_s), .carry(fir_c));

  assign fir_low        = {1'b0, fir_s[12:0]} + {1'b0, fir_c[12:0]};
  assign fir_high       = fir_s[FIR_BITS-1:13] + fir_c[FIR_BITS-1:13];
  assign fir_high_carry = fir_s[FIR_BITS-1:13] + fir_c[FIR_BITS-1:13] + 1'b1;
  assign fir            = {fir_low[13] ? fir_high_carry : fir_high, fir_low[12:FIR_SHIFT]};
  assign corrected      = (FIR_BITS-FIR_SHIFT+1)'(fir) + ((FIR_BITS-FIR_SHIFT+1)'(ones) << (YCAL_FRAC + 1));
  assign y_cal_next     = (corrected[$left(corrected):15] == '0 || corrected[$left(corrected):15] == '1)
                        ? corrected[15:0] : {corrected[$left(corrected)], {15{!corrected[$left(corrected)]}}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      eps_s <= '0;
      eps_c <= '0;
      for (int k = 1; k <= 13; k++) eps_late[k] <= '0;
      back  <= FIR_OFFSET;
      y_cal <= '0;
    end else begin
      eps_s <= eps_s_next;
      eps_c <= eps_c_next;
      eps_late[1] <= eps;
      for (int k = 2; k <= 13; k++) eps_late[k] <= eps_late[k - 1];
      back  <= back_next;
      y_cal <= y_cal_next;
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

  // Products modulo 2^(WIDTH + COEF_SHIFT) keep every bit of the shifted result, as shift-and-add.
  localparam int PRODUCT_BITS = WIDTH + COEF_SHIFT;

  logic signed [WIDTH-1:0]        lp, lp_next, hp;
  logic signed [PRODUCT_BITS-1:0] f_bp, q_bp, f_hp;

  coutrim_cal_times #(.IN_BITS(WIDTH), .OUT_BITS(PRODUCT_BITS), .CONSTANT(F)) u_f_bp (.value(bp), .product(f_bp));
  coutrim_cal_times #(.IN_BITS(WIDTH), .OUT_BITS(PRODUCT_BITS), .CONSTANT(Q)) u_q_bp (.value(bp), .product(q_bp));

  assign lp_next = lp + f_bp[PRODUCT_BITS-1:COEF_SHIFT];
  assign hp      = x - lp_next - q_bp[PRODUCT_BITS-1:COEF_SHIFT];

  coutrim_cal_times #(.IN_BITS(WIDTH), .OUT_BITS(PRODUCT_BITS), .CONSTANT(F)) u_f_hp (.value(hp), .product(f_hp));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lp <= '0;
      bp <= '0;
    end else begin
      lp <= lp_next;
      bp <= bp + f_hp[PRODUCT_BITS-1:COEF_SHIFT];
    end
  end

endmodule

// Product by a constant as a sum of shifted words, one per digit of the constant.
module coutrim_cal_times #(
  parameter int IN_BITS = 15,
  parameter int OUT_BITS = 28,
  parameter int CONSTANT = 1
) (
  input  logic signed [IN_BITS-1:0]  value,
  output logic signed [OUT_BITS-1:0] product
);

  localparam int DIGITS = $clog2(CONSTANT < 0 ? -CONSTANT : CONSTANT) + 2;

  // Positive (sign 1) or negative (sign -1) digits of the canonical signed-digit form
  function automatic logic [DIGITS-1:0] signed_digits(input int constant, input int sign);
    int rest;
    signed_digits = '0;
    rest = constant;
    for (int shift = 0; shift < DIGITS; shift++) begin
      if (rest % 2 != 0) begin
        if (((rest % 4) + 4) % 4 == 1) begin
          signed_digits[shift] = sign > 0;
          rest = rest - 1;
        end else begin
          signed_digits[shift] = sign < 0;
          rest = rest + 1;
        end
      end
      rest = rest / 2;
    end
  endfunction

  // Plain binary digits of the magnitude, with the constant's sign
  function automatic logic [DIGITS-1:0] binary_digits(input int constant, input int sign);
    return ((constant < 0) == (sign < 0)) ? DIGITS'(constant < 0 ? -constant : constant) : '0;
  endfunction

  // Subtracted words cost inverters, so the signed-digit form is taken only where it saves a word.
  localparam bit SIGNED_FORM = $countones(signed_digits(CONSTANT, 1)) + $countones(signed_digits(CONSTANT, -1))
                             < $countones(binary_digits(CONSTANT, 1)) + $countones(binary_digits(CONSTANT, -1));
  localparam logic [DIGITS-1:0] PLUS  = SIGNED_FORM ? signed_digits(CONSTANT, 1) : binary_digits(CONSTANT, 1);
  localparam logic [DIGITS-1:0] MINUS = SIGNED_FORM ? signed_digits(CONSTANT, -1) : binary_digits(CONSTANT, -1);

  logic signed [OUT_BITS-1:0] partial [0:DIGITS];

  assign partial[0] = '0;
  for (genvar shift = 0; shift < DIGITS; shift++) begin : digit
    if (PLUS[shift]) begin : plus
      assign partial[shift + 1] = partial[shift] + (OUT_BITS'(value) <<< shift);
    end else if (MINUS[shift]) begin : minus
      assign partial[shift + 1] = partial[shift] - (OUT_BITS'(value) <<< shift);
    end else begin : none
      assign partial[shift + 1] = partial[shift];
    end
  end

  assign product = partial[DIGITS];

endmodule

// Three words to a sum word and a carry word, one full adder per bit.
module coutrim_cal_compress #(
  parameter int WIDTH = 32
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic [WIDTH-1:0] c,
  output logic [WIDTH-1:0] sum,
  output logic [WIDTH-1:0] carry
);

  assign sum   = a ^ (b ^ c);
  assign carry = ((a & b) | (c & (a | b))) << 1;

endmodule
