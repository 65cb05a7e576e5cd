// Divided-clock counters

module ledam_divcount (
  input  logic       div,
  input  logic       cnt_rst_n,
  output logic [7:0] rise_gray,
  output logic [7:0] fall_gray
);

  logic [7:0] rise_count, fall_count;
  logic [7:0] rise_next, fall_next;
  logic       rise_wrap, fall_wrap;

  // Carry into the high nibble from a register
  // The wrap flag is set the cycle before the low nibble wraps, so no increment ripples
  // through all eight bits at 333 MHz.
  assign rise_next = {rise_count[7:4] + {3'd0, rise_wrap}, rise_count[3:0] + 4'd1};
  assign fall_next = {fall_count[7:4] + {3'd0, fall_wrap}, fall_count[3:0] + 4'd1};

  // Count rising edges of div
  always_ff @(posedge div or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      rise_count <= '0;
      rise_wrap  <= 1'b0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_wrap  <= rise_next[3:0] == 4'hf;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end

  // Count falling edges, half a div cycle later
  always_ff @(negedge div or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      fall_count <= '0;
      fall_wrap  <= 1'b0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_next;
      fall_wrap  <= fall_next[3:0] == 4'hf;
      fall_gray  <= fall_next ^ (fall_next >> 1);
    end

endmodule
