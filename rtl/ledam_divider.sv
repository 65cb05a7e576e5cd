// Iterative divider

module ledam_divider #(
  parameter int DIVIDEND_WIDTH = 17,
  parameter int DIVISOR_WIDTH  = 12,
  parameter int QUOTIENT_WIDTH = 6
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [DIVIDEND_WIDTH-1:0] dividend,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  output logic [QUOTIENT_WIDTH-1:0] quotient
);

  logic [DIVISOR_WIDTH-1:0]  remainder, held;
  logic [QUOTIENT_WIDTH-1:0] low;
  logic [DIVISOR_WIDTH+1:0]  trial;
  logic [$clog2(QUOTIENT_WIDTH + 1)-1:0] left;

  assign trial = {1'b0, remainder, low[QUOTIENT_WIDTH-1]} - {2'b0, held};

  // Bring down one dividend bit a cycle, the top quotient bit first
  // The remainder stays below the divisor, so the trial subtraction is one bit wider than
  // the divisor and its borrow is the compare. The first bit compares dividend / 2^(Q-1)
  // with the divisor, which is exact while the dividend's top DIVIDEND_WIDTH - Q bits fit
  // the remainder. A quotient of 2^Q or more still reads with its top bit set, and the
  // bits below are then meaningless.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      held      <= '0;
      low       <= '0;
      quotient  <= '0;
      left      <= '0;
    end else if (start) begin
      remainder <= DIVISOR_WIDTH'(dividend >> QUOTIENT_WIDTH);
      held      <= divisor;
      low       <= dividend[QUOTIENT_WIDTH-1:0];
      quotient  <= '0;
      left      <= QUOTIENT_WIDTH;
    end else if (left != 0) begin
      remainder <= trial[DIVISOR_WIDTH+1] ? {remainder[DIVISOR_WIDTH-2:0], low[QUOTIENT_WIDTH-1]}
                                          : trial[DIVISOR_WIDTH-1:0];
      low       <= low << 1;
      quotient  <= {quotient[QUOTIENT_WIDTH-2:0], !trial[DIVISOR_WIDTH+1]};
      left      <= left - 1'b1;
    end

endmodule
