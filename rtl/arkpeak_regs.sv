// Register block on the cfg bus. A write takes one cycle, and read data is registered, so
// it is valid the cycle after the read. A TAPS write above 63 units is refused: the old
// codes stay and taps_invalid is set until the next accepted write.

module arkpeak_regs
  import arkpeak_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  // cfg bus
  input  logic        cfg_valid_i,
  input  logic        cfg_write_i,
  input  logic [3:0]  cfg_addr_i,
  input  logic [31:0] cfg_wdata_i,
  output logic [31:0] cfg_rdata_o,

  // CTRL
  output logic        start_o,
  output logic        tx_enable_o,
  output logic [1:0]  data_select_o,
  output logic        dcc_manual_o,
  output logic        train_o,

  // TAPS
  output logic [3:0]  taps_pre_o,
  output logic [5:0]  taps_main_o,
  output logic [4:0]  taps_post_o,
  output logic        taps_written_o,

  // DCC and TIMEOUT
  output logic [5:0]  dcc_code_o,
  output logic [7:0]  dcc_settle_o,
  output logic [7:0]  bias_settle_o,
  output logic [7:0]  dcc_max_steps_o,
  input  logic        dcc_result_valid_i,
  input  logic [5:0]  dcc_result_i,

  // TRAIN
  output logic [7:0]  train_max_steps_o,
  output logic [7:0]  train_floor_o,
  output logic [15:0] train_timeout_o,

  // STATUS, CODES and BEST
  input  seq_state_e  state_i,
  input  fault_e      fault_i,
  input  logic        dcc_done_i,
  input  logic        dcc_fail_i,
  input  logic        train_done_i,
  input  logic        train_fail_i,
  input  logic [3:0]  code_pre_i,
  input  logic [5:0]  code_main_i,
  input  logic [4:0]  code_post_i,
  input  logic [5:0]  code_dcc_i,
  input  logic [3:0]  best_pre_i,
  input  logic [5:0]  best_main_i,
  input  logic [4:0]  best_post_i,
  input  logic [7:0]  best_fom_i
);

  logic        start_q, tx_enable_q, dcc_manual_q, train_q;
  logic [1:0]  data_select_q;
  logic [3:0]  pre_q;
  logic [5:0]  main_q;
  logic [4:0]  post_q;
  logic        taps_invalid_q, taps_written_q;
  logic [5:0]  dcc_code_q;
  logic [7:0]  dcc_settle_q, bias_settle_q, dcc_max_steps_q;
  logic [7:0]  train_max_steps_q, train_floor_q;
  logic [15:0] train_timeout_q;
  logic [31:0] rdata_q, rdata;

  logic        write, read;
  logic [6:0]  taps_sum;

  assign write    = cfg_valid_i && cfg_write_i;
  assign read     = cfg_valid_i && !cfg_write_i;
  assign taps_sum = 7'(cfg_wdata_i[3:0]) + 7'(cfg_wdata_i[13:8]) + 7'(cfg_wdata_i[20:16]);

  // writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q           <= 1'b0;
      tx_enable_q       <= 1'b1;
      data_select_q     <= SelPrbs7;
      dcc_manual_q      <= 1'b0;
      train_q           <= 1'b0;
      pre_q             <= TapsPreReset;
      main_q            <= TapsMainReset;
      post_q            <= TapsPostReset;
      taps_invalid_q    <= 1'b0;
      taps_written_q    <= 1'b0;
      dcc_settle_q      <= DccSettleReset;
      bias_settle_q     <= BiasSettleReset;
      dcc_max_steps_q   <= DccMaxStepsReset;
      train_max_steps_q <= TrainMaxStepsReset;
      train_floor_q     <= TrainFloorReset;
      train_timeout_q   <= TrainTimeoutReset;
    end else begin
      start_q        <= 1'b0;
      taps_written_q <= 1'b0;

      if (write) begin
        case (cfg_addr_i)
          AddrCtrl: begin
            start_q       <= cfg_wdata_i[0];
            tx_enable_q   <= cfg_wdata_i[1];
            data_select_q <= cfg_wdata_i[3:2];
            dcc_manual_q  <= cfg_wdata_i[4];
            train_q       <= cfg_wdata_i[5];
          end
          AddrTaps: begin
            if (taps_sum <= 7'(TapUnits)) begin
              pre_q          <= cfg_wdata_i[3:0];
              main_q         <= cfg_wdata_i[13:8];
              post_q         <= cfg_wdata_i[20:16];
              taps_invalid_q <= 1'b0;
              taps_written_q <= 1'b1;
            end else begin
              taps_invalid_q <= 1'b1;
            end
          end
          AddrDcc: begin
            dcc_settle_q <= cfg_wdata_i[15:8];
          end
          AddrTimeout: begin
            bias_settle_q   <= cfg_wdata_i[7:0];
            dcc_max_steps_q <= cfg_wdata_i[15:8];
          end
          AddrTrain: begin
            train_max_steps_q <= cfg_wdata_i[7:0];
            train_floor_q     <= cfg_wdata_i[15:8];
            train_timeout_q   <= cfg_wdata_i[31:16];
          end
          default: ;
        endcase
      end
    end
  end

  // DCC.code takes the loop result over a write in the same cycle
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      dcc_code_q <= DccCodeReset;
    end else if (dcc_result_valid_i) begin
      dcc_code_q <= dcc_result_i;
    end else if (write && cfg_addr_i == AddrDcc) begin
      dcc_code_q <= cfg_wdata_i[5:0];
    end
  end

  // reads
  always_comb begin
    rdata = '0;
    case (cfg_addr_i)
      AddrCtrl: begin
        rdata[1]   = tx_enable_q;
        rdata[3:2] = data_select_q;
        rdata[4]   = dcc_manual_q;
        rdata[5]   = train_q;
      end
      AddrTaps: begin
        rdata[3:0]   = pre_q;
        rdata[13:8]  = main_q;
        rdata[20:16] = post_q;
      end
      AddrDcc: begin
        rdata[5:0]  = dcc_code_q;
        rdata[15:8] = dcc_settle_q;
      end
      AddrTimeout: begin
        rdata[7:0]  = bias_settle_q;
        rdata[15:8] = dcc_max_steps_q;
      end
      AddrTrain: begin
        rdata[7:0]   = train_max_steps_q;
        rdata[15:8]  = train_floor_q;
        rdata[31:16] = train_timeout_q;
      end
      AddrStatus: begin
        rdata[3:0] = state_i;
        rdata[4]   = state_i == StReady;
        rdata[6:5] = fault_i;
        rdata[8]   = dcc_done_i;
        rdata[9]   = dcc_fail_i;
        rdata[10]  = taps_invalid_q;
        rdata[11]  = train_done_i;
        rdata[12]  = train_fail_i;
      end
      AddrCodes: begin
        rdata[3:0]   = code_pre_i;
        rdata[13:8]  = code_main_i;
        rdata[20:16] = code_post_i;
        rdata[29:24] = code_dcc_i;
      end
      AddrBest: begin
        rdata[3:0]   = best_pre_i;
        rdata[13:8]  = best_main_i;
        rdata[20:16] = best_post_i;
        rdata[31:24] = best_fom_i;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else if (read) begin
      rdata_q <= rdata;
    end
  end

  assign cfg_rdata_o       = rdata_q;
  assign start_o           = start_q;
  assign tx_enable_o       = tx_enable_q;
  assign data_select_o     = data_select_q;
  assign dcc_manual_o      = dcc_manual_q;
  assign train_o           = train_q;
  assign taps_pre_o        = pre_q;
  assign taps_main_o       = main_q;
  assign taps_post_o       = post_q;
  assign taps_written_o    = taps_written_q;
  assign dcc_code_o        = dcc_code_q;
  assign dcc_settle_o      = dcc_settle_q;
  assign bias_settle_o     = bias_settle_q;
  assign dcc_max_steps_o   = dcc_max_steps_q;
  assign train_max_steps_o = train_max_steps_q;
  assign train_floor_o     = train_floor_q;
  assign train_timeout_o   = train_timeout_q;

endmodule
