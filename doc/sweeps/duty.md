# Duty bench runs

## Bench

The duty bench (`signoff sim signoff/ledam.toml duty --corner CORNER`, ledam/dutybench.py) runs the ring with its bias, the real counter and reference buffer, the ck buffer and the output gate and buffer into 200 fF, with the detector's input buffer and a controller flop as stand-ins. For each of N = 6, 7 and 8 it chooses the band nearest N x 100 MHz at `vmid` from bands 0 and 15, steps `vctrl` until the free ring is within 1% of the target, and measures the free ring's period after 60 ns, once vpc has settled. A last run then enables injection with the reference at exactly N times that period, its rising edges at the ring placed on the windows' fb edges of the free run, as the loop would hold it. The duty cycle of out (and of ck) is its high time over whole periods at half supply, over the last two reference cycles, and `duty_pct` is the one of the three ratios farthest from 50%.

| Figure | Meaning |
|---|---|
| `duty_pct` | out's duty cycle of the ratio farthest from 50% (rows duty and duty_mismatch) |
| `duty_N_pct`, `duty_N_narrow_pct`, `duty_N_wide_pct` | out's mean duty cycle at N, and its narrowest and widest pulse |
| `ck_duty_N_pct` | ck's mean duty cycle over the same periods |
| `band_N`, `vctrl_N_v` | the operating point |

The log also prints fb's rising edge less the reference at the ring in each window, which shows whether the injection holds.

## Runs

Each run is `signoff sim signoff/ledam.toml duty --corner CORNER -j 1 --out /work/dev/runs/RUN`.

| Run | Corner | Ring | Bench | N = 6, 7, 8 (%) | `duty_pct` | Wall time |
|---|---|---|---|---|---|---|
| nz-duty-dev1 | tt | before the rebuild for speed | reference matched to the last 50-step tuning run, 100 steps a period, measured over 3 cycles | 48.72, 48.21, 47.72 | 47.72 | 282 s, one worker |
| nz-dutyA | tt | before the rebuild | a 100-step free run from 15 ns sets the reference | 48.81, 48.28, 47.76 | 47.76 | 167 s, two workers |
| nz-dutyB | tt | before the rebuild | free run and reference from 60 ns | 48.79, 48.28, 47.77 | 47.77 | 268 s, two workers |
| nz-dutyC | tt | before the rebuild | 50 steps a period, six reference cycles before the two measured | 48.53, 48.12, 47.64 | 47.64 | 233 s, two workers |
| ny-duty-tt | tt | faster ring | as nz-dutyC, band-end runs sized for each end | 50.33, 49.93, 49.70 | 50.33 | 209 s, two workers |
| ny-duty-ss_hot | ss_hot | faster ring | as ny-duty-tt | 48.12, 47.80, 47.50 | 47.50 | 174 s, two workers |
| ny-duty-ff_cold | ff_cold | faster ring | as ny-duty-tt | 52.20, 51.72, 51.54 | 52.20 | 310 s, two workers |

In all three runs fb came earlier against the reference in each reference cycle (see the note on the ring running away from the reference). In nz-dutyB fb lies 3 to 4 ps ahead of the reference at the first window and then 77 to 107 ps, 45 to 71 ps and 28 to 41 ps further each cycle. The mean duty moved by at most 0.1% between the three runs.

These three runs were started without `--samples 0`, so signoff went on to the duty_mismatch row's 30 samples at tt, one after the other, until they were stopped by hand: nz-duty-dev1 finished samples 1 to 22, nz-dutyA 1 to 8 and nz-dutyB 1 to 3. The samples of the three runs agree within 0.05% except sample 8 (50.60% in dev1, 49.47% in dutyA), so each seed draws the same mismatch in every run. Over the 22 samples of nz-duty-dev1, on the ring before the rebuild, `duty_pct` had a mean of 47.52%, a standard deviation of 1.25% and a range of 45.70% to 50.60%, and 6 of the 22 fell below 47%. Each sample took 290 to 530 s with one worker beside the other runs. Every run of the duty bench by hand now passes `--samples 0`.

In nz-dutyC fb moved against the reference by 77 to 107 ps at the second window and by 9 to 17 ps at the last, so the advance had not quite died out, and out's pulses spanned 0.2% to 0.4% at each ratio against 1.5% to 2.1% in nz-dutyB.

The n8 run of nz-dutyB was repeated with plain ngspice in its folder at 50 and 200 steps a period: the mean duty read 47.806% and 47.758% against 47.766% at 100 steps, so the bench now runs at 50 steps, where a run takes 31 s against 60 s.

ck's duty is 0.15% to 0.18% above out's, the gate and buffer's shift, so the ring sets the duty cycle. Before the rebuild for speed the ring's ck ran at 47.9% to 48.9% at tt over the three operating points.

## Faster ring

The runs ny-duty-tt, ny-duty-ss_hot and ny-duty-ff_cold were made on the ring rebuilt for speed, with the counter's early `en`, one after the other with `LEDAM_WORKERS=2` and `--samples 0`.

| Corner | N | Band, `vctrl` | out mean, narrowest, widest (%) | ck mean (%) |
|---|---|---|---|---|
| tt | 6 | 6, 0.8174 V | 50.33, 49.70, 51.62 | 50.58 |
| tt | 7 | 5, 0.8497 V | 49.93, 49.39, 51.16 | 50.18 |
| tt | 8 | 3, 0.8002 V | 49.70, 49.28, 50.83 | 49.99 |
| ss_hot | 6 | 3, 0.7432 V | 48.12, 47.34, 49.66 | 48.52 |
| ss_hot | 7 | 2, 0.7568 V | 47.80, 47.18, 49.21 | 48.21 |
| ss_hot | 8 | 1, 0.7409 V | 47.50, 46.99, 48.80 | 48.00 |
| ff_cold | 6 | 12, 0.8853 V | 52.20, 51.60, 53.38 | 52.11 |
| ff_cold | 7 | 9, 0.8701 V | 51.72, 51.22, 52.94 | 51.80 |
| ff_cold | 8 | 7, 0.8607 V | 51.54, 51.01, 52.59 | 51.57 |

The duty row is met at every corner, with 0.50% to spare at ss_hot (N = 8) and 0.80% at ff_cold (N = 6). The duty cycle falls by 0.6% to 0.7% from N = 6 to N = 8 at every corner, and out lies 0.25% to 0.50% below ck at tt and ss_hot and within 0.09% of it at ff_cold.

fb does not settle against the reference within the run. At every corner and ratio it runs 73 to 115 ps ahead of the reference at the second window and 210 to 303 ps ahead at the last, still moving by 4 to 5 ps a cycle. Read one reference cycle at a time (N = 6 and 8), out's mean duty falls by 0.2% to 0.3% over the eight cycles, most of it in the first four, and the last four still differ by up to 0.18% at ff_cold. The reference takeover will change the mux and this behaviour, so the bench is kept as it is until then.

### Re-centring

No corner misses, so the sizes are unchanged. To size the lever for later, the ck recorded in each run was replayed into the output gate and buffer alone (scratch script ny-scratch/gate_replay.py, which writes a PWL source from the run's ck and runs outgate into 200 fF with the run's own header and cells). The replay reads out's duty 0.08% to 0.38% lower than the runs themselves, so only its differences were used.

| Change | ss_hot N = 8 | tt N = 8 | ff_cold N = 6 |
|---|---|---|---|
| none (replay shift of out against ck) | -0.88% | -0.38% | -0.07% |
| XMPB1 4.4 to 5.5 µm | +1.06% | +0.89% | +0.53% |
| XMNB1 1.5 to 1.2 µm | +1.60% | +1.09% | +0.57% |
| XMPB1 4.4 to 6.6 µm | +1.85% | +1.54% | +0.90% |

The first buffer inverter's threshold moves ss_hot two to three times as far as ff_cold, because nb's edges are slowest there. Balancing the margins of the two extremes would take about +0.2% at ss_hot and +0.1% at ff_cold, XMPB1 near 4.6 µm, which gains 0.2% at ss_hot. That is kept for the mux of the takeover, which will move the ring's own duty cycle.

## One-session bench

The bench now runs the whole corner in one ngspice process, which Python drives through a pipe (ledam/spicesession.py). The deck is parsed once, so the band-end runs and the three ratios see the same mismatch draw and the 3.4 s of model parsing is paid once. Between analyses the sources for `vctrl`, the band, the ratio and `inj_en` are altered, and a transient that is halted with `stop when time` can be altered and resumed.

1. `vmid` is read from the operating point of the ring deck itself (0.8450 V at tt, as the pump deck gave), so the pump deck and its run are gone.
2. Bands 0 and 15 run at `vmid` with the reference at 100 MHz and injection off, at the old step and fit, and the band is predicted from them as before. The run stops once its edges are in. The band-0 run also gives the reference buffer's delay.
3. For each of N = 8, 7 and 6, one transient starts with `inj_en` high and the reference held low. Each `vctrl` value runs 20 ns and the period is fitted over one reference cycle. A secant step follows until the ring lies within 1% of the target. The first guess comes from the previous ratio's band at `vmid`.
4. The ring then runs on one reference cycle at a time until the fitted period moves by less than 0.01% from one cycle to the next. The reference starts at N times that period on the next window's fb edge, and the duty cycle is measured as before, over the two reference cycles that follow six cycles of convergence.

The run is stopped at the measured cycles' last edge plus three periods, rather than 0.7 reference cycles after the measured start.

### Period settling

The reference must be matched to the settled period. In dm-dev1, N = 8 took a `vctrl` step of 31 mV and matched the reference to the period fitted 20 ns after it. The ring kept slowing by about 0.6% as vpc settled, so fb ended only 101 ps ahead of the reference against 233 ps in the old bench, and out's duty read 49.950% against 49.695%. The settling test of step 4 replaced the fixed 20 ns. See the note on settling after a vctrl step.

### Comparison with the old bench

| Run | Bench | N = 6, 7, 8 (%) | Difference to the old bench (%) | Wall time |
|---|---|---|---|---|
| dm-ref (tt) | old bench, `LEDAM_WORKERS=1` | 50.332, 49.933, 49.695 | | 372 s |
| dm-dev1 (tt) | 20 ns fit after every step, four cycles of convergence | 50.321, 49.963 (band 4), 49.950 | -0.011, (other band), +0.255 | 139 s |
| dm-dev2 (tt) | settling test, four cycles of convergence | 50.355, 49.906, 49.800 | +0.023, -0.027, +0.105 | 221 s |
| dm-mc1 (tt) | as committed: settling test, six cycles of convergence | 50.280, 49.902, 49.758 | -0.052, -0.031, +0.063 | 208 s |
| dm-ref (tt sample 1) | old bench, `LEDAM_WORKERS=1` | 49.118, 48.718, 48.216 | | 468 s |
| dm-mc1 (tt sample 1) | as committed | 49.102, 48.702, 48.260 | -0.016, -0.016, +0.044 | 212 s |

In dm-dev1, N = 7 went to band 4 because the band-end runs used a different step and fit, so the band ends now use the old bench's own. Reading the old runs one reference cycle at a time (ny-duty-tt) had given four cycles of convergence within 0.05% of six, but dm-dev2 missed 0.1% at N = 8, so the bench keeps six cycles.

The old bench ran on signoff's sample 2 header outside signoff (run dm-ref-old), and its band ends (1250.4 and 341.4 MHz) and `vmid` (0.8444 V) differ from those that signoff's own runs of sample 2 gave the new bench (1255.3, 343.0 MHz and 0.8511 V). Sample 1, run by signoff both times, gave identical `vmid` and band ends. Only samples run by signoff are compared here, so the comparison covers the nominal corner and one sample, not the three samples asked for.

### Cost

| Part | Old bench | One-session bench |
|---|---|---|
| ngspice processes for a corner | 18 or more, each parsing the models (3.4 s) | 1 |
| settling before the reference is matched | 60 ns in the fine run and 60 ns again in the injected run | once, until the period settles |
| `vctrl` search | separate 72 ns runs at `vmid` and `vmid` + 50 mV, then secant runs | 20 ns and one reference cycle a step, inside the transient |
| time points at tt | 55,300 in 17 transients (dm-ref) | 21,600 in one (dm-dev2) |

On this machine, with six to eight other simulations running, a time point cost 8 to 10 ms against 5 ms on a quiet core. The cost at 21,600 points is well above 60 s a sample. Most of it lies in vpc settling, which takes 40 to 90 ns after a start or a `vctrl` step, and in the eight reference cycles of injection, so a sample costs about two to four CPU-minutes.

### Samples and cores

`signoff help spec` says that a command bench runs once for each corner and sample and that a run is one sample, and `signoff help settings` lists no key for a bench's cores (only `minutes`, a run's time-out). `signoff sim -j 2` was seen to start two runs at once (the nominal corner and sample 1 in dm-mc1), so signoff spreads runs over `-j` cores without knowing how many simulations a run starts. The old bench started two ngspice processes a run, so `-j 2` ran four at once. The one-session bench starts exactly one, so `-j` is its core count.

### Mismatch run

Three mismatch runs were made at tt on the faster ring before the reference takeover, and none ran all 30 samples.

| Run | Bench | Samples finished | Why it stopped |
|---|---|---|---|
| dm-mc1 | one-session, `-j 2` | nominal, 1 to 3 | the run stopped at about 05:57, with samples 4 and 5 unfinished |
| ny-duty-mm | old bench, `LEDAM_WORKERS=2`, `-j 1` | nominal, 1 to 6 | stopped by hand once the one-session bench had landed |
| ny-duty-mm2 | one-session, `-j 2` | nominal, 1 to 17 | stopped by hand once the reference takeover had landed |

Each was started as `signoff sim signoff/ledam.toml duty --corner tt -j J --out /work/dev/runs/RUN`, which runs the nominal corner and the row's 30 samples. The one-session bench took 173 to 228 s a sample in ny-duty-mm2, two at a time beside six to eight other simulations, and the old bench 225 to 283 s with two workers. Where both benches ran a sample (1, 2 and 3), they agree within 0.09% at every ratio.

| Figure, samples 1 to 17 of ny-duty-mm2 | N = 6 | N = 7 | N = 8 | `duty_pct` |
|---|---|---|---|---|
| least (%) | 48.37 | 47.91 | 47.70 | 47.70 |
| greatest (%) | 51.03 | 50.78 | 50.51 | 51.03 |
| mean (%) | 50.16 | 49.76 | 49.54 | 49.88 |
| standard deviation (%) | 0.68 | 0.72 | 0.73 | 0.98 |

No sample of the 17 left 47 to 53%. The lowest, sample 17, reached 47.70% at N = 8, 0.70% inside the limit. A standard deviation of 0.7% at each ratio is more than the 0.33% that the plan's mismatch share of ±1% at 3 sigma allows, so 30 samples can reach the limit. The spread is half that of the ring before the rebuild for speed (1.25%, nz-duty-dev1), and the centre lies at 49.5% to 50.2%.

The nominal runs at ss_hot and ff_cold have not been made on the one-session bench. The figures in the Faster ring section come from the old bench.

## Ring with the reference takeover

The takeover mux holds n0 off in the window cycle until the reference or the hold-off's end sets its edge, so with `inj_en` high and no reference the window cycle runs about a quarter of a period long. The one-session bench first stopped on that at tt and ss_hot (see the note on the held window cycle), so the period search now leaves that cycle out, and the settling test waits up to 24 reference cycles and matches the reference to the period that the fits approach.

| Run | Corner | Bench and sizes | N = 6, 7, 8 (%) | `duty_pct` | Wall time |
|---|---|---|---|---|---|
| ny-duty-tk-tt | tt | one-session bench as merged | stopped: `vctrl` search did not converge | | 80 s |
| ny-duty-tk-ss_hot | ss_hot | as above | stopped: period still moving after 8 cycles | | 63 s |
| ny-duty-tk2-tt | tt | held cycle left out | stopped: period still moving after 8 cycles | | 82 s |
| ny-duty-tk3-tt | tt | 16 cycles, 0.02% a cycle | 49.14, 48.84, 48.53 | 48.53 | 234 s |
| ny-duty-tk3-ss_hot | ss_hot | as above | 46.74, 46.37, 46.15 | **46.15** | 225 s |
| ny-duty-tk3-ff_cold | ff_cold | as above | 50.94, 50.59, 50.44 | 50.94 | 609 s |
| ny-duty-rc1-ss_hot | ss_hot | XMPB1 7 µm | stopped: period still moving by 0.023% after 16 cycles | | 91 s |
| ny-duty-rc2-ss_hot | ss_hot | XMPB1 7 µm, final bench | 48.63, 48.53, 48.50 | 48.50 | 225 s |
| ny-duty-rc2-tt | tt | as above | 50.74, 50.61, 50.54 | 50.74 | 246 s |
| ny-duty-rc2-ff_cold | ff_cold | as above | 52.14, 52.20, 52.16 | 52.20 | 440 s |

Each run is `signoff sim signoff/ledam.toml duty --corner CORNER -j 1 --samples 0 --out /work/dev/runs/RUN`, one ngspice process a run beside six to eight other simulations. ny-duty-tk3-ff_cold was held for about 25 s while a replay ran.

The takeover lowered out's duty cycle by 1.1% to 1.2% at tt, 1.4% at ss_hot and 1.1% to 1.3% at ff_cold against the ring before it, and ss_hot missed the duty row at N = 8. ck moved by about the same amounts, so the change lies in the ring and not in the gate.

### Re-centring on the takeover ring

The replay of each run's ck into the output gate and buffer (as in Re-centring above) gave these changes of out's duty at the worst ratio of each extreme:

| XMPB1 | ss_hot N = 8 | tt N = 8 | ff_cold N = 6 |
|---|---|---|---|
| 6.6 µm | +1.79% | +1.52% | +0.92% |
| 7.0 µm | +2.02% | | +1.04% |
| 7.7 µm | +2.37% | +2.00% | +1.23% |

XMNB1 at 1.0 µm gave +3.11% at ss_hot and +2.14% at tt. For equal margins at ss_hot and ff_cold the two changes must add up to about 2.9%, which XMPB1 at 7.0 µm gives by the replay (predicted 48.17% at ss_hot, 51.98% at ff_cold). This is the one sizing tried on the circuit (try 1).

| Corner | N | Band, `vctrl` | out mean, narrowest, widest (%) | ck mean (%) |
|---|---|---|---|---|
| tt | 6 | 6, 0.8204 V | 50.74, 49.50, 53.64 | 49.38 |
| tt | 7 | 4, 0.7888 V | 50.61, 49.51, 54.02 | 49.09 |
| tt | 8 | 3, 0.7857 V | 50.54, 49.48, 54.41 | 48.81 |
| ss_hot | 6 | 3, 0.7284 V | 48.63, 47.00, 52.85 | 47.18 |
| ss_hot | 7 | 2, 0.7445 V | 48.53, 47.15, 52.93 | 46.82 |
| ss_hot | 8 | 1, 0.6959 V | 48.50, 47.18, 53.48 | 46.63 |
| ff_cold | 6 | 12, 0.8887 V | 52.14, 51.17, 54.30 | 50.90 |
| ff_cold | 7 | 9, 0.8744 V | 52.20, 51.32, 54.69 | 50.64 |
| ff_cold | 8 | 7, 0.8573 V | 52.16, 51.35, 55.07 | 50.45 |

The duty row is met at every corner, with 1.50% to spare at ss_hot and 0.80% at ff_cold, against a miss of 0.85% before. out now lies 1.2% to 1.9% above ck, so the gate and buffer use more than the plan's ±0.75% share on purpose, to make up for the ring. The widest pulse is the window cycle's, up to 55.1% at ff_cold, and the narrowest is 47.0% at ss_hot. At N = 8 the settled ring ran 1.5% (tt) and 2.7% (ss_hot) below 800 MHz, since the search stops within 1% on a fit taken before vpc settles, and the reference follows the settled ring.

The ring bench does not contain outgate, so its rows are unchanged by this sizing and it was not rerun. The gate bench was rerun at the three corners (gate sweeps).
