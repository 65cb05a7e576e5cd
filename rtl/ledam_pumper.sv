// Forced pump windows

module ledam_pumper (
  input  logic       div,
  input  logic       div_rst_n,
  input  logic       req,
  input  logic       up,
  input  logic [4:0] windows,
  output logic       ack,
  output logic       pump_up,
  output logic       pump_dn,
  output logic       pumping
);

  logic       req_sync, pending, empty, active, last;
  logic [4:0] left;

  ledam_sync u_req (.clk(div), .rst_n(div_rst_n), .d(req), .q(req_sync));

  // Pump one window per div cycle
  // The outputs change on div's rise, while the counter is far from its window state. A new
  // request, a request of no window and the end of the count are each held in a register,
  // so that no compare sits in front of the branch at 333 MHz or on the crossing. A request
  // is pending only while the pumper is idle.
  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      ack     <= 1'b0;
      pending <= 1'b0;
      empty   <= 1'b0;
      active  <= 1'b0;
      left    <= '0;
      last    <= 1'b0;
      pump_up <= 1'b0;
      pump_dn <= 1'b0;
      pumping <= 1'b0;
    end else begin
      pending <= !active && !pending && req_sync != ack;
      empty   <= windows == 5'd0;
      if (pending) begin
        active <= 1'b1;
        left   <= windows;
        last   <= empty;
      end else if (active) begin
        // Count on through the closing cycle too, which keeps last out of the count's path
        left <= left - 5'd1;
        last <= left == 5'd1;
        if (!last) begin
          pump_up <= up;
          pump_dn <= ~up;
          pumping <= 1'b1;
        end else begin
          pump_up <= 1'b0;
          pump_dn <= 1'b0;
          pumping <= 1'b0;
          active  <= 1'b0;
          ack     <= req_sync;
        end
      end
    end

endmodule
