# Phase detector sweeps

## Design

`pd` (cells/pd.sch) is a phase-frequency detector on the mux's own edges. `n0d` and `nfd` rise as the ring's n0 and the mux's fb-only copy nf fall. An edge-select pair of NAND stages sends `n0d` to the up flop when the arming latch is set and `nfd` otherwise, and sends `nfd` to the down flop through the same gates, so both sides see equal loads and delays. Each selected edge drives a 3/3 µm inverter that pulls a bank node down through a res_high_po_0p35 of 1.9 µm, then a 0.84/1.68 µm inverter into a precharge flop. The nf side's bank node carries the trim units (MOS gates of 0.42/0.25 µm, 1, 2, 4 and 8 for `trim0..3`), the n0 side's a copy held at code 7. The flops are cleared by their own reset, one 0.5 µm inverter after both have set, and while winx is low. winx is `win` stretched by six 0.5 µm inverters, since the edges reach the flops about 500 ps after n0 falls and `win` closes about 460 ps after it. The outputs, the force gates on `win` itself and the `cp_en` gates are those of the replica detector below.

| Part | What it does |
|---|---|
| arming latch | a NAND latch set while `ref` is low and cleared by a pulse of three 0.5 µm inverter delays after winx falls; `arm` chooses the up flop's edge |
| edge select | NAND(`n0d`, arm) and NAND(`nfd`, not arm) into a NAND for the up side; NAND(`nfd`, high) and NAND(`n0d`, low) into a NAND for the down side |
| trim bank | MOS-gate units on the nf buffer's bank node; a high bit lifts its units' channels to vdd so they drop out, which moves the balance to a larger lead of n0 |
| fixed bank | a copy of the trim bank held at code 7 on the n0 buffer's bank node |
| winx | NOR of `win` and `win` through six inverters, inverted |

## Testbenches

benches/pd/pd_gain.sp drives `n0d` and `nfd` through copies of the mux's detector drivers (0.6/1.2 µm, then 2/4 µm, 10 fF of route) from sources with 100 ps edges, opens `win` for one 800 MHz period, and arms the detector with a reference low until after the window opens. For each trim code it runs the edges together, then 15 ps either side of the predicted balance, then at the balance. benches/pd/pd_func.sp runs two windows 10 ns apart for each case and judges the second, after the first has cleared the arming latch.

| Figure | Meaning |
|---|---|
| `dn_zero_lead_ps_codeK` | DN less UP with the edges together |
| `balance_lead_ps_codeK` | lead of n0's edge over nf's at the balance |
| `gain_codeK`, `gain_min`, `gain_max` | net pulse per ps of lead over 30 ps about the balance |
| `trim_step_ps`, `trim_step_min_ps`, `trim_step_max_ps`, `trim_span_ps`, `span_low_ps`, `span_high_ps` | mean, least and largest step of the balance from code to code, the span from code 0 to 15, and the balance at codes 0 and 15 |
| `forced_up_ps`, `forced_dn_ps` and the other output, `up_upb_skew_ps`, `dn_dnb_skew_ps` | pulse integrals with `pump_up` or `pump_dn` high, and the skew of each output against its complement |
| `disabled_up_ps`, `disabled_dn_ps` | the same with `cp_en` low and `pump_up` high |
| `ref_low_*` | reference held low (armed), the edges together |
| `ref_high_*` | reference high since before the previous window (not armed), n0's edge 60 ps ahead, as a stuck-high reference injects at the window's opening |
| `late_ring_*` | reference rising before the window opens (armed), n0's edge 60 ps ahead: a ring later than the window's lead |
| `early_ring_*` | n0's edge 150 ps behind nf's, as the hold-off's end gives it without a reference |
| `win_load_ff`, `ref_load_ff`, `n0d_load_ff`, `nfd_load_ff`, `power_uw` | input charge over vdd, and the detector's mean power over a reference period |

## Results

Each column is a run of `signoff sim signoff/ledam.toml BENCH --corner CORNER -j 1 --out RUNDIR` on the final detector: pd_gain runs g3 (tt), g4 (ss_hot) and g5 (ff_cold), pd_func runs f1, f2b and f3b.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| balance at code 0, 7, 15 (ps of n0 lead) | -16.2, -2.7, +13.0 | -19.8, -4.7, +13.1 | -13.2, -1.5, +12.3 |
| trim step, mean (ps) | 1.94 | 2.19 | 1.70 |
| gain, least to largest | 1.037 to 1.039 | 1.026 to 1.028 | 1.041 to 1.042 |
| DN less UP with the edges together, code 7 (ps) | 2.8 | 4.8 | 1.5 |
| forced pulse (ps), other output | 1368, 0.001 | 1350, 0.03 | 1362, 0.0001 |
| up and upb skew (ps) | -10.2 | -11.1 | -7.5 |
| disabled pulses (ps) | 0.001 | 0.03 | 0.0001 |
| reference low: net (ps) | +2.5 | +4.8 | +1.2 |
| reference stuck high: UP, DN, net (ps) | 387, 402, -14.9 | 522, 538, -15.7 | 296, 311, -14.4 |
| ring late past the window: net (ps) | +65.5 | +67.4 | +63.5 |
| ring early by 150 ps: net (ps) | -147.9 | -147.8 | -149.1 |
| `win`, `ref`, `n0d`, `nfd` load (fF) | 12.2, 3.4, 6.5, 6.4 | 12.4, 3.5, 6.2, 5.9 | 12.3, 3.4, 6.6, 6.4 |
| power (µW) | 113 | 106 | 122 |

The tie lies inside the trim span on both sides at every corner, the step is 1.7 to 2.2 ps, and the gain is 1.03 to 1.04, the last within the 0.96 to 1.04 that the loop's row asks of the detector in the ring. A stuck-high reference gives no UP; its DN of about 15 ps comes from the unarmed up path, whose `nfd` passes the second input of the up-side gates, which is the slower one. The power fell from 350 µW with the replicas to 106 to 122 µW.

## Runs

| Run | Command and corner | Change | What it showed |
|---|---|---|---|
| g1 | pd_gain, tt | first detector on n0 and nf, flops cleared by `win` | every code stopped: the DN pulse outlasted `win` (note on the window close) |
| g2 | pd_gain, tt | winx from four 1 µm inverters | the same: the chain took about 1.4 ns, and the stretch tested short |
| g3 | pd_gain, tt | winx from six 0.5 µm inverters (final) | results |
| g4, g5 | pd_gain, ss_hot and ff_cold | final | results |
| f1 | pd_func, tt | final | results |
| f2, f3 | pd_func, ss_hot and ff_cold | final, 21 ns runs | both stopped on "timestep too small" at 20.98 ns in a source's last corner; the runs now end at 20.5 ns |
| f2b, f3b | pd_func, ss_hot and ff_cold | 20.5 ns runs | results |
| tc-pg-tt | pd_gain, tt | winx from four 0.5 µm inverters | as g3: balance -16.2 ps at code 0 and -2.7 ps at code 7, step 1.94 ps (1.90 to 2.00), gain 1.037 to 1.039 |
| tc-pf-tt, tc-pf-ss_hot, tc-pf-ff_cold | pd_func, three corners | winx from four 0.5 µm inverters | every case as in f1, f2b and f3b to 0.1 ps (reference stuck high -14.9, -15.7 and -14.8 ps; ring late past the window +65.5, +67.4 and +63.5 ps; ring early by 150 ps -147.9, -147.8 and -149.1 ps), power 109, 101 and 118 µW |

The lag bench, which put the replica detector beside a fragment of the mux, is removed: the detector no longer copies the mux, and the window bench now measures its balance against the won flip on the whole ring at bands 0 and 15 and the target bands.

## Before the takeover

The detector below compared copies of the mux stage. It was replaced because its zero followed the replicas and not the ring's band (R25, R27).

### Design on replicas

`pd` (cells/pd.sch) compares `ref` and `fb` through two copies of the mux stage of `ring_mux`, and it balances where the reference starts to move the edge of n0, not where the two branches of the mux would tie on their own. The reference replica is a copy with both branches live. Its fb devices take `fb` as in the mux, its window devices take the armed window `en_r`, and its reference devices take a copy of the mux's refg gate, so its output `n0r` is n0 with the reference's advance in it. The feedback replica is the same copy with its reference devices off, so its output `n0f` is the natural edge of n0. Each output drives a copy of the first ring stage (the n1 copy) and a matched buffer into a precharge flop, the reference side setting the up flop and the feedback side the down flop, and a delayed reset clears both once both have set.

With the reference absent or late, both replicas fall together and the banks on the two buffers decide which flop sets first. The fixed bank on the reference side holds two units more than the trim bank at code 7, so a window without the reference pumps a short DN, the trim offset, and the reference must advance the edge by that much before the net pulse turns to UP. The balance therefore sits at a small advance set by the trim code, and a ring later than the reference gets an UP that grows with the advance.

The advance is taken at n1, the output of the ring stage after n0, against its edge with the reference held low. The reference first acts on the tail of the falling n0, after its half-supply point, and it moves n1 by up to about 25 ps before the half-supply point of n0 moves at all (see the notes on the reference acting on the tail of n0 and on the n1 copy). pd_gain takes it at the n1 copy (`rn`) and the lag bench at the mux's own n1, and both also print the half-supply advance of n0.

| Part | What it does |
|---|---|
| window drive | `winb` (4/8 µm), and from it `wsel` (2/4 µm, the cut devices of both replicas) and `wind` (3/6 µm, the pull-down switches of both replicas) |
| arming latch | a NAND latch, set while `ref` is low and cleared by a pulse of about three 0.5 µm inverter delays after `win` falls. `en_r` = NOR(`winb`, not armed) drives the window devices of both replicas and the refg copy, so a reference that has not been low since the last window cannot reach the reference replica, and one that rose before `win` opened acts as soon as `en_r` rises |
| `vmr`, `vpr` | `vmr` comes from a 0.42/6 µm lvt NMOS diode fed through a 120 µm res_xhigh_po_0p35 (about 2 µA), held by a 0.85 pF NMOS gate. It is about 0.85 V at ss_hot, 0.84 V at tt and 0.82 V at ff_cold, so the replica tails carry roughly the current of the ring at lock instead of one that follows `vdd` (see the note on the balance at ff_cold). The copies of the `vctrl` and `vbn` tail devices take it. `vpr` copies the ring's `vpc` mirror (0.42/0.5 µm NMOS on `vmr`, 0.84/0.5 µm lvt PMOS diode) for the p-side tails of the n1 copies |
| replicas | header, source resistors, fb devices of both halves, window, acq window and reference devices of both halves with their source resistors to `vss`, the hold devices on the node between window and reference devices, the stop device and the 6 fF n0 wire |
| n1 copies | ring_stage on each replica output, tails at `vmr` and `vpr`, loaded by 12/0.35 µm lvt PMOS and 6/0.3 µm lvt NMOS (the next stage), 20/0.35 and 9/0.3 µm (p1 replica, cut, acq and clock gates) and 12 fF of wire and bank |
| refg copy | NAND3(`ref`, `en_r`, cut or pa) and an inverter with the mux's sizes (2 µm NMOS in series, 2 µm PMOS in parallel, 4 µm PMOS in series for cut and pa, 2/4 µm inverter), its cut input tied high and its pa input tied low, which is their state while the window is open |
| buffers | on each side a 3/3 µm inverter on the n1 copy pulling the bank node down through a res_high_po_0p35 of 1.9 µm, the bank node and a 0.84/1.68 µm inverter into the flop |
| trim bank | MOS-gate units (nfet_01v8 0.42/0.25 µm) on the feedback bank node, 1, 2, 4 and 8 units for `trim0..3`. A high bit lifts its units' channels to `vdd` (through inverters scaled with the bit), so they never invert and drop out, and the advance at the balance rises with the code |
| fixed bank | a copy held at code 7 plus 2 more units on the reference bank node, which sets the balance at a small advance of the ring's `fb` |
| reset | `rst` = NAND3(`win`, NOR(`pump_up`, `pump_dn`), delayed NOT(both set)), the delay being one inverter of 0.5 µm length. The flops are also cleared while `win` is low |
| outputs | `up` = `cp_en` and (up flop or (`pump_up` and `win`)), and the same for `dn`. `upb` takes two inverters and `up` a transmission gate and an inverter |

The replicas differ from the mux in a few deliberate places, the same in both, so they cancel between the two sides. Their n-side tails take `vmr` and their p-side starving gates `vss`, since `pd` has no bias pins. The cut devices are an eighth of the mux's width and take `wsel`, so the pull-up of both copies is cut through the window as the mux's is by `cut`, without kicking the floating output far above the supply (see the note on the cut injection). The pull-down tails of both halves have 10 µm switches on `wind`, which the mux does not have, so neither copy draws crowbar current while fb runs outside the window. The hold devices take `winb` where the mux's take n1. The refg copy is not cut off when n1 rises, as the mux's gate is, so the reference replica answers a very late reference more than the mux does, and the fixed bank takes that up. The band banks on n0 and n1 are not copied, so where the ring runs in a high band (band 4 at ff_cold) its n0 and n1 fall later than the replicas' and the balance sits at a larger advance.

A MOS gate was chosen for the trim unit because its capacitance moves little with the corner, where a MIM unit moves by -25% to +31%.

### Ports

| Port | Direction | Load or drive |
|---|---|---|
| `ref` | in | the refg copy's NAND3 (2 µm NMOS and PMOS), the arming NAND and 2 fF |
| `fb` | in | the fb devices of both replicas (1.5 and 3 µm lvt NMOS, 4 and 8 µm lvt PMOS, twice) and 3 fF |
| `win` | in | the 4/8 µm inverter, the reset NAND3, the force gates and 2 fF |
| `trim3..0`, `pump_up`, `pump_dn` | in | 0.42/0.84 µm gates at 0.3 µm length |
| `cp_en` | in | two NAND inputs of 0.84 µm |
| `up`, `upb`, `dn`, `dnb` | out | 0.84/1.68 µm inverters, tested into 8 fF each |

The loads measured by pd_func are in the results. Note that `fb` now carries both replicas, about 65 fF against 34 fF before. The 8 fF output load stands in for the pump's switch gates.

### Testbenches

pd_gain and pd_func feed the reference through 50 ohm with 150 ps edges, the static controls through 1 kohm, and open `win` 300 ps after the fb fall before the raced edge. The window lasts one period of 1.25 ns (800 MHz, the shortest window).

benches/pd/pd_gain.sp drives `fb` at 800 MHz with 400 ps edges through 100 ohm and moves the reference edge. For every trim code it first holds the reference low, which gives the DN at zero advance and the edge of the n1 copy against which the advance is taken. Where that DN is positive, it finds the skew at which the net pump pulse is zero by regula falsi and the gain from two runs 20 and 40 ps of skew past the balance. It then measures the gain over wider spans at code 7.

| Figure | Meaning |
|---|---|
| `dn_zero_advance_ps_codeK` | DN minus UP with the reference held low, K = 0 to 15 (negative: the code pumps UP without the reference and has no balance) |
| `advance_ps_codeK` | advance of the n1 copy (`rn`) at the balance |
| `n0_half_advance_ps_codeK` | advance of `n0r` at half supply at the balance |
| `gain_codeK`, `gain_min`, `gain_max` | net pump pulse (UP minus DN, as a time) per picosecond of advance of the n1 copy, between 20 and 40 ps of skew past the balance, at the odd codes |
| `codes_balanced`, `lowest_balanced_code` | the codes that balance |
| `dn_step_ps`, `trim_step_ps`, `trim_step_max_ps`, `trim_step_min_ps`, `trim_span_ps` | mean step of the DN at zero advance, and mean, largest and smallest step of the advance at the balance from one code to the next, over the codes that balance |
| `gain_5ps`, `gain_20ps`, `gain_100ps` | net pulse over the advance gained from the balance of code 7 to 5, 20 and 100 ps of skew later |
| `early_100ps_net_ps`, `early_100ps_advance_ps` | net pulse and advance with the reference 100 ps later than at the balance of code 7 |
| `replica_skew_ps` | `n0f` minus `n0r` at half supply with the reference low |
| `balance_up_width_ps`, `balance_dn_width_ps`, `balance_up_peak_pct`, `balance_dn_peak_pct` | pulses at half supply and their peaks at the balance of code 7 |
| `reset_before_win_ps` | how long before `win` falls the reset rises at that balance (positive: the detector's own reset ends the pulses, negative: the close of the window ends them) |

benches/pd/pd_func.sp runs single windows at code 7 for the forced, disabled, lost-reference, stuck-reference and late-ring cases, measures the input charge of `win`, `ref` and `fb`, and runs one 10 ns reference period at 800 MHz for the power.

| Figure | Meaning |
|---|---|
| `forced_up_ps`, `forced_dn_ps`, `forced_up_dn_ps`, `forced_dn_up_ps` | pulse integrals with `pump_up` or `pump_dn` high, and of the other output |
| `up_upb_skew_ps`, `dn_dnb_skew_ps` | up rise minus upb fall, dn rise minus dnb fall |
| `disabled_up_ps`, `disabled_dn_ps` | the same with `cp_en` low and `pump_up` high |
| `ref_low_up_ps`, `ref_low_dn_ps`, `ref_low_net_ps` | reference held low: UP, DN and UP minus DN |
| `ref_high_up_ps`, `ref_high_dn_ps`, `ref_high_net_ps` | reference high since before the previous window (it rises 2.7 ns before the first window and stays high), judged in the second window |
| `late_350_up_ps`, `late_350_dn_ps`, `late_350_net_ps` | the ring 350 ps late against the reference edge, past the 325 ps lead of `win` in this bench |
| `late_1400_*` | the same with the reference 1.4 ns ahead of the raced fb edge, before `win` opens |
| `win_load_ff`, `ref_load_ff`, `fb_load_ff`, `fb_load_window_ff` | input charge over vdd |
| `power_uw` | mean power from the pd supply over one reference period, the reference 200 ps ahead |

benches/pd/lag.sp runs `pd` beside the rebuilt `ring_mux` with its next `ring_stage`, band banks on n0, n1, p1 and the mux's own replica nodes, the ring's cut inverter, clock buffer, p2 buffer and acq gate on n1, which is also the mux's `rst`, and `refbuf` on the reference. `fb` comes from two `ring_stage` cells with a band bank on each node, driven at 800 MHz, and `p1` from a copy of the ring's p1 replica on the node that drives fb, as the ring drives it from n1. `en` comes from a bench source that rises 180 ps before `p1` and lasts one period, and `win` opens 300 ps after the fb fall before the raced edge. Band 0, `vctrl` 0.85 V on 0.5 pF, 10 µA mirrors for `vbn` and `vbp` and the ring's own `vpc` bias. For codes 4, 7, 10 and 15 the bench first holds the reference low, then finds the balance of `pd` by regula falsi on the skew (fb minus ref at the mux), and compares the edges of n0 and n1 there with a run at the same skew and the reference held low.

| Figure | Meaning |
|---|---|
| `p1_lead_ps`, `fb_edge_ps`, `win_lead_ps` | lead of `p1` over fb at half supply, 10 to 90% rise of the raced fb edge, and its lead over `win` |
| `mux_fb_to_n0_ps` | fb to n0 at half supply with the reference low |
| `lag_dn_zero_advance_ps_codeK` | DN minus UP with the reference low |
| `balance_skew_ps_codeK` | fb minus ref at the balance |
| `n0_advance_ps_codeK`, `n1_advance_ps_codeK` | how much earlier n0 falls and n1 rises at half supply at the balance than with the reference low |
| `n1_advance_step_ps` | (code 15 minus the lowest code that balances) over the codes between |

### Results

#### Whole ring

The whole-ring probe runs the ring, selcnt and refbuf of the window bench with `pd` on `fb`, `vctrl` at 0.85 V and the band nearest 800 MHz (band 0 at tt and ss_hot, band 4 at ff_cold). Each run takes one reference edge at a set skew and is compared with a quiet run at the same code. It is a scratch script outside the repository, run from a folder with the project's `.spiceinit` as `LEDAM_ROOT=<worktree> SIGNOFF_HEADER=<corner header> SIGNOFF_CORNER=<corner> SIGNOFF_VDD=<vdd> TRIM=<code> JOBS=2 python probe.py <folder> <skews>`. The advance is how much earlier the ring's `fb` (or n1) crosses half supply than in the quiet run, and ref-fb is taken at the pins. The figures at the balance are interpolated between the two skews on either side.

| Code 7 | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, frequency at 0.85 V | 0, 785 MHz | 0, 611 MHz | 4, 800 MHz |
| ref-fb at the balance | +254 ps | +332 ps | +194 ps |
| `fb` advance at the balance | 5.9 ps | 5.8 ps | 19.2 ps |
| n1 advance at the balance | 1.5 ps | 0.8 ps | 13.3 ps |
| net pulse per ps of `fb` advance at the balance | 1.2 | 1.1 | 0.57 |
| net pulse with the reference absent | -5.53 ps | -4.78 ps | -5.55 ps |
| step per code of that net pulse, codes 0 to 15 | 2.30 to 2.49 ps | 2.60 to 2.82 ps | 1.97 to 2.14 ps |
| step per code in `fb` advance near code 7 | about 2.0 ps | about 2.4 ps | about 3.6 ps |
| run 59, before: ref-fb, `fb` advance at the balance | +190 ps, 16 ps | +285 ps, 11 ps | +118 ps, 49 ps |
| run 59, before: net pulse with the reference absent | -15.4 ps | -16.7 ps | -13.6 ps |

The balance at code 7 now lies between 5 and 20 ps of `fb` advance at every corner (run 63), with a margin of about 1 ps at each end. At tt and ss_hot most of that advance is not the reference acting on n1, and codes 0 to 4 pump UP with the reference absent at every corner. At ff_cold the step in `fb` advance exceeds 3 ps, because there the net pulse moves by only 0.57 ps for each picosecond of advance (see the note on the balance at ff_cold).

#### Benches

Final schematic, with `signoff sim signoff/ledam.toml BENCH --corner C -j 1 --out RUNDIR` for BENCH = lag, pd_gain and pd_func (run 64, pd_gain from run 65). pd_gain per code, as tt / ss_hot / ff_cold (ps, gain at the odd codes):

| Code | DN, reference low (tt / ss_hot / ff_cold) | advance at balance | gain |
|---|---|---|---|
| 0 | -10.75 / -13.36 / -8.49 | - / - / - | - / - / - |
| 1 | -8.46 / -10.54 / -6.51 | - / - / - | - / - / - |
| 2 | -6.16 / -7.69 / -4.53 | - / - / - | - / - / - |
| 3 | -3.86 / -4.86 / -2.54 | - / - / - | - / - / - |
| 4 | -1.53 / -2 / -0.531 | - / - / - | - / - / - |
| 5 | 0.799 / 0.84 / 1.48 | 0.645 / 0.506 / 1.42 | 1.02 / 1.13 / 1.04 |
| 6 | 3.14 / 3.7 / 3.5 | 3 / 3.04 / 3.37 | - / - / - |
| 7 | 5.5 / 6.55 / 5.54 | 5.28 / 5.59 / 5.33 | 1.03 / 1.12 / 1.04 |
| 8 | 7.88 / 9.46 / 7.59 | 7.62 / 8.2 / 7.33 | - / - / - |
| 9 | 10.26 / 12.34 / 9.65 | 9.96 / 10.79 / 9.32 | 1.03 / 1.11 / 1.05 |
| 10 | 12.66 / 15.24 / 11.73 | 12.34 / 13.43 / 11.33 | - / - / - |
| 11 | 15.07 / 18.14 / 13.81 | 14.73 / 16.05 / 13.35 | 1.04 / 1.11 / 1.05 |
| 12 | 17.51 / 21.09 / 15.91 | 17.14 / 18.78 / 15.39 | - / - / - |
| 13 | 19.96 / 24.02 / 18.01 | 19.55 / 21.47 / 17.45 | 1.04 / 1.1 / 1.05 |
| 14 | 22.43 / 26.99 / 20.14 | 22.00 / 24.21 / 19.53 | - / - / - |
| 15 | 24.91 / 29.96 / 22.28 | 24.45 / 26.96 / 21.64 | 1.04 / 1.09 / 1.05 |

pd_gain summary:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `codes_balanced` | 11.00 | 11.00 | 11.00 |
| `lowest_balanced_code` | 5 | 5 | 5 |
| `dn_step_ps` | 2.38 | 2.89 | 2.05 |
| `trim_step_ps` | 2.38 | 2.65 | 2.02 |
| `trim_step_max_ps` | 2.46 | 2.75 | 2.1 |
| `trim_step_min_ps` | 2.28 | 2.53 | 1.95 |
| `trim_span_ps` | 23.80 | 26.46 | 20.22 |
| `gain_min` | 1.02 | 1.09 | 1.04 |
| `gain_max` | 1.04 | 1.13 | 1.05 |
| `gain_5ps` | 0.986 | 1.1 | 0.993 |
| `gain_20ps` | 1.02 | 1.11 | 1.03 |
| `gain_100ps` | 1.04 | 1.12 | 1.05 |
| `early_100ps_net_ps` | -5.67 | -6.64 | -5.78 |
| `early_100ps_advance_ps` | -0.304 | -0.277 | -0.306 |
| `replica_skew_ps` | -0.001 | 0 | 0 |
| `balance_up_width_ps` | 402.0 | 376.4 | 310.8 |
| `balance_dn_width_ps` | 402.1 | 376.4 | 310.8 |
| `balance_up_peak_pct` | 102.0 | 101.7 | 102.2 |
| `balance_dn_peak_pct` | 102.0 | 101.7 | 102.2 |
| `reset_before_win_ps` | 27.68 | -80.56 | 215.0 |

lag (codes 4, 7, 10 and 15). Code 4 does not balance in this bench at any corner. At ss_hot the bench's two ring stages at band 0 and 0.85 V cannot follow 800 MHz, so its `fb` edge takes 1.8 ns and the ss_hot column does not describe the ring (the probe above does).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `p1_lead_ps` | 126.4 | 126.0 | 116.2 |
| `fb_edge_ps` | 508.1 | 1801.7 | 370.9 |
| `win_lead_ps` | 293.1 | 312.7 | 295.4 |
| `mux_fb_to_n0_ps` | 214.0 | 233.1 | 188.4 |
| `lag_dn_zero_advance_ps_code4` | -1.52 | -0.8 | -0.53 |
| `balance_skew_ps_code4` | not run | not run | not run |
| `n0_advance_ps_code4` | not run | not run | not run |
| `n1_advance_ps_code4` | not run | not run | not run |
| `lag_dn_zero_advance_ps_code7` | 5.51 | 8.67 | 5.55 |
| `balance_skew_ps_code7` | -281.9 | -312.8 | -228.2 |
| `n0_advance_ps_code7` | 0.001 | 0 | 0 |
| `n1_advance_ps_code7` | -1.28 | -0.001 | 1.04 |
| `lag_dn_zero_advance_ps_code10` | 12.67 | 18.19 | 11.74 |
| `balance_skew_ps_code10` | -238.3 | -262.3 | -195.7 |
| `n0_advance_ps_code10` | 0.001 | 0 | -0.014 |
| `n1_advance_ps_code10` | 1.25 | 0 | 5.13 |
| `lag_dn_zero_advance_ps_code15` | 24.93 | 34.13 | 22.30 |
| `balance_skew_ps_code15` | -192.9 | -207.6 | -161.6 |
| `n0_advance_ps_code15` | 0.114 | 0 | 0.151 |
| `n1_advance_ps_code15` | 8.24 | 0.027 | 12.45 |
| `n1_advance_step_ps` | 1.19 | 0.0035 | 1.43 |

pd_func:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `window_ps` | 1248.7 | 1248.7 | 1248.7 |
| `forced_up_ps` | 1374.0 | 1352.6 | 1370.6 |
| `forced_up_dn_ps` | 0.000624 | 0.0175 | 8.08e-05 |
| `up_upb_skew_ps` | -10.16 | -11.04 | -7.43 |
| `forced_dn_ps` | 1374.0 | 1352.6 | 1370.6 |
| `forced_dn_up_ps` | 0.000624 | 0.0175 | 8.08e-05 |
| `dn_dnb_skew_ps` | -10.16 | -11.04 | -7.43 |
| `disabled_up_ps` | 0.000545 | 0.0173 | 3.74e-05 |
| `disabled_dn_ps` | 0.000625 | 0.0175 | 8.11e-05 |
| `ref_low_up_ps` | 394.0 | 365.6 | 302.4 |
| `ref_low_dn_ps` | 399.5 | 372.1 | 308.0 |
| `ref_low_net_ps` | -5.5 | -6.55 | -5.54 |
| `ref_high_up_ps` | 391.0 | 360.2 | 299.3 |
| `ref_high_dn_ps` | 396.7 | 366.7 | 305.0 |
| `ref_high_net_ps` | -5.61 | -6.56 | -5.68 |
| `late_350_up_ps` | 594.9 | 543.7 | 547.7 |
| `late_350_dn_ps` | 387.5 | 371.4 | 300.1 |
| `late_350_net_ps` | 207.4 | 172.3 | 247.6 |
| `late_1400_up_ps` | 594.3 | 542.5 | 546.7 |
| `late_1400_dn_ps` | 387.5 | 371.4 | 300.1 |
| `late_1400_net_ps` | 206.8 | 171.1 | 246.6 |
| `win_load_ff` | 24.20 | 24.33 | 24.35 |
| `ref_load_ff` | 10.75 | 10.73 | 10.79 |
| `fb_load_ff` | 65.22 | 66.56 | 65.72 |
| `fb_load_window_ff` | 73.50 | 71.66 | 76.41 |
| `power_uw` | 349.1 | 343.9 | 357.0 |

### Runs

Runs 1 to 26 are the first cut, with the flop copy and delay lines, and runs 27 to 44 the detector on the first injection mux, with the reference replica's fb input held low. From run 45 both replicas copy the gated mux stage with both branches live. Scratch configurations under build/dev (cells pd, ring_mux, ring_stage, band_bank, refbuf) were used with `signoff sim CONFIG BENCH --corner CORNER`. Schematic variants came from a scratch generator, and the scratch decks dbg (pd alone, one window at eight skews, inner timings) and dbg2 (pd alone, reference low at five codes) are cut-down copies of pd_gain. The other runs use `signoff sim signoff/ledam.toml BENCH --corner CORNER`.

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
| 45 | dbg, tt | first schematic on the planned gated mux: both replicas full copies with both branches (eighth cut devices on `wsel`, pull-down switches on `wind`, window devices on `en_r`, refg copy of the planned gate), fixed bank 17 units | with the reference low `n0r` and `n0f` fall together (192.5 ps after fb), DN 30.9 ps at code 7, `n0r` peaks at 1.91 V as the window opens |
| 46 | dbg, tt | fixed bank 10 units | DN 4.9 ps. The net pulse moved from -4.9 to +19 ps while the half-supply fall of `n0r` stayed within 0.3 ps (note on the tail of n0) |
| 47 | dbg, tt | fixed bank 15 units, inverter after `n0r` timed | the net pulse follows that inverter's advance at 1.04 to 1.12 |
| 48 | dbg2, tt | reference low at codes 0, 6, 7, 8 and 15 | DN -7.0 to 42.9 ps, 2.39 ps a code and 3.7 ps a fixed unit |
| 49 | pd_gain, tt | fixed bank 10 units, stopped after code 6 | DN -12.0 ps at code 0 to 2.4 ps at code 6. Code 5 balanced at zero advance, where a 10 ps gain step read 35, so the gain runs moved to 20 and 40 ps past the balance |
| 50 | pd_gain, tt | fixed bank 11 units | advance 5.67 ps at code 7 at the inverter, 2.25 ps a code, gain 1.04 to 1.09, 22 minutes |
| 51 | pd_func, three corners | as run 50 | 222 to 242 µW, `fb` 65 fF |
| 52 | dbg, ss_hot | as run 50 | DN 8.2 ps at code 7, `en_r` 120 ps after `win` |
| 53 | pd_gain, ss_hot | as run 50, stopped at code 11 when the rebuilt mux was committed | advance 3.9 ps at code 7 |
| 54 | pd_gain, pd_func, tt | refg copy at the committed sizes (3 µm NMOS, 2.5 and 5 µm PMOS, 3/6 µm inverter and wires), search bracket from the last balance, gain at odd codes | advance 5.70 ps at code 7, 2.24 ps a code, 10 minutes. gain_max read 14 from a fault in the min/max loop, fixed since |
| 55 | lag, tt | first lag bench on the rebuilt mux, natural edges from one run at zero shift | code 5 balanced with the mux's n0 4.4 ps and its n1 26 ps early (note on the n1 copy). The n1 figure of the next code came out as a waveform, because the bench's variable `a1` named a node, and the run was stopped. The natural edges are now taken at each balance's own shift |
| 56 | lag, tt, scratch netlist | n1 copies (ring_stage loaded like n1) after both replicas, fixed bank 11 units, stopped after code 8 | mux n1 -1.1 ps at code 5 and +1.8 ps at code 7, n0 unmoved, DN 2.8 ps a code |
| 57 | lag, tt | n1 copies, fixed bank 13 units (5 more than the code-7 copy) | code 4 balanced with the mux's n1 2.0 ps early and code 7 with 7.5 ps, n0 unmoved at half supply. Stopped to take one unit out of the fixed bank |
| 58 | lag, pd_gain, pd_func, three corners | fixed bank 12 units | lag at tt, ff_cold and ss_hot, pd_gain at tt and ff_cold and pd_func at three corners ran. pd_gain at ss_hot stopped on its reset search (note on the reset search), and lag at ss_hot balanced every code with the mux's n1 unmoved |
| 59 | whole-ring probe, three corners, code 7, skews from -150 to +100 ps; codes 0, 4, 7, 8, 11 and 15 with the reference absent at ss_hot | as run 58 | balance at 16, 11 and 49 ps of `fb` advance at tt, ss_hot and ff_cold, 3.2 to 3.5 ps a code at ss_hot (notes on the balance at ff_cold and on the trim step at ss_hot) |
| 60 | whole-ring probe with the replica nodes saved, three corners | as run 58 | `n0r` within 5 ps of the ring's n0 at tt and ss_hot, 56 ps early at ff_cold. `rn` 36 and 78 ps later than n1 at tt and ss_hot, 85 ps earlier at ff_cold |
| 61 | whole-ring probe, ff_cold and ss_hot, scratch netlists | `vmr` from an ideal source at 0.85, 0.825, 0.815 and 0.80 V | ff_cold balanced at about 38 ps (0.85 V) and 31 ps (0.825 V), and at 0.80 V the replica's answer jumped. ss_hot at 0.85 V balanced at 15 ps |
| 62 | whole-ring probe, three corners, scratch netlists | lvt diode bias with a 110 µm feed, then 2 fixed units instead of 4, then 0.42/0.25 µm units, then a 125 µm feed | ff_cold at 36, 23, 21.5 and 18 ps, tt at 16, 8.2, 7.0 and 5.5 ps, ss_hot at 8.2 ps (2 units) and 5.3 ps (125 µm feed) |
| 63 | whole-ring probe, three corners, codes 0 to 15 with the reference absent and the balance at code 7 | 120 µm feed (final) | see Results |
| 64 | lag, pd_gain, pd_func, three corners, `--out` under a scratch runs folder | as run 63 | see Results. pd_gain at ss_hot ran with the reset search from the opening of `win`. `gain_max` read 14 at every corner, because `vector(16)` counts up from 0 and the even codes kept their index, so the bench now clears it |
| 65 | pd_gain, three corners | gain vector cleared | see Results |

### Open items

- **Replica against the ring's band.** The replicas carry no band bank, so the balance moves to a larger advance where the ring runs in a high band (19 ps of `fb` advance at ff_cold in band 4, 6 ps at tt and ss_hot in band 0). A `band` or `vctrl` input would let the replicas follow the ring. The refg copy also keeps its ce input high, so the reference replica answers a reference that arrives after n1 has started to rise, which the mux cuts off.
- **Codes that do not balance.** Codes 0 to 4 pump UP with the reference absent at every corner, so the loop would speed the ring up without end there. The controller's TRIM search must stay at codes 5 to 15 (see `lowest_balanced_code` and `lag_dn_zero_advance_ps_codeK`).
- **Loads.** Both replicas take `fbd`, 65 to 67 fF, from `pdin`'s buffer, so the ring's `fb` carries only `pdin`'s first inverter and its fixed copy of the mux's fb devices, the same in every cycle (see the note on the detector load that changed with the window). The probe runs in this file drove `pd` straight from `fb` and `ref`, without `pdin`. `win` carries 24 fF. The outputs are tested into 8 fF stand-ins.
- **Lag bench.** It drives `en` from a bench source and `p1` from a copy of the p1 replica on the node that drives fb, with the mux on its own at band 0, rather than the whole ring with selcnt. At ss_hot its two ring stages cannot follow 800 MHz at 0.85 V, so its ss_hot figures do not describe the ring. The whole-ring probe checks the ring.
- **Reset at ss_hot.** At ss_hot the flops set about 190 ps before `win` falls and the close of the window ends the pulses (`reset_before_win_ps` -81 ps), so a balance much later in the window would lose its later pulse.
- **Not run.** No mismatch run, no corner crossings, no layout, and no whole-ring probe at 600 or 700 MHz, where the ring runs in higher bands than the replicas follow.
