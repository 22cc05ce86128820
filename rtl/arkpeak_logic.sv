// Arkpeak transmitter logic. The cfg_clk side holds the registers, the bring-up sequencer,
// the duty-cycle loop and the tap training; the clk2g side holds the pattern generators and
// the 32:8 serialiser. The only crossings are the req/ack handshake with its data_select
// bundle, the clk2g reset release, and two-flop synchronisers on dcc_out and train_ack.

module arkpeak_logic
  import arkpeak_pkg::*;
(
  input  logic        cfg_clk_i,
  input  logic        rst_ni,

  // cfg bus
  input  logic        cfg_valid_i,
  input  logic        cfg_write_i,
  input  logic [3:0]  cfg_addr_i,
  input  logic [31:0] cfg_wdata_i,
  output logic [31:0] cfg_rdata_o,

  // analog controls
  output logic        bias_en_o,
  output logic        div_rst_o,
  output logic [5:0]  dcc_code_o,
  output logic        dcc_chop_o,
  output logic        dcc_strobe_o,
  input  logic        dcc_out_i,
  output logic [3:0]  tap_pre_o,
  output logic [5:0]  tap_main_o,
  output logic [4:0]  tap_post_o,
  output logic        ready_o,

  // link partner
  output logic        train_req_o,
  input  logic        train_ack_i,
  input  logic [7:0]  fom_i,

  // clk2g domain
  input  logic        clk2g_i,
  input  logic [31:0] word_i,
  output logic        word_clk_o,
  output logic [7:0]  d8_o
);

  logic        start, tx_enable, dcc_manual, train, taps_written;
  logic [1:0]  data_select, select_2g, hs_sent;
  logic [3:0]  taps_pre, code_pre, best_pre;
  logic [5:0]  taps_main, code_main, best_main;
  logic [4:0]  taps_post, code_post, best_post;
  logic [7:0]  best_fom;
  logic [5:0]  dcc_reg_code, dcc_code, dcc_result;
  logic [7:0]  dcc_settle, bias_settle, dcc_max_steps;
  logic [7:0]  train_max_steps, train_floor;
  logic [15:0] train_timeout;
  logic        dcc_result_valid, dcc_finish, dcc_done, dcc_fail, dcc_run;
  logic        train_run, train_refuse, train_finish, train_timeout_hit, train_done, train_fail;
  logic        taps_load, clear, driver_on, div_rst;
  logic        hs_clear, hs_send, hs_busy, hs_done;
  logic        rst2g_src_n, rst2g_n;
  seq_state_e  state;
  fault_e      fault;
  logic [3:0]  tap_pre_q;
  logic [5:0]  tap_main_q;
  logic [4:0]  tap_post_q;
  logic        ready_q;

  arkpeak_regs u_regs (
    .clk_i              (cfg_clk_i),
    .rst_ni             (rst_ni),
    .cfg_valid_i        (cfg_valid_i),
    .cfg_write_i        (cfg_write_i),
    .cfg_addr_i         (cfg_addr_i),
    .cfg_wdata_i        (cfg_wdata_i),
    .cfg_rdata_o        (cfg_rdata_o),
    .start_o            (start),
    .tx_enable_o        (tx_enable),
    .data_select_o      (data_select),
    .dcc_manual_o       (dcc_manual),
    .train_o            (train),
    .taps_pre_o         (taps_pre),
    .taps_main_o        (taps_main),
    .taps_post_o        (taps_post),
    .taps_written_o     (taps_written),
    .dcc_code_o         (dcc_reg_code),
    .dcc_settle_o       (dcc_settle),
    .bias_settle_o      (bias_settle),
    .dcc_max_steps_o    (dcc_max_steps),
    .dcc_result_valid_i (dcc_result_valid),
    .dcc_result_i       (dcc_result),
    .train_max_steps_o  (train_max_steps),
    .train_floor_o      (train_floor),
    .train_timeout_o    (train_timeout),
    .state_i            (state),
    .fault_i            (fault),
    .dcc_done_i         (dcc_done),
    .dcc_fail_i         (dcc_fail),
    .train_done_i       (train_done),
    .train_fail_i       (train_fail),
    .code_pre_i         (code_pre),
    .code_main_i        (code_main),
    .code_post_i        (code_post),
    .code_dcc_i         (dcc_code),
    .best_pre_i         (best_pre),
    .best_main_i        (best_main),
    .best_post_i        (best_post),
    .best_fom_i         (best_fom)
  );

  arkpeak_seq u_seq (
    .clk_i           (cfg_clk_i),
    .rst_ni          (rst_ni),
    .start_i         (start),
    .train_i         (train),
    .data_select_i   (data_select),
    .bias_settle_i   (bias_settle),
    .taps_written_i  (taps_written),
    .hs_clear_o      (hs_clear),
    .hs_send_o       (hs_send),
    .hs_busy_i       (hs_busy),
    .hs_done_i       (hs_done),
    .hs_sent_i       (hs_sent),
    .clear_o         (clear),
    .dcc_run_o       (dcc_run),
    .dcc_finish_i    (dcc_finish),
    .dcc_fail_i      (dcc_fail),
    .taps_load_o     (taps_load),
    .train_run_o     (train_run),
    .train_refuse_o  (train_refuse),
    .train_finish_i  (train_finish),
    .train_timeout_i (train_timeout_hit),
    .bias_en_o       (bias_en_o),
    .div_rst_o       (div_rst),
    .driver_on_o     (driver_on),
    .state_o         (state),
    .fault_o         (fault)
  );

  arkpeak_dcc u_dcc (
    .clk_i          (cfg_clk_i),
    .rst_ni         (rst_ni),
    .clear_i        (clear),
    .run_i          (dcc_run),
    .manual_i       (dcc_manual),
    .reg_code_i     (dcc_reg_code),
    .settle_i       (dcc_settle),
    .max_steps_i    (dcc_max_steps),
    .dcc_out_i      (dcc_out_i),
    .code_o         (dcc_code),
    .chop_o         (dcc_chop_o),
    .strobe_o       (dcc_strobe_o),
    .finish_o       (dcc_finish),
    .done_o         (dcc_done),
    .fail_o         (dcc_fail),
    .result_valid_o (dcc_result_valid),
    .result_o       (dcc_result)
  );

  assign dcc_code_o = dcc_code;

  arkpeak_train u_train (
    .clk_i       (cfg_clk_i),
    .rst_ni      (rst_ni),
    .clear_i     (clear),
    .load_i      (taps_load),
    .load_pre_i  (taps_pre),
    .load_main_i (taps_main),
    .load_post_i (taps_post),
    .run_i       (train_run),
    .refuse_i    (train_refuse),
    .max_steps_i (train_max_steps),
    .floor_i     (train_floor),
    .timeout_i   (train_timeout),
    .train_ack_i (train_ack_i),
    .fom_i       (fom_i),
    .train_req_o (train_req_o),
    .pre_o       (code_pre),
    .main_o      (code_main),
    .post_o      (code_post),
    .best_pre_o  (best_pre),
    .best_main_o (best_main),
    .best_post_o (best_post),
    .best_fom_o  (best_fom),
    .finish_o    (train_finish),
    .timeout_o   (train_timeout_hit),
    .done_o      (train_done),
    .fail_o      (train_fail)
  );

  // tap DAC codes, zero while the driver is off
  always_ff @(posedge cfg_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tap_pre_q  <= '0;
      tap_main_q <= '0;
      tap_post_q <= '0;
      ready_q    <= 1'b0;
    end else begin
      tap_pre_q  <= driver_on && tx_enable ? code_pre : '0;
      tap_main_q <= driver_on && tx_enable ? code_main : '0;
      tap_post_q <= driver_on && tx_enable ? code_post : '0;
      ready_q    <= state == StReady;
    end
  end

  assign tap_pre_o  = tap_pre_q;
  assign tap_main_o = tap_main_q;
  assign tap_post_o = tap_post_q;
  assign ready_o    = ready_q;
  assign div_rst_o  = div_rst;

  // clk2g reset: asserted at once by rst_ni or div_rst, released on clk2g, because clk2g
  // does not run while the divider is held in reset
  assign rst2g_src_n = rst_ni && !div_rst;

  arkpeak_rst_sync u_rst2g (
    .clk_i  (clk2g_i),
    .rst_ni (rst2g_src_n),
    .rst_no (rst2g_n)
  );

  arkpeak_reqack #(.Width(2)) u_select (
    .clk_i    (cfg_clk_i),
    .rst_ni   (rst_ni),
    .clear_i  (hs_clear),
    .send_i   (hs_send),
    .data_i   (data_select),
    .busy_o   (hs_busy),
    .done_o   (hs_done),
    .sent_o   (hs_sent),
    .clk2g_i  (clk2g_i),
    .rst2g_ni (rst2g_n),
    .data_o   (select_2g)
  );

  arkpeak_serial u_serial (
    .clk2g_i    (clk2g_i),
    .rst2g_ni   (rst2g_n),
    .select_i   (select_2g),
    .word_i     (word_i),
    .word_clk_o (word_clk_o),
    .d8_o       (d8_o)
  );

endmodule
