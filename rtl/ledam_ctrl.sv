// Ledam controller

module ledam_ctrl (
  input  logic        rst_n,

  // Plant
  input  logic        refck,
  input  logic        div,
  input  logic        won,
  input  logic        late,
  input  logic        early,
  input  logic        parked,
  input  logic        state3,
  input  logic        state2,
  input  logic        state1,
  input  logic        state0,

  // Register bus
  input  logic        bus_clk,
  input  logic        bus_sel,
  input  logic        bus_we,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        bus_err,

  // Analog controls
  output logic        bias_en,
  output logic        ring_en,
  output logic        cnt_rst_n,
  output logic        inj_en,
  output logic        acq,
  output logic        cp_en,
  output logic        preset,
  output logic        trickle,
  output logic        pump_up,
  output logic        pump_dn,
  output logic        gate_en,
  output logic        ratio1,
  output logic        ratio0,
  output logic        band3,
  output logic        band2,
  output logic        band1,
  output logic        band0,
  output logic        trim3,
  output logic        trim2,
  output logic        trim1,
  output logic        trim0,
  output logic        cp_gain4,
  output logic        cp_gain3,
  output logic        cp_gain2,
  output logic        cp_gain1,
  output logic        cp_gain0
);

  // Resets
  // The codes are cleared only once the gate reports parked, which it also does while the
  // ring is stopped, so a reset while the clock runs cannot cut a pulse. gate_en alone is
  // cleared at once.
  logic hard_arst_n, ref_rst_n, soft_rst_n, div_rst_n, bus_rst_n;

  assign hard_arst_n = rst_n | ~parked;

  ledam_reset_sync u_ref_rst (.clk(refck), .arst_n(hard_arst_n), .rst_n(ref_rst_n));
  ledam_reset_sync u_soft_rst (.clk(refck), .arst_n(rst_n), .rst_n(soft_rst_n));
  ledam_reset_sync u_div_rst (.clk(div), .arst_n(hard_arst_n), .rst_n(div_rst_n));
  ledam_reset_sync u_bus_rst (.clk(bus_clk), .arst_n(rst_n), .rst_n(bus_rst_n));

  // Plant inputs into the reference domain
  logic won_sync, late_sync, early_sync, parked_sync;

  ledam_sync #(.WIDTH(4)) u_plant (
    .clk(refck), .rst_n(ref_rst_n), .d({won, late, early, parked}),
    .q({won_sync, late_sync, early_sync, parked_sync})
  );

  // Settings, bus to reference domain
  logic        enable_bus, oe_bus, manual_bus, restart_bus;
  logic [1:0]  ratio_bus;
  logic [3:0]  band_force_bus, trim_preset_bus;
  logic [13:0] settings_held;
  logic        settings_req, settings_ack, settings_pending, pending;
  logic        enable, oe, manual, restart_flip;
  logic [1:0]  ratio_req;
  logic [3:0]  band_force, trim_preset;

  ledam_hs_tx #(.WIDTH(14)) u_settings_tx (
    .clk(bus_clk), .rst_n(bus_rst_n),
    .data({enable_bus, oe_bus, ratio_bus, manual_bus, band_force_bus, trim_preset_bus, restart_bus}),
    .ack(settings_ack), .held(settings_held), .req(settings_req), .pending(settings_pending)
  );

  ledam_hs_rx #(.WIDTH(14)) u_settings_rx (
    .clk(refck), .rst_n(ref_rst_n), .held(settings_held), .req(settings_req),
    .data({enable, oe, ratio_req, manual, band_force, trim_preset, restart_flip}),
    .ack(settings_ack)
  );

  // Divided-clock domain
  logic [7:0]  rise_gray, fall_gray;
  logic        ref_lost_div, lost_ack;
  logic        pump_req, pump_dir_up, pump_ack, pump_up_div, pump_dn_div, pumping_div;
  logic [4:0]  pump_windows;
  logic        cnt_rst_n_q;

  ledam_divcount u_divcount (
    .div(div), .cnt_rst_n(cnt_rst_n_q), .rise_gray(rise_gray), .fall_gray(fall_gray)
  );

  ledam_refloss u_refloss (
    .refck(refck), .ref_rst_n(ref_rst_n), .div(div), .div_rst_n(div_rst_n),
    .lost_ack(lost_ack), .ref_lost(ref_lost_div)
  );

  ledam_pumper u_pumper (
    .div(div), .div_rst_n(div_rst_n), .req(pump_req), .up(pump_dir_up), .windows(pump_windows),
    .ack(pump_ack), .pump_up(pump_up_div), .pump_dn(pump_dn_div), .pumping(pumping_div)
  );

  // Divided-clock results into the reference domain
  logic        ref_lost_sync, pump_ack_sync;
  logic [10:0] total;
  logic [1:0]  ratio;

  ledam_sync #(.WIDTH(2)) u_div_flags (
    .clk(refck), .rst_n(ref_rst_n), .d({ref_lost_div, pump_ack}), .q({ref_lost_sync, pump_ack_sync})
  );

  ledam_count u_count (
    .refck(refck), .rst_n(ref_rst_n), .ratio(ratio), .state({state3, state2, state1, state0}),
    .rise_gray(rise_gray), .fall_gray(fall_gray), .total(total)
  );

  // Sequencer
  logic        bias_en_q, ring_en_q, inj_en_q, acq_q, cp_en_q, preset_q, trickle_q, gate_en_q;
  logic [3:0]  band, trim;
  logic [4:0]  cp_gain;
  logic        locked, cal_fail, trim_fail, cal_busy;
  logic [11:0] count_last;

  ledam_seq u_seq (
    .refck(refck), .rst_n(ref_rst_n), .soft_rst_n(soft_rst_n),
    .enable(enable), .oe(oe), .ratio_req(ratio_req), .manual(manual), .band_force(band_force),
    .trim_preset(trim_preset), .restart_flip(restart_flip),
    .won(won_sync), .late(late_sync), .early(early_sync), .parked(parked_sync),
    .ref_lost(ref_lost_sync), .total(total), .pump_ack(pump_ack_sync),
    .bias_en(bias_en_q), .ring_en(ring_en_q), .cnt_rst_n(cnt_rst_n_q), .inj_en(inj_en_q),
    .acq(acq_q), .cp_en(cp_en_q), .preset(preset_q), .trickle(trickle_q), .gate_en(gate_en_q),
    .ratio(ratio), .band(band), .trim(trim), .cp_gain(cp_gain),
    .pump_req(pump_req), .pump_up(pump_dir_up), .pump_windows(pump_windows),
    .lost_ack(lost_ack), .locked(locked), .cal_fail(cal_fail), .trim_fail(trim_fail),
    .cal_busy(cal_busy), .count_last(count_last)
  );

  // Status, reference domain to bus
  // The settings acknowledge rides along two cycles late, after the sequencer has acted on
  // the setting, so the bus never sees a setting taken but the old busy flag.
  logic [1:0]  seen_delay;
  logic [29:0] status_held;
  logic        status_req, status_ack, status_pending;
  logic        locked_bus, cal_fail_bus, trim_fail_bus, cal_busy_bus, seen_bus;
  logic [3:0]  band_bus, trim_bus;
  logic [4:0]  cp_gain_bus;
  logic [11:0] count_bus;
  logic        ref_lost_bus;

  always_ff @(posedge refck or negedge ref_rst_n)
    if (!ref_rst_n)
      seen_delay <= '0;
    else
      seen_delay <= {seen_delay[0], settings_ack};

  ledam_hs_tx #(.WIDTH(30)) u_status_tx (
    .clk(refck), .rst_n(ref_rst_n),
    .data({locked, cal_fail, trim_fail, cal_busy, band, trim, cp_gain, count_last, seen_delay[1]}),
    .ack(status_ack), .held(status_held), .req(status_req), .pending(status_pending)
  );

  ledam_hs_rx #(.WIDTH(30)) u_status_rx (
    .clk(bus_clk), .rst_n(bus_rst_n), .held(status_held), .req(status_req),
    .data({locked_bus, cal_fail_bus, trim_fail_bus, cal_busy_bus, band_bus, trim_bus, cp_gain_bus,
           count_bus, seen_bus}),
    .ack(status_ack)
  );

  ledam_sync u_lost_bus (.clk(bus_clk), .rst_n(bus_rst_n), .d(ref_lost_div), .q(ref_lost_bus));

  assign pending = settings_pending || (seen_bus != settings_req);

  ledam_regs u_regs (
    .bus_clk(bus_clk), .rst_n(bus_rst_n), .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .bus_err(bus_err),
    .enable(enable_bus), .oe(oe_bus), .ratio(ratio_bus), .manual(manual_bus),
    .band_force(band_force_bus), .trim_preset(trim_preset_bus), .restart_flip(restart_bus),
    .pending(pending),
    .locked(locked_bus), .ref_lost(ref_lost_bus), .cal_fail(cal_fail_bus), .trim_fail(trim_fail_bus),
    .cal_busy(cal_busy_bus), .band(band_bus), .trim(trim_bus), .cp_gain(cp_gain_bus),
    .count(count_bus)
  );

  // Outputs
  // A lost reference turns pump, injection and gate off from the div domain alone.
  assign bias_en   = bias_en_q;
  assign ring_en   = ring_en_q;
  assign cnt_rst_n = cnt_rst_n_q;
  assign inj_en    = inj_en_q & ~ref_lost_div;
  assign acq       = acq_q;
  assign cp_en     = (cp_en_q | pumping_div) & ~ref_lost_div;
  assign preset    = preset_q;
  assign trickle   = trickle_q;
  assign pump_up   = pump_up_div & ~ref_lost_div;
  assign pump_dn   = pump_dn_div & ~ref_lost_div;
  assign gate_en   = gate_en_q & ~ref_lost_div;

  assign {ratio1, ratio0}                                  = ratio;
  assign {band3, band2, band1, band0}                      = band;
  assign {trim3, trim2, trim1, trim0}                      = trim;
  assign {cp_gain4, cp_gain3, cp_gain2, cp_gain1, cp_gain0} = cp_gain;

endmodule
