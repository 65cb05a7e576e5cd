// Behavioural plant for the controller bench

`timescale 1ps/1fs

module ledam_plant (
  input  logic       bias_en,
  input  logic       ring_en,
  input  logic       cnt_rst_n,
  input  logic       inj_en,
  input  logic       acq,
  input  logic       cp_en,
  input  logic       preset,
  input  logic       trickle,
  input  logic       pump_up,
  input  logic       pump_dn,
  input  logic       gate_en,
  input  logic [1:0] ratio,
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  logic [4:0] cp_gain,
  output logic       refck,
  output logic       div,
  output logic       won,
  output logic       late,
  output logic       early,
  output logic       parked,
  output logic [3:0] state,
  output logic       out
);

  // Measured tt figures
  // Bands at vmid from the window bench, period linear in the code; fine tuning shaped to
  // the ring bench (K_rel 1.9 /V at vmid, -29% at 0.45 V, +40% at 1.25 V).
  real vmid = 0.85;
  real band0_mhz = 797.0;
  real band15_mhz = 389.0;
  real i_unit = 0.425e-6;
  real c_loop = 1.09e-12;
  real detector_gain = 1.09;
  real w_narrow_band0 = 0.042;
  real w_narrow_band15 = 0.034;
  real w_acq = 0.114;
  real late_ps = 20.0;
  real early_ps = 20.0;
  // Takeover: the share of the reference's timing that sets n0, and how long the fb branch is
  // held off after its natural edge in the window cycle
  real alpha = 0.9;
  real holdoff_ps = 60.0;
  real lag0_ps = -19.6;
  real lag15_ps = 22.0;
  real counter_ps = 150.0;
  real release_ps = 100.0;

  // Case settings
  real    freq_scale = 1.0;
  real    krel_scale = 1.0;
  real    trickle_gain = 1.0;
  real    pump_offset_ps = 0.0;
  real    jitter_ps = 1.0;
  real    start_min_ps = 418.0;
  real    start_max_ps = 800.0;
  real    div_delay_ps = 0.0;
  real    ref_phase_ps = 0.0;
  integer seed = 1;
  integer ref_mode = 0;
  logic   div_direct = 1'b0;
  real    div_direct_ps = 10000.0;
  real    div_direct_phase_ps = 0.0;

  // Observed figures
  real    vctrl = 0.85;
  real    period_ps = 1250.0;
  real    last_skew_ps = 0.0;
  real    skew_history [0:15];
  integer windows = 0;
  integer ck_edges = 0;
  integer runts = 0;
  real    runt_pct = 100.0;
  real    runt_time = 0.0;
  real    last_start_ps = 0.0;

  logic ref_level = 1'b0;
  logic ck = 1'b1;
  logic div_ring;
  logic div_gen = 1'b0;

  assign refck = ref_level;
  assign div   = div_direct ? div_gen : div_ring;

  // Tuning curve
  function automatic real tuning(input real v);
    real points_v [0:6];
    real points_f [0:6];
    points_v = '{0.0, 0.45, 0.75, 0.85, 0.95, 1.25, 1.8};
    points_f = '{0.55, 0.71, 0.81, 1.0, 1.19, 1.40, 1.50};
    if (v <= points_v[0])
      return points_f[0];
    for (int i = 0; i < 6; i++)
      if (v <= points_v[i+1])
        return points_f[i] + (points_f[i+1] - points_f[i]) * (v - points_v[i])
                             / (points_v[i+1] - points_v[i]);
    return points_f[6];
  endfunction

  function automatic real band_period_ps(input logic [3:0] code);
    real t0, t15;
    t0  = 1.0e6 / band0_mhz;
    t15 = 1.0e6 / band15_mhz;
    return t0 + (t15 - t0) * code / 15.0;
  endfunction

  function automatic real ring_period_ps(input logic [3:0] code, input real v);
    real ratio_at_v;
    ratio_at_v = 1.0 + krel_scale * (tuning(v) - 1.0);
    return band_period_ps(code) / (ratio_at_v * freq_scale);
  endfunction

  function automatic real krel(input real v);
    real f_low, f_high;
    f_low  = 1.0 / ring_period_ps(band, v - 0.01);
    f_high = 1.0 / ring_period_ps(band, v + 0.01);
    return (f_high - f_low) / 0.02 * ring_period_ps(band, v);
  endfunction

  function automatic real pump_amps(input logic [4:0] code, input logic one_unit);
    real scale;
    if (one_unit)
      return i_unit * trickle_gain;
    case (code[4:3])
      2'd0: scale = 1.0;
      2'd1: scale = 43.0 / 29.0;
      2'd2: scale = 64.0 / 29.0;
      default: scale = 95.0 / 29.0;
    endcase
    return i_unit * scale * (17 + code[2:0]);
  endfunction

  function automatic real lag_ps(input logic [3:0] code);
    return lag0_ps + (lag15_ps - lag0_ps) * code / 15.0;
  endfunction

  function automatic int ratio_n(input logic [1:0] code);
    return (code == 2'd0) ? 6 : (code == 2'd1) ? 7 : 8;
  endfunction

  // Counter state in Gray code, as selcnt counts
  function automatic logic [3:0] state_code(input int n, input int index);
    logic [3:0] six [0:5];
    logic [3:0] seven [0:6];
    logic [3:0] eight [0:7];
    six   = '{4'b0000, 4'b0010, 4'b0110, 4'b1110, 4'b1100, 4'b1000};
    seven = '{4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1110, 4'b1100, 4'b1000};
    eight = '{4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b1110, 4'b1100, 4'b1000};
    if (n == 6)
      return six[index];
    else if (n == 7)
      return seven[index];
    return eight[index];
  endfunction

  // Reference, a 50% square wave unless it is stopped
  real ref_rise = -1.0e9;
  real ref_fall = -1.0e9;
  logic armed = 1'b1;

  initial begin
    #(ref_phase_ps);
    forever begin
      if (ref_mode == 0) begin
        ref_level = 1'b1;
        #5000.0;
        ref_level = 1'b0;
        #5000.0;
      end else begin
        ref_level = (ref_mode == 1);
        #1000.0;
      end
    end
  end

  always @(posedge ref_level) ref_rise = $realtime;
  always @(negedge ref_level) begin
    ref_fall = $realtime;
    armed    = 1'b1;
  end

  // Direct div for the reference-loss sweep, locked to the reference
  initial begin
    wait (div_direct);
    @(posedge ref_level);
    #(div_direct_phase_ps);
    forever begin
      div_gen = 1'b1;
      #(div_direct_ps / 2.0);
      div_gen = 1'b0;
      #(div_direct_ps / 2.0);
    end
  end

  // Counter outputs through transport delays
  // Updates still in flight when the counter is reset arrive while it is held, and both
  // outputs are cleared again at its release, long after the last of them.
  integer     index = 0;
  logic [3:0] state_late = 4'b0000;
  logic       div_late = 1'b0;

  task automatic counter_outputs(input logic [3:0] code);
    state_late <= #(counter_ps) code;
    div_late   <= #(counter_ps + div_delay_ps) code[2];
  endtask

  always @(negedge cnt_rst_n)
    index = 0;

  always @(posedge cnt_rst_n) begin
    state_late = 4'b0000;
    div_late   = 1'b0;
  end

  assign state    = cnt_rst_n ? state_late : 4'b0000;
  assign div_ring = cnt_rst_n & div_late;

  initial begin
    won   = 1'b0;
    late  = 1'b0;
    early = 1'b0;
  end

  // Output gate: two flops on ck, a latch open while ck is low
  logic hold1 = 1'b0, hold2 = 1'b0, open = 1'b0;
  real  out_rise = 0.0, out_fall = 0.0;

  always @(posedge ck or negedge ring_en)
    if (!ring_en) begin
      hold1 <= 1'b0;
      hold2 <= 1'b0;
    end else begin
      hold2 <= hold1;
      hold1 <= gate_en;
    end

  always @(negedge ck or negedge ring_en)
    if (!ring_en)
      open <= 1'b0;
    else
      open <= hold2;

  assign out    = ck & open;
  assign #100 parked = !(open || hold1 || hold2);

  // Pulses narrower than 40% of the period
  always @(posedge out) begin
    if (out_fall > out_rise && $realtime - out_fall < 1.5 * period_ps)
      note_pulse(($realtime - out_fall) / period_ps * 100.0);
    out_rise = $realtime;
  end

  always @(negedge out) begin
    out_fall = $realtime;
    note_pulse((out_fall - out_rise) / period_ps * 100.0);
  end

  task automatic note_pulse(input real pct);
    if (pct < runt_pct) begin
      runt_pct  = pct;
      runt_time = $realtime;
    end
    if (pct < 40.0)
      runts = runts + 1;
  endtask

  // Vctrl follows the preset
  always @(preset)
    if (preset)
      vctrl = vmid;

  // Ring, one fb cycle a pass
  real    start_ps, t_fb, t_edge, t_open, t_hold, t_take, t_up, tau, pulse_amps, win_start;
  real    period_next;
  logic   window, injected, forced_up, forced_dn, ref_at_open, armed_at_open;
  integer n;

  initial begin
    forever begin
      ck = 1'b1;
      wait (ring_en === 1'b1 && bias_en === 1'b1);
      start_ps      = release_ps + $dist_uniform(seed, $rtoi(start_min_ps), $rtoi(start_max_ps));
      last_start_ps = start_ps;
      #(start_ps);
      if (preset)
        vctrl = vmid;
      period_ps = ring_period_ps(band, vctrl);
      t_fb      = $realtime + period_ps / 3.0;
      #(period_ps / 6.0);
      win_start = $realtime;
      while (ring_en === 1'b1) begin
        // n1 falls, ck falls
        ck = 1'b0;
        n  = ratio_n(ratio);
        window = (index == n - 1);

        // Takeover at the mux in the window cycle
        // A reference from the window's opening to the hold-off's end sets n0 with the share
        // alpha; without one, fb pulls n0 down when the hold-off ends.
        injected = 1'b0;
        t_edge   = t_fb;
        if (window && inj_en) begin
          t_open = t_fb - period_ps * (acq ? w_acq
                   : w_narrow_band0 + (w_narrow_band15 - w_narrow_band0) * band / 15.0);
          t_hold = t_fb + holdoff_ps;
          #(t_open - $realtime);
          if (ref_level) begin
            injected = 1'b1;
            t_take   = t_open;
          end else begin
            #(t_hold - $realtime);
            if (ref_rise > t_open && ref_rise <= t_hold) begin
              injected = 1'b1;
              t_take   = ref_rise;
            end
          end
          t_edge = injected ? t_fb + alpha * (t_take - t_fb) : t_hold;
        end

        // n1 rises, ck rises: the counter steps and the window closes
        #(t_edge + period_ps / 3.0 - $realtime);
        if (ring_en !== 1'b1)
          break;
        ck       = 1'b1;
        ck_edges = ck_edges + 1;
        if (window) begin
          if (inj_en) begin
            won   = t_edge < t_fb;
            late  = (t_fb - t_edge) > late_ps;
            early = (t_edge - t_fb) > early_ps;
          end
          resolve_pump();
          armed = !ref_level;
        end
        if (cnt_rst_n) begin
          index = (index + 1) % n;
          counter_outputs(state_code(n, index));
        end
        if (index == n - 1) begin
          ref_at_open   = ref_level;
          armed_at_open = armed;
          forced_up     = pump_up && cp_en;
          forced_dn     = pump_dn && cp_en;
        end
        win_start = $realtime;

        // Next natural edge, with jitter
        period_next = ring_period_ps(band, vctrl);
        period_ps   = period_next;
        t_fb        = t_edge + period_next + $dist_normal(seed, 0, $rtoi(jitter_ps * 1000.0)) / 1000.0;
        #(t_fb - period_next / 6.0 - $realtime);
      end
    end
  end

  // Detector and pump at the end of a window
  task automatic resolve_pump();
    real skew;
    if (preset) begin
      vctrl = vmid;
      return;
    end
    if (!cp_en && !forced_up && !forced_dn)
      return;
    pulse_amps = pump_amps(cp_gain, trickle);
    if (forced_up || forced_dn) begin
      tau = forced_up ? period_ps : -period_ps;
    end else begin
      if (ref_at_open && armed_at_open)
        t_up = win_start;
      else if (ref_rise > win_start && ref_rise <= $realtime)
        t_up = ref_rise;
      else
        t_up = -1.0;
      if (t_up < 0.0)
        tau = -detector_gain * ($realtime - t_fb);
      else begin
        skew = t_fb - t_up;
        last_skew_ps = skew;
        skew_history[windows % 16] = skew;
        windows = windows + 1;
        tau = detector_gain * (skew - lag_ps(trim) + pump_offset_ps);
      end
      if (tau > $realtime - win_start)
        tau = $realtime - win_start;
      if (tau < -($realtime - win_start))
        tau = -($realtime - win_start);
    end
    vctrl = vctrl + pulse_amps * tau * 1.0e-12 / c_loop;
    if (vctrl < 0.0)
      vctrl = 0.0;
    if (vctrl > 1.8)
      vctrl = 1.8;
  endtask

endmodule
