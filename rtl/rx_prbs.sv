// PRBS7 and PRBS31 word generator and self-seeding checker.
module rx_prbs (
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic        word_en_i,
  input  logic        prbs31_i,
  input  logic [15:0] data_i,        // bit 0 earliest
  input  logic        clear_count_i,
  output logic        good_o,        // the word before was good
  output logic        sync_o,
  output logic [15:0] error_count_o,
  output logic [15:0] generated_o    // bit 0 earliest
);

  import rx_arith_pkg::count_ones;

  localparam logic [7:0] LossErrors = 8'd4;  // errors in one word that drop sync

  // PRBS WORD
  // A state holds the last 31 bits in time order, the newest in bit 30. PRBS31 is
  // b[n] = b[n-31] ^ b[n-28] (x^31 + x^28 + 1) and PRBS7 is b[n] = b[n-7] ^ b[n-6]
  // (x^7 + x^6 + 1). Whole-vector steps keep Icarus fast, where a loop over bits is not.
  function automatic logic [15:0] prbs_word(logic [6:0] newest, logic [18:0] oldest,
                                            logic prbs31);
    logic [15:0] bits;

    if (prbs31) begin
      bits = oldest[15:0] ^ oldest[18:3];
    end else begin
      bits[5:0]   = newest[5:0] ^ newest[6:1];
      bits[11:6]  = {bits[4:0], newest[6]} ^ bits[5:0];
      bits[15:12] = bits[8:5] ^ bits[9:6];
    end

    return bits;
  endfunction

  function automatic logic nonzero(logic [30:0] state, logic prbs31);
    return prbs31 ? (|state) : (|state[30:24]);
  endfunction

  logic [30:0] history_q, history_d;
  logic [30:0] state_q, state_d;
  logic        sync_q, sync_d;
  logic        good_q, good_d;
  logic [15:0] count_q, count_d;
  logic [46:0] window;
  logic [15:0] self_predicted, predicted, expected;
  logic [7:0]  word_errors;
  logic [14:0] transitions;
  logic        two_transitions;
  logic [16:0] count_sum;
  logic [30:0] gen_state_q, gen_seed;
  logic [15:0] generated_q, generated_d;

  // PREDICTION
  // window[i] holds the bit received i - 31 bit times after the start of this word.
  assign window         = {data_i, history_q};
  assign history_d      = window[46:16];
  assign self_predicted = prbs31_i ? (window[15:0] ^ window[18:3]) :
                                     (window[39:24] ^ window[40:25]);
  assign predicted      = prbs_word(state_q[30:24], state_q[18:0], prbs31_i);
  assign expected       = sync_q ? predicted : self_predicted;
  assign word_errors    = count_ones(data_i ^ expected);

  assign transitions     = data_i[15:1] ^ data_i[14:0];
  assign two_transitions = |(transitions & (transitions - 15'd1));

  // SYNC AND GOOD WORDS
  always_comb begin
    if (sync_q) begin
      sync_d  = word_errors < LossErrors;
      state_d = sync_d ? {predicted, state_q[30:16]} : history_d;
    end else begin
      sync_d  = word_errors == 8'd0;
      state_d = history_d;
    end

    good_d = sync_q && (word_errors == 8'd0) && nonzero(state_q, prbs31_i) && two_transitions;
  end

  // ERROR COUNT
  assign count_sum = {1'b0, count_q} + {9'd0, word_errors};

  always_comb begin
    count_d = count_q;
    if (clear_count_i) begin
      count_d = '0;
    end else if (sync_q) begin
      count_d = count_sum[16] ? 16'hffff : count_sum[15:0];
    end
  end

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      state_q   <= '0;
      sync_q    <= 1'b0;
      good_q    <= 1'b0;
      count_q   <= '0;
    end else if (word_en_i) begin
      history_q <= history_d;
      state_q   <= state_d;
      sync_q    <= sync_d;
      good_q    <= good_d;
      count_q   <= count_d;
    end
  end

  // GENERATOR
  // A register left all zero in the PRBS7 taps by a pattern change is reseeded with ones.
  assign gen_seed    = nonzero(gen_state_q, prbs31_i) ? gen_state_q : '1;
  assign generated_d = prbs_word(gen_seed[30:24], gen_seed[18:0], prbs31_i);

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gen_state_q <= '1;
      generated_q <= '0;
    end else if (word_en_i) begin
      gen_state_q <= {generated_d, gen_seed[30:16]};
      generated_q <= generated_d;
    end
  end

  assign good_o        = good_q;
  assign sync_o        = sync_q;
  assign error_count_o = count_q;
  assign generated_o   = generated_q;

endmodule
