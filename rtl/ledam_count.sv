// Ring-cycle count in the reference domain

module ledam_count (
  input  logic        refck,
  input  logic        rst_n,
  input  logic [1:0]  ratio,
  input  logic [3:0]  state,
  input  logic [7:0]  rise_gray,
  input  logic [7:0]  fall_gray,
  output logic [10:0] total
);

  logic [3:0] state_sync;
  logic [7:0] rise_sync, fall_sync;

  ledam_sync #(.WIDTH(4)) u_state (.clk(refck), .rst_n(rst_n), .d(state), .q(state_sync));
  ledam_sync #(.WIDTH(8)) u_rise (.clk(refck), .rst_n(rst_n), .d(rise_gray), .q(rise_sync));
  ledam_sync #(.WIDTH(8)) u_fall (.clk(refck), .rst_n(rst_n), .d(fall_gray), .q(fall_sync));

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // Position of a sampled state in the count
  // At N = 7 the step from 0111 to 1110 changes two bits, so the two codes that a
  // sample can catch halfway (1111 and 0110) are read as the neighbours.
  function automatic logic [3:0] position(input logic [1:0] ratio, input logic [3:0] state);
    case (ratio)
      2'd0:
        case (state)
          4'b0010: return 4'd1;
          4'b0110: return 4'd2;
          4'b1110: return 4'd3;
          4'b1100: return 4'd4;
          4'b1000: return 4'd5;
          default: return 4'd0;
        endcase
      2'd1:
        case (state)
          4'b0001: return 4'd1;
          4'b0011: return 4'd2;
          4'b0111, 4'b1111: return 4'd3;
          4'b1110, 4'b0110: return 4'd4;
          4'b1100: return 4'd5;
          4'b1000: return 4'd6;
          default: return 4'd0;
        endcase
      default:
        case (state)
          4'b0001: return 4'd1;
          4'b0011: return 4'd2;
          4'b0111: return 4'd3;
          4'b1111: return 4'd4;
          4'b1110: return 4'd5;
          4'b1100: return 4'd6;
          4'b1000: return 4'd7;
          default: return 4'd0;
        endcase
    endcase
  endfunction

  logic [3:0] n, rise_at, fall_at, pos, since_rise, since_fall;
  logic       use_rise, past_edge;
  logic [7:0] edges, cycles;

  // Count constants of the ratio: div rises entering rise_at and falls entering fall_at
  always_comb begin
    case (ratio)
      2'd0:    begin n = 4'd6; rise_at = 4'd2; fall_at = 4'd5; end
      2'd1:    begin n = 4'd7; rise_at = 4'd3; fall_at = 4'd6; end
      default: begin n = 4'd8; rise_at = 4'd3; fall_at = 4'd7; end
    endcase
  end

  // Join the state with the div count that changed longer ago
  // A state at or past the chosen edge belongs to the cycle before it, so the count drops
  // by one, and the 8-bit wrap of that drop keeps the total within 0 .. 256 N - 1.
  always_comb begin
    pos        = position(ratio, state_sync);
    since_rise = (pos >= rise_at) ? pos - rise_at : pos + n - rise_at;
    since_fall = (pos >= fall_at) ? pos - fall_at : pos + n - fall_at;
    use_rise   = since_rise >= since_fall;
    edges      = use_rise ? gray_to_binary(rise_sync) : gray_to_binary(fall_sync);
    past_edge  = pos >= (use_rise ? rise_at : fall_at);
    cycles     = edges - {7'd0, past_edge};
  end

  // Cycles times N plus the position, with the ratio's shifts in place of a multiply
  always_ff @(posedge refck or negedge rst_n)
    if (!rst_n)
      total <= '0;
    else
      case (ratio)
        2'd0:    total <= {1'b0, cycles, 2'b0} + {2'b0, cycles, 1'b0} + {7'd0, pos};
        2'd1:    total <= {cycles, 3'b0} - {3'b0, cycles} + {7'd0, pos};
        default: total <= {cycles, pos[2:0]};
      endcase

endmodule
