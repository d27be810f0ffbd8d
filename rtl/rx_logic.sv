// Receiver logic: gearbox, PRBS, CDR loop, bring-up sequencer and registers.
module rx_logic (
  input  logic        ck250_i,
  input  logic        rst_ni,

  // Lane bits
  input  logic [7:0]  d_i,
  input  logic [7:0]  e_i,

  // Register bus
  input  logic [3:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  output logic [15:0] reg_rdata_o,

  // Word out
  output logic [15:0] word_o,      // bit 0 earliest
  output logic        word_clk_o,

  // Lane controls
  output logic [16:1] t_o,
  output logic        si_o,
  output logic        sq_o,
  output logic        long_o,

  // Flags
  output logic        lock_o,
  output logic        fail_o
);

  logic        rst_n;
  logic        word_en;
  logic [15:0] data, edges, generated;
  logic [15:0] data_next, edges_next;
  logic        data_last;
  logic        good, sync;
  logic        clean, early, late, transitions;
  logic [15:0] error_count, freq;
  logic        step_up, step_down;
  logic [5:0]  phase, offset, code, code_next, force_value;
  logic        at_target;
  logic        vote_en, freq_en, cdr_clear, load_phase, fold;
  logic        measure, window_a, window_b, load_freq;
  logic [6:0]  margin_long, margin_short;
  logic [3:0]  state;
  logic        lock, fail, long_setting;
  logic        restart, clear_count, clear_errors, prbs31, force_setting, forced_long;
  logic        force_code, generator, user_data;
  logic [15:0] word_q;

  // CLOCKING
  rx_clocking u_clocking (
    .ck250_i     (ck250_i),
    .rst_ni      (rst_ni),
    .rst_sync_no (rst_n),
    .word_en_o   (word_en),
    .word_clk_o  (word_clk_o)
  );

  // GEARBOX
  rx_gearbox u_gearbox (
    .ck250_i     (ck250_i),
    .rst_ni      (rst_n),
    .word_en_i   (word_en),
    .d_i         (d_i),
    .e_i         (e_i),
    .data_o      (data),
    .edge_o      (edges),
    .data_last_o (data_last),
    .data_next_o (data_next),
    .edge_next_o (edges_next)
  );

  // PRBS
  rx_prbs u_prbs (
    .ck250_i       (ck250_i),
    .rst_ni        (rst_n),
    .word_en_i     (word_en),
    .prbs31_i      (prbs31),
    .data_i        (data),
    .clear_count_i (clear_count || clear_errors),
    .good_o        (good),
    .sync_o        (sync),
    .error_count_o (error_count),
    .generated_o   (generated)
  );

  // CDR
  rx_cdr u_cdr (
    .ck250_i       (ck250_i),
    .rst_ni        (rst_n),
    .word_en_i     (word_en),
    .data_i        (data),
    .edge_i        (edges),
    .data_last_i   (data_last),
    .data_next_i   (data_next),
    .edge_next_i   (edges_next),
    .vote_en_i     (vote_en),
    .freq_en_i     (freq_en),
    .clear_i       (cdr_clear),
    .load_phase_i  (load_phase),
    .load_value_i  (code_next),
    .fold_i        (fold),
    .fold_offset_i (offset),
    .measure_i     (measure),
    .window_a_i    (window_a),
    .window_b_i    (window_b),
    .load_freq_i   (load_freq),
    .step_up_o     (step_up),
    .step_down_o   (step_down),
    .phase_o       (phase),
    .freq_o        (freq),
    .clean_o       (clean),
    .early_o       (early),
    .late_o        (late),
    .transitions_o (transitions)
  );

  // INTERPOLATOR CONTROLS
  rx_pi_drive u_pi_drive (
    .ck250_i      (ck250_i),
    .rst_ni       (rst_n),
    .word_en_i    (word_en),
    .phase_i      (phase),
    .offset_i     (offset),
    .force_i      (force_code),
    .force_code_i (force_value),
    .step_up_i    (step_up),
    .step_down_i  (step_down),
    .code_o       (code),
    .code_next_o  (code_next),
    .at_target_o  (at_target),
    .t_o          (t_o),
    .si_o         (si_o),
    .sq_o         (sq_o)
  );

  // SEQUENCER
  rx_sequencer u_sequencer (
    .ck250_i         (ck250_i),
    .rst_ni          (rst_n),
    .word_en_i       (word_en),
    .good_i          (good),
    .clean_i         (clean),
    .early_i         (early),
    .late_i          (late),
    .transitions_i   (transitions),
    .user_data_i     (user_data),
    .at_target_i     (at_target),
    .restart_i       (restart),
    .force_code_i    (force_code),
    .force_setting_i (force_setting),
    .forced_long_i   (forced_long),
    .state_o         (state),
    .lock_o          (lock),
    .fail_o          (fail),
    .long_o          (long_setting),
    .offset_o        (offset),
    .vote_en_o       (vote_en),
    .freq_en_o       (freq_en),
    .cdr_clear_o     (cdr_clear),
    .load_phase_o    (load_phase),
    .fold_o          (fold),
    .measure_o       (measure),
    .window_a_o      (window_a),
    .window_b_o      (window_b),
    .load_freq_o     (load_freq),
    .clear_errors_o  (clear_errors),
    .margin_long_o   (margin_long),
    .margin_short_o  (margin_short)
  );

  // REGISTERS
  rx_regs u_regs (
    .ck250_i         (ck250_i),
    .rst_ni          (rst_n),
    .word_en_i       (word_en),
    .reg_addr_i      (reg_addr_i),
    .reg_wdata_i     (reg_wdata_i),
    .reg_we_i        (reg_we_i),
    .reg_re_i        (reg_re_i),
    .reg_rdata_o     (reg_rdata_o),
    .state_i         (state),
    .lock_i          (lock),
    .fail_i          (fail),
    .long_i          (long_setting),
    .sync_i          (sync),
    .code_i          (code),
    .margin_long_i   (margin_long),
    .margin_short_i  (margin_short),
    .error_count_i   (error_count),
    .freq_i          (freq),
    .restart_o       (restart),
    .clear_count_o   (clear_count),
    .prbs31_o        (prbs31),
    .force_setting_o (force_setting),
    .forced_long_o   (forced_long),
    .force_code_o    (force_code),
    .force_value_o   (force_value),
    .generator_o     (generator),
    .user_data_o     (user_data)
  );

  // WORD OUT
  always_ff @(posedge ck250_i or negedge rst_n) begin
    if (!rst_n) begin
      word_q <= '0;
    end else if (word_en) begin
      word_q <= generator ? generated : data;
    end
  end

  assign word_o = word_q;
  assign long_o = long_setting;
  assign lock_o = lock;
  assign fail_o = fail;

endmodule
