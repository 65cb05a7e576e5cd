# Model runs

This page records the runs of the loop model fitted at the corner (Ledam loop model), first, and below them the runs of the earlier behavioural model, whose cases (`python -m ledam.model`) were removed with it.

## Model bench runs on the takeover mux

Every run is `LEDAM_WORKERS=W signoff sim signoff/ledam.toml model --corner CORNER -j 1 --out /work/dev/runs/RUN` on the blocks of main with the takeover mux and the ring rebuilt for speed, where W is 2 for mt-tt1 to mt-tt3 and 1 for the runs made two at a time. The wall time of a one-worker run is about twice that of a two-worker one.

### Fit per corner

The takeover figures are read in the 800 MHz band at the vctrl that gives 800 MHz there. Alpha and d are the line n0 = alpha (s + d) + (1 - alpha) H through the four skews nearest the `won` flip (Ledam loop model, Fit at a corner).

| Figure | tt (mt-tt3) | ss_hot (mt-ss_hot) | ff_cold (mt-ff_cold) |
|---|---|---|---|
| band 0 / band 15 at vmid (MHz) | 1252.9 / 340.7 | 991.3 / 239.6 | 1653.8 / 512.4 |
| 800 MHz band, race vctrl (V), K_rel at vmid (/V) | 3, 0.798, 1.60 | 1, 0.718, 1.21 | 7, 0.864, 1.84 |
| duty cycle at `out` | 47.61% | 45.22% | 49.53% |
| W, W with `acq` (share of T) | 3.34%, 11.16% | 3.01%, 11.17% | 3.69%, 11.60% |
| alpha, reference to n0 delay d (ps) | 0.865, 77.6 | 0.841, 101.9 | 0.837, 53.4 |
| hold-off H (ps) | 276.6 | 267.8 | 249.5 |
| `won` flip (ps of advance, ps of reference skew) | -63.6, -47.3 | -63.5, -77.1 | -44.9, -48.3 |
| `late` threshold (W), `early` threshold (ps) | 41.8, 90.1 | 37.8, 89.3 | 46.2, 101.9 |
| detector gain per ps of skew, balance at code 0 (ps), step (ps a code) | 0.671, -23.2, -2.88 | 0.687, -35.9, -3.17 | 0.648, -22.4, -2.64 |
| detector reset (ps) | 397 | 536 | 306 |
| C_loop (pF), I_cp codes 0 and 31 (µA), up/down mismatch | 1.320, 7.20, 33.07, 0.03% | 1.413, 6.33, 29.09, 0.04% | 1.232, 8.26, 37.95, 0.03% |
| trim preset | 8 | 13 | 10 |

W at tt agrees with the window bench's 3.2% to 3.8% (8.36% with `acq`), and alpha with its 0.83 to 0.84 around the `won` flip (run tc-w2). The `late` sampler never rose in the race at any of the three corners, as in the window bench at tt, so its threshold is taken as W.

### Figures

| Run | Corner | bandwidth_mhz (N = 6, 7, 8) | lock_time_us | min_pulse_pct | Wall time |
|---|---|---|---|---|---|
| mt-tt3 | tt | 1.76, 2.07, 1.79 (missed) | 21.24 (missed) | 45.65 (met) | 12.5 min |
| mt-ss_hot | ss_hot | not measured | not measured | not measured | 11.9 min, one worker |
| mt-ff_cold | ff_cold | 3.28, 5.00, 2.47 (missed) | 20.78 (missed) | 43.84 (met) | 19.5 min, one worker |

In mt-tt3 the three ratios locked at 17.50, 17.80 and 21.24 µs from reset release, and again after the ratio write 6 to 8 (44.18 µs), the reference's return (62.94 µs), the reset (38.84 µs) and the ratio write 8 to 6 (54.76 µs). TRIM moved from the preset 8 to code 9 in every run. N = 8 is the slowest because FREQ runs twice for about 6 µs each (3.86 to 10.16 µs, then after GAIN moved the code from 11 to 17, 13.50 to 19.50 µs), so lock_time misses 20 µs by 1.24 µs. After the 30 ps phase step n0's advance decays by about 0.89 a cycle (for example -2.8, -3.1, -2.7, -2.4, -2.1 ps at N = 8), which gives 1.76 to 2.07 MHz. The loop gain per cycle is thus about 0.11 in place of the 0.17 to 0.27 that 3 to 5 MHz needs, which matches a GAIN code chosen for a detector gain of 1 while the detector gives 0.67 per ps of skew (review finding R28). The narrowest pulse, 45.65%, is at 64.01 µs in the N = 8 run, where the reference sticks high, against a fitted duty cycle of 47.61%.

In mt-ss_hot no ratio locked. N = 6 went through BAND (band 5), FREQ and GAIN (code 28), and TRIM then walked from the preset 13 to 14 and 15 and ended in `trim_fail` at 21.88 µs. In the race the span's last code puts the balance only 6.3 ps past the `won` flip. N = 7 and 8 ended in `cal_fail` in GAIN at 11.8 and 12.0 µs, with the code still at 11. Against tt, the tuning gain at vmid is 1.21 /V in place of 1.60, the loop capacitance is 7% larger and the pump 12% weaker. The cause of both failures was not traced in this round.

In mt-ff_cold every ratio locked, at 19.24, 20.78 and 18.10 µs from reset release, and again after every event (37.64, 59.58, 41.90 and 51.98 µs). N = 7 misses 20 µs by 0.78 µs. The settling after the phase step gives 3.28, 5.00 and 2.47 MHz, so N = 8 falls below 3 MHz, and no pulse fell below 43.84% (N = 6 at 22.03 µs) against a fitted duty cycle of 49.53%.

### Planted circuit fault

The fault `output_pullup_narrow` (tests/faults/output_pullup_narrow.patch) enters the output driver's pull-up MPB3 in outgate with one finger's width, 5.75 µm, as its total width in place of 46 µm. The rising edge of `out` into 200 fF then comes late while the falling edge does not, and no calibration trims the duty cycle. It was run once by hand on a copy of the tree with the patch applied and `make netlists` run: `LEDAM_WORKERS=1 signoff sim signoff/ledam.toml model --corner tt -j 1 --out /work/dev/runs/mt-fault-tt` in that copy.

With the fault the duty cycle at `out` in the free run fell from 47.61% to 31.95%, and the narrowest pulse over the three runs was 31.56% against 45.65% without it, so sequence_pulse is missed at tt where it is met on the clean tree. Every ratio still locked, at 14.90, 16.56 and 19.86 µs. The other takeover figures moved little (alpha 0.863, d 77.0 ps), but the `won` flip moved by 1.6 ps of skew and the trim preset became 9. N = 8 then locked 1.38 µs sooner than in mt-tt3, which shows that the lock time at tt lies within a few percent of its limit and follows the preset.

### Runs while building

| Run | Change | Result |
|---|---|---|
| mt-tt0 | first try | stopped before measuring, since build/bringup/ledam_cosim.so had not been built in the worktree (`make cosim`) |
| mt-tt1 | the bench as it stood in main | alpha 0.448 and d 119.0 ps from the old mux's fit, trim preset 15, and all three ratios ended in `trim_fail` (N = 6 at 15.86 µs), so no row printed a figure; 8.0 min (see the model notes) |
| mt-tt2 | share fit and ring module with the hold-off, trim preset at the `won` flip | alpha 0.865, d 77.6 ps, preset 8, every ratio locked (17.50, 17.80 and 21.24 µs), but the bench stopped because the N = 8 run did not end: the relock after the ratio write to 6 at 34 µs was still in TRIM at 53.6 µs when the reference stuck high at 54 µs. The relock after a ratio write takes about 20 µs on this ring, so N = 6's reference loss moved from 44 to 50 µs and N = 8's stuck reference from 54 to 64 µs, and both runs end at 66 µs |
| mt-tt3 | the later events | the tt figures above |

## Model bench runs on the old mux

Every run is `LEDAM_WORKERS=2 signoff sim signoff/ledam.toml model --corner CORNER -j 1 --out /work/dev/runs/RUN` on the blocks of main, whose mux has no hold-off and no `early` sampler and whose detector has no band bank. The figures that come from the takeover mux (alpha, the reference delay, the hold-off, the `early` threshold, the detector's gain and balance) therefore stand on the old mux in every run below, and the `early` threshold is taken as `late`'s.

### Fit per corner

The final runs are md-model2-tt, md-model3-ss_hot and md-model3-ff_cold, on the controller that sizes FREQ's trickle steps from the last one. The takeover figures are read at the vctrl where the 800 MHz band gives 800 MHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0 / band 15 at vmid (MHz) | 789.9 / 383.4 | 572.4 / 251.8 | 1077.2 / 584.5 |
| 800 MHz band, race vctrl (V), K_rel at vmid (/V) | 0, 0.853, 1.89 | 0, 1.215, 1.78 | 6, 0.884, 2.11 |
| duty cycle at `out` | 47.41% | 46.57% | 49.77% |
| W, W with `acq` (share of T) | 4.12%, 10.31% | 2.11%, 4.29% | 5.12%, 13.78% |
| alpha, reference to n0 delay (ps) | 0.358, 104.6 | 0.206, 144.2 | 0.395, 72.5 |
| hold-off (ps) | 0 | 0 | 0 |
| `won` tie, `late` threshold (ps of advance) | -0.10, 25.1 | -0.02, 26.2 (late never fired, taken as W) | +0.16, 27.3 |
| detector gain per ps of skew, balance at code 0 (ps), step (ps a code) | 0.205, +59.1, -11.80 | 0.250, +124.0, -17.95 | 0.197, -2.4, -10.29 |
| detector reset (ps) | 320 | 234 | 301 |
| C_loop (pF), I_cp codes 0 and 31 (µA), up/down mismatch | 1.092, 7.20, 33.07, 0.03% | 1.194, 6.33, 29.09, 0.04% | 0.996, 8.26, 37.95, 0.03% |
| trim preset | 14 | 15 (the end of the span) | 7 |

W at tt agrees with the window bench's 3.36% to 4.17% (winM). The `early` threshold is taken as `late`'s in every run.

### Figures

| Run | Corner | bandwidth_mhz (N = 6, 7, 8) | lock_time_us | min_pulse_pct | Wall time |
|---|---|---|---|---|---|
| md-model2-tt | tt | 2.63, 2.91, 2.63 (missed) | 17.80 (met) | 47.08 (met) | 9.8 min |
| md-model3-ss_hot | ss_hot | not measured | not measured | not measured | 5.4 min |
| md-model3-ff_cold | ff_cold | not measured | 19.12 (met) | 48.05 (met) | 10.1 min |

In md-model2-tt the three runs locked at 17.80, 14.74 and 14.12 µs, locked again after the ratio write 6 to 8 (36.80 µs), after the reference came back (50.96 µs), after the reset (38.94 µs) and after the ratio write 8 to 6 (49.12 µs), and no pulse of `out` fell below 47.08%, which is the fitted duty cycle of 47.41% less the jitter of the time step. After the 30 ps phase step n0's advance reached only 0.3 to 3.7 ps, since the loop balances where the old mux hardly injects, and the slow second mode that follows sets the bandwidth of 2.6 to 2.9 MHz. Review finding R23 expects this of the old mux; the figure is a rough one, from settlings of a few ps.

In md-model3-ff_cold the runs locked at 19.12, 16.14 and 17.80 µs and again after every event (40.40, 51.18, 40.34 and 50.16 µs), and no pulse fell below 48.05%. The settling after the phase step is lost in a limit cycle of about 1 ps, in which the ring's edge moves in and out of the old mux's one-sided injection (for example +0.5 ps for 15 windows, then -0.2, -0.1, +0.8, +1.9 ps at N = 8), so the fit found a growing mode and the bandwidth is not measured.

In md-model3-ss_hot no ratio locked: BAND found band 0 at 572.4 MHz at vmid, 28% below 800 MHz, past the fine range's 3/16, so N = 8 ended in `cal_fail` at 2 µs (review finding R24), and at N = 6 and 7 the fitted preset was code 15, the end of the trim span, so TRIM could not walk past the detector's balance and ended in `trim_fail` (findings R25 and R27). The old mux and ring cannot lock at ss_hot in the model, and the rows print no figure there.

### Temperature drift

Command `LEDAM_WORKERS=2 signoff sim signoff/ledam.toml drift --corner tt -j 1 --out /work/dev/runs/md-driftB`: the bench `ledam.driftrun` fits the model on the tt models at -40 °C and at 125 °C (the corner's header with its `.temp` changed, in the run folder), locks the cold model at N = 8 under the bring-up code, and from 24 µs drifts the band's frequency linearly to its hot value over 20 µs, holds it for 5 µs and returns over 20 µs, with the band held. The drift is the ratio of the two fits at the cold lock's vctrl. The ramp, 165 °C in 20 µs, is far faster than any temperature change of the part, which only makes the tracking harder.

| Figure | Value |
|---|---|
| 800 MHz band at -40 °C, vctrl of the lock | band 1, 0.853 V, 800.3 MHz |
| the same band and vctrl at 125 °C | 678.5 MHz, a drift of -15.22% |
| lock | 14.76 µs from reset release, gain code 8, no loss of lock from the drift's start to the end (69 µs) |
| vctrl cold and hot | 0.8530 V and 0.9352 V |
| narrowest pulse of `out` during the drift | 47.79% of the period |
| g = T_ref K_rel I_cp G_pd / C_loop at code 8 | 0.0267 cold, 0.0164 hot, against 0.172 to 0.228 |

Lock held and no pulse fell below 40%, but g missed its range at both ends, and the band drifted by three times the ±5% that the plan gives the bias. Both stand on the blocks of main: g is low because the old detector gives 0.20 to 0.25 ps a ps of skew while GAIN sets the code for a detector gain of 1 (review finding R28), and the drift is that of the ring's fixed bias over temperature. At -40 °C `won` never fell over the race (the open item won-bands), so its flip was taken at the tie. The first drift run (md-driftA) stopped there, before that fallback existed.

### Runs while building

| Run | Change | Result |
|---|---|---|
| scratch decks, /tmp | ring module alone, 1.2 ns period set | 1200.001 ps at a 5 ps step, 1200.018 ps at 20 ps |
| scratch, first model deck | whole model, fixed controls | ring 4% fast: OpenVAF folded a tanh step (see the model notes), replaced by a logistic step |
| scratch | takeover under the trapezoidal rule | the derivative node rang and the pull stopped the ring, so the runs use Gear |
| scratch | first cosimulation, guessed figures, N = 8 | locked in 12.6 µs from reset release, 51 s for 15.5 µs |
| md-modelA, 1 worker | first bench | free runs of 72 ns took 60 s each; stopped, runs cut to 21 to 36 ns and bands 0 and 15 |
| md-modelA, again | band law and quadratic tuning fit | the tuning at band 0 is flat below 0.65 V (570.6 MHz at 0.45 V, 590.0 at 0.65 V) and steep at vmid, so a cubic fit is replaced by seven measured levels; the race placed the reference no earlier than 40 ps before the natural edge, where the old mux never injects (its reference reaches n0 106 ps after crossing) |
| md-modelA, wider race | skews from -250 to +30 ps | fit as in the table above; the N = 6 run stopped with "Timestep too small" at 35.97 µs, from a hold-off of 0.07 ps (see the model notes) |
| md-modelB | hold-off floor of 1 ps, sharp window close, slope input `refd` | every run through; bandwidth 3.98 to 4.07 MHz from a second-order recursion fitted to the settling, lock 19.36 µs, narrowest pulse 47.09%; 19.2 min, because each run's reference was one PWL of about 160,000 points, which ngspice walks from its start at every evaluation |
| md-modelC | reference as pulse trains, bandwidth from a fit of two modes | tt: bandwidth 2.08 to 2.22 MHz, lock 17.80 µs, narrowest pulse 47.10%, 11.2 min. The recursion fit of run B had returned a complex pair (0.78) for two close real poles; the two-mode fit gives 0.85 on the same sequence |
| md-model1-ss_hot | W as a share of T; the race at the 800 MHz operating point | failed in the race: at 1.215 V no skew from -250 ps reached W, so the share could not be read; the race then started at -400 ps |
| md-model1-ff_cold | as md-model1-ss_hot | failed: the N = 6 bring-up timed out with FREQ swinging about its target (vctrl 0.8816, 0.8861, 0.8828, 0.8851 V and so on for 20 µs), since a trickle window moved the ring by 0.17% against the 0.1% that FREQ sized its steps for. FREQ now sizes each step from the last (Logic sweeps, runs 18 to 24) |
| md-model2-tt | as md-model1, FREQ halving its steps after an overshoot | first of two runs under this name: lock 20.70 µs at N = 6, missed, from the extra counts; the controller was changed again and the run repeated |
| md-model2-ss_hot | race from -400 ps | every ratio failed to lock, and the bench stopped on a run with only 8 rising and 7 falling edges of `out`; pulses are now judged only with eight edges of each kind |
| md-model2-ff_cold | as md-model2-ss_hot | the N = 6 settling after the phase step (+4.5, +0.7, -0.6, -0.8 ps) ran into a limit cycle of about 1 ps, the two-mode fit found a growing pole (1.063) and the bench stopped; such a settling now leaves the bandwidth unmeasured |
| md-model2-tt | final controller | the tt figures above |
| md-model3-ss_hot, md-model3-ff_cold | final controller and bench | the ss_hot and ff_cold figures above |

## Behavioural model (removed)

The behavioural blocks are in model/behav/, the loop deck comes from `ledam.loopdeck`, and the model cases came from `python -m ledam.model`. The records below are of those runs. Decks named build/run/model/... stayed in that folder with their log. The first runs used small decks in a scratch folder outside the repository, which were not kept.

### Bridge and table checks

`ngspice -b lut.sp` in the scratch folder, a `d_lut` fed by two pulse sources and a `d_dff`. The first input of `d_lut` is the least significant bit of the table index, and a flip-flop's output follows its clock by `clk_delay` plus `rise_delay`.

`ngspice -b sr.sp` in the scratch folder, a `d_dff` with its clock and data tied to a `d_pulldown` and pulses on set and reset. The output stays high after set is released and falls with reset, so an asynchronous set can serve as the capture stage's arming flop.

`ngspice -b dup.sp` in the scratch folder, two subcircuits of one name. ngspice used the first definition without a warning, which fixed the include order of the loop deck.

### Ring alone, first calibration

`ngspice -b tfree.sp` in the scratch folder, the ring alone at band 6 and 0.85 V with a 2 ps step and the stages' input width at 50 mV.

| kshape | plead | Frequency (MHz) | p1 lead (% of T) | Duty (%) |
|---|---|---|---|---|
| 1.0 | 0.266 | 899.6 | 3.89 | not printed |
| 1.1245 | 0.233 | 1011.6 | 3.503 | 50.0 |
| 0.8893 | 0.233 | 800.05 | 3.503 | 50.0 |

The first run also printed a failed measure of `v(n0)`, whose name inside the ring is `xr.n0`. The second moved kshape the wrong way.

### Pump alone

`ngspice -b tcp.sp` in the scratch folder, the pump with the behavioural bias and loop capacitor, a 1 ns up pulse and a 2 ns down pulse, `cp_gain` = 10.

| Run | Result |
|---|---|
| 1 | no operating point, singular node `xcp.x` (see the note on B-source traps) |
| 2 | parse error, two sources named `Bup` |
| 3 | 504.6 µA up, 443.7 µA down |
| 4 | as 3, with the scale node printed at 3.6e9 |
| 5 | 26.26 µA up, 26.13 µA down |

### Counter alone

`ngspice -b tsc.sp` in the scratch folder, `selcnt` at N = 8 from an 800 MHz `ck` source. The first run listed `nwin` among the analog nodes, which showed the clash in the note on node names. After the fix the state stepped 0 to 7 and wrapped, `win` was high from the seventh `ck` edge (8.54 ns) to the eighth (9.79 ns), and `div` rose at 4.79 ns and fell at 9.79 ns.

### Free loop

`ngspice -b loop.sp` in build/run/model/try_free8, a loop deck at N = 8 with `inj_en` and `cp_en` low, `vctrl` at 0.85 V, 3 reference cycles.

| Run | Change | Result |
|---|---|---|
| 1 | 200 steps a cycle | 1250.5 ps period, out edges ±3 ps from period to period |
| 2 | 500 steps a cycle, AND of the gate and capture edge moved to analog signals | out edges clean, "singular matrix" at `xdut.p1` and `xdut.xpd.ri`, gmin and source stepping failed before the transient found its start |
| 3 | one signed current a node | "singular matrix" at `xdut.xring.ld` |
| 4 | supply scale floored at 0.5 V | as 3 |
| 5 | `.nodeset` of `speed` | no warning, 1249.97 ps period |
| 6 | ring input width 5 mV | 1388.7 ps period, ±0.3 ps from period to period |

### Ring alone, second calibration

`ngspice -b ring_cal.sp` in build/run/model/ring_cal, the ring alone at band 6 and 0.85 V with the 5 mV input width.

| Step | kshape | plead | klate | Frequency (MHz) | p1 lead (% of T) | Duty (%) | ck and p2 delay (ps) |
|---|---|---|---|---|---|---|---|
| 2.5 ps | 0.98794 | 0.233 | 5 | 800.000 | 3.186 | 50.0 | 50.2, 50.6 |
| 2.5 ps | 0.98794 | 0.262 | 5 | 800.000 | 3.501 | 50.0 | 50.2, 50.6 |
| 1 ps | 0.98794 | 0.262 | 4.3 | 799.969 | 3.501 | 50.0 | 50.3, 50.3 |

kshape was then set to 0.98798 for 800.0 MHz at a 1 ps step. That value was not run on the ring alone.

### Loop cases while building

`.venv/bin/python -m ledam.model --case CASE --no-plot` (an option since removed), or `.venv/bin/python -m ledam.model` for all cases, each making its free runs and lock run in build/run/model/CASE_free and CASE_lock.

| Run | Blocks and step | Case | Result |
|---|---|---|---|
| 1 | input width 50 mV, 500 steps a cycle | n8_late | static error stayed at 39.7 ps, `won` 0 of 16. `win` and `sel` at 0.9 V (see the note on the node clash) |
| 2 | node clash fixed | n8_late | `lock_error_ps` 5.45, `won` 10 of 16, static error ringing between −5.8 and +6.1 ps (see the note on the mux stage) |
| 3 | input width 5 mV, refitted ring | n8_late | `lock_error_ps` 6.97, `spur_dbc` −47.1, `won` 16 of 16, static error about 5 ps with ±1 ps of noise |
| 4 | klate 4.3 | all four cases | n6_late 5.59 ps, −51.1 dBc, 16 of 16. n8_late 5.85 ps, −46.9 dBc, 16 of 16. n7_late and n8_early stopped after three free runs missed their error by 1.28 and 3.77 ps |
| 5 | free-run period from a line fit | n7_late, n8_early | both stopped again after three free runs (41.12 and −39.86 ps) |
| 6 | 1 ps step | all four cases | n6_late 5.09 ps, n7_late 5.45 ps, n8_late 5.50 ps, all 16 of 16. n8_early settled (5.91 ps, 16 of 16), a miss of its expectation |
| 7 | case n8_early_narrow added | n8_early_narrow | rang between −43.2 and +44.0 ps, `won` 2 of 16 |
| 8 | `won` by window printed, g fitted | all five cases | as 6 and 7, `won` sampled once before the first window |
| 9 | first window sample moved after the start | all five cases | the figures of Behavioural loop model. The script exited with status 1 for n8_early |
| 10 | legend of the figure moved below the plots | all five cases | identical printout, figure redrawn |

Runs 8, 9 and 10 took 11, 12 and 12 minutes.

### Debug decks

`ngspice -b loop.sp` in build/run/model/dbg, the lock deck of n8_late cut short, with `sel`, `win`, `inj`, `up`, `dn`, `p1`, `p2`, `ck`, `n0`, the detector's replica edge and the late delay node written as well.

| Run | Deck | Result |
|---|---|---|
| 1 | loop case 1, 60 ns | `win` and `sel` at 0.9 V, `inj` never rose |
| 2 | loop case 2, 120 ns | `inj` 31.5 ps ahead of `fb` advanced `n0` by 7 ps only |
| 3 | loop case 3, 420 ns | lag at the mux 8.6 ps, late sample 32.4 ps after `inj` (2.6% of T), `sel` 35 ps ahead of the natural edge |
| 4 | loop case 6, 200 ns, 1 ps step | late sample 39.4 ps after `inj` (3.2% of T), `p1` lead 43.8 ps (3.5%), `sel` lead 35 ps (2.8%), with `acq` about 150 ps (12%), detector lag 8.5 ps |

### Time step of the free ring

`ngspice -b f_VCTRL_STEP.sp` in build/run/model/step_check, the free run of n8_early at three values of `vctrl` and two largest steps, 4 reference cycles each.

| `vctrl` (V) | Static error, 2.5 ps step (ps) | Static error, 1 ps step (ps) | Spread of single periods, 2.5 / 1 ps step (ps) |
|---|---|---|---|
| 0.85896 | −39.92 | −37.11 | 1.90 / 0.03 |
| 0.85838 | −39.79 | −34.68 | 1.95 / 0.04 |
| 0.85781 | −39.86 | −32.30 | 1.57 / 0.05 |

At 1 ps the error follows `vctrl` by 2.4 ps a step, as K_rel predicts. At 2.5 ps it does not (see the note on bridges and the time step).

### Ports of the window enable

`.venv/bin/python -m ledam.model`, after the behavioural `selcnt` gained its `en` output and `sel` became the wide window (`en` and not `p2`), and the behavioural `ring` took `en` and `acq` and made its own narrow window from `en`, `p1`, `p2` and `acq`, as `sel` was made before. The figures are those of the earlier record to within 0.2 ps: n6_late, n7_late and n8_late settle to 5.09, 5.44 and 5.74 ps with `won` in 16 of 16 windows, n8_early settles after one swing (its listed miss stands), and n8_early_narrow rings (39.11 ps). The run took 9 min 23 s.
