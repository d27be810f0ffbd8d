// Bring-up sequencer: acquire, learn the frequency, scan both settings, walk, lock and recover.
module rx_sequencer (
  input  logic       ck250_i,
  input  logic       rst_ni,
  input  logic       word_en_i,
  input  logic       good_i,
  input  logic       clean_i,
  input  logic       early_i,
  input  logic       late_i,
  input  logic       transitions_i,
  input  logic       user_data_i,
  input  logic       at_target_i,
  input  logic       restart_i,
  input  logic       force_code_i,
  input  logic       force_setting_i,
  input  logic       forced_long_i,
  output logic [3:0] state_o,
  output logic       lock_o,
  output logic       fail_o,
  output logic       long_o,
  output logic [5:0] offset_o,
  output logic       vote_en_o,
  output logic       freq_en_o,
  output logic       cdr_clear_o,
  output logic       load_phase_o,
  output logic       fold_o,
  output logic       measure_o,
  output logic       window_a_o,
  output logic       window_b_o,
  output logic       load_freq_o,
  output logic       clear_errors_o,
  output logic [6:0] margin_long_o,
  output logic [6:0] margin_short_o
);

  typedef enum logic [3:0] {
    StIdle    = 4'd0,
    StAcquire = 4'd1,
    StLearn   = 4'd2,
    StScan    = 4'd3,
    StWalk    = 4'd4,
    StTrack   = 4'd5,
    StLocked  = 4'd6,
    StFail    = 4'd7,
    StForce   = 4'd8,
    StRelock  = 4'd9
  } rx_state_e;

  // TIME-OUTS AND COUNTS IN WORDS
  localparam logic [11:0] AcquireTimeoutWords = 12'd1024;
  localparam logic [8:0]  AcquireGoodWords    = 9'd64;
  localparam logic [11:0] WindowAEndWord      = 12'd512;
  localparam logic [11:0] WindowBStartWord    = 12'd2048;
  localparam logic [11:0] LearnWords          = 12'd2560;
  localparam logic [4:0]  SettleWords         = 5'd8;   // of the 32 words at each scan code
  localparam logic [11:0] WalkTimeoutWords    = 12'd64;
  localparam logic [11:0] TrackTimeoutWords   = 12'd1024;
  localparam logic [8:0]  LockGoodWords       = 9'd256;
  localparam logic [11:0] RelockTimeoutWords  = 12'd1024;
  localparam logic [11:0] FailPauseWords      = 12'd2048;
  localparam logic [14:0] TrainTimeoutWords   = 15'd16384;
  localparam logic [6:0]  MinMarginCodes      = 7'd4;

  // Loss of lock: a bad word adds 16 to the bucket, any other word takes 1 out
  localparam logic [9:0]  BucketBadWords      = 10'd16;
  localparam logic [9:0]  BucketLimit         = 10'd512;

  rx_state_e   state_q, state_d;
  logic [11:0] timer_q, timer_d;
  logic [8:0]  clean_run_q, clean_run_d;
  logic [8:0]  early_age_q, early_age_d, late_age_q, late_age_d;
  logic [9:0]  bucket_q, bucket_d, bucket_next;
  logic [14:0] train_q, train_d;
  logic        lock_q, fail_q, fail_d;
  logic        setting_q, setting_d;
  logic        second_scan_q, second_scan_d;
  logic [5:0]  offset_q, offset_d;
  logic [4:0]  dwell_q, dwell_d;
  logic        code_good_q, code_good_d;
  logic        first_open_q, first_open_d;
  logic [6:0]  first_run_q, first_run_d;
  logic [6:0]  run_q, run_d;
  logic [5:0]  run_start_q, run_start_d;
  logic [6:0]  best_q, best_d;
  logic [5:0]  best_start_q, best_start_d;
  logic [6:0]  margin_long_q, margin_long_d, margin_short_q, margin_short_d;
  logic [5:0]  middle_long_q, middle_long_d, middle_short_q, middle_short_d;
  logic        new_state;
  logic        training;
  logic        word_ok, bad_word, run_word, both_signs, lock_ready;
  logic        code_good, code_done, scan_done;
  logic [6:0]  run_next, first_run_next, best_next;
  logic [5:0]  run_start_next, best_start_next;
  logic        first_open_next;
  logic [6:0]  wrap_run, scan_margin;
  logic [5:0]  scan_start, scan_middle;
  logic        winner_long;
  logic [6:0]  winner_margin;
  logic [5:0]  winner_middle;
  logic        only_setting;

  assign only_setting = force_setting_i;
  assign training = (state_q == StAcquire) || (state_q == StLearn) || (state_q == StScan) ||
                    (state_q == StWalk) || (state_q == StTrack);

  // WORD QUALITY
  // With user data on the link the checker cannot judge the words, so lock is held and dropped
  // on the phase detector alone. Training always needs the checker.
  assign word_ok    = user_data_i ? transitions_i : good_i;
  assign bad_word   = !word_ok || !clean_i;
  assign run_word   = (state_q == StAcquire) ? good_i && clean_i : word_ok && clean_i;
  assign both_signs = !early_age_q[8] && !late_age_q[8];  // each within the last 256 words
  assign lock_ready = clean_run_q >= LockGoodWords && both_signs;

  assign bucket_next = bad_word ? bucket_q + BucketBadWords :
                       (bucket_q == '0 ? bucket_q : bucket_q - 10'd1);

  // SCAN BOOKKEEPING
  assign code_good = code_good_q && (dwell_q < SettleWords || good_i);
  assign code_done = dwell_q == 5'd31;
  assign scan_done = code_done && offset_q == 6'd63;

  always_comb begin
    run_next        = 7'd0;
    run_start_next  = run_start_q;
    first_run_next  = first_run_q;
    first_open_next = first_open_q;
    best_next       = best_q;
    best_start_next = best_start_q;
    if (code_good) begin
      run_next       = run_q + 7'd1;
      run_start_next = (run_q == 7'd0) ? offset_q : run_start_q;
      if (first_open_q) begin
        first_run_next = first_run_q + 7'd1;
      end
      if (run_next > best_q) begin
        best_next       = run_next;
        best_start_next = run_start_next;
      end
    end else begin
      first_open_next = 1'b0;
    end
  end

  // Longest circular run, with the trailing run joined to the run from offset 0.
  always_comb begin
    wrap_run    = run_next + first_run_next;
    scan_margin = best_next;
    scan_start  = best_start_next;
    if (first_open_next) begin
      scan_margin = 7'd64;
      scan_start  = 6'd0;
    end else if (run_next != 7'd0 && wrap_run > best_next) begin
      scan_margin = wrap_run;
      scan_start  = run_start_next;
    end
    scan_middle = scan_start + scan_margin[6:1];
  end

  // SELECTION
  always_comb begin
    if (only_setting) begin
      winner_long = forced_long_i;
    end else begin
      winner_long = margin_long_q > margin_short_q;  // a tie goes to short
    end
    winner_margin = winner_long ? margin_long_q : margin_short_q;
    winner_middle = winner_long ? middle_long_q : middle_short_q;
  end

  // STATE DECODE
  always_comb begin
    state_d        = state_q;
    new_state      = 1'b0;
    setting_d      = setting_q;
    second_scan_d  = second_scan_q;
    offset_d       = offset_q;
    dwell_d        = dwell_q;
    code_good_d    = code_good_q;
    first_open_d   = first_open_q;
    first_run_d    = first_run_q;
    run_d          = run_q;
    run_start_d    = run_start_q;
    best_d         = best_q;
    best_start_d   = best_start_q;
    margin_long_d  = margin_long_q;
    margin_short_d = margin_short_q;
    middle_long_d  = middle_long_q;
    middle_short_d = middle_short_q;
    vote_en_o      = 1'b0;
    freq_en_o      = 1'b0;
    cdr_clear_o    = 1'b0;
    load_phase_o   = 1'b0;
    fold_o         = 1'b0;
    measure_o      = 1'b0;
    window_a_o     = 1'b0;
    window_b_o     = 1'b0;
    load_freq_o    = 1'b0;
    clear_errors_o = 1'b0;

    unique case (state_q)
      // StIdle: clear the loop, the results and the error count, and keep the code where it is
      StIdle: begin
        cdr_clear_o    = 1'b1;
        clear_errors_o = 1'b1;
        load_phase_o   = 1'b1;
        setting_d      = only_setting ? forced_long_i : 1'b1;
        second_scan_d  = 1'b0;
        offset_d       = '0;
        margin_long_d  = '0;
        margin_short_d = '0;
        middle_long_d  = '0;
        middle_short_d = '0;
        state_d        = StAcquire;
        new_state      = 1'b1;
      end

      // StAcquire: run the loop until the checker sees good clean words, long setting first
      StAcquire: begin
        vote_en_o = 1'b1;
        freq_en_o = 1'b1;
        if (clean_run_q >= AcquireGoodWords) begin
          state_d   = StLearn;
          new_state = 1'b1;
        end else if (timer_q >= AcquireTimeoutWords) begin
          new_state = 1'b1;
          if (setting_q && !only_setting) begin
            setting_d = 1'b0;
          end else begin
            state_d = StFail;
          end
        end
      end

      // StLearn: keep tracking and measure the frequency from the phase
      StLearn: begin
        vote_en_o  = 1'b1;
        freq_en_o  = 1'b1;
        measure_o  = 1'b1;
        window_a_o = timer_q < WindowAEndWord;
        window_b_o = timer_q >= WindowBStartWord;
        if (timer_q >= LearnWords) begin
          load_freq_o  = 1'b1;
          dwell_d      = '0;
          code_good_d  = 1'b1;
          first_open_d = 1'b1;
          first_run_d  = '0;
          run_d        = '0;
          best_d       = '0;
          best_start_d = '0;
          state_d      = StScan;
          new_state    = 1'b1;
        end
      end

      // StScan: votes frozen, offset 0 to 63 on the tracked phase, 32 words a code
      StScan: begin
        freq_en_o = 1'b1;
        dwell_d   = dwell_q + 5'd1;
        if (dwell_q >= SettleWords && !good_i) begin
          code_good_d = 1'b0;
        end
        if (code_done) begin
          offset_d     = offset_q + 6'd1;
          code_good_d  = 1'b1;
          first_open_d = first_open_next;
          first_run_d  = first_run_next;
          run_d        = run_next;
          run_start_d  = run_start_next;
          best_d       = best_next;
          best_start_d = best_start_next;
        end
        if (scan_done) begin
          if (setting_q) begin
            margin_long_d = scan_margin;
            middle_long_d = scan_middle;
          end else begin
            margin_short_d = scan_margin;
            middle_short_d = scan_middle;
          end
          first_open_d = 1'b1;
          first_run_d  = '0;
          run_d        = '0;
          best_d       = '0;
          best_start_d = '0;
          new_state    = 1'b1;
          if (!second_scan_q && !only_setting) begin
            second_scan_d = 1'b1;
            setting_d     = ~setting_q;
          end else begin
            state_d = StWalk;
          end
        end
      end

      // StWalk: pick the setting, then walk to the middle of its run one code a word
      StWalk: begin
        freq_en_o = 1'b1;
        if (timer_q == '0) begin
          if (winner_margin < MinMarginCodes) begin
            state_d   = StFail;
            new_state = 1'b1;
          end else begin
            setting_d = winner_long;
            offset_d  = winner_middle;
          end
        end else if (at_target_i) begin
          fold_o    = 1'b1;
          offset_d  = '0;
          state_d   = StTrack;
          new_state = 1'b1;
        end else if (timer_q >= WalkTimeoutWords) begin
          state_d   = StFail;
          new_state = 1'b1;
        end
      end

      // StTrack: run the loop and wait for the lock rule
      StTrack: begin
        vote_en_o = 1'b1;
        freq_en_o = 1'b1;
        if (lock_ready) begin
          state_d   = StLocked;
          new_state = 1'b1;
        end else if (timer_q >= TrackTimeoutWords) begin
          state_d   = StFail;
          new_state = 1'b1;
        end
      end

      // StLocked: run the loop until the bucket of bad words fills
      StLocked: begin
        vote_en_o = 1'b1;
        freq_en_o = 1'b1;
        if (bucket_next >= BucketLimit) begin
          state_d   = StRelock;
          new_state = 1'b1;
        end
      end

      // StRelock: track with the old setting, then retrain from the start
      StRelock: begin
        vote_en_o = 1'b1;
        freq_en_o = 1'b1;
        if (lock_ready) begin
          state_d   = StLocked;
          new_state = 1'b1;
        end else if (timer_q >= RelockTimeoutWords) begin
          state_d   = StIdle;
          new_state = 1'b1;
        end
      end

      // StFail: hold the code for a pause, then train again
      StFail: begin
        load_phase_o = 1'b1;
        if (timer_q >= FailPauseWords) begin
          state_d   = StIdle;
          new_state = 1'b1;
        end
      end

      // StForce: hold the loop while the code walks to the forced value
      StForce: begin
        load_phase_o = 1'b1;
        offset_d     = '0;
        if (!force_code_i) begin
          state_d   = StIdle;
          new_state = 1'b1;
        end
      end

      default: begin
        state_d   = StIdle;
        new_state = 1'b1;
      end
    endcase

    // The training watchdog bounds every retry path.
    if (training && train_q >= TrainTimeoutWords) begin
      state_d   = StFail;
      new_state = 1'b1;
    end

    if (force_code_i && state_q != StForce) begin
      state_d   = StForce;
      new_state = 1'b1;
    end else if (restart_i) begin
      state_d   = StIdle;
      new_state = 1'b1;
    end

    // A waiting state holds the code still from its first word, so the offset goes and the
    // phase takes the code on entry.
    if (new_state && (state_d == StIdle || state_d == StFail || state_d == StForce)) begin
      offset_d     = '0;
      load_phase_o = 1'b1;
    end

    if (new_state && (state_d == StIdle || state_d == StLocked)) begin
      clear_errors_o = 1'b1;
    end
  end

  // COUNTERS
  // The watchdog restarts with every training and is cleared at lock.
  always_comb begin
    timer_d     = new_state ? '0 : (timer_q == '1 ? timer_q : timer_q + 12'd1);
    train_d     = (state_q == StIdle || state_q == StLocked) ? '0 :
                  (training && train_q != '1) ? train_q + 15'd1 : train_q;
    clean_run_d = '0;
    if (!new_state && run_word) begin
      clean_run_d = (clean_run_q == '1) ? clean_run_q : clean_run_q + 9'd1;
    end
    bucket_d    = (!new_state && state_q == StLocked) ? bucket_next : '0;
    early_age_d = early_i ? '0 : (early_age_q == '1 ? early_age_q : early_age_q + 9'd1);
    late_age_d  = late_i ? '0 : (late_age_q == '1 ? late_age_q : late_age_q + 9'd1);
  end

  // FLAGS
  // fail rises when a training fails and stays up through restarts until a training locks.
  assign fail_d = (state_d == StFail) || (fail_q && state_d != StLocked);

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StIdle;
      timer_q        <= '0;
      clean_run_q    <= '0;
      early_age_q    <= '1;
      late_age_q     <= '1;
      bucket_q       <= '0;
      train_q        <= '0;
      lock_q         <= 1'b0;
      fail_q         <= 1'b0;
      setting_q      <= 1'b1;
      second_scan_q  <= 1'b0;
      offset_q       <= '0;
      dwell_q        <= '0;
      code_good_q    <= 1'b1;
      first_open_q   <= 1'b1;
      first_run_q    <= '0;
      run_q          <= '0;
      run_start_q    <= '0;
      best_q         <= '0;
      best_start_q   <= '0;
      margin_long_q  <= '0;
      margin_short_q <= '0;
      middle_long_q  <= '0;
      middle_short_q <= '0;
    end else if (word_en_i) begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      clean_run_q    <= clean_run_d;
      early_age_q    <= early_age_d;
      late_age_q     <= late_age_d;
      bucket_q       <= bucket_d;
      train_q        <= train_d;
      lock_q         <= state_d == StLocked;
      fail_q         <= fail_d;
      setting_q      <= setting_d;
      second_scan_q  <= second_scan_d;
      offset_q       <= offset_d;
      dwell_q        <= dwell_d;
      code_good_q    <= code_good_d;
      first_open_q   <= first_open_d;
      first_run_q    <= first_run_d;
      run_q          <= run_d;
      run_start_q    <= run_start_d;
      best_q         <= best_d;
      best_start_q   <= best_start_d;
      margin_long_q  <= margin_long_d;
      margin_short_q <= margin_short_d;
      middle_long_q  <= middle_long_d;
      middle_short_q <= middle_short_d;
    end
  end

  assign state_o        = state_q;
  assign lock_o         = lock_q;
  assign fail_o         = fail_q;
  assign long_o         = only_setting ? forced_long_i : setting_q;
  assign offset_o       = offset_q;
  assign margin_long_o  = margin_long_q;
  assign margin_short_o = margin_short_q;

endmodule
