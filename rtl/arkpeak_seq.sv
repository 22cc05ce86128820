// Bring-up sequencer. A start goes through RESET, BIAS (bias_settle cycles), CLOCK (four
// req/ack round trips to the clk2g side), DCC (the duty-cycle loop), TAPS (codes loaded,
// driver on) and, with CTRL.train set, TRAIN, before READY. A fault state turns the driver
// off and holds every code until the next start.

module arkpeak_seq
  import arkpeak_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        start_i,
  input  logic        train_i,
  input  logic [1:0]  data_select_i,
  input  logic [7:0]  bias_settle_i,
  input  logic        taps_written_i,

  // req/ack handshake to clk2g
  output logic        hs_clear_o,
  output logic        hs_send_o,
  input  logic        hs_busy_i,
  input  logic        hs_done_i,
  input  logic [1:0]  hs_sent_i,

  // duty-cycle loop and training
  output logic        clear_o,
  output logic        dcc_run_o,
  input  logic        dcc_finish_i,
  input  logic        dcc_fail_i,
  output logic        taps_load_o,
  output logic        train_run_o,
  output logic        train_refuse_o,
  input  logic        train_finish_i,
  input  logic        train_timeout_i,

  output logic        bias_en_o,
  output logic        div_rst_o,
  output logic        driver_on_o,
  output seq_state_e  state_o,
  output fault_e      fault_o
);

  // cycles allowed for each clock round trip, a few cfg_clk periods being the norm
  localparam logic [7:0] ClockTimeout = 8'd64;
  localparam logic [7:0] ResetCycles  = 8'd4;

  seq_state_e state_q, state_d;
  logic       entry_q, go_q;
  logic [7:0] count_q;
  logic [2:0] trips_q;
  logic       bias_en_q, div_rst_q, driver_on_q;
  logic       clock_up;

  // next state
  always_comb begin
    state_d = state_q;
    if (start_i) begin
      state_d = StReset;
    end else begin
      case (state_q)
        StReset: if (go_q && count_q >= ResetCycles) state_d = StBias;
        StBias:  if (count_q >= bias_settle_i) state_d = StClock;
        StClock: begin
          if (hs_done_i && trips_q == 3'd3) begin
            state_d = StDcc;
          end else if (count_q >= ClockTimeout) begin
            state_d = StFaultClock;
          end
        end
        StDcc: begin
          if (dcc_fail_i) begin
            state_d = StFaultDcc;
          end else if (dcc_finish_i) begin
            state_d = StTaps;
          end
        end
        StTaps: begin
          if (train_i && data_select_i == SelPrbs7) begin
            state_d = StTrain;
          end else begin
            state_d = StReady;
          end
        end
        StTrain: begin
          if (train_timeout_i) begin
            state_d = StFaultTrain;
          end else if (train_finish_i) begin
            state_d = StReady;
          end
        end
        StReady, StFaultClock, StFaultDcc, StFaultTrain: ;
        default: state_d = StReset;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StReset;
      entry_q     <= 1'b1;
      go_q        <= 1'b0;
      count_q     <= '0;
      trips_q     <= '0;
      bias_en_q   <= 1'b0;
      div_rst_q   <= 1'b1;
      driver_on_q <= 1'b0;
    end else begin
      state_q <= state_d;
      entry_q <= state_d != state_q || start_i;

      if (start_i) begin
        go_q <= 1'b1;
      end else if (state_q == StReset && state_d != StReset) begin
        go_q <= 1'b0;
      end

      // a round trip restarts the clock time-out
      if (state_d != state_q || start_i || (state_q == StClock && hs_done_i)) begin
        count_q <= '0;
      end else if (count_q != 8'hff) begin
        count_q <= count_q + 8'd1;
      end

      if (state_q != StClock) begin
        trips_q <= '0;
      end else if (hs_done_i) begin
        trips_q <= trips_q + 3'd1;
      end

      bias_en_q   <= state_d != StReset;
      div_rst_q   <= state_d == StReset || state_d == StBias;
      driver_on_q <= state_d == StTaps || state_d == StTrain || state_d == StReady;
    end
  end

  assign clock_up = state_q == StDcc || state_q == StTaps || state_q == StTrain ||
                    state_q == StReady || state_q == StFaultDcc || state_q == StFaultTrain;

  // handshake: four round trips in CLOCK, then one whenever data_select changes
  assign hs_clear_o = state_q == StReset;
  assign hs_send_o  = !hs_busy_i && (state_q == StClock ||
                                     (clock_up && data_select_i != hs_sent_i));

  assign clear_o        = state_q == StReset;
  assign dcc_run_o      = state_q == StDcc && entry_q;
  assign taps_load_o    = state_q == StTaps || (state_q == StReady && taps_written_i);
  assign train_run_o    = state_q == StTrain && entry_q;
  assign train_refuse_o = state_q == StTaps && train_i && data_select_i != SelPrbs7;

  assign bias_en_o   = bias_en_q;
  assign div_rst_o   = div_rst_q;
  assign driver_on_o = driver_on_q;
  assign state_o     = state_q;

  always_comb begin
    case (state_q)
      StFaultClock: fault_o = FaultClock;
      StFaultDcc:   fault_o = FaultDcc;
      StFaultTrain: fault_o = FaultTrain;
      default:      fault_o = FaultNone;
    endcase
  end

endmodule
