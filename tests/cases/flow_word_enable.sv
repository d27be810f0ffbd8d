// Word enable cases: registers on the enable, on every edge and on another enable, and steering lines.
module flow_word_enable (
  input  logic       ck_i,
  input  logic       rst_ni,
  input  logic       hold_i,
  input  logic [7:0] d_i,
  output logic [7:0] word_o,
  output logic [7:0] first_o,
  output logic [3:0] every_o,
  output logic [1:0] held_o,
  output logic       ready_o,
  output logic [1:0] steer_o,
  output logic       bad_steer_o
);

  logic       phase_q;
  logic [7:0] word_q, first_q;
  logic [3:0] every_q;
  logic [1:0] held_q;
  logic       ready_q;
  logic [1:0] late_q, steer_q;
  logic       bad_steer_q;

  always_ff @(posedge ck_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= 1'b0;
      first_q <= '0;
      every_q <= '0;
      word_q  <= '0;
      held_q  <= '0;
      ready_q <= 1'b0;
      late_q  <= '0;
      steer_q <= '0;
      bad_steer_q <= 1'b0;
    end else begin
      phase_q <= ~phase_q;
      ready_q <= d_i[0];
      first_q <= d_i;
      every_q <= first_q[3:0] ^ d_i[3:0];
      if (phase_q) begin
        word_q <= {d_i[3:0], first_q[3:0]};
        late_q <= word_q[1:0];
      end
      steer_q     <= phase_q ? word_q[3:2] : late_q;
      bad_steer_q <= phase_q ? word_q[4] : word_q[5];
      if (hold_i) begin
        held_q <= d_i[1:0];
      end
    end
  end

  assign word_o  = word_q;
  assign first_o = first_q;
  assign every_o = every_q;
  assign held_o  = held_q;
  assign ready_o = ready_q;
  assign steer_o = steer_q;
  assign bad_steer_o = bad_steer_q;

endmodule
