// Request/acknowledge handshake from cfg_clk to clk2g carrying a small bundle.
// Each send toggles req and holds the bundle; the clk2g side takes the bundle when the
// synchronised req differs from its ack, then echoes req as ack. The ack comes back through
// two flops, and the cfg side sends again only after it has seen the echo.

module arkpeak_reqack #(
  parameter int unsigned Width = 2
) (
  // cfg_clk side
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,
  input  logic             send_i,
  input  logic [Width-1:0] data_i,
  output logic             busy_o,
  output logic             done_o,
  output logic [Width-1:0] sent_o,

  // clk2g side
  input  logic             clk2g_i,
  input  logic             rst2g_ni,
  output logic [Width-1:0] data_o
);

  logic             req_q, ack_seen;
  logic             waiting_q;
  logic [Width-1:0] sent_q;
  logic             req_seen, ack_q, capture;
  logic [Width-1:0] data2g_q;

  // cfg side
  assign busy_o = waiting_q;
  assign done_o = waiting_q && (ack_seen == req_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      req_q     <= 1'b0;
      waiting_q <= 1'b0;
      sent_q    <= '0;
    end else if (clear_i) begin
      req_q     <= 1'b0;
      waiting_q <= 1'b0;
    end else if (done_o) begin
      waiting_q <= 1'b0;
    end else if (send_i && !waiting_q) begin
      req_q     <= ~req_q;
      waiting_q <= 1'b1;
      sent_q    <= data_i;
    end
  end

  assign sent_o = sent_q;

  arkpeak_sync u_ack_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ack_q),
    .q_o    (ack_seen)
  );

  // clk2g side
  arkpeak_sync u_req_sync (
    .clk_i  (clk2g_i),
    .rst_ni (rst2g_ni),
    .d_i    (req_q),
    .q_o    (req_seen)
  );

  assign capture = req_seen != ack_q;

  always_ff @(posedge clk2g_i or negedge rst2g_ni) begin
    if (!rst2g_ni) begin
      ack_q    <= 1'b0;
      data2g_q <= '0;
    end else if (capture) begin
      ack_q    <= req_seen;
      data2g_q <= sent_q;
    end
  end

  assign data_o = data2g_q;

endmodule
