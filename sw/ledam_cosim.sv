// Ledam controller under cosimulation

module ledam_cosim (
  input  logic [11:0] sense,
  output logic [27:0] drive
);

  // Plant and clocks from the SPICE bridges
  logic rst_n, refck, div, won, late, early, parked, bus_clk;
  logic [3:0] state;

  assign {rst_n, refck, div, won, late, early, parked, state, bus_clk} = sense;

  // Bus master driven from C on every falling edge of bus_clk
  // trace carries the sequencer stage and the codes for the run's printed report only.
  import "DPI-C" function void ledam_bus_edge(
    input  bit        rst_n,
    input  bit [16:0] trace,
    input  bit [15:0] rdata,
    input  bit        err,
    output bit        sel,
    output bit        we,
    output bit [2:0]  addr,
    output bit [15:0] wdata,
    output bit        reset,
    output bit        done
  );

  logic        bus_sel, bus_we, bus_err, done, reset_hold;
  logic [2:0]  bus_addr;
  logic [15:0] bus_wdata, bus_rdata;
  bit          sel_next, we_next, reset_next, done_next;
  bit [2:0]    addr_next;
  bit [15:0]   wdata_next;

  always @(negedge bus_clk) begin
    ledam_bus_edge(rst_n, {u_ctrl.u_seq.stage, band3, band2, band1, band0,
                           cp_gain4, cp_gain3, cp_gain2, cp_gain1, cp_gain0, trim3, trim2, trim1, trim0},
                   bus_rdata, bus_err, sel_next, we_next, addr_next, wdata_next, reset_next,
                   done_next);
    bus_sel   <= sel_next;
    bus_we    <= we_next;
    bus_addr  <= addr_next;
    bus_wdata <= wdata_next;
    reset_hold <= reset_next;
    done      <= done_next;
  end

  // A reset that the test script asks for while the loop runs
  logic ctrl_rst_n;
  assign ctrl_rst_n = rst_n & ~reset_hold;

  // Controller
  logic bias_en, ring_en, cnt_rst_n, inj_en, acq, cp_en, preset, trickle, pump_up, pump_dn,
        gate_en, ratio1, ratio0, band3, band2, band1, band0, trim3, trim2, trim1, trim0,
        cp_gain4, cp_gain3, cp_gain2, cp_gain1, cp_gain0;

  ledam_ctrl u_ctrl (
    .rst_n(ctrl_rst_n), .refck, .div, .won, .late, .early, .parked,
    .state3(state[3]), .state2(state[2]), .state1(state[1]), .state0(state[0]),
    .bus_clk, .bus_sel, .bus_we, .bus_addr, .bus_wdata, .bus_rdata, .bus_err,
    .bias_en, .ring_en, .cnt_rst_n, .inj_en, .acq, .cp_en, .preset, .trickle, .pump_up,
    .pump_dn, .gate_en, .ratio1, .ratio0, .band3, .band2, .band1, .band0,
    .trim3, .trim2, .trim1, .trim0, .cp_gain4, .cp_gain3, .cp_gain2, .cp_gain1, .cp_gain0
  );

  assign drive = {bias_en, ring_en, cnt_rst_n, inj_en, acq, cp_en, preset, trickle, pump_up,
                  pump_dn, gate_en, ratio1, ratio0, band3, band2, band1, band0,
                  trim3, trim2, trim1, trim0, cp_gain4, cp_gain3, cp_gain2, cp_gain1, cp_gain0,
                  reset_hold, done};

endmodule
