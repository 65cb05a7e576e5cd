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

  // Window count as a 5-bit LFSR (x^5 + x^3 + 1)
  // A step is one XOR where a binary decrement would ripple through all five bits at
  // 333 MHz. A request of k windows loads the state k steps before 00001, so the count
  // reaches 00001 with its last window.
  function automatic logic [4:0] step(input logic [4:0] state);
    return {state[3:0], state[4] ^ state[2]};
  endfunction

  // Each entry steps once to the entry before it
  function automatic logic [4:0] start_state(input logic [4:0] count);
    case (count)
      0:  return 5'b00001;  1:  return 5'b10000;
      2:  return 5'b01000;  3:  return 5'b10100;
      4:  return 5'b01010;  5:  return 5'b10101;
      6:  return 5'b11010;  7:  return 5'b11101;
      8:  return 5'b01110;  9:  return 5'b10111;
      10: return 5'b11011;  11: return 5'b01101;
      12: return 5'b00110;  13: return 5'b00011;
      14: return 5'b10001;  15: return 5'b11000;
      16: return 5'b11100;  17: return 5'b11110;
      18: return 5'b11111;  19: return 5'b01111;
      20: return 5'b00111;  21: return 5'b10011;
      22: return 5'b11001;  23: return 5'b01100;
      24: return 5'b10110;  25: return 5'b01011;
      26: return 5'b00101;  27: return 5'b10010;
      28: return 5'b01001;  29: return 5'b00100;
      30: return 5'b00010;  31: return 5'b00001;
    endcase
  endfunction

  logic       req_sync, pending, empty, active, last;
  logic [4:0] start, left;

  ledam_sync u_req (.clk(div), .rst_n(div_rst_n), .d(req), .q(req_sync));

  // Pump one window per div cycle
  // The outputs change on div's rise, while the counter is far from its window state. A new
  // request, its start state, a request of no window and the end of the count are each held
  // in a register, so that no compare or table sits in front of the branch at 333 MHz or on
  // the crossing. A request is pending only while the pumper is idle.
  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      ack     <= 1'b0;
      pending <= 1'b0;
      empty   <= 1'b0;
      start   <= 5'b00001;
      active  <= 1'b0;
      left    <= 5'b00001;
      last    <= 1'b0;
      pump_up <= 1'b0;
      pump_dn <= 1'b0;
      pumping <= 1'b0;
    end else begin
      pending <= !active && !pending && req_sync != ack;
      empty   <= windows == 5'd0;
      start   <= start_state(windows);
      if (pending) begin
        active <= 1'b1;
        left   <= start;
        last   <= empty;
      end else if (active) begin
        // Count on through the closing cycle too, which keeps last out of the count's path
        left <= step(left);
        last <= left == start_state(5'd1);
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
