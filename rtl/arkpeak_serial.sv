// clk2g side of the logic: pattern generators, core word capture and the 32:8 serialiser.
// A word is loaded every fourth clk2g cycle and leaves on d8 a byte a cycle, word[7:0]
// first, with d8[0] the earlier bit. word_clk (clk2g/4) goes to the core, which launches
// its word on the rising edge. A change of the selected pattern reseeds the generator on
// the next word, so every new pattern starts from its all-ones seed.

module arkpeak_serial
  import arkpeak_pkg::*;
(
  input  logic        clk2g_i,
  input  logic        rst2g_ni,
  input  logic [1:0]  select_i,
  input  logic [31:0] word_i,
  output logic        word_clk_o,
  output logic [7:0]  d8_o
);

  logic [1:0]  phase_q;
  logic        word_clk_q;
  logic [1:0]  mode_q;
  logic        fresh_q;
  logic [31:0] core_q, shift_q, next_word;
  logic [31:0] prbs7_word, prbs31_word;
  logic        load, use_prbs7, use_prbs31;

  // word phase
  assign load = phase_q == 2'd3;

  always_ff @(posedge clk2g_i or negedge rst2g_ni) begin
    if (!rst2g_ni) begin
      phase_q    <= 2'd0;
      word_clk_q <= 1'b0;
    end else begin
      phase_q    <= phase_q + 2'd1;
      word_clk_q <= phase_q == 2'd3 || phase_q == 2'd0;
    end
  end

  assign word_clk_o = word_clk_q;

  // pattern select and reseed
  always_ff @(posedge clk2g_i or negedge rst2g_ni) begin
    if (!rst2g_ni) begin
      mode_q  <= SelPrbs7;
      fresh_q <= 1'b1;
    end else if (select_i != mode_q) begin
      mode_q  <= select_i;
      fresh_q <= 1'b1;
    end else if (load) begin
      fresh_q <= 1'b0;
    end
  end

  assign use_prbs7  = mode_q == SelPrbs7;
  assign use_prbs31 = mode_q == SelPrbs31;

  arkpeak_prbs #(.Degree(7), .Tap(6)) u_prbs7 (
    .clk_i     (clk2g_i),
    .rst_ni    (rst2g_ni),
    .advance_i (load && use_prbs7),
    .reseed_i  (fresh_q),
    .word_o    (prbs7_word)
  );

  arkpeak_prbs #(.Degree(31), .Tap(28)) u_prbs31 (
    .clk_i     (clk2g_i),
    .rst_ni    (rst2g_ni),
    .advance_i (load && use_prbs31),
    .reseed_i  (fresh_q),
    .word_o    (prbs31_word)
  );

  // The core launches on word_clk rising, which comes with phase 0. Capturing in phase 2
  // gives the core 1.5 ns to launch and keeps 0.5 ns of hold before its next launch.
  always_ff @(posedge clk2g_i or negedge rst2g_ni) begin
    if (!rst2g_ni) begin
      core_q <= '0;
    end else if (phase_q == 2'd2) begin
      core_q <= word_i;
    end
  end

  // 32:8 serialiser
  always_comb begin
    if (use_prbs7) begin
      next_word = prbs7_word;
    end else if (use_prbs31) begin
      next_word = prbs31_word;
    end else begin
      next_word = core_q;
    end
  end

  always_ff @(posedge clk2g_i or negedge rst2g_ni) begin
    if (!rst2g_ni) begin
      shift_q <= '0;
    end else if (load) begin
      shift_q <= next_word;
    end else begin
      shift_q <= {8'h00, shift_q[31:8]};
    end
  end

  assign d8_o = shift_q[7:0];

endmodule
