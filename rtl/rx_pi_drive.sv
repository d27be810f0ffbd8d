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

  logic [5:0]  code_q, code_d, target, distance;
  logic        at_target;
  logic [1:0]  quadrant;
  logic [3:0]  position;
  logic [4:0]  units_on_q;
  logic [16:1] t_target, t_q, t_d;
  logic        si_target, sq_target;
  logic        si_q, si_d, sq_q, sq_d;
  logic        i_axis_off, q_axis_off;

  // CODE WALK
  // The code follows its target one step a word, so no state can jump the clock.
  assign target    = force_i ? force_code_i : phase_i + offset_i;
  assign distance  = target - code_q;
  assign at_target = distance == '0;

  always_comb begin
    code_d = code_q;
    if (!at_target) begin
      code_d = distance[5] ? code_q - 6'd1 : code_q + 6'd1;
    end else if (!force_i && step_up_i) begin
      code_d = code_q + 6'd1;
    end else if (!force_i && step_down_i) begin
      code_d = code_q - 6'd1;
    end
  end

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q <= '0;
    end else if (word_en_i) begin
      code_q <= code_d;
    end
  end

  // DECODER
  assign quadrant   = code_q[5:4];
  assign position   = code_q[3:0];
  assign units_on_q = quadrant[0] ? 5'd16 - {1'b0, position} : {1'b0, position};
  assign si_target  = quadrant[1] ^ quadrant[0];
  assign sq_target  = quadrant[1];

  for (genvar k = 1; k <= 16; k++) begin : gen_steering
    assign t_target[k] = units_on_q >= 5'(k);
  end

  // STEERING AND SIGN LINES
  // A sign line changes only while its axis carries no current, one ck250 edge ahead of the
  // steering lines when the code falls across a quadrant boundary and one edge after them
  // when it rises. The steering lines move only on word edges, so two steps are never
  // closer than one word clock.
  assign i_axis_off = &t_q;
  assign q_axis_off = ~|t_q;

  always_comb begin
    t_d  = t_q;
    si_d = si_q;
    sq_d = sq_q;
    if (si_target != si_q && i_axis_off) begin
      si_d = si_target;
    end else if (sq_target != sq_q && q_axis_off) begin
      sq_d = sq_target;
    end else if (word_en_i) begin
      t_d = t_target;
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
