// Controller bench around the behavioural plant

`timescale 1ps/1fs

module ledam_tb;

  localparam int IDLE = 0, BIAS = 1, START = 2, BAND = 3, FREQ = 4, GAIN = 5, PHASE = 6,
                 TRIM = 7, LOCKED = 8, PARK = 9, LOST = 10, FAIL = 11;
  localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, BAND_REG = 3'd2, TRIM_REG = 3'd3,
                         GAIN_REG = 3'd4, COUNT_REG = 3'd5;

  // Controller and plant
  logic        rst_n = 1'b0;
  logic        bus_clk = 1'b0, bus_sel = 1'b0, bus_we = 1'b0;
  logic [2:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata;
  logic        bus_err;
  logic        refck, div, won, late, early, parked, out;
  logic [3:0]  state;
  logic        bias_en, ring_en, cnt_rst_n, inj_en, acq, cp_en, preset, trickle;
  logic        pump_up, pump_dn, gate_en;
  logic [1:0]  ratio;
  logic [3:0]  band, trim;
  logic [4:0]  cp_gain;

  always #10000 bus_clk = ~bus_clk;

  ledam_ctrl dut (
    .rst_n(rst_n), .refck(refck), .div(div), .won(won), .late(late), .early(early),
    .parked(parked),
    .state3(state[3]), .state2(state[2]), .state1(state[1]), .state0(state[0]),
    .bus_clk(bus_clk), .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .bus_err(bus_err),
    .bias_en(bias_en), .ring_en(ring_en), .cnt_rst_n(cnt_rst_n), .inj_en(inj_en), .acq(acq),
    .cp_en(cp_en), .preset(preset), .trickle(trickle), .pump_up(pump_up), .pump_dn(pump_dn),
    .gate_en(gate_en), .ratio1(ratio[1]), .ratio0(ratio[0]),
    .band3(band[3]), .band2(band[2]), .band1(band[1]), .band0(band[0]),
    .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .cp_gain4(cp_gain[4]), .cp_gain3(cp_gain[3]), .cp_gain2(cp_gain[2]), .cp_gain1(cp_gain[1]),
    .cp_gain0(cp_gain[0])
  );

  ledam_plant plant (
    .bias_en(bias_en), .ring_en(ring_en), .cnt_rst_n(cnt_rst_n), .inj_en(inj_en), .acq(acq),
    .cp_en(cp_en), .preset(preset), .trickle(trickle), .pump_up(pump_up), .pump_dn(pump_dn),
    .gate_en(gate_en), .ratio(ratio), .band(band), .trim(trim), .cp_gain(cp_gain),
    .refck(refck), .div(div), .won(won), .late(late), .early(early), .parked(parked),
    .state(state), .out(out)
  );

  // Results
  string  case_name;
  integer checks = 0;
  integer failures = 0;
  integer monitor_reports = 0;

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (ok !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1.0e6);
    end
  endtask

  // Monitors count every breach as a failed check and print the first few
  task automatic breach(input string what);
    failures = failures + 1;
    monitor_reports = monitor_reports + 1;
    if (monitor_reports <= 8)
      $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1.0e6);
  endtask

  function automatic int stage();
    return int'(dut.u_seq.stage);
  endfunction

  // Gate parked before any change while the ring runs
  logic watch = 1'b0;

  task automatic parked_change(input string what);
    if (watch && ring_en === 1'b1 && (gate_en !== 1'b0 || parked !== 1'b1))
      breach({what, " changed while the gate was not parked"});
  endtask

  always @(band)        parked_change("band");
  always @(ratio)       parked_change("ratio");
  always @(cp_gain)     parked_change("cp_gain");
  always @(trim)        parked_change("trim");
  always @(bias_en)     parked_change("bias_en");
  always @(preset)      parked_change("preset");
  always @(trickle)     parked_change("trickle");
  always @(pump_up)     parked_change("pump_up");
  always @(pump_dn)     parked_change("pump_dn");
  always @(negedge cnt_rst_n) parked_change("cnt_rst_n");
  always @(negedge ring_en)
    if (watch && (gate_en !== 1'b0 || parked !== 1'b1))
      breach("ring_en fell while the gate was not parked");

  // acq low before the gate opens, and never raised under an open gate
  always @(posedge gate_en)
    if (watch && acq !== 1'b0)
      breach("gate_en rose with acq high");
  always @(posedge acq)
    if (watch && (gate_en !== 1'b0 || plant.open !== 1'b0))
      breach("acq rose with the gate open");
  always @(posedge plant.open)
    if (watch && acq !== 1'b0)
      breach("gate opened with acq high");

  // TRIM runs with acq low, since the acq window moves the tie
  always @(posedge refck)
    if (watch && stage() == TRIM && acq !== 1'b0)
      breach("acq high during TRIM");

  // No gate while the reference is lost
  always @(posedge gate_en)
    if (watch && dut.ref_lost_div === 1'b1)
      breach("gate_en rose while ref_lost");

  // Bias before the ring, and no injection during the band search
  always @(posedge ring_en)
    if (watch && bias_en !== 1'b1)
      breach("ring_en rose with the bias off");
  always @(band)
    if (watch && stage() == BAND && inj_en !== 1'b0)
      breach("band changed during BAND with inj_en high");
  always @(posedge inj_en)
    if (watch && stage() == BAND)
      breach("inj_en rose during BAND");

  // Last FREQ steps with trickle
  logic last_trickle = 1'b0;
  logic pumped = 1'b0;
  always @(posedge pump_up or posedge pump_dn) begin
    last_trickle = trickle;
    pumped       = 1'b1;
  end
  always @(dut.u_seq.stage)
    if (dut.u_seq.stage == FREQ)
      pumped = 1'b0;
  always @(posedge dut.u_seq.freq_valid) begin
    if (watch && pumped && last_trickle !== 1'b1)
      breach("FREQ ended on a step without trickle");
    pumped = 1'b0;
  end

  // Locked counts never off by more than one
  integer target_count = 1024;
  always @(dut.u_seq.count_last)
    if (watch && dut.u_seq.count_last != 0
        && (dut.u_seq.count_last > target_count + 1 || dut.u_seq.count_last < target_count - 1))
      breach($sformatf("COUNT took %0d against %0d", dut.u_seq.count_last, target_count));

  // Stage trace
  logic trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(dut.u_seq.stage)
    if (trace)
      $display("    %0.3f us stage %0d band %0d cp_gain %0d trim %0d vctrl %0.3f", $realtime / 1.0e6,
               dut.u_seq.stage, band, cp_gain, trim, plant.vctrl);

  always @(dut.u_seq.measured)
    if (trace)
      $display("    %0.3f us measured %0d (stage %0d band %0d trickle %0d)", $realtime / 1.0e6,
               dut.u_seq.measured, dut.u_seq.stage, band, trickle);
  always @(posedge refck)
    if (trace && dut.u_seq.stage == LOCKED && dut.u_seq.step == 2 && dut.u_seq.count_off)
      $display("    %0.3f us loss: late %b early %b count_off %b", $realtime / 1.0e6,
               dut.u_seq.late_history, dut.u_seq.early_history, dut.u_seq.count_off);
  always @(trim)
    if (trace && stage() == TRIM)
      $display("    %0.3f us trim %0d after %0d wins of 16", $realtime / 1.0e6, trim,
               dut.u_seq.wins);

  // Losses of lock
  integer lock_losses = 0;
  always @(negedge dut.u_seq.locked)
    if (dut.u_seq.stage == PARK)
      lock_losses = lock_losses + 1;

  // Bus master
  task automatic bus_write(input logic [2:0] address, input logic [15:0] data, output logic err);
    @(negedge bus_clk);
    bus_sel   = 1'b1;
    bus_we    = 1'b1;
    bus_addr  = address;
    bus_wdata = data;
    @(negedge bus_clk);
    bus_sel = 1'b0;
    bus_we  = 1'b0;
    err     = bus_err;
  endtask

  task automatic bus_read(input logic [2:0] address, output logic [15:0] data, output logic err);
    @(negedge bus_clk);
    bus_sel  = 1'b1;
    bus_we   = 1'b0;
    bus_addr = address;
    @(negedge bus_clk);
    bus_sel = 1'b0;
    data    = bus_rdata;
    err     = bus_err;
  endtask

  task automatic read_status(output logic [15:0] status);
    logic err;
    bus_read(STATUS, status, err);
  endtask

  // Wait until the bus shows the controller idle or locked
  task automatic wait_not_busy(input real limit_us);
    logic [15:0] status;
    real         stop;
    stop = $realtime + limit_us * 1.0e6;
    read_status(status);
    while (status[4] && $realtime < stop) begin
      #200000;
      read_status(status);
    end
  endtask

  task automatic ctrl_write(input logic enable, input logic oe, input logic [1:0] code,
                            input logic manual, input logic restart);
    logic err;
    wait_not_busy(1.0);
    bus_write(CTRL, {10'd0, restart, manual, code, oe, enable}, err);
    check(!err, "CTRL write accepted");
  endtask

  // Poll STATUS until locked or failed
  real lock_time_us;
  task automatic wait_locked(input real limit_us, output logic locked);
    logic [15:0] status;
    real         begin_at, stop;
    begin_at = $realtime;
    stop     = $realtime + limit_us * 1.0e6;
    locked   = 1'b0;
    while ($realtime < stop && !locked) begin
      #100000;
      read_status(status);
      locked = status[0] && !status[4];
      if (status[2])
        stop = $realtime;
    end
    lock_time_us = ($realtime - begin_at) / 1.0e6;
  endtask

  task automatic wait_stage(input int wanted, input real limit_us, output logic reached);
    real stop;
    stop = $realtime + limit_us * 1.0e6;
    while (stage() != wanted && $realtime < stop)
      @(posedge refck or posedge bus_clk);
    reached = stage() == wanted;
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    #500000;
    rst_n = 1'b1;
    #200000;
  endtask

  // Expected values from the plant
  function automatic int nearest_band(input int n);
    real best, miss, f;
    int  code;
    best = 1.0e9;
    code = 0;
    for (int b = 0; b < 16; b++) begin
      f    = 1.0e6 / plant.band_period_ps(b) * plant.freq_scale;
      miss = (f > 100.0 * n) ? f - 100.0 * n : 100.0 * n - f;
      if (miss < best) begin
        best = miss;
        code = b;
      end
    end
    return code;
  endfunction

  function automatic real band_miss(input int code, input int n);
    real f;
    f = 1.0e6 / plant.band_period_ps(code) * plant.freq_scale;
    return (f > 100.0 * n) ? f - 100.0 * n : 100.0 * n - f;
  endfunction

  // Frequency scale that puts the target midway between two bands at vmid
  function automatic real midway(input logic [1:0] code, input int lower);
    return 200.0 * plant.ratio_n(code)
           / (1.0e6 / plant.band_period_ps(lower) + 1.0e6 / plant.band_period_ps(lower + 1));
  endfunction

  function automatic real loop_gain();
    return 10.0e-9 * plant.krel(plant.vctrl) * plant.pump_amps(cp_gain, 1'b0)
           * plant.detector_gain / plant.c_loop;
  endfunction

  function automatic real mean_skew();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 16; i++)
      sum = sum + plant.skew_history[i];
    return sum / 16.0;
  endfunction

  // Output period over 16 reference periods, so that every window phase counts equally
  task automatic out_period(input int n, output real period);
    real first;
    period = 0.0;
    fork : measure
      begin
        @(posedge out);
        first = $realtime;
        repeat (16 * n) @(posedge out);
        period = ($realtime - first) / (16.0 * n);
      end
      begin
        #2000000;
      end
    join_any
    disable measure;
  endtask

  // Checks that every locked state must pass
  task automatic check_locked(input int n, input string where);
    logic [15:0] value;
    logic        err;
    real         period, g, skew;
    read_status(value);
    check(value[0] === 1'b1, {where, ": STATUS.locked"});
    check(value[2] === 1'b0, {where, ": STATUS.cal_fail clear"});
    check(value[3] === 1'b0, {where, ": STATUS.trim_fail clear"});
    check(value[1] === 1'b0, {where, ": STATUS.ref_lost clear"});
    check(dut.u_seq.band_valid && dut.u_seq.freq_valid && dut.u_seq.gain_valid
          && dut.u_seq.trim_valid, {where, ": every calibration stage valid"});
    check(acq === 1'b0 && gate_en === 1'b1 && inj_en === 1'b1 && cp_en === 1'b1,
          {where, ": acq low, gate, injection and pump on"});
    #1500000;
    bus_read(COUNT_REG, value, err);
    check(!err && (value == 128 * n || value == 128 * n + 1 || value == 128 * n - 1),
          $sformatf("%s: COUNT %0d against %0d", where, value, 128 * n));
    bus_read(GAIN_REG, value, err);
    check(!err && value[4:0] == cp_gain, {where, ": GAIN reads cp_gain"});
    g = loop_gain();
    check(g >= 0.172 && g <= 0.228, $sformatf("%s: loop gain g = %0.3f within 0.172 to 0.228",
          where, g));
    skew = mean_skew();
    check(skew > -4.0 && skew < 4.0,
          $sformatf("%s: static error %0.2f ps within 4 ps of the won flip", where, skew));
    out_period(n, period);
    check(period > 0.0 && (period * n - 10000.0) < 2.0 && (10000.0 - period * n) < 2.0,
          $sformatf("%s: output period %0.2f ps against %0.2f ps", where, period, 10000.0 / n));
    $display("  %s: band %0d trim %0d cp_gain %0d vctrl %0.3f V g %0.3f lag %0.2f ps",
             where, band, trim, cp_gain, plant.vctrl, g, skew);
  endtask

  // Lock from reset at ratio code, with the trim preset written first when one is given
  integer trim_preset = -1;

  task automatic lock_from_reset(input logic [1:0] code, output logic locked);
    int   n;
    logic err;
    n            = plant.ratio_n(code);
    target_count = 128 * n;
    reset_pulse();
    watch = 1'b1;
    if (trim_preset >= 0) begin
      wait_not_busy(1.0);
      bus_write(TRIM_REG, trim_preset[15:0], err);
      check(!err, "TRIM preset accepted");
    end
    ctrl_write(1'b1, 1'b1, code, 1'b0, 1'b0);
    wait_locked(60.0, locked);
    $display("  lock after %0.2f us at N = %0d", lock_time_us, n);
    check(locked, $sformatf("locks at N = %0d", n));
  endtask

  // Lock, then hold for 10 us
  task automatic lock_case(input logic [1:0] code, input real scale, input real start_ps,
                           input int seed);
    logic locked;
    int   n;
    n                 = plant.ratio_n(code);
    plant.seed        = seed;
    plant.freq_scale  = scale;
    if (start_ps > 0.0) begin
      plant.start_min_ps = start_ps;
      plant.start_max_ps = start_ps;
    end
    lock_from_reset(code, locked);
    if (!locked)
      return;
    check(lock_time_us < 20.0, $sformatf("lock within 20 us (%0.2f us)", lock_time_us));
    check(band_miss(band, n) <= band_miss(nearest_band(n), n) + 100.0 / 32.0,
          $sformatf("band %0d within one 32-cycle count of the nearest at vmid (%0d)", band,
                    nearest_band(n)));
    check_locked(n, "after lock");
    lock_losses = 0;
    #10000000;
    check(lock_losses == 0 && stage() == LOCKED, "holds lock for 10 us");
  endtask

  // Stop the reference for a while in a given stage
  task automatic loss_case(input int wanted, input int level, input real outage_us);
    logic        reached, locked, err;
    logic [15:0] status;
    real         stopped_at;
    int          div_edges;
    plant.seed = 11 + wanted;
    reset_pulse();
    watch = 1'b1;
    ctrl_write(1'b1, 1'b1, 2'd2, 1'b0, 1'b0);
    wait_stage(wanted, 40.0, reached);
    check(reached, $sformatf("reaches stage %0d", wanted));
    if (!reached)
      return;
    repeat (20) @(posedge refck);
    plant.ref_mode = level;
    stopped_at = $realtime;
    div_edges  = 0;

    // Within 40 ns and 20 div cycles the div domain must have acted
    #40000;
    fork : detect
      begin
        while (div_edges < 20) begin
          @(posedge div);
          div_edges = div_edges + 1;
        end
      end
      begin
        #(outage_us * 1.0e6 - 40000.0);
      end
    join_any
    disable detect;
    if (ring_en === 1'b1) begin
      check(div_edges >= 20, "div keeps running without the reference");
      check(dut.ref_lost_div === 1'b1, "ref_lost within 16 div cycles of the last toggle");
      check(gate_en === 1'b0 && cp_en === 1'b0 && inj_en === 1'b0 && pump_up === 1'b0
            && pump_dn === 1'b0, "gate, pump and injection off without the reference");
      read_status(status);
      check(status[1] === 1'b1, "STATUS.ref_lost reads over the bus during the loss");
    end
    while ($realtime < stopped_at + outage_us * 1.0e6) begin
      @(posedge bus_clk);
      if (gate_en !== 1'b0 && dut.ref_lost_div === 1'b1) begin
        check(1'b0, "gate_en low for the whole loss");
        break;
      end
    end

    // Reference back: discard, resume and lock
    plant.ref_mode = 0;
    if (wanted == FREQ) begin
      fork : quiet
        begin
          @(posedge pump_up or posedge pump_dn);
          check(1'b0, "no pumping on a count that spans the loss");
        end
        begin
          repeat (128) @(posedge refck);
        end
      join_any
      disable quiet;
    end
    wait_locked(60.0, locked);
    check(locked, "locks again after the reference returns");
    if (locked)
      check_locked(8, "after the loss");
    bus_read(STATUS, status, err);
    check(status[1] === 1'b0, "STATUS.ref_lost cleared once acknowledged");
  endtask

  // A reference that stops for good while locked
  task automatic stuck_case(input int level);
    logic        locked;
    logic [15:0] status;
    plant.seed = 21 + level;
    lock_from_reset(2'd2, locked);
    if (!locked)
      return;
    plant.ref_mode = level;
    #40000;
    repeat (20) @(posedge div);
    check(dut.ref_lost_div === 1'b1, "ref_lost within 16 div cycles of the last toggle");
    check(gate_en === 1'b0 && cp_en === 1'b0 && inj_en === 1'b0, "gate, pump and injection off");
    #5000000;
    repeat (10) @(posedge div);
    check(1'b1, "the ring keeps clocking div");
    check(gate_en === 1'b0 && plant.open === 1'b0 && parked === 1'b1, "gate parked");
    read_status(status);
    check(status[1] === 1'b1 && status[0] === 1'b0, "STATUS shows ref_lost and not locked");
  endtask

  // Reference-loss detector on a direct div locked to the reference
  task automatic div_sweep_case(input real mhz, input real phase_ps);
    logic [15:0] status;
    logic        ok;
    int          quiet_edges;
    real         stopped_at;
    plant.ref_phase_ps        = 0.0;
    plant.div_direct_ps       = 1.0e6 / mhz;
    plant.div_direct_phase_ps = phase_ps;
    plant.div_direct          = 1'b1;
    reset_pulse();
    watch = 1'b1;
    ok = 1'b1;
    repeat (2000) begin
      @(posedge div);
      if (dut.ref_lost_div !== 1'b0)
        ok = 1'b0;
    end
    check(ok, $sformatf("no ref_lost over 2000 div cycles at %0.1f MHz", mhz));
    plant.ref_mode = 2;
    stopped_at = $realtime;
    quiet_edges = 0;
    while (dut.ref_lost_div !== 1'b1 && quiet_edges < 64) begin
      @(posedge div);
      quiet_edges = quiet_edges + 1;
    end
    check(dut.ref_lost_div === 1'b1, $sformatf("ref_lost asserts at %0.1f MHz", mhz));
    #100000;
    check(quiet_edges <= 16 + 3 + int'(40000.0 / plant.div_direct_ps) + 1,
          $sformatf("ref_lost after %0d div cycles, at most 16 after the last toggle and the synchroniser",
                    quiet_edges));
    read_status(status);
    check(status[1] === 1'b1, "STATUS.ref_lost set");
    plant.ref_mode = 0;
    repeat (200) @(posedge div);
    check(dut.ref_lost_div === 1'b1, "ref_lost held until acknowledged");
  endtask

  // Count against the plant's own ck edges while the div delay is swept
  task automatic count_case(input logic [1:0] code);
    int   n, errors, samples;
    int   diff, seen;
    logic locked;
    n = plant.ratio_n(code);
    plant.seed = 31 + n;
    errors  = 0;
    samples = 0;
    fork : sweep
      begin
        lock_from_reset(code, locked);
      end
      begin
        wait (ring_en === 1'b1);
        for (int step = 0; step <= 20; step++) begin
          plant.div_delay_ps = 100.0 * step;
          repeat (60) @(posedge refck);
        end
      end
      begin
        int edges [0:63];
        int totals [0:63];
        int k, quiet_since;
        k = 0;
        quiet_since = 0;
        forever begin
          @(posedge refck);
          #1;
          edges[k % 64]  = plant.ck_edges;
          totals[k % 64] = dut.u_count.total;
          if (cnt_rst_n !== 1'b1)
            quiet_since = k;
          // total after edge k holds the state sampled at edge k - 2
          if (k - quiet_since > 24) begin
            diff = totals[k % 64] - totals[(k - 16) % 64];
            if (diff < 0)
              diff = diff + 256 * n;
            seen = edges[(k - 2) % 64] - edges[(k - 18) % 64];
            samples = samples + 1;
            if (diff > seen + 1 || diff < seen - 1) begin
              errors = errors + 1;
              if (errors <= 4)
                $display("  count %0d against %0d ck edges, div delay %0.0f ps, at %0.3f us", diff,
                         seen, plant.div_delay_ps, $realtime / 1.0e6);
            end
          end
          k = k + 1;
        end
      end
    join_any
    disable sweep;
    check(samples > 50 && errors == 0,
          $sformatf("%0d of %0d counts off the plant's by more than one", errors, samples));
  endtask

  // Every refused write leaves every register as it was
  task automatic snapshot(output logic [0:5][15:0] values);
    logic err;
    for (int a = 0; a < 6; a++)
      if (a != STATUS)
        bus_read(a[2:0], values[a], err);
      else
        values[a] = '0;
  endtask

  task automatic refused(input logic [2:0] address, input logic [15:0] data, input string what);
    logic [0:5][15:0] earlier;
    logic [0:5][15:0] later;
    logic [13:0] settings;
    logic        err, same;
    logic [15:0] status;
    snapshot(earlier);
    settings = {dut.enable_bus, dut.oe_bus, dut.ratio_bus, dut.manual_bus, dut.band_force_bus,
                dut.trim_preset_bus, dut.restart_bus};
    bus_write(address, data, err);
    check(err === 1'b1, {what, ": bus_err"});
    snapshot(later);
    same = 1'b1;
    for (int a = 0; a < 6; a++)
      if (a != COUNT_REG && a != BAND_REG && a != GAIN_REG && earlier[a] !== later[a])
        same = 1'b0;
    check(same && settings == {dut.enable_bus, dut.oe_bus, dut.ratio_bus, dut.manual_bus,
          dut.band_force_bus, dut.trim_preset_bus, dut.restart_bus}, {what, ": nothing changed"});
    read_status(status);
    check(status[5] === 1'b1, {what, ": STATUS.bad_write set"});
  endtask

  task automatic bus_case();
    logic        err, locked, reached;
    logic [15:0] value;
    plant.seed = 41;
    reset_pulse();
    watch = 1'b1;
    wait_not_busy(1.0);
    refused(CTRL, 16'h000d, "ratio code 3");
    refused(STATUS, 16'h0001, "write to STATUS");
    refused(GAIN_REG, 16'h0003, "write to GAIN");
    refused(COUNT_REG, 16'h0007, "write to COUNT");
    refused(3'd6, 16'h0001, "write to address 6");
    refused(3'd7, 16'h0001, "write to address 7");
    bus_read(3'd6, value, err);
    check(err === 1'b1, "read of address 6 refused");
    bus_read(3'd7, value, err);
    check(err === 1'b1, "read of address 7 refused");

    // Pending crossing
    bus_write(TRIM_REG, 16'd11, err);
    check(err === 1'b0, "TRIM preset accepted while idle");
    bus_write(TRIM_REG, 16'd10, err);
    check(err === 1'b1, "write while the setting is crossing: bus_err");
    wait_not_busy(1.0);
    bus_read(TRIM_REG, value, err);
    check(value == 16'd11, "TRIM reads the preset before start");

    // Calibration running
    bus_write(CTRL, 16'h000b, err);
    check(err === 1'b0, "enable accepted");
    wait_stage(FREQ, 20.0, reached);
    refused(BAND_REG, 16'd3, "BAND write while calibrating");
    refused(TRIM_REG, 16'd9, "TRIM write while calibrating");
    refused(CTRL, 16'h0003, "ratio write while calibrating");
    refused(CTRL, 16'h001b, "manual write while calibrating");
    wait_locked(60.0, locked);
    check(locked, "locks with the first settings");
    check(ratio == 2'd2, "ratio unchanged by refused writes");
    if (locked)
      check_locked(8, "after the refused writes");
  endtask

  // Ratio write while locked
  task automatic ratio_case(input logic [1:0] first, input logic [1:0] second);
    logic locked;
    plant.seed = 51 + first;
    lock_from_reset(first, locked);
    if (!locked)
      return;
    target_count = 128 * plant.ratio_n(second);
    ctrl_write(1'b1, 1'b1, second, 1'b0, 1'b0);
    wait_locked(60.0, locked);
    check(locked && ratio == second, $sformatf("locks again at ratio %0d", second));
    if (locked)
      check_locked(plant.ratio_n(second), "after the ratio write");
  endtask

  // Reset while locked
  task automatic reset_case();
    logic locked, err;
    logic [3:0] band_before;
    real  at;
    plant.seed = 61;
    lock_from_reset(2'd2, locked);
    if (!locked)
      return;
    #3333;
    band_before = band;
    at = $realtime;
    rst_n = 1'b0;
    #1;
    check(gate_en === 1'b0, "gate_en drops at once with reset");
    check(band == band_before && ring_en === 1'b1, "codes and ring held until the gate parks");
    wait (parked === 1'b1);
    #30000;
    check(ring_en === 1'b0 && bias_en === 1'b0 && inj_en === 1'b0 && cp_en === 1'b0,
          "ring, bias, injection and pump off once parked");
    #200000;
    rst_n = 1'b1;
    #200000;
    ctrl_write(1'b1, 1'b1, 2'd2, 1'b0, 1'b0);
    wait_locked(60.0, locked);
    check(locked, "locks again after reset");
    if (locked)
      check_locked(8, "later reset");
  endtask

  // Calibration that cannot succeed
  task automatic fail_case(input real scale, input real krel_scale);
    logic        locked, opened;
    logic [15:0] status;
    plant.seed       = 71;
    plant.freq_scale = scale;
    plant.krel_scale = krel_scale;
    opened = 1'b0;
    fork : run
      begin
        lock_from_reset_expect_fail();
      end
      begin
        @(posedge gate_en);
        opened = 1'b1;
      end
    join_any
    disable run;
    read_status(status);
    check(status[2] === 1'b1 && status[0] === 1'b0, "STATUS.cal_fail set, not locked");
    check(!opened && plant.open === 1'b0, "gate never opened");
    check(stage() == FAIL && ring_en === 1'b0, "ring stopped in FAIL");
  endtask

  task automatic lock_from_reset_expect_fail();
    logic locked;
    reset_pulse();
    watch = 1'b1;
    ctrl_write(1'b1, 1'b1, 2'd2, 1'b0, 1'b0);
    wait_locked(60.0, locked);
  endtask

  // Detector offset from the won flip, from the given trim preset
  // The loop balances lag(trim) - offset late, so with the preset's balance past the late or
  // early threshold PHASE must still leave and TRIM walk the whole way.
  task automatic offset_case(input real offset_ps, input int preset);
    logic locked;
    real  balance;
    plant.seed           = 81;
    plant.pump_offset_ps = offset_ps;
    trim_preset          = preset;
    $display("  preset %0d balances %0.2f ps late", preset, plant.lag_ps(preset) - offset_ps);
    lock_from_reset(2'd2, locked);
    if (!locked)
      return;
    balance = plant.lag_ps(trim) - offset_ps;
    check(dut.u_seq.trim_fail === 1'b0, "trim found");
    check(balance > -4.0 && balance < 4.0,
          $sformatf("trim %0d balances the detector %0.2f ps late, within 4 ps of the won flip",
                    trim, balance));
    check_locked(8, "with the offset");
  endtask

  // Case table
  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("ERROR no case given");
      $finish;
    end
    $display("case %s", case_name);
    if (case_name == "lock_n6_a")
      lock_case(2'd0, 1.03, 418.0, 1);
    else if (case_name == "lock_n6_b")
      lock_case(2'd0, 0.97, 800.0, 2);
    else if (case_name == "lock_n6_c")
      lock_case(2'd0, 1.012, 0.0, 3);
    else if (case_name == "lock_n7_a")
      lock_case(2'd1, 1.03, 418.0, 4);
    else if (case_name == "lock_n7_b")
      lock_case(2'd1, 0.97, 800.0, 5);
    else if (case_name == "lock_n7_c")
      lock_case(2'd1, 0.988, 0.0, 6);
    else if (case_name == "lock_n8_a")
      lock_case(2'd2, 1.03, 418.0, 7);
    else if (case_name == "lock_n8_b")
      lock_case(2'd2, 0.97, 800.0, 8);
    else if (case_name == "lock_n8_c")
      lock_case(2'd2, 1.015, 0.0, 9);
    else if (case_name == "band_midway_n8")
      lock_case(2'd2, midway(2'd2, 0), 0.0, 10);
    else if (case_name == "band_midway_n6")
      lock_case(2'd0, midway(2'd0, 4), 0.0, 12);
    else if (case_name == "band_fine_n8")
      lock_case(2'd2, 800.0 / 1.10 / plant.band0_mhz, 0.0, 13);
    else if (case_name == "freq_trickle_strong") begin
      // A trickle window 1.7 times the 0.1% that FREQ sizes its steps for, as at ff_cold
      plant.trickle_gain = 1.7;
      lock_case(2'd0, 1.012, 0.0, 14);
    end else if (case_name == "trim_offset_pos")
      offset_case(6.0, 8);
    else if (case_name == "trim_offset_neg")
      offset_case(-6.0, 8);
    else if (case_name == "trim_offset_late")
      offset_case(-8.0, 15);
    else if (case_name == "trim_offset_early")
      offset_case(10.0, 0);
    else if (case_name == "cal_fail_band")
      fail_case(0.6, 1.0);
    else if (case_name == "cal_fail_gain")
      fail_case(1.0, 0.1);
    else if (case_name == "reflost_bias")
      loss_case(BIAS, 1, 2.0);
    else if (case_name == "reflost_band")
      loss_case(BAND, 2, 2.0);
    else if (case_name == "reflost_freq")
      loss_case(FREQ, 1, 2.0);
    else if (case_name == "reflost_gain")
      loss_case(GAIN, 2, 2.0);
    else if (case_name == "reflost_phase")
      loss_case(PHASE, 1, 2.0);
    else if (case_name == "reflost_trim")
      loss_case(TRIM, 2, 2.0);
    else if (case_name == "reflost_locked")
      loss_case(LOCKED, 1, 2.0);
    else if (case_name == "ref_stuck_high")
      stuck_case(1);
    else if (case_name == "ref_stuck_low")
      stuck_case(2);
    else if (case_name == "ratio_8_to_6")
      ratio_case(2'd2, 2'd0);
    else if (case_name == "ratio_6_to_7")
      ratio_case(2'd0, 2'd1);
    else if (case_name == "reset_locked")
      reset_case();
    else if (case_name == "div_35")
      div_sweep_case(35.0, 0.0);
    else if (case_name == "div_50")
      div_sweep_case(50.0, 0.0);
    else if (case_name == "div_50_shifted")
      div_sweep_case(50.0, 5000.0);
    else if (case_name == "div_75")
      div_sweep_case(75.0, 0.0);
    else if (case_name == "div_100")
      div_sweep_case(100.0, 0.0);
    else if (case_name == "div_150")
      div_sweep_case(150.0, 0.0);
    else if (case_name == "div_200")
      div_sweep_case(200.0, 0.0);
    else if (case_name == "div_250")
      div_sweep_case(250.0, 0.0);
    else if (case_name == "div_333")
      div_sweep_case(333.3, 0.0);
    else if (case_name == "count_delay_n6")
      count_case(2'd0);
    else if (case_name == "count_delay_n7")
      count_case(2'd1);
    else if (case_name == "count_delay_n8")
      count_case(2'd2);
    else if (case_name == "bus_refusals")
      bus_case();
    else begin
      $display("ERROR unknown case %s", case_name);
      $finish;
    end

    // Whole-run monitors
    check(plant.runts == 0, $sformatf("%0d output pulses under 40%% of the period (narrowest %0.1f%% at %0.3f us)",
          plant.runts, plant.runt_pct, plant.runt_time / 1.0e6));
    $display("  narrowest output pulse %0.1f%% of the period", plant.runt_pct);
    $display("result %s checks = %0d failures = %0d", case_name, checks, failures);
    $finish;
  end

  // Simulated-time limit
  initial begin
    #400000000;
    failures = failures + 1;
    $display("FAIL %s: simulated-time limit of 400 us reached", case_name);
    $display("result %s checks = %0d failures = %0d", case_name, checks, failures);
    $finish;
  end

endmodule
