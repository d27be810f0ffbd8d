// Alexander phase detector and second-order bang-bang loop filter.
module rx_cdr (
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic        word_en_i,
  input  logic [15:0] data_i,
  input  logic [15:0] edge_i,
  input  logic        data_last_i,
  input  logic [15:0] data_next_i,   // the word that data_i loads at the next word edge
  input  logic [15:0] edge_next_i,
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
  output logic [15:0] freq_o,        // LSB 2^-14 codes a word
  output logic        clean_o,       // word before: no edge sample disagrees with equal data bits
  output logic        early_o,       // word before: raw vote sign +1
  output logic        late_o,        // word before: raw vote sign -1
  output logic        transitions_o  // word before: two transitions or more
);

  import rx_arith_pkg::count_ones;

  // Accumulator and frequency are in codes with 14 fractional bits (LSB 2^-14 codes). A word
  // whose edges all vote one way adds more than a step, so the remainder after a step is
  // clamped below one step and the code still moves one step a word at most.
  localparam logic signed [16:0] StepThresholdLsb = 17'sd16384;  // one code
  localparam logic signed [16:0] VoteWeightLsb    = 17'sd1280;   // per early edge over late
  localparam logic signed [16:0] RemainderMaxLsb  = 17'sd16383;
  localparam logic signed [13:0] IntegralGainLsb  = 14'sd8;
  localparam logic signed [13:0] FreqLimitLsb     = 14'sd8191;   // 0.5 code a word, about 980 ppm

  logic [15:0]        data_before, transition, disagree;
  logic [15:0]        next_before, next_transition, next_early, next_late;
  logic [7:0]         early_count_q, late_count_q;
  logic               early_wins, late_wins;
  logic               vote_up, vote_down;
  logic signed [5:0]  vote_margin;
  logic               clean_q, early_q, late_q, transitions_q;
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
  // Edge x between data a (earlier) and b (later): x == a is early, x == b is late. The counts
  // are taken from the gearbox's next word and registered with it, which keeps the popcount off
  // the two-period path from the word register to the code.
  assign next_before     = {data_next_i[14:0], data_i[15]};
  assign next_transition = next_before ^ data_next_i;
  assign next_early      = next_transition & ~(edge_next_i ^ next_before);
  assign next_late       = next_transition & (edge_next_i ^ next_before);

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      early_count_q <= '0;
      late_count_q  <= '0;
    end else if (word_en_i) begin
      early_count_q <= count_ones(next_early);
      late_count_q  <= count_ones(next_late);
    end
  end

  assign data_before = {data_i[14:0], data_last_i};
  assign transition  = data_before ^ data_i;
  assign early_wins  = early_count_q > late_count_q;
  assign late_wins   = late_count_q > early_count_q;

  assign vote_up   = vote_en_i && early_wins;
  assign vote_down = vote_en_i && late_wins;

  // DETECTOR HEALTH
  // An edge sample between two equal data bits must equal them. A stuck or dead edge sampler
  // breaks this on live data, where its votes alone can still look balanced.
  assign disagree = ~transition & (edge_i ^ data_before);

  // PROPORTIONAL PATH AND FREQUENCY TERM
  // The proportional path takes the count of early edges over late ones, so a word of balanced
  // edges near lock adds little and a word far off adds up to 16 weights. The integral path
  // keeps the sign alone.
  assign vote_margin = 6'(early_count_q) - 6'(late_count_q);

  always_comb begin
    vote_term = vote_en_i ? 17'(vote_margin) * VoteWeightLsb : '0;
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
    if (acc_d > RemainderMaxLsb) begin
      acc_d = RemainderMaxLsb;
    end else if (acc_d < -RemainderMaxLsb) begin
      acc_d = -RemainderMaxLsb;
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

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      clean_q       <= 1'b0;
      early_q       <= 1'b0;
      late_q        <= 1'b0;
      transitions_q <= 1'b0;
    end else if (word_en_i) begin
      clean_q       <= ~|disagree;
      early_q       <= early_wins;
      late_q        <= late_wins;
      transitions_q <= |(transition & (transition - 16'd1));
    end
  end

  assign step_up_o     = step_up;
  assign step_down_o   = step_down;
  assign phase_o       = phase_q;
  assign freq_o        = {{2{freq_q[13]}}, freq_q};
  assign clean_o       = clean_q;
  assign early_o       = early_q;
  assign late_o        = late_q;
  assign transitions_o = transitions_q;

endmodule
