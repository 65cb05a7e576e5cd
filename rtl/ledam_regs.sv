// Register block on the synchronous bus

module ledam_regs (
  input  logic        bus_clk,
  input  logic        rst_n,
  input  logic        bus_sel,
  input  logic        bus_we,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        bus_err,

  // Settings toward the reference domain
  output logic        enable,
  output logic        oe,
  output logic [1:0]  ratio,
  output logic        manual,
  output logic [3:0]  band_force,
  output logic [3:0]  trim_preset,
  output logic        restart_flip,
  input  logic        pending,

  // Status from the other domains
  input  logic        locked,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic        trim_fail,
  input  logic        cal_busy,
  input  logic [3:0]  band,
  input  logic [3:0]  trim,
  input  logic [4:0]  cp_gain,
  input  logic [11:0] count
);

  localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, BAND = 3'd2, TRIM = 3'd3, GAIN = 3'd4,
                         COUNT = 3'd5;

  logic busy, bad_write, refuse;

  assign busy = pending || cal_busy;

  // Refused writes change nothing
  always_comb
    case (bus_addr)
      CTRL:       refuse = bus_wdata[3:2] == 2'd3 || pending
                           || (cal_busy && (bus_wdata[3:2] != ratio || bus_wdata[4] != manual));
      BAND, TRIM: refuse = busy;
      default:    refuse = 1'b1;
    endcase

  always_ff @(posedge bus_clk or negedge rst_n)
    if (!rst_n) begin
      enable       <= 1'b0;
      oe           <= 1'b1;
      ratio        <= 2'd2;
      manual       <= 1'b0;
      band_force   <= 4'd0;
      trim_preset  <= 4'd8;
      restart_flip <= 1'b0;
      bad_write    <= 1'b0;
      bus_rdata    <= '0;
      bus_err      <= 1'b0;
    end else begin
      bus_err <= 1'b0;
      if (bus_sel && bus_we) begin
        bus_rdata <= '0;
        if (refuse) begin
          bus_err   <= 1'b1;
          bad_write <= 1'b1;
        end else
          case (bus_addr)
            CTRL: begin
              enable <= bus_wdata[0];
              oe     <= bus_wdata[1];
              ratio  <= bus_wdata[3:2];
              manual <= bus_wdata[4];
              if (bus_wdata[5])
                restart_flip <= ~restart_flip;
            end
            BAND:    band_force  <= bus_wdata[3:0];
            default: trim_preset <= bus_wdata[3:0];
          endcase
      end else if (bus_sel) begin
        case (bus_addr)
          CTRL:   bus_rdata <= {11'd0, manual, ratio, oe, enable};
          STATUS: begin
            bus_rdata <= {10'd0, bad_write, busy, trim_fail, cal_fail, ref_lost, locked && !ref_lost};
            bad_write <= 1'b0;
          end
          BAND:   bus_rdata <= {12'd0, band};
          TRIM:   bus_rdata <= {12'd0, trim};
          GAIN:   bus_rdata <= {11'd0, cp_gain};
          COUNT:  bus_rdata <= {4'd0, count};
          default: begin
            bus_rdata <= '0;
            bus_err   <= 1'b1;
          end
        endcase
      end
    end

endmodule
