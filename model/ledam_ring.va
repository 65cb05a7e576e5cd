// Ledam ring phase integrator

`include "disciplines.vams"
`include "constants.vams"

module ledam_ring(vctrl, band3, band2, band1, band0, trim3, trim2, trim1, trim0, ring_en, en,
                  acq, refn, refd, drift, ck, fbd, won, late, early, lead, x, y);
  input vctrl, band3, band2, band1, band0, trim3, trim2, trim1, trim0, ring_en, en, acq, refn,
        refd, drift;
  output ck, fbd, won, late, early, lead;
  // The oscillator's two states are ports, so that a deck can set their initial angle
  inout x, y;
  electrical vctrl, band3, band2, band1, band0, trim3, trim2, trim1, trim0, ring_en, en, acq,
             refn, refd, drift, ck, fbd, won, late, early, lead, x, y;
  electrical jump, held, on;

  // Band law, period quadratic in the code at vmid (s)
  parameter real period0 = 1.25e-9;
  parameter real period1 = 0.05e-9;
  parameter real period2 = 0.0;
  // Fine tuning: ln(f / f(vmid)) at seven vctrl levels, linear in between and held beyond
  parameter real vmid = 0.85;
  parameter real tune_v0 = 0.45;
  parameter real tune_v1 = 0.65;
  parameter real tune_v2 = 0.75;
  parameter real tune_v3 = 0.85;
  parameter real tune_v4 = 0.95;
  parameter real tune_v5 = 1.05;
  parameter real tune_v6 = 1.25;
  parameter real tune_r0 = -0.6;
  parameter real tune_r1 = -0.3;
  parameter real tune_r2 = -0.15;
  parameter real tune_r3 = 0.0;
  parameter real tune_r4 = 0.15;
  parameter real tune_r5 = 0.3;
  parameter real tune_r6 = 0.6;
  // ck duty cycle and its rising edge after the natural n0 fall, in cycles
  parameter real duty = 0.5;
  parameter real ck_rise = 0.2;
  // Start: the stopped angle in cycles and the time constant of the start
  parameter real stop_angle = 0.35;
  parameter real start_tau = 1e-9;
  // Takeover: window lead W as a share of the period (acq low and high), reference to n0
  // delay d, share alpha, hold-off H, reference edge time. A reference at s against the
  // natural edge puts n0 at alpha (s + d) + (1 - alpha) H, from W early up to the hold-off's
  // end, and the window closes for a later one.
  parameter real lead_narrow = 0.035;
  parameter real lead_acq = 0.11;
  parameter real ref_delay = 30e-12;
  parameter real alpha = 0.9;
  parameter real holdoff = 0.0;
  parameter real ref_edge = 40e-12;
  // Samplers: n0's advance where won, late and early flip
  parameter real won_tie = 0.0;
  parameter real late_advance = 20e-12;
  parameter real early_delay = 20e-12;
  // Detector: reference time at its balance against the natural n0 edge, per trim code
  parameter real balance0 = -20e-12;
  parameter real balance_step = 2.5e-12;
  // Edge sharpness of ck and fbd
  parameter real sharp = 20.0;

  real band, code, period, v, ln_ratio, f, w, c, s, r, turn, cn, rn, opening, closing, d_open,
       d_close, sn, theta_n, jn, hn, en_in, acq_in, ring,
       g, gd, pull, target, k, lead_angle, open_at, zone, hold, rate, stop, dstop, pd_at, lw,
       t_lead, share, rest;

  // Angle of (c, s) after the given angle, in (-pi, pi]
  analog function real after;
    input c, s, a;
    real c, s, a;
    after = atan2(s * cos(a) - c * sin(a), c * cos(a) + s * sin(a));
  endfunction

  // Linear step of the given width, centred on zero
  analog function real ramp;
    input d, width;
    real d, width;
    ramp = min(1.0, max(0.0, d / width + 0.5));
  endfunction

  // Logistic step, 0.5 + 0.5 tanh(z). OpenVAF folds 2 * (0.5 + 0.5 * tanh(z)) to tanh(z) - 0
  // where tanh saturates, so tanh is not used.
  analog function real step;
    input z;
    real z;
    step = 1 / (1 + exp(-2 * min(50.0, max(-50.0, z))));
  endfunction

  analog function real level;
    input value;
    real value;
    level = step((value - 0.5) / 0.02);
  endfunction

  analog begin
    // Frequency from band, vctrl and drift
    band = 8 * level(V(band3)) + 4 * level(V(band2)) + 2 * level(V(band1)) + level(V(band0));
    code = 8 * level(V(trim3)) + 4 * level(V(trim2)) + 2 * level(V(trim1)) + level(V(trim0));
    period = period0 + period1 * band + period2 * band * band;
    v = V(vctrl);
    if (v <= tune_v0)
      ln_ratio = tune_r0;
    else if (v <= tune_v1)
      ln_ratio = tune_r0 + (tune_r1 - tune_r0) * (v - tune_v0) / (tune_v1 - tune_v0);
    else if (v <= tune_v2)
      ln_ratio = tune_r1 + (tune_r2 - tune_r1) * (v - tune_v1) / (tune_v2 - tune_v1);
    else if (v <= tune_v3)
      ln_ratio = tune_r2 + (tune_r3 - tune_r2) * (v - tune_v2) / (tune_v3 - tune_v2);
    else if (v <= tune_v4)
      ln_ratio = tune_r3 + (tune_r4 - tune_r3) * (v - tune_v3) / (tune_v4 - tune_v3);
    else if (v <= tune_v5)
      ln_ratio = tune_r4 + (tune_r5 - tune_r4) * (v - tune_v4) / (tune_v5 - tune_v4);
    else if (v <= tune_v6)
      ln_ratio = tune_r5 + (tune_r6 - tune_r5) * (v - tune_v5) / (tune_v6 - tune_v5);
    else
      ln_ratio = tune_r6;
    f = exp(ln_ratio) * (1 + V(drift)) / period;
    w = 2 * `M_PI * f;

    // Actual n0 angle, and the natural angle without this window's pull and hold
    // The oscillator turns once in eight ring cycles, which divides the phase error of the
    // trapezoidal rule per ring cycle by 64.
    r = sqrt(V(x) * V(x) + V(y) * V(y));
    turn = 8 * atan2(V(y), V(x));
    c = cos(turn);
    s = sin(turn);
    jn = V(jump);
    hn = V(held);
    cn = c * cos(hn - jn) - s * sin(hn - jn);
    sn = s * cos(hn - jn) + c * sin(hn - jn);
    theta_n = atan2(sn, cn);
    en_in = level(V(en));
    acq_in = level(V(acq));
    ring = V(on);

    // Gated reference: the reference while the window is open in an enabled cycle
    share = min(alpha, 0.999);
    t_lead = (lead_narrow + acq_in * (lead_acq - lead_narrow)) / f;
    open_at = -w * ((t_lead + (1 - share) * holdoff) / share + ref_delay);
    lw = w * ref_edge;
    rn = min(1.0, max(0.0, V(refn)));
    d_open = after(cn, sn, open_at);
    d_close = after(cn, sn, w * (holdoff - ref_delay));
    opening = ramp(d_open, lw);
    // The close is a model's edge, not a timing, so it is kept sharp (1 ps) to leave the
    // reference's own edge whole up to the hold-off's end.
    closing = 1 - ramp(d_close, w * 1e-12);
    g = rn * en_in * min(opening, closing);

    // Rise of the gated reference, from the reference's slope (refd, 1 on a rising edge of
    // ref_edge) and the window's opening ramp, which the natural angle crosses at w
    // Both are given, not differentiated, so the pull's total does not depend on the time step.
    gd = en_in * (max(0.0, V(refd)) / ref_edge * min(opening, closing)
                  + rn * ((abs(d_open) < lw / 2 && opening < closing) ? w * ring / lw : 0.0));

    // Takeover pull toward the angle that puts n0's edge ref_delay after the gate's crossing,
    // moved by the hold-off still to come, so that 1 - alpha of the ring's own edge remains
    // The pull is linear in the wrapped angle, not a sine, since the gap inside the hold-off
    // reaches a radian.
    k = -ln(1 - share);
    rest = max(0.0, holdoff - V(held) / w);
    target = w * ((g - 0.5) * ref_edge - ref_delay - (1 - share) / share * rest);
    pull = -k * gd * after(c, s, target);

    // Hold-off: without a reference, n0 waits holdoff after the natural edge
    zone = min(ramp(after(cn, sn, -w * holdoff), lw / 2), 1 - ramp(theta_n, lw / 2));
    hold = (holdoff > 0) ? zone * en_in * max(0.0, 1 - 20 * g) : 0.0;

    // Stop: turn forward to the stopped angle while ring_en is low
    dstop = after(c, s, 2 * `M_PI * stop_angle);
    stop = (1 - level(V(ring_en))) * (w * 0.5 * (1 - cos(dstop)) - 1e9 * sin(dstop));
    rate = w * ring * (1 - hold) + pull + stop;

    // Oscillator at an eighth of the ring's rate, amplitude held at 1 (time in ns)
    I(x) <+ 1e-9 * ddt(V(x)) + 1e-9 * (rate / 8 * V(y) - 2e9 * V(x) * (1 - r * r));
    I(y) <+ 1e-9 * ddt(V(y)) - 1e-9 * (rate / 8 * V(x) + 2e9 * V(y) * (1 - r * r));

    // Pull and hold of this window cycle, cleared between windows
    I(jump) <+ 1e-9 * ddt(V(jump)) - 1e-9 * (pull - 2e10 * (1 - en_in) * V(jump));
    I(held) <+ 1e-9 * ddt(V(held)) - 1e-9 * (w * ring * hold - 2e10 * (1 - en_in) * V(held));

    // Start with a time constant, stop at once
    I(on) <+ 1e-9 * ddt(V(on)) - 1e-9 * (level(V(ring_en)) * (1 - V(on)) / start_tau
                                         - (1 - level(V(ring_en))) * V(on) * 5e10);

    // Outputs: ck, the detector's view of fb, and the samplers' comparators
    V(ck) <+ step(sharp * (cos(after(c, s, 2 * `M_PI * (ck_rise + duty / 2))) - cos(`M_PI * duty)));
    pd_at = w * (balance0 + balance_step * code);
    // fbd rises with fb and falls after the window has closed, as the detector's flop
    V(fbd) <+ step(sharp * sin(after(cn, sn, pd_at)))
              * (1 - ramp(after(cn, sn, 2 * `M_PI * ck_rise), lw));
    lead_angle = jn - hn;
    V(lead) <+ lead_angle / w * 1e12;
    V(won) <+ step((lead_angle / w - won_tie) / 0.2e-12);
    V(late) <+ step((lead_angle / w - late_advance) / 0.2e-12);
    V(early) <+ step((-lead_angle / w - early_delay) / 0.2e-12);
  end
endmodule
