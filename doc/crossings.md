# Corner crossings

The sign-off corners pair slow devices with heat, a low supply and high passives (ss_hot), and fast devices with cold, a high supply and low passives (ff_cold). The crossings take the pairings apart. Each block's shortest bench was run once at the four crossings below, outside CI, on the schematics with their estimated wire loads. The window and detector benches were run there on the ring with the reference takeover.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| ss_hot_rc_low | ss | 1.71 V | 125 °C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 °C | high |

## Running a crossing

The locked limits name only tt, ss_hot and ff_cold, and `make check` runs `signoff run` on every configuration in signoff/. The crossings therefore live in benches/crossings/crossings.toml, which includes signoff/ledam.toml for its benches and cells and adds the four corners. You run one bench at one crossing with

    signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING -j 1 --out RUNDIR

Each run below is named by its folder, nz-x-BENCH-CROSSING under /work/dev/runs. The tables were read from the `name = value` lines of each run's logs.

## Results

### Reference buffer (refbuf)

| Figure | Aim | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| ref_in to ref, 150 ps input, rise / fall (ps) | | 292 / 358 | 290 / 287 | 342 / 340 | 212 / 249 |
| `ref_edge_ps` | at most 50 | 37.5 | 42.6 | 43.9 | 34.0 |
| `hysteresis_mv` | | 481 | 198 | 210 | 322 |
| `supply_ps_per_100mv` | | 12.5 | 3.5 | 10.1 | 6.9 |
| `power_fast_mw` | at most 0.2 | 0.085 | 0.099 | 0.091 | 0.106 |

The buffer meets its aims at every crossing. The hysteresis spans 198 to 481 mV, wider than over the sign-off corners (210 to 322 mV), because the Schmitt stage's feedback devices and its stack move with process and temperature in opposite directions at ss_cold.

### Bias (bias and bias_temp)

| Figure | Aim | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| `ibias_ua` | | 6.25 | 7.74 | 8.80 | 5.74 |
| `t_start_en_ns` | well inside BIAS's 1 µs | 47 | 25 | 36 | 19 |
| `vdd_at_start_v` on the supply ramp | below 1.71 | 1.40 | 1.05 | 1.17 | 1.33 |
| `vmid_v` | | 0.803 | 0.802 | 0.800 | 0.889 |
| pump unit at 27 °C (µA) | | 0.379 | 0.477 | 0.536 | 0.351 |
| pump unit over -40 to 125 °C, from its 27 °C value | within ±3.5% (Budgets) | -1.8% to 0 | -1.6% to +0.1% | -2.5% to +0.5% | -2.1% to +0.4% |

The bias starts and holds its pump unit flat at every crossing. The unit's spread over the crossings at 27 °C is 0.826 to 1.262 of tt (0.4246 µA), against 0.894 to 1.157 over the sign-off corners, because `ibias` follows the poly resistor: with ss devices and low resistance the unit is highest, with ff devices and high resistance lowest. What that does to the gain code is under the pump below.

### Charge pump (cp_current and cp_window)

| Figure | Aim | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| I_cp at codes 0 and 31 (µA) | | 6.31, 28.93 | 8.10, 37.20 | 9.12, 41.88 | 5.96, 27.39 |
| `step_max_pct`, `step_min_pct` | steps under 6% | 5.88, 4.34 | 5.88, 4.35 | 5.88, 4.34 | 5.88, 4.35 |
| `law_error_max_pct` | | 1.21 | 1.05 | 1.11 | 0.84 |
| `mismatch_v085_max_pct` | | 0.006 | 0.33 | 0.03 | 0.04 |
| `offset_g11_ps`, `offset_g31_ps` | inside the trim's span of about ±20 ps | **28.6**, 16.2 | -8.7, -0.04 | 3.4, 4.2 | 5.9, -1.2 |
| `offset_skew_g31_ps` | as above | 18.8 | 1.0 | 6.5 | -13.0 |
| `trickle_df_pct` | at most 0.2 | 0.112 | 0.148 | 0.171 | 0.086 |

The pump misses at ss_cold, and its gain condition holds once the ring's own K_rel is taken.

- At ss_cold the both window at code 11 leaves 28.6 ps of offset (16.2 ps at code 31), against -4 to +9 ps at the sign-off corners. The detector's trim spans about -20 to +22 ps at tt, so up to 7 ps of it could remain as static error.
- The gain code must set g = 0.215 within 3% for K_rel from 0.9 to 1.9 /V and a detector gain from 1.0 to 1.35 (Charge pump and loop capacitor sweeps, Loop gain). With the loop capacitance of the sign-off corner that shares the crossing's capacitors (1.201 pF for high, 0.996 pF for low, both from the loop bench), code 0 gives g = 0.235 at ss_hot_rc_low at the strong end, above the 0.2215 allowed, and code 31 gives g = 0.205 at ff_cold_rc_high at the weak end, below the 0.2087 needed. Both ends of that condition are extremes, and the ring's crossings below show that no real K_rel reaches them. K_rel about `vmid` spans 1.06 to 1.53 /V at ss_hot_rc_low, where code 0 then gives at most g = 0.189, and 1.30 to 1.83 /V at ff_cold_rc_high, where code 31 then gives at least g = 0.295, so GAIN finds a code within 3% of 0.215 at both. This takes the detector gain of 1.0 to 1.35 assumed in the condition, because the detector's crossings have not been run.

### Counter (selcnt)

| Figure | Aim | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| win, state, edge and glitch errors at N = 6, 7, 8, r11 and acq | 0 | 0 | 0 | 0 | 0 |
| `count_n8` | 8 | 8.001 | 8.000 | 8.001 | 8.000 |
| `sel_lead_pct_n8` | | 8.31 | 10.56 | 9.54 | 10.51 |
| `en_margin_ps`, `en_close_margin_ps` | positive | 57.6, 73.6 | 136.4, 145.8 | 55.9, 61.4 | 184.4, 198.5 |
| `f_max_mhz` (counting) | the ring's fastest band | 1500 | 2500 | 1500 | 2500 |
| window path errors at 1200 MHz | 0 | 0 | 0 | 0 | 0 |
| `power_uw` | at most 800 | 294 | 327 | 315 | 364 |

The counter counts and times its windows correctly at 800 MHz at every crossing. Whether 1500 MHz of counting at the ss crossings covers the band search depends on the ring's fastest band there, which the ring's crossing gives.

### Output gate (gate)

| Figure | Aim | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| `min_pulse_pct` | at least 40 (gate_pulse) | 49.65 | 49.79 | 49.72 | 49.82 |
| `gate_errors`, start-up pulses | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| `duty_shift_800_pct` | within ±0.75 (Budgets) | -0.25 | +0.13 | -0.22 | +0.09 |
| `rise_800_ps`, `fall_800_ps` | | 90.4, 73.7 | 79.6, 74.3 | 93.4, 90.6 | 65.1, 53.1 |
| `power_800_mw` | | 0.90 | 0.96 | 0.94 | 1.12 |

The gate meets its row and its share of the duty budget at every crossing.

### Ring (ring)

| Figure | Aim | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| `f_vmid_fast_mhz` | at least 920 (ring_vmid_fast) | **865.9** | 1320 | 1017 | 1619 |
| `f_vmid_slow_mhz` | at most 540 (ring_vmid_slow) | 188.5 | 433 | 318.3 | 396 |
| `f_min_mhz`, `f_max_mhz` | at most 600, at least 800 | 163.3, 1288 | 306.1, 1601 | 243.1, 1281 | 265.3, 1984 |
| `overlap_pct` | at least 10 | 73.65 | 84.96 | 80.19 | 84.77 |
| `band_step_pct` | at most 14 (plan) | **20.34** | 11.31 | 12.24 | **16.22** |
| `fine_down_pct`, `fine_up_pct` | at least 17 (plan) | **13.37**, 48.7 | 24.16, 21.29 | 19.63, 25.93 | 27.94, 22.55 |
| K_rel at vmid ± 0.1 V (/V) | 0.9 to 1.9 (pump codes) | 1.47 to 1.86 | 1.04 to 1.50 | 1.06 to 1.53 | 1.30 to 1.83 |
| `ck_duty_min_pct`, `ck_duty_max_pct` | | 49.95, 54.49 | 49.02, 52.89 | 47.63, 50.83 | 50.30, 54.29 |
| `power_mw` | | 2.06 | 3.65 | 2.55 | 4.29 |
| run | | ny-x-ringlong-ss_cold | ny-x-ring-ff_hot | ny-x-ring-ss_hot_rc_low | ny-x-ring-ff_cold_rc_high |

The ring meets its locked rows (range_low, range_high, band_overlap) at every crossing, on the ring rebuilt for speed. ss_cold is the hard one. Slow devices at -40 °C raise every threshold, and the stages starve hardest at `vmid` (0.803 V), so the fastest band reaches only 865.9 MHz there against 998.7 MHz at ss_hot. 800 MHz still lies inside band 0 at `vmid`, but the 15% kept for the drawn ring's wiring is gone, so ring_vmid_fast misses. The fine range below `vmid` shrinks to 13.4%, and the band step grows to 20.3%, because the bank's MIM capacitors run high while the stages run slow. Half a step plus the 5% of temperature drift comes to 15.2%, more than the 13.4% below `vmid`, so a band chosen at ss_cold can run out of fine range as the die warms. At ff_cold_rc_high the step is 16.2% for the same reason. ck's duty reaches 54.5% at ss_cold and 54.3% at ff_cold_rc_high in the slowest bands, outside the bands that hold 600 to 800 MHz.

The ring bench's runs are sized so that every band holds at least 14 periods at ss_hot, and its post needs 13 rising edges of fb. At ss_cold the slowest bands run slower than at ss_hot (band 14 at 199 MHz at `vmid`), and the first run, ny-x-ring-ss_cold, stopped in the post with 12 edges in band 14. The ss_cold column was therefore run on a copy of the bench deck with every run a third longer (`tbase` 26 ns in place of 19.5 ns), kept outside the project:

    signoff sim /work/dev/runs/ny-scratch/ring_long.toml ring_long --corner ss_cold -j 1 --out /work/dev/runs/ny-x-ringlong-ss_cold

ring_long.toml includes benches/crossings/crossings.toml and adds the bench `ring_long`, the ring bench's deck with that one line changed and the same post.

### Window (window)

These runs are on the ring with the reference takeover. The tt column is the window bench's own run tc-w2 (window sweeps), for comparison.

| Figure | Aim | tt (tc-w2) | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|
| `w_narrow_min_pct`, `w_narrow_max_pct` | 2 to 6 | 3.18, 3.84 | **-0.10**, 0.96 | 6.45, **6.66** | 4.44, 4.94 | 2.35, 3.10 |
| `w_acq_min_pct` | at least 8 | 8.36 | **5.94** | 11.91 | 9.57 | **7.93** |
| `hold_stretch_pct` | at most 25 | 23.30 | 19.69 | 22.45 | 24.36 | 20.03 |
| `ref_kick_ps` | at most 1 | 0.87 | 0.08 | 0.32 | 0.15 | 0.38 |
| `won_tie_ps` | within 3 | **-25.25** | **-115.78** | **39.51** | **30.92** | **-31.51** |
| `natural_shift_ps` | at most 1 | | **115.78** | **39.51** | **30.92** | **31.51** |
| `nf_offset_ps` | | | -26.63 | 16.29 | 6.08 | -4.98 |
| `early_lag_ps`, `early_margin_pct` | at least 18, at least 0 | | not measured | **11.0**, 18.10 | 22.0, 8.94 | not measured |
| `late_advance_ps` | | | not measured | not measured | not measured | not measured |
| `detector_offset_ps` | within 18 | **-23.74** | not measured | **23.69** | **30.84** | 17.14 |
| `alpha_min` | at least 0.9 | **0.833** | **0.529** | **0.825** | **0.802** | **0.791** |
| run, wall time | | | ny-x-window2-ss_cold, 406 s | ny-x-window-ff_hot, 406 s | ny-x-window-ss_hot_rc_low, 422 s | ny-x-window-ff_cold_rc_high, 492 s |

won_tie, injection_share and detector_offset already miss at tt and stay open there, so their misses at the crossings add little. The crossings add three misses of their own.

- At ss_cold the narrow window closes: the earliest injected edge lies 0.10% of T behind the natural edge, so a reference can only delay n0, and `acq` widens it to only 5.94%. late never flips in the race in any band, early flips only in band 2 and the detector's balance is not found in band 1, so those figures are not measured there, and alpha falls to 0.529.
- At ff_hot the narrow window reaches 6.66% against 6%, and early comes 11 ps after the tie against 18.
- At ff_cold_rc_high `acq` gives 7.93% against 8%.

The first ss_cold run, ny-x-window-ss_cold, was held stopped for several minutes while the duty runs had the cores, and was then ended and run again as ny-x-window2-ss_cold. The window bench always runs two simulations at once.

### Detector (pd_func)

pd_func judges the detector alone at code 7, so these runs are its crossings. The columns at the sign-off corners are in the pd sweeps.

| Figure | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| forced pulse (ps), other output | 1451, 0.00001 | 1334, 0.55 | 1350, 0.03 | 1362, 0.0001 |
| up and upb skew (ps) | -9.4 | -12.6 | -11.1 | -7.5 |
| disabled pulses, UP and DN (ps) | **not measured** | 0.55, 0.55 | 0.03, 0.03 | 0.0001, 0.0001 |
| reference low: UP, DN, net (ps) | not printed | 382, 379, +2.8 | 531, 526, +4.8 | 303, 302, +1.3 |
| reference stuck high: net (ps) | not printed | -13.1 | -15.9 | -14.6 |
| ring late past the window: net (ps) | not printed | +66.0 | +67.5 | +63.5 |
| ring early by 150 ps: net (ps) | not printed | -148.5 | -147.6 | -149.1 |
| `win`, `ref`, `n0d`, `nfd` load (fF), power (µW) | not printed | 12.8, 3.5, 6.7, 6.6, 110 | 12.4, 3.5, 6.2, 5.9, 102 | 12.3, 3.4, 6.6, 6.4, 117 |
| run | ny-x-pd_func-ss_cold | ny-x-pd_func-ff_hot | ny-x-pd_func-ss_hot_rc_low | ny-x-pd_func-ff_cold_rc_high |

At ff_hot, ss_hot_rc_low and ff_cold_rc_high the detector gives its forced pulses, a net of +1.3 to +4.8 ps with the edges together and the right sign in the stuck, late and early cases, as at the sign-off corners. At ss_cold the deck printed only its first two cases: with `cp_en` low, UP's integral came out at -1.0e-16 V s (about -0.00006 ps of pulse), and the deck takes any negative integral for a failed measure. The detector itself gave no pulse there, so the failure is the deck's test, which must allow a rounding error about zero before ss_cold can be judged.

## Drawn ring

The crossings above were run on the schematics. benches/crossings/ring-crossings.toml does the same for signoff/ring.toml, whose benches run on the extraction of the drawn ring. It adds every crossing of supply (1.71 and 1.89 V) and temperature (-40 and 125 °C) with tt, ss and ff devices that is not a sign-off corner, with the passives that the sign-off corners pair with each device corner (high with ss, low with ff, typical with tt).

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ss_hv_cold | ss | 1.89 V | -40 °C | high |
| ss_hv_hot | ss | 1.89 V | 125 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| ff_lv_cold | ff | 1.71 V | -40 °C | low |
| ff_hv_hot | ff | 1.89 V | 125 °C | low |
| tt_lv_cold | tt | 1.71 V | -40 °C | typical |
| tt_lv_hot | tt | 1.71 V | 125 °C | typical |
| tt_hv_cold | tt | 1.89 V | -40 °C | typical |
| tt_hv_hot | tt | 1.89 V | 125 °C | typical |

You run one bench at one crossing with

    signoff sim benches/crossings/ring-crossings.toml BENCH --corner CROSSING -j 1 --out RUNDIR

The band bench gives the figures below (runs lk2-band-ss_cold and wk-band-CROSSING for the other nine, 134 to 216 s a crossing, beside up to seven other simulations). They were run with the ck buffer's first pull-up at 2.2 µm; at its present 2.0 µm band 0 gives 655.21 MHz at ss_cold, count 209.67, band_fast_reach 0.819 (run xn-band-ss_cold), and the other crossings were not run again.

| Crossing | `vmid` (V) | Band 0 (MHz) | `band_fast_reach` | Band 15 (MHz) | `band_slow_reach` |
|---|---|---|---|---|---|
| ss_cold | 0.8025 | 654.7 | 0.818 | 184.0 | 0.307 |
| ss_hv_cold | 0.8884 | 910.0 | 1.137 | 265.0 | 0.442 |
| ss_hv_hot | 0.8881 | 936.0 | 1.170 | 291.7 | 0.486 |
| ff_hot | 0.8018 | 1052.0 | 1.315 | 400.3 | 0.667 |
| ff_lv_cold | 0.8016 | 979.1 | 1.224 | 351.2 | 0.585 |
| ff_hv_hot | 0.8872 | 1257.6 | 1.572 | 491.2 | 0.819 |
| tt_lv_cold | 0.8022 | 796.1 | 0.995 | 252.5 | 0.421 |
| tt_lv_hot | 0.8023 | 891.5 | 1.114 | 301.9 | 0.503 |
| tt_hv_cold | 0.8881 | 1083.9 | 1.355 | 357.1 | 0.595 |
| tt_hv_hot | 0.8877 | 1086.9 | 1.359 | 379.7 | 0.633 |

Every crossing meets both rows. ss_cold has the least margin: BAND's count of band 0 for N = 8 is 209.7 against the 208 it needs. The low supply at -40 °C is the slow pairing of the drawn ring, because `vmid` follows the supply and the thresholds are highest in the cold: band 0 gives 796.1 MHz at tt_lv_cold against 1083.9 MHz at tt_hv_cold. The mux's wide drive stacks and the 25 fF bank unit set band 0 at ss_cold (layout sweeps, Mux drive, hold-off gate and bank unit).

The duty bench gives the mean duty cycle at out below, with the band and `vctrl` (V) that each target takes (runs xn-duty-CROSSING, 449 to 727 s a crossing, beside up to eleven other simulations). The first pull-up of the `ck` buffer is an lvt pfet, whose threshold on n1 lies higher in the cold than in the heat, so the cold and hot crossings come closer together (layout sweeps, Threshold of the ck buffer).

| Crossing | 600 MHz | 700 MHz | 800 MHz |
|---|---|---|---|
| ss_cold | 48.92% (1, 0.834) | 49.41% (0, 0.846) | 50.65% (0, 0.928) |
| ss_hv_cold | 49.24% (3, 0.856) | 49.62% (2, 0.880) | 50.11% (1, 0.888) |
| ss_hv_hot | 49.76% (4, 0.868) | 50.50% (3, 0.893) | 51.58% (2, 0.932) |
| ff_hot | 50.13% (7, 0.788) | 50.66% (5, 0.805) | 51.39% (3, 0.780) |
| ff_lv_cold | 48.62% (5, 0.783) | 48.80% (4, 0.826) | 48.84% (2, 0.799) |
| ff_hv_hot | 50.82% (11, 0.901) | 51.41% (8, 0.894) | 52.02% (6, 0.893) |
| tt_lv_cold | 48.59% (3, 0.829) | 48.63% (1, 0.796) | 49.14% (0, 0.805) |
| tt_lv_hot | 49.43% (4, 0.800) | 50.28% (3, 0.837) | 51.03% (1, 0.795) |
| tt_hv_cold | 48.90% (6, 0.879) | 49.17% (4, 0.875) | 49.47% (3, 0.892) |
| tt_hv_hot | 50.00% (7, 0.886) | 50.57% (5, 0.893) | 51.05% (3, 0.850) |

Every crossing lies within 47% to 53%, from 48.59% at tt_lv_cold to 52.02% at ff_hv_hot. The hot crossings at high supply have the least margin above, 1.0 point at ff_hv_hot, and the low-supply cold ones the least below, 1.6 points. The width of that first pull-up (2.0 µm) sets where the spread lies, with the schematic ring under mismatch at tt, 47.76% at its lowest, as the bound below (layout sweeps, Width of the ck buffer's first pull-up). At ss_cold 800 MHz takes band 0 with `vctrl` 0.126 V above `vmid`; elsewhere each target lies within 0.05 V of `vmid`.

## Run times

The ring bench took 331 to 453 s a crossing (480 s for the longer ss_cold runs), the window bench 406 to 492 s and pd_func 73 to 76 s. The other runs took 6 to 7 s a crossing for refbuf, 3 to 8 s for bias and bias_temp, 20 to 38 s for cp_current, 190 to 200 s for cp_window, 79 to 86 s for selcnt and 70 to 102 s for gate, one at a time beside other simulations.
