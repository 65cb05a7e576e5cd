# Ring sweeps

## Gain at vmid for the pump

The gain of the rebuilt ring at tt, from `signoff sim signoff/ledam.toml ring --corner tt` (bands 0 to 15, vctrl 0.45, 0.75, 0.85, 0.95 and 1.25 V), is K_rel = (1/f) df/dvctrl = 1.75 to 2.00 /V over vmid ± 0.1 V, across the bands. At ss_hot it is 1.49 to 1.75 /V and at ff_cold 1.98 to 2.16 /V.

## Changes to the frozen parts of ring_mux

The detector copies the capture flip-flop and the mux's `inj` and `fb` inputs from cells/ring_mux.sch. These parts have changed since they were first frozen. If you copied them before, update your copy to the sizes below.

| Device | First frozen | Now | Why |
|---|---|---|---|
| M5, M6 (master NAND nfets) | 1.0 µm | 2.0 µm | clock-to-Q |
| M8 (master NAND pfet on `sel`) | 0.84 µm | 3.0 µm | clear of `inj` when `sel` falls |
| M13, M14 (slave gate) | 1.0/1.0 µm | 2.0/2.0 µm | clock-to-Q and clear |
| M15, M16 (`inj` driver) | 2/4 µm | 3/6 µm | about 60 fF on `inj` |
| M23 (new) | none | pfet_01v8 2/0.15 µm, gate `sel`, from vdd to the slave node `s` | clears `inj` within 109 ps at tt (see the note on the slow clear) |
| M46, M47 (`fb` sense inverter) | 0.42/0.84 µm | 2.0/1.2 µm | trips near half supply on the slow fb edge (see the note on won) |
| M48, M49 (`inj` sense inverter) | 0.42/0.84 µm | 2.0/1.2 µm | equal to the fb one |
| R1 to R4 (source damping) | L 2 µm, 102 Ω | L 3.9 µm, 199 Ω | damping sweep |
| M30 (stop header) | 16 µm | 28 µm | duty of fb |
| M35 (vpc starving) | pfet_01v8_lvt 12/0.5 µm | 42/0.5 µm | duty of fb |
| M41 (vctrl starving) | nfet_01v8_lvt 4.5/0.5 µm | nfet_01v8 9/0.5 µm | fine range at ss_hot |

The NOR transistors on `fb` and `inj` (M31 to M34 and M37 to M40) have not changed: pfet_01v8_lvt 4/0.35 µm (main half) and 8/0.35 µm (tuning half), nfet_01v8_lvt 1.5/0.3 µm and 3/0.3 µm. Neither has the first ring stage's input, which the detector hangs on its copies of n0.

## Design

The ring has three inverting stages: the mux stage in `ring_mux` drives n0, `ring_stage` xstage1 drives n1 and xstage2 drives fb. Every node carries a `band_bank`, and spice/ring.spice adds the p1 replica, the ck and p2 buffers, the vpc generator and the wire loads.

Each stage has two halves on the same input and output. The main half is an inverter whose sources reach the rails through a 199 Ω poly resistor (res_generic_po, W 1 µm, L 3.9 µm), so the ring swings rail to rail at every vctrl. The tuning half is an inverter twice as wide, with the same resistors, whose sources are starved: on the n side by an nfet on `vctrl` beside a mirror of `vbn` (10 µA), on the p side by a pfet on `vpc` beside a mirror of `vbp` (10 µA). `vpc` is the gate of a diode-connected pfet that carries the current of a small nfet on `vctrl` (XMG1 and XMG2 in ring.spice), and the p-side starving devices are as much wider than the diode as the n-side ones are wider than that nfet, so both sides starve alike. The frequency rises with vctrl, and the main half keeps the ring running when the tuning half is off.

| ring_stage | Device | Size (W/L, µm) |
|---|---|---|
| main half | M2 nfet_01v8_lvt, M1 pfet_01v8_lvt | 2/0.3, 4/0.35 |
| tuning half | M6 nfet_01v8_lvt, M5 pfet_01v8_lvt | 4/0.3, 8/0.35 |
| source damping | R1 to R4 res_generic_po | 1/3.9 (199 Ω) |
| vctrl starving | M7 nfet_01v8 | 12/0.5 |
| vpc starving | M3 pfet_01v8_lvt | 24/0.5 |
| fixed share | M8 nfet_01v8 on vbn, M4 pfet_01v8 on vbp | 2/1, 4/1 (10 µA each) |

The band bank has binary weights of a 1.8 µm cap_mim_m3_1 unit (7.6 fF), 1, 2, 4 and 8 units, each grounded through an nfet_01v8 of 0.42 µm per unit at 0.15 µm length, so that every bit has the same time constant, under 8 ps. A high bit switches its capacitors in. Terminal c0 faces the node and c1 the switch, so the layout should put the top plate on the node.

The mux stage is a NOR of `fb` and `inj` with the same two halves and the same resistors. Its two pfets per half are stacked, `inj` above `fb`, at the stage's width, since n0 carries the lightest load. A 28 µm header on `enb` cuts both pull-ups and a 1 µm nfet holds n0 low while `ring_en` is low, so the ring rests with n0 low, n1 high, fb low and ck high, and starts with n0 rising.

The capture flip-flop is a static master-slave flip-flop with `ref` as clock and `sel` as data. The master's NAND and the slave's keeper NAND take `sel`, and M23 pulls the slave high, so `inj` falls as soon as `sel` falls, whatever `ref` does. `won` comes from a NAND mutex on `fb` and `inj`, each through two inverters (the inj side through two more, for the slope of fb), sampled about 0.2 ns after `inj` and held until the next `inj` edge. `late` samples `fbb` a fixed delay after `inj`, about 3% of T.

| ring.spice | Contents |
|---|---|
| vpc generator | XMG1 nfet_01v8 0.42/0.5 on vctrl, XMG2 pfet_01v8_lvt 0.84/0.5 diode |
| p1 replica | ring_stage scaled by 1.37 in kit devices, its own band bank, and a dummy: one copy of the mux's fb transistors and of the ck buffer input, each wired as an inverter, and a 3.5 µm MIM capacitor for the detector's share |
| ck buffer | one inverter from fb, 2/6 µm at 0.15 µm length |
| p2 buffer | two inverters from n1, 0.5/1 and 1.5/3 µm |
| wire loads | 6 fF on n0, 8 on n1, 10 on fb, 5 on p1, 6 on ck, 4 on p2, 10 each on vpc and vctrl, at 0.12 fF/µm |

Gates stay at 0.3 µm (0.35 µm for the lvt pfets) in the stages. The flip-flops, samplers, buffers and bank switches use 0.15 µm, where the length would only add delay or switch resistance.

## Ring bench

benches/ring/ring.sp runs the free ring, reference and `sel` low, at every band code and at vctrl 0.45, 0.65, 0.85, 1.05 and 1.25 V, and writes fb, p1, ck and the supply current of each run. Each run lasts 30 ns in band 0, stretched with the band to 69 ns in band 15, at a step of 12 ps stretched alike, which gives at least 12 periods at ss_hot and 40 to 50 steps a period at ff_cold. The loads stand in for the next stages as listed in the deck, and the bias is the two diode devices of the `bias` block fed 10 µA each.

ledam/ring_post.py finds each run's rising edges of fb at half supply, drops the first five, checks that fb swings from below 15% to above 85% of the supply and that the period holds within 2%, and takes the median period, the lead of p1 over each fb edge (`ledam.measure.lead_pct`) and the mean supply power. It stops with an error for a missing or garbled file, a band that did not oscillate or a curve that is not monotonic. The range figures come from `ledam.tuning.range_figures` with vmid at 0.85 V.

Commands, with build/dev/ring.toml listing the three cells and the bench with `post = ".venv/bin/python -m ledam.ring_post"`:

    signoff sim build/dev/ring.toml ring --corner tt
    signoff sim build/dev/ring.toml ring --corner ss_hot
    signoff sim build/dev/ring.toml ring --corner ff_cold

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

Each corner ran in 5 to 6.5 minutes on one thread. The tuning curves at tt are in doc/tuning-tt.png, made from the tt run folder with

    SIGNOFF_CORNER=tt .venv/bin/python -m ledam.ring_post --dir build/signoff/dev_ring.sim.ring/spec/ring/tt --vdd 1.8 --plot doc/tuning-tt.png

The curves are flat from 0.45 to 0.65 V, where the vctrl devices are nearly off and the fixed share and the main half set the frequency, and steep above. The gain at vmid is therefore higher than the average over the fine range, and the pump must be sized for it. ck's duty cycle varies by 2% to 3% over the bands and vctrl at each corner and by about 2% between ss_hot and ff_cold, which is more than the ring's ±0.75% share of the duty budget.

## Mux check

benches/ring/mux_check.py measures the parts of `ring_mux` that the ring bench does not reach. It runs as a command bench (`command = ".venv/bin/python benches/ring/mux_check.py"`, `cell = ["ring_stage", "band_bank", "ring_mux"]`) or on its own at tt with build/xschem's netlists.

| Figure | What is run |
|---|---|
| `flop_clk2q_ps` | stand-alone mux, `ref` from 50 Ω with 150 ps edges, `sel` from 1 kohm 300 ps ahead: `ref` to `inj` at half supply |
| `flop_setup_ps` | `sel` stepped later in 10 ps steps: the last lead at which clock-to-Q stays within 10% of the above |
| `flop_clear_ps` | `sel` falls while `inj` is high: `sel` to `inj` |
| `flop_window_pct` | setup plus clock-to-Q as a share of T in band 8 at vmid |
| `won_flip_band0_ps`, `won_flip_band15_ps` | fb from two ring stages with their banks, the reference edge stepped by 5 ps: the lead of `inj` over fb (half-supply crossings) at which `won` falls; negative means `inj` must lead |
| `late_delay_band0_ps`, `late_delay_band15_ps` | the same sweep: how much later than `inj` fb may cross before `late` goes high |
| `rest_n0_v`, `rest_n1_v`, `rest_fb_v`, `rest_ck_v`, `start_n0_first`, `start_delay_ps` | whole ring in band 8, `ring_en` low for 5 ns, then high |

    signoff sim build/dev/ring.toml mux --corner tt   (and ss_hot, ff_cold)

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

The three runs took about 4 minutes each. The stopped ring rests as the timing contract asks and starts with n0 rising. `inj` falls within 91 to 132 ps of `sel`, inside the sixth of a period (208 ps at 800 MHz) between n1 rising and fb falling. `won` falls when `inj` leads fb by 5 to 16 ps, except in band 15 at ss_hot (185 to 390 MHz), where it still reads a reference win with `inj` 10 ps behind fb, because fb's edge is slowest there. `late` goes high when fb crosses 32 to 69 ps after `inj`, which is 2.6% to 5.5% of T at 800 MHz and 1.9% to 4.1% at 600 MHz. The flip-flop's setup plus clock-to-Q is the problem described in the note on the capture window.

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

## What the other blocks must know

| Block | Fact |
|---|---|
| `pd` | copy the flip-flop and the mux inputs with the changes at the top of this page |
| `pd`, `selcnt`, architecture | the capture flip-flop needs `sel` 223 to 314 ps before the natural edge (ff_cold to ss_hot) to inject at all, against a lead of 2% to 5% of T (see the note on the capture window) |
| `selcnt` | p1 leads fb by 2.75% to 4.45% of T over corners, bands and vctrl; your select gate delay comes on top. p2's buffer is sized for your 12 fF |
| `cp`, model | gain at vmid 1.1 to 1.7 per volt over the corners, and about 0.2 per volt between 0.45 and 0.65 V |
| `outgate`, `duty` | ck is rail to rail, high at rest, with a duty of 49% to 54% at ck itself |
| `bias` | the ring draws no current from `vbn` or `vbp`. `vbn` carries nfet gates of 2/1 µm (two stages), 2.74/1 (replica) and 1.5/1 (mux), `vbp` pfet gates of 4/1 (two stages and the mux) and 5.48/1 (replica), about 70 fF on `vbn` and 150 fF on `vbp` |
| controller, model | the ring starts 418 to 800 ps after `ring_en` rises (n0 first); `won` reads high only when `inj` leads fb by 5 to 16 ps in the bands in use, and `late` fires at 32 to 69 ps |
