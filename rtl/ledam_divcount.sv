// Divided-clock counters

module ledam_divcount (
  input  logic       div,
  input  logic       cnt_rst_n,
  output logic [7:0] rise_gray,
  output logic [7:0] fall_gray
);

  // Each counter runs one count ahead of its Gray output
  // The Gray code is then one XOR from a register, which matters most on the falling edge,
  // whose flip-flop comes in one weak size only.
  logic [7:0] rise_ahead, fall_ahead;
  logic [7:0] rise_next, fall_next;
  logic       rise_wrap, fall_wrap;

  // Carry into the high nibble from a register
  // The wrap flag is set the cycle before the low nibble wraps, so no increment ripples
  // through all eight bits at 333 MHz.
  assign rise_next = {rise_ahead[7:4] + {3'd0, rise_wrap}, rise_ahead[3:0] + 4'd1};
  assign fall_next = {fall_ahead[7:4] + {3'd0, fall_wrap}, fall_ahead[3:0] + 4'd1};

  // Count rising edges of div
  always_ff @(posedge div or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      rise_ahead <= 8'd1;
      rise_wrap  <= 1'b0;
      rise_gray  <= '0;
    end else begin
      rise_ahead <= rise_next;
      rise_wrap  <= rise_next[3:0] == 4'hf;
      rise_gray  <= rise_ahead ^ (rise_ahead >> 1);
    end

  // Count falling edges, half a div cycle later
  always_ff @(negedge div or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      fall_ahead <= 8'd1;
      fall_wrap  <= 1'b0;
      fall_gray  <= '0;
    end else begin
      fall_ahead <= fall_next;
      fall_wrap  <= fall_next[3:0] == 4'hf;
      fall_gray  <= fall_ahead ^ (fall_ahead >> 1);
    end

endmodule
