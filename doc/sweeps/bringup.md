# Bring-up runs

The bring-up runs put the controller RTL and the bring-up code in charge of the loop model at a 100 MHz reference, from reset release to LOCKED (see Ledam bring-up code). The first section records the runs on the loop model fitted at the corner, the later ones the earlier runs on the behavioural loop, whose deck has since been removed.

## Runs on the fitted model

Command `LEDAM_WORKERS=2 signoff sim signoff/ledam.toml bringup --corner tt -j 1 --out /work/dev/runs/md-bringupA`, which is `make bringup` on two cores, on the controller of the commit that sizes FREQ's trickle steps from the last one. The bench fitted the model at tt to the blocks of main (the figures of the tt fit in Model runs, with the old mux) and ran the bring-up code once at each ratio, each in its own folder (bringup/n6, n7, n8), with the fitted trim preset 14.

| N | Outcome | Lock after reset release | Band | Gain | Trim | COUNT | Simulation wall time |
|---|---|---|---|---|---|---|---|
| 6 | locked | 17.80 µs | 4 | 9 | 13 | 768 (768 expected) | 52 s |
| 7 | locked | 14.74 µs | 2 | 10 | 13 | 896 (896 expected) | 46 s |
| 8 | locked | 14.12 µs | 0 | 10 | 13 | 1024 (1024 expected) | 52 s |

The whole bench took 6.9 minutes, of which about 5 went to the block measurements. In each run the code wrote TRIM, then CTRL, polled STATUS until locked with busy clear, waited for the first locked COUNT and held lock over 50 more reads. TRIM walked one code down from the preset in every run. At N = 8 BAND kept band 0, whose 789.9 MHz at vmid lies below 800 MHz, and FREQ reached the target above vmid, which the controller's fine-range rule allows.

### Run on the pipelined controller

Command `signoff sim signoff/ledam.toml bringup --corner tt -j 1 --out /work/dev/runs/ru-bringup` (two workers, the bench's default), after `make netlists` and `make cosim`, on the controller of commit a5fc86a, whose refck calculations are pipelined for the flow (Ledam controller, Layout), and on the ring, counter and model of main at commit d82250c. A first call into the same folder stopped at once because the cell netlists had not been built. That folder was renamed ru-bringup-nonetlists.

The bench fitted the model at tt (band 0 at 1257.9 MHz and band 15 at 343.2 MHz at vmid, band 3 at 860.1 MHz) and ran the bring-up code once at each ratio with the fitted trim preset 11.

| N | Outcome | Lock after reset release | Band | Gain | Trim | COUNT | Simulation wall time |
|---|---|---|---|---|---|---|---|
| 6 | locked | 20.58 µs | 7 | 18 | 11 | 768 (768 expected) | 73 s |
| 7 | locked | 15.82 µs | 5 | 17 | 11 | 896 (896 expected) | 70 s |
| 8 | locked | 17.74 µs | 4 | 19 | 11 | 1024 (1024 expected) | 61 s |

The whole bench took 8.7 minutes. The bring-up code therefore still locks the model at every ratio. At N = 6 the lock came 20.58 µs after reset release, of which the code's TRIM write and polls before the enable took about 0.5 µs, and lock_time allows the model bench 20 µs from reset release. FREQ took 4.66 µs before GAIN and 6.14 µs after it. The pipeline makes each FREQ step wait 11 cycles for its step size in place of 3 (0.08 µs), and the gain search two cycles longer. At about 150 cycles a step FREQ's 10.8 µs hold about seven steps, so the pipeline adds about 0.6 µs at N = 6. No run of the earlier controller on this model was made to confirm it.

## Runs on the behavioural loop

### Runs

| Run | Command | Step | Outcome | Simulated | Wall time |
|---|---|---|---|---|---|
| 1 | `make bringup` | 2.5 ps | `trim_fail` at 16.66 µs after reset release, no lock | 16.94 µs | 27.8 min |
| 2 | `python -m ledam.bringup --step 4e-12` in a scratch folder | 4 ps | stopped by hand, back in FREQ after a second band search at 16.98 µs after reset release | about 17 µs | about 30 min |
| 3 | the deck of run 1 in a scratch folder, with 17 more vectors saved from 11 µs and the run stopped at 13.5 µs | 2.5 ps | the same sequence as run 1 to trim 7, see below | 13.5 µs | 24 min |
| 4 | two `loop_deck` runs in a scratch folder, N = 8, band 6, trim 8, `cp_gain` 10, 40 ps late start, 20 cycles, `acq` high throughout and low throughout | 2.5 ps | `up` and `dn` pulse in both, `vctrl` moves by 8 and 15 mV | 0.21 µs | 1 min |
| 5 | the deck of run 1 in a scratch folder, stopped at 2.6 µs, with the detector's digital nodes written by `eprvcd` | 2.5 ps | detector flip-flops set in BAND, see below | 2.6 µs | 5 min |

Run 2 was started beside run 1 as a quick preview. Its 4 ps step moves the forced pump windows enough that GAIN chose code 22 instead of 8, after which FREQ found the ring more than 1/16 off and went back to BAND. It was stopped once run 1 had shown where the sequence stops. Its figures are not used.

### Printed report of run 1

Command `make bringup` from the repository root, which builds build/bringup/ledam_cosim.so and runs `.venv/bin/python -m ledam.bringup --library build/bringup/ledam_cosim.so`. The `cosim:` lines with a cycle number are the trace of the sequencer's stage and codes, taken on falling edges of `bus_clk` and timed from reset release (200 ns).

```
bench: deck /work/wt/bringup/build/run/bringup/bringup.sp, step 2.5 ps, stop 32 us
cosim: reset released, bring-up starts
bringup: N = 8, trim preset 8, poll limit 1500
cosim: cycle 6 (0.12 us after reset release): IDLE, band 0, gain 11, trim 12
bringup: poll 1: STATUS 0x10 busy
bringup: poll 5: STATUS 0x00
bringup: TRIM <- 8
bringup: poll 6: STATUS 0x10 busy
cosim: cycle 14 (0.28 us after reset release): IDLE, band 0, gain 11, trim 8
bringup: poll 16: STATUS 0x00
bringup: CTRL <- 0x000b (enable, oe, ratio 2)
bringup: poll 17: STATUS 0x10 busy
cosim: cycle 26 (0.52 us after reset release): BIAS, band 0, gain 11, trim 8
cosim: cycle 76 (1.52 us after reset release): START, band 0, gain 11, trim 8
cosim: cycle 79 (1.58 us after reset release): BAND, band 0, gain 11, trim 8
cosim: cycle 100 (2.00 us after reset release): BAND, band 8, gain 11, trim 8
cosim: cycle 121 (2.42 us after reset release): BAND, band 4, gain 11, trim 8
cosim: cycle 141 (2.82 us after reset release): BAND, band 6, gain 11, trim 8
cosim: cycle 162 (3.24 us after reset release): BAND, band 7, gain 11, trim 8
cosim: cycle 203 (4.06 us after reset release): FREQ, band 6, gain 11, trim 8
cosim: cycle 344 (6.88 us after reset release): GAIN, band 6, gain 11, trim 8
cosim: cycle 511 (10.22 us after reset release): FREQ, band 6, gain 8, trim 8
cosim: cycle 580 (11.60 us after reset release): PHASE, band 6, gain 8, trim 8
cosim: cycle 608 (12.16 us after reset release): TRIM, band 6, gain 8, trim 8
cosim: cycle 633 (12.66 us after reset release): TRIM, band 6, gain 8, trim 7
cosim: cycle 658 (13.16 us after reset release): TRIM, band 6, gain 8, trim 6
cosim: cycle 683 (13.66 us after reset release): TRIM, band 6, gain 8, trim 5
cosim: cycle 708 (14.16 us after reset release): TRIM, band 6, gain 8, trim 4
cosim: cycle 733 (14.66 us after reset release): TRIM, band 6, gain 8, trim 3
cosim: cycle 758 (15.16 us after reset release): TRIM, band 6, gain 8, trim 2
cosim: cycle 783 (15.66 us after reset release): TRIM, band 6, gain 8, trim 1
cosim: cycle 808 (16.16 us after reset release): TRIM, band 6, gain 8, trim 0
cosim: cycle 833 (16.66 us after reset release): LOCKED, band 6, gain 8, trim 8
bringup: poll 830: STATUS 0x08 trim_fail
bringup: FAILED, trim_fail: the trim search reached code 0 or 15 (STATUS 0x08 after 830 polls)
cosim: bring-up ended trim_fail after 833 bus cycles (16.660 us from its start)
bench: simulation ended at 1.69352E-05 s with done at 0.945 V
bench: ngspice exit 0, wall 27.8 min, cpu 27.8 min
bench: FAILED, bring-up ended trim_fail
```

### What run 1 showed

The bus, the cosimulation and the bring-up code worked from reset release on. The trim preset and the CTRL write were accepted, STATUS.busy followed the settings crossing, and the code gave up with the `trim_fail` message as soon as STATUS showed it.

The sequence up to PHASE behaved as the controller guide describes, with the behavioural ring's figures:

| Stage | From reset release (µs) | Result |
|---|---|---|
| BIAS | 0.52 | 100 reference cycles |
| BAND | 1.58 | band 0, then 8, 4, 6 and 7 tried, band 6 kept (800 MHz at `vmid` in the model) |
| FREQ | 4.06 | three trickle windows of 2.5 mV each at 5.70 µs (absolute), `vctrl` from 0.8500 to 0.8425 V, about 0.3% slow |
| GAIN | 6.88 | two windows down to 0.7031 V, four up to 0.9744 V and two down to 0.8429 V, 67 to 70 mV a window. Code 8 chosen |
| FREQ | 10.22 | in range without a step |
| PHASE | 11.60 | passed after 0.56 µs |
| TRIM | 12.16 | walked from 8 down to 0 with `fb` never winning a window, so `trim_fail` and the preset 8 kept |

The GAIN result agrees with the controller's arithmetic on the model's figures. Four windows of 27 µA (code 11 in the model's pump law) move the count by about 116, which the controller reads as g = 0.247 and scales to the code of its own pump law nearest 0.215, code 8. With the model's law that code gives 24 µA and g = 0.20.

From the end of GAIN to the end of the run `vctrl` (written on a 1 ns grid) stayed at 0.842857 V to the microvolt, through PHASE and all nine trim codes. The detector therefore pumped no charge at all while `cp_en` was high, which no balance of the loop explains, since a phase error of 1 ps at 24 µA already moves `vctrl` by 0.05 mV a cycle.

### Why TRIM failed

Run 3 repeated run 1 with `v(xdut.win)`, `v(xdut.up)`, `v(xdut.dn)`, `v(xdut.fb)`, `v(xdut.ref)`, `v(xdut.sel)`, `v(xdut.xring.inj)`, `v(won)` and the controls saved from 11 µs on. Its trace matched run 1 line for line up to trim code 7.

| Signal | From PHASE (11.85 µs) to 13.5 µs |
|---|---|
| `ring_en`, `inj_en`, `cp_en` | rise together at 11.8522 µs and stay high |
| `acq` | high, `trickle`, `preset`, `pump_up` and `pump_dn` low |
| `win`, `sel`, `inj` | 164 windows, `inj` rises in every one |
| timing in each window, from the rise of `win` | `ref` +518 ps, `inj` +527 ps, natural `fb` edge +562 ps, `sel` +412 to +1009 ps, `win` 1221 ps long |
| `won` | high from 12.02 µs on |
| `up`, `dn` | 0 V throughout, not a single pulse |
| `vctrl` | 0.842857 V throughout |

The ring was therefore injection-locked with its natural edge 35 ps behind the injected one, every window identical, and `won` high in all of them. With `cp_en` high and `win` spanning the `ref` and `fb` edges, the detector should have given `up` and `dn` pulses of some tens of ps in every window. It gave none, so the loop could not move the phase, `fb` could never win, and TRIM walked to code 0.

The same behavioural blocks in run 4, driven from bench sources by `loop_deck`, pumped in every window, with `acq` high as well as low. The fault is therefore in the bring-up deck or in what the controller's sequence leaves in the detector's digital state, not in the detector model as such. Before PHASE the detector had pumped only through forced windows (FREQ and GAIN), which take a different path (`pump_up` and `pump_dn` with `win`) than the windowed flip-flops. Run 5 wrote the detector's digital nodes (`xdut.xpd` `ddnf`, `dupf`, `drst`, `den`, `dwin`, `dfbd`, `r4`, `dboth_d`) up to 2.6 µs. From the ring's start at 1.72 µs through the first band counts, `ddnf` set in every window and `dupf` 8 times, as `ref` drifted through the window, and no node was ever unknown. The flip-flops therefore survive reset, the trim write and the ring's start. What holds them or their outputs at 0 from PHASE on (after the forced windows of FREQ and GAIN and the restart of ring and counter) was not found in the time of this work. The next run should write the same nodes with `eprvcd` from 11 µs to 12.5 µs.

### What was not done

- The cause of the silent detector in the behavioural bring-up deck was not found. The behavioural detector copied the removed capture flip-flop (review finding R26), and the loop model replaced it.
