# Charge pump and loop capacitor sweeps

## Design

`cp` (cells/cp.sch) pumps I_cp = I_unit m (17 + `cp_gain[2:0]`) into `vctrl`, where the two upper bits choose the scale m:

| `cp_gain[4:3]` | m | codes | I_cp over I_unit |
|---|---|---|---|
| 00 | 1 | 0 to 7 | 17 to 24 |
| 01 | 43/29 | 8 to 15 | 25.2 to 35.6 |
| 10 | 64/29 | 16 to 23 | 37.5 to 53.0 |
| 11 | 95/29 | 24 to 31 | 55.7 to 78.6 |

Every step from one code to the next lies between 4.3% and 5.9%, so some code is within 2.9% of any current from 17 to 78.6 units, a span of 4.6. A linear law with steps of 5.9% at most spans only 2.8, which does not cover the loop's spread (see the note on the linear law's range). With `trickle` high, exactly one unit flows on each side, whatever the code.

The unit follows `ibias`, which the bias block holds flat over temperature (see Bias generator sweeps). `ibias` flows into a diode of 80 nfet devices (W 1, L 4), and copies of it feed the `vbp` diode of 24 pfet devices (W 1, L 1). 29 copies are always on, 14 more are switched in by `cp_gain3`, 35 by `cp_gain4` and 17 by both, so the current into the diode is 29, 43, 64 or 95 copies. Each of these legs passes two or three nfet switches in series at its drain, one of them on `trickle_b`, so `trickle` returns the diode to 29 copies. The switches sit at the drains of the copies, where their sources settle at whatever level lets them conduct (see the note on the reference switches), and the leg that is always on passes two switches that are always on, so every copy works at the same drain level (see the note on the law's accuracy). A separate copy of about 0.7 µA feeds the diode `vbf`, which biases the two amplifiers' tails whatever the code.

A unit is four pfet devices on `vbp` on the up side and one nfet (W 0.5, L 1) on `vng` on the down side. The up source has a leg of 17 units that is always on, legs of 4, 2 and 1 units switched by `cp_gain2` to `cp_gain0`, and a trickle unit. Each leg has its code switch and its trickle switch in series at the drain, with widths in step with the leg's weight. The down sink is the same, and a replica of both arrays, on the same code but without the trickle unit, carries the pump current into `vrep` through copies of the steering switches that are always on.

The up current leaves the array at `pm`, and current-steering switches pass it to `vctrl` (MSU) or to the idle node `vx` (MSUI). The down current is steered the same way from `nm` by MSD and MSDI. Local drivers time each side from `up` or `dn` alone, whatever `upb` and `dnb` do. A line of three inverters makes delayed copies of the input. The output switch is on while the first or the third copy says so, and the idle switch is off while the second copy is high, so the output switch turns on one inverter delay before the idle switch turns off and the idle switch turns on again one inverter delay before the output switch turns off, and `pm` and `nm` never float (see the note on the switch dead time). The charge of a window is then I_cp times the average of the output switch's on time and the idle switch's off time, which equals the width of `up` or `dn` plus a delay term that is the same on both sides, because the two delay lines are the same circuit with the same loads. The trickle unit has its own source nodes, `pmt` and `nmt`, and its own steering switches, MSUT and MSUTI (pfet W 0.42) and MSDT (nfet W 0.55) and MSDTI (nfet W 0.42). Their drivers are the same line of three inverters and two NAND gates at minimum size, fed from `up` or `dn` through a NAND with `trickle`, so they rest with the output switch off while `trickle` is low. While `trickle` is high the first inverter of each big line is held high, through a series nfet and a small pull-up on `trickle_b`, and the big switches rest with MSU and MSD off. At one unit the big switches moved up to 0.3 fC a window onto `vctrl`, most of it from the edges of MSD and MSDI, against 0.6 fC of a 1.25 ns window (see the note on the trickle window charge). On the small switches the up side moves under 0.02 fC, because `pmt` sits near the threshold of the pfets and their channels hold little charge. On the down side the edges of the output switch and of the idle switch move charge of opposite sign, and MSDT at W 0.55 against 0.42 for MSDTI makes the two cancel.

A unity-gain buffer with a pfet_01v8_lvt pair and a 5.6 µA tail holds `vx` at `vctrl`, and 0.5 pF of MIM on `vx` absorbs a one-sided window. The matching amplifier, a pfet_01v8_lvt pair with a 0.35 µA tail and 0.5 pF of Miller cap, drives `vng` until `vrep` equals `vctrl`, so the down current equals the up current at the voltage of `vctrl`. Its loop gain is 60 to 82 dB, with unity gain at 0.69 to 1.51 MHz and 86.5 to 88.5 degrees of phase margin, at codes 0 and 31, at 0.45 and 1.25 V and at every corner. The code does not move the unity gain, which the pair's gm and the Miller cap set.

Because a change of `cp_gain[4:3]` or of `trickle` (over a code above 7) moves `vbp`, the matching amplifier must then move `vng` too. Let the pump rest 0.5 µs after such a change before a window that must be accurate. cp_window leaves 500 ns, and the largest shift of `vctrl` over that time is 0.07 mV.

`preset` ties `vctrl` to `vmid` through a transmission gate (W 4, L 0.3 on each side) of about 1 kohm. `vrep` follows at about 0.7 mV/ns (the tail current over the Miller cap), so after a preset step of 0.4 V you should hold `preset` for at least 0.6 µs before pumping.

`loopcap` (cells/loopcap.sch) is two cap_mim_m3_1 of W = L = 14.35 µm, 0.841 pF at tt, 0.950 pF at ss_hot (cap high) and 0.739 pF at ff_cold (cap low).

| Port | Direction | Load or drive |
|---|---|---|
| `up`, `dn` | in | the first inverter of the switch drivers (pfet W 2, nfet W 1.25, L 0.15) and a trickle NAND input (W 0.42 each) |
| `upb`, `dnb` | in | unused, a gate load equal to that of `up` and `dn` (pfet W 2.42, nfet W 1.67) |
| `cp_gain4`, `cp_gain3` | in, static | nfet switch gates of the `ibias` copies (W 1, L 0.3), two each |
| `cp_gain2` ... `cp_gain0` | in, static | an inverter and the code switches |
| `trickle` | in, static | an inverter, the trickle switches, the scale switches and the trickle NAND gates of the drivers |
| `preset` | in | an inverter and the nfet of the transmission gate |
| `vmid` | in | the transmission gate, no DC current |
| `ibias` | in | about 7 µA sourced into the diode of 80 nfet W 1, L 4 |
| `vctrl` | inout | 48 to 51 fF of pump capacitance at idle, 10 fF of wire included |

## Loop gain

Per reference cycle the loop's gain is g = T_ref K_rel I_cp G_pd / C_loop, with T_ref = 10 ns. It must reach 0.215 within 3% for K_rel from 0.9 to 1.9 /V and a detector gain G_pd from 1.0 to 1.35, at every corner. So code 0 must give g at most 0.2215 with K_rel 1.9 /V and G_pd 1.35, and code 31 at least 0.2087 with K_rel 0.9 /V and G_pd 1.0. The steps of at most 5.9% then leave a code within 2.9% of 0.215 everywhere between.

C_loop is everything on `vctrl`: the MIM of `loopcap`, the pump's own capacitance and the gates of the ring's starving devices. These were measured with the ring stopped and `vctrl` at 0.85 V (build/dev/cvctrl.sp, below). The currents are those of cp_current at 0.85 V with the real bias.

| Corner | I_unit (µA) | I_cp code 0 / 31 (µA) | ring, pump (fF) | MIM factor | C_loop needed (pF) | MIM needed at tt (pF) |
|---|---|---|---|---|---|---|
| tt | 0.4249 | 7.20 / 33.07 | 204.7, 49.6 | 1 | 0.834 to 1.426 | 0.580 to 1.171 |
| ss_hot | 0.3740 | 6.33 / 29.08 | 200.0, 50.7 | 1.1297 | 0.733 to 1.254 | 0.427 to 0.888 |
| ff_cold | 0.4870 | 8.26 / 37.95 | 209.2, 48.1 | 0.8784 | 0.957 to 1.636 | 0.797 to 1.570 |

C_loop needed runs from 10 ns x 1.9 x 1.35 x I(0) / 0.2215 to 10 ns x 0.9 x I(31) / 0.2087. The three corners leave a MIM of 0.797 to 0.888 pF at tt, and `loopcap` takes the geometric centre, 0.841 pF, which leaves 5.5% on either side. C_loop is then 1.095 pF at tt, 1.201 pF at ss_hot and 0.996 pF at ff_cold.

If the ring put nothing on `vctrl`, the window would be 1.035 to 1.065 pF. The ring's load therefore sets the MIM: a change of 10 fF in the ring's load moves the window by about 1%, so `loopcap` must follow the redrawn ring.

The best code and its error from g = 0.215 (build/dev/calc.py on the cp_current logs):

| Corner | G_pd | K_rel 0.9 | 1.1 | 1.4 | 1.7 | 1.9 /V |
|---|---|---|---|---|---|---|
| tt | 1.0 | 26 (+0.1%) | 22 (0.0%) | 17 (-0.4%) | 13 (-0.4%) | 11 (+1.2%) |
| tt | 1.35 | 20 (+0.8%) | 16 (-0.2%) | 11 (+0.7%) | 7 (-0.9%) | 5 (+1.5%) |
| ss_hot | 1.0 | 31 (+1.4%) | 26 (-1.9%) | 22 (+2.0%) | 18 (+2.4%) | 16 (+2.4%) |
| ss_hot | 1.35 | 25 (+2.7%) | 20 (-1.2%) | 16 (+1.9%) | 11 (-1.9%) | 9 (-1.4%) |
| ff_cold | 1.0 | 21 (-1.3%) | 17 (-1.3%) | 12 (-1.2%) | 9 (+2.8%) | 6 (-0.8%) |
| ff_cold | 1.35 | 15 (-2.0%) | 11 (-0.2%) | 6 (-1.3%) | 2 (-1.0%) | 0 (-1.0%) |

The unit moves by at most 1.7% between any two temperatures from -40 to 125 °C at a fixed process (Bias generator sweeps, Results), so g drifts by that much after calibration, plus whatever K_rel does.

A `trickle` window of a full 800 MHz period (1.25 ns) moves the frequency by K_rel I_unit t / C_loop = 1.9 x 0.487 µA x 1.25 ns / 0.996 pF = 0.116% at ff_cold, the worst corner (0.092% at tt, 0.074% at ss_hot), against 0.2%. cp_window measures it without the ring's load, which gives 0.097% to 0.159%.

## Testbenches

Both decks feed the pump from the real `bias`, on its own supply so that the pump's supply current excludes it. Every control comes through 1 kohm.

benches/cp/cp_current.sp holds `vctrl` with a bench source. It first finds the trickle unit at 0.85 V with `trickle` high over code 31, which it must ignore. It then finds the operating point with `up` alone and with `dn` alone at every code at 0.85 V, and compares the mean with the law. Last it sweeps `vctrl` over 0.45, 0.65, 0.85, 1.05 and 1.25 V at codes 0, 15, 16 and 31 and with `trickle`, and at 0.85 V reads the net current with `up` and `dn` both on and the pump's supply power with both off.

| Figure | Meaning |
|---|---|
| `ibias_ua` | `ibias` from the bias |
| `i_unit_ua` | mean of up and down with `trickle`, at 0.85 V |
| `i_up_gNN_v085`, `i_dn_gNN_v085`, `units_gNN` | current into and out of `vctrl` at code NN (µA), and their mean over `i_unit_ua` |
| `law_error_max_pct` | largest error of the mean current against `i_unit_ua` m (17 + `cp_gain[2:0]`) |
| `step_max_pct`, `step_min_pct` | largest and smallest step from one code to the next |
| `range_ratio` | current at code 31 over code 0 |
| `i_up_CODE_vVVV`, `i_dn_CODE_vVVV`, `mismatch_pct_CODE_vVVV` | up and down current and 200 (up - down) / (up + down) over `vctrl`. CODE is g0, g15, g16, g31 or t |
| `mismatch_v085_max_pct`, `mismatch_max_pct` | largest mismatch at 0.85 V over all codes, and over the sweep as well (trickle excluded) |
| `i_both_na_CODE` | net current into `vctrl` with `up` and `dn` both on at 0.85 V (nA) |
| `power_uw_CODE` | pump supply power at idle and 0.85 V, `ibias` excluded |

benches/cp/cp_window.sp drives the pump into the real `loopcap`. It presets `vctrl` from 0.45 V (set by `.ic`) for 700 ns, and then sends windows of 0.625 ns with 50 ps edges, 100 ns apart: both `up` and `dn`, `up` alone, `dn` alone, at code 11, then at code 31 (from 1100 ns, windows from 1600 ns), then with `trickle` (from 1900 ns, windows from 2400 ns), which adds one `up` and one `dn` window of 1.25 ns. `trickle` then falls at 2900 ns, and at 3400 ns a both window at code 31 has its complements lag as the detector's do: `upb` lags `up` by 15 ps at the start and 6 ps at the end, and `dnb` lags `dn` by 19 and 4 ps. A pump whose timing depends on where a signal crosses its complement reads a different offset in this window than in the both window at code 31. Each step is `vctrl` 99 ns after the window less `vctrl` 1 ns before it.

| Figure | Meaning |
|---|---|
| `t_preset_ns` | time for `vctrl` to come within 1 mV of its level at the end of the preset |
| `drift_CODE_uv_10ns` | drift of `vctrl` at idle, over 70 or 80 ns, scaled to 10 ns |
| `step_both_CODE_mv`, `step_up_CODE_mv`, `step_dn_CODE_mv` | steps of 0.625 ns windows (CODE is g11, g31 or t) |
| `step_up_t_full_mv`, `step_dn_t_full_mv` | steps of 1.25 ns windows with `trickle` |
| `shift_code_mv`, `shift_trickle_mv` | movement of `vctrl` over the 500 ns after the code change and after `trickle` rises |
| `offset_g11_ps`, `offset_g31_ps` | the both step as a time of the one-sided up window: 625 ps x both / up |
| `step_both_skew_g31_mv`, `offset_skew_g31_ps` | step of the both window with skewed complements at code 31, and the same as a time (625 ps x both / `step_up_g31_mv`) |
| `trickle_df_pct` | 0.19 times the larger 1.25 ns trickle step in mV, that is the frequency step at K_rel 1.9 /V on `loopcap` and the pump alone |

You run them with `signoff sim signoff/ledam.toml cp_current --corner CORNER` and `signoff sim signoff/ledam.toml cp_window --corner CORNER`. cp_current takes about 10 s a corner and cp_window about 80 s.

## Results

Final schematic, commands `signoff sim signoff/ledam.toml cp_current --corner C -j 1 --out runs/runN` and `signoff sim signoff/ledam.toml cp_window --corner C -j 1 --out runs/runN` in the scratch area, runs 11, 12 and 13 (cp_current) and 09, 10 and 08 (cp_window) for tt, ss_hot and ff_cold. Current at 0.85 V, the mean of up and down, by code:

| Code | m (17 + low bits) | tt (µA) | ss_hot (µA) | ff_cold (µA) | step at tt (%) |
|---|---|---|---|---|---|
| 0 | 17.00 | 7.203 | 6.330 | 8.263 |  |
| 1 | 18.00 | 7.627 | 6.702 | 8.749 | 5.88 |
| 2 | 19.00 | 8.051 | 7.075 | 9.236 | 5.56 |
| 3 | 20.00 | 8.475 | 7.447 | 9.722 | 5.26 |
| 4 | 21.00 | 8.898 | 7.819 | 10.207 | 4.99 |
| 5 | 22.00 | 9.322 | 8.191 | 10.693 | 4.76 |
| 6 | 23.00 | 9.745 | 8.563 | 11.180 | 4.55 |
| 7 | 24.00 | 10.169 | 8.935 | 11.666 | 4.35 |
| 8 | 25.21 | 10.662 | 9.377 | 12.231 | 4.85 |
| 9 | 26.69 | 11.290 | 9.928 | 12.950 | 5.88 |
| 10 | 28.17 | 11.917 | 10.480 | 13.670 | 5.56 |
| 11 | 29.66 | 12.544 | 11.031 | 14.390 | 5.26 |
| 12 | 31.14 | 13.170 | 11.582 | 15.108 | 4.99 |
| 13 | 32.62 | 13.797 | 12.133 | 15.827 | 4.76 |
| 14 | 34.10 | 14.425 | 12.684 | 16.547 | 4.55 |
| 15 | 35.59 | 15.052 | 13.235 | 17.267 | 4.35 |
| 16 | 37.52 | 15.822 | 13.912 | 18.154 | 5.12 |
| 17 | 39.72 | 16.752 | 14.730 | 19.222 | 5.88 |
| 18 | 41.93 | 17.683 | 15.548 | 20.290 | 5.55 |
| 19 | 44.14 | 18.613 | 16.366 | 21.358 | 5.26 |
| 20 | 46.34 | 19.542 | 17.182 | 22.424 | 4.99 |
| 21 | 48.55 | 20.472 | 18.000 | 23.491 | 4.76 |
| 22 | 50.76 | 21.402 | 18.817 | 24.560 | 4.54 |
| 23 | 52.97 | 22.333 | 19.635 | 25.627 | 4.35 |
| 24 | 55.69 | 23.429 | 20.610 | 26.884 | 4.91 |
| 25 | 58.97 | 24.806 | 21.821 | 28.465 | 5.88 |
| 26 | 62.24 | 26.183 | 23.031 | 30.046 | 5.55 |
| 27 | 65.52 | 27.561 | 24.242 | 31.627 | 5.26 |
| 28 | 68.79 | 28.935 | 25.451 | 33.204 | 4.99 |
| 29 | 72.07 | 30.312 | 26.661 | 34.785 | 4.76 |
| 30 | 75.34 | 31.689 | 27.871 | 36.366 | 4.54 |
| 31 | 78.62 | 33.065 | 29.082 | 37.946 | 4.34 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `ibias_ua` | 6.944 | 6.069 | 7.989 |
| `i_unit_ua` | 0.4248 | 0.3735 | 0.4869 |
| `law_error_max_pct` | 0.99 | 0.98 | 0.87 |
| `step_max_pct` / `step_min_pct` | 5.88 / 4.34 | 5.88 / 4.34 | 5.88 / 4.35 |
| `range_ratio` | 4.590 | 4.594 | 4.592 |
| current change from 0.45 to 1.25 V, codes 0 to 31 (%) | 0.37 | 0.71 | 0.20 |
| largest mismatch on codes (%) | 0.10 | 0.15 | 0.08 |
| largest mismatch with trickle (%) | 0.77 | 0.76 | 0.80 |
| `i_both_na` at codes 0 / 15 / 16 / 31 / trickle | 1.8 / 3.8 / 4.6 / 9.4 / -0.8 | 1.4 / 2.8 / 3.3 / 6.7 / -1.5 | 2.0 / 4.8 / 5.9 / 13.0 / -0.4 |
| `power_uw_g0` / `g15` / `g16` / `g31` / `t` | 42 / 73 / 79 / 146 / 36 | 35 / 61 / 66 / 122 / 30 | 51 / 88 / 95 / 176 / 43 |
| `t_preset_ns` | 108 | 141 | 82 |
| drift at idle, code 11 / 31 / trickle (µV per 10 ns) | 0.14 / -0.23 / 0.66 | 1.43 / -0.56 / 1.53 | -0.36 / -0.06 / 0.24 |
| step, code 11, up / down / both (mV) | 9.520 / -9.245 / 0.097 | 7.473 / -7.344 / 0.109 | 12.17 / -11.90 / -0.078 |
| step, code 31, up / down / both (mV) | 24.91 / -24.16 / 0.328 | 19.55 / -19.34 / 0.072 | 31.90 / -31.00 / 0.048 |
| step, trickle 0.625 ns, up / down / both (mV) | 0.332 / -0.303 / 0.010 | 0.263 / -0.231 / 0.016 | 0.417 / -0.384 / 0.017 |
| step, trickle 1.25 ns, up / down (mV) | 0.628 / -0.600 | 0.490 / -0.466 | 0.803 / -0.768 |
| `shift_code_mv` / `shift_trickle_mv` | 0.021 / -0.041 | 0.033 / -0.070 | 0.017 / -0.035 |
| `offset_g11_ps` / `offset_g31_ps` | 6.3 / 8.2 | 9.1 / 2.3 | -4.0 / 0.9 |
| `step_both_skew_g31_mv` / `offset_skew_g31_ps` | 0.145 / 3.6 | 0.104 / 3.3 | -0.538 / -10.5 |
| `trickle_df_pct` | 0.119 | 0.093 | 0.153 |

The current follows the law within 1.0% at every corner, and most of that is the trickle unit, the law's reference, running 0.3% below a unit of the arrays. The scale segments join with steps of 4.8% to 5.1%. Up and down agree within 0.15% on every code over 0.45 to 1.25 V, and within 0.8% with trickle, where the replica still runs the code's current.

With both sides on, the net DC current is at most 13 nA, under 0.04% of the pump current. A one-sided window at code 11 moves `vctrl` by 108% (up) and 105% (down) of I t / C at tt, with C the 0.891 pF of `loopcap` and pump. The extra 30 to 50 ps is the difference of the switch drivers' rise and fall delays, which a one-sided window sees in full and a both window cancels between the two sides. The both windows leave -0.08 to +0.33 mV, a static offset of -4 to +9 ps of the pump current, which the detector's trim must cover. With complements that lag as the detector's do, the both window at code 31 reads 3.6 ps and 3.3 ps at tt and ss_hot and -10.5 ps at ff_cold. The pump sees `upb` and `dnb` only as gate loads, so the difference from the plain window is the bench's time step (see Switch timing in the sweep record). With a time step of at most 5 ps the tt deck gave -0.7, 0.8 and 0.9 ps for `offset_g11_ps`, `offset_g31_ps` and `offset_skew_g31_ps` on the final schematic, against -0.7, 0.5 and 0.4 ps on the schematic before the trickle switches. A trickle window of 1.25 ns moves `vctrl` by 0.47 to 0.80 mV, up and down within 5% of each other, and `trickle_df_pct` is at most 0.153 (ff_cold) against 0.2%. The up windows are 4% to 5% over I t / C, the delay term of a one-sided window.

The pump's supply power at tt, 0.85 V and idle is 42 µW at code 0, 73 µW at code 15, 79 µW at code 16 and 146 µW at code 31. The bias adds 153 µW (see Bias generator sweeps), so pump and bias take 195, 226, 232 and 299 µW at tt against 270 µW in the power budget. The highest codes, which the loop needs only where K_rel and the detector gain are both low, exceed the budget by up to 29 µW. These figures are at idle. The switch drivers draw no DC current, but with an up and a down window every 10 ns they add 40 µW to the pump's supply at tt and code 15 (scratch deck of the ideal drive with the supply current averaged over four windows against 30 ns of idle). Part of this replaces the switch gate charge that the detector used to supply, about 9 µW, so in a running loop the pump and bias take about 266 µW at code 15 and exceed the budget from code 16 up.

## Sweep record

### Trickle windows

Each run below has its own folder in the scratch area. The benches were run one at a time on each of two cores, with seed 1.

| Run | Command | Schematic |
|---|---|---|
| run01, run02, run03 | `signoff sim signoff/ledam.toml cp_window --corner C -j 1 --out runs/runN`, C ff_cold, tt, ss_hot | before the trickle switches |
| run05, run06, run07 | `signoff sim signoff/ledam.toml cp_current --corner C -j 1 --out runs/runN`, C tt, ss_hot, ff_cold | before the trickle switches |
| run08, run09, run10 | cp_window as above, C ff_cold, tt, ss_hot | final |
| run11, run12, run13 | cp_current as above, C tt, ss_hot, ff_cold | final |
| loop1 | `signoff sim signoff/ledam.toml loop --corner tt -j 1 --out runs/loop1` | final |
| loop2 | the same, `--out runs/loop2` | final |

run01 to run07 gave the figures of the former results table to the last digit. run04 was not used.

A short scratch deck (dbg/mk.sh) holds code 31 with `trickle` high from the start, presets `vctrl` for 700 ns and sends the trickle windows of cp_window in the same order (both, up and down of 0.625 ns, then up and down of 1.25 ns), each run with `ngspice -b`. Its first two runs gave a down step of -1.04 mV against -1.16 mV in run01, because the deck carried the bench's own `.param vdd=1.8` after the corner's and ngspice, without the kit's compatibility mode in its start-up file, kept the later value. With `set ngbehavior=hsa` and the corner's supply alone it matched run01 within 0.001 mV. A copy of the pump netlist with a 0 V source at every device terminal on `vctrl` (dbg/probe.py) gave the charge that each device moves in a window, integrated over 100 ns. The ideal charge of a 1.25 ns window at ff_cold is 0.609 fC.

| Variant (ff_cold) | Up / down 1.25 ns (mV) | Down charge through the switch (fC) | `trickle_df_pct` |
|---|---|---|---|
| schematic before the trickle switches | 0.792 / -1.162 | 0.915 | 0.221 |
| same, trickle current cut on both sides | -0.019 / -0.388 | 0.307 | |
| own switches, all W 0.42, line gated by two inverters and a NAND | 0.801 / -0.869 | 0.689 | 0.165 |
| same, trickle current cut | -0.009 / -0.088 | 0.074 | |
| same, MSDTI W 0.84 | 0.801 / -1.215 | | 0.231 |
| same, 5 fF more on `nmt` | 0.801 / -0.859 | | 0.163 |
| same, MSDT W 0.84 | 0.801 / -0.601 | | 0.152 |
| same, MSDT W 0.63 | 0.801 / -0.740 | | 0.152 |
| same, MSDT W 0.5 | 0.801 / -0.829 | | 0.157 |
| same, MSDT W 0.55 | 0.801 / -0.795 | | 0.152 |

With the trickle current cut, the big down switches alone took 0.31 fC from `vctrl` in every down window, whatever its width, while the up side moved 0.016 fC. The small switches left 0.074 fC, and the width of MSDT against MSDTI set its sign. With MSDT at W 0.55 the same deck gave 0.621 / -0.607 mV at tt and 0.484 / -0.454 mV at ss_hot, and with `vctrl` preset to 0.5 V and 1.2 V at ff_cold 0.817 / -0.713 mV and 0.722 / -0.778 mV.

The whole cp_window deck was then run with `ngspice -b` on scratch netlists (dbg/full.sh), and with `tran 2p 3500n 0 5p` instead of `tran 5p 3500n 0 20p` where the step says 5 ps (dbg/fullfine.sh). Offsets in ps, `offset_g11_ps` / `offset_g31_ps` / `offset_skew_g31_ps`:

| Gating of the big lines | Corner, step | Offsets (ps) | `trickle_df_pct` |
|---|---|---|---|
| none (schematic before) | tt, 5 ps | -0.7 / 0.5 / 0.4 | 0.152 |
| two inverters, then a NAND with `trickle_b` (W 2 series nfets) | tt, 5 ps | 9.3 / 4.9 / 5.1 | 0.117 |
| as above | tt / ss_hot / ff_cold, 20 ps | 4.5 / 4.3 / 8.2, 16.2 / 6.2 / 3.8, 1.2 / 4.3 / 7.7 | 0.118, 0.092, 0.152 |
| NAND of `up` and `trickle_b` at the port (nfets W 1 and 4) | tt, 5 ps | 8.1 / 4.3 / 4.7 | 0.115 |
| as above | tt / ff_cold, 20 ps | 3.0 / 2.1 / 9.6, 12.7 / 13.2 / -0.8 | 0.116, 0.153 |
| first inverter kept, input nfet W 1.25 over a W 5 nfet on `trickle_b` (final) | tt, 5 ps | 0.1 / 1.1 / 1.2 | 0.118 |
| as above | ff_cold, 20 ps | -3.0 / 2.9 / 5.7 | 0.158 |

Both of the first two gatings shifted the both-window offsets by 4 to 10 ps (see the note on the trickle gating). The final gating keeps the pull-down of the first inverter as it was, and the trickle lines take `up` and `dn` through a NAND of minimum size, whose load `upb` and `dnb` copy. The rows of the final gating were run without the 1 fF wire loads of the trickle gate nets, which the schematic then gained. The same fine deck on the final netlist (dbg/fine_final_tt) gave -0.7 / 0.8 / 0.9 ps and `trickle_df_pct` 0.119 at tt.

Both loop runs stopped at the bench's 15-minute limit in the closed loop, so neither printed `lock_error_ps`, `spur_dbc` or `power_mw`. Up to that point both printed the same figures: band 0 at `vctrl` 0.8440 V, K_rel 1.929 /V, I_cp 7.20 to 33.07 µA with up and down within 0.03%, C_loop 1.0922 pF (1.0915 pF in loop run H), with the reference low a detector net pulse of -22.8 ps and a pump charge of -24.5 ps (-22.4 ps in run H), trim 6 predicted to balance at 12.8 ps of advance (trim 7 and 13.6 ps in run H), and cp_gain 19 with g 0.220. Their block measurements took about 9 minutes, against 13.3 minutes for the whole of run H, with other simulations sharing the machine. The loop at tt was not run to its end on this schematic.

The final runs are those of the results table. cp_current did not move on any code by more than 0.003%, and the trickle unit's mismatch fell from 1.10% to 0.77% at tt (1.17% to 0.76% at ss_hot, 1.10% to 0.80% at ff_cold). The trickle drivers add gates that switch only with `trickle` high, and the supply power at idle did not change.

### Switch timing

In the whole transistor loop the pump moved `vctrl` up in windows where the detector's net pulse was down (see the note on the switch dead time). Two scratch decks in the scratch area reproduce it on the pump alone (code 15, `loopcap`, the real bias, `vctrl` from 0.844 V). The ideal deck drives complementary pulses with 30 ps edges through 50 ohm, eight windows with `dn` 325 ps from t0 and `up` 307 ps from t0 + 20 ps (net -18 ps) and eight with `up` 357 ps (net +32 ps), one every 10 ns from 1000 ns. The real deck repeats the detector's own `up`, `upb`, `dn` and `dnb` of one loop window (net -1.9 ps at 50%) every 10 ns through 1 ohm, scaled to the supply at ss_hot and ff_cold. Each figure is the mean step of the last four windows of a group, expressed as a time of the pump current, step C / I_cp - (t_up - t_dn), with I_cp from cp_current at 0.85 V and C the MIM of `loopcap` plus 50 fF of the pump at the corner. A positive error moves `vctrl` up.

Copies of the netlist with 0 V sources at the four switch drains showed where the charge goes. With the detector's drive, MSU passed 304.7 ps and MSD 286.6 ps of the pump current against 50% widths of 310.4 and 312.3 ps. With the ideal drive the same copy gave 301.4 and 324.9 ps.

Driver variants, tt, code 15, error of the ideal and real decks in ps of the pump current (each run is `ngspice -b` of the two decks on a scratch netlist):

| Switch drive | Ideal, net -18 ps | Ideal, net +32 ps | Real |
|---|---|---|---|
| detector outputs straight to the gates (before) | -4.48 | -8.13 | +19.82 |
| break before make, four inverters of W 0.5 and 1, NAND gates | -67.94 | -52.56 | -59.00 |
| make before break, five inverters, NOR gates with W 2 series pfets | -20.88 | -20.92 | -19.40 |
| make before break, three inverters of W 1 and 2, idle switch off from `u2` rising to `up` falling | -0.29 | -5.28 | -0.89 |
| as above, idle switch off while `u2` is high (final) | +1.62 | -3.00 | +1.19 |

Break before make failed because `pm` rose by about 0.1 V in a dead time of 170 ps and had not settled by the end of a 310 ps window. With NOR gates the overlap took most of the window, so the idle switch was off for only about 100 ps. The fourth variant, with an overlap of one inverter at the start of a window and three at the end, gave +12.56 ps (ideal) and +12.64 ps (real) at code 0 and tt, and in cp_window at tt (`signoff sim signoff/ledam.toml cp_window --corner tt -j 1 --out runs/cp_window_tt`, a folder the final run reused) its 0.625 ns trickle down window moved `vctrl` up by 0.106 mV, with `offset_g11_ps` +6.0 and `offset_g31_ps` -4.7. Equal overlaps of one inverter (final) brought the trickle windows back to the right sign.

The detector's skew alone was added to cp_window as a both window at code 31 whose complements lag as the detector's do. The deck of the cp_window run at tt, run with `ngspice -b` on the netlist from before the drivers, gave `offset_skew_g31_ps` +11.6 against `offset_g31_ps` -7.1, so the new window shows the fault. The other figures of that run equal the old results table.

At ff_cold, scratch copies of the final cp_window deck (`ngspice -b` in the scratch area) separated the skew from the bench: without the gate loads on `upb` and `dnb` the skewed window read the same -9.4 ps, without skew +4.6 ps, and with `tran 2p 3500n 0 5p` both the plain and the skewed window at code 31 read -1.9 ps and `offset_g11_ps` read -7.5 ps.

The final drivers at every corner and code, error in ps of the pump current (and fC):

| Corner | Code | Ideal, net -18 ps | Ideal, net +32 ps | Real, net -1.9 ps |
|---|---|---|---|---|
| tt | 0 | -8.32 (-0.060) | -12.31 (-0.089) | -7.78 (-0.056) |
| tt | 15 | +1.62 (+0.024) | -3.00 (-0.045) | +1.19 (+0.018) |
| tt | 31 | +3.85 (+0.127) | -0.35 (-0.011) | +3.30 (+0.109) |
| ss_hot | 0 | -1.05 (-0.007) | -6.82 (-0.043) | -1.38 (-0.009) |
| ss_hot | 15 | +6.88 (+0.091) | +0.82 (+0.011) | +6.01 (+0.080) |
| ss_hot | 31 | +7.52 (+0.219) | +1.44 (+0.042) | +6.31 (+0.184) |
| ff_cold | 0 | -16.86 (-0.139) | -17.84 (-0.147) | -13.59 (-0.112) |
| ff_cold | 15 | -5.36 (-0.093) | -6.94 (-0.120) | -3.68 (-0.064) |
| ff_cold | 31 | -0.45 (-0.017) | -3.23 (-0.122) | +0.01 (+0.001) |

For comparison, the drive straight from the detector gave -11.45 ps (ideal, net -18 ps) and +5.47 ps (real) at code 0 and tt. Real and ideal drive now agree within 3.3 ps everywhere, against 24 ps at tt and code 15 before, so the skew of the detector's complements no longer sets the charge. What is left is a static error from -16.9 ps (ff_cold, code 0) to +7.5 ps (ss_hot, code 31) that depends on code and corner, and it stays outside the 1 ps aimed at. The +32 ps windows read lower than the -18 ps windows because the train of up-heavy windows moves `vx` (see the note on the switch dead time).

Final schematic, `signoff sim signoff/ledam.toml cp_current --corner C -j 1 --out runs/cp_current_C` and the same for cp_window, C being tt, ss_hot and ff_cold, in the scratch area. cp_current gave the same figures as before to the last digit of the results table, because the drivers draw no DC current. The cp_window figures are those of the results table. Each cp_window run took about 70 s. The switch drivers' supply power was measured once, at tt and code 15, and not at the other corners.

### Pump range for the measured ring gain

The first-cut records below were run on the 1 µA unit with the linear law, the 10 µA bench current and 0.5 pF. The records here were run on the present design, and each step names the deck that changed.

#### Segmented law, first reference

`signoff sim signoff/ledam.toml cp_current --corner tt` with a flat `ibias` of about 10 µA, a `vbp` diode of 31 devices of which 10 were cut out by `cp_gain3` through pfet switches, and 5 or 11 copies of `ibias` through pfet switches on `cp_gain4`: code 16 gave the current of code 0 (`range_ratio` 2.07, `law_error_max_pct` 55) and code 8 was 24.84 units against 25.09 (see the note on the reference switches). The deck first stopped with "no such vector vlist", a vector made after the first `op` (see the note on control loops), and its figure names were fixed at the same time.

With the copies of `ibias` switched by nfets at their drains (29, 14, 35 and 17 copies of 0.125 µA each into a fixed diode of 24), the same command gave a span of 4.503, steps of 4.23% to 5.88% and `law_error_max_pct` 3.00, with units_g24 at 54.08 against 55.69. P devices of W 2, L 2 gave 2.63%, the copies and their diode at L 4 gave 1.38% and the two switches that are always on in the first leg 1.12% (see the note on the law's accuracy). The P devices went back to W 1, L 1. The same deck at ss_hot and ff_cold then gave units of 0.547 and 0.707 µA (against 0.613 at tt) and law errors of 1.25% and 0.96%.

#### Loop capacitor

`signoff sim build/dev/capx.toml cvctrl --corner tt` (and ss_hot, ff_cold) is a scratch configuration with a deck (build/dev/cvctrl.sp) that drives 1 A of AC at 1 MHz into `vctrl` of the ring (spice/ring.spice, stopped, bias stand-ins), of the idle pump with its real bias, and of `loopcap`, each held at 0.85 V through 1 Gohm. It gave 204.7, 200.0 and 209.2 fF for the ring and 49.4, 50.5 and 48.0 fF for the pump, and the three MIM sizes below. Each `loopcap` followed the unit of its time.

| `loopcap` | tt | ss_hot | ff_cold | For the unit of |
|---|---|---|---|---|
| three plates of W = L = 14.81 µm | 1342.8 fF | 1516.3 fF | 1180.0 fF | 0.613 µA |
| three plates of W = L = 14.18 µm | 1232.1 fF | 1392.1 fF | 1082.1 fF | 0.579 µA |
| two plates of W = L = 14.35 µm | 841.0 fF | 950.0 fF | 738.7 fF | 0.425 µA (final) |

#### Windows

`signoff sim signoff/ledam.toml cp_window --corner tt` with the new timeline first preset `vctrl` to 0.69 V, which was `vmid` itself (see the note on the bias net clash). After that fix it showed `vctrl`, `vbp` and `vng` wandering by tens of millivolts at idle, with drifts of -99 to +115 µV per 10 ns at tt, -104 to +70 at ss_hot and +19 to +22 at ff_cold. A wave dump (build/dev/cpw_dbg.sp, bench `cpw_dbg` of build/dev/capx.toml) showed `vbp` moving by 17 mV with a period of about 200 ns, and a transient of the bias alone (build/dev/bdbg.sp, bench `bdbg`) found the cause in the bias (see the note on the CTAT loop). With the open-loop CTAT branch the three corners gave the results table.

#### Offset and matching loop

cp_current gained the net current with both sides on, and the three corners were rerun for the results table. The matching loop was opened at the gate of MA1A in a copy of the pump netlist (build/dev/cpbrk.spice, bench `cploop` of build/dev/capx.toml, `signoff sim build/dev/capx.toml cploop --corner tt` and ss_hot, ff_cold), with 1 F to an AC source on the gate and an inductor back to `vrep`. With 1 H the break still closed the loop below 10 kHz and the gain read 0.2 dB, and 1e12 H fixed it. The deck's codes first came from an `if` on a vector set from the loop variable, which never switched the code (`vng` read the same at codes 0 and 31), and now come from `alter` with the loop variable itself. The final run gave the gain and margin given under Design.

### First cut, 1 µA unit and linear law

#### Device check

`ngspice -b vt_tt.sp` (and vt_ss.sp, vt_ff.sp, with the temperature of ss_hot and ff_cold) in build/run/cp, a DC sweep of single devices at L 1 with the kit's `.lib`. At 1 µA, nfet_01v8 W 2 needs 0.58 to 0.65 V of Vgs, nfet_01v8_lvt 0.48 to 0.53 V, pfet_01v8 W 4 0.90 to 1.14 V of Vsg, and pfet_01v8_lvt W 4 0.43 to 0.55 V. The high pfet_01v8 threshold ruled out a pfet_01v8 amplifier input for `vctrl` up to 1.25 V, and no amplifier input of one type covers 0.45 to 1.25 V at 1.71 V with room to spare. The lvt pfet pair was chosen, wide and in weak inversion, because its limit lies at the top, where the pump's own headroom limits anyway.

#### Loop capacitor

`signoff sim build/dev/probe.toml capprobe --corner tt` (and ss_hot, ff_cold), a scratch configuration with `loopcap` alone and a deck (build/dev/capprobe.sp) that charges it with 1 µA for 10 ns. It gave 0.4999, 0.5642 and 0.4396 pF.

#### First design: one up device, amplifier on the down device

The first pump mirrored the up current from a code-switched nfet reference through a pfet diode (`vpd`) into one pfet of W 16, L 0.5, and the matching amplifier drove one nfet of W 8, L 0.5. `signoff sim build/dev/cp.toml cp_current --corner tt` first failed with "bit equals what?": an `if $code eq g0` string test in the deck never matched and vectors made with `let` after an `op` were gone at the next one (see the note on control loops). With both fixed it ran at all three corners. The match was 0.09% at tt, 0.28% at ss_hot and 0.08% at ff_cold, but the current did not follow the code: at 0.85 V and tt, codes 0, 11 and 31 gave 15.6, 26.0 and 44.7 µA against a trickle current of 1.03 µA, 5% to 8% short of the law, because the single up device worked at a different drain voltage from its diode.

`signoff sim build/dev/cp.toml cp_window --corner tt` on that design (windows at 300 ns and later, preset released at 200 ns) gave steps of 31.1 and -30.3 mV at code 11. Switching `trickle` on moved `vctrl` by 20 mV, and the trickle down window moved `vctrl` up by 2.2 mV (see the note on the trickle slew). This design was dropped.

#### Code arrays on both sides

Both sides were made unit arrays with the switches at the drains, the amplifier driving the gate of all nfet units, with a replica that followed `trickle`, a 1 µA tail, a 1 pF Miller cap and about 60 kohm of res_xhigh_po in series with it. cp_current at tt gave a unit of 0.996 µA, 15.89, 26.79 and 46.58 µA at the three codes, and at most 0.046% mismatch. cp_window at tt gave 29.9 and -28.9 mV at code 11 and 1.06 and -1.31 mV with trickle, but the replica rang at about 160 MHz for 30 ns after the code changed (see the note on the nulling resistor).

Without the resistor, with a 0.25 µA tail and 1 pF, cp_window at tt gave 29.9 and -28.9 mV at code 11, 51.5 and -50.2 mV at code 31 and 1.05 and -1.35 mV with trickle, with no ringing. A wave dump (a copy of the deck with `wrdata`, build/dev/cp_window_dbg.sp, bench `cp_window_dbg`) showed the replica loop recovering within 200 ns after `trickle` changed.

#### Preset and replica tracking

The bench was extended to start from 0.45 V under a preset of 200 ns and to measure `t_preset_ns`, with the code-11 windows in the order up, down, both from 100 ns after the preset. With a preset gate of W 1 the preset took 94 ns at tt, and W 4 brought it to 71 ns at tt, 87 ns at ss_hot and 61 ns at ff_cold. The dump at ss_hot showed `vrep` moving at under 0.5 mV/ns and still about 40 mV from `vctrl` 1 µs after the preset began. A second small transmission gate that preset `vrep` to `vmid` as well stopped `vctrl` at 0.71 V (see the note on presetting the replica) and was removed.

The speed of the matching loop was then varied, every run of cp_window at each corner given. The both step at code 11 is the figure that moved.

| Replica | Tail, Miller cap | Idle buffer pair | Bench | Both step at code 11, tt / ss_hot / ff_cold (mV) |
|---|---|---|---|---|
| follows trickle | 0.25 µA, 1 pF | W 10 | both window last, 200 ns after the preset | +0.004 / -0.16 / +0.25 |
| follows trickle | 0.5 µA, 0.5 pF | W 20 | as above | -0.27 / -0.03 / -0.45 |
| follows trickle | 1 µA, 1 pF | W 20 | as above | +0.66 / +1.05 / +0.28 |
| follows trickle | 0.25 µA, 1 pF | W 20 | as above | -0.03 / not run / +0.19 |
| ignores trickle | 0.25 µA, 1 pF | W 20 | as above | -0.03 / -0.21 / +0.19 |
| ignores trickle | 0.5 µA, 0.25 pF | W 20 | as above | -0.42 / -0.40 / -0.47 |
| ignores trickle | 1 µA, 0.25 pF | W 20 | as above | -0.43 / -0.43 / -0.47 |
| ignores trickle | 0.25 µA, 1 pF | W 10 | as above | +0.003 / not run / +0.25 |
| ignores trickle | 1 µA, 0.25 pF | W 10 | as above | -0.44 / not run / -0.49 |
| ignores trickle | 0.25 µA, 1 pF | W 10 | both window first, 100 ns after the preset | -0.48 / -0.66 / -0.26 |
| ignores trickle | 0.5 µA, 0.5 pF | W 10 | as above | +0.27 / +0.67 / -0.04 |
| ignores trickle | 0.25 µA, 1 pF | W 10 | both window first, 100 ns after a preset of 700 ns | -0.03 / +0.23 / -0.27 |
| ignores trickle | 0.5 µA, 0.5 pF | W 10 | as above | -0.35 / -0.37 / -0.39 |

The idle buffer's pair at W 20 (set by mistake in several runs) made every step about 3% smaller, since the wider pair adds to the capacitance of `vctrl`, and it went back to W 10. The spread of the both step with the slow loop, and with any loop soon after the preset, is the replica still catching up, during which the down current differs from the up current by about the tail current. The replica that ignores trickle, with a 0.5 µA tail and 0.5 pF, gives the same step at every corner once it has settled, and it was kept (see the note on the replica's slew). `vrep` then comes within 3.4 mV of `vctrl` 500 ns after a preset from 0.45 V begins at ss_hot, and a change of `trickle` moves `vctrl` by at most 0.77 mV for a few nanoseconds and leaves it within 0.02 mV.

#### Trickle mismatch

cp_current at every corner then gave 1.63%, 1.81% and 1.50% of mismatch with trickle at tt, ss_hot and ff_cold, the codes staying under 0.1%. nfet units of W 1, L 1 brought it only to 1.56%, 1.51% and 1.59%. Steering nfets of W 4 brought it to 1.18% at ss_hot and 1.08% at ff_cold, but doubled the both step to -0.69 mV at tt and -0.83 mV at ff_cold, so both stayed as they were.

#### Window lengths

Every cp_window run above had its 0.625 ns windows that start at 1000 ns or later only 0.620 ns long, because the scratch script that writes the deck's PWL sources printed their end times with six significant digits. In the final version of the bench this affected the down window at code 11 and all windows at code 31 and with trickle. With the times printed exactly, the one-sided steps grew by about 0.8% and the both steps moved by under 0.01 mV. The results table is from the corrected deck.

#### Control inverters

The control inverters of the pump and the enable logic of the bias went from 0.15 to 0.3 µm length, since none of them switches in a window. cp_current did not change, and in cp_window the both steps moved by up to 0.03 mV and the one-sided steps by under 0.3%. The results table and the checks below are from this last schematic.

#### Checks on the final schematic

Scratch decks, each a copy of cp_current.sp with its own `.control` block, added as benches to build/dev/cp.toml and run with `signoff sim build/dev/cp.toml BENCH --corner tt` (and ss_hot, ff_cold):

| Bench | What it did | What it showed |
|---|---|---|
| `cp_loop` | AC loop gain of the matching loop, opened at the gate of MA1A by 1 MH and closed for AC through 1 F, in a copy of the pump netlist (build/dev/cpbrk.spice), codes 0 and 31, 0.45 and 1.25 V | 62 to 68 dB, 1.37 to 2.90 MHz, phase at unity gain -92 to -94 degrees |
| `cp_vng` | DC sweep of `vctrl` at code 11 | `vng` moves 4.4 to 5.1 mV from 0.45 to 1.25 V, `vrep` sits 1.8 to 4.2 mV above `vctrl`, `vx` within +8.6 and -11.9 mV of it |
| `cp_op` | operating point at code 31 with `up` on, 0.45 and 1.25 V | the up steering switch drops 84 mV at 1.25 V, the up units keep 0.32 V at ss_hot, the matching amplifier's tail keeps 0.13 V at ss_hot |
| `cp_cin` | AC current into `vctrl` at idle, code 11 | 47 to 59 fF at tt, 48 to 61 fF at ss_hot, 46 to 55 fF at ff_cold |
| `cp_cgate` | AC current into each control at idle, all driven in phase | the input loads in the port table |

The final runs are those of the results table.
