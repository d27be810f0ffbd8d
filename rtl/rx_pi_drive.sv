// Interpolator code register and its steering and sign lines.
module rx_pi_drive (
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic        word_en_i,
  input  logic [5:0]  phase_i,
  input  logic [5:0]  offset_i,
  input  logic        force_i,
  input  logic [5:0]  force_code_i,
  input  logic        step_up_i,
  input  logic        step_down_i,
  output logic [5:0]  code_o,
  output logic [5:0]  code_next_o,
  output logic        at_target_o,
  output logic [16:1] t_o,
  output logic        si_o,
  output logic        sq_o
);

  // Steering lines t16 to t1, then si and sq, of a code.
  function automatic logic [17:0] decode(logic [5:0] code);
    logic [4:0]  units_on_q;
    logic [16:1] steering;

    units_on_q = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
    for (int k = 1; k <= 16; k++) begin
      steering[k] = units_on_q >= 5'(k);
    end
    return {steering, code[5] ^ code[4], code[5]};
  endfunction

  logic [5:0]  code_q, code_d, code_up, code_down, target, distance;
  logic        at_target, move_up, move_down, boundary_down, cross_down;
  logic        hold_q;
  logic [17:0] lines_up, lines_down, lines_next;
  logic [16:1] t_q, t_d, late_t_q;
  logic        si_q, si_d, sq_q, sq_d, late_si_q, late_sq_q;

  // CODE WALK
  // The code follows its target one step a word, so no state can jump the clock. In tracking
  // it moves with the loop's step in the same word.
  assign target    = force_i ? force_code_i : phase_i + offset_i;
  assign distance  = target - code_q;
  assign at_target = distance == '0;

  // The word after a falling quadrant crossing takes no step, because that crossing moved the
  // steering lines one ck250 edge late. A step the loop makes meanwhile is walked next word.
  assign move_up   = !hold_q && (at_target ? !force_i && step_up_i : !distance[5]);
  assign move_down = !hold_q && (at_target ? !force_i && step_down_i : distance[5]);

  assign code_up       = code_q + 6'd1;
  assign code_down     = code_q - 6'd1;
  assign code_d        = move_up ? code_up : (move_down ? code_down : code_q);
  assign boundary_down = code_q[3:0] == 4'd0;
  assign cross_down    = move_down && boundary_down;

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q <= '0;
      hold_q <= 1'b0;
    end else if (word_en_i) begin
      code_q <= code_d;
      hold_q <= cross_down;
    end
  end

  // DECODER
  // Both neighbours are decoded from the code register, so the step decision only selects.
  assign lines_up   = decode(code_up);
  assign lines_down = decode(code_down);
  assign lines_next = move_up ? lines_up : (move_down ? lines_down : {late_t_q, late_si_q, late_sq_q});

  // The late lines hold the decoded code register for the edge after a word edge.
  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      late_t_q  <= '0;
      late_si_q <= 1'b0;
      late_sq_q <= 1'b0;
    end else if (word_en_i) begin
      {late_t_q, late_si_q, late_sq_q} <= lines_next;
    end
  end

  // STEERING AND SIGN LINES
  // A sign line may change only while its axis carries no current, which at a quadrant
  // boundary holds only at position 0 of the upper quadrant. A rising crossing moves the steering lines at the
  // word edge and the sign line one ck250 edge later. A falling crossing moves the sign line at
  // the word edge and the steering lines one edge later.
  always_comb begin
    t_d  = late_t_q;
    si_d = late_si_q;
    sq_d = late_sq_q;
    if (word_en_i) begin
      t_d  = t_q;
      si_d = si_q;
      sq_d = sq_q;
      if (move_up) begin
        t_d = lines_up[17:2];
      end else if (cross_down) begin
        si_d = lines_down[1];
        sq_d = lines_down[0];
      end else if (move_down) begin
        t_d = lines_down[17:2];
      end
    end
  end

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      t_q  <= '0;
      si_q <= 1'b0;
      sq_q <= 1'b0;
    end else begin
      t_q  <= t_d;
      si_q <= si_d;
      sq_q <= sq_d;
    end
  end

  assign code_o      = code_q;
  assign code_next_o = code_d;
  assign at_target_o = at_target;
  assign t_o         = t_q;
  assign si_o        = si_q;
  assign sq_o        = sq_q;

endmodule
