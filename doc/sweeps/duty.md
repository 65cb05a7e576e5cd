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

In all three runs fb came earlier against the reference in each reference cycle (see the note on the ring running away from the reference). In nz-dutyB fb lies 3 to 4 ps ahead of the reference at the first window and then 77 to 107 ps, 45 to 71 ps and 28 to 41 ps further each cycle. The mean duty moved by at most 0.1% between the three runs.

These three runs were started without `--samples 0`, so signoff went on to the duty_mismatch row's 30 samples at tt, one after the other, until they were stopped by hand: nz-duty-dev1 finished samples 1 to 22, nz-dutyA 1 to 8 and nz-dutyB 1 to 3. The samples of the three runs agree within 0.05% except sample 8 (50.60% in dev1, 49.47% in dutyA), so each seed draws the same mismatch in every run. Over the 22 samples of nz-duty-dev1, on the ring before the rebuild, `duty_pct` had a mean of 47.52%, a standard deviation of 1.25% and a range of 45.70% to 50.60%, and 6 of the 22 fell below 47%. Each sample took 290 to 530 s with one worker beside the other runs. Every run of the duty bench by hand now passes `--samples 0`.

In nz-dutyC fb moved against the reference by 77 to 107 ps at the second window and by 9 to 17 ps at the last, so the advance had not quite died out, and out's pulses spanned 0.2% to 0.4% at each ratio against 1.5% to 2.1% in nz-dutyB.

The n8 run of nz-dutyB was repeated with plain ngspice in its folder at 50 and 200 steps a period: the mean duty read 47.806% and 47.758% against 47.766% at 100 steps, so the bench now runs at 50 steps, where a run takes 31 s against 60 s.

ck's duty is 0.15% to 0.18% above out's, the gate and buffer's shift, so the ring sets the duty cycle. Before the rebuild for speed the ring's ck ran at 47.9% to 48.9% at tt over the three operating points.
