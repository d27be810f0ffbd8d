// Alexander phase detector and second-order bang-bang loop filter.
module rx_cdr (
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic        word_en_i,
  input  logic [15:0] data_i,
  input  logic [15:0] edge_i,
  input  logic        data_last_i,
  input  logic        vote_en_i,     // proportional and integral paths take votes
  input  logic        freq_en_i,     // frequency term steps the phase
  input  logic        clear_i,
  input  logic        load_phase_i,
  input  logic [5:0]  load_value_i,
  input  logic        fold_i,        // add the scan offset into the phase
  input  logic [5:0]  fold_offset_i,
  input  logic        measure_i,
  input  logic        window_a_i,
  input  logic        window_b_i,
  input  logic        load_freq_i,
  output logic        step_up_o,
  output logic        step_down_o,
  output logic [5:0]  phase_o,
  output logic [15:0] freq_o         // votes a word, 12 fractional bits
);

  // Accumulator and frequency are in votes with 12 fractional bits (LSB 2^-12 votes).
  localparam logic signed [16:0] StepThresholdLsb = 17'sd16384;  // 4 votes
  localparam logic signed [13:0] IntegralGainLsb  = 14'sd8;      // 2^-9 votes a word per vote
  localparam logic signed [13:0] FreqLimitLsb     = 14'sd8191;   // 2 votes a word, about 980 ppm

  function automatic logic [7:0] count_ones(logic [15:0] bits);
    logic [15:0] pairs, nibbles, bytes;

    pairs   = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
    nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    bytes   = (nibbles & 16'h0f0f) + ((nibbles >> 4) & 16'h0f0f);

    return bytes[7:0] + bytes[15:8];
  endfunction

  logic [15:0]        data_before, transition, early, late;
  logic [7:0]         early_count, late_count;
  logic               vote_up, vote_down;
  logic signed [16:0] acc_q, acc_d, acc_sum, vote_term, freq_term;
  logic signed [13:0] freq_q, freq_d;
  logic signed [14:0] freq_sum;
  logic [5:0]         phase_q, phase_d;
  logic signed [12:0] steps_q, steps_d;
  logic signed [22:0] sum_a_q, sum_a_d, sum_b_q, sum_b_d;
  logic signed [23:0] sum_diff;
  logic signed [17:0] freq_measured;
  logic               step_up, step_down;

  // ALEXANDER VOTE
  // Edge x between data a (earlier) and b (later): x == a is early, x == b is late.
  assign data_before = {data_i[14:0], data_last_i};
  assign transition  = data_before ^ data_i;
  assign early       = transition & ~(edge_i ^ data_before);
  assign late        = transition & (edge_i ^ data_before);

  assign early_count = count_ones(early);
  assign late_count  = count_ones(late);

  assign vote_up   = vote_en_i && (early_count > late_count);
  assign vote_down = vote_en_i && (late_count > early_count);

  // PROPORTIONAL PATH AND FREQUENCY TERM
  always_comb begin
    vote_term = '0;
    if (vote_up) begin
      vote_term = 17'sd4096;
    end else if (vote_down) begin
      vote_term = -17'sd4096;
    end
    freq_term = freq_en_i ? {{3{freq_q[13]}}, freq_q} : '0;
  end

  assign acc_sum   = acc_q + freq_term + vote_term;
  assign step_up   = acc_sum >= StepThresholdLsb;
  assign step_down = acc_sum <= -StepThresholdLsb;

  always_comb begin
    acc_d = acc_sum;
    if (clear_i) begin
      acc_d = '0;
    end else if (step_up) begin
      acc_d = acc_sum - StepThresholdLsb;
    end else if (step_down) begin
      acc_d = acc_sum + StepThresholdLsb;
    end
  end

  // INTEGRAL PATH
  assign sum_diff      = {sum_b_q[22], sum_b_q} - {sum_a_q[22], sum_a_q};
  assign freq_measured = 18'(sum_diff >>> 6);

  always_comb begin
    freq_sum = {freq_q[13], freq_q};
    if (vote_up) begin
      freq_sum = freq_sum + {IntegralGainLsb[13], IntegralGainLsb};
    end else if (vote_down) begin
      freq_sum = freq_sum - {IntegralGainLsb[13], IntegralGainLsb};
    end

    freq_d = freq_q;
    if (clear_i) begin
      freq_d = '0;
    end else if (load_freq_i) begin
      if (freq_measured > 18'sd8191) begin
        freq_d = FreqLimitLsb;
      end else if (freq_measured < -18'sd8191) begin
        freq_d = -FreqLimitLsb;
      end else begin
        freq_d = freq_measured[13:0];
      end
    end else if (freq_sum > 15'sd8191) begin
      freq_d = FreqLimitLsb;
    end else if (freq_sum < -15'sd8191) begin
      freq_d = -FreqLimitLsb;
    end else begin
      freq_d = freq_sum[13:0];
    end
  end

  // FREQUENCY MEASUREMENT
  // The frequency is taken from the phase itself: the mean step count over words 2048 to
  // 2559 of the measurement minus that over words 0 to 511, over 2048 words. The integral
  // path alone wanders by a few ppm, which would drift a frozen scan by several codes.
  always_comb begin
    steps_d = '0;
    sum_a_d = '0;
    sum_b_d = '0;
    if (measure_i) begin
      steps_d = steps_q + {{12{step_down}}, step_up | step_down};
      sum_a_d = window_a_i ? sum_a_q + {{10{steps_q[12]}}, steps_q} : sum_a_q;
      sum_b_d = window_b_i ? sum_b_q + {{10{steps_q[12]}}, steps_q} : sum_b_q;
    end
  end

  // PHASE
  always_comb begin
    phase_d = phase_q;
    if (load_phase_i) begin
      phase_d = load_value_i;
    end else begin
      if (step_up) begin
        phase_d = phase_q + 6'd1;
      end else if (step_down) begin
        phase_d = phase_q - 6'd1;
      end
      if (fold_i) begin
        phase_d = phase_d + fold_offset_i;
      end
    end
  end

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q   <= '0;
      freq_q  <= '0;
      phase_q <= '0;
      steps_q <= '0;
      sum_a_q <= '0;
      sum_b_q <= '0;
    end else if (word_en_i) begin
      acc_q   <= acc_d;
      freq_q  <= freq_d;
      phase_q <= phase_d;
      steps_q <= steps_d;
      sum_a_q <= sum_a_d;
      sum_b_q <= sum_b_d;
    end
  end

  assign step_up_o   = step_up;
  assign step_down_o = step_down;
  assign phase_o     = phase_q;
  assign freq_o      = {{2{freq_q[13]}}, freq_q};

endmodule
