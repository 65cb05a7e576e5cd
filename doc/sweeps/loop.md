# Transistor loop runs

## Bench

The `loop` bench (`.venv/bin/python -m ledam.loopbench`) measures the blocks at the corner, presets the loop from those figures and runs the whole transistor deck (spice/ledam.spice) at N = 8. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in its own folder under $SIGNOFF_DIR. You run it with

    make netlists
    signoff sim signoff/ledam.toml loop --corner tt

Every run starts the ring 3 ns in and lets it run for 30 ns before anything is measured, since the ring's frequency settles with a time constant of about 15 ns after it starts (see the note on the ring's start-up). The steps are the following.

| Step | Deck | What it gives |
|---|---|---|
| vmid | `bias` and `cp`, operating point | `vmid` |
| band | ring, counter, detector, gate and refbuf with vctrl from a source, injection off, 50 points a period | frequency of bands 0 and 15, then of the predicted band and its neighbours, at vmid. The band nearest 800 MHz is kept, or the end band when 800 MHz lies beyond the bank at vmid |
| tune | as band, after the settling time, over 16 periods | vctrl for 800 MHz slowed by the phase error (40 ps a reference cycle) and K_rel = (1/f) df/dvctrl, by secant steps at 50 points a period, then one run at the loop's 160 points a period, which must land within 0.2% |
| pump | `bias` and `cp` at the tuned vctrl, operating points | up and down current of every `cp_gain` code |
| capacitance | whole top, ring stopped, AC at 1 MHz | C_loop on vctrl |
| injection | as tune with the pump at a provisional code driving a loop capacitor of its own (held at vctrl through 10 Mohm), injection on from half a period before the first window after 10 ns of settling, one run with the reference low and one run for each of five reference edges 40 to 300 ps behind the raced fb edge | for each skew the advance of the next fb edge over the run with the reference low, the detector's net pulse, the pump's charge over its current, `won` and `late` |
| lock | whole top from the presets, `vctrl` held at its preset by a bench switch until injection and pumping are enabled, `acq` low, 32 reference cycles | lock_error_ps, spur_dbc, power_mw, won_count |

Runs of one step that do not depend on each other (the two end bands, the two levels of the first tune step, and the injection runs split into two decks) go two at a time, each in its own folder. Every deck with the whole ring solves with KLU. Both were added when the tt run took 779 s of its 15 minutes (see the note on the loop bench's time-out).

The free runs fit the period over 16 periods, two reference cycles, because the counter's window cycles used to move the ring's edges (see the note on the window-cycle shift). The injection runs give the balance where the pump's charge per window crosses zero, interpolated between the two skews around it, alpha (the fall of the next edge's advance per ps of skew there, the share of the reference's timing that reaches the ring) and the gain (the pump's charge over its current per ps of that advance). The advance at the balance is the static error that the loop will hold. The same figures are printed for the detector's net pulse alone, so that the pump's own offset shows as the difference.

The presets are the following.

| Preset | Rule |
|---|---|
| band, vctrl | from the tune step, so the ring starts about 40 ps a cycle slow |
| trim | the injection runs are made at code 7, the detector's centre. Each code is taken to move the pump's charge by 1.94 ps at every skew (the detector's step at tt, 1.7 to 2.2 ps over the corners), and the bench keeps the code from 0 to 15 whose moved balance lies nearest the skew where `won` falls, while the pump still gives at least 5 ps of DN with the reference low |
| cp_gain | the code whose measured current is nearest I_cp = 0.215 C_loop / (T_ref K_rel G), with G the gain per ps of advance from the injection runs. The bench stops when that current lies beyond codes 0 to 31 |
| start | the reference placed at the balance behind the first enabled window's fb edge, less the 40 ps phase error |

lock_error_ps is the largest of the static errors over the last 10 reference cycles, a wrong edge count (a whole output period per edge) and the walk of the output's phase against the reference over those cycles, since a ring that runs early is no longer held by injection and its static error alone reads small. Read again with the walk, runs D, E, F and G give 20.55, 23.3, 12.1 and 74.9 ps (walks of 0.9, 23.3, 12.1 and 74.9 ps).

The bench prints g_preset = T_ref K_rel I_cp G / C_loop from the measured figures, `injection_alpha`, `balance_advance_ps` (with the pump) and `detector_balance_advance_ps` (the detector alone), `won_count` (windows of the last 16 in which `won` was high), `late_count`, the trim, `cpu_s` (CPU time of every ngspice run) and `wall_s`. It stops with a message when ngspice fails, a waveform or figure is missing or garbled, no band reaches 800 MHz within 0.45 to 1.25 V, the pump's charge does not cross zero over the skews, the advance does not fall with the skew at the balance, or the gain code is out of range. The `loop` entry in signoff/ledam.toml stops it after 25 minutes.

## Runs at tt

Every run is `signoff sim signoff/ledam.toml loop --corner tt` in this tree, after `make netlists`. The blocks column gives the commit of each block's source.

| Run | Bench | Blocks | Result | Wall time |
|---|---|---|---|---|
| 1 | as first written | first cut (189bc62) | failed in the pump deck: "no such device or model name vgcp_gain0" | 1.7 s |
| 2 | alters fixed | first cut | failed: figure `up_12` read as `-2.785173Note:` (see the note on garbled figures) | 9.7 s |
| 3 | figures to a file, race with a `won` sweep | first cut | failed at the trim: lag spans 33 to 146 ps. No window injected, so the race skews drifted | 8 min 37 s |
| 4 | race past the tie, short band runs | first cut | failed: band 15 gave only 7 fb edges in its run | 0.5 min |
| 5 | band runs sized for 350 MHz | first cut | failed in the race: the reference never moved n0 in 7 windows | 3 min 47 s |
| 6 | as 5 | selcnt ce0c317, cp, bias and loopcap 21b46e4, a draft of the new ring_mux and ring (not committed) | failed: no band reaches 800 MHz, bands give 341.7 to 648.4 MHz at vmid. The first-cut ring gives 927.9 MHz at band 0 with either bias, so the draft ring is slow, not the new bias | 0.6 min |
| 7 | as 5 | ring 446e64f, selcnt 20fdd4e, cp, bias and loopcap 228ebf4, first-cut pd | failed: no band reaches 800 MHz at vmid, bands give 365.6 to 736.3 MHz. The bench then required the target at vmid. It now keeps the end band and lets the vctrl search decide | 0.5 min |
| 8 | end band kept | as 7 | failed in the race: detector gain 0.077. The first window injected (n0 advance 80.2 ps at a skew of +40.0 ps), and every later window drifted about 120 ps early with no injection, because the ring ran 1.2% faster in the race than in the 20 ns free run that tuned it (see the note on the ring's start-up) | 6.5 min |
| 9 | ring settles 40 ns before every measurement | ring 446e64f, selcnt 20fdd4e, cp, bias and loopcap 228ebf4, pd f424741 | failed at the trim. Band 0, vctrl 0.8793 V, K_rel 1.854 /V, I_cp 7.20 to 33.07 µA, C_loop 1.2101 pF. The first race window injected (skew +18.4 ps, n0 advance 74.9 ps, tie -56.5 ps). Every later window came 70 to 145 ps early and lost, since the window cycles move the ring's edges (see the note on the window-cycle shift), so the balances were read 200 to 300 ps from the balance | 11.5 min |
| 10 | tuning over 16 periods, race period shortened by 150 ps | as 9 | stopped by the bench's 15-minute limit in the closed loop. Vctrl 0.8790 V for 796.81 MHz (two fine runs), K_rel 1.857 /V. Every race window injected, n0 advance 74.9 to 90.0 ps at skews of +12.2 to +56.6 ps, detector gain 0.911, balance -37.2, -24.0, -14.9, -10.4 and +3.5 ps at codes 0, 5, 8, 10 and 15. The advance grew by only 0.29 ps a ps of skew, so the reference came at the window's opening and the tie of -65.0 ps is only a bound. Lag over it +27.9 ps at code 0, so code 0 was kept. cp_gain 15 (15.05 µA for 15.37 µA wanted), g 0.211. `won` stayed low and `late` high through the whole race | 15 min |
| 11 | 160 points a period, 30 ns settling, one fine run, race period shortened by 90 ps, 25 cycles | ring 446e64f, pd f424741, selcnt 2f41512, cp, bias and loopcap 228ebf4 | ran to its figures (below) | 9 min 50 s |
| 12 | as 11 | ring d980f9f, pd f424741, selcnt 2f41512, cp, bias and loopcap 228ebf4 | failed in the race: the skews at code 8 spanned under 10 ps. Band 1 (799.4 MHz at vmid), vctrl 0.8372 V for 796.66 MHz, K_rel 2.086 /V, C_loop 1.1726 pF. Every window injected at the window's opening (n0 advance 42.5 to 46.9 ps), and the skew grew from +26 to +106 ps, because the 90 ps shortening no longer matched this ring. Each injection stepped the ring's phase by 113 to 126 ps, against 42 to 47 ps of n0 advance. The race now runs at a plain reference period | 7.2 min |
| 13 | race at a plain reference period | as 12 | ran to its figures: `lock_error_ps` 184.0, `spur_dbc` -18.6, `power_mw` 3.95, `won_count` 0, `late_count` 16, band 1, vctrl 0.8372 V, K_rel 2.086 /V, I_unit 0.813 µA, C_loop 1.1726 pF, detector gain 1.003, cp_gain 10 (11.92 µA for 12.06 µA wanted), g_preset 0.213, trim 0 (lag +82.6 ps over a tie of -122.7 ps, from one window), `cpu_s` 721. Balance -40.1, -28.9, -22.4, -17.6 and -5.8 ps at codes 0, 5, 8, 10 and 15. Only the first two race windows injected: the later ones came 57 to 66 ps early with no n0 advance, so the ring ran faster with injection on than in its free run. The static error swung from +250 ps down to +111 ps and back to +184 ps and had not settled after 25 cycles | 12.0 min |
| 14 | as 13 | ring 0995f3a, pd cfe0c8a, selcnt 2f41512, cp, bias and loopcap 228ebf4 | ran to its figures (below) | 12.6 min |
| 15 | as 13 | ring 0995f3a, pd 9f61919, selcnt 2f41512, cp, bias and loopcap 228ebf4 | ran to its figures: `lock_error_ps` 151.6, `spur_dbc` -21.5, `power_mw` 3.85, `won_count` 0, `late_count` 0, band 0, vctrl 0.8198 V, K_rel 2.036 /V, C_loop 1.1590 pF, detector gain 1.024, cp_gain 10 (11.92 µA for 11.95 µA wanted), g_preset 0.214, balance +16.6, +27.1, +33.5, +38.4 and +50.8 ps at codes 0, 5, 8, 10 and 15, n0 tie -153.1 ps, trim 0 (lag +169.7 ps), `cpu_s` 692. The static error swung between +55.8 and +184.9 ps with a period of about 14 cycles, ending at +136.6 ps | 11.5 min |
| 16 | as 13 | ring 1cde593, pd 9f61919, selcnt 2f41512, cp, bias and loopcap 228ebf4 | ran to its figures: `lock_error_ps` 151.1, `spur_dbc` -21.7, `power_mw` 3.86, `won_count` 0, `late_count` 0, band 0, vctrl 0.8246 V, K_rel 2.025 /V, I_unit 0.813 µA, C_loop 1.1595 pF, detector gain 1.024, cp_gain 10, g_preset 0.213, balance +17.8, +28.4, +34.9, +39.7 and +52.1 ps at codes 0, 5, 8, 10 and 15, n0 tie -150.9 ps, trim 0 (lag +168.7 ps), `cpu_s` 806. The static error swung between +51.2 and +184.2 ps, ending at +134.9 ps. `won` stayed low in the race and the loop, and `late` was low in the race | 13.4 min |

### Run 14

Run 14, on ring 0995f3a, pd cfe0c8a, selcnt 2f41512 and cp, bias and loopcap 228ebf4, printed the figures below (`cpu_s` 754 s, wall 12.6 min of the 15 allowed).

| Figure | Value | Row |
|---|---|---|
| `lock_error_ps` | 166.6 | lock_typical, at most 20: missed |
| `spur_dbc` | -21.5 | spur, at most -35: missed |
| `power_mw` | 3.85 | power, at most 12: met |
| `won_count` | 0 of 16 | 16 wanted: missed |
| `late_count` | 0 of 16 (high in the first 6 windows only) | |
| band, vctrl | 0, 0.8198 V (796.67 MHz, ring 41.8 ps a cycle slow) | |
| K_rel | 2.036 /V | |
| I_cp, codes 0 and 31 | 7.20 and 33.07 µA, up and down within 0.04% | |
| C_loop | 1.1590 pF | |
| detector gain | 1.014 | |
| cp_gain | 10 (11.92 µA for 12.07 µA wanted) | |
| g_preset | 0.212 | |
| detector balance, codes 0, 5, 8, 10, 15 | +42.6, +53.9, +61.2, +65.9, +78.2 ps | |
| n0 tie | -153.1 ps (two windows, spread 27.6 ps) | |
| trim | 0, lag +195.7 ps over the tie (10 ps wanted) | |

The static error per reference cycle, in ps, was +30.9, -13.4, -34.1, -5.3, +40.4, +92.3, +138.8, +172.2, +190.3, +194.7, +184.5, +162.8, +134.1, +103.0, +74.5, +53.7, +45.6, +51.0, +68.3, +92.8, +118.1, +140.6, +157.2, +165.6, +166.6, +159.7 and +146.1, with 8 edges in every cycle. The loop swings about +110 ps with a period of about 14 reference cycles and decays slowly, so it does not lock in 25 cycles. Three things keep it from lock.

- The detector balances far behind the mux's tie. Its lowest code balances with fb 42.6 ps behind `ref` (16.6 ps with pd 9f61919 in run 15), while n0 ties with fb about 150 ps ahead of `ref`, since the reference branch pulls n0 down about 150 ps sooner than fb's slow edge does. No trim code comes near a lag of 10 ps, and every higher code moves the balance further from it.
- A reference that comes up to about 200 ps after fb, with the window open, still shortens the window cycle by 35 to 45 ps, because it speeds the tail of n0's fall, which n1 follows. The race of run 15 with the reference held 180 to 210 ps behind fb showed this with the detector's `win` held low as well (window cycles of 1207 to 1226 ps against 1255 ps).
- The detector moves fb's edges while `win` is high. With pd f424741 this was about 75 ps a reference cycle with the reference stopped and about 135 ps with it running (see the note on the window-cycle shift), and in the race of run 14 the windows that did not inject still came 56 to 66 ps ahead of the free run. The loop has to make this up with injection in every cycle, so it appears in the static error and in the spur whatever the trim.
- `won` never rose in the race or the loop, and `late` only in the first windows, so neither the lock count nor TRIM could work on these samplers.

### Run 11

The first run through to the closed loop, on the new blocks, printed the figures below (`cpu_s` 588 s).

| Figure | Value | Row |
|---|---|---|
| `lock_error_ps` | 196.1 | lock_typical, at most 20: missed |
| `spur_dbc` | -15.5 | spur, at most -35: missed |
| `power_mw` | 3.83 | power, at most 12: met |
| `won_count` | 0 of 16 | 16 wanted: missed |
| `late_count` | 16 of 16 | |
| band, vctrl | 0, 0.8793 V (796.74 MHz, ring 40.9 ps a cycle slow) | |
| K_rel | 1.848 /V | |
| I_cp, codes 0 and 31 | 7.20 and 33.07 µA, up and down within 0.02% | |
| C_loop | 1.2101 pF | |
| detector gain | 0.991 | |
| cp_gain | 14 (14.42 µA for 14.21 µA wanted) | |
| g_preset | 0.218 | |
| detector balance, codes 0, 5, 8, 10, 15 | -31.3, -19.8, -12.6, -7.9, +4.0 ps | |
| n0 tie | -123.1 ps (spread 20.6 ps over 5 windows) | |
| trim | 0, lag +91.7 ps over the tie (10 ps wanted) | |

The static error per reference cycle, in ps, was +95.8, +48.5, +9.0, +29.1, +76.5, +135.2, +191.6, +234.9, +257.7, +260.0, +250.6, +235.1, +218.6, +204.5, +194.7, +189.3, +187.2, +187.6, +189.1, +191.0, +192.9, +194.2, +195.2, +195.8, +196.1, +196.1 and +196.0, with 8 edges in every cycle. So the loop settles after one overshoot, but onto a static error of 196 ps. The error is the sum of two parts. The window cycles move the ring's edges about 120 ps early in every reference cycle (see the note on the window-cycle shift), and the loop holds the detector's balance, where the reference moves n0 60 to 75 ps ahead of its natural fall. In the race the advance grew by only 0.4 ps a ps of skew, because the reference's branch pulls n0 down about 140 ps faster than fb's and the two overlap, so even the least tie of -134 ps is a bound: the detector balances 90 ps or more behind the tie at its lowest code, and the trim moves the balance further late, by 35 ps over its 15 codes. `won` never rose and `late` never fell (see the note on the samplers).

Figures measured on the way, first-cut blocks at tt:

| Figure | Run 3 | Run 5 |
|---|---|---|
| vmid | 0.8450 V | 0.8450 V |
| band (MHz at vmid) | 2 (792.5) | 2 (792.7) |
| bands 0, 1, 3, 7, 15 at vmid (MHz) | -, 857.6, 738.1, 575.5, - | 929.4, 857.4, 738.3, -, 400.0 |
| vctrl for 796.8 MHz | 0.8478 V | 0.8486 V |
| K_rel | 1.828 /V | 1.825 /V |
| I_cp, codes 0 and 31 | 15.93 and 46.69 µA | 15.93 and 46.69 µA |
| up/down mismatch | 0.02% | 0.02% |
| C_loop | 0.7538 pF | 0.7538 pF |
| race run | 300 s | 80 s |

Run 5 confirms on the blocks themselves that the first cut cannot inject: in every window n0 fell 6.4 ps later than in the other cycles, whatever the skew, and `won` stayed low. Its C_loop of 0.754 pF is the pump's and loopcap's 0.555 pF plus about 0.2 pF of gate on vctrl in the ring. With it the wanted I_cp is 8.1 µA (G_pd 1.09), below the first-cut pump's 15.9 µA at code 0, so the bench would have stopped at the gain preset as well.

## Whole sign-off run at three corners

`signoff run signoff/ledam.toml` on the merged blocks (ring df0419b, pd d457cc0, selcnt 20fdd4e, cp, bias and loopcap 228ebf4), 15 min 1 s of wall time.

| Corner | Result |
|---|---|
| tt | ran to its figures: lock_error_ps 151.1, won in 0 of 16 windows, as in run 16 |
| ss_hot | stopped in the band search: band 15 gave only 6 fb edges in its free run, because the run was sized for 350 MHz and band 15 runs near 280 MHz at vmid there. The slowest frequency that the band runs allow for is now 200 MHz |
| ff_cold | stopped by the bench's 15-minute limit in the closed loop, after presets of cp_gain 5 (g 0.216) and trim 0 with the lag 164 ps over the n0 tie |

The clean-clone run of .ci/run that followed, with the band runs sized for 200 MHz, passed the band search at ss_hot. Band 0 was kept, since no band reaches 796.8 MHz at vmid there, and the tuning put `vctrl` at 1.066 V, where K_rel is only 0.462 /V. The bench then stopped at the gain preset: g = 0.215 would need 58.66 µA, code 55.5, while the pump gives 6.32 to 29.03 µA. tt gave the figures of run 16 again (lock_error_ps 151.1, power_mw 3.86), and ff_cold stopped at the 15-minute limit as before. The whole .ci/run took 15 min 31 s.


A third clean-clone run of .ci/run, after the fitted pump unit was dropped from the bench's printout, stopped the tt loop at the 15-minute limit in the closed loop. Its block measurements took as long as before (race 151 s), so the tt run sits at the limit and may finish or time out from one run to the next. The power row, met at 3.86 mW whenever the run finishes, stands on the open-items list until the bench runs well inside its limit.

## On the mux with the reference gated inside it

`signoff sim signoff/ledam.toml loop --corner tt` in a clone of this repository with the mux of commit ce49c68 (first run) or ac1b49c (second run) and the detector whose reference copy carries both branches (first run: its commit cdb028b, second run: 2fbcd5e, which copies the committed `refg` gate). The loop bench now runs the closed loop on the detector's designed centre code (7) and reports the n0 tie only when a race window advanced n0 by 12 ps or more; a loop that slips cycles leaves `spur_dbc` unprinted instead of stopping the bench.

| Figure | First run | Second run |
|---|---|---|
| band 0 at vmid | 772.2 MHz (803 MHz in the window bench) | 772.2 MHz |
| vctrl for 796.7 MHz, K_rel | 0.8527 V, 1.933 /V | 0.8528 V, 1.934 /V |
| C_loop | 1.0922 pF | 1.0922 pF |
| race windows that advanced n0 by 12 ps | 0 of 6 (stopped the bench, which then still required it) | 0 of 6 |
| n0 advance in the race windows | +42.3, +8.0, then -9.0 to -9.6 ps | +43.0, +8.2, then -9.1 to -9.6 ps |
| phase step of a window cycle | +51 to +126 ps | +51 to +127 ps |
| detector balance by code (fb minus ref, ps) | 0: -229.6, 15: -158.0 | 0: -227.2, 5: -195.5, 8: -178.9, 10: -169.2, 15: -145.8 |
| detector gain, cp_gain, g | 0.587, 21, 0.213 | 0.541, 23, 0.214 |
| closed loop | | the static error ran from +135 ps to -75 ps over 27 cycles with three cycles of 9 edges; won 0 and late 0 in every window |
| lock_error_ps, power_mw, spur | | 1250 (cycle slips), 4.03 mW, not measured (82 edges in the last 10 cycles) |
| wall time | 466 s to the race | 590 s |

The loop does not lock. The detector balances with fb 146 to 227 ps ahead of the reference at its pins, while in this top the reference starts to move n0 only when it comes less than about 90 ps after fb (the window with 8 ps of advance had fb 73 ps ahead). So the loop pumps UP while the ring is already early, no window injects, and a pure-capacitor loop without injection has no damping. The detector's copies carry no band bank, because `pd` has no band inputs, so their n0 copies fall much sooner after fb than n0 does at band 0, and the reference must come correspondingly earlier to move them. The window cycles also step the ring's phase by about 51 ps with no injection at all (n0 9 ps later than in the other cycles), which is the detector's load on `fb` changing while `win` is high. Both point to a detector that compares the ring's own n0 with nf, the fb-only copy that already carries the band, rather than copies of its own.

### A detector on the ring's own n0 and nf (scratch, not kept)

Two runs of `signoff sim signoff/ledam.toml loop --corner tt` in a scratch clone tried a detector that compares buffered senses of the ring's own n0 and nf (two new ring outputs) instead of copies of the mux: UP while n0's edge leads nf's, DN while nf's leads, both gated by `win` and an arming latch, with an equal overlap pulse on both so that the pump never sees a dead zone. The detector then loads `fb` with nothing, and band 0 ran at 919 MHz at vmid in the whole top against 772 MHz with the copies (band 2 was taken for 796.7 MHz, K_rel 1.997 /V).

| Run | Race windows | Result |
|---|---|---|
| gates timed by `win` | all six injected, n0 advance 11.3 to 18.7 ps | net pulse +4.4 to +6.9 ps at every skew: `win` closed about 140 ps after n0's fall, before the edges had passed three inverters and the banks, so UP and DN were cut off together; the bench stopped at a detector gain of -0.001 |
| gates timed by `win` delayed by two inverters | the same windows | net pulse +25.5 to +30.1 ps, rising only 0.26 ps per ps of n0 advance; the bench stopped at a detector gain of 0.035 |

Every race window lay where the reference already came before the window opened (skews +27 to -46 ps at the pins against the onset near -117 ps that the window bench shows), so the race must move its references about 100 ps later to see the detector's slope; and the edge paths must pass n0's advance at half supply to the pump, which three inverters and a 10-unit bank did not. This remains the most direct way to put the detector's balance where the reference starts to move n0 at every band and corner, and it needs the ring's and the detector's ports to change.

## On the buffered detector, with injection runs in place of the race

Each run is `signoff sim signoff/ledam.toml loop --corner tt` in this tree, with ring ac1b49c and pd 2fbcd5e. Runs B to E have the detector behind `pdin`. The loop's wall time is the bench's own `wall_s`.

| Run | Change | Result | Wall time |
|---|---|---|---|
| A | none (the bench of the run above, to read its waveforms) | as before: lock_error_ps 1250 from cycle slips. A dump of the lock run showed the ring's periods around every window as 1281, 1217, 1207, 1206 and 1248 ps against 1257 ps, with the same pattern at every phase of the reference, so the detector's load moved the ring by about 126 ps a reference cycle (note on the detector load that changed with the window). `vctrl` also moved from its preset of 0.8521 V to 0.8564 V before the loop was enabled (note on the ring's start moving vctrl) | 533 s |
| B | `pdin` without its `fb` dummy, injection runs at trim 7, `vctrl` held until enabled, 40 cycles | stopped at the gain preset: the ring ran at 908 MHz at band 0 and vmid with the light `fb`, band 2 was kept, balance 116 ps behind fb with 27.1 ps of advance, detector gain 0.203 per ps of skew, and g = 0.215 wanted 58.5 µA. The gain is now taken per ps of the ring's advance | 7.5 min |
| C | `pdin` with the `fb` dummy, gain per ps of advance | ran to its figures: balance 131 ps behind fb with 28.0 ps of advance, gain 0.815, alpha 0.303, cp_gain 15, g 0.217. The loop ran away to the early side: the static error fell through zero to -37.6 ps and the ring ran free at 1245.4 ps with no injection. The pump moved `vctrl` up in every window while the detector's net pulse was -2 to -19 ps: a copy of the pump driven by the detector's real outputs gave +0.30 mV a window against -0.38 mV with ideal pulses of the same widths (pump's offset with the detector's edges, R20) | 13.0 min |
| D | trim 11 | ran to its figures: lock_error_ps 20.55, spur_dbc -35.5, power_mw 4.45, won 16 of 16, no cycle slip. Balance 92 ps behind fb with 41.3 ps of advance on the detector alone, alpha 0.449, gain 1.006, cp_gain 10, g 0.212. The static error settled at +20.0 to +20.7 ps | 14.8 min |
| E | injection runs with the pump's charge (pump at a provisional code into its own capacitor), five skews, 32 cycles, trim 10 | ran to its figures (below) | 12.3 min |
| F | detector with the lvt-diode replica bias and the shorter trim units (merge of the detector's corner work), trim 14 | ran to its figures: lock_error_ps 8.64, spur_dbc -49.4, won 16 of 16, no cycle slip. Reference low: detector -25.0 ps, pump -6.6 ps. Detector alone balances at 36.5 ps of advance, with the pump at 14.9 ps; gain 0.626, alpha 0.172, cp_gain 20, g 0.216. The static error fell to -1.0 ps after 16 cycles and was rising through +8.6 ps toward the balance when the run ended | 12.2 min |
| G | trim chosen from the injection runs (nearest 10 ps of advance with 3 ps of DN left with the reference low): code 13, predicted 11.1 ps | lock_error_ps 7.36, spur_dbc -59.6, won 16 of 16, but not locked: the static error settled at -7.0 to -7.4 ps, the ring running fast with no injection, and the reference slid 9 to 11 ps a cycle later behind fb (243 to 397 ps over the last 16 cycles) while the pump's 4 ps of DN slowly lowered `vctrl`. The bench now wants 5 ps of DN with the reference low and 12 ps of advance | 13.4 min |
| H | pump with make-before-break switch drivers (merge of the pump's switch-timing fix), trim chosen with 5 ps of DN, lock error with the phase walk | ran to its figures (below) | 13.3 min |

Run H, the final one at tt, printed the following (doc/lock-transistor.png, made from its lock run by `.venv/bin/python benches/loop/lock_plot.py RUNDIR/lock/loop.txt`).

| Figure | Value |
|---|---|
| band, vctrl, K_rel, C_loop | 0, 0.8440 V, 1.929 /V, 1.0915 pF |
| reference low at trim 14: detector net pulse, pump | -22.8 ps, -22.4 ps |
| balance at trim 14, detector alone and with the pump | 33.8 ps and 36.3 ps of advance |
| trim chosen, predicted advance | 7, 13.6 ps |
| gain, alpha at the chosen balance | 0.614 per ps of advance, 0.172 |
| cp_gain, g | 20 (19.54 µA), 0.212 |
| static error | +9.0 ps at its least after 16 cycles, then +14.0 to +14.2 ps over the last 6 cycles |
| phase walk over the last 10 cycles | 12.4 ps |
| lock_error_ps | 14.17 |
| spur_dbc | -39.8 |
| power_mw | 4.52 |
| won_count, late_count | 0, 0 |
| cpu_s, wall_s | 799, 799 |

With the pump's charge now following the detector's pulses (reference low: -22.4 against -22.8 ps), the trim search of the bench goes to code 7, and the loop settles within 1 ps of the predicted 13.6 ps. `won` stays low at this advance, as in run E.

Run E printed the following.

| Figure | Value |
|---|---|
| band, vctrl, K_rel | 0, 0.8440 V, 1.929 /V |
| C_loop | 1.0915 pF |
| reference low: detector net pulse, pump | -26.6 ps, -8.0 ps (provisional cp_gain 10) |
| balance, detector alone | 93.5 ps behind fb, 40.7 ps of advance |
| balance with the pump | 159.6 ps behind fb, 19.2 ps of advance |
| gain, alpha | 0.737 per ps of advance, 0.303 |
| cp_gain, g | 17 (16.75 µA), 0.218 |
| static error | +100.7 ps in the first cycle (ring start), +7.7 ps at its least after 15 cycles, then rising slowly to +13.1 ps at the end |
| lock_error_ps | 13.1 |
| spur_dbc | -41.2 |
| power_mw | 4.47 |
| won_count, late_count | 0, 0 |

The loop locks at tt with no cycle slip. The pump's offset of about +18.6 ps of its current (reference low: -26.6 ps of detector pulse give -8.0 ps of pump charge) shifts the lock from 40.7 ps of advance to about 19 ps, so the trim code that gives a small lock advance depends on that offset. The static error was still rising toward the balance's 19.2 ps when the run ended. `won` stayed low because it flips where the reference moves n0's half-supply crossing, which needs about 28 ps of advance (window bench), more than the lock holds.

## Run time

The clean-clone .ci/run on e2a2f1f (924 s, SIGNOFF OPEN here) failed where it landed: the loop's figures were missing at tt, so lock_typical failed. Here the tt run had taken 779 s of its 900 s, with vmid 7 s, the two end bands 45 s, the tune 135 s, pump and capacitance 13 s, the injection runs 181 s and the lock run 399 s, each run on one thread while seven other benches shared the eight cores.

A copy of that run's lock deck was run four ways at once, each on one thread (/work/dev/speed, `ngspice -b run.sp` under `/usr/bin/time`).

| Solver, largest step | Wall time | lock_error_ps | spur_dbc |
|---|---|---|---|
| default, T/160 (as the bench) | 546 s | 14.167 | -39.85 |
| KLU, T/160 | 411 s | 14.167 | -39.85 |
| default, T/100 | 371 s | 15.019 | -39.01 |
| KLU, T/100 | 322 s | 15.019 | -39.01 |

KLU gives the same figures 25% faster, while the longer step moves lock_error_ps by 0.85 ps, so the step stays at T/160. Run I, `signoff sim signoff/ledam.toml loop --corner tt -j 1 --out /work/dev/runs/loopA` with KLU and two runs at a time, printed the figures of run H to every digit (lock_error_ps 14.1674, spur_dbc -39.8451, power_mw 4.51872) in 562 s of wall time, with band runs of 21 s, a tune of 87 s, injection runs of 79 s and a lock run of 357 s, while three other benches and the window bench shared the machine.


Run J, `signoff sim signoff/ledam.toml loop --corner ff_cold -j 1 --out /work/dev/runs/loopB` on the same code, is the first ff_cold run to reach its figures inside the limit (602 s of wall time, a lock run of 312 s). Band 6 was kept (802.8 MHz at vmid), with vctrl 0.8779 V, K_rel 2.154 /V and C_loop 0.995 pF. At trim 14 the detector alone balances at 61.6 ps of advance, and the pump's charge stays negative at every skew (-1.1 to -28.9 ps), so only the trim search finds a balance: trim 5, the lowest code that still pumps 5 ps of DN with the reference low, predicted at 41.9 ps of advance, with gain 0.281 and alpha 0.412. cp_gain 29 gives g 0.212. The loop settled without a slip at +23.6 to +25.4 ps and printed lock_error_ps 24.59, spur_dbc -34.09, power_mw 5.69 and `won` in 16 of 16 windows. Both rows miss at ff_cold, because the detector's replicas carry no band bank while the ring runs in band 6 (see lock_corners in the open items).

Run K, `signoff sim signoff/ledam.toml loop --corner tt -j 1 --out /work/dev/runs/loopK` on the cells with the late mutex (commit eb76274 and the late rows), gave the presets of run I (trim 7, cp_gain 20, g 0.212, alpha 0.173) and a static error of +13.9 to +14.0 ps over the last 10 cycles, but printed lock_error_ps 23.81, because the phase walk counted an injected period as a step when the output edge passed the reference edge (note on the phase walk). With the walk mended the same waveforms read lock_error_ps 14.05 and spur_dbc -39.95, with power_mw 4.52 and `won` low in every window. The run took 581 s, its lock run 363 s.

Runs L (tt) and M (ff_cold), `signoff sim signoff/ledam.toml loop --corner C -j 1 --out /work/dev/runs/loopL` (and loopM), are the first on the pump with its own trickle switches (merge 00363c3), the late mutex and the mended walk.

| Figure | tt (L) | ff_cold (M) |
|---|---|---|
| C_loop | 1.0922 pF | 0.9951 pF |
| balance at trim 14, detector alone and with the pump | 33.8 and 37.2 ps of advance | 61.6 and 76.8 ps |
| trim chosen, predicted advance | 6, 12.8 ps | 5, 44.4 ps |
| gain, alpha at the chosen balance | 0.667, 0.173 | 0.348, 0.412 |
| cp_gain, g | 19, 0.219 | 25, 0.214 |
| static error, last 10 cycles | +11.4 to +12.5 ps | +23.8 to +25.1 ps |
| phase walk, last 10 cycles | 15.7 ps | |
| lock_error_ps | 15.73 | 25.09 |
| spur_dbc | -41.82 | -34.01 |
| power_mw | 4.52 | 5.67 |
| won_count, late_count | 0, 0 | 16, 0 |
| wall time, lock run | 531 s, 322 s | 640 s, 353 s |

At tt the output phase still moves by 1.4 to 2.0 ps a cycle over the last 10 cycles while the static error levels off, so the walk sets lock_error_ps. ff_cold misses lock_corners and spur as in run J.

## On the takeover mux

The bench now runs its injection runs at trim code 7, the detector's centre, with six reference edges 30 to 190 ps after the raced fb edge, finds where `won` falls between them, and presets the trim whose moved pump balance lies nearest that flip (one code moves the detector's balance by 1.94 ps of n0's lead, pd_gain at tt). It also counts `early`. When `won` does not fall over the skews, it keeps the centre code's balance and says so. The "advance" of these runs is taken against the run with the reference low, whose window cycle the hold-off now stretches by about 260 ps, so it reads about 300 ps near the balance and only its slope means anything. Each run is `signoff sim signoff/ledam.toml loop --corner tt -j 1 --out RUNDIR`.

| Run | Cells | Result |
|---|---|---|
| L1 | takeover mux on the old ring (commit 1f6e0a1) | ran to its figures (below): locked, with a static error of -31 ps |
| L2 | the merge with the faster ring (7d6ccc4) | stopped: `won` did not fall over the skews |
| L3 | as L2, with the centre code kept when `won` does not fall | stopped: neither the detector's nor the pump's pulse crossed zero over the skews (-46 to -82 ps at every skew), since the window opens after the natural edge on the faster ring (window runs w9 to w11) |

Run L1 printed the following.

| Figure | Value |
|---|---|
| band, vctrl, K_rel, C_loop | 0, 0.8654 V, 1.823 /V, 1.1409 pF |
| reference low: detector net pulse, pump | -280.7 ps, -233.8 ps (the stretched window cycle) |
| balance at trim 7, detector alone and with the pump | 71.8 and 67.0 ps after fb |
| won flip | 80.2 ps after fb |
| trim preset, predicted balance | 2, 79.5 ps after fb |
| gain per ps of the next edge's move, alpha | 0.655, 1.184 |
| cp_gain, g | 21 (20.47 µA), 0.214 |
| static error per cycle | +174, +93, +49, +24, -1, -12, -21, -26, -29, -31, then -31.0 to -32.0 ps over the last 24 cycles |
| lock_error_ps, spur_dbc, power_mw | 31.18, -31.97, 4.44 |
| won, late, early in the last 16 windows | 0, 0, 0 (won high in the first seven windows) |
| cpu_s, wall_s | 812, 675 |

The loop captures without ringing: the error falls monotonically from +174 ps and settles within 10 reference cycles, as a share near 1 predicts. It settles 31 ps from the tie, the ring running 3.9 ps a period fast while each window cycle is 31 ps long, although the injection runs put the pump's balance with trim 2 at the won flip. The two disagree by about 25 ps of reference timing, which the single-edge runs at the provisional cp_gain 12 do not show; the cause is not found. lock_error_ps and spur miss at tt on this run. The detector's gain per ps of the reference is 0.77 in the ring (0.655 per ps of the next edge's move), against 1.03 to 1.04 for the detector alone, because its n0 edge comes through a sense whose delay shrinks as the reference comes later (note on the sense slope), so the detector_gain row misses.

## On the window from the replica itself

These runs are on the mux whose window devices take `p1` from the replica directly, with `refg` gated by `n1` and `acq` as a leg of the replica (window sweeps, the window from the replica itself). Each is `signoff sim signoff/ledam.toml loop --corner CORNER -j 1 --out RUNDIR`.

| Figure | tt, tc-L1 | tt, tc-L2 |
|---|---|---|
| detector | window held open six inverters past `win` | four inverters |
| band, vctrl, K_rel, C_loop | 4, 0.8664 V, 1.552 /V, 1.324 pF | the same |
| reference low: detector net pulse, pump (ps) | -296, -264 | -296.2, -263.6 |
| won flip (reference after fb) | +109.6 ps | +109.6 ps |
| detector balance at trim 7, alone and with the pump | +179.7 and +186.2 ps | +110.3 and +110.0 ps |
| trim preset, gain, alpha | 15, 1.221, 0.983 | 7, 0.634, 0.935 |
| cp_gain, g | 15, 0.215 | 28, 0.215 |
| static error, last 10 cycles | -54.7 to -55.0 ps | -26.5 to -26.6 ps |
| lock_error_ps, spur_dbc, power_mw | 55.45, -27.06, 5.48 | 26.65, -33.38, 5.46 |
| won, late, early in the last 16 windows | 0, 0, 0 | 16, 0, 0 |
| wall time (s) | 996 | 782 |

In tc-L1 the detector balanced 70 ps of reference timing after the `won` flip, which the trim cannot reach. A rerun of one injection run with the detector's nodes probed showed its flops firing twice: once on the window cycle's edges and again on the next cycle's, because winx, `win` held open by six inverters of 0.5 µm length, stayed high for 1.14 ns after `win` fell, and the flops re-arm once their own reset has cleared them. In the cycle after a window nf has not yet recovered from the window cycle, so the second pair carried a large UP pulse (+80 ps in that run). With four inverters the detector balances within 0.7 ps of the `won` flip at the centre code (tc-L2).

The loop then captures without a slip and settles in 15 reference cycles, but 26.6 ps from the tie: the ring runs 3.3 ps a period fast and each window cycle is 26.6 ps long. This is the disagreement of run L1 on the old ring, and its cause is where `won` flips, not the loop. The bench presets the trim at the `won` flip, as TRIM does, but `won` (like the detector) compares `n0` with nf at their senses, and the reference's `n0` edge is steeper than the natural one, so the `won` flip is not the tie: at the flip the ring's next `fb` edge lies 8 to 13 ps late in the target bands at tt after one window from rest (window run tc-w2), and in the closed loop the balance leaves every window cycle 26.6 ps long. Why the closed loop's figure is about twice the single window's was not worked out. lock_typical and spur miss at tt, while power (5.46 mW) is met. The detector's gain per ps of the next edge's move is 0.634 at the balance (0.70 per ps of reference timing), against 1.03 on its own bench, for the same reason, so detector_gain misses.

Run tc-L3 at ss_hot (same cells as tc-L2) chose band 2 at vctrl 0.8361 V (K_rel 1.280 /V, C_loop 1.419 pF), so the faster ring now reaches 800 MHz there. The detector balanced at +109.4 ps of reference timing after fb and `won` fell at +79.6 ps, 30 ps apart, so the trim search went to code 15, where the predicted balance still lay 3.9 ps of reference timing from the flip, with a gain of 0.603 per ps of advance. For g = 0.215 the pump would then need 39.56 µA, beyond its 29.08 µA at code 31, and the bench stopped before its lock run ("cp_gain ... outside 0 to 31"). lock_corners and spur are not measured at ss_hot. The pump's range was designed for a detector gain near 1, which the detector_gain row asks for.

Run tc-L4 at ff_cold (same cells) chose band 7 at vctrl 0.8571 V (K_rel 1.879 /V, C_loop 1.228 pF). The detector alone balanced 4.8 ps of reference timing after the `won` flip, the pump moved that to 4.2 ps before it, and the bench preset trim 6 (predicted 0.9 ps before the flip), cp_gain 20 and g 0.216. The loop captured without a slip, settled in 12 reference cycles to -9.0 ps and printed lock_error_ps 9.08, spur_dbc -42.18 and power_mw 6.51, with `won` high in all 16 windows, gain 0.630 per ps of advance and alpha 0.924. lock_corners and spur are met at ff_cold and detector_gain misses, as at tt. The lock run took 564 s and the bench 1090 s.

Runs at N = 6 and 7 are not part of sign-off. They use the same bench with the ratio set by hand, `LEDAM_LOOP_RATIO=6 signoff sim signoff/ledam.toml loop --corner tt -j 1 --out RUNDIR`.

| Figure | N = 6, tt (tc-L5) | N = 7, tt (tc-L6) |
|---|---|---|
| band, vctrl, K_rel, C_loop | 7, 0.8619 V, 1.701 /V, 1.323 pF | 5, 0.8456 V, 1.682 /V, 1.321 pF |
| won flip, detector balance alone (advance of the next edge) | 374.8 ps, 388.5 ps | 339.6 ps, 345.0 ps |
| trim preset, gain, alpha | 2, 0.663, 0.915 | 4, 0.663, 0.937 |
| cp_gain, g | 25, 0.211 | 25, 0.210 |
| static error, last 10 cycles | -27.0 to -27.8 ps, still settling by 0.1 ps a cycle | -32.9 to -33.6 ps, still settling by 0.1 ps a cycle |
| lock_error_ps, spur_dbc, power_mw | 28.27, -35.81, 4.89 | 33.73, -32.45, 5.10 |
| won, late, early in the last 16 windows | 16, 0, 0 | 16, 0, 0 |
| wall time (s) | 702 | 768 |

At N = 6 and 7 the loop locks as at N = 8, with a static error of the same origin, the `won` flip's distance from the tie.

## The old mux on the faster ring

Run co-loop-tt, `signoff sim signoff/ledam.toml loop --corner tt -j 1 --out RUNDIR` on main at d82250c (the ring rebuilt for speed, the mux before the takeover and the counter's early `en`), chose band 4 at vctrl 0.8667 V (K_rel 1.630 /V, C_loop 1.2177 pF, pump 7.20 to 33.07 µA). The detector alone balanced at 57.9 ps of advance with a gain of 0.951 and alpha 0.393, and trim 7 predicted 26.3 ps of advance with a gain of 0.372. The bench stopped at the gain preset, because cp_gain for 43.16 µA is code 38.3, beyond the pump's 31. lock_typical, spur and power were not measured. The takeover mux replaced this mux (runs tc-L2 on).
