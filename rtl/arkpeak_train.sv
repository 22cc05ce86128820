// Tap training against the link partner's eye figure, and the tap codes loaded in the DACs.
// Codes stay at 63 units (main = 63 - pre - post). Each proposal moves post, pre or both by one,
// in the order post +1, post -1, pre +1, pre -1, then pre -1 with post +1 and pre +1 with
// post -1, loads the codes and toggles train_req. The diagonal pair keeps main, and follows the
// eye's ridge where no single-field move gains a fom step. The partner puts its figure on fom
// and then toggles train_ack; only the ack is synchronised, and fom is taken once the toggle has
// arrived. A proposal at least one fom step above the best so far is kept, anything else is
// reverted, and six proposals in a row with nothing kept end the training.

module arkpeak_train
  import arkpeak_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        load_i,
  input  logic [3:0]  load_pre_i,
  input  logic [5:0]  load_main_i,
  input  logic [4:0]  load_post_i,
  input  logic        run_i,
  input  logic        refuse_i,
  input  logic [7:0]  max_steps_i,
  input  logic [7:0]  floor_i,
  input  logic [15:0] timeout_i,
  input  logic        train_ack_i,
  input  logic [7:0]  fom_i,
  output logic        train_req_o,
  output logic [3:0]  pre_o,
  output logic [5:0]  main_o,
  output logic [4:0]  post_o,
  output logic [3:0]  best_pre_o,
  output logic [5:0]  best_main_o,
  output logic [4:0]  best_post_o,
  output logic [7:0]  best_fom_o,
  output logic        finish_o,
  output logic        timeout_o,
  output logic        done_o,
  output logic        fail_o
);

  typedef enum logic [2:0] {
    TrIdle    = 3'd0,
    TrLink    = 3'd1,
    TrLoad    = 3'd2,
    TrPropose = 3'd3,
    TrWait    = 3'd4,
    TrJudge   = 3'd5,
    TrNext    = 3'd6
  } train_state_e;

  // post +1, post -1, pre +1, pre -1 and the two diagonal moves
  localparam logic [2:0] Proposals = 3'd6;

  train_state_e state_q;
  logic [3:0]   pre_q, best_pre_q;
  logic [4:0]   post_q, best_post_q;
  logic [5:0]   main_q, best_main_q;
  logic [7:0]   fom_q, best_fom_q;
  logic         req_q, baseline_q;
  logic [2:0]   direction_q;
  logic [2:0]   unkept_q;
  logic [7:0]   steps_q;
  logic [15:0]  timer_q;
  logic         finish_q, timeout_q, done_q, fail_q;

  logic         ack_seen, answered, keep;
  logic [7:0]   steps_d;
  logic [2:0]   unkept_d;
  logic         in_range;
  logic [3:0]   next_pre;
  logic [4:0]   next_post;

  arkpeak_sync u_ack_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (train_ack_i),
    .q_o    (ack_seen)
  );

  assign answered = ack_seen == req_q;
  assign keep     = baseline_q || (fom_q > best_fom_q);
  assign steps_d  = steps_q + 8'd1;
  assign unkept_d = unkept_q + 3'd1;

  // next proposal from the best codes
  always_comb begin
    next_pre  = best_pre_q;
    next_post = best_post_q;
    in_range  = 1'b0;
    case (direction_q)
      3'd0: begin
        in_range  = best_post_q != 5'd31;
        next_post = best_post_q + 5'd1;
      end
      3'd1: begin
        in_range  = best_post_q != 5'd0;
        next_post = best_post_q - 5'd1;
      end
      3'd2: begin
        in_range  = best_pre_q != 4'd15;
        next_pre  = best_pre_q + 4'd1;
      end
      3'd3: begin
        in_range  = best_pre_q != 4'd0;
        next_pre  = best_pre_q - 4'd1;
      end
      3'd4: begin
        in_range  = best_pre_q != 4'd0 && best_post_q != 5'd31;
        next_pre  = best_pre_q - 4'd1;
        next_post = best_post_q + 5'd1;
      end
      default: begin
        in_range  = best_pre_q != 4'd15 && best_post_q != 5'd0;
        next_pre  = best_pre_q + 4'd1;
        next_post = best_post_q - 5'd1;
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= TrIdle;
      pre_q       <= TapsPreReset;
      main_q      <= TapsMainReset;
      post_q      <= TapsPostReset;
      best_pre_q  <= TapsPreReset;
      best_main_q <= TapsMainReset;
      best_post_q <= TapsPostReset;
      fom_q       <= '0;
      best_fom_q  <= '0;
      req_q       <= 1'b0;
      baseline_q  <= 1'b0;
      direction_q <= '0;
      unkept_q    <= '0;
      steps_q     <= '0;
      timer_q     <= '0;
      finish_q    <= 1'b0;
      timeout_q   <= 1'b0;
      done_q      <= 1'b0;
      fail_q      <= 1'b0;
    end else begin
      finish_q  <= 1'b0;
      timeout_q <= 1'b0;

      if (clear_i) begin
        state_q <= TrIdle;
        done_q  <= 1'b0;
        fail_q  <= 1'b0;
      end else begin
        case (state_q)
          TrIdle: begin
            if (load_i) begin
              pre_q       <= load_pre_i;
              main_q      <= load_main_i;
              post_q      <= load_post_i;
              best_pre_q  <= load_pre_i;
              best_main_q <= load_main_i;
              best_post_q <= load_post_i;
              best_fom_q  <= '0;
            end
            if (refuse_i) begin
              fail_q   <= 1'b1;
              finish_q <= 1'b1;
            end else if (run_i) begin
              state_q     <= TrLink;
              main_q      <= 6'(TapUnits) - {2'b00, pre_q} - {1'b0, post_q};
              best_pre_q  <= pre_q;
              best_post_q <= post_q;
              best_main_q <= 6'(TapUnits) - {2'b00, pre_q} - {1'b0, post_q};
              best_fom_q  <= '0;
              baseline_q  <= 1'b1;
              direction_q <= '0;
              unkept_q    <= '0;
              steps_q     <= '0;
              timer_q     <= '0;
            end
          end

          // A toggle left open by an earlier start must close before the first proposal.
          TrLink: begin
            timer_q <= timer_q + 16'd1;
            if (answered) begin
              state_q <= TrLoad;
            end else if (timer_q >= timeout_i) begin
              state_q   <= TrIdle;
              timeout_q <= 1'b1;
            end
          end

          // one cycle for the registered DAC codes to follow before train_req moves
          TrLoad: begin
            state_q <= TrPropose;
          end

          TrPropose: begin
            state_q <= TrWait;
            req_q   <= ~req_q;
            timer_q <= '0;
          end

          TrWait: begin
            timer_q <= timer_q + 16'd1;
            if (answered) begin
              state_q <= TrJudge;
              fom_q   <= fom_i;
            end else if (timer_q >= timeout_i) begin
              state_q   <= TrIdle;
              timeout_q <= 1'b1;
            end
          end

          TrJudge: begin
            baseline_q <= 1'b0;
            steps_q    <= steps_d;
            if (keep) begin
              best_pre_q  <= pre_q;
              best_main_q <= main_q;
              best_post_q <= post_q;
              best_fom_q  <= fom_q;
              unkept_q    <= '0;
            end else begin
              pre_q    <= best_pre_q;
              main_q   <= best_main_q;
              post_q   <= best_post_q;
              unkept_q <= unkept_d;
            end

            if (!keep && unkept_d == Proposals) begin
              state_q  <= TrIdle;
              done_q   <= 1'b1;
              fail_q   <= best_fom_q < floor_i;
              finish_q <= 1'b1;
            end else if (steps_d >= max_steps_i) begin
              state_q  <= TrIdle;
              fail_q   <= 1'b1;
              finish_q <= 1'b1;
            end else begin
              state_q <= TrNext;
            end
          end

          // out-of-range proposals are skipped, and count as nothing kept
          TrNext: begin
            direction_q <= direction_q == Proposals - 3'd1 ? 3'd0 : direction_q + 3'd1;
            if (in_range) begin
              state_q <= TrLoad;
              pre_q   <= next_pre;
              post_q  <= next_post;
              main_q  <= 6'(TapUnits) - {2'b00, next_pre} - {1'b0, next_post};
            end else begin
              unkept_q <= unkept_d;
              if (unkept_d == Proposals) begin
                state_q  <= TrIdle;
                done_q   <= 1'b1;
                fail_q   <= best_fom_q < floor_i;
                finish_q <= 1'b1;
              end
            end
          end

          default: state_q <= TrIdle;
        endcase
      end
    end
  end

  assign train_req_o = req_q;
  assign pre_o       = pre_q;
  assign main_o      = main_q;
  assign post_o      = post_q;
  assign best_pre_o  = best_pre_q;
  assign best_main_o = best_main_q;
  assign best_post_o = best_post_q;
  assign best_fom_o  = best_fom_q;
  assign finish_o    = finish_q;
  assign timeout_o   = timeout_q;
  assign done_o      = done_q;
  assign fail_o      = fail_q;

endmodule
