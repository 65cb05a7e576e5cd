// Handshake receiver for a multi-bit setting

module ledam_hs_rx #(
  parameter int WIDTH = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] held,
  input  logic             req,
  output logic [WIDTH-1:0] data,
  output logic             ack
);

  logic req_sync;

  ledam_sync u_req (.clk(clk), .rst_n(rst_n), .d(req), .q(req_sync));

  // Take the bundle once its request has passed the synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data <= '0;
      ack  <= 1'b0;
    end else if (req_sync != ack) begin
      data <= held;
      ack  <= req_sync;
    end

endmodule
