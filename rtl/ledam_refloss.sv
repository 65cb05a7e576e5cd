// Reference-loss detector

module ledam_refloss (
  input  logic refck,
  input  logic ref_rst_n,
  input  logic div,
  input  logic div_rst_n,
  input  logic lost_ack,
  output logic ref_lost
);

  localparam int QUIET = 16;

  logic [1:0] phase;
  logic       toggle;
  logic       toggle_sync, toggle_last, ack_sync, alive;
  logic [4:0] silent;

  // Flip the toggle every 4 reference cycles
  always_ff @(posedge refck or negedge ref_rst_n)
    if (!ref_rst_n) begin
      phase  <= '0;
      toggle <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      if (phase == 2'd3)
        toggle <= ~toggle;
    end

  ledam_sync u_toggle (.clk(div), .rst_n(div_rst_n), .d(toggle), .q(toggle_sync));
  ledam_sync u_ack (.clk(div), .rst_n(div_rst_n), .d(lost_ack), .q(ack_sync));

  // Time out after QUIET div cycles with no change of the toggle
  // The count starts at the first change, because the reference domain leaves reset two
  // refck cycles and flips four cycles later, which at 333 MHz is more than QUIET div cycles.
  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      toggle_last <= 1'b0;
      alive       <= 1'b0;
      silent      <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (ack_sync) begin
        silent   <= '0;
        ref_lost <= 1'b0;
      end else if (toggle_sync != toggle_last) begin
        alive  <= 1'b1;
        silent <= '0;
      end else if (!alive) begin
        silent <= '0;
      end else if (silent == QUIET - 1) begin
        ref_lost <= 1'b1;
      end else begin
        silent <= silent + 5'd1;
      end
    end

endmodule
