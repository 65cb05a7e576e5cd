# Window sweeps

## Bench

benches/window/window.py is a command bench (`window` in signoff/ledam.toml, cells ring_mux, ring_stage, band_bank, selcnt and refbuf). It writes its decks into the run folder with signoff's header and netlist, so the ring runs with the real select counter and reference buffer. The reference comes from a 50 Ω source with 200 ps edges into `refbuf`, whose `ref` output drives the ring. vctrl sits at vmid (0.85 V) through 1 kohm with the 0.5 pF loop capacitor, `inj_en` is high, and the bias is the two diode devices of the bias block fed 10 µA each. The other blocks are stand-ins: three kit inverters on `ck`, the detector's copies of the mux fb and ref devices, one controller inverter on each of `refck`, `won` and `late`, and capacitors on `win`, `div` and the state bits. The windows, quiet and kick runs settle for 2N - 1 ring cycles before the first window they measure. Each race run measures the first window at N = 6, whose natural edge is the same cycle of the quiet run. Edges are taken at half supply and the time step is 6 ps, which moves W by less than 0.01% of T against a 3 ps step.

The bench runs six decks.

| Deck | Runs | What it gives |
|---|---|---|
| free ring | bands 0 and 15, `inj_en` low | the period at vmid, from which the bands nearest 600 and 800 MHz are taken, with the period linear in the code |
| windows | band 0 at N = 6, band 15 at N = 8, the 600 MHz band at N = 6 and the 800 MHz band at N = 8 | one window with the reference low (the natural fb to n0 delay), then the reference held high (W with `acq` low), then `acq` high (W with `acq`) |
| quiet and kick | the 800 MHz band: reference low, then rising 0.45 T after each window's fb edge and falling N/2 cycles later | natural shift and reference kick |
| coarse and fine race | the 800 MHz band at N = 6, a fresh start for each skew with one reference edge at the first window | the reference's own n0 delay (from the replica nr) and the won and late flips |

The figures follow the definitions of the plan.

| Figure | Definition |
|---|---|
| `w_narrow_min_pct`, `w_narrow_max_pct` | lead of the earliest injected n0 fall over the natural one (fb's rise plus the natural fb to n0 delay of the same run), `acq` low, in % of the free period; a reference that is already high when the window opens gives the earliest edge |
| `w_acq_min_pct` | the same with `acq` high |
| `natural_shift_ps` | with the reference low, the largest move of an fb or n0 edge in the cycle before, of and after a window, taken from a parabola fitted to the periods of three cycles on each side, summed over the cycles so that the phase step the window leaves is included |
| `ref_kick_ps` | largest difference of any fb edge between the kick run and the quiet run after the first reference edge |
| `won_tie_ps` | reference skew at which `won` falls, less the tie; the tie is the skew at which the reference alone (the replica nr, the mux with fb held low) would pull n0 down together with the natural edge |
| `late_lag_ps` | how far the natural edge lags the tie when `late` rises (printed when it flips inside the fine race) |
| `nf_offset_ps` | fall of the replica nf less the natural fall of n0 in the window cycle, the replicas' own error |

The bench exits with status 1 and a message when ngspice fails, an output file or edge is missing, a window does not open where the counter should open it, or a sampler does not flip exactly once.

## Results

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
