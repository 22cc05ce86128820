// Fibonacci PRBS generator that fills a 32-bit word per advance, word[0] first in time.
// The register shifts towards its MSB, each serial bit is the MSB that leaves it, and the
// feedback is s[Degree-1] ^ s[Tap-1] (x^Degree + x^Tap + 1). With reseed_i high the word
// and the next state come from the all-ones seed in place of the stored state.

module arkpeak_prbs #(
  parameter int unsigned Degree = 7,
  parameter int unsigned Tap    = 6
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        advance_i,
  input  logic        reseed_i,
  output logic [31:0] word_o
);

  logic [Degree-1:0] state_q, state_d, start;

  assign start = reseed_i ? {Degree{1'b1}} : state_q;

  function automatic logic [Degree-1:0] shift(input logic [Degree-1:0] state);
    return {state[Degree-2:0], state[Degree-1] ^ state[Tap-1]};
  endfunction

  function automatic logic [31:0] word_from(input logic [Degree-1:0] seed);
    logic [Degree-1:0] state;
    state = seed;
    for (int i = 0; i < 32; i++) begin
      word_from[i] = state[Degree-1];
      state        = shift(state);
    end
  endfunction

  function automatic logic [Degree-1:0] state_after(input logic [Degree-1:0] seed);
    logic [Degree-1:0] state;
    state = seed;
    for (int i = 0; i < 32; i++) begin
      state = shift(state);
    end
    return state;
  endfunction

  assign word_o  = word_from(start);
  assign state_d = state_after(start);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= {Degree{1'b1}};
    end else if (advance_i) begin
      state_q <= state_d;
    end
  end

endmodule
