// Register block on the word clock.
module rx_regs (
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic        word_en_i,

  // Bus
  input  logic [3:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  output logic [15:0] reg_rdata_o,

  // Status
  input  logic [3:0]  state_i,
  input  logic        lock_i,
  input  logic        fail_i,
  input  logic        long_i,
  input  logic        sync_i,
  input  logic [5:0]  code_i,
  input  logic [6:0]  margin_long_i,
  input  logic [6:0]  margin_short_i,
  input  logic [15:0] error_count_i,
  input  logic [15:0] freq_i,

  // Control
  output logic        restart_o,
  output logic        clear_count_o,
  output logic        prbs31_o,
  output logic        force_setting_o,
  output logic        forced_long_o,
  output logic        force_code_o,
  output logic [5:0]  force_value_o,
  output logic        generator_o,
  output logic        user_data_o
);

  // ADDRESSES
  localparam logic [3:0] AddrStatus    = 4'h0;
  localparam logic [3:0] AddrMargins   = 4'h1;
  localparam logic [3:0] AddrErrors    = 4'h2;
  localparam logic [3:0] AddrControl   = 4'h3;
  localparam logic [3:0] AddrForceCode = 4'h4;
  localparam logic [3:0] AddrFrequency = 4'h5;

  logic [5:0]  control_q, control_d;  // CONTROL bits 6 to 1
  logic [5:0]  force_value_q, force_value_d;
  logic        restart_q, restart_d;
  logic        clear_count_q, clear_count_d;
  logic [15:0] rdata_q, rdata_d;
  logic [15:0] read_value;
  logic        unused_wdata;

  // WRITES
  always_comb begin
    control_d     = control_q;
    force_value_d = force_value_q;
    restart_d     = 1'b0;
    clear_count_d = 1'b0;
    if (reg_we_i) begin
      unique case (reg_addr_i)
        // A restart leaves the other bits as they are.
        AddrControl: begin
          restart_d = reg_wdata_i[0];
          if (!reg_wdata_i[0]) begin
            control_d = reg_wdata_i[6:1];
          end
        end
        AddrForceCode: force_value_d = reg_wdata_i[5:0];
        AddrErrors:    clear_count_d = 1'b1;
        default: ;
      endcase
    end
  end

  // No register has bits above 6.
  assign unused_wdata = ^reg_wdata_i[15:7];

  // READS
  always_comb begin
    unique case (reg_addr_i)
      AddrStatus:    read_value = {2'b00, code_i, sync_i, long_i, fail_i, lock_i, state_i};
      AddrMargins:   read_value = {1'b0, margin_short_i, 1'b0, margin_long_i};
      AddrErrors:    read_value = error_count_i;
      AddrControl:   read_value = {9'd0, control_q, 1'b0};
      AddrForceCode: read_value = {10'd0, force_value_q};
      AddrFrequency: read_value = freq_i;
      default:       read_value = '0;
    endcase
    rdata_d = reg_re_i ? read_value : rdata_q;
  end

  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q     <= '0;
      force_value_q <= '0;
      restart_q     <= 1'b0;
      clear_count_q <= 1'b0;
      rdata_q       <= '0;
    end else if (word_en_i) begin
      control_q     <= control_d;
      force_value_q <= force_value_d;
      restart_q     <= restart_d;
      clear_count_q <= clear_count_d;
      rdata_q       <= rdata_d;
    end
  end

  assign reg_rdata_o     = rdata_q;
  assign restart_o       = restart_q;
  assign clear_count_o   = clear_count_q;
  assign prbs31_o        = control_q[0];
  assign force_setting_o = control_q[1];
  assign forced_long_o   = control_q[2];
  assign force_code_o    = control_q[3];
  assign force_value_o   = force_value_q;
  assign generator_o     = control_q[4];
  assign user_data_o     = control_q[5];

endmodule
