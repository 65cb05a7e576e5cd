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

  localparam int SHIFTED_WIDTH = DIVISOR_WIDTH + QUOTIENT_WIDTH - 1;
  localparam int WIDTH = (SHIFTED_WIDTH > DIVIDEND_WIDTH) ? SHIFTED_WIDTH : DIVIDEND_WIDTH;

  logic [WIDTH-1:0] remainder, shifted;
  logic [WIDTH:0]   trial;
  logic [$clog2(QUOTIENT_WIDTH + 1)-1:0] left;

  assign trial = {1'b0, remainder} - {1'b0, shifted};

  // Take one quotient bit a cycle, the top bit first
  // The borrow of the trial subtraction is the compare.
  // A quotient too wide for QUOTIENT_WIDTH bits still reads with its top bit set, which is
  // all the caller needs to saturate it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      shifted   <= '0;
      quotient  <= '0;
      left      <= '0;
    end else if (start) begin
      remainder <= WIDTH'(dividend);
      shifted   <= WIDTH'(divisor) << (QUOTIENT_WIDTH - 1);
      quotient  <= '0;
      left      <= QUOTIENT_WIDTH;
    end else if (left != 0) begin
      if (!trial[WIDTH])
        remainder <= trial[WIDTH-1:0];
      quotient <= {quotient[QUOTIENT_WIDTH-2:0], !trial[WIDTH]};
      shifted <= shifted >> 1;
      left    <= left - 1'b1;
    end

endmodule
