# Ring sweeps

## Design

The ring has three inverting stages: the injection mux in `ring_mux` drives n0, `ring_stage` xstage1 drives n1 and xstage2 drives fb. Every node carries a `band_bank`. spice/ring.spice adds the window replica and its pass gates, the cut and acq-window gates, the window enables, the `ck` and `p2` buffers, the vpc generator and the wire loads.

n0 falls when fb rises, or when the reference rises while the window is open. Each half of the mux (the main half straight to the rails, the tuning half starved by vctrl and vpc) has three pull-down branches on n0, each through its own 199 Ω source resistor:

| Branch | Devices from n0 down (W/L, µm) | Gate |
|---|---|---|
| feedback | nfet_01v8_lvt 1.5/0.3 (main), 3/0.3 (tuning) | fb |
| reference | window nfet_01v8_lvt 1/0.15 and 2/0.15, acq window 1.6/0.15 and 3.2/0.15 beside it, then the reference nfet 1/0.15 and 2/0.15 | p1, pa, ref |
| dummy | as the reference branch, with the acq and reference devices held off | p1n |

The reference branch has its own resistors and, in the tuning half, its own vctrl and vbn starving devices, so a high reference hangs nothing on the feedback branch's source nodes. The window device sits next to n0, so a reference edge outside the window reaches n0 only through an off device. A 0.42 µm nfet on `p2` grounds the node below each window device while n1 is high, so the node starts every window from ground, whatever the reference did.

The pull-up is fb's pfet (lvt 4/0.35 main, 8/0.35 tuning) below a pfet on `cut`, with the 28 µm stop header, the damping resistors and the vpc starving of the first cut. `cut` is n1 inverted (nfet 3/0.15, lvt pfet 6/0.35), so the pull-up is cut in every cycle as n1 falls, a sixth of a period before n0's natural fall, and restored as n1 rises. n0 floats high from the cut until fb or the reference pulls it down. Because the cut happens in every cycle, the window cycle's natural edge is the same as the others'.

The window replica is ring_stage scaled by 0.55, with the ring's starving and damping, its own bank and a 2 µm nfet on n1 that drops it quickly as n1 rises. Its output p1i switches in every cycle, so n1 sees the same load in every cycle. Two equal pass gates (nfet 4/0.15, pfet 8/0.15) steer it to p1, the window device's gate, in the window cycle (en high) and to p1n, the dummy window's gate, in the others. p1 and p1n carry equal loads and are held low while their gate is off. n0 therefore sees one window device switch on in every cycle, and the reference can reach n0 only in the window cycle. `en` has to settle only while n1 is high and p1i low. The acq window `pa` is NOR(ctb, enab), with ctb an early copy of n1 (two inverters with lvt pfets) and enab = NAND(en, acq), so it opens about a sixth of a period early in the window cycle while acq is high.

`won` and `late` come from two replicas of the mux. nr is the mux with fb held low, its window on p1 and its pull-up on `cut` next to nr, precharged through a pfet on `cut` delayed by two inverters. nf is the mux with the reference held low, its window device on p1i and its pull-up on `cut` next to nf below a pfet on fb delayed by two small inverters, so fb carries only a 1.3 µm inverter for it. Each replica carries a band bank, a copy of the first stage's input and the same wire as n0. A NAND mutex on the sensed replicas (2/1.2 µm sense inverters) keeps b high when nr fell first. The won flip-flop samples b as p1 falls, at the end of the window cycle. The late flip-flop samples nf through two inverters, clocked by nr's fall through two inverters and a 2.5 µm MIM capacitor. Both hold until the next window.

ck is n1 through two inverters (0.7/2 and 3/8 µm), a sixth of a period ahead of fb's fall, so that the counter's `en`, which follows a rising ck by 195 to 308 ps, settles while n1 is high. The counter, output gate and controller do not depend on ck's phase against fb. `p2` is n1 through two inverters (0.5/1 and 1.5/3 µm), apart from `cut`. The `sel` input is no longer used inside the ring, because the cut made from n1 meets the rows and an en-gated cut moved the window cycle's natural edge (see the note on the pull-up cut).

## Ring bench

benches/ring/ring.sp runs the free ring with the reference, `en`, `acq` and `sel` low, at every band code and at vctrl 0.45, 0.75, 0.85, 0.95 and 1.25 V, and ledam/ring_post.py takes the figures, as for the first cut. K_rel at vmid is the slope between 0.75 and 0.95 V over the frequency at 0.85 V.

    signoff sim signoff/ledam.toml ring --corner tt   (and ss_hot, ff_cold)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `f_min_mhz` | 269.1 | 179.5 | 392.9 | at most 600 |
| `f_max_mhz` | 1133 | 814.2 | 1526 | at least 800 |
| `overlap_pct` | 92.55 | 90.87 | 94.28 | at least 10 |
| `band_step_pct` | 6.719 | 7.565 | 5.654 | at most 12 |
| `fine_down_pct` (least drop from vmid to 0.45 V) | 28.93 | 32.3 | 26.13 | at least 17 |
| `fine_up_pct` (least rise from vmid to 1.25 V) | 40.41 | 30.25 | 50.59 | at least 17 |
| `krel_vmid_min_per_v` | 1.764 | 1.489 | 1.986 | |
| `krel_vmid_max_per_v` | 2.003 | 1.751 | 2.165 | |
| `ck_duty_min_pct` | 48.16 | 47.11 | 49.97 | |
| `ck_duty_max_pct` | 53.87 | 52.98 | 54.73 | |
| `power_mw` (band nearest 800 MHz at vmid) | 2.281 | 1.673 | 2.961 | |
| run time | 10.0 min | 9.3 min | 13.2 min | |

The ring meets range_low, range_high and band_overlap at the three corners. The fastest band reaches only 814.2 MHz at ss_hot, 1.8% above the limit, against 880 MHz for the first cut: the window replica, the cut inverter, the early copy of n1 and the two mux replicas load n1, n0 and fb, and the extraction still to come costs more (review finding R6). At vmid, band 0 runs at 632 MHz at ss_hot, 810 MHz at tt and 1027 MHz at ff_cold (window bench), so at ss_hot the 800 MHz target lies above vmid and outside the ±0.1 V that the loop is meant to hold. The fine range about vmid is at least -26% and +30% of f, above the ±17% asked, and the band step is 5.7% to 7.6%. ck now follows n1, and its duty spans 47.1% to 54.6% over the corners, bands and vctrl. The tt and ff_cold columns were run with the acq window devices at 1/2 µm and ss_hot at 1.6/3.2 µm, the final size; the larger devices add about 3 µm of drain to n0.

The first run of the rebuilt ring, at tt on the first mux of this rework (dummy replica at 0.3, seven vctrl points), gave f_min 256.1 MHz, f_max 1051 MHz, overlap 93.14%, band step 6.371%, fine range -29.06% and +41.73%, K_rel 1.796 to 2.01 /V, ck duty 51.05% to 53.35% and 2.265 mW, in 9 minutes. A second start of the three corners was stopped after 4 minutes, because the deck's `en` node was the ring_en source's node, so the window was open in every cycle; the deck now names that node `re`. The first ss_hot run of the final ring stopped in the post after 6.5 minutes, with 12 rising edges of fb in band 0 at 0.45 V where 13 are needed, so the runs now last 36 ns in band 0 (stretched to 83 ns in band 15) rather than 30 ns; the recorded columns come from 36 ns runs.

The figures of the first cut, with the capture flip-flop, were:

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `f_min_mhz` | 279.0 | 184.4 | 410.6 | at most 600 |
| `f_max_mhz` | 1219 | 880.2 | 1630 | at least 800 |
| `overlap_pct` | 90.13 | 87.75 | 92.97 | at least 10 |
| `band_step_pct` | 7.864 | 8.805 | 6.575 | at most 12 |
| `sel_lead_min_pct` | 3.452 | 2.752 | 3.750 | at least 2 |
| `sel_lead_max_pct` | 3.938 | 3.511 | 4.449 | at most 5 |
| `fine_down_pct` (least drop from vmid to 0.45 V) | 26.70 | 29.75 | 23.86 | at least 17 |
| `fine_up_pct` (least rise from vmid to 1.25 V) | 36.21 | 26.80 | 45.76 | at least 17 |
| `krel_min_per_v`, `krel_max_per_v` (gain at vmid) | 1.257, 1.572 | 1.083, 1.424 | 1.409, 1.683 | |
| `ck_duty_min_pct`, `ck_duty_max_pct` | 49.94, 52.93 | 51.90, 54.11 | 48.79, 52.29 | |
| `power_mw` (band nearest 800 MHz at vmid) | 1.900 | 1.446 | 2.431 | about 1.5 to 2 at tt |


## Mux check

benches/ring/mux_check.py now runs only the stop and start of the whole ring in band 8 (`rest_n0_v`, `rest_n1_v`, `rest_fb_v`, `rest_ck_v`, `start_n0_first`, `start_delay_ps`); the capture flip-flop and its race are gone, and the window bench measures the race. It has not been run on the rebuilt mux. Its figures on the first cut were:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `flop_clk2q_ps` | 141 | 174.4 | 113 |
| `flop_setup_ps` | 120 | 140 | 110 |
| `flop_clear_ps` | 108.8 | 132.3 | 90.7 |
| `flop_window_pct` (band 8) | 14.02 | 12.31 | 16.14 |
| `ring_period_ps` (band 8, vmid) | 1861.3 | 2554.2 | 1381.8 |
| `won_flip_band0_ps` | -12.1 | -5.2 | -14.4 |
| `won_flip_band15_ps` | -5.1 | 10.3 | -16.2 |
| `late_delay_band0_ps` | 40.9 | 69.1 | 31.9 |
| `late_delay_band15_ps` | 36.4 | 52.5 | 32.1 |
| `rest_n0_v`, `rest_n1_v`, `rest_fb_v`, `rest_ck_v` | 0, 1.8, 0, 1.8 | 0.001, 1.71, 0, 1.71 | 0, 1.89, 0, 1.89 |
| `start_n0_first` | 1 | 1 | 1 |
| `start_delay_ps` | 575.5 | 800.2 | 418.4 |


## Damping sweep

The sweep that set the damping resistor, its command and the choice are in *Ring source damping sweep*. Three runs of it were made as the starving changed; the last one, on the final cells, is the one recorded there.

| Run | Starving | Result |
|---|---|---|
| 1 | vctrl device nfet_01v8_lvt 6 µm | f from 582 MHz (0 Ω) to 354 MHz (1600 Ω), pull-up and pull-down peaks within 2.3% at every Rs; the sweep stopped at 800 Ω in a 30 ns run, lengthened to 50 ns |
| 2 | vctrl device nfet_01v8 12 µm, first gm read-out | flicker estimate -0.6 dB at 100 Ω, -1.2 dB at 200 Ω, -3.9 dB at 800 Ω; asymmetry +2.1% at 0 Ω crossing zero near 450 Ω |
| 3 | final cells, run twice (the second time through the make recipe's command) with the same table | see *Ring source damping sweep* |

## Exploration runs

These runs used scratch decks and scripts in build/run/ring (not kept in the repository), with plain ngspice and the kit's combined library at each corner, the passives switched with the corner as signoff does. They are listed in the order they were made.

| # | Command | What it showed |
|---|---|---|
| 1 | `ngspice -b dev2.sp`, tt | at 1.8 V of gate and drain: nfet_01v8 0.3 µm 306 µA/µm, nfet_01v8_lvt 0.3 µm 364, pfet_01v8 0.3 µm 77, pfet_01v8_lvt 0.35 µm 162. pfet_01v8 W 4 L 1 needs 1.26 V of Vsg for 10 µA, nfet_01v8 W 2 L 1 0.78 V of Vgs |
| 2 | `python explore.py tt ...`, one starved inverter per stage | rings of 200 to 850 MHz; with the fixed share alone (vctrl 0.45 V) the ring fell into a small oscillation about mid-supply (see the note on the starved stages) |
| 3 | `python scan6.py tt`, 200 and 500 fF on the starved nodes | rail-to-rail again, but the swing and duty followed vctrl (fb 0.18 to 1.48 V, duty 36% at 0.45 V) |
| 4 | `python ex2.py`, split stage with a linear V-to-I converter and mirrors | linear curves but only ±10% to 12% of range, the tuning half being current-limited and the main half dominating |
| 5 | `python sc24.py`, vctrl shifted up by a pfet follower | the curve saturated above vmid |
| 6 | `python sc25.py`, split stage with the vctrl device on vctrl (lvt) | ±21% to 34% at every corner, rail to rail, S-shaped curve |
| 7 | `python model.py tt 0,15` and sm1 to sm6, whole ring with banks and buffers | fastest band at ss_hot 706 MHz at first; lvt input nfets, 100 Ω, a lighter mux and stronger starving brought it to 913 to 944 MHz; MIM dummy on p1 gave leads of 2.2% to 4.8% over the corners |
| 8 | `signoff sim build/dev/ring.toml ring` on the first cells, three corners | tt: 291 to 1184 MHz, lead 3.4% to 3.7%; ss_hot: fastest band 848 MHz, lead 2.2% to 3.1%; ff_cold: lead 4.0% to 4.8%. The post stopped at ss_hot on band 0 at 0.45 V with 12 edges in 25 ns, so the runs were lengthened to 30 ns |
| 9 | `quick.sh` (bands 0 and 15 at 0.45, 0.85, 1.25 V) with the gate dummy | lead 1.7% to 2.7% with two copies of the mux inputs, 6.1% to 6.7% with one and the replica at 1.55; one copy, 3.5 µm MIM and 1.42 gave 2.7% to 4.1% |
| 10 | `try.sh` over the tuning half, the vctrl device and the mux pull-up | standard-Vt vctrl device (12 µm) moved the steep part above vmid (see the note on the fine range); 28 µm header and 1.75 times the vpc starving in the mux brought fb's duty to 49% to 51% at tt |
| 11 | `python race_only.py`, won and late against the fb edge | flip-flop sampler: won high until `inj` trailed fb by 184 ps; mutex on min-size inverters: 138 ps; 2/1.2 µm sense inverters: 43 to 62 ps; two more inverters on the inj side: -11 ps |
| 12 | `python benches/ring/mux_check.py` at tt, before the clear fix | clock-to-Q 181 ps, clear 280 ps (see the note on the slow clear) |
| 13 | `signoff sim build/dev/ring.toml ring`, three corners, replica at 1.42 and the first p1 and p2 stand-ins | lead 3.84% to 4.43% (tt), 3.23% to 3.95% (ss_hot), 4.15% to 4.95% (ff_cold); the replica went to 1.37 and the p1 and p2 stand-ins to selcnt's inputs before the recorded runs |
| 14 | `signoff sim build/dev/ring.toml mux --corner ss_hot`, first two tries | the free ring in band 8 gave fewer than 12 edges in 30 ns, then aborted at 40 ns (see the note on the stop test); lengthened to 40 ns at a 2 ps step |


## Ring section for the block guide

The ring has three inverting stages. The injection mux drives `n0`, the first `ring_stage` drives `n1`, and the second drives `fb`, which closes the loop at the mux. `n0` falls when `fb` rises, or earlier when `ref` rises while the window is open, and no flip-flop stands between the reference and the race.

With stage delay d and period T = 6d, the edges of one period, counted from a rising `n0`, are: `n1` falls at d, `fb` rises at 2d (the raced edge), `n0` falls at 3d, `n1` rises at 4d, `fb` falls at 5d. `ck` is `n1` through two inverters, so it rises a little after `n1`, a sixth of a period ahead of `fb`'s fall. `p2` is `n1` through two inverters too.

The mux's pull-up is cut in every cycle from `n1`'s fall to `n1`'s rise, so `n0` floats high for about a sixth of a period before `fb` or `ref` pulls it down. The window replica, a scaled stage on `n1` with the ring's bias and band load, switches in every cycle. In the window cycle (`en` high) it reaches `p1`, the gate of the window device that sits between `n0` and the reference device; in the other cycles it reaches an equal dummy window, so `n0` sees the same load in every cycle. With `acq` high a second window device opens about a sixth of a period earlier in the window cycle. The earliest edge the reference can give leads the natural one by W, 2% to 6% of T with `acq` low and at least 8% with `acq` high.

| Signal | Rule |
|---|---|
| `ring_en` | low stops the ring with `n0` low, `n1` high, `fb` low and `ck` high. Its rising edge starts the ring, `n0` rising first |
| `en` | high for the window cycle; must change while `n1` is high, which the counter does when it follows `ck` |
| `acq` | static; high widens the window of the cycles that `en` selects |
| `sel` | not used inside the ring |
| `p1` | window device gate, high in the window cycle only, from a little after `fb` rises until `n1` rises |
| `won` | high when the reference branch would have pulled `n0` down before `fb` did, in the last window; held until the next window |
| `late` | high when `fb`'s own edge came more than a fixed delay after the reference's, in the last window; held until the next window |
| `vbn`, `vbp` | gate voltages of the bias mirrors that set the ring's fixed share of current |

## What the other blocks must know

| Block | Fact |
|---|---|
| `pd` | copy the mux's branches as in the table under Design: the feedback branch, the reference branch with its own resistors and starving, and the pull-up of fb's pfet below the cut pfet; the sizes are in cells/ring_mux.sch |
| `selcnt` | `en` must change while `n1` is high; with ck now `n1` buffered this holds with your 195 to 308 ps from ck to `en`. `p1` and `sel` are not needed by the ring |
| `cp`, model | K_rel over vmid ± 0.1 V, per corner, is in the ring bench table |
| `outgate`, `duty` | ck is rail to rail, high at rest; it now follows `n1` rather than inverting `fb`, so its phase against `fb` moved by a sixth of a period and its duty is set by n1's |
| `bias` | the ring draws no current from `vbn` or `vbp`; `vbn` now also carries the starving devices of the reference branches and the replicas (1.5/1 µm each) |
| controller, model | `won` and `late` follow the window bench's figures |

## With the reference gated inside the mux

`signoff sim signoff/ledam.toml ring --corner CORNER` on commit ce49c68 (the mux whose window device the replica drives in every cycle, with `refg`, the `pa` NOR on `n1` and the 50 fF timing load on `p1`), one corner at a time while other benches shared the machine.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| f_min (MHz) | 267.1 | 178.4 | 389.3 | at most 600: met |
| f_max (MHz) | 1123 | 809.8 | 1503 | at least 800: met |
| band overlap (%) | 92.58 | 90.89 | 94.3 | at least 10: met |
| band step (%) | 6.70 | 7.59 | 5.55 | |
| fine range down, up (%) | 29.1, 40.3 | 32.5, 30.3 | 26.1, 50.3 | |
| K_rel within 0.1 V of vmid (/V) | 1.77 to 2.01 | 1.49 to 1.75 | 1.98 to 2.17 | |
| ck duty (%) | 48.0 to 53.9 | 47.0 to 53.0 | 49.8 to 54.7 | |
| power (mW) | 2.31 | 1.71 | 3.02 | |

The fastest band at ss_hot lost 0.5% against the capture-free mux (814 MHz), so range_high keeps a margin of only 1.2% there. The ring bench loads `fb` with one copy of the mux's fb devices for the detector; the loop's whole top, whose detector now carries fb's devices in both of its copies, ran band 0 at 772 MHz at vmid at tt against 803 MHz in the window bench (see the loop sweeps).

## With the detector's input buffer on fb

The ring bench's `fb` stand-in is now the load of `pdin`: a copy of the mux's four fb devices wired as an inverter and the buffer's first inverter (0.75/1.5 µm), in place of the detector copy and its 2/1.2 µm sense inverter. Figures from the whole `signoff run signoff/ledam.toml` of .ci/run on a clean clone of commit e66dcc3:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `f_min_mhz` | 267.6 | 178.7 | 390.3 |
| `f_max_mhz` | 1127 | 813 | 1509 |
| `overlap_pct` | 92.53 | 90.84 | 94.27 |
| `band_step_pct` | 6.73 | 7.62 | 5.59 |
| `fine_down_pct`, `fine_up_pct` | 29.05, 40.30 | 32.48, 30.23 | 26.11, 50.22 |
| K_rel at vmid ± 0.1 V (/V) | 1.77 to 2.01 | 1.49 to 1.75 | 1.98 to 2.17 |
| `ck_duty_min_pct`, `ck_duty_max_pct` | 48.05, 53.87 | 46.98, 52.98 | 49.79, 54.74 |
| `power_mw` | 2.31 | 1.70 | 2.98 |

The ring rows are met at every corner, and f_max at ss_hot rose from 809.8 to 813 MHz with the lighter first inverter. doc/tuning-tt.png is plotted from the tt run with `SIGNOFF_CORNER=tt .venv/bin/python -m ledam.ring_post --dir RUNDIR/spec/ring/tt --vdd 1.8 --plot doc/tuning-tt.png`.

## With the buffer's wire loads and the KLU solver

The `fb` stand-in now also carries the 2 fF wire loads that `pdin` has on the outputs of its dummy and its first inverter, and the deck solves with KLU. Each corner is a run of `signoff sim signoff/ledam.toml ring --corner C -j 1 --out /work/dev/runs/ringX` on commit 1ef620b (ringA tt, ringB ss_hot, ringC ff_cold), with other benches sharing the machine.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `f_min_mhz` | 267.7 | 178.7 | 390.3 |
| `f_max_mhz` | 1128 | 813.4 | 1510 |
| `overlap_pct` | 92.53 | 90.83 | 94.27 |
| `band_step_pct` | 6.74 | 7.62 | 5.60 |
| `fine_down_pct`, `fine_up_pct` | 29.06, 40.28 | 32.48, 30.22 | 26.12, 50.21 |
| K_rel at vmid ± 0.1 V (/V) | 1.77 to 2.01 | 1.49 to 1.75 | 1.98 to 2.17 |
| `ck_duty_min_pct`, `ck_duty_max_pct` | 48.05, 53.87 | 46.98, 52.97 | 49.80, 54.74 |
| `power_mw` | 2.32 | 1.71 | 2.99 |
| wall time | 410 s | 362 s | 554 s |

The wire loads moved no figure by more than 0.1%, and the ring rows stay met at every corner.

## Speed for ss_hot and layout

The fastest band must run at least 920 MHz at the bias's `vmid` at ss_hot on the schematic with its wire estimates, which leaves 15% for the drawn ring's wiring, and the slowest band at most 540 MHz at `vmid` at ff_cold. The ring above gave 632 MHz and 539 MHz there, and its taps, its deep starving and its mux held it back. The sizes in this section replace those of the Design section.

### Design

| Part | Before | Now | Reason |
|---|---|---|---|
| `ring_stage` main half | nfet_01v8_lvt 2/0.3, pfet_01v8_lvt 4/0.35 | nfet_01v8_lvt 6/0.3, pfet_01v8 9.6/0.15 | more drive against the fixed taps; a standard-Vt pfet at minimum length gives more current per fF of gate than lvt at 0.35 µm (at full gate drive, 154 against 118 µA/µm at ss_hot) and spreads less over the corners |
| `ring_stage` tuning half | nfet 4/0.3, pfet lvt 8/0.35, vctrl nfet 12/0.5, vpc pfet 24/0.5, fixed share 2/1 and 4/1 | nfet 9/0.3, pfet 14.4/0.15, vctrl nfet 27/0.5, vpc pfet 54/0.5, fixed share 4.5/1 and 9/1 | 1.5 times the main half instead of 2 times, for a fine range of about -21% to -27% and +23% to +26% in place of -29% to +40% |
| damping resistors | 1 µm (199 Ω) in both halves | 3 µm (64 Ω) main, 2.25 µm (86 Ω) tuning | the same gm Rs as the recorded choice (*Ring source damping sweep*) |
| pfet width | | 1.6 times the nfet | centres ck's duty over the corners; 2 times gave 53% to 57% at ff_cold |
| `band_bank` | 1.8 µm squares (7.6 fF), switches 0.42 to 3.36 µm | 3.24 µm squares (23 fF), switches 0.69 to 5.5 µm | a bank ratio of 3.2 at ff_cold, switches with an R C of about 53 ps at ss_hot (see the note on the bank switches) |
| p1 replica | 0.55 of the old stage with a whole bank, 50 fF MIM | 0.3 of the new stage with the bank scaled to 0.43, 27 fF MIM (3.5 µm) | less load on n1, and p1 keeps its place against fb in every band (see the note on the replica's bank) |
| cut inverter | nfet 3, lvt pfet 6/0.35 | nfet 3, pfet 14/0.15 | the cut rises about 30 ps before fb at 1 GHz at ss_hot, against 64 ps after it (see the note on the late cut) |
| acq NOR pfets | lvt 6/0.35 | 8/0.15 | |
| ck buffer | 0.7/2 then 3/8 µm | 1/2.4 then 4/10 µm | ck 210 ps behind n1 at ss_hot in band 0 instead of 285 ps (see the note on the counter's late en) |
| first-stage copies on nr and nf | the old stage's input | the new stage's input | nr and nf carry n0's load |
| `ring_mux` pull-up | header lvt 28/0.35, cut pfets lvt 4 and 8/0.35, fb pfets lvt 4 and 8/0.35 | header 28/0.15, cut pfets 8 and 8/0.15, fb pfets 4 and 8/0.15, standard Vt | n0's rise was the ring's slowest edge; the fb pfets alone gave 6% at ss_hot |
| `ring_mux` window gate | ce inverter 0.42/2 lvt, rgb stack 3 µm, refg inverter 3/6 | ce inverter 1/4, rgb stack 6 µm, refg inverter 1.5/10 | refg rises inside the narrow window at 1 GHz at ss_hot (see the note on refg) |

### What the taps cost

Each tap's input was moved from its node onto an ideal copy of the node (a voltage-controlled source), so that only its load left the node, and the free ring was run at ss_hot in band 0 at 0.85 V (scratch decks in build/rs, not kept, with signoff's corner library).

| Taps taken off | Old stages, 0.85 V (MHz) | New stages, first cut of 5/7.5 µm, 0.803 V (MHz) |
|---|---|---|
| none | 622 | 965 |
| the p1 replica | 659 | 1024 |
| the cut inverter | 656 | 984 |
| the acq NOR | 632 | 976 |
| the ck buffer | 632 (with p2) | 971 |
| the p2 buffer | | 971 |
| every tap on n1 | 733 | 1076 |
| `pdin`'s stand-in on fb (its copy of the mux's fb devices and its first inverter) | 723 | 959 (on an earlier stage of 5/4 µm, against 855) |
| every tap on n1 and fb, nf's and fbb's gates included | 883 | |

The replica costs most on n1, then the cut. On fb, `pdin`'s fixed copy of the mux's fb devices costs about 12% of the fastest band's frequency at ss_hot, as much as every tap on n1 together; the ring bench keeps that load as `pdin` builds it, with lvt pfets at 0.35 µm, while the mux's own fb pfets are now standard Vt at 0.15 µm.

### Ring bench

The bench now takes vbn, vbp and `vmid` from the real `bias` block on its own supply, runs every band at 0.45 V, vmid - 0.1 V, vmid, vmid + 0.1 V and 1.25 V, and prints `f_vmid_fast_mhz` and `f_vmid_slow_mhz`, judged by the project's own rows ring_vmid_fast (at least 920 MHz) and ring_vmid_slow (at most 540 MHz) at every corner (see the note on the bench's vmid). vmid is 0.803 V at ss_hot, 0.845 V at tt and 0.887 V at ff_cold. The runs are shorter at the faster vctrl points and 19.5 ns in band 0, stretched by 1 + 3.2 code/15, so every run still holds at least 14 periods at ss_hot.

Each column is `signoff sim signoff/ledam.toml ring --corner C -j 1 --out /work/dev/runs/rs-c6-ring-C` on the final cells, the three corners run at once.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| `f_vmid_fast_mhz` | 1277 | 998.7 | 1690 | at least 920: met |
| `f_vmid_slow_mhz` | 347.1 | 243.3 | 521.8 | at most 540: met |
| `f_min_mhz` | 251.1 | 181.0 | 358.4 | at most 600: met |
| `f_max_mhz` | 1611 | 1256 | 2084 | at least 800: met |
| `overlap_pct` | 83.66 | 76.21 | 88.76 | at least 10: met |
| `band_step_pct` | 14.54 | 16.40 | 12.36 | |
| `fine_down_pct`, `fine_up_pct` | 23.58, 26.19 | 21.14, 25.73 | 26.96, 23.31 | at least 17 (plan) |
| K_rel at vmid ± 0.1 V (/V) | 1.23 to 1.74 | 1.09 to 1.64 | 1.29 to 1.78 | |
| `ck_duty_min_pct`, `ck_duty_max_pct` | 49.32, 52.78 | 47.56, 50.89 | 50.56, 54.40 | |
| `power_mw` (band nearest 800 MHz at vmid) | 3.13 | 2.49 | 4.24 | at most 5 at tt (plan) |
| wall time | 379 s | 359 s | 484 s | limit 20 min |

The fastest band at ss_hot keeps 8.5% above its row for the loads that the reference takeover adds, and the slowest band at ff_cold 3.4% below its row. The bank's ratio is 4.1 at ss_hot, 3.7 at tt and 3.2 at ff_cold, because the MIM capacitors run about 17% high at ss_hot and 17% low at ff_cold (the kit's cap corners) while the gates they add to do not follow. With equal binary units the ratio of 3.2 that ff_cold needs becomes 4.1 at ss_hot, so the band step exceeds the plan's 14% at ss_hot, and by a little at tt. With the ±5% of temperature drift after calibration, half a step at ss_hot (8.2%) still lies inside the least fine range (21.1%). K_rel now lies within the 0.9 to 1.9 /V that the pump's codes cover at every corner; ff_cold was 1.99 to 2.17 /V before. ck's duty spans 47.6% to 54.4% over every band, vctrl and corner, and 47.7% to 52.0% at vmid in the bands that hold 600 to 800 MHz (47.7% to 47.8% at ss_hot, 49.9% to 50.2% at tt, 51.6% to 52.0% at ff_cold).

The runs that led there, each at the corners named, with the bench of its time:

| Run | Change | ss_hot fast | ff_cold slow | Other |
|---|---|---|---|---|
| rs-base-ss | the ring before this rework (0.85 V, stand-in bias) | | | f_max 813.4 MHz at ss_hot, 6 min 28 s |
| rs-c1-ring (ss_hot, ff_cold) | stages 6/12 and 9/18 µm, bank 3.35 µm, first taps | 968.5 | 515.2 | ck duty up to 60.9% at ff_cold |
| rs-c2-ring (three corners) | cut 3/14, acq 8/8, ck 1/2.4 and 4/10, mux window gate | 936.6 | 519.5 | the taps cost 3.3% at ss_hot |
| rs-c3-ring, rs-c4-ring (three corners) | mux fb pfets at standard Vt; c4 with the shorter runs | 994.1 | 510.4 | step 16.5% (ss_hot), ck duty 53.1% to 57.0% at ff_cold; c4 took 6.7 min at ss_hot against 9.3 min |
| rs-c5-ring (three corners) | pfets 1.6 times the nfet | 993.7 | 496.3 | ck duty 47.6% to 54.4%, step 17.2% (ss_hot) |
| rs-c6-ring (three corners) | bank 3.24 µm, switches 0.69 to 5.5 µm | 998.7 | 521.8 | final |

### Window bench on the faster ring

Each column is `signoff sim signoff/ledam.toml window --corner C -j 1 --out /work/dev/runs/rs-c6-win-C` on the final cells. The bench runs the ring at 0.85 V with its own stand-in bias, so its band 0 is faster than the ring bench's at ss_hot.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| band 0 and band 15 at 0.85 V (MHz) | 1284, 349 | 1052, 263 | 1599, 481 | |
| W narrow, least and largest (%) | 2.39, 3.65 | 2.06, 3.77 | 2.92, 3.83 | 2 to 6: met |
| W with acq in band 0, band 15 and the target bands of N = 6 and 8 (%) | 2.19, 15.95, 11.91, 9.17 | 1.77, 16.86, 11.03, 7.26 | 2.95, 15.88, 14.35, 11.83 | at least 8: missed |
| natural shift (ps) | 0.043 | 0.278 | 0.040 | at most 1: met |
| reference kick (ps) | 0.088 | 0.170 | 0.029 | at most 1: met |
| nf after n0 (ps) | +79.4 | -9.1 | +135.4 | |
| `won` in the coarse race | high at every skew | high at every skew | high at every skew | won_tie, late_threshold, late_inside: not measured |

The narrow window, the natural shift and the reference kick meet their rows at every corner. Three rows fail, and they stay listed in signoff/pending:

- W with acq is 1.8% to 3.0% of T in band 0 and 7.3% in the N = 8 band at ss_hot. The acq window opens when `en` lets enab fall, and `en` follows ck by about 320 ps at ss_hot, so in a 950 ps period it settles after n1 has fallen (see the note on the counter's late en). An earlier `en` from the counter would close it.
- `won` never falls in the race and `late` never flips, so won_tie, late_threshold and late_inside are not measured. nf falls 79 ps after n0 at tt and 135 ps after it at ff_cold: its fixed trim and its pull-up, whose upper pfet follows a delayed fb, were set for the old ring, and the cut now rises only 20 to 40 ps before fb (see the note on the late cut).

The attempts before these runs used benches/window/window.py itself on copies of the work tree in build/rs/roots, with signoff's corner library, through `SIGNOFF_HEADER=... SIGNOFF_CORNER=C SIGNOFF_VDD=V SIGNOFF_TEMP=T .venv/bin/python benches/window/window.py --work /work/dev/runs/rs-wN`, except run rs-c1-win-ss_hot, which is a `signoff sim`. All are at ss_hot unless named.

| Run | Change against the one before | W narrow least (%) | W with acq least (%) | nf after n0 (ps) | won tie |
|---|---|---|---|---|---|
| rs-c1-win-ss_hot | first cut (c1 cells) | 0.45 | 0.03 | +92.5 | not measured |
| rs-w2-ss | ck buffer 1/2.4 and 4/10, cut 2.5/8 | 1.60 | 1.40 | +14.4 | not measured |
| rs-w3A-ss | as w2 with the old mux pull-up | 1.06 | 1.03 | +103.7 | not measured |
| rs-w3B-ss | as w2 with the cut at 3.5/12 | 1.69 | 1.43 | -28.2 | not measured |
| rs-w4C-ss | as w2 with the mux window gate widened, its en and ref nfets too | 3.19 | 2.94 | +15.0 | not measured |
| rs-w5D-ss, rs-w5E-ss, rs-w5F-ss | as w4 with cut lvt 8/0.35, 14/0.15 or lvt 12/0.35, acq NOR 8/8 | 3.22, 3.25, 3.27 | 3.55, 3.62, 3.56 | +8.0, -19.6, -30.7 | not measured |
| rs-w5E-tt, rs-w5E-ff_cold | run E at tt and ff_cold | 3.52, 4.37 | 4.14, 5.20 | +60.6, +109.7 | not measured |
| rs-w6G-ss | as E with the old first-stage copies on nr and nf | 3.23 | 3.59 | -26.1 | +0.23 ps, but `late` never fires |
| rs-w7H-ss | as E with the gate's en and ref nfets back at 3 µm | 2.68 | 3.07 | -23.3 | not measured |
| rs-w8I-ss | as H with the mux fb pfets at standard Vt | 1.44 | 1.16 | +8.7 | not measured |
| rs-w9J-ss | as I with the whole rgb stack at 6 µm and a 1.5 µm refg nfet | 2.38 | 2.06 | +8.7 | not measured |

### Stop and start

`signoff sim signoff/ledam.toml mux_check --corner C -j 1 --out /work/dev/runs/rs-mux-C` on the final cells (the check now takes the bias block with the ring bench's circuit):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `rest_n0_v`, `rest_n1_v`, `rest_fb_v`, `rest_ck_v` | 0, 1.8, 0, 1.8 | 0, 1.71, 0, 1.71 | 0, 1.89, 0, 1.89 |
| `start_n0_first` | 1 | 1 | 1 |
| `start_delay_ps` | 735.8 | 914.4 | 565.5 |

The ring still stops and starts as before, n0 first, but starts 150 to 160 ps later than the first cut (575.5, 800.2 and 418.4 ps), since its nodes carry wider stages and a larger bank in band 8. The spread over the corners, which PHASE's first error inherits, stays about 0.35 ns.

### Exploration runs

These runs used a scratch script (build/rs/quick.py, not kept) that runs the ring bench's circuit in one band at a few vctrl points with signoff's corner library, and prints frequency, power, ck duty and the six stage delays. Unless named, they are at ss_hot in band 0.

| Step | What it showed |
|---|---|
| main half twice the tuning half (4/8 and 2/4 µm) | 622 to 740 MHz at 0.85 V; at 6/12 and 3/6 µm, 779 MHz with a fine range of -18.6% and +16.8% |
| stages scaled by 1.5 | 688 MHz; n0, which the mux drives, grows with the first stage |
| damping resistors scaled with the device width, then shorted | 878 and 932 MHz on a 6/3 µm stage, against 779 MHz at 1 µm: at ss_hot the resistors run high |
| nfets at L 0.15 | +12%, but the plan keeps twice the minimum length where speed allows |
| pfet_01v8 at L 0.15 in place of lvt at 0.35 | 894 to 1053 MHz; 154 against 118 µA/µm at ss_hot and 204 against 224 µA/µm at ff_cold |
| the bias's vmid (0.803 V) in place of 0.85 V | 979 to 929 MHz on the 4/5 µm stage |
| mux cut pfets at 8 µm | +3%; the fb pfets at standard Vt, +6% |
| bank of 3.4 µm with the old switches | steps of 2.4% to 23% at ss_hot (see the note on the bank switches) |
| p1 bank at 0.33, 0.40 and 0.47 of the bank | lead of p1 over fb moving by 1.8%, 0.9% and 0.1% of T over bands 0 to 15 at ss_hot |
| pfets 0.9 and 0.8 of twice the nfet | ck duty 1% and 2% lower, the speed of band 0 unchanged |

### What the other blocks must know

| Block | Fact |
|---|---|
| `pd` | its copies of ring_stage (M1, M5, M2, M6, R1 and the n1 load) and of the mux's pull-up (cut and fb pfets) still have the old sizes and lvt pfets |
| `pdin` | its fixed copy of the mux's fb devices keeps lvt pfets of 4 and 8 µm at 0.35 µm, while the mux's are now standard Vt at 0.15 µm; it costs about 12% of the fastest band at ss_hot |
| `selcnt` | `en` must settle before n1 falls in the window cycle for the acq window; at 1 GHz at ss_hot it settles about 80 ps before fb rises, after n1 |
| `ring_mux` samplers | nf falls -9 ps (ss_hot) to +135 ps (ff_cold) from n0, so `won` and `late` do not flip in the race |
| `cp`, model | K_rel at vmid ± 0.1 V is 1.09 to 1.78 /V over the corners |
| `outgate`, `duty` | ck's duty at vmid is 47.7% to 52.3% over the bands and corners |

## With the window from the replica itself

The takeover mux first cost the faster ring its margin: the ring bench gave 910.8 MHz in band 0 at vmid at ss_hot (run tb-ring0-ss), against 920. The window rebuild took off `n1` the `acq` NOR's 16 µm pfet and 2 µm nfet and the mux's `ce` inverter (5 µm), and added a 10 µm NOR pfet and a 1 µm clamp for `refg`, the replica's `acq` leg of 8 µm and a 3 µm fast-fall device (window sweeps, the window from the replica itself). Each run is `signoff sim signoff/ledam.toml ring --corner CORNER -j 1 --out RUNDIR`.

| Figure | tt (tc-r2) | ss_hot (tc-r1) | ff_cold (tc-r3) | Limit |
|---|---|---|---|---|
| fastest band at vmid (MHz) | 1257 | 992.9 | 1664 | at least 920 |
| slowest band at vmid (MHz) | 343.7 | 240.9 | 518.5 | at most 540 |
| range, low and high (MHz) | 247.8, 1547 | 178.6, 1210 | 355.2, 2008 | |
| band overlap, largest step (%) | 82.86, 14.35 | 75.02, 16.26 | 88.28, 12.09 | |
| fine range about vmid, down and up (%) | 23.2, 23.06 | 21.2, 21.83 | 26.3, 20.67 | |
| K_rel within 0.1 V of vmid (/V) | 1.097 to 1.717 | 0.943 to 1.617 | 1.152 to 1.741 | |
| ck duty at vmid (%) | 47.36 to 51.24 | 45.17 to 49.04 | 48.99 to 52.88 | |
| ring power (mW) | 3.298 | 2.618 | 4.483 | |

Every ring row is met at the three corners. The fastest band at ss_hot is back within 7 MHz of the old mux in main (998.7 MHz), and the slowest band at ff_cold keeps 21.5 MHz below its limit. `ck`'s duty moved down by about 3.7% at ss_hot, since `n1`'s load changed while the `ck` buffer kept its sizes, and K_rel at ss_hot now starts at 0.94 /V, just above the 0.9 /V for which the pump's code range was designed.
