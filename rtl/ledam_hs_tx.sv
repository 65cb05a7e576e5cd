// Handshake sender for a multi-bit setting

module ledam_hs_tx #(
  parameter int WIDTH = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] data,
  input  logic             ack,
  output logic [WIDTH-1:0] held,
  output logic             req,
  output logic             pending
);

  logic ack_sync;

  ledam_sync u_ack (.clk(clk), .rst_n(rst_n), .d(ack), .q(ack_sync));

  // Hold the bundle steady until the receiver has taken it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held <= '0;
      req  <= 1'b0;
    end else if (req == ack_sync && data != held) begin
      held <= data;
      req  <= ~req;
    end

  assign pending = (req != ack_sync) || (data != held);

endmodule
