# Phase detector sweeps

## Design

`pd` (cells/pd.sch) compares `ref` and `fb` through copies of the two paths that race in `ring_mux`, so that its balance sits where `inj` and `fb` tie at the mux. Both flops are precharge (TSPC) flops that set on a rising clock and clear while `rst` is high.

On the reference side, `ref` passes a delay line and then a copy of the mux's capture flop (ring_mux M1 to M23, with `win` in place of `sel`). Its output `inj_r` carries the same load as `inj` (the flop's own keeper, a copy of the inj sampler input M48/M49 and the 3 fF wire) and drives a copy of the mux stage (M30 to M43) whose fb input is held low. On the feedback side, `fb` drives a second copy of the mux stage whose inj input is held low, and then a delay line identical to the one on `ref`. Each copy carries a copy of the first ring stage's input devices and the n0 wire, so that it answers its input as the mux does.

From each copy output the two buffers are the same: an inverter (2/4 µm), a stiff inverter (3/3 µm) whose NMOS pulls the bank node low through a res_high_po_0p35 of 1.9 µm (about 2.9 kΩ at tt), the bank node, and an inverter (0.84/1.68 µm) into the flop. The feedback bank holds the 4-bit trim and the reference bank is a copy tied at 10 of 15 units.

| Part | What it does |
|---|---|
| delay lines | six inverters (3/3, three of 0.42/0.84, 1.5/3, 4/8 µm), about 0.2 ns at tt. They clock the flop copy after `win` has opened, which it otherwise does not at 800 MHz (see the note on the reference edge ahead of the window) |
| mux copies | run all the time. Their pull-downs (the tuning half through copies of M41 and M42, and the main half through a 10 µm switch that the mux does not have) work only while `wind` is high, so the fb copy draws no crowbar current outside the window. The starving PMOS gates are low, since `pd` has no bias pins |
| trim bank | binary MIM units of 1 by 1 µm (2.65 fF at tt), each in series with a 0.42 µm NMOS switch. A high trim bit switches its units out, so the lag rises with the code |
| reset | `rst` = NAND3(`win`, NOR(`pump_up`, `pump_dn`), delayed NOT(both set)), with one inverter as the reset delay. The flops are cleared while `win` is low and while either force input is high |
| outputs | `up` = `cp_en` and (up flop or (`pump_up` and `win`)), and the same for `dn`. `upb` takes two inverters and `up` a transmission gate and an inverter, so the pair crosses within 11 ps |

The copies differ from the mux in their bias only: the header is held on, the starving gates go to the rails (the NMOS ones through `wind`), and the main half has the added switch. The band bank on n0 is not copied, because `pd` cannot follow the band, so the replica offset moves with the band.

## Ports

| Port | Direction | Load or drive |
|---|---|---|
| `ref` | in | 3/3 µm inverter and 1 fF, 9 fF measured |
| `fb` | in | copy of the mux's fb devices (1.5 and 3 µm lvt NMOS, 4 and 8 µm lvt PMOS) and 2 fF, 33 fF measured outside the window and 40 fF in it |
| `win` | in | data and clear of the flop copy, the reset NAND3, the force gates and a 1/2 µm inverter, 30 fF measured at tt |
| `trim3..0`, `pump_up`, `pump_dn` | in | 0.42/0.84 µm gates at 0.3 µm length |
| `cp_en` | in | two NAND inputs of 0.84 µm |
| `up`, `upb`, `dn`, `dnb` | out | 0.84/1.68 µm inverters, tested into 8 fF each |

The 8 fF output load stands in for the pump's switch gates (the pump draft has 4/0.15 µm PMOS switches on `up` and `upb` and 2/0.15 µm NMOS on `dn` and `dnb`) until the pump is frozen. Note that the fb copy adds about 31 fF to the ring's `fb` node, which the ring's own bench must carry.

## Testbenches

Every bench feeds the reference through 50 ohm with 150 ps edges and the static controls through 1 kohm, and opens `win` 300 ps after the fb fall before the raced edge (the buffer to ck plus the counter's measured 223 to 283 ps from ck to `win`). The window lasts one period of 1.25 ns (800 MHz, the shortest window).

benches/pd/pd_gain.sp drives `fb` at 800 MHz with 400 ps edges through 100 ohm, like the ring's own fb, and moves the reference edge. For each trim code it finds the skew at which the net pump pulse is zero by regula falsi, and then sweeps the skew about the balance at code 6.

| Figure | Meaning |
|---|---|
| `balance_ps_codeK` | fb minus ref at the pd pins at balance, codes 0, 4, 6, 8, 12, 15 |
| `trim_step_ps`, `trim_span_ps` | (code 15 minus code 0) / 15, and the whole span |
| `gain_Xps` | change of the net pump pulse (UP minus DN, as a time) per change of skew, between ±X ps about the balance at code 6 |
| `balance_up_width_ps`, `balance_dn_width_ps` | pulse widths at half supply at balance |
| `balance_up_peak_pct`, `balance_dn_peak_pct` | peak of the pulses at balance, in % of vdd |

benches/pd/pd_func.sp runs single windows for the forced, disabled and missing-edge cases, searches for the earliest reference edge (relative to `win`) that still sets UP, measures the input charge of `win`, `ref` and `fb`, and runs one 10 ns reference period at 800 MHz for the power.

| Figure | Meaning |
|---|---|
| `forced_up_ps`, `forced_dn_ps`, `forced_up_dn_ps`, `forced_dn_up_ps` | pulse integrals with `pump_up` or `pump_dn` high, and of the other output |
| `up_upb_skew_ps`, `dn_dnb_skew_ps` | up rise minus upb fall, dn rise minus dnb fall |
| `disabled_up_ps`, `disabled_dn_ps` | the same with `cp_en` low and `pump_up` high |
| `missing_ref_dn_ps`, `missing_ref_dn_end_after_win_ps` | DN with no reference edge in the window, and how long after `win` falls it ends |
| `early_ref_dn_ps` | DN with the reference edge 1.2 ns early, before the window |
| `win_to_ref_min_ps` | earliest reference edge, after `win` rises, that still sets UP (negative: before) |
| `win_load_ff`, `ref_load_ff`, `fb_load_ff`, `fb_load_window_ff` | input charge over vdd |
| `power_uw` | mean power from the pd supply over one reference period |

benches/pd/lag.sp runs `pd` with the real `ring_mux`, its next `ring_stage` and band bank on n0, and `refbuf` on the reference. `fb` comes from two `ring_stage` cells with a band bank on each node, driven at 800 MHz, and carries the ring's ck buffer. `sel` is open from well before the reference edge to the end of the window, so that `inj` fires at every skew, and `win` follows the fb fall as above. The band is 0 and `vctrl` is 0.85 V, with 10 µA mirrors for `vbn` and `vbp` and the ring's own vpc bias. The bench finds the flip of `won` by bisection, the tie of n0 from the n0 fall times with either input well ahead, and the balance of `pd` at each code by regula falsi, all as fb minus inj at the mux at half supply.

| Figure | Meaning |
|---|---|
| `lag_ps_codeK` | fb minus inj at the mux when `pd` balances, codes 0, 4, 6, 8, 12, 15 |
| `lag_step_ps` | (code 15 minus code 0) / 15 |
| `race_tie_ps` | fb minus inj at which `won` flips |
| `n0_tie_ps` | fb minus inj at which both inputs would switch n0 at the same time |
| `replica_offset_ps` | `lag_ps_code6` minus `race_tie_ps` |
| `replica_offset_n0_ps` | `lag_ps_code6` minus `n0_tie_ps` |
| `mux_inj_ps`, `mux_fb_ps`, `copy_inj_ps`, `copy_fb_ps` | input to n0 (or to the copy output) at half supply, with the other input well behind |
| `flop_ps`, `flop_copy_ps` | clock to inj of the capture flop and of its copy |
| `fb_edge_ps`, `win_lead_ps` | 10 to 90% rise of the raced fb edge, and its lead over `win` |

## Results

Final schematic, with `signoff sim build/dev/pd.toml pd_gain --corner C`, `signoff sim build/dev/pd.toml pd_func --corner C` and `signoff sim build/dev/pd_lag.toml lag --corner C` for C = tt, ss_hot, ff_cold. The tt column is from run 26, with the revised flop copy and the revised `ring_mux`. The ss_hot and ff_cold columns are from runs 22 to 25, with the flop copy and `ring_mux` as first frozen, and have not been rerun.

| Bench | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| pd_gain | `balance_ps_code0` | 104.4 | 221.3 | 117.4 |
| pd_gain | `balance_ps_code6` | 128.9 | 255.1 | 132.0 |
| pd_gain | `balance_ps_code15` | 167.4 | 309.6 | 154.5 |
| pd_gain | `trim_step_ps` | 4.2 | 5.89 | 2.47 |
| pd_gain | `trim_span_ps` | 63.0 | 88.3 | 37.1 |
| pd_gain | `gain_100ps` | 1.04 | 1.78 | 1.03 |
| pd_gain | `gain_20ps` | 1.09 | 1.36 | 1.09 |
| pd_gain | `gain_5ps` | 1.09 | 1.35 | 1.1 |
| pd_gain | `gain_1ps` | 1.09 | 1.34 | 1.1 |
| pd_gain | `balance_up_width_ps` | 305.1 | 290.6 | 242.6 |
| pd_gain | `balance_dn_width_ps` | 305.1 | 290.5 | 242.6 |
| pd_gain | `balance_up_peak_pct` | 101.8 | 100.6 | 102.0 |
| pd_func | `forced_up_ps` | 1370.0 | 1344.4 | 1362.4 |
| pd_func | `forced_dn_ps` | 1370.0 | 1344.4 | 1362.5 |
| pd_func | `forced_up_dn_ps` | 0.000625 | 0.0175 | 8.08e-05 |
| pd_func | `up_upb_skew_ps` | -10.2 | -11.0 | -7.43 |
| pd_func | `disabled_up_ps` | 0.000545 | 0.0173 | 3.67e-05 |
| pd_func | `disabled_dn_ps` | 0.000625 | 0.0175 | 8.1e-05 |
| pd_func | `missing_ref_dn_ps` | 497.5 | 298.5 | 605.1 |
| pd_func | `missing_ref_dn_end_after_win_ps` | 428.4 | 519.3 | 338.1 |
| pd_func | `early_ref_dn_ps` | 488.5 | 290.2 | 598.6 |
| pd_func | `win_to_ref_min_ps` | -140.4 | -194.4 | -115.5 |
| pd_func | `win_load_ff` | 29.7 | 22.7 | 22.2 |
| pd_func | `ref_load_ff` | 8.95 | 8.94 | 9.04 |
| pd_func | `fb_load_ff` | 33.1 | 33.7 | 33.4 |
| pd_func | `fb_load_window_ff` | 40.4 | 40.2 | 41.2 |
| pd_func | `power_uw` | 253.4 | 236.4 | 272.1 |
| lag | `lag_ps_code0` | -32.5 | -29.9 | -5.91 |
| lag | `lag_ps_code4` | -17.7 | -8.66 | 3.79 |
| lag | `lag_ps_code6` | -10.3 | 2.04 | 8.67 |
| lag | `lag_ps_code8` | -2.61 | 13.0 | 13.6 |
| lag | `lag_ps_code12` | 13.1 | 35.9 | 23.6 |
| lag | `lag_ps_code15` | 26.1 | 54.8 | 31.3 |
| lag | `lag_step_ps` | 3.9 | 5.65 | 2.48 |
| lag | `race_tie_ps` | 32.7 | 21.4 | 32.2 |
| lag | `n0_tie_ps` | 0.6 | -10.1 | 21.5 |
| lag | `replica_offset_ps` | -43.0 | -19.4 | -23.5 |
| lag | `replica_offset_n0_ps` | -10.9 | 12.1 | -12.8 |
| lag | `mux_inj_ps` | 175.7 | 222.4 | 165.3 |
| lag | `mux_fb_ps` | 175.1 | 232.5 | 143.8 |
| lag | `copy_inj_ps` | 144.1 | 219.6 | 120.7 |
| lag | `copy_fb_ps` | 156.1 | 225.4 | 115.8 |
| lag | `flop_ps` | 116.1 | 198.4 | 120.0 |
| lag | `flop_copy_ps` | 122.7 | 211.3 | 126.2 |
| lag | `fb_edge_ps` | 350.2 | 503.7 | 233.6 |
| lag | `win_lead_ps` | 315.3 | 306.2 | 317.6 |

The detector has no dead zone at any corner: the gain between ±1 ps about the balance equals the gain between ±20 ps, and both outputs reach the supply at balance. At tt and ff_cold the gain is 1.09 to 1.10 (net pulse per skew). At ss_hot it is 1.34 about the balance and 1.78 over ±100 ps. There the raced edge reaches the flops about 0.75 ns after fb, and the pulses at balance are 290 ps wide against 388 ps when the reset alone ended them (run 10), so the clear at the end of the window cuts them. This is the likely cause, but it was not followed further. The net pulse rises with the skew at every point measured.

The fixed bank of 10 units centred code 6 on the n0 tie at tt with the mux and flop as first frozen (run 22, lag -16.9 to +45.4 ps, offset -1.2 ps). With the revised mux and flop copy (run 26) the n0 tie moved to +0.6 ps and the balance at code 6 to -10.3 ps, so the lag at tt now runs from -32.5 ps at code 0 to +26.1 ps at code 15 and the replica offset against the n0 tie is -10.9 ps. At 3.9 ps a unit, a bank of 13 units would centre it again. This was not run. The lag rises by 3.90 ps a code at tt, 5.65 ps at ss_hot and 2.48 ps at ff_cold. Against the flip of `won` the replica offset is -19 to -43 ps.

With either force input high the forced output is high for 1.34 to 1.37 ns in a 1.25 ns window (it follows `win` through two gates) and the other output stays low. With `cp_en` low neither output moves. A missing reference edge gives DN for the rest of the window, and DN ends 0.34 to 0.52 ns after `win` falls, which is the detector's own latency. A reference edge may arrive up to 115 ps (ff_cold) to 194 ps (ss_hot) before `win` opens and still set UP, thanks to the delay line.

The power at 800 MHz is 0.25 mW at tt, above the 0.2 mW of the power budget (see Open items).

## Runs

Scratch configurations build/dev/pd.toml (cell pd, benches pd_gain and pd_func, plus scratch decks) and build/dev/pd_lag.toml (cells pd, ring_mux, ring_stage, band_bank, refbuf, bench lag) were used, with `signoff sim CONFIG BENCH --corner CORNER`. Schematic variants came from a scratch generator, and the scratch decks (called dbg, dbgl) were cut-down copies of the committed benches that print internal timings. Runs are listed in order.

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

## Open items

- **Power.** The detector draws 0.25 mW at tt (0.24 at ss_hot, 0.27 at ff_cold) against about 0.2 mW in the power budget. The n0 loads on the two copies, the 4/8 µm ends of the delay lines and the charge that fb couples into the stopped fb copy are the largest parts. Stopping the copies' headers as well made it worse (run 20).
- **Replica tracking over corners.** With the mux as first frozen, the balance at code 6 sat 1.2 ps below the n0 tie at tt, but 12.1 ps above it at ss_hot and 12.8 ps below it at ff_cold, because the mux's own answer to its two inputs moves more with the corner (n0 tie -10 to +22 ps) than the copies' answer does. The copies' starving gates are at the rails while the mux is starved by `vctrl`, and the flop copy is 6 to 13 ps slower than the capture flop (7 ps after the revision). The trim (about code 6: -32 to +53 ps at ss_hot, -22 to +36 ps at tt, -15 to +23 ps at ff_cold) covers this, but it uses much of the range at ff_cold.
- **won against the n0 tie.** `won` flips at a skew 32 ps above the n0 tie at tt after the revision (19 ps before it), 31 ps at ss_hot and 11 ps at ff_cold, so the replica offset against `won` is that much more negative than against n0. This lies in the mux's `won` sampler.
- **Band.** The lag bench runs at band 0 only, and the copies do not carry the band bank, so the offset at other bands has not been measured.
- **Late side at ss_hot.** At 800 MHz and ss_hot the window closes soon after the flops set, so a reference edge well behind the balance sets UP late or not at all (UP is lost at a skew of 0 ps, 255 ps below the balance at code 6). The net pulse then reads too low, which is still the right sign.
- **Capture flop timing.** The lag bench holds `sel` open from well before the reference edge. With `sel` opening only 2% to 5% of T before the natural edge, as selcnt makes it, the capture flop in `ring_mux` does not see its data before a reference edge that leads by its clock-to-Q (150 to 200 ps), so it would not fire in the locked loop. This was not run with the real `sel`.
- **Loads.** `win` carries 30 fF, against the 8 fF that the selcnt bench assumes, and the outputs are tested into 8 fF stand-ins until the pump is frozen.
- **Centre and corners after the revision.** The 13-unit bank and the ss_hot and ff_cold runs with the revised mux and flop copy have not been run.
- **Not run.** No mismatch run, no corner crossings, no layout.
