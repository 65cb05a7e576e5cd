# Phase detector sweeps

## Design

`pd` (cells/pd.sch) compares `ref` and `fb` through copies of the two branches that race at n0 in `ring_mux`, so that its balance sits where the two branches would pull n0 down together. Each copy is the mux stage of `ring_mux` as committed with the injection mux (header, source resistors, cut, fb, window, acq window, reference and dummy window devices, both halves) and carries a copy of the first ring stage's input devices and the 6 fF n0 wire. The reference replica holds its fb input low and the feedback replica its reference input low. Their outputs (`n0r`, `n0f`) pass matched buffers into two precharge flops that set on a rising clock, and the flops are cleared by their own reset once both have set.

| Part | What it does |
|---|---|
| window drive | `winb` (4/8 µm) and from it `wsel` (2/4 µm, the reference replica's cut devices) and `wind` (3/6 µm, the fb replica's tail switches) |
| arming latch | a NAND latch, set while `ref` is low and cleared by a pulse of about three 0.5 µm inverter delays after `win` falls. `en_r` = NOR(`winb`, not armed) drives the reference replica's window devices, so a reference that has not been low since the last window cannot fire, and one that rose before `win` opened fires as `en_r` rises |
| `vmr` | 9/19 of `vdd`, like `vmid` (0.855 V at tt), from two res_xhigh_po_0p35 resistors (about 3 µA) with a 0.85 pF NMOS gate. The copies of the mux's `vctrl` and `vbn` tail devices take it |
| reference replica | window devices on `en_r`, reference devices on `ref`, cut devices at an eighth of the mux's width on `wsel` |
| feedback replica | window devices held on, cut devices held on, fb-branch tails switched by two 10 µm NMOS on `wind` (not in the mux), so it draws no crowbar current while fb runs outside the window |
| buffers | on each side a 2/4 µm inverter, a 3/3 µm inverter pulling the bank node down through a res_high_po_0p35 of 1.9 µm, the bank node and a 0.84/1.68 µm inverter into the flop |
| trim bank | MOS-gate units (nfet_01v8 0.42/0.3 µm) on the fb bank node, 1, 2, 4 and 8 units for `trim0..3`. A high bit lifts its units' channels to `vdd` (through inverters scaled with the bit), so they never invert and drop out, and the lag rises with the code |
| fixed bank | a copy held at code 7 plus 16 more units on the reference bank node, which centres the lag at the mux |
| reset | `rst` = NAND3(`win`, NOR(`pump_up`, `pump_dn`), delayed NOT(both set)), the delay being one inverter of 0.5 µm length. The flops are also cleared while `win` is low, which ends a lone DN pulse when the reference is lost |
| outputs | `up` = `cp_en` and (up flop or (`pump_up` and `win`)), and the same for `dn`. `upb` takes two inverters and `up` a transmission gate and an inverter |

The replicas differ from the mux in their bias and in three deliberate places. The p-side starving gates go to `vss` and the n-side tails to `vmr`, while the mux follows `vctrl`, so the offset moves with `vctrl` about `vmid`. The reference replica's cut devices are small so that their channel charge does not kick the floating output above the supply (see the note on the cut injection), and the fb replica's cut devices stay on, because in the mux `cut` turns off only 50 to 90 ps before fb crosses half supply. The band bank on n0 is not copied, because `pd` cannot follow the band.

A MOS gate was chosen for the trim unit because its capacitance moves little with the corner, where a MIM unit moves by -25% to +31%. The step per code then follows the resistor and the gate delays, 2.2 to 2.9 ps from ff_cold to ss_hot, against 2.5 to 5.9 ps in the first cut.

## Ports

| Port | Direction | Load or drive |
|---|---|---|
| `ref` | in | the reference replica's reference devices (1.5 and 3 µm lvt NMOS), the arming NAND and 2 fF |
| `fb` | in | the fb replica's fb devices (1.5 and 3 µm lvt NMOS, 4 and 8 µm lvt PMOS) and 3 fF |
| `win` | in | the 4/8 µm inverter, the reset NAND3, the force gates and 2 fF |
| `trim3..0`, `pump_up`, `pump_dn` | in | 0.42/0.84 µm gates at 0.3 µm length |
| `cp_en` | in | two NAND inputs of 0.84 µm |
| `up`, `upb`, `dn`, `dnb` | out | 0.84/1.68 µm inverters, tested into 8 fF each |

The loads measured by pd_func are in the results. The 8 fF output load stands in for the pump's switch gates until the pump is frozen.

## Testbenches

Every bench feeds the reference through 50 ohm with 150 ps edges (pd_gain, pd_func) or through refbuf (lag), the static controls through 1 kohm, and opens `win` 300 ps after the fb fall before the raced edge. The window lasts one period of 1.25 ns (800 MHz, the shortest window).

benches/pd/pd_gain.sp drives `fb` at 800 MHz with 400 ps edges through 100 ohm and moves the reference edge. For every trim code it finds the skew at which the net pump pulse is zero by regula falsi, and the gain from two runs 5 ps either side. It then sweeps the skew about the balance at code 7.

| Figure | Meaning |
|---|---|
| `balance_ps_codeK` | fb minus ref at the pd pins at balance, K = 0 to 15 |
| `gain_codeK`, `gain_min`, `gain_max` | net pump pulse (UP minus DN, as a time) per picosecond of skew, ±5 ps about each balance |
| `trim_step_ps`, `trim_step_max_ps`, `trim_step_min_ps`, `trim_span_ps` | mean, largest and smallest step from one code to the next, and code 15 minus code 0 |
| `gain_Xps` | gain between ±X ps about the balance at code 7 |
| `balance_up_width_ps`, `balance_dn_width_ps`, `balance_up_peak_pct`, `balance_dn_peak_pct` | pulses at half supply and their peaks at the balance of code 7 |
| `reset_before_win_ps` | how long before `win` falls the reset rises at that balance (positive: the detector's own reset ends the pulses) |

benches/pd/pd_func.sp runs single windows at code 7 for the forced, disabled, lost-reference and late-ring cases, measures the input charge of `win`, `ref` and `fb`, and runs one 10 ns reference period at 800 MHz for the power.

| Figure | Meaning |
|---|---|
| `forced_up_ps`, `forced_dn_ps`, `forced_up_dn_ps`, `forced_dn_up_ps` | pulse integrals with `pump_up` or `pump_dn` high, and of the other output |
| `up_upb_skew_ps`, `dn_dnb_skew_ps` | up rise minus upb fall, dn rise minus dnb fall |
| `disabled_up_ps`, `disabled_dn_ps` | the same with `cp_en` low and `pump_up` high |
| `ref_low_dn_ps`, `ref_low_up_ps`, `ref_low_dn_end_after_win_ps` | reference held low: DN, UP, and how long after `win` falls DN ends |
| `ref_high_up_ps`, `ref_high_dn_ps` | reference high since before the previous window (it rises 2.7 ns before the first window and stays high), judged in the second window |
| `late_350_up_ps`, `late_350_dn_ps`, `late_350_net_ps` | the ring 350 ps late against the reference edge, past the 325 ps lead of `win` in this bench |
| `late_1400_*` | the same with the reference 1.4 ns ahead of the raced fb edge, before `win` opens |
| `win_load_ff`, `ref_load_ff`, `fb_load_ff`, `fb_load_window_ff` | input charge over vdd |
| `power_uw` | mean power from the pd supply over one reference period, the reference 200 ps ahead |

benches/pd/lag.sp runs `pd` beside the real `ring_mux` with its next `ring_stage`, band banks on n0, n1 and the mux's own replica nodes, the ring's cut inverter on n1, and `refbuf` on the reference. `fb` comes from two `ring_stage` cells with a band bank on each node, driven at 800 MHz, and carries the ring's ck buffer. The narrow window `p1` comes from a bench source that opens 300 ps before the earlier of the two edges and closes 200 ps after the later one, so that either input can win, and closes before fb falls. Band 0, `vctrl` 0.85 V on 0.5 pF, 10 µA mirrors for `vbn` and `vbp` and the ring's own vpc bias. The bench finds the n0 tie from the n0 fall times with either input 250 to 300 ps ahead, and the balance of `pd` at codes 0, 4, 7, 8, 12 and 15 by regula falsi, all as fb minus ref at half supply.

| Figure | Meaning |
|---|---|
| `n0_tie_ps` | fb minus ref at which both branches alone would pull n0 to half supply together (`mux_ref_ps` minus `mux_fb_ps`) |
| `mux_ref_ps`, `mux_fb_ps` | input to n0 at half supply with the other input well behind |
| `lag_ps_codeK` | fb minus ref at the pd balance, minus `n0_tie_ps` (positive: fb behind the tie) |
| `lag_step_ps` | (code 15 minus code 0) / 15 |
| `fb_edge_ps`, `win_lead_ps` | 10 to 90% rise of the raced fb edge, and its lead over `win` |

## Results

Final schematic, with `signoff sim signoff/ledam.toml BENCH --corner C` for BENCH = pd_gain, pd_func and lag (runs 43 and 44). Figures not yet run are marked so.

| Bench | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| pd_gain | `balance_ps_code0` | 86.97 | 135.3 | 49.16 |
| pd_gain | `gain_code0` | 1.03 | 0.999 | 1.03 |
| pd_gain | `balance_ps_code1` | 89.28 | 137.9 | 51.19 |
| pd_gain | `gain_code1` | 1.03 | 0.994 | 1.03 |
| pd_gain | `balance_ps_code2` | 91.60 | 140.6 | 53.23 |
| pd_gain | `gain_code2` | 1.03 | 0.99 | 1.03 |
| pd_gain | `balance_ps_code3` | 93.93 | 143.3 | 55.27 |
| pd_gain | `gain_code3` | 1.03 | 0.985 | 1.03 |
| pd_gain | `balance_ps_code4` | 96.25 | 146.0 | 57.32 |
| pd_gain | `gain_code4` | 1.03 | 0.979 | 1.03 |
| pd_gain | `balance_ps_code5` | 98.60 | 148.8 | 59.38 |
| pd_gain | `gain_code5` | 1.03 | 0.972 | 1.03 |
| pd_gain | `balance_ps_code6` | 100.9 | 151.5 | 61.44 |
| pd_gain | `gain_code6` | 1.03 | 0.966 | 1.03 |
| pd_gain | `balance_ps_code7` | 103.3 | 154.3 | 63.51 |
| pd_gain | `gain_code7` | 1.03 | 0.958 | 1.03 |
| pd_gain | `balance_ps_code8` | 105.7 | 157.2 | 65.58 |
| pd_gain | `gain_code8` | 1.03 | 0.95 | 1.03 |
| pd_gain | `balance_ps_code9` | 108.0 | 160.1 | 67.66 |
| pd_gain | `gain_code9` | 1.03 | 0.94 | 1.03 |
| pd_gain | `balance_ps_code10` | 110.4 | 163.0 | 69.75 |
| pd_gain | `gain_code10` | 1.03 | 0.929 | 1.03 |
| pd_gain | `balance_ps_code11` | 112.8 | 165.9 | 71.84 |
| pd_gain | `gain_code11` | 1.03 | 0.916 | 1.03 |
| pd_gain | `balance_ps_code12` | 115.2 | 169.0 | 73.94 |
| pd_gain | `gain_code12` | 1.03 | 0.901 | 1.03 |
| pd_gain | `balance_ps_code13` | 117.6 | 172.1 | 76.05 |
| pd_gain | `gain_code13` | 1.03 | 0.885 | 1.03 |
| pd_gain | `balance_ps_code14` | 120.0 | 175.3 | 78.17 |
| pd_gain | `gain_code14` | 1.03 | 0.865 | 1.03 |
| pd_gain | `balance_ps_code15` | 122.5 | 178.5 | 80.29 |
| pd_gain | `gain_code15` | 1.03 | 0.843 | 1.03 |
| pd_gain | `trim_step_ps` | 2.37 | 2.88 | 2.08 |
| pd_gain | `trim_step_max_ps` | 2.43 | 3.28 | 2.13 |
| pd_gain | `trim_step_min_ps` | 2.31 | 2.65 | 2.04 |
| pd_gain | `trim_span_ps` | 35.51 | 43.25 | 31.14 |
| pd_gain | `gain_min` | 1.03 | 0.843 | 1.03 |
| pd_gain | `gain_max` | 1.03 | 0.999 | 1.03 |
| pd_gain | `gain_100ps` | 1 | 0.809 | 1.01 |
| pd_gain | `gain_20ps` | 1.03 | 0.953 | 1.03 |
| pd_gain | `gain_5ps` | 1.03 | 0.958 | 1.03 |
| pd_gain | `gain_1ps` | 1.03 | 0.959 | 1.03 |
| pd_gain | `balance_up_width_ps` | 401.4 | 507.9 | 310.8 |
| pd_gain | `balance_dn_width_ps` | 401.4 | 507.8 | 310.8 |
| pd_gain | `balance_up_peak_pct` | 102.0 | 101.8 | 102.2 |
| pd_gain | `balance_dn_peak_pct` | 102.0 | 101.8 | 102.2 |
| pd_gain | `reset_before_win_ps` | 200.0 | -24.26 | 367.1 |
| pd_func | `window_ps` | 1248.7 | 1248.7 | 1248.6 |
| pd_func | `forced_up_ps` | 1374.0 | 1352.6 | 1370.6 |
| pd_func | `forced_up_dn_ps` | 0.00062 | 0.0175 | 8.1e-05 |
| pd_func | `up_upb_skew_ps` | -10.16 | -11.04 | -7.43 |
| pd_func | `forced_dn_ps` | 1374.0 | 1352.7 | 1370.6 |
| pd_func | `forced_dn_up_ps` | 0.00062 | 0.0175 | 8e-05 |
| pd_func | `dn_dnb_skew_ps` | -10.16 | -11.04 | -7.43 |
| pd_func | `disabled_up_ps` | 0.00054 | 0.0173 | 3.6e-05 |
| pd_func | `disabled_dn_ps` | 0.00063 | 0.0175 | 8.1e-05 |
| pd_func | `ref_low_dn_ps` | 668.1 | 567.7 | 740.0 |
| pd_func | `ref_low_up_ps` | 0.00062 | 0.0175 | 8.1e-05 |
| pd_func | `ref_low_dn_end_after_win_ps` | 421.5 | 533.2 | 340.0 |
| pd_func | `ref_high_up_ps` | 0.00063 | 0.0175 | 8.2e-05 |
| pd_func | `ref_high_dn_ps` | 672.5 | 571.3 | 742.6 |
| pd_func | `late_350_up_ps` | 528.2 | 572.7 | 496.3 |
| pd_func | `late_350_dn_ps` | 385.5 | 494.0 | 299.8 |
| pd_func | `late_350_net_ps` | 142.7 | 78.76 | 196.5 |
| pd_func | `late_1400_up_ps` | 531.2 | 579.3 | 497.6 |
| pd_func | `late_1400_dn_ps` | 385.6 | 493.7 | 299.8 |
| pd_func | `late_1400_net_ps` | 145.6 | 85.58 | 197.8 |
| pd_func | `win_load_ff` | 24.20 | 24.33 | 24.35 |
| pd_func | `ref_load_ff` | 11.27 | 10.33 | 12.79 |
| pd_func | `fb_load_ff` | 34.27 | 34.88 | 34.54 |
| pd_func | `fb_load_window_ff` | 40.06 | 38.55 | 41.84 |
| pd_func | `power_uw` | 201.3 | 186.0 | 225.0 |
| lag | `fb_edge_ps` | 402.9 | 519.7 | not run |
| lag | `win_lead_ps` | 309.0 | 312.4 | not run |
| lag | `n0_tie_ps` | 47.41 | 66.98 | not run |
| lag | `mux_ref_ps` | 266.5 | 281.6 | not run |
| lag | `mux_fb_ps` | 219.1 | 214.6 | not run |
| lag | `lag_ps_code0` | -19.56 | -18.45 | not run |
| lag | `lag_ps_code4` | -8.98 | -6.81 | not run |
| lag | `lag_ps_code7` | -0.673 | 2.01 | not run |
| lag | `lag_ps_code8` | 2.12 | 4.99 | not run |
| lag | `lag_ps_code12` | 13.46 | 16.94 | not run |
| lag | `lag_ps_code15` | 22.05 | 26.05 | not run |
| lag | `lag_step_ps` | 2.77 | 2.97 | not run |

The trim moves the balance by 2.04 to 2.13 ps a code at ff_cold, 2.32 to 2.43 ps at tt and 2.65 to 3.28 ps at ss_hot (pd_gain), and the lag at the mux by 2.77 ps a code at tt (lag). The units are MOS gates, so the step spreads far less over the corners than the first cut's MIM bank did (2.5 to 5.9 ps). The span is 31 ps at ff_cold, 36 ps at tt and 43 ps at ss_hot in pd_gain. At ss_hot the step passes 3 ps only from code 11 upwards, where the gain falls (see below), because the balance step is the delay step divided by the gain.

The lag at tt runs from -19.6 ps at code 0 to +22.0 ps at code 15 and is +2.1 ps at code 8. At ss_hot it runs from -18.5 to +26.0 ps and is +5.0 ps at code 8, so the replicas follow the mux's n0 tie (47 ps at tt, 67 ps at ss_hot) within 3 ps between the two corners, and TRIM can place the lag a few picoseconds behind the tie with about 20 ps of range on either side. The 9 fixed units on the reference bank centre it, at about 4.1 ps of lag a fixed unit.

At tt and ff_cold the gain is 1.029 to 1.030 at every code (±5 ps about each balance), the same between ±1 ps, and 1.000 and 1.006 over ±100 ps. The pulses at balance are 401 ps wide at tt and 311 ps at ff_cold, and the detector's own reset ends them 200 and 367 ps before `win` falls. At ss_hot the gain is 1.00 at code 0 but falls to 0.96 at code 7 and 0.84 at code 15, and 0.81 over ±100 ps. There the reference must lead fb by 135 to 179 ps at the pd pins to balance, so its edge reaches the reference replica only about 30 to 60 ps after `en_r` has opened the replica's window devices, and the replica answers more slowly the earlier the edge comes (the note on the slow replica enable). The 508 ps pulses at ss_hot also end 24 ps after `win` falls, so the window's clear still trims them there. Both point the same way: `en_r` must open earlier at ss_hot, or the reference replica must be faster, and the reset delay must be shorter at ss_hot. This was not done.

The detector has no dead zone: both outputs reach the supply at balance, and the gain between ±1 ps equals the gain between ±5 ps at every corner.

With `ref` high since before the previous window, no UP appears (`ref_high_up_ps` below 0.02 ps at every corner, which is leakage into 8 fF) and the window pumps DN, as with `ref` held low. With the ring 350 ps late, past the 325 ps lead of `win`, the net pulse is UP: +142.7 ps at tt, +78.8 ps at ss_hot and +196.5 ps at ff_cold, and about the same with the reference 1.4 ns ahead. A forced window pumps for the whole window through two gates (1.35 to 1.37 ns), `cp_en` low stops all pumping, and `up` and `upb` cross within 7 to 11 ps into 8 fF.

The power at 800 MHz is 0.20 mW at tt (201 µW, 186 µW at ss_hot and 225 µW at ff_cold), against 0.25 mW in the first cut and about 0.2 mW in the power budget.

## Runs

Runs 1 to 26 are the first cut, with the flop copy and delay lines. From run 27 the detector sits on replicas of the new mux branches. Scratch configurations build/dev/pd.toml (cell pd) and build/dev/lag.toml (cells pd, ring_mux, ring_stage, band_bank, refbuf) were used with `signoff sim CONFIG BENCH --corner CORNER`. Schematic variants came from a scratch generator, and the scratch decks dbg (pd alone, one window, inner timings) and dbgl (the lag bench's circuit, the branch delays of the mux and of the replicas at three skews) are cut-down copies of the committed benches. The final runs use `signoff sim signoff/ledam.toml BENCH --corner CORNER`. The lag runs use `ring_mux` as first committed with the injection mux (commit 446e64f), not the final mux.

| # | Command, corner | Change | What it showed |
|---|---|---|---|
| 1 | pd_gain, tt | first schematic: placeholder TSPC flop and plain gate loads for the mux, trim units on a NAND output, reset through three 0.5 µm inverters | balance 97 to 205 ps over the codes, 7.2 ps a code, 67 s a run |
| 2 | dbg, tt | timings inside the detector | UP and DN overlap 480 to 500 ps, rc to up 267 ps, flop copy 133 ps but 380 ps when ref came 140 ps after `win` |
| 3 | dbg, tt | reset: NOR PMOS 1.68 µm, one 0.15 µm inverter, and the window and force inputs in a NOR3 | UP lost, the NOR3 output took 400 ps (note on the reset held by a slow enable gate) |
| 4 | dbg, tt | `win` straight into a NAND3 reset, output NANDs of 0.84 µm | overlap 300 ps, trim 3.7 ps a code (NAND 1.8 µm), 4.1 ps (1.6 µm) |
| 5 | dbg, ss_hot, ff_cold | the same | trim 6.9 and 2.2 ps a code (note on the trim step spread) |
| 6 | dbg, three corners | bank node driven through a 1.6 µm res_high_po_0p35 from a 3 µm stiff NAND | 6.05, 4.18 and 2.45 ps a code at ss_hot, tt and ff_cold |
| 7 | pd_func and pd_gain, three corners | bench as committed then | 70 to 77 µW. pd_gain failed at ss_hot: its secant search stepped to a skew where the flop copy missed the reference edge. The search became a bracketed regula falsi |
| 8 | dbg, three corners | small first gate, stiff inverter driving the bank node high through its PMOS | 9.3, 15.4 and 5.6 ps a code (note on the stiff first gate) |
| 9 | dbg, three corners | the stiff inverter pulls the bank node low, resistor 1.9 µm | 4.13, 5.77 and 2.46 ps a code |
| 10 | pd_gain and pd_func, three corners | fb edges of 400 ps in the benches | 4.08, 5.90 and 2.43 ps a code, gain 1.10 at ±1 ps, pulses 305, 388 and 243 ps at balance, 76 to 82 µW |
| 11 | dbg, three corners | copies of the mux stage (sizes of the ring's exploration deck) with the placeholder flop | flop copy 248 ps into the copy's 55 fF, no balance at ss_hot |
| 12 | dbg, tt and ss_hot | ring_mux's capture flop copied, mux copies stopped outside the window | UP lost at tt and ss_hot, the copies took 250 to 300 ps to come up (note on the mux copies stopped outside the window) |
| 13 | dbg power, tt | copies always on, then the tuning half on `wind`, then the main-half switch | 221, 234 and 173 µW (note on the crowbar current of the fb copy) |
| 14 | dbg, tt and ss_hot | benches open `win` 300 ps after the fb fall instead of 150 ps | no balance at ss_hot at any code, none at tt at code 15 (note on the reference edge ahead of the window) |
| 15 | dbg, three corners | delay lines of four 0.3 µm inverters, then of 0.15 µm inverters | 0.3 µm: both pulses lost at ss_hot on the late side. 0.15 µm: balance at every code and corner, 4.20, 5.85 and 2.49 ps a code, 186 µW |
| 16 | pd_gain and pd_func, three corners | as run 15 | tt and ff_cold as expected. pd_gain at ss_hot failed: code 15 balances beyond the search's 320 ps upper end, which became 450 ps |
| 17 | lag, tt | first lag bench | fb from one stage at band 8 did not swing to the rails, `won` was read on the wrong fb edge and `inj` did not fire once the window followed fb past the reference edge. fb now comes from two stages at band 0 and `sel` opens early |
| 18 | lag, tt | as run 17 fixed | race tie (`won`) -135 ps, n0 tie -21 ps, lag -1.6 to +60.6 ps over the codes |
| 19 | dbgl, tt | timings of the mux against its copies | copies 40 ps off (note on the copies that did not match the mux). n0 load on the copies, tapered lines, the fb line after the first inverter |
| 20 | dbgl power, tt | headers of the copies on `winb` | 318 µW, dropped |
| 21 | lag, tt | ring_mux revised (header 28 µm, source resistors 3.9 µm, M35 42 µm, M41 9 µm standard NMOS, sampler inputs 2/1.2 µm, new won sampler), copies updated, reference bank 5 units | race tie +27.3 ps, n0 tie +8.1 ps, lag -37.0 to +24.4 ps, 4.10 ps a code |
| 22 | pd_gain, pd_func, three corners, lag, tt and ff_cold | reference bank 10 units (final) | see Results. pd_gain failed at ss_hot: at a skew of 0 ps the window closed before UP, and the search took that as an error |
| 23 | pd_gain, ss_hot | the lower end of the search accepts a missed UP, which reads low | see Results |
| 24 | lag, ss_hot | as run 22 | failed twice: the balance at code 0 lies below the bracket's -100 ps, and then the lower end met a missed UP. The bracket is now -200 to +150 ps, with the rule of run 23. The runs at tt and ff_cold, made before this change, balanced inside the old bracket |
| 25 | lag, ss_hot | as run 24 | see Results |
| 26 | pd_gain, pd_func, lag, tt | flop copy revised with the capture flop (M5, M6 2 µm, M8 3 µm, M13, M14 2 µm, M15, M16 3/6 µm, new M23), as listed at the top of the ring sweeps | see Results |
| 27 | dbg, tt | first schematic: replicas of the planned mux stage (cut on `wsel`, window devices on `en_r`), arming latch, no delay lines, MOS-gate trim units of 0.42/0.5 µm on the first cut's 1.9 µm resistor | balance and pulses at every code, 3.79 ps a code in the net pulse |
| 28 | dbg, ss_hot, ff_cold | the same | 4.07 and 3.23 ps a code, a spread of 1.26 against 2.4 for the MIM bank |
| 29 | dbg, three corners | units 0.42/0.35 µm | 2.68, 2.96 and 2.28 ps a code at tt, ss_hot and ff_cold |
| 30 | pd_gain, tt | units 0.42/0.3 µm | gain 1.09 to 1.10, steps 2.2 to 2.5 ps except -0.24 ps from code 7 to 8 (notes on the reset settling and on the trim drivers) |
| 31 | dbg, tt | skew swept at code 7, reset inverter 0.15 then 0.5 µm long | pulse ends moved by -3.7 to +2.4 ps with the order of the flops, by less than 0.4 ps with the longer inverter |
| 32 | pd_gain, tt | 0.5 µm reset inverter, trim drivers scaled with the bit | gain 1.028 to 1.038, steps 2.29 to 2.42 ps, pulses 402 ps at balance, reset 250 ps before `win` falls |
| 33 | pd_gain, ss_hot | the same | gain 0.95 at code 0 falling to 0.82 at code 12, steps up to 3.3 ps (note on the slow replica enable). The ff_cold run was stopped |
| 34 | dbg, ss_hot | `winb` 4/8, `wsel` 8/16, `wind` 3/6 µm, `en_r` NOR with 4 µm PMOS | `en_r` 123 ps after `win`, gain 1.02 at code 12 |
| 35 | lag, tt | replicas updated to the committed mux stage (own source resistor and tail on the reference branch, acq and dummy windows) | n0 tie +37.8 ps, lag -96 to -62 ps over the codes. The flip of `won` read -117 ps in this bench, whose `p1` does not come from the ring, and was dropped from the bench |
| 36 | dbgl, tt | branch delays | mux reference branch 264 ps, replica 190 ps (note on the replicas' tails) |
| 37 | dbgl, tt | tails on the local `vmr` | replica fb branch 328 ps against 223 ps in the mux, its output kicked to 2.15 V (note on the cut injection) |
| 38 | dbgl, tt | cut devices at an eighth | output peak 1.91 V, replica fb branch 269 ps against 220 ps |
| 39 | dbgl, tt | fb replica's cut devices full size and held on | replica fb branch 250 ps against 219 ps. fb's half-supply point moves by about 20 ps with the state of n0, through the mux's fb gate capacitance |
| 40 | dbgl, tt | 0.5 pF on `vctrl` in the bench | no change, kept in the bench as the loop capacitor |
| 41 | lag, tt | as run 39 | lag -52.6 to -17.2 ps, n0 tie +47.4 ps |
| 42 | lag, tt | 16 fixed units on the reference bank | lag +9.2 to +50.1 ps, 4.1 ps of lag a fixed unit |
| 43 | lag, tt | 9 fixed units (final) | see Results |
| 44 | pd_gain, pd_func, three corners, lag, ss_hot and ff_cold | final | see Results |

## Open items

- **Gain and window at ss_hot.** The gain falls to 0.84 at code 15 and the window's clear cuts the pulses by 24 ps at ss_hot (see Results). A faster `en_r` (or a reference replica that is armed from an earlier signal than `win`) and a reset delay that does not grow so much at ss_hot are the next steps. The gain calibration must take the remaining gain, 1.03 at tt and ff_cold and 0.84 to 1.00 at ss_hot, until then.
- **Trim step at ss_hot.** 2.65 to 3.28 ps a code, over 3 ps from code 11 upwards, which follows from the low gain there.
- **Trim span against mismatch.** The span is about 41 ps of lag at tt (±20 ps about code 8). No mismatch run was made, so the replica mismatch at 3 sigma, against which the span must be judged, is not known yet.
- **Replica bias.** The replicas' tails sit at `vmr`, 9/19 of `vdd`, so the lag moves as `vctrl` moves about `vmid` in lock. The band bank on n0 is not copied and the lag bench runs at band 0 only.
- **n0 tie against the narrow window.** At tt the reference must lead fb by 47 ps at the n0 tie (its branch takes 267 ps to n0, the fb branch 219 ps). The narrow window opens only 2% to 6% of T (25 to 75 ps at 800 MHz) before fb, so near lock the reference may already be high when `p1` opens. This bears on the ring's window figures rather than on `pd`.
- **Lag bench.** It drives `p1` from a source held open over both edges, with `ring_mux` on its own, rather than the whole ring with selcnt, so that either input can win and each branch delay can be read alone. The flip of `won` did not match the n0 tie in this bench (run 35) and is left to the ring's own window bench.
- **Loads.** `win` carries 24 fF and `fb` 34 fF (38 to 40 fF in the window). The outputs are tested into 8 fF stand-ins until the pump is frozen.
- **Not run.** The balance search of the lag bench at ff_cold did not finish in time (its n0 tie came out at 29.9 ps, with the branches at 221.7 and 191.8 ps). No mismatch run, no corner crossings and no layout.
