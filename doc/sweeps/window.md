# Window sweeps

## Bench

benches/window/window.py is a command bench (`window` in signoff/ledam.toml, cells ring_mux, ring_stage, band_bank, selcnt, refbuf and pd). It writes its decks into the run folder with signoff's header and netlist, so the ring runs with the real select counter, reference buffer and detector. The reference comes from a 50 Ω source with 200 ps edges into `refbuf`, whose `ref` output drives the ring and the detector. vctrl sits at vmid (0.85 V) through 1 kohm with the 0.5 pF loop capacitor, `inj_en` is high, the trim is at its preset code 7, and the bias is the two diode devices of the bias block fed 10 µA each. The other blocks are stand-ins: three kit inverters on `ck`, one controller inverter on each of `refck`, `won`, `late` and `early`, 8 fF for each pump switch gate on the detector's outputs, and capacitors on `div`, `sel` and the state bits. Runs take 100 steps a period, and the quiet and kick runs 200, at least 6 ps. Decks run two at a time, each in its own folder.

| Deck | Runs | What it gives |
|---|---|---|
| free ring | bands 0 and 15, `inj_en` low | the period at vmid, from which the bands nearest 600, 700 and 800 MHz are taken, with the period linear in the code |
| windows | band 0 at N = 6, band 15 at N = 8 and the target bands at N = 6, 7 and 8: one window with the reference low, then the reference held high, then `acq` high; and each race band at N = 6 with the reference low | the hold-off stretch, W, W with `acq`, the reference buffer's delay, and the natural edge of the first race window |
| quiet and kick | the 800 MHz band at N = 8: reference low, then rising 0.45 T after each window's fb edge and falling N/2 cycles later | natural shift before the window cycle's n0 fall, nf against n0, reference kick |
| coarse and fine race | bands 0 and 15 and the target bands, each point a fresh run at N = 6 with one reference edge in the first raced window: four leads 80 ps apart, then fourteen about the won flip that they bracket | n0's and the next fb edge's move, `won`, `late`, `early` and the detector's net pulse at each reference timing |

| Figure | Definition |
|---|---|
| `w_narrow_min_pct`, `w_narrow_max_pct` | lead of the earliest injected n0 fall over the natural one (fb's rise plus the fb to n0 delay of the cycles that neither hold nor follow a window), `acq` low, in % of the period; a reference already high when the window opens gives the earliest edge |
| `w_acq_min_pct` | the same with `acq` high |
| `hold_stretch_pct` | the window cycle's n0 fall with the reference low, after its natural place, in % of the period, largest over the windows deck |
| `natural_shift_ps` | the larger of the largest move of an fb or n0 edge from two cycles before a window up to the window cycle's n0 fall (reference low, against a parabola fitted to the periods of three cycles on each side), and the won tie |
| `ref_kick_ps` | largest difference of any fb edge between the kick run and the quiet run after the first reference edge |
| `nf_offset_ps` | nf's fall less the natural n0 edge in the window cycles of the quiet run |
| `won_tie_ps` | the move of the next fb edge after the window, against fb's rise plus the normal period, where `won` falls, worst of the raced bands: the phase step a window tied at the won flip leaves in the ring |
| `late_advance_ps`, `late_advance_pct`, `late_margin_pct` | lead of the reference over the won flip where `late` falls, least of the bands; as a share of that band's period; and W of each band less its threshold, least of the bands |
| `early_lag_ps`, `early_margin_pct` | lag of the reference behind the won flip where `early` rises, least of the bands; the hold-off stretch of each band less it, in % of T, least of the bands |
| `detector_offset_ps` | reference timing where the detector's net pulse crosses zero less that of the won flip, worst of the bands |
| `alpha_min` | the move of the window cycle's n0 edge from 30 ps before to 30 ps after the won flip, over the 60 ps the reference moves, least of the bands |

Every flip is the midpoint of the two race points around it, and the detector's balance is interpolated between the two points around its zero. A figure whose flip the race does not bracket at some band is not printed, so its row fails as unmeasured, and the log says which band lacked it. The bench exits with status 1 and a message when ngspice fails, an output file or edge is missing, or a window does not open where the counter should open it. When `won` does not fall over a band's coarse race, or a band's race gives no won flip, it leaves every race figure unprinted and keeps the others.

## Results of the takeover

Each column is a run of `signoff sim signoff/ledam.toml window --corner CORNER -j 1 --out RUNDIR`. Runs w6 (tt) and w7 (ss_hot) are on the takeover mux and the ring as it stood before the ring was rebuilt for speed (commit df0251b's bench on the cells of 775d9e7); runs w9, w10 and w11 are on the merge with the faster ring (commit 7d6ccc4 and the bench of df0251b). An ff_cold run on the old ring (w8) was stopped when the merge came.

| Figure | tt, old ring (w6) | ss_hot, old ring (w7) | tt, faster ring (w9) | ss_hot (w10) | ff_cold (w11) | Limit |
|---|---|---|---|---|---|---|
| band 0 and band 15 at vmid (MHz) | 760, 377 | 590, 268 | 1149, 337 | 966, 254 | 1408, 463 | |
| target bands (N = 6, 7, 8) | 4, 1, 0 | 0, 0, 0 | 6, 4, 3 | 3, 2, 1 | 10, 7, 6 | |
| W, least and largest (%) | 1.36 (band 15), 5.00 | 0.36 (band 15), 4.66 | -11.6, -1.5 | -12.0, -0.7 | -11.4, -1.8 | 2 to 6 |
| W with acq, least (%) | 7.14 | 6.78 | 0.03 | 0.17 | -0.17 | at least 8 |
| hold-off stretch, largest (%) | 20.3 | 19.4 | 21.5 | 19.2 (6.2 ps in band 0) | 19.1 | at most 25 |
| natural shift before n0's fall (ps) | -1.08 | -0.69 | +0.30 | +0.42 | -0.30 | |
| reference kick (ps) | 0.15 | 0.24 | 0.03 | 5.33 | 0.05 | at most 1 |
| nf against the natural edge in the window (ps) | -6.1 | -10.1 | -9.3 | -14.3 | -7.9 | |
| won flip: reference against the natural n0 edge (ps) | -119.0 to -127.5 | -199.6, -246.1 | not measured | not measured | not measured | |
| won tie: next fb edge at the flip (ps) | +0.4, -4.7, -8.9, -25.5 (bands 0, 1, 4, 15) | -23.3, -100.5 (bands 0, 15) | not measured | not measured | not measured | within 3 |
| natural shift row (ps) | 25.5 | 100.5 | not measured | not measured | not measured | at most 1 |
| late threshold (ps) | late never rises | late never rises | not measured | not measured | not measured | at least 18 |
| early threshold, least (ps) | 12.0 | 12.1 | not measured | not measured | not measured | at least 18 |
| early inside, least (%) | 16.8 | 15.5 | not measured | not measured | not measured | at least 0 |
| detector offset, worst (ps) | +1.26 | -28.3 (band 15; -16.0 in band 0) | not measured | not measured | not measured | within 18 |
| detector gain in the ring, per ps of reference (bands) | 0.66 to 0.81 | 0.83, 1.15 | | | | |
| alpha over ±30 ps, least | 1.011 | 0.909 | not measured | not measured | not measured | at least 0.9 |
| run time (s) | 422 | 275 | not printed | 206 | 232 | 600 |

On the old ring the reference takes over n0: n0 moves by 0.91 to 1.03 ps per ps of reference timing about the won flip, the window cycle without a reference is 17% to 20% of T longer, and the detector balances within 1.3 ps of the won flip at tt in every band, with trim code 7. What misses has two causes. W falls with the band, since the p1 replica's timing and the buffer in front of the window devices do not scale with the band as the natural edge does, so band 15 has 1.36% at tt and 0.36% at ss_hot, and the `acq` window, opened by `pa` against a pull-up that is not yet cut, reaches only 6.8% to 7.5% in the fast bands. The reference's n0 edge is steeper than the natural one: the senses trip on it 30 to 60 ps ahead of its half-supply point, so `won` falls with n0 28 to 71 ps after its natural edge, `late` can never fire inside W, and `early` fires 12 ps after the won flip; and the first stage answers the steep edge early too, so the next fb edge sits within 9 ps of its place at the won flip in bands 0 to 4 at tt but 25 ps off in band 15 and 23 to 100 ps off at ss_hot (note on the sense slope).

On the faster ring the window opens after the natural edge in every band (W of -0.7% to -12%), because the new stages pull n0 down in 77 to 170 ps from fb while the mux's reference branch and the p1 buffer keep their old sizes, so the reference never advances n0, `won` never rises, and no race figure is measured. At ss_hot in bands 0 and 1 the hold-off holds for only 6 and 64 ps and the kick grows to 5.3 ps, which points at `en`, which follows `ck` by about 320 ps there, reaching the hold-off gate after fb has risen.

### Scratch probes

These ran in scratch copies of the tree with one change to ring_mux each (made by a scratch script that edits the committed schematic, not kept), through scratch benches that call the window bench's functions: `probe` (one band, quiet, held-high and single-edge runs), `qprobe` (the quiet run with extra nodes) and `wprobe` (band 0's windows deck and ten single-edge runs). Each is `signoff sim signoff/ledam.toml PROBE --corner tt -j 1 --out RUNDIR` in its copy. The old ring unless marked.

| Run | Change | Result |
|---|---|---|
| p1 | first takeover mux: hold-off over the fb devices from nf's senses, nf with the mux's stacks unstarved, detector edges through three inverters | band 0 at 688 MHz; nf 47 ps after n0; stretch 445 ps; n0d 330 ps after n0 |
| p2 | no detector copy on fb, a ring_stage copy on nf | 778 MHz; nf still 37 ps after n0 (note on nf's starving) |
| p3 | nf copies the header and starving | nf -3 ps from n0, -0.02 ps from the natural edge in the window; stretch 337 ps |
| v4a to v4c, v5a to v5c | window and reference devices 2 or 3 times, p1 timing capacitor 50, 25 or 10 fF | W -1.1% to 6.7%; n0 followed the reference at 0.8 to 0.9 ps per ps (note on the slow p1) |
| tA, tB | the window bench's first run on the stage copy of nf against the old input copy | nf -0.16 ps against +6.84 ps from the natural edge |
| h1, h2 | hold-off gate NAND on nf itself, with and without two inverters | stretch 218 and 268 ps |
| w1 to w5 | the window bench on v5a-like cells while its race was rebuilt | many-window races drifted out of the takeover (note on the race) |
| m2a, m3a, m3b | reference devices as the fb devices with their own tail; p1 buffered or not | W -5.5% to 2.6%; next fb edge 26 to 28 ps early at the tie |
| m4a to m4c | hold-off under the fb devices; cut as a third gate input | with the cut the hold-off never switched; without it the stretch held and the step fell to 12 to 16 ps (notes on the hold-off) |
| m5a, m6a to m6c, m7a, m7b, m10, m11 | AOI hold-off gate with refg, p1 buffers of several skews, a separate acq branch, no resets | step +0.5 to +3 ps at the tie with balanced buffers, but W of -0.1% to 1.2%; skewed buffers slowed the ring and moved the next edges by 40 to 160 ps (note on the buffer's fall) |
| m8a | window replica 1.6 times wider | ring slower, W 0.89% |
| m9a, m9b | strong reference branch, AOI, hold-off under fb, with p1 direct or buffered | with the buffer W 4.6% and alpha 0.9 to 1.0 about the tie; senses read the steep edge 45 ps early (note on the sense slope); taken into the bench runs w6 and w7 |
| mg1 | faster ring: reference and window devices doubled, acq reference 12 µm, p1 timing capacitor removed | band 3: W -1.36%, the best of the faster ring, not taken |

## The window from the replica itself, on the faster ring

On the faster ring the p1s buffer and the `ce` gate in front of `refg` were fixed delays that the faster stages no longer covered, so the window opened after the natural edge. The mux now drives its window devices from `p1` directly, `refg` is NOR(NAND(`ref`, `en`), `n1`), and `acq` enables a third pull-up leg on the `p1` replica instead of a second window device (notes on the window's buffer delay, the swallowed edge, the reference kick and the sampler clock).

Before the change, run tb-w1 (`signoff sim signoff/ledam.toml window --corner tt -j 1 --out RUNDIR` on commit 8a1364c) gave W of -13.0% to -1.4% and W with `acq` of 1.5% at tt, with a hold-off stretch of 21.9%, and the ring bench at ss_hot (run tb-ring0-ss) gave 910.8 MHz in band 0 at vmid.

### Scratch variants

Each variant is a copy of the netlists with one change or a few, made by a scratch script that edits the netlist text (not kept), and run by scratch scripts that call the bench's own functions with the corner's signoff header: `probe VARIANT CORNER` (the windows deck, with internal node timing) or `full VARIANT CORNER` (the whole bench's `main`). W and W with `acq` are least and largest over the bench's bands unless one band is named.

| Variant | Change | Result |
|---|---|---|
| a1 | window devices and nf's copy on `p1`, p1s buffer and the 25 fF `p1` capacitor removed | tt: W -0.41% (band 0) to 3.96%, `acq` 3.04% in band 0, stretch 25.02% in band 0 |
| a2 | as a1, nf's window copy gated on | the hold-off never engaged, since nf's reset device held nf low while `n1` was high |
| a4 | as a1, nf's window copy held on and its reset held off | tt: W 0.26% (band 0) to 4.50%, `refg` rose 157 ps after `n1` fell in band 0 |
| a5 | as a4, `refg` from `ref` and `en` only | tt: W 5.42% in band 0, `acq` 11.45%; in band 15 the `acq` window swallowed an `fb` edge |
| a6, a7 | as a5, `pa` and its devices removed, `acq` as a replica leg of 3 and 6 µm | tt: W 4.53% to 5.92%, `acq` 8.77% (a6) and 10.45% (a7) in band 0; band 0 at 1340 MHz |
| a7 | the same at ss_hot and ff_cold | W 4.69% to 6.72% and 4.88% to 5.65%, so the window was moved later |
| a8, a9, b1, b2 | a7 with a `p1` MIM of 2.2, 3.0, 1.4 and 1.7 µm | ss_hot: W 2.71% to 3.75%, 0.32% to 3.05%, 4.26% to 5.05%, 3.76% to 4.40% |
| b2 | the same at ff_cold, and the whole bench at tt | ff_cold W 4.20% to 4.44%; tt W 3.84% to 4.11%, `acq` 9.51%, kick 42.9 ps, `won` high at every coarse lead in band 0 |
| c1, c2 | b2 with `cut` gating `refg` in a NAND3, and c1 with nf's window copy held off | kick 9.6 and 1.6 ps, W 1.43% and 0.93% in band 0, nf +9.2 and +17.8 ps from `n0` |
| d1, d2 | b2 with the sampler clock at 1.5 µm, the replica's fast fall at 3 and 6 µm and nf1's MIM at 5.4 µm | nf +0.9 and -2.4 ps from `n0`, kick 2.9 and 5.1 ps, W 3.21% to 3.78% and 2.56% to 3.51% |
| d3 | d1 with `refg` as NOR(NAND(`ref`, `en`), `n1`), `n1`'s pfet next to `refg` | kick 7.9 ps, a phase step and a slow frequency drift after each reference edge; the whole race ran |
| d4 | d3 with `n1`'s pfet at the rail and a 1 µm nfet holding the node between the pfets low | kick 0.47 ps, W 3.11% to 3.83%, `acq` 7.36% in band 0 |
| d5 | d4 with the NOR's pfets at 16 µm and the replica leg at 8 µm | tt: W 3.28% to 3.85%, `acq` 9.10% to 13.70%; ss_hot: W 3.46% to 3.85%, `acq` 10.08% to 14.81%; taken into the cells |
| e1, e2 | d4 with the samplers and the detector's edges sensed on `n1` and on nf1, nf's copy of the first stage, and e2 also clocking the samplers on `en` alone | nf1 ran 44 ps ahead of `n1` in band 3, since its MIM stands for less load than `n1` carries, and `won` flipped with the next `fb` edge -5.8, +34.6 and +91.3 ps from its place in bands 0, 3 and 15 at tt; not taken |
| f1, f2 | d5 with the reference branch copied from the `fb` branch (window devices 1.5 and 3 µm at 0.3 µm over reference devices as the hold-off devices, the second over a `vctrl` tail), no `p1` MIM; f2 also with a replica of 0.6 and a bank of 1.96 µm | tt: W -5.6% to -3.0% (f1) and -0.5% to 2.8% (f2), with `acq` 3.8% and 4.2% in band 0; band 0 fell from 1257 to 1200 MHz; not taken |

The e variants tested whether racing the edges after the first stage, whose shape no longer depends on which branch pulled `n0`, puts the `won` flip at the tie. It does not by itself: the ring's next edge also depends on how low `n0` went, and nf1's load would need its own trim. The f variants tested whether matched branches give the reference's `n0` edge the natural edge's slope. They need the replica to lead `fb` by W, about half a stage delay, which a 0.6 replica did not reach and which costs the fastest band speed, so they were left after two variants.

### Bench runs

Each column is `signoff sim signoff/ledam.toml window --corner CORNER -j 1 --out RUNDIR` on the cells of this section. Run tc-w1 (tt, commit 4e54e7d) and run tc-w4 (ff_cold, eight fine race points) were stopped by the 10-minute limit in the fine race while the machine was loaded, and run tc-w5 (ff_cold, eight fine points) left alpha unmeasured in band 0, whose flip lay 39 ps from the coarse centre. The columns below use ten fine points and the detector window of four inverters: tc-w2 (tt) and tc-w3 (ss_hot) on commit 70270da, tc-w6 (ff_cold) on the limit of 15 minutes.

| Figure | tt (tc-w2) | ss_hot (tc-w3) | ff_cold (tc-w6) | Limit |
|---|---|---|---|---|
| band 0 and band 15 at vmid (MHz) | 1260, 345 | 1036, 260 | 1575, 478 | |
| target bands (N = 6, 7, 8) | 6, 5, 3 | 4, 2, 2 | 11, 8, 6 | |
| W, least and largest (%) | 3.18, 3.84 | 3.17, 3.76 | 3.44, 4.14 | 2 to 6 |
| W with acq, least (%) | 8.36 | 9.40 | 8.09 | at least 8 |
| hold-off stretch, largest (%) | 23.30 | 23.08 | 20.33 | at most 25 |
| natural shift before n0's fall (ps) | +0.35 | +0.98 | -0.36 | |
| reference kick (ps) | 0.873 | 0.630 | 0.554 | at most 1 |
| nf against the natural edge in the window (ps) | -2.31 | +7.31 | -4.60 | |
| raced bands | 0, 3, 5, 6, 15 | 0, 2, 4, 15 | 0, 6, 8, 11, 15 | |
| won flip: reference against the natural n0 edge (ps) | -67.7, -66.2, -53.6, -53.4, -63.8 | -89.4, -109.2, -111.0, -179.8 | -46.0, -31.8, -33.4, -32.0, -33.4 | |
| n0 against its natural edge at the won flip (ps) | +27.6, +46.7, +65.3, +71.2, +104.0 | +36.8, +42.0, +57.0, +88.1 | +22.5, +55.6, +60.8, +70.8, +82.0 | |
| won tie: next fb edge at the flip (ps) | -5.86, +7.96, +13.25, +11.36, -25.25 | +11.15, +20.01, +28.54, -27.58 | -2.78, +9.87, +1.04, -5.72, -15.75 | within 3 |
| late threshold | late never rises | late never rises | late never rises | at least 18 |
| early threshold (ps) | 37.0, 37.0, none, 25.5, none | 34.8, 46.0, 46.0, 71.1 | 34.7, 34.0, 34.0, 34.0, 46.0 | at least 18 |
| early inside, least (%) | not printed | 12.76 | 10.68 | at least 0 |
| detector offset from the won flip (ps) | -23.74, -16.36, -0.45, +4.22, +18.66 | -26.57, -24.95, -9.44, +26.40 | -13.40, +4.71, +5.92, +11.18, +14.88 | within the late threshold |
| detector gain per ps of reference | 0.56 to 0.67 | 0.66 to 0.70 | 0.63 to 0.67 | |
| alpha over ±30 ps, least | 0.833 | 0.767 | 0.829 | at least 0.9 |
| run time (s) | 484 | 480 | 558 | |

W, W with `acq`, the hold-off stretch and the kick are met at the three corners. At the `won` flip `n0` already falls 22 to 104 ps after its natural edge at half supply, while the ring's next edge lies within 28 ps of its place. The reference's steep edge is answered early by the senses and by the first stage alike, but not by the same amount, so `won` misses the tie by up to 28 ps and `late`, which needs `n0` ahead of nf's early sense, never fires inside W. The detector's net pulse, read over two periods after the window here and to the end of the run in the loop bench, balances up to 27 ps from the flip. Thirty ps after the flip the hold-off is ending, so the share falls to 0.77 to 0.83.

## Results with the late mutex

`late` now comes from a second NAND mutex like `won`'s. It races `n0s`, the sense of n0 that `won` uses, against nfh, a second sense of nf whose lvt pfet (1.6/0.35 µm over a 0.42/0.15 µm nfet) switches about 0.12 V above half supply, so nfh rises earlier on nf's falling ramp by a time that follows the ramp. b2 stays high when n0 led that early edge, and the `won` clock (`p1` and `en`) samples it at the end of the window, so `late` is held until the next window like `won`. The old late clock (a NAND of `n0s` and `en` with 8 fF) and its inverter are gone. Nothing new loads n0, n1, fb, `p1` or `ck`, so the ring bench was not rerun. The new gates on nf are offset by cutting the nf trim from 4 fF to 0.8 fF, and nfb carries a dummy NAND held as the late mutex holds its `n0s` input while nf leads, so `n0s` and nfb keep equal loads.

Each column is one run of `signoff sim signoff/ledam.toml window --corner CORNER -j 1 --out RUN`, with the bench that refines the late fall (commit a5c2480). The runs before the change (L1 to L3) used the cells of e2a2f1f, the runs after it (L4 to L6) those of 9d2e532. Run folders were kept outside the work tree.

| Figure | tt before (L1) | tt after (L4) | ss_hot before (L2) | ss_hot after (L5) | ff_cold before (L3) | ff_cold after (L6) | Limit |
|---|---|---|---|---|---|---|---|
| `w_narrow_min_pct` | 3.364 | 3.364 | 2.484 | 2.484 | 4.755 | 4.755 | at least 2 |
| `w_narrow_max_pct` | 4.172 | 4.172 | 2.953 | 2.954 | 5.860 | 5.863 | at most 6 |
| `w_acq_min_pct` | 11.414 | 11.465 | 10.231 | 10.271 | 13.293 | 13.339 | at least 8 |
| `won_tie_ps` | -0.06 | +0.10 | -0.09 | +0.01 | +0.10 | +0.11 | within 3 |
| `ref_kick_ps` | 0.069 | 0.037 | 0.047 | 0.050 | 0.074 | 0.073 | at most 1 |
| `natural_shift_ps` | 0.156 | 0.046 | 0.069 | 0.070 | 0.097 | 0.088 | at most 1 |
| `nf_offset_ps` | -11.56 | -11.97 | -13.34 | -13.53 | -4.39 | -4.60 | |
| skew where `won` falls (ps) | -83.3 | -70.0 | -116.7 | -110.0 | -16.7 | -43.3 | |
| `late_advance_ps` | 19.8 | 22.2 | not reached: low at every skew up to 38.6 ps | 30.8 | 1.4 | 27.5 | at least 18 (aim) |
| `late_advance_pct` | 1.569 | 1.767 | | 1.898 | 0.109 | 2.222 | |
| `late_margin_pct` | 2.602 | 2.404 | | 1.056 | 5.415 | 3.303 | above 0 (aim) |
| race band period (ps) | 1259.1 | 1259.1 | | 1620.8 | 1239.6 | 1239.5 | |
| run time (s) | 282 | 268 | 306 | 313 | 299 | 295 | |

Every row of the bench is met at every corner before and after. The threshold is now 1.8% to 2.2% of T in the race's band, at least 22 ps and at least 1.06% of T inside that band's W. Against the least W of the bench it leaves 1.60% at tt, 0.59% at ss_hot and 2.53% at ff_cold. The refined race puts the old ff_cold threshold at 1.4 ps, where the coarse race had given 5.5 ps. `won` now falls 7 to 27 ps of skew away from where it fell before, always where the reference no longer moves n0, so `won_tie_ps` stays within 0.11 ps.

The bench runs the race only in the 800 MHz band at vmid. Scratch races at the other ends of the range (table below, same cells) give:

| Corner and band | T (ps) | W at N = 6 (%) | nf after n0 (ps) | `late` falls at (ps of advance) | share of T (%) |
|---|---|---|---|---|---|
| tt, band 5 (600 MHz) | 1699 | 3.83 | +1.6 | 21.9 to 25.6 | 1.3 to 1.5 |
| ss_hot, band 0 at vctrl 1.2 V (800 MHz) | 1256 | 2.18 | -13.5 | 24.5 to 24.8 | 1.95 to 1.97 |
| ff_cold, band 12 (600 MHz) | 1699 | 4.92 | +10.6 | 24.7 to 28.9 | 1.5 to 1.7 |
| tt, band 15 (389 MHz) | 2588 | 3.36 | +29.5 | 15.1 to 19.0 | 0.6 to 0.7 |

Over 600 to 800 MHz the threshold stays between 22 and 31 ps and inside W at every corner. The tightest point is ss_hot at 800 MHz, where vctrl has to be about 1.2 V: there W itself is 2.18% of T (27 ps), below the 2.48% that the bench measures at vmid, and `late` falls 2.5 ps inside it. The share of T does not hold across bands, because nf's offset against n0 grows with the period (-10 ps at 800 MHz, +2 ps at 600 MHz and +30 ps in band 15 at tt, the same with the old cells), and that offset shifts both samplers. In band 15, below the loop's range, `won` no longer falls at all and `late` falls at about 17 ps.

## Results with the detector's input buffer on fb

The same mux, with the stand-in for the detector changed to the load of `pdin`: its fixed copy of the mux's four fb devices wired as an inverter, its first inverter on `fb` (0.75/1.5 µm) and the first inverter of its reference chain on `ref`, in place of the copy of the mux's reference devices. Each corner is a run of benches/window/window.py with the corner's signoff header (commit cff029a).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| band 0 and band 15 at vmid (MHz) | 797, 389 | 618, 277 | 997, 539 | |
| W narrow, least and largest (%) | 3.36, 4.17 | 2.48, 2.95 | 4.75, 5.86 | 2 to 6 |
| W with acq, least (%) | 11.41 | 10.23 | 13.29 | at least 8 |
| natural shift (ps) | 0.156 | 0.069 | 0.097 | within 1 |
| reference kick (ps) | 0.069 | 0.047 | 0.074 | within 1 |
| nf after n0 (ps) | -11.56 | -13.34 | -4.39 | |
| `won_tie_ps` | -0.06 | -0.09 | +0.10 | within 3 |
| `late_advance_ps` | 20.7 | not reached (low at every skew up to 38.6 ps of advance) | 5.5 | |
| run time (s) | 235 | 273 | 240 | 300 aimed |

Every row is met at every corner. A first run at tt with only the buffer's inverter on `fb` (no fixed copy) ran the ring at 919 MHz at band 0 and gave W of 1.45% to 2.20% and 6.18% with `acq`, because the window replica and the nf trim were set for the heavier `fb`. The fixed copy keeps that load.

## Results with one detector copy on fb

The mux with the reference gated by `en` inside the mux and `late` clocked from n0 (the commit after ce49c68), each corner a run of benches/window/window.py with the corner's signoff header while other benches shared the machine. The whole `signoff run` that follows repeats them.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| band 0 and band 15 at vmid (MHz) | 803, 391 | 623, 278 | 1005, 541 | |
| target bands (N = 6, N = 8) | 5, 0 | 0, 0 | 12, 4 | |
| W, band 0 at N = 6 (%) | 3.98 | 2.80 | 5.64 | 2 to 6 |
| W, band 15 at N = 8 (%) | 3.28 | 2.42 | 4.65 | 2 to 6 |
| W, 600 MHz band at N = 6 (%) | 3.70 | 2.80 | 4.80 | 2 to 6 |
| W, 800 MHz band at N = 8 (%) | 3.99 | 2.81 | 5.36 | 2 to 6 |
| W with acq, least (%) | 11.04 | 9.96 | 12.91 | at least 8 |
| natural shift (ps) | -0.118 | -0.092 | +0.073 | within 1 |
| reference kick (ps) | -0.046 | -0.056 | -0.070 | within 1 |
| nf after n0 (ps) | -10.45 | -11.92 | -3.78 | |
| reference at the mux where `won` falls, against the natural n0 edge (ps) | -83.3 | -110.0 | -23.3 | |
| n0's advance where `won` falls (`won_tie_ps`) | -0.06 | +0.02 | +0.10 | within 3 |
| n0's advance where `late` falls (`late_advance_ps`) | 19.8 | not reached: low at every skew up to 36.6 ps of advance | 5.3 | |
| run time (s) | 262 | 312 | 271 | 300 aimed |

Every row is met at every corner. The reference stops moving n0 about 80 to 110 ps before the natural edge at tt and ss_hot, since it passes the reference buffer, the `refg` gate and the reference device before it pulls n0, and `won` falls where that advance reaches zero: a reference that only speeds the lower half of n0's fall still sets it, which the 50% crossing does not show. nf leads n0 by 4 to 12 ps so that, with no reference, the fb copy always wins the latch.

`late` is now clocked by n0's sense and `en` through a NAND with 8 fF on its output, and samples whether nf is still high. Its threshold is a fixed delay, so it sits at 19.8 ps of advance at tt, 5.3 ps at ff_cold, and beyond the largest advance the window allows at ss_hot. A threshold that follows the period is still needed, and `late` stays an open item. The first try, with the reference-only copy nr as the clock, stayed low at every skew at tt, high at every skew at ss_hot and rose only after the reference stopped moving n0 at ff_cold (commit ce49c68); the new clock with no capacitor or 3 fF fired with no reference at all (tt, scratch batch L).

## Results of the capture-free mux with the pass-gate enable

Final cells, `signoff sim signoff/ledam.toml window --corner CORNER`. Every corner stops in the race, so signoff records none of the rows; the figures below are those the bench printed to its log before it stopped.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| band 0 and band 15 at vmid (MHz) | 810, 393 | 627, 280 | 1019, 546 | |
| target bands (N = 6, N = 8) | 5, 0 | 1, 0 | 12, 5 | |
| W, band 0 at N = 6 (%) | 5.05 | 4.26 | 5.97 | 2 to 6 |
| W, band 15 at N = 8 (%) | 3.16 | 2.51 | 4.24 | 2 to 6 |
| W, 600 MHz band at N = 6 (%) | 3.93 | 3.89 | 4.43 | 2 to 6 |
| W, 800 MHz band at N = 8 (%) | 5.06 | 4.26 | 5.12 | 2 to 6 |
| W with acq, least (%) | 8.85 | 7.89 | 9.93 | at least 8 |
| natural shift (ps) | -1.307 | -0.951 | -1.484 | within 1 |
| reference kick (ps) | -0.474 | -0.795 | -0.127 | within 1 |
| reference buffer delay (ps) | 267.8 | not reached | 214.5 | |
| reference to nr, fb to n0 (ps) | 265.8, 197.3 | not reached | 285.9, 200.7 | |
| nf after n0 (ps) | -12.76 | not reached | -4.51 | |
| won flip against the tie | no flip: low at every skew from -32 to +20 ps | nr never fell in the coarse race | no flip: low at every skew from -32 to +20 ps | within 3 ps |
| run time (s) | 323 | 278 | 322 | 300 |

W lies within 2% to 6% of T at every band, ratio and corner, and W with acq is at least 8% except in band 0 at ss_hot (7.89%), the band that reaches 627 MHz at vmid there. The natural shift is -1.3 ps at tt and -1.5 ps at ff_cold, just outside 1 ps, and -0.95 ps at ss_hot; the kick stays below 1 ps at every corner. `won` fails at every corner for the reason in the note on the weak reference branch, and so the bench exits with status 1. The tt and ff_cold runs took 323 and 322 s, over the 5 minutes allowed; an 8 ps step and seven fine skews would bring them under.

## Runs

All runs are `signoff sim signoff/ledam.toml window --corner CORNER`, with the select counter that has the `en` output (commit 20fdd4e) once it existed.

| # | Design | Result |
|---|---|---|
| 1 | first mux with the dummy replica, tt | stopped: "normal period: 2 cycles away from the windows", 301 s; from its files W was 8.4% to 9.9% and the natural shift followed the start-up drift of the period (see the note on settling) |
| 2 | replica through pass gates, window devices 1/2 µm, tt | stopped at the coarse race (the reference buffer's 267 ps was not yet allowed for); W 3.02% to 5.16%, with acq 9.94% to 11.16%, natural shift -4.95 ps (fit error, see the note on settling), kick -3.22 ps (see the note on the window node), 208 s |
| 3 | resets on the window nodes, 0.6/1.2 µm | stopped at the fine race (won never changed); W 2.96% to 4.90%, with acq 9.91% to 11.33%, natural shift +0.515 ps, kick -0.321 ps, 293 s |
| 4 | 1.2/2.4 µm, replica at 0.45 | stopped at the fine race; W 2.59% to 5.19%, with acq 11.34% to 12.83%, natural shift +0.528 ps, kick -0.434 ps, 331 s; p1 peaked at 1.46 V and nr never crossed half supply (see the note on the replica precharge) |
| 5 | 0.8/1.6 µm at L 0.3, replica at 0.9 | stopped at the coarse race: nr did not fall; W 3.85% to 4.75%, with acq 9.34% to 10.34%, natural shift +1.014 ps, kick -0.484 ps, 214 s |
| 6 | 1/2 µm at L 0.15, replica at 0.7 | stopped at the fine race; W 4.93% to 6.76%, with acq 10.52% to 11.66%, natural shift +0.545 ps, kick -0.397 ps, nf after n0 +96.4 ps, 275 s |
| 7 | replica at 0.55 | stopped at the fine race; W 3.40% to 5.25%, with acq 7.91% to 11.86%, natural shift -1.233 ps, kick -0.180 ps, nf after n0 +93.6 ps, 303 s |
| 8 | three-inverter cut chain, nf window on p1i | stopped at the fine race; band 0 fell to 624 MHz at vmid (the slow restore of the cut chain), W 2.87% to 3.84%, with acq 7.04% to 12.18%, natural shift -1.967 ps, kick +0.142 ps, nf after n0 +0.73 ps, 326 s |
| 9 | single cut inverter, acq devices 1/2 µm, tt | stopped at the fine race, whose skews crept from +29 to +308 ps as each win advanced the ring under the next pulse; W 3.19% to 5.18%, with acq 8.51% to 12.71%, natural shift -1.251 ps, kick -0.374 ps, nf after n0 -12.32 ps, 279 s |
| 10 | as 9, ss_hot | stopped at the fine race the same way; band 0 at vmid 632 MHz, W 2.54% to 4.37%, with acq 7.53% to 12.76%, natural shift +0.777 ps, kick -0.657 ps, reference buffer 342 ps, nf after n0 -16.65 ps, 355 s |
| 11 | as 9, ff_cold, races on fresh starts | stopped at the fine race: won low at every skew (see the note on the weak reference branch); W 4.28% to 6.08%, with acq 9.52% to 12.81%, natural shift -1.254 ps, kick -0.056 ps, nf after n0 -4.25 ps, 308 s |
| 12 to 14 | final cells (acq devices 1.6/3.2 µm), tt, ss_hot, ff_cold | the Results table above |

## Exploration runs

These used scratch scripts in build/dev (not kept), each a plain ngspice run of the ring with selcnt at tt, band 0 unless noted.

| # | What was run | What it showed |
|---|---|---|
| 1 | enabled-cut mux, old selcnt's `win` as `en`, reference low | n0 fell 146 ps after fb in the window cycle against 165 ps in the others (see the note on the pull-up cut) |
| 2 | cut in every cycle, reference held high against low | every natural fall moved from 193 to 176 ps (see the note on the reference source node) |
| 3 | as 2 with its own source nodes | the reference level no longer moved the closed-window edges; the window cycle's natural fall was 9 ps early (see the note on the window charge) |
| 4 | dummy replica at 1.37, then at 0.5 and 0.3 | period 1362 ps with the full dummy against 1265 and 1202 ps; n1 fell 6 to 12 ps late in the window cycle and the next (see the note on the replica enable) |
| 5 | pass-gate replica, `en` from a PWL 150 ps after fb fell, selcnt's `en` unused | period deviations at the windows within 0.5 ps; with selcnt's `en`, 449 ps after fb fell, about 2.5 ps (see the note on the counter's enable) |
| 6 | ck from n1 through two inverters | the window cycle's edges within about 1 ps of the others |
| 7 | nr and nf probes, band 1 | nr's precharge let go after the reference pulled, and nf's pull-up hung its inner node on nf (see the note on the replica precharge) |
| 8 | 3 ps and 6 ps steps | W 5.332% and 5.329%, natural shift -6.61 and -6.64 ps (the fit error of the time), 75 s and 44 s |

## Rebuild of the window enable

The capture-free mux above missed the natural shift, W with `acq` at ss_hot and every `won` race. The runs below each built a copy of the ring netlists with one change (scratch scripts, not kept) and ran benches/window/window.py on it with the corner's signoff header, several variants at a time, one ngspice thread each. Figures are W narrow, W with `acq`, natural shift, reference kick and nf after n0; 1x means the window and reference devices of 1/2 µm.

| Batch | Variants | Result at tt unless noted |
|---|---|---|
| 1 | window and reference devices 1.5x, 2x, 3x; replica 0.55, 0.7, 0.85 | W grew with both (to 8.3%), the natural shift grew to 1.5 to 2.1 ps, nf stayed 7 to 12 ps before n0, and nr stayed 3 to 57 ps after the natural edge at every skew: no `won` flip |
| 2 | 2x to 4x with replica 0.35 to 0.55, p1 load 25 fF | p1 no longer crossed half supply in band 15, so the bench found no windows |
| Quiet runs t0 to t13 | one change each against the base, quiet and `inj_en`-low runs only (60 s) | nr's window devices on p1 moved the window cycle by 1 ps; the ckw inverter did not matter; the replica rose 9 ps earlier whenever `en` was high, whichever pass gate it drove; selcnt's `p2` load moved the window cycle by 0.5 to 1 ps; resets on n1 instead of `p2` slowed the ring 1.3% (see the note on the pass gates) |
| N | reference gated by `en` (`refg`), p1 straight from the replica, no dummy branch, with and without resets, 1x and 2x, replica 0.45 | natural shift 0.18 to 0.20 ps without resets, 1.8 to 2.2 ps with resets on `p2`; band 0 at 813 to 830 MHz against 810; W 3.5% to 10.7%; kick 7 to 11 ps without resets |
| K | N without the reference starving node, p1 load 0 to 20 fF, 0.6x and 0.7x | kick still 4.6 to 8 ps (see the note on the reference kick); W 4.1% to 11.4% |
| M | K with resets on n1, p1 load 20 to 40 fF | kick 2.9 to 6.4 ps, natural shift 0.06 to 0.14 ps, W 3.2% to 7.6% |
| P | `refg` also gated by `cut`; won from n0 (first n0 sense); tt, ss_hot | kick 0.49 to 0.59 ps; W 2.8% to 4.0% but W with `acq` 4.5% to 5.3%; the first race definition never bracketed the flip |
| Q | `refg` opened by `cut` or `pa`; nf trim 5 and 8 fF; three corners | W 2.47% to 4.83%, with `acq` 4.1% to 6.5%; nf after n0 -5.8 to +4.8 ps; `won` high at every skew (its first n0 sense tripped low, 37 ps from nf's) |
| R | `pa` as NOR(n1, enab) at 3 µm; matched sense inverters; three corners | with `acq` 5.8% (ss_hot) to 8.6%; `won` now falls, between -20 and +20 ps of skew at tt and -100 to -60 ps at ss_hot, but stays high at ff_cold, where nf lagged n0 by 2 to 5 ps |
| S | nf pull-up mirrored with `fbd` next to nf; `pa` NOR at 6 µm | nf 58 to 101 ps after n0, so dropped; W with `acq` 7.8% to 11.2%, W down to 1.99% at ss_hot |
| T | faster `refg` gate (ce on top, 3/2.5 µm, 3/6 µm inverter), with `ce` an early inverter of n1 or `cut` | with `cut`: W 2.70% to 4.99%, with `acq` 7.81% at ss_hot; with `ce`: W 2.98% to 6.00%, with `acq` 8.55% to 13.8%, kick 0.05 to 0.09 ps |
| U | T with `ce`, p1 load 50 fF (U0) or 55 fF with a 3 µm `pa` NOR (U1); three corners | U0: W 2.66% to 5.06%, with `acq` 10.3% to 13.9%, natural shift at most 0.12 ps, kick at most 0.1 ps, nf after n0 +0.5 ps at ff_cold. U1: with `acq` 8.73% at ss_hot. U0 was taken |

The ff_cold runs of batch P first failed in ngspice's model check (u0 not positive in the reference buffer's devices), because the scratch runs lacked signoff's .spiceinit (`ngbehavior=hsa`); the later batches wrote it into each run folder.

## With the KLU solver

The bench's deck now solves with KLU. Runs of `signoff sim signoff/ledam.toml window --corner C -j 1 --out /work/dev/runs/winX` on commit 3734940 (winA tt, winB ss_hot, winC ff_cold) gave the figures of the buffered-detector table at ss_hot and ff_cold to every printed digit. At tt the reference kick read 0.065 ps (0.069 before), the natural shift 0.088 ps (0.156) and `late_advance_ps` 6.6 (20.7), with W, the `acq` window and `won_tie_ps` unchanged. The tt bench took 192 s against 241 s before. `late` moving by 14 ps on a change of solver shows again that its fixed-delay threshold sits on a slow ramp (see `late` in the open items).

## Late mutex runs

The bench runs L1 to L6 are those of the results with the late mutex. The others used scratch scripts outside the work tree (not kept), one ngspice thread each, at most two at a time. The DC sweeps are `ngspice -b` decks of candidate sense inverters at each corner's signoff header, giving the switching point against that of the 0.6/1.5 µm nf sense. Each scratch race is `python race.py CORNER NAME --set ...`, which patches the ring_mux netlist of L1 (the old cells, unless marked as such) with the late mutex, sets signoff's header, supply and netlist variables, and runs the bench's race quiet run and then one run for each listed skew through the functions of benches/window/window.py, in the 800 MHz band at vmid unless a band is named. `wp` is the lvt pfet of the high sense (µm) and `trim` the nf trim (fF).

| Run | Command or variant | Result |
|---|---|---|
| L1 | `signoff sim signoff/ledam.toml window --corner tt -j 1 --out RUN`, old cells | results table |
| L2 | the same at ss_hot | results table |
| L3 | the same at ff_cold | results table |
| DC 1 | inverters with the nfet 0.42 µm long or stacked, the pfet regular or lvt | lvt pfet 1.5/0.35 µm over a 0.42/0.15 µm nfet: +112, +107 and +119 mV at tt, ss_hot and ff_cold; 2 µm: +142, +137 and +151 mV; a 0.42/1 µm nfet under a 1.5/0.15 µm pfet: +91, +109 and +103 mV; the regular-pfet variants rose 25% to 35% more at ss_hot than at tt |
| S1 `l1` | tt, `wp=1.5 trim=4`, dummy NAND on nfh | nf 4.65 ps ahead of n0 (9.8 ps before); `won` and `late` high at every skew (see the note on the nf load) |
| S2 `m4` | tt, `wp=2 trim=4`, dummy on nfh | `won` high at every skew; `late` fell where the advance reached zero |
| S3 `A0` | tt, lvt pfet 1.0 µm over two stacked nfets, `trim=0`, no dummy on nfh | nf 12.10 ps ahead; `late` fell between 0 and 5.6 ps of advance (see the note on the sense delay) |
| S4 `B0` | tt, `wp=1.5 trim=0` | nf 11.83 ps ahead; `late` fell between 21.0 and 28.2 ps |
| S5 `B1` | tt, `wp=1.5 trim=1.2`, dummy NAND on nfb | nf 9.63 ps ahead; `late` between 17.3 and 21.0 ps; `won` fell between -70 and -60 ps of skew |
| S6 `B1` | ss_hot, as S5 | nf 10.83 ps ahead; `late` between 21.6 and 26.9 ps (1.3% to 1.7% of T) |
| S7 `C18` | tt, `wp=1.8 trim=0.3` | nf 10.45 ps ahead; `late` between 28.2 and 31.4 ps |
| S8 `C17` | tt, `wp=1.7 trim=0.5` | nf 10.36 ps ahead; `late` between 24.7 and 28.2 ps |
| S9 `D16` | ff_cold, `wp=1.6 trim=0.8` | nf 2.91 ps ahead; `late` between 24.7 and 29.0 ps; `won` between -60 and -40 ps of skew |
| S10 `D16` | ss_hot, as S9 | nf 11.35 ps ahead; `late` between 31.5 and 33.5 ps; `won` between -120 and -110 ps of skew |
| L4 | `signoff sim signoff/ledam.toml window --corner tt -j 1 --out RUN`, cells of 9d2e532 (`wp=1.6`, 0.8 fF) | results table |
| L5 | the same at ss_hot | results table |
| L6 | the same at ff_cold | results table |
| S11 `E16v` | ss_hot, band 0 at vctrl 1.2 V, with one windows run at N = 6 | T 1256 ps, W 2.18%; `late` between 22.6 and 25.7 ps |
| S12 `E16v2` | as S11, skews 5 ps apart | `late` between 24.45 and 24.80 ps |
| S13 `F16b15` | tt, band 15, with a windows run | W 3.36%; nf 29.5 ps after n0; `late` between 0 and 19.0 ps; `won` high at every skew |
| S14 `H16b15` | as S13, more skews | `late` between 15.1 and 19.0 ps; `won` high at every skew up to +120 ps |
| S15 `G0b15` | tt, band 15, old cells | nf 29.6 ps after n0; `won` high at every skew up to +60 ps; `late` fell where the advance reached zero |
| S16 `J16b5` | tt, band 5, with a windows run | W 3.83%; nf 1.57 ps after n0; `late` between 21.9 and 25.6 ps; `won` between -60 and -20 ps of skew |
| S17 `G0b5` | tt, band 5, old cells | nf 1.76 ps after n0; old `late` between 6.2 and 21.9 ps; `won` between -60 and -20 ps of skew |
| S18 `K16b12` | ff_cold, band 12, with a windows run | W 4.92%; nf 10.56 ps after n0; `late` between 24.7 and 28.9 ps; `won` high at every skew up to 0 |
| S19 `G0b12` | ff_cold, band 12, old cells | nf 10.62 ps after n0; `won` high at every skew up to +60 ps |

Runs S15, S17 and S19 show that nf's drift against n0 with the band, and `won` staying high at 600 MHz at ff_cold, come with the old cells too.

## Planted circuit fault

The window bench carries one planted circuit fault, `ref_gate_without_en` in signoff/ledam.toml. Its patch, tests/faults/ref_gate_without_en.patch, ties the `en` input of the `refg` gate's NAND (the gates of M130 and M132 in ring_mux) to vdd, as if the second input of a two-input gate had been left tied off. `refg` then follows `ref` in every cycle in which `n1` is low. Because `p1` opens the window devices in every cycle, a reference that is high outside the window cycle pulls n0 early in each of those cycles and the ring runs ahead. The reference kick measures exactly this case, so the entry names `spec:ref_kick`. signoff applies the patch to a copy of the project, rebuilds the ring_mux netlist (`make -B build/xschem/ring_mux.spice`) and reruns the window bench at each corner of the configuration, since a fault has no key that limits its corners. The fault's bench took 497 s at tt, 380 s at ss_hot and 560 s at ff_cold (runs fc-D1 to fc-D3 below), so it adds about 24 minutes of CI time, with the bench's decks two at a time.

Each candidate was tried once at tt on a copy of the work tree with the change applied and the netlists rebuilt, with `signoff sim signoff/ledam.toml window --corner tt -j 1 --out /work/dev/runs/fc-RUN`. The clean figures are those of run tc-w2.

| Figure | Limit | Clean (tc-w2) | `refg` without `en` (fc-D1) |
|---|---|---|---|
| `w_narrow_min_pct` | at least 2 | 3.180 | -3.523 |
| `w_narrow_max_pct` | at most 6 | 3.844 | -0.455 |
| `w_acq_min_pct` | at least 8 | 8.357 | 6.604 |
| `hold_stretch_pct` | at most 25 | 23.303 | 32.072 |
| `ref_kick_ps` | at most 1 | 0.873 | 1149.719 |
| `won_tie_ps` | within 3 | -25.25 | -25.32 |
| `detector_offset_ps` | within 18 | -23.74 | -22.65 |
| `alpha_min` | at least 0.9 | 0.833 | 0.833 |
| run time (s) | | 484 | 497 |

Four rows that are met at tt fail under the fault. The kick run holds the reference high for N/2 cycles after each window, and every one of those cycles is now injected, so the fb edges move by more than a period against the quiet run. In the windows runs the cycles after the reference rises are now injected too. The bench takes the period and the natural fb to n0 delay from the cycles away from the windows, so both read short (band 3 at N = 8 gives 1010.8 ps and 91.8 ps against 1143.9 ps and 149.4 ps clean), and W, W with `acq` and the stretch are measured against a natural edge that is too early. The race runs carry one reference edge in the raced window, and their figures moved by at most 1.1 ps.

The fault was then run at the other two corners in the same way (fc-D2 at ss_hot, fc-D3 at ff_cold). The bench ran to its end at each corner, and the kick failed at each.

| Figure | tt (fc-D1) | ss_hot (fc-D2) | ff_cold (fc-D3) | Limit |
|---|---|---|---|---|
| `ref_kick_ps` | 1149.719 | 1314.495 | 1280.544 | at most 1 |
| `w_narrow_min_pct` | -3.523 | -4.312 | -2.901 | at least 2 |
| `w_acq_min_pct` | 6.604 | 6.477 | 6.523 | at least 8 |
| `hold_stretch_pct` | 32.072 | 32.757 | 28.337 | at most 25 |
| run time (s) | 497 | 380 | 560 | |

The clean bench on this mux has not been run at ss_hot or ff_cold, so at those corners the figures show that the fault fails the rows, not that the rows pass without it.

The plan's own warning, a hold-off gate that follows `en` alone, was tried as run fc-A1 (M180 and M213 on `en` instead of nf, so hg is the inverse of `en`). Both hold-off devices then stay off for the whole window cycle, and with the reference low nothing pulls n0 down. The ring stops at the first window cycle, and the bench exits with status 1 after the windows deck ("start_0: 6 fb rising edges, the ring did not run"). signoff counts a crash as no catch, so this slip was not taken. A window device driven from the wrong node (such as `cut` in place of `p1`) and a hold-off gate tied on were not run. The second would only lower alpha, whose row is already missed.
