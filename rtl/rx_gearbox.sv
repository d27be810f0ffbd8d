// Last 1:2 stage from two ck250 words to one word of data and edge bits in time order.
module rx_gearbox (
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic        word_en_i,
  input  logic [7:0]  d_i,
  input  logic [7:0]  e_i,
  output logic [15:0] data_o,     // bit 0 earliest
  output logic [15:0] edge_o,     // edge_o[k] lies between data_o[k-1] and data_o[k]
  output logic        data_last_o, // data_o[15] of the word before
  output logic [15:0] data_next_o,  // the word that data_o loads at the next word edge
  output logic [15:0] edge_next_o
);

  logic [7:0]  data_half, edge_half;
  logic [7:0]  first_data_q, first_edge_q;
  logic [15:0] data_q, edge_q;
  logic        data_last_q;

  // BIT ORDER
  // Data in time order is d0 d4 d1 d5 d2 d6 d3 d7. The edge ahead of each data bit is
  // e4 e0 e5 e1 e6 e2 e7 e3, and e4 pairs with the previous word's d7.
  assign data_half = {d_i[7], d_i[3], d_i[6], d_i[2], d_i[5], d_i[1], d_i[4], d_i[0]};
  assign edge_half = {e_i[3], e_i[7], e_i[2], e_i[6], e_i[1], e_i[5], e_i[0], e_i[4]};

  // FIRST HALF
  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first_data_q <= '0;
      first_edge_q <= '0;
    end else begin
      first_data_q <= data_half;
      first_edge_q <= edge_half;
    end
  end

  // WORD
  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q      <= '0;
      edge_q      <= '0;
      data_last_q <= 1'b0;
    end else if (word_en_i) begin
      data_q      <= data_next_o;
      edge_q      <= edge_next_o;
      data_last_q <= data_q[15];
    end
  end

  assign data_o      = data_q;
  assign edge_o      = edge_q;
  assign data_last_o = data_last_q;
  assign data_next_o = {data_half, first_data_q};
  assign edge_next_o = {edge_half, first_edge_q};

endmodule
