// Start-up sequencer and calibrations

module ledam_seq (
  input  logic        refck,
  input  logic        rst_n,
  input  logic        soft_rst_n,

  // Settings from the register block
  input  logic        enable,
  input  logic        oe,
  input  logic [1:0]  ratio_req,
  input  logic        manual,
  input  logic [3:0]  band_force,
  input  logic [3:0]  trim_preset,
  input  logic        restart_flip,

  // Synchronised plant and domain signals
  input  logic        won,
  input  logic        late,
  input  logic        early,
  input  logic        parked,
  input  logic        ref_lost,
  input  logic [10:0] total,
  input  logic        pump_ack,

  // Analog controls
  output logic        bias_en,
  output logic        ring_en,
  output logic        cnt_rst_n,
  output logic        inj_en,
  output logic        acq,
  output logic        cp_en,
  output logic        preset,
  output logic        trickle,
  output logic        gate_en,
  output logic [1:0]  ratio,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic [4:0]  cp_gain,

  // Forced pump windows in the div domain
  output logic        pump_req,
  output logic        pump_up,
  output logic [4:0]  pump_windows,

  // Reference-loss handshake and status
  output logic        lost_ack,
  output logic        locked,
  output logic        cal_fail,
  output logic        trim_fail,
  output logic        cal_busy,
  output logic [11:0] count_last
);

  typedef enum logic [3:0] {
    IDLE, BIAS, START, BAND, FREQ, GAIN, PHASE, TRIM, LOCKED, PARK, LOST, FAIL
  } stage_t;

  typedef enum logic [2:0] {
    TO_IDLE, TO_BIAS, TO_RATIO, TO_FREQ, TO_FAIL
  } after_t;

  localparam logic [4:0] GAIN_START = 5'd11;
  localparam logic [3:0] TRIM_RESET = 4'd8;
  // g = 0.20 with a detector gain of 1: 0.20 x 512
  localparam int         GAIN_TARGET = 102;

  stage_t      stage, resume_stage;
  after_t      after;
  logic [3:0]  step;
  logic [8:0]  timer;
  logic [1:0]  guard;
  logic [10:0] mark;
  logic [11:0] measured;
  logic        band_valid, freq_valid, gain_valid, trim_valid;
  logic [3:0]  freq_steps;
  logic [1:0]  freq_passes;
  logic        full_step;
  logic        freq_trickled;
  logic [11:0] freq_before;
  logic [4:0]  freq_windows;
  logic        restart_seen;

  logic [3:0]  trial, best;
  logic [2:0]  bit_index;
  logic [11:0] best_count;
  logic [11:0] gain_low;
  logic [4:0]  gain_code, gain_from, gain_best;
  logic [15:0] won_history, late_history, early_history;
  logic        trim_moved, trim_down, trim_check;
  logic [4:0]  trim_wins, won_wins;
  logic        late_twice, early_twice;

  // Ratio constants
  // FREQ aims at 0.3% slow. Errors over 3% take a full window, smaller ones trickle windows
  // at 32 / trickle_scale counts each, which is 0.1% of the target (0.092% at tt), until a
  // trickle step has shown what a window does.
  logic [3:0]  n;
  logic [11:0] modulus, target32, target128, freq_low, freq_high, freq_centre, coarse;
  logic [5:0]  trickle_scale;

  always_comb begin
    case (ratio)
      2'd0: begin
        n = 4'd6; freq_low = 12'd765; freq_high = 12'd767; freq_centre = 12'd766;
        coarse = 12'd23; trickle_scale = 6'd42;
      end
      2'd1: begin
        n = 4'd7; freq_low = 12'd892; freq_high = 12'd895; freq_centre = 12'd893;
        coarse = 12'd27; trickle_scale = 6'd36;
      end
      default: begin
        n = 4'd8; freq_low = 12'd1019; freq_high = 12'd1022; freq_centre = 12'd1021;
        coarse = 12'd31; trickle_scale = 6'd31;
      end
    endcase
    modulus   = {n, 8'd0};
    target32  = {3'd0, n, 5'd0};
    target128 = {1'b0, n, 7'd0};
  end

  // Band search: fastest band still at or above the target
  // An end band is kept for a target up to 3/16 beyond it, which the fine range reaches.
  logic [3:0]  base;
  logic [11:0] base_count, fine_reach;
  always_comb begin
    base       = (measured >= target32) ? trial : best;
    base_count = (measured >= target32) ? measured : best_count;
    fine_reach = {4'd0, target32[11:4]} + {3'd0, target32[11:3]};
  end

  // Count since the mark, modulo the counters' span
  // The high part is formed for both borrows of the low byte and wrapped by N beside the
  // byte's subtraction, so that the borrow only selects.
  logic [8:0]  elapsed_low;
  logic [3:0]  high_plain, high_borrowed, wrapped_plain, wrapped_borrowed;
  logic [11:0] elapsed;
  always_comb begin
    elapsed_low      = {1'b0, total[7:0]} - {1'b0, mark[7:0]};
    high_plain       = {1'b0, total[10:8]} - {1'b0, mark[10:8]};
    high_borrowed    = {1'b0, total[10:8]} + {1'b1, ~mark[10:8]};
    wrapped_plain    = high_plain[3] ? high_plain + n : high_plain;
    wrapped_borrowed = high_borrowed[3] ? high_borrowed + n : high_borrowed;
    elapsed          = {elapsed_low[8] ? wrapped_borrowed : wrapped_plain, elapsed_low[7:0]};
  end

  // End of an exact PHASE window, (mark + 16 N) mod 256 N
  // The target settles two cycles after the mark, long before the window ends, so PHASE
  // decides on an equality in place of the subtraction above.
  logic [12:0] phase_back, phase_wrapped;
  logic [11:0] phase_ahead;
  logic [10:0] phase_target;
  always_ff @(posedge refck or negedge rst_n)
    if (!rst_n) begin
      phase_back    <= '0;
      phase_ahead   <= '0;
      phase_wrapped <= '0;
      phase_target  <= '0;
    end else begin
      phase_back    <= {5'd0, n, 4'd0} - {1'b0, modulus};
      phase_ahead   <= {1'b0, mark} + {4'd0, n, 4'd0};
      phase_wrapped <= {2'b0, mark} + phase_back;
      phase_target  <= phase_wrapped[12] ? phase_ahead[10:0] : phase_wrapped[10:0];
    end

  wire phase_exact = total == phase_target;

  // Relative pump current of a gain code, in units of I_unit / 29
  function automatic logic [6:0] pump_scale(input logic [4:0] code);
    case (code[4:3])
      2'd0: return 7'd29;
      2'd1: return 7'd43;
      2'd2: return 7'd64;
      default: return 7'd95;
    endcase
  endfunction

  function automatic logic [11:0] pump_current(input logic [4:0] code);
    return pump_scale(code) * (12'd17 + code[2:0]);
  endfunction

  // Distance of two counts
  // Both differences are formed side by side and the borrow picks one, which keeps the
  // compare out of the adders' path.
  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    logic [12:0] up, down;
    up   = {1'b0, a} - {1'b0, b};
    down = {1'b0, b} - {1'b0, a};
    return up[12] ? down[11:0] : up[11:0];
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] sum;
    sum = '0;
    for (int i = 0; i < 16; i++)
      sum = sum + bits[i];
    return sum;
  endfunction

  // First calibration stage that is not valid
  function automatic stage_t next_stage(input logic band_ok, freq_ok, gain_ok);
    if (!band_ok)
      return BAND;
    else if (!freq_ok)
      return FREQ;
    else if (!gain_ok)
      return GAIN;
    else
      return PHASE;
  endfunction

  // Carry-save adder: three rows in, carry and sum rows out
  function automatic logic [1:0][23:0] compress(input logic [23:0] a, b, c);
    return {(a & b | a & c | b & c) << 1, a ^ b ^ c};
  endfunction

  // Six rows to two in three carry-save levels
  function automatic logic [1:0][23:0] reduce_six(input logic [5:0][23:0] rows);
    logic [1:0][23:0] first, second, third;
    first  = compress(rows[0], rows[1], rows[2]);
    second = compress(rows[3], rows[4], rows[5]);
    third  = compress(first[0], first[1], second[0]);
    return compress(third[0], third[1], second[1]);
  endfunction

  // First chunk from the top that differs decides the compare
  function automatic logic decided(input logic [3:0] decides, input logic [3:0] equal);
    return decides[3] || equal[3] && (decides[2] || equal[2]
           && (decides[1] || equal[1] && decides[0]));
  endfunction

  // FREQ step from the count error
  // A full window moves the ring by about 3% (g / N), so a large error takes one window for
  // every 6% beyond the first, which undershoots even where a window moves twice as far.
  logic [11:0] freq_error;
  logic        freq_fast, band_end;
  logic [11:0] trickle_product;
  logic [5:0]  trickle_gain, trickle_round, trickle_error;
  logic [5:0][23:0] trickle_terms, learned_terms;
  logic [1:0][23:0] trickle_rows, learned_rows;
  logic [4:0]  trickle_windows, full_windows;
  always_comb begin
    band_end     = (band == 4'd0 && !freq_fast) || (band == 4'd15 && freq_fast);
    full_windows = 5'd1;
    for (int k = 1; k < 6; k++)
      if (freq_error > coarse * 12'(2 * k))
        full_windows = 5'(k + 1);
  end

  // After a trickle step, size the next from what that step moved the count
  // A trickle window moves the ring by 0.09% to 0.17% over the corners, so steps sized for 0.1%
  // alone can swing past the target for ever at the fast corner.
  logic [11:0] freq_moved, learned_divisor;
  logic [16:0] learned_dividend;
  logic [11:0] learned_low;
  logic [1:0][5:0] learned_high;
  logic [5:0]  learned;
  logic [4:0]  trickle_sized;
  logic        learn_start;
  always_comb
    if (!freq_trickled)
      trickle_sized = trickle_windows;
    else if (freq_moved == 0)
      trickle_sized = (freq_windows > 5'd15) ? 5'd31 : {freq_windows[3:0], 1'b0};
    else if (learned[5])
      trickle_sized = 5'd31;
    else if (learned == 6'd0)
      trickle_sized = 5'd1;
    else
      trickle_sized = learned[4:0];

  // Register the error, the products and then the step sizes on the way from measured
  // FREQ judges a count FREQ_WAIT cycles after taking it. Each product is kept as two
  // carry-save rows for a cycle, the learned step's dividend is then added in two parts, and
  // its division starts once the dividend holds the new count.
  localparam logic [8:0] FREQ_WAIT = 9'd11;

  always_comb begin
    for (int i = 0; i < 6; i++) begin
      trickle_terms[i] = trickle_error[i] ? 24'(trickle_gain) << i : '0;
      learned_terms[i] = (i < 5 && freq_windows[i]) ? 24'(freq_error) << i : '0;
    end
    learned_terms[5] = 24'(freq_moved[11:1]);
  end

  always_ff @(posedge refck or negedge rst_n)
    if (!rst_n) begin
      freq_fast        <= 1'b0;
      freq_error       <= '0;
      freq_moved       <= '0;
      trickle_gain     <= '0;
      trickle_error    <= '0;
      trickle_rows     <= '0;
      trickle_product  <= '0;
      trickle_windows  <= 5'd1;
      learned_rows     <= '0;
      learned_divisor  <= 12'd1;
      learned_low      <= '0;
      learned_high     <= '0;
      learned_dividend <= '0;
    end else begin
      freq_fast        <= measured > freq_centre;
      freq_error       <= distance(measured, freq_centre);
      freq_moved       <= distance(measured, freq_before);

      // Trickle windows from the error, 6 bits since any error of 63 or more gives 31
      trickle_gain     <= trickle_scale;
      trickle_error    <= (freq_error[11:6] != '0) ? 6'd63 : freq_error[5:0];
      trickle_rows     <= reduce_six(trickle_terms);
      trickle_product  <= trickle_rows[0][11:0] + trickle_rows[1][11:0];
      // Round to whole windows, (product + 16) / 32, within 1 to 31
      if (trickle_product >= 12'd1008)
        trickle_windows <= 5'd31;
      else if (trickle_product < 12'd16)
        trickle_windows <= 5'd1;
      else
        trickle_windows <= trickle_round[5:1];

      // Dividend of the learned step, error x last windows + half the counts moved
      learned_rows     <= reduce_six(learned_terms);
      learned_divisor  <= (freq_moved == 0) ? 12'd1 : freq_moved;
      learned_low      <= {1'b0, learned_rows[0][10:0]} + {1'b0, learned_rows[1][10:0]};
      learned_high     <= {learned_rows[1][16:11], learned_rows[0][16:11]};
      learned_dividend <= {learned_high[0] + learned_high[1] + {5'd0, learned_low[11]},
                           learned_low[10:0]};
    end

  assign trickle_round = trickle_product[9:4] + 6'd1;

  // Rounded windows = error x last windows / counts moved, saturated at 31
  assign learn_start = stage == FREQ && step == 4'd3 && timer == FREQ_WAIT - 9'd4;

  ledam_divider #(.DIVIDEND_WIDTH(17), .DIVISOR_WIDTH(12), .QUOTIENT_WIDTH(6)) u_learn (
    .clk(refck), .rst_n(rst_n), .start(learn_start), .dividend(learned_dividend),
    .divisor(learned_divisor), .quotient(learned)
  );

  // Gain search pipeline
  // Span, goal and the short-span test follow measured, gain_low and gain_from, which hold
  // still through the search. A code's pump current takes a cycle, and its product with the
  // span two cycles of carry-save rows and two more in 12-bit halves. The miss takes two
  // cycles in halves and a third to pick the sign, and the compares with the last code's
  // miss and with goal / 16 two more in 6-bit chunks. The code rides along in gain_tag.
  localparam int GAIN_DEPTH = 9;

  logic [12:0] gain_span;
  logic        gain_short;
  logic [11:0] gain_current;
  logic [11:0][23:0] gain_rows;
  logic [3:0][23:0]  gain_wide;
  logic [1:0][23:0]  gain_third, gain_pair;
  logic [1:0][11:0]  gain_pair_high;
  logic [12:0] gain_product_low;
  logic [11:0] gain_product_high;
  logic [23:0] gain_goal, gain_limit, gain_miss, gain_miss_last;
  logic [12:0] gain_over_low, gain_under_low, gain_over_high, gain_under_high;
  logic [11:0] gain_over_kept, gain_under_kept;
  logic [3:0]  gain_less, gain_tie, gain_more, gain_level;
  logic        gain_below, gain_far, gain_best_far;
  logic [3:0]  gain_fill;
  logic [GAIN_DEPTH-1:0][4:0] gain_tag;

  assign gain_limit = {4'd0, gain_goal[23:4]};

  // Partial products of span and current, reduced to four rows, then to two a cycle later
  always_comb begin
    for (int i = 0; i < 12; i++)
      gain_rows[i] = gain_current[i] ? 24'(gain_span[11:0]) << i : '0;
    gain_third = compress(gain_wide[0], gain_wide[1], gain_wide[2]);
  end

  always_ff @(posedge refck or negedge rst_n)
    if (!rst_n) begin
      gain_span         <= '0;
      gain_short        <= 1'b1;
      gain_goal         <= '0;
      gain_current      <= '0;
      gain_wide         <= '0;
      gain_pair         <= '0;
      gain_product_low  <= '0;
      gain_pair_high    <= '0;
      gain_product_high <= '0;
      gain_over_low     <= '0;
      gain_under_low    <= '0;
      gain_over_high    <= '0;
      gain_under_high   <= '0;
      gain_over_kept    <= '0;
      gain_under_kept   <= '0;
      gain_miss         <= '0;
      gain_miss_last    <= '0;
      gain_less         <= '0;
      gain_tie          <= '0;
      gain_more         <= '0;
      gain_level        <= '0;
      gain_below        <= 1'b0;
      gain_far          <= 1'b0;
      gain_tag          <= '0;
    end else begin
      gain_span         <= {1'b0, measured} - {1'b0, gain_low};
      gain_short        <= gain_span[12] || gain_span[11:3] == '0;
      gain_goal         <= pump_current(gain_from) * GAIN_TARGET[11:0];
      gain_tag          <= {gain_tag[GAIN_DEPTH-2:0], gain_code};

      // Product of the span and the code's pump current
      gain_current      <= pump_current(gain_code);
      gain_wide         <= {reduce_six(gain_rows[11:6]), reduce_six(gain_rows[5:0])};
      gain_pair         <= compress(gain_third[0], gain_third[1], gain_wide[3]);
      gain_product_low  <= {1'b0, gain_pair[0][11:0]} + {1'b0, gain_pair[1][11:0]};
      gain_pair_high    <= {gain_pair[1][23:12], gain_pair[0][23:12]};
      gain_product_high <= gain_pair_high[0] + gain_pair_high[1]
                           + {11'd0, gain_product_low[12]};

      // Miss, both signs of the difference, low half first
      gain_over_low     <= {1'b0, gain_product_low[11:0]} - {1'b0, gain_goal[11:0]};
      gain_under_low    <= {1'b0, gain_goal[11:0]} - {1'b0, gain_product_low[11:0]};
      gain_over_high    <= {1'b0, gain_product_high} - {1'b0, gain_goal[23:12]}
                           - {12'd0, gain_over_low[12]};
      gain_under_high   <= {1'b0, gain_goal[23:12]} - {1'b0, gain_product_high}
                           - {12'd0, gain_under_low[12]};
      gain_over_kept    <= gain_over_low[11:0];
      gain_under_kept   <= gain_under_low[11:0];
      gain_miss         <= gain_over_high[12] ? {gain_under_high[11:0], gain_under_kept}
                                              : {gain_over_high[11:0], gain_over_kept};

      // Compare with the last code's miss and with goal / 16
      gain_miss_last    <= gain_miss;
      for (int i = 0; i < 4; i++) begin
        gain_less[i]  <= gain_miss[6*i +: 6] < gain_miss_last[6*i +: 6];
        gain_tie[i]   <= gain_miss[6*i +: 6] == gain_miss_last[6*i +: 6];
        gain_more[i]  <= gain_miss[6*i +: 6] > gain_limit[6*i +: 6];
        gain_level[i] <= gain_miss[6*i +: 6] == gain_limit[6*i +: 6];
      end
      gain_below        <= decided(gain_less, gain_tie);
      gain_far          <= decided(gain_more, gain_level);
    end

  // A locked count is judged three cycles after it ends, so a count that spans a lost
  // reference is dropped before the loss reaches this domain.
  logic count_far;
  always_ff @(posedge refck or negedge rst_n)
    if (!rst_n)
      count_far <= 1'b0;
    else
      count_far <= measured > target128 + 12'd1 || measured + 12'd1 < target128;

  wire   count_off  = guard == 2'd1 && count_far;

  assign cal_busy   = !(stage == IDLE || stage == LOCKED || stage == FAIL);
  wire   pump_idle  = (pump_req == pump_ack);
  wire   restart    = restart_flip != restart_seen;

  // Sampler readings over the last 16 windows
  wire   settled    = (late_history == '0 || late_history == '1)
                      && (early_history == '0 || early_history == '1);
  wire   off_side   = late_history != '0 || early_history != '0;
  wire   [4:0] wins = won_wins;
  wire   [4:0] trim_miss      = (wins > 5'd8) ? wins - 5'd8 : 5'd8 - wins;
  wire   [4:0] trim_miss_prev = (trim_wins > 5'd8) ? trim_wins - 5'd8 : 5'd8 - trim_wins;

  // Gate enable, cleared at once by reset
  logic gate_next;
  always_ff @(posedge refck or negedge soft_rst_n)
    if (!soft_rst_n)
      gate_en <= 1'b0;
    else
      gate_en <= gate_next;

  always_comb
    gate_next = (stage == LOCKED) && step == 4'd2 && oe && !ref_lost && !restart && enable
                && ratio_req == ratio;

  always_ff @(posedge refck or negedge rst_n)
    if (!rst_n) begin
      stage        <= IDLE;
      resume_stage <= IDLE;
      after        <= TO_IDLE;
      step         <= '0;
      timer        <= '0;
      guard        <= '0;
      mark         <= '0;
      measured     <= '0;
      bias_en      <= 1'b0;
      ring_en      <= 1'b0;
      cnt_rst_n    <= 1'b0;
      inj_en       <= 1'b0;
      acq          <= 1'b1;
      cp_en        <= 1'b0;
      preset       <= 1'b1;
      trickle      <= 1'b0;
      ratio        <= 2'd2;
      band         <= '0;
      trim         <= TRIM_RESET;
      cp_gain      <= GAIN_START;
      pump_req     <= 1'b0;
      pump_up      <= 1'b0;
      pump_windows <= '0;
      lost_ack     <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      trim_fail    <= 1'b0;
      count_last   <= '0;
      band_valid   <= 1'b0;
      freq_valid   <= 1'b0;
      gain_valid   <= 1'b0;
      trim_valid   <= 1'b0;
      freq_steps   <= '0;
      freq_passes  <= '0;
      full_step    <= 1'b0;
      freq_trickled  <= 1'b0;
      freq_before    <= '0;
      freq_windows   <= '0;
      restart_seen <= 1'b0;
      trial        <= '0;
      best         <= '0;
      bit_index    <= '0;
      best_count   <= '0;
      gain_low     <= '0;
      gain_code    <= '0;
      gain_from    <= '0;
      gain_best    <= '0;
      gain_fill    <= '0;
      gain_best_far <= 1'b0;
      won_history  <= '0;
      late_history <= '0;
      early_history <= '0;
      won_wins     <= '0;
      late_twice   <= 1'b0;
      early_twice  <= 1'b0;
      trim_moved   <= 1'b0;
      trim_down    <= 1'b0;
      trim_check   <= 1'b0;
      trim_wins    <= '0;
    end else if (!soft_rst_n) begin
      // Hold every code while reset waits for the gate to park
    end else begin
      // Count each history as it is shifted, so the counts match the histories
      won_history   <= {won_history[14:0], won};
      late_history  <= {late_history[14:0], late};
      early_history <= {early_history[14:0], early};
      won_wins      <= ones({won_history[14:0], won});
      late_twice    <= ones({late_history[14:0], late}) >= 5'd2;
      early_twice   <= ones({early_history[14:0], early}) >= 5'd2;
      if (timer != 0)
        timer <= timer - 9'd1;
      if (guard != 0)
        guard <= guard - 2'd1;

      // Reference loss: everything else waits
      if (ref_lost && stage != LOST && stage != IDLE) begin
        resume_stage <= stage;
        stage        <= LOST;
        step         <= '0;
        locked       <= 1'b0;
        inj_en       <= 1'b0;
        cp_en        <= 1'b0;
        timer        <= 9'd4;

      // Cleared enable, restart and ratio writes park the gate first
      end else if (stage != IDLE && stage != PARK && stage != LOST && (!enable || restart)) begin
        restart_seen <= restart_flip;
        if (enable)
          after <= TO_BIAS;
        else
          after <= TO_IDLE;
        stage        <= PARK;
        locked       <= 1'b0;
        timer        <= 9'd6;
      end else if (stage == LOCKED && ratio_req != ratio) begin
        after  <= TO_RATIO;
        stage  <= PARK;
        locked <= 1'b0;
        timer  <= 9'd6;

      end else begin
        case (stage)

          IDLE: begin
            restart_seen <= restart_flip;
            ratio        <= ratio_req;
            trim         <= trim_preset;
            if (enable) begin
              cal_fail  <= 1'b0;
              trim_fail <= 1'b0;
              bias_en   <= 1'b1;
              stage     <= BIAS;
              timer     <= 9'd100;
            end
          end

          // Bias settles for 1 us before the ring starts
          BIAS:
            if (timer == 0) begin
              stage <= START;
              step  <= '0;
            end

          // Release ring and counter together, vctrl at vmid
          START:
            if (step == 0) begin
              preset    <= 1'b1;
              inj_en    <= 1'b0;
              cp_en     <= 1'b0;
              ring_en   <= 1'b1;
              cnt_rst_n <= 1'b1;
              timer     <= 9'd4;
              step      <= 4'd1;
            end else if (timer == 0) begin
              if (manual && !band_valid) begin
                band       <= band_force;
                band_valid <= 1'b1;
              end
              stage <= next_stage(band_valid || manual, freq_valid, gain_valid);
              step  <= '0;
            end

          // Binary search of the band at vmid, then the slower neighbour
          BAND:
            case (step)
              4'd0: begin
                preset     <= 1'b1;
                inj_en     <= 1'b0;
                cp_en      <= 1'b0;
                trial      <= 4'd0;
                best       <= 4'd0;
                bit_index  <= 3'd4;
                best_count <= '0;
                band       <= 4'd0;
                timer      <= 9'd4;
                step       <= 4'd1;
              end
              4'd1:
                if (timer == 0) begin
                  mark  <= total;
                  timer <= 9'd31;
                  step  <= 4'd2;
                end
              4'd2:
                if (timer == 0) begin
                  measured <= elapsed;
                  timer    <= 9'd3;
                  step     <= 4'd3;
                end
              4'd3:
                if (timer == 0) begin
                  timer <= 9'd4;
                  step  <= 4'd1;
                  if (bit_index == 3'd4) begin
                    // Band 0, the fastest
                    best       <= 4'd0;
                    best_count <= measured;
                    if (measured < target32)
                      step <= (target32 - measured > fine_reach) ? 4'd6 : 4'd5;
                    else begin
                      bit_index <= 3'd3;
                      trial     <= 4'd8;
                      band      <= 4'd8;
                    end
                  end else if (bit_index == 3'd7) begin
                    // Keep the nearer of the two neighbours
                    if (best_count - target32 > target32 - measured)
                      best <= trial;
                    step <= 4'd5;
                  end else begin
                    best       <= base;
                    best_count <= base_count;
                    if (bit_index != 3'd0) begin
                      bit_index <= bit_index - 3'd1;
                      trial     <= base | (4'd1 << (bit_index - 3'd1));
                      band      <= base | (4'd1 << (bit_index - 3'd1));
                    end else if (base == 4'd15)
                      step <= (base_count - target32 > fine_reach) ? 4'd6 : 4'd5;
                    else begin
                      bit_index <= 3'd7;
                      trial     <= base + 4'd1;
                      band      <= base + 4'd1;
                    end
                  end
                end
              4'd5: begin
                band       <= best;
                band_valid <= 1'b1;
                timer      <= 9'd4;
                stage      <= next_stage(1'b1, freq_valid, gain_valid);
                step       <= '0;
              end
              default: begin
                cal_fail <= 1'b1;
                after    <= TO_FAIL;
                stage    <= PARK;
                timer    <= 9'd6;
              end
            endcase

          // Pump whole windows by the count error, last steps with trickle
          FREQ:
            case (step)
              4'd0: begin
                preset     <= 1'b0;
                inj_en     <= 1'b0;
                cp_en      <= 1'b0;
                trickle    <= 1'b0;
                full_step  <= 1'b0;
                freq_steps <= '0;
                freq_trickled <= 1'b0;
                timer      <= 9'd4;
                step       <= 4'd1;
              end
              4'd1:
                if (timer == 0 && pump_idle) begin
                  mark  <= total;
                  timer <= 9'd127;
                  step  <= 4'd2;
                end
              4'd2:
                if (timer == 0) begin
                  measured <= elapsed;
                  timer    <= FREQ_WAIT;
                  step     <= 4'd3;
                end
              4'd3:
                if (timer == 0) begin
                  if (measured >= freq_low && measured <= freq_high && full_step) begin
                    // In range after a full window: finish with one trickle window
                    full_step    <= 1'b0;
                    trickle      <= 1'b1;
                    pump_up      <= !freq_fast && measured != freq_centre;
                    pump_windows <= 5'd1;
                    timer        <= 9'd2;
                    step         <= 4'd4;
                  end else if (measured >= freq_low && measured <= freq_high) begin
                    freq_valid <= 1'b1;
                    trickle    <= 1'b0;
                    stage      <= next_stage(band_valid, 1'b1, gain_valid);
                    step       <= '0;
                  end else if (freq_error > {4'd0, target128[11:4]} && !band_end) begin
                    // Further off than a band step: search the band again from vmid
                    band_valid <= 1'b0;
                    stage      <= BAND;
                    step       <= '0;
                  end else if (freq_steps == 4'd12) begin
                    cal_fail <= 1'b1;
                    after    <= TO_FAIL;
                    stage    <= PARK;
                    timer    <= 9'd6;
                  end else begin
                    freq_steps   <= freq_steps + 4'd1;
                    full_step    <= freq_error > coarse;
                    trickle      <= freq_error <= coarse;
                    pump_up      <= !freq_fast;
                    pump_windows <= (freq_error <= coarse) ? trickle_sized : full_windows;
                    freq_trickled <= freq_error <= coarse;
                    freq_before   <= measured;
                    freq_windows  <= trickle_sized;
                    timer        <= 9'd2;
                    step         <= 4'd4;
                  end
                end
              4'd4:
                if (timer == 0) begin
                  pump_req <= ~pump_req;
                  timer    <= 9'd4;
                  step     <= 4'd1;
                end
              default: step <= '0;
            endcase

          // Pump down and up about this point, count both ends, choose cp_gain
          GAIN:
            case (step)
              4'd0: begin
                trickle      <= 1'b0;
                gain_from    <= cp_gain;
                pump_up      <= 1'b0;
                pump_windows <= 5'd2;
                pump_req     <= ~pump_req;
                step         <= 4'd1;
              end
              4'd1, 4'd4:
                if (pump_idle) begin
                  timer <= 9'd4;
                  step  <= step + 4'd1;
                end
              4'd2, 4'd5:
                if (timer == 0) begin
                  mark  <= total;
                  timer <= 9'd127;
                  step  <= step + 4'd1;
                end
              4'd3:
                if (timer == 0) begin
                  gain_low <= elapsed;
                  timer    <= 9'd3;
                  step     <= 4'd11;
                end
              4'd11:
                if (timer == 0) begin
                  pump_up      <= 1'b1;
                  pump_windows <= 5'd4;
                  pump_req     <= ~pump_req;
                  step         <= 4'd4;
                end
              4'd6:
                if (timer == 0) begin
                  measured   <= elapsed;
                  gain_code  <= '0;
                  gain_best  <= '0;
                  timer      <= 9'd3;
                  step       <= 4'd7;
                end
              4'd7:
                if (timer == 0) begin
                  if (gain_short) begin
                    cal_fail <= 1'b1;
                    after    <= TO_FAIL;
                    stage    <= PARK;
                    timer    <= 9'd6;
                  end else begin
                    gain_fill <= '0;
                    step      <= 4'd8;
                  end
                end
              // Search every code, one a cycle, once the pipeline holds the first
              // The pump current rises with the code, so the misses fall to the best code and
              // rise after it, and a code is the best so far exactly when its miss is below
              // the last code's. A tie keeps the lower code.
              4'd8: begin
                if (gain_fill == 4'(GAIN_DEPTH)) begin
                  if (gain_tag[GAIN_DEPTH-1] == 5'd0 || gain_below) begin
                    gain_best     <= gain_tag[GAIN_DEPTH-1];
                    gain_best_far <= gain_far;
                  end
                  if (gain_tag[GAIN_DEPTH-1] == 5'd31)
                    step <= 4'd9;
                end else
                  gain_fill <= gain_fill + 4'd1;
                gain_code <= gain_code + 5'd1;
              end
              4'd9: begin
                if (gain_best_far) begin
                  cal_fail <= 1'b1;
                  after    <= TO_FAIL;
                  stage    <= PARK;
                  timer    <= 9'd6;
                end else begin
                  pump_up      <= 1'b0;
                  pump_windows <= 5'd2;
                  pump_req     <= ~pump_req;
                  step         <= 4'd10;
                end
              end
              4'd10:
                if (pump_idle) begin
                  cp_gain    <= gain_best;
                  gain_valid <= 1'b1;
                  freq_valid <= 1'b0;
                  stage      <= FREQ;
                  step       <= '0;
                end
              default: step <= '0;
            endcase

          // Restart ring and counter just after a reference edge, acq high
          PHASE:
            case (step)
              4'd0: begin
                inj_en    <= 1'b0;
                cp_en     <= 1'b0;
                trickle   <= 1'b0;
                acq       <= 1'b1;
                ring_en   <= 1'b0;
                cnt_rst_n <= 1'b0;
                timer     <= 9'd4;
                step      <= 4'd1;
              end
              4'd1:
                if (timer == 0) begin
                  inj_en    <= 1'b1;
                  cp_en     <= 1'b1;
                  ring_en   <= 1'b1;
                  cnt_rst_n <= 1'b1;
                  timer     <= 9'd256;
                  mark      <= '0;
                  step      <= 4'd2;
                end
              // Leave on an exact count with late and early each unchanged over 16 windows,
              // whichever side they read, since the detector may balance past either threshold
              4'd2:
                if (timer[3:0] == 4'd0) begin
                  mark <= total;
                  if (timer == 0) begin
                    freq_valid  <= 1'b0;
                    freq_passes <= freq_passes + 2'd1;
                    if (freq_passes == 2'd3) begin
                      cal_fail <= 1'b1;
                      after    <= TO_FAIL;
                      stage    <= PARK;
                      timer    <= 9'd6;
                    end else begin
                      inj_en <= 1'b0;
                      cp_en  <= 1'b0;
                      stage  <= FREQ;
                      step   <= '0;
                    end
                  end else if (timer <= 9'd224 && settled && phase_exact) begin
                    acq  <= 1'b0;
                    step <= '0;
                    if (trim_valid)
                      stage <= LOCKED;
                    else
                      stage <= TRIM;
                  end
                end
              default: step <= '0;
            endcase

          // Walk the detector's offset to the won flip, acq low, and keep the nearer code
          // A higher code delays the detector's copy of fb, so the loop settles later and the
          // reference wins more windows.
          TRIM:
            case (step)
              4'd0: begin
                trim       <= trim_preset;
                trim_moved <= 1'b0;
                trim_check <= 1'b0;
                timer      <= 9'd32;
                step       <= 4'd1;
              end
              4'd1:
                if (timer == 0) begin
                  timer <= 9'd16;
                  step  <= 4'd2;
                end
              4'd2:
                if (timer == 0) begin
                  if (trim_check || wins == 5'd8
                      || (trim_moved && (trim_down ? wins < 5'd8 : wins > 5'd8)
                          && trim_miss <= trim_miss_prev))
                    step <= 4'd3;
                  else if (trim_moved && (trim_down ? wins < 5'd8 : wins > 5'd8)) begin
                    // Past the flip and the last code was nearer: back to it and look again
                    trim       <= trim_down ? trim + 4'd1 : trim - 4'd1;
                    trim_check <= 1'b1;
                    timer      <= 9'd32;
                    step       <= 4'd1;
                  end else if (trim_moved ? (trim_down ? trim == 4'd0 : trim == 4'd15)
                                          : (wins > 5'd8 ? trim == 4'd0 : trim == 4'd15))
                    step <= 4'd4;
                  else begin
                    trim_down  <= trim_moved ? trim_down : wins > 5'd8;
                    trim       <= (trim_moved ? trim_down : wins > 5'd8) ? trim - 4'd1 : trim + 4'd1;
                    trim_moved <= 1'b1;
                    trim_wins  <= wins;
                    timer      <= 9'd32;
                    step       <= 4'd1;
                  end
                end
              // Frozen with neither late nor early in the last 16 windows
              4'd3: begin
                trim_valid <= 1'b1;
                stage      <= LOCKED;
                step       <= '0;
                if (off_side) begin
                  trim_fail <= 1'b1;
                  trim      <= trim_preset;
                end
              end
              // End of the span without a flip
              4'd4: begin
                trim_fail  <= 1'b1;
                trim       <= trim_preset;
                trim_valid <= 1'b1;
                stage      <= LOCKED;
                step       <= '0;
              end
              default: step <= '0;
            endcase

          // Narrow window first, then the gate follows oe
          LOCKED:
            case (step)
              4'd0: begin
                acq           <= 1'b0;
                freq_passes   <= '0;
                late_history  <= '0;
                early_history <= '0;
                late_twice    <= 1'b0;
                early_twice   <= 1'b0;
                timer         <= 9'd4;
                step          <= 4'd1;
              end
              4'd1:
                if (timer == 0) begin
                  locked <= 1'b1;
                  mark   <= total;
                  timer  <= 9'd127;
                  step   <= 4'd2;
                end
              4'd2:
                if (late_twice || early_twice || count_off) begin
                  after  <= TO_FREQ;
                  stage  <= PARK;
                  locked <= 1'b0;
                  timer  <= 9'd6;
                end else begin
                  if (guard == 2'd1)
                    count_last <= measured;
                  if (timer == 0) begin
                    measured <= elapsed;
                    mark     <= total;
                    timer    <= 9'd127;
                    guard    <= 2'd3;
                  end
                end
              default: step <= '0;
            endcase

          // Gate closed, then the pending action
          PARK:
            if (timer == 0 && parked && pump_idle) begin
              acq     <= 1'b1;
              inj_en  <= 1'b0;
              cp_en   <= 1'b0;
              trickle <= 1'b0;
              step    <= '0;
              case (after)
                TO_FREQ: begin
                  freq_valid <= 1'b0;
                  stage      <= FREQ;
                end
                TO_RATIO: begin
                  ring_en    <= 1'b0;
                  cnt_rst_n  <= 1'b0;
                  preset     <= 1'b1;
                  ratio      <= ratio_req;
                  band_valid <= 1'b0;
                  freq_valid <= 1'b0;
                  gain_valid <= 1'b0;
                  trim_valid <= 1'b0;
                  timer      <= 9'd4;
                  stage      <= BIAS;
                end
                TO_BIAS: begin
                  ratio      <= ratio_req;
                  ring_en    <= 1'b0;
                  cnt_rst_n  <= 1'b0;
                  preset     <= 1'b1;
                  cal_fail   <= 1'b0;
                  trim_fail  <= 1'b0;
                  band_valid <= 1'b0;
                  freq_valid <= 1'b0;
                  gain_valid <= 1'b0;
                  trim_valid <= 1'b0;
                  cp_gain    <= GAIN_START;
                  trim       <= trim_preset;
                  timer      <= 9'd100;
                  stage      <= BIAS;
                end
                TO_FAIL: begin
                  ring_en   <= 1'b0;
                  cnt_rst_n <= 1'b0;
                  preset    <= 1'b1;
                  stage     <= FAIL;
                end
                default: begin
                  ring_en    <= 1'b0;
                  cnt_rst_n  <= 1'b0;
                  preset     <= 1'b1;
                  bias_en    <= 1'b0;
                  band_valid <= 1'b0;
                  freq_valid <= 1'b0;
                  gain_valid <= 1'b0;
                  trim_valid <= 1'b0;
                  cp_gain    <= GAIN_START;
                  stage      <= IDLE;
                end
              endcase
            end

          // Reference lost: acknowledge once the gate has parked, resume once it is back
          LOST:
            case (step)
              4'd0:
                if (timer == 0 && parked && pump_idle) begin
                  lost_ack <= 1'b1;
                  step     <= 4'd1;
                end
              4'd1:
                if (!ref_lost) begin
                  lost_ack <= 1'b0;
                  acq      <= 1'b1;
                  step     <= '0;
                  // The detector pumped down until the loss was declared
                  if (resume_stage != BIAS && resume_stage != START && resume_stage != BAND)
                    freq_valid <= 1'b0;
                  if (resume_stage == BIAS || resume_stage == START || resume_stage == FAIL
                      || resume_stage == PARK)
                    stage <= resume_stage;
                  else if (resume_stage == BAND)
                    stage <= next_stage(band_valid, freq_valid, gain_valid);
                  else
                    stage <= next_stage(band_valid, 1'b0, gain_valid);
                end
              default: step <= '0;
            endcase

          // Calibration failed: wait for restart or a cleared enable
          FAIL: ;

          default: stage <= IDLE;
        endcase
      end
    end

endmodule
