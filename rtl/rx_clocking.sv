// Reset synchroniser and word clock divider on ck250.
module rx_clocking (
  input  logic ck250_i,
  input  logic rst_ni,
  output logic rst_sync_no,
  output logic word_en_o,
  output logic word_clk_o
);

  logic [1:0] rst_sync_q;
  logic       phase_q;
  logic       word_clk_q;

  // RESET SYNCHRONISER
  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_sync_no = rst_sync_q[1];

  // WORD CLOCK
  // The word logic stays on ck250 with an enable, so the design has one clock. word_clk_o
  // comes from its own flop and rises at the ck250 edges where the enable is high.
  always_ff @(posedge ck250_i or negedge rst_sync_no) begin
    if (!rst_sync_no) begin
      phase_q    <= 1'b0;
      word_clk_q <= 1'b0;
    end else begin
      phase_q    <= ~phase_q;
      word_clk_q <= phase_q;
    end
  end

  assign word_en_o  = phase_q;
  assign word_clk_o = word_clk_q;

endmodule
