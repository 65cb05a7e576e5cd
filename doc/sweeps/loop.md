# Transistor loop runs

## Bench

The `loop` bench (`.venv/bin/python -m ledam.loopbench`) measures the blocks at the corner, presets the loop from those figures and runs the whole transistor deck (spice/ledam.spice) at N = 8. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in its own folder under $SIGNOFF_DIR. You run it with

    make netlists
    signoff sim signoff/ledam.toml loop --corner tt

The steps are the following.

| Step | Deck | What it gives |
|---|---|---|
| vmid | `bias` and `cp`, operating point | `vmid` |
| band | ring, counter, detector, gate and refbuf with vctrl from a source, injection off, 50 points a period | frequency of bands 0 and 15, then of the predicted band and its neighbours, at vmid. The band nearest 800 MHz is kept |
| tune | as band, 200 points a period | vctrl for 800 MHz slowed by the phase error (40 ps a reference cycle), K_rel = (1/f) df/dvctrl by secant steps |
| pump | `bias` and `cp` at the tuned vctrl, operating points | up and down current of every `cp_gain` code |
| capacitance | whole top, ring stopped, AC at 1 MHz | C_loop on vctrl |
| race | as tune, injection on, `acq` low | for each window the skew of fb behind `ref`, the net detector pulse, the advance of n0 over its natural fall, `won` and `late` |
| lock | whole top from the presets, `acq` low, 30 reference cycles | lock_error_ps, spur_dbc, power_mw, won_count |

The race places each window's reference edge 25 to 55 ps ahead of where the natural fb edge is expected, at trim codes 0, 4, 8, 12 and 15, so that every window injects. The detector gain is the slope of the net pulse against the skew at code 8, the balance of a code is its skew less the net pulse over the gain, and codes between are interpolated. The n0 tie is the skew less the advance, taken over the windows that moved n0 by more than 12 ps and lie within 3 ps of the earliest tie (a reference ahead of the window opening injects at the opening and reads as a later tie). The natural n0 delay comes from the cycles of the same run that hold no window.

The presets are the following.

| Preset | Rule |
|---|---|
| band, vctrl | from the tune step, so the ring starts 40 ps a cycle slow |
| trim | the code whose balance lies nearest 10 ps behind the n0 tie. The bench stops when no code comes within one step of it |
| cp_gain | the code whose measured current is nearest I_cp = 0.215 C_loop / (T_ref K_rel G_pd). The bench stops when that current lies beyond codes 0 to 31 |
| start | ring and counter released so that the 8th fb edge lags the reference by the balance plus the 40 ps phase error |

The bench prints g_preset = T_ref K_rel I_cp G_pd / C_loop from the measured figures, `won_count` (windows of the last 16 in which `won` was high), `late_count`, the trim, `cpu_s` (CPU time of every ngspice run) and `wall_s`.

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
