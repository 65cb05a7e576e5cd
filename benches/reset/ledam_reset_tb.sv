// Controller reset test

`timescale 1ps/1fs

module ledam_reset_tb;

  logic        rst_n, refck, div, won, late, early, parked, bus_clk, bus_sel, bus_we;
  logic [3:0]  state;
  logic [2:0]  bus_addr;
  logic [15:0] bus_wdata;
  wire  [15:0] bus_rdata;
  wire         bus_err;
  wire         bias_en, ring_en, cnt_rst_n, inj_en, acq, cp_en, preset, trickle;
  wire         pump_up, pump_dn, gate_en, ratio1, ratio0;
  wire         band3, band2, band1, band0, trim3, trim2, trim1, trim0;
  wire         cp_gain4, cp_gain3, cp_gain2, cp_gain1, cp_gain0;

  ledam_ctrl dut (
    .rst_n(rst_n), .refck(refck), .div(div), .won(won), .late(late), .early(early),
    .parked(parked),
    .state3(state[3]), .state2(state[2]), .state1(state[1]), .state0(state[0]),
    .bus_clk(bus_clk), .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .bus_err(bus_err),
    .bias_en(bias_en), .ring_en(ring_en), .cnt_rst_n(cnt_rst_n), .inj_en(inj_en), .acq(acq),
    .cp_en(cp_en), .preset(preset), .trickle(trickle), .pump_up(pump_up), .pump_dn(pump_dn),
    .gate_en(gate_en), .ratio1(ratio1), .ratio0(ratio0),
    .band3(band3), .band2(band2), .band1(band1), .band0(band0),
    .trim3(trim3), .trim2(trim2), .trim1(trim1), .trim0(trim0),
    .cp_gain4(cp_gain4), .cp_gain3(cp_gain3), .cp_gain2(cp_gain2), .cp_gain1(cp_gain1),
    .cp_gain0(cp_gain0)
  );

  wire [43:0] outputs = {bias_en, ring_en, cnt_rst_n, inj_en, acq, cp_en, preset, trickle,
                         pump_up, pump_dn, gate_en, ratio1, ratio0, band3, band2, band1, band0,
                         trim3, trim2, trim1, trim0, cp_gain4, cp_gain3, cp_gain2, cp_gain1,
                         cp_gain0, bus_err, bus_rdata};

  function automatic int unknown(input logic [43:0] bits);
    int count;
    count = 0;
    for (int i = 0; i < 44; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz)
        count = count + 1;
    return count;
  endfunction

  // Clocks once driven
  logic run = 1'b0;
  always #5000 if (run) refck = ~refck;
  always #10000 if (run) bus_clk = ~bus_clk;
  always #7000 if (run) div = ~div;

  int worst, seen;

  initial begin
    // Every input unknown
    {rst_n, refck, div, won, late, early, parked, bus_clk, bus_sel, bus_we} = 'x;
    state     = 'x;
    bus_addr  = 'x;
    bus_wdata = 'x;
    #100000;
    $display("  inputs unknown: %0d unknown output bits", unknown(outputs));

    // Drive every input, reset asserted
    rst_n     = 1'b0;
    refck     = 1'b0;
    div       = 1'b0;
    bus_clk   = 1'b0;
    won       = 1'b0;
    late      = 1'b0;
    early     = 1'b0;
    parked    = 1'b1;
    state     = 4'b0000;
    bus_sel   = 1'b0;
    bus_we    = 1'b0;
    bus_addr  = 3'd0;
    bus_wdata = 16'd0;
    run       = 1'b1;
    #200000;
    worst = unknown(outputs);
    $display("  in reset: %0d unknown output bits", worst);

    // Release and run
    rst_n = 1'b1;
    for (int i = 0; i < 20; i++) begin
      #50000;
      seen = unknown(outputs);
      if (seen > worst)
        worst = seen;
    end
    $display("  after release: %0d unknown output bits", unknown(outputs));
    $display("unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
