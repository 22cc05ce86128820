// Testbench wrapper for arkpeak_logic: clocks, divider stand-in and the unknown-output monitor

`timescale 1ps / 1ps

module logic_tb_top;

  localparam int unsigned CfgHalfPs  = 5000;
  localparam int unsigned Clk2gHalfPs = 250;
  localparam int unsigned OutputBits = 69;

  // driven from cocotb
  logic        rst_ni = 1'b1;
  logic        cfg_valid = 1'b0;
  logic        cfg_write = 1'b0;
  logic [3:0]  cfg_addr = '0;
  logic [31:0] cfg_wdata = '0;
  logic        dcc_out = 1'b0;
  logic        train_ack = 1'b0;
  logic [7:0]  fom = '0;
  logic [31:0] word = '0;
  logic [1:0]  clk2g_mode = 2'd0;  // 0 runs behind the divider reset, 1 held low, 2 held high
  int unsigned clk2g_offset_ps = 0;
  int unsigned divider_delay = 0;  // clk2g cycles from the divider release to the first edge
  logic        realign = 1'b0;
  logic        check_enable = 1'b0;
  logic        check_clear = 1'b0;

  logic        cfg_clk = 1'b0;
  logic        clk2g_free = 1'b0;
  logic        clk2g_enable = 1'b0;
  logic        clk2g;
  logic        realign_seen = 1'b0;
  int unsigned start_count = 0;

  logic [31:0] cfg_rdata;
  logic        bias_en, div_rst, dcc_chop, dcc_strobe, ready, train_req, word_clk;
  logic [5:0]  dcc_code;
  logic [3:0]  tap_pre;
  logic [5:0]  tap_main;
  logic [4:0]  tap_post;
  logic [7:0]  d8;

  // cfg_clk at 100 MHz
  always #(CfgHalfPs) cfg_clk = ~cfg_clk;

  // clk2g at 2 GHz, exactly 20 periods a cfg_clk period, rising clk2g_offset_ps after a
  // cfg_clk rising edge once realigned
  always begin
    if (realign !== realign_seen) begin
      realign_seen = realign;
      @(posedge cfg_clk);
      #(clk2g_offset_ps);
    end
    clk2g_free = 1'b1;
    #(Clk2gHalfPs);
    clk2g_free = 1'b0;
    #(Clk2gHalfPs);
  end

  // The divider stops clk2g at once on div_rst and restarts divider_delay cycles after the
  // release. The enable moves only while clk2g_free is low, so no runt pulse is made.
  always @(negedge clk2g_free or posedge div_rst) begin
    if (div_rst !== 1'b0) begin
      clk2g_enable <= 1'b0;
      start_count  <= 0;
    end else if (clk2g_mode != 2'd0) begin
      clk2g_enable <= 1'b0;
    end else if (start_count < divider_delay) begin
      start_count <= start_count + 1;
    end else begin
      clk2g_enable <= 1'b1;
    end
  end

  assign clk2g = clk2g_mode == 2'd2 ? 1'b1 : clk2g_free & clk2g_enable;

  arkpeak_logic u_logic (
    .cfg_clk_i    (cfg_clk),
    .rst_ni       (rst_ni),
    .cfg_valid_i  (cfg_valid),
    .cfg_write_i  (cfg_write),
    .cfg_addr_i   (cfg_addr),
    .cfg_wdata_i  (cfg_wdata),
    .cfg_rdata_o  (cfg_rdata),
    .bias_en_o    (bias_en),
    .div_rst_o    (div_rst),
    .dcc_code_o   (dcc_code),
    .dcc_chop_o   (dcc_chop),
    .dcc_strobe_o (dcc_strobe),
    .dcc_out_i    (dcc_out),
    .tap_pre_o    (tap_pre),
    .tap_main_o   (tap_main),
    .tap_post_o   (tap_post),
    .ready_o      (ready),
    .train_req_o  (train_req),
    .train_ack_i  (train_ack),
    .fom_i        (fom),
    .clk2g_i      (clk2g),
    .word_i       (word),
    .word_clk_o   (word_clk),
    .d8_o         (d8)
  );

  // unknown-output monitor, one sticky flag an output bit
  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] unknown_seen = '0;

  assign outputs = {cfg_rdata, bias_en, div_rst, dcc_code, dcc_chop, dcc_strobe, tap_pre,
                    tap_main, tap_post, ready, train_req, word_clk, d8};

  always @(posedge check_clear) unknown_seen = '0;

  always @(outputs or posedge cfg_clk or posedge clk2g or posedge check_enable) begin
    if (check_enable === 1'b1) begin
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_seen[i] = 1'b1;
      end
    end
  end

endmodule
