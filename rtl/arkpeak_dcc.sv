// Duty-cycle loop. Each chop phase is searched on its own, one code step per comparator
// decision, until it has reversed four times and dithers between two codes, the lower of which
// is that phase's trip code. The code loaded is the mean of the two trip codes, which cancels
// the comparator offset, moved by a fixed term for the bend of the adjuster's curve. The loop
// fails after dcc_max_steps decisions in one phase or eight in a row against code 0 or 63.

module arkpeak_dcc
  import arkpeak_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       clear_i,
  input  logic       run_i,
  input  logic       manual_i,
  input  logic [5:0] reg_code_i,
  input  logic [7:0] settle_i,
  input  logic [7:0] max_steps_i,
  input  logic       dcc_out_i,
  output logic [5:0] code_o,
  output logic       chop_o,
  output logic       strobe_o,
  output logic       finish_o,
  output logic       done_o,
  output logic       fail_o,
  output logic       result_valid_o,
  output logic [5:0] result_o
);

  typedef enum logic [1:0] {
    DccIdle   = 2'd0,
    DccSettle = 2'd1,
    DccStrobe = 2'd2,
    DccDecide = 2'd3
  } dcc_state_e;

  dcc_state_e state_q;
  logic [5:0] code_q;
  logic       chop_q, strobe_q;
  logic [7:0] count_q;
  logic [7:0] steps_q;
  logic [3:0] pushes_q;
  logic [2:0] reversals_q;
  logic [7:0] sum_q, first_sum_q;
  logic       have_dir_q, up_q;
  logic       done_q, fail_q, finish_q;

  logic        dcc_out_sync, high, up, reversal, at_rail, phase_complete;
  logic [7:0]  steps_d, sum_d;
  logic [3:0]  pushes_d;
  logic [8:0]  total;
  logic [5:0]  spread;
  logic [11:0] spread_squared;
  logic signed [7:0]  centre;
  logic signed [23:0] bend;
  // target lies in 2 to 506 for any two sums, so bits 8:3 alone carry the code
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [10:0] target;
  /* verilator lint_on UNUSEDSIGNAL */

  arkpeak_sync u_dcc_out_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (dcc_out_i),
    .q_o    (dcc_out_sync)
  );

  // decision
  assign high           = dcc_out_sync ^ chop_q;
  assign up             = !high;
  assign reversal       = have_dir_q && (up != up_q);
  assign at_rail        = up ? (code_q == DccCodeMax) : (code_q == 6'd0);
  assign steps_d        = steps_q + 8'd1;
  assign pushes_d       = at_rail ? pushes_q + 4'd1 : 4'd0;
  assign sum_d          = reversal ? sum_q + {2'b00, code_q} : sum_q;
  assign phase_complete = reversal && (reversals_q == 3'd3);
  assign total          = {1'b0, first_sum_q} + {1'b0, sum_d};

  // result
  // A phase's four reversal codes sum to 4k + 2 for the pair k, k + 1, so total is
  // 4 (kL + kH + 1) and target counts eighths of a code. The 2 added to it sends ties to the
  // lower code, because the detector reads a little high at every corner (0.05 to 0.10 % on
  // the transistors), which puts the balanced code just above the one that reads low.
  //
  // The adjuster's step grows away from code 32, to about 1.2 times the middle step 27 codes
  // out at every corner, so the duty midpoint of two distant trip codes lies beyond their code
  // mean, on the far side from 32. The bend term adds 9/32768 (kL + kH + 1 - 64) (kH - kL)^2
  // eighths, a cubic fit of the adjuster's curve. With the trip codes up to 10 apart it is too
  // small to move the loaded code.
  assign spread         = sum_d[7:2] > first_sum_q[7:2] ? sum_d[7:2] - first_sum_q[7:2]
                                                        : first_sum_q[7:2] - sum_d[7:2];
  assign spread_squared = {6'd0, spread} * {6'd0, spread};
  assign centre         = $signed({1'b0, total[8:2]}) - 8'sd64;
  assign bend           = 24'(centre) * $signed({12'd0, spread_squared}) * 24'sd9;
  assign target         = $signed({2'b00, total}) + 11'sd2 + 11'(bend >>> 15);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= DccIdle;
      code_q         <= DccCodeReset;
      chop_q         <= 1'b0;
      strobe_q       <= 1'b0;
      count_q        <= '0;
      steps_q        <= '0;
      pushes_q       <= '0;
      reversals_q    <= '0;
      sum_q          <= '0;
      first_sum_q    <= '0;
      have_dir_q     <= 1'b0;
      up_q           <= 1'b0;
      done_q         <= 1'b0;
      fail_q         <= 1'b0;
      finish_q       <= 1'b0;
    end else begin
      finish_q <= 1'b0;

      if (clear_i) begin
        state_q  <= DccIdle;
        chop_q   <= 1'b0;
        strobe_q <= 1'b0;
        done_q   <= 1'b0;
        fail_q   <= 1'b0;
        code_q   <= reg_code_i;
      end else begin
        case (state_q)
          DccIdle: begin
            code_q <= reg_code_i;
            if (run_i && manual_i) begin
              finish_q <= 1'b1;
            end else if (run_i) begin
              state_q     <= DccSettle;
              code_q      <= DccCodeReset;
              chop_q      <= 1'b0;
              count_q     <= settle_i;
              steps_q     <= '0;
              pushes_q    <= '0;
              reversals_q <= '0;
              sum_q       <= '0;
              have_dir_q  <= 1'b0;
            end
          end

          // strobe rises settle cycles after the code or chop changed, at least one
          DccSettle: begin
            if (count_q <= 8'd1) begin
              state_q  <= DccStrobe;
              strobe_q <= 1'b1;
              count_q  <= 8'd1;
            end else begin
              count_q <= count_q - 8'd1;
            end
          end

          // The strobe stays high for two cycles. The decision is the synchronised dcc_out
          // taken one cycle after the strobe rose, so the comparator has 10 ns to resolve
          // and a comparator that resets on the falling strobe is never sampled.
          DccStrobe: begin
            if (count_q == 8'd0) begin
              state_q  <= DccDecide;
              strobe_q <= 1'b0;
            end else begin
              count_q <= count_q - 8'd1;
            end
          end

          DccDecide: begin
            count_q <= settle_i;
            if (phase_complete && !chop_q) begin
              state_q     <= DccSettle;
              chop_q      <= 1'b1;
              first_sum_q <= sum_d;
              steps_q     <= '0;
              pushes_q    <= '0;
              reversals_q <= '0;
              sum_q       <= '0;
              have_dir_q  <= 1'b0;
            end else if (phase_complete) begin
              state_q  <= DccIdle;
              chop_q   <= 1'b0;
              done_q   <= 1'b1;
              finish_q <= 1'b1;
              code_q   <= target[8:3];
            end else if (steps_d >= max_steps_i || pushes_d >= 4'd8) begin
              state_q <= DccIdle;
              chop_q  <= 1'b0;
              fail_q  <= 1'b1;
              code_q  <= reg_code_i;
            end else begin
              state_q     <= DccSettle;
              steps_q     <= steps_d;
              pushes_q    <= pushes_d;
              reversals_q <= reversals_q + {2'b00, reversal};
              sum_q       <= sum_d;
              have_dir_q  <= 1'b1;
              up_q        <= up;
              if (!at_rail) begin
                code_q <= up ? code_q + 6'd1 : code_q - 6'd1;
              end
            end
          end

          default: state_q <= DccIdle;
        endcase
      end
    end
  end

  assign code_o         = code_q;
  assign chop_o         = chop_q;
  assign strobe_o       = strobe_q;
  assign finish_o       = finish_q;
  assign done_o         = done_q;
  assign fail_o         = fail_q;
  // written into DCC.code on the same edge that loads it, so the code never steps back
  assign result_valid_o = state_q == DccDecide && phase_complete && chop_q;
  assign result_o       = target[8:3];

endmodule
